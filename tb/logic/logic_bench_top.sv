`timescale 1ps / 1fs

module logic_bench_top;

    logic        ref_clk = 1'b0;
    logic        div_driven = 1'b0;
    logic        free_clock = 1'b0;
    logic        free_run = 1'b0;
    logic        rst_n = 1'b0;
    logic        early = 1'b0;
    logic        reg_write = 1'b0;
    logic [4:0]  reg_address = '0;
    logic [31:0] reg_write_data = '0;
    real         free_half_ps = 4000.0;

    logic        div_clk;
    logic [31:0] reg_read_data;
    logic [7:0]  code;
    logic [1:0]  swallow;
    logic [3:0]  band;
    logic [5:0]  idac;
    logic        lowpower;
    logic [2:0]  cp_trim;
    logic [5:0]  bb_trim;
    logic        pre;
    logic [1:0]  pre_level;
    logic        pfd_rst;
    logic        bias_en;
    logic        ready;

    // reference rising edges at 4 ns + k * 8 ns
    always #4000 ref_clk = !ref_clk;

    // a free-running divider for the open-loop cases; the closed-loop cases drive
    // div_driven edge by edge from the model
    always begin
        if (free_run)
            #(free_half_ps) free_clock = !free_clock;
        else
            @(free_run);
    end

    assign div_clk = free_run ? free_clock : div_driven;

    // one read a div_clk edge for the bench
    logic [7:0]  analog_controls;
    logic [15:0] loop_outputs;

    assign analog_controls = {pfd_rst, pre, pre_level, band};
    assign loop_outputs    = {bb_trim, swallow, code};

    icefield_logic dut (
        .ref_clk        (ref_clk),
        .div_clk        (div_clk),
        .rst_n          (rst_n),
        .early          (early),
        .reg_write      (reg_write),
        .reg_address    (reg_address),
        .reg_write_data (reg_write_data),
        .reg_read_data  (reg_read_data),
        .code           (code),
        .swallow        (swallow),
        .band           (band),
        .idac           (idac),
        .lowpower       (lowpower),
        .cp_trim        (cp_trim),
        .bb_trim        (bb_trim),
        .pre            (pre),
        .pre_level      (pre_level),
        .pfd_rst        (pfd_rst),
        .bias_en        (bias_en),
        .ready          (ready)
    );

endmodule
