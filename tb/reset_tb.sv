`timescale 1ps / 1fs

module reset_tb;

    logic        ref_clk = 1'b0;
    logic        div_clk = 1'b0;
    logic        rst_n;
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

    always #4000 ref_clk = !ref_clk;

    // div_clk comes from the oscillator, which runs only while idac is set, so it stands still
    // through reset and whenever the sequencer turns the oscillator off; it runs a little slower
    // than the reference, so the two never line up
    int div_edges = 0;

    always begin
        if (idac !== 6'd0 && !$isunknown(idac)) begin
            #4130 div_clk = !div_clk;
            div_edges++;
        end else begin
            @(idac);
        end
    end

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
    int started = 0;

    // the most unknown output bits over a read of every register address
    function automatic int unknown_at_all_addresses();
        int most = 0;
        for (int address = 0; address < 32; address++) begin
            reg_address = 5'(address);
            #1;
            if (unknown_outputs() > most)
                most = unknown_outputs();
        end
        return most;
    endfunction

    task automatic report(input string phase, input int unknown);
        $display("unknown_outputs_%s = %0d", phase, unknown);
        if (unknown > worst)
            worst = unknown;
    endtask

    task automatic write(input logic [4:0] address, input logic [31:0] data);
        @(negedge ref_clk);
        reg_address    = address;
        reg_write_data = data;
        reg_write      = 1'b1;
        @(negedge ref_clk);
        reg_write = 1'b0;
    endtask

    localparam logic [4:0] CONTROL = 5'h00;
    localparam logic [31:0] ENABLE = 32'h1;
    localparam logic [31:0] START = 32'h4;

    initial begin
        // rst_n falls just after time zero, since a simulator sees no falling edge from a
        // variable that starts low, and the div_clk half has only that edge while its clock stands
        #1 rst_n = 1'b0;

        // eight reference edges in reset, with the oscillator off
        repeat (8) @(posedge ref_clk);
        #1000;
        report("in_reset", unknown_at_all_addresses());

        rst_n = 1'b1;
        repeat (8) @(posedge ref_clk);
        #1000;
        report("after_reset", unknown_at_all_addresses());

        // the sequence starts the oscillator after the bias settles; every output is
        // read at each address while div_clk runs its first edges
        write(CONTROL, ENABLE | START);
        wait (div_edges > 0);
        repeat (64) begin
            @(negedge ref_clk);
            if (unknown_at_all_addresses() > started)
                started = unknown_at_all_addresses();
        end
        report("oscillator_started", started);

        // disabled, the sequencer turns the oscillator off and div_clk stops again
        write(CONTROL, 32'h0);
        repeat (8) @(posedge ref_clk);
        #1000;
        report("oscillator_stopped", unknown_at_all_addresses());

        // a div_clk that never ran leaves the test without its total, so it cannot pass
        $display("div_clk_edges = %0d", div_edges);
        if (div_edges == 0)
            $display("div_clk never ran, so no total is given");
        else
            $display("unknown_outputs = %0d", worst);
        $finish;
    end

endmodule
