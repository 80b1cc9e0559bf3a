`timescale 1ps / 1fs

module reset_tb;

    logic        ref_clk = 1'b0;
    logic        div_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        early = 1'b0;
    logic        reg_write = 1'b0;
    logic [4:0]  reg_address = '0;
    logic [31:0] reg_write_data = '0;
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

    icefield_logic dut (.*);

    // the divider runs a little slower than the reference, so the two never line up
    always #4000 ref_clk = !ref_clk;
    always #4130 div_clk = !div_clk;

    // icarus 13 can report a concatenation of known values as unknown, so every
    // output bit is counted on its own
    function automatic int count_unknown(input logic [63:0] value, input int width);
        int unknown = 0;
        for (int index = 0; index < width; index++)
            if (value[index] !== 1'b0 && value[index] !== 1'b1)
                unknown++;
        return unknown;
    endfunction

    function automatic int unknown_outputs();
        int unknown = 0;
        unknown += count_unknown(64'(reg_read_data), 32);
        unknown += count_unknown(64'(code), 8);
        unknown += count_unknown(64'(swallow), 2);
        unknown += count_unknown(64'(band), 4);
        unknown += count_unknown(64'(idac), 6);
        unknown += count_unknown(64'(lowpower), 1);
        unknown += count_unknown(64'(cp_trim), 3);
        unknown += count_unknown(64'(bb_trim), 6);
        unknown += count_unknown(64'(pre), 1);
        unknown += count_unknown(64'(pre_level), 2);
        unknown += count_unknown(64'(pfd_rst), 1);
        unknown += count_unknown(64'(bias_en), 1);
        unknown += count_unknown(64'(ready), 1);
        return unknown;
    endfunction

    int worst = 0;

    initial begin
        // eight edges of each clock in reset, then every register address read back
        repeat (8) @(posedge ref_clk);
        repeat (2) @(posedge div_clk);
        #1000;
        for (int address = 0; address < 32; address++) begin
            reg_address = 5'(address);
            #1;
            if (unknown_outputs() > worst)
                worst = unknown_outputs();
        end

        // still known once reset is released and both clocks run on
        rst_n = 1'b1;
        repeat (64) begin
            @(negedge ref_clk);
            if (unknown_outputs() > worst)
                worst = unknown_outputs();
        end

        $display("unknown_outputs = %0d", worst);
        $finish;
    end

endmodule
