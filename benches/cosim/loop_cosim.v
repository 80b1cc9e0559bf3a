`timescale 1ps / 1ps

module loop_cosim (
    input  wire [1:0] controls,
    output wire [9:0] outputs
);

    parameter integer NINT = 14;
    parameter integer FRACTION = 26214;
    parameter integer GAIN = 170 * 256;
    parameter LOG = "loop_cosim.log";

    wire [3:0]  nint = NINT;
    wire [15:0] fraction = FRACTION;
    wire [15:0] gain = GAIN;

    wire       div_clk = controls[1];
    wire       rst_n = controls[0];
    wire [7:0] code;
    wire [1:0] swallow;

    assign outputs = {swallow, code};

    loop_core core (
        .div_clk  (div_clk),
        .rst_n    (rst_n),
        .nint     (nint),
        .fraction (fraction),
        .gain     (gain),
        .code     (code),
        .swallow  (swallow)
    );

    integer log_file;
    integer edge_index;

    initial begin
        edge_index = -1;
        log_file = $fopen(LOG, "w");
        if (log_file == 0)
            $display("loop_cosim: cannot open %0s, no edge log is written", LOG);
        $fwrite(log_file, "# nint %0d fraction %0d gain %0d\n", NINT, FRACTION, GAIN);
        $fwrite(log_file, "# edge time_ps rst_n accumulator code swallow\n");
    end

    // $fstrobe reads the registers after the edge has updated them
    always @(posedge div_clk) begin
        edge_index = edge_index + 1;
        $fstrobe(log_file, "%0d %0t %b %0d %0d %0d", edge_index, $time, rst_n,
                 core.modulator.accumulator, code, swallow);
    end

endmodule
