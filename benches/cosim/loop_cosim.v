`timescale 1ps / 1ps

module loop_cosim (
    input  wire [0:1] controls,
    output wire [0:9] outputs
);

    parameter integer NINT = 14;
    parameter integer FRACTION = 26214;
    parameter integer GAIN = 170 * 256;
    parameter LOG = "loop_cosim.log";

    // an adc_bridge with a band between in_low and in_high passes through x,
    // and 0 to x to 1 would be two rising edges, so x reads as low
    wire div_clk = (controls[0] === 1'b1);
    wire rst_n = (controls[1] === 1'b1);

    wire [3:0]  nint = NINT;
    wire [15:0] fraction = FRACTION;
    wire [15:0] gain = GAIN;
    wire [7:0]  code;
    wire [1:0]  swallow;

    // d_cosim maps the nodes of a bracket onto the vector from its left end
    assign outputs = {code[0], code[1], code[2], code[3], code[4], code[5], code[6], code[7],
                      swallow[0], swallow[1]};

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
    reg     warned;

    initial begin
        edge_index = -1;
        warned = 1'b0;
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

    always @(negedge div_clk)
        if (!warned && edge_index >= 0 && ($isunknown(code) || $isunknown(swallow))) begin
            $display("loop_cosim: outputs unknown after div_clk edge %0d, rst_n was not low at a div_clk edge",
                     edge_index);
            warned = 1'b1;
        end

endmodule
