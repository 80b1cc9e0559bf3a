`timescale 1ps / 1fs

module dsm_tb;

    localparam real ADC_PERIOD = 1.0e6 / 1850.0;
    localparam real HIGH_TIME = 2000.0;

    logic        div_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [3:0]  nint = 4'd14;
    logic [15:0] fraction = '0;
    logic [15:0] gain = 16'd170 * 16'd256;
    logic [7:0]  code;
    logic [1:0]  swallow;

    int passed = 0;
    int failed = 0;
    int unknown_outputs = 0;

    loop_core dut (
        .div_clk  (div_clk),
        .rst_n    (rst_n),
        .nint     (nint),
        .fraction (fraction),
        .gain     (gain),
        .code     (code),
        .swallow  (swallow)
    );

    // stand-alone converter for the clip and shaped rounding sweep
    logic        unit_clk = 1'b0;
    logic        unit_rst_n = 1'b0;
    logic [15:0] unit_residue = '0;
    logic [15:0] unit_gain = '0;
    logic [7:0]  unit_code;

    dtc_code unit (
        .clk     (unit_clk),
        .rst_n   (1'b1),
        .run     (unit_rst_n),
        .residue (unit_residue),
        .gain    (unit_gain),
        .code    (unit_code)
    );

    // output changes away from a div_clk rising edge
    realtime last_rise = -1.0;
    int      stray_updates = 0;

    always @(posedge div_clk) last_rise = $realtime;

    always @(code or swallow)
        if ($realtime > 0.0 && $realtime != last_rise)
            stray_updates++;

    // icarus 13 can report a concatenation of known values as unknown, so each output
    // is tested on its own
    function automatic bit outputs_unknown();
        return $isunknown(code) || $isunknown(swallow);
    endfunction

    // converter model in 1/256 code: the product keeps 8 fractional bits and the leftover of
    // the last edge is added to it
    function automatic longint shaped_sum(input longint residue, input longint gain_value,
                                          input longint leftover);
        return ((residue * gain_value) >>> 16) + leftover;
    endfunction

    function automatic int sum_code(input longint sum);
        return (sum >= 65536) ? 255 : int'(sum >>> 8);
    endfunction

    function automatic int sum_leftover(input longint sum);
        return (sum >= 65536) ? 0 : int'(sum % 256);
    endfunction

    task automatic check(input string name, input bit ok, input string detail);
        if (ok) begin
            passed++;
            $display("pass  %s", name);
        end else begin
            failed++;
            $display("FAIL  %s: %s", name, detail);
        end
    endtask

    task automatic clock_edge(input realtime high);
        div_clk = 1'b1;
        #(high);
        div_clk = 1'b0;
    endtask

    task automatic apply_reset(input string name, input int nint_value);
        bit known;
        rst_n = 1'b0;
        #(3000.0);
        repeat (3) begin
            clock_edge(HIGH_TIME);
            #(6000.0);
        end
        known = !outputs_unknown();
        if (!known)
            unknown_outputs++;
        check({name, " reset outputs known"}, known, $sformatf("code %b swallow %b", code, swallow));
        check({name, " reset values"}, code == 8'd0 && swallow == 2'(nint_value - 14),
              $sformatf("code %0d swallow %0d", code, swallow));
        #(1000.0);
        rst_n = 1'b1;
        #(1000.0);
    endtask

    // the divider takes swallow at its own edge, the dtc delays that edge by the code
    // present at the same moment, and the delayed edge is div_clk
    task automatic run_case(input string name, input int nint_value, input int fraction_value,
                            input int gain_value, input int edges);
        real     lsb;
        real     ratio;
        realtime divider_edge;
        realtime delayed_edge;
        real     residual;
        real     residual_min;
        real     residual_max;
        longint  cycles;
        longint  expected_cycles;
        longint  model;
        longint  model_sum;
        int      model_code;
        int      model_leftover;
        int      model_errors;
        longint  shaped_error;
        longint  shaped_min;
        longint  shaped_max;
        int      code_max;
        int      swallow_min;
        int      swallow_max;
        int      modulus;
        int      unknown_seen;
        int      strays_before;
        int      model_swallow;
        bit      carry;
        string   detail;

        nint = 4'(nint_value);
        fraction = 16'(fraction_value);
        gain = 16'(gain_value);
        lsb = ADC_PERIOD * 256.0 / gain_value;
        ratio = nint_value + fraction_value / 65536.0;

        apply_reset(name, nint_value);
        strays_before = stray_updates;

        divider_edge = $realtime + 1000.0;
        cycles = 0;
        model = 0;
        model_leftover = 0;
        model_errors = 0;
        shaped_error = 0;
        shaped_min = 0;
        shaped_max = 0;
        code_max = 0;
        swallow_min = 3;
        swallow_max = 0;
        unknown_seen = 0;
        residual_min = 1.0e30;
        residual_max = -1.0e30;

        for (int k = 0; k < edges; k++) begin
            #(divider_edge - $realtime);

            if (outputs_unknown())
                unknown_seen++;
            carry = (model + fraction_value) >= 65536;
            model_swallow = nint_value - 14 + int'(carry);
            model_sum = shaped_sum(model, gain_value, model_leftover);
            model_code = sum_code(model_sum);
            model_leftover = sum_leftover(model_sum);
            if (code != model_code || swallow != model_swallow) begin
                if (model_errors < 3)
                    $display("      %s edge %0d: code %0d swallow %0d, model %0d %0d", name, k,
                             code, swallow, model_code, model_swallow);
                model_errors++;
            end

            // running sum of the code's error against the truncated product, in 1/256 code.
            // the bits below 1/256 are dropped by design and are left out here
            shaped_error += longint'(code) * 256 - ((model * gain_value) >>> 16);
            if (shaped_error < shaped_min)
                shaped_min = shaped_error;
            if (shaped_error > shaped_max)
                shaped_max = shaped_error;
            if (code > code_max)
                code_max = code;
            if (swallow < swallow_min)
                swallow_min = swallow;
            if (swallow > swallow_max)
                swallow_max = swallow;

            delayed_edge = divider_edge + code * lsb;
            residual = (cycles - k * ratio) * ADC_PERIOD + code * lsb;
            if (residual < residual_min)
                residual_min = residual;
            if (residual > residual_max)
                residual_max = residual;

            modulus = 14 + swallow;
            cycles += modulus;
            divider_edge += modulus * ADC_PERIOD;
            model = (model + fraction_value) % 65536;

            #(delayed_edge - $realtime);
            clock_edge(HIGH_TIME);
        end

        expected_cycles = longint'(edges) * nint_value + (longint'(edges) * fraction_value) / 65536;
        unknown_outputs += unknown_seen;

        check({name, " outputs known"}, unknown_seen == 0, $sformatf("%0d edges with x", unknown_seen));
        check({name, " matches modulator model"}, model_errors == 0,
              $sformatf("%0d of %0d edges differ", model_errors, edges));
        check({name, " adc cycle count"}, cycles == expected_cycles,
              $sformatf("%0d cycles over %0d edges, expected %0d", cycles, edges, expected_cycles));
        check({name, " swallow range"},
              swallow_min >= nint_value - 14 && swallow_max <= nint_value - 13,
              $sformatf("swallow %0d to %0d", swallow_min, swallow_max));
        check({name, " code range"}, code_max <= $ceil(gain_value / 256.0),
              $sformatf("largest code %0d against %.2f codes a period", code_max, gain_value / 256.0));
        detail = $sformatf("residual spread %.5f lsb (%.3f ps)", (residual_max - residual_min) / lsb,
                           residual_max - residual_min);
        check({name, " edge residual within two lsb"},
              residual_max - residual_min <= 2.0 * lsb * (1.0 + 1.0e-6), detail);
        check({name, " error sum within one lsb"}, shaped_min > -256 && shaped_max < 256,
              $sformatf("error sum %.4f to %.4f lsb", shaped_min / 256.0, shaped_max / 256.0));
        check({name, " updates only at div_clk edges"}, stray_updates == strays_before,
              $sformatf("%0d stray updates", stray_updates - strays_before));
        $display("      %s: N %.6f, %0d edges, largest code %0d, %s, error sum %.4f to %.4f lsb", name, ratio,
                 edges, code_max, detail, shaped_min / 256.0, shaped_max / 256.0);
    endtask

    task automatic converter_sweep();
        int errors;
        int overflows;
        int leftover;
        int expected;
        longint sum;
        int value;
        int seed;
        int vectors;
        bit known;

        unit_rst_n = 1'b0;
        #(1000.0) unit_clk = 1'b1;
        #(1000.0) unit_clk = 1'b0;
        known = !$isunknown(unit_code);
        if (!known)
            unknown_outputs++;
        check("converter reset", known && unit_code == 8'd0, $sformatf("code %b", unit_code));

        unit_rst_n = 1'b1;
        errors = 0;
        overflows = 0;
        leftover = 0;
        vectors = 0;
        seed = 1729;
        for (int i = 0; i < 20000; i++) begin
            case (i)
                0: begin unit_residue = 16'hffff; unit_gain = 16'hffff; end
                1: begin unit_residue = 16'hffff; unit_gain = 16'hff80; end
                2: begin unit_residue = 16'h0000; unit_gain = 16'hffff; end
                3: begin unit_residue = 16'h8000; unit_gain = 16'h0100; end
                4: begin unit_residue = 16'h7fff; unit_gain = 16'h0100; end
                default: begin
                    value = $urandom(seed);
                    unit_residue = value[15:0];
                    unit_gain = 16'(129 * 256 + value[31:16] % (65536 - 129 * 256));
                end
            endcase
            #(1000.0) unit_clk = 1'b1;
            #(1000.0) unit_clk = 1'b0;
            sum = shaped_sum(unit_residue, unit_gain, leftover);
            expected = sum_code(sum);
            leftover = sum_leftover(sum);
            if (sum >= 65536)
                overflows++;
            if (unit_code !== 8'(expected)) begin
                if (errors < 3)
                    $display("      vector %0d residue %0d gain %0d: code %0d, expected %0d", i, unit_residue,
                             unit_gain, unit_code, expected);
                errors++;
            end
            vectors++;
        end
        check("converter shaped rounding and clip", errors == 0 && vectors == 20000 && overflows > 0,
              $sformatf("%0d of %0d vectors differ, %0d overflows", errors, vectors, overflows));
    endtask

    initial begin
        #(1000.0);
        check("x detector sees the state before reset", outputs_unknown(),
              $sformatf("code %b swallow %b", code, swallow));
        converter_sweep();

        run_case("fraction 2^-16", 14, 1, 170 * 256, 65540);
        run_case("fraction 1/256", 14, 256, 170 * 256, 4000);
        run_case("fraction 2/5", 14, 26214, 129 * 256, 4000);
        run_case("fraction 1/2", 14, 32768, 218 * 256, 4000);
        run_case("N 15.12", 15, 7864, 218 * 256, 4000);
        run_case("N 14.40", 14, 26214, 218 * 256, 4000);
        run_case("integer channel 15", 15, 0, 170 * 256, 1000);
        run_case("N 14.999", 14, 65470, 129 * 256 + 77, 4000);

        $display("failures = %0d", failed);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("%0d passed, %0d failed", passed, failed);
        $finish_and_return(failed == 0 ? 0 : 1);
    end

endmodule
