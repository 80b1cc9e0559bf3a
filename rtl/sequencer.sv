module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        start,
    input  logic        mode,
    input  logic [15:0] fraction,
    input  logic        band_override,
    input  logic        gain_override,
    input  logic        pump_override,
    input  logic        monitor_request,
    input  logic        band_done,
    input  logic        lock,
    input  logic        loss,
    input  logic        lock_fast,
    input  logic        measure_done,
    input  logic        measure_missed,
    input  logic        gain_clipped,
    input  logic        gain_settled,
    input  logic        trim_at_end,
    input  logic        monitor_busy,
    output logic        bias_en,
    output logic        oscillator_on,
    output logic        running_mode,
    output logic        pfd_rst,
    output logic        pre,
    output logic        band_start,
    output logic        band_shift,
    output logic        band_shift_up,
    output logic        modulator_run,
    output logic        lock_run,
    output logic        lms_load,
    output logic        lms_run,
    output logic        lms_fine,
    output logic        trim_run,
    output logic        measure_run,
    output logic        pump_restart,
    output logic        pump_take,
    output logic [15:0] fraction_active,
    output logic        fraction_toggle,
    output logic        monitor_start,
    output logic        fraction_moves,
    output logic        monitor_pending,
    output logic        ready,
    output logic        cal_failed,
    output logic        lock_failed,
    output logic [4:0]  state_code
);

    localparam int BIAS_CYCLES = 625;
    localparam int OSCILLATOR_CYCLES = 125;
    localparam int RELEASE_CYCLES = 16;
    localparam int RETRY_CYCLES = 128;
    localparam int LOCK_CYCLES = 2500;
    localparam int TRIM_CYCLES = 625;
    localparam int COARSE_CYCLES = 1875;
    localparam int FINE_CYCLES = 3750;
    localparam int CHECK_CYCLES = 8;
    localparam int SHIFT_CYCLES = 512;
    localparam logic [15:0] NEAR = 16'd1024;

    typedef enum logic [4:0] {
        IDLE,
        BIAS,
        OSCILLATOR,
        BAND,
        RETRY,
        RELEASE,
        LOCK,
        TRIM,
        COARSE,
        MEASURE,
        FINE,
        CHECK,
        RETURN,
        READY,
        MONITOR_RUN = 5'd15,
        MONITOR_RETURN,
        FAILED
    } state_t;

    state_t      state;
    logic [11:0] cycle;
    logic        monitor_seen;
    logic        retried;

    // channels within 1/64 of an integer calibrate and monitor 1/64 further away from it
    logic        near_integer;
    logic [15:0] shifted_fraction;

    assign near_integer     = fraction <= NEAR || fraction >= 16'd0 - NEAR;
    assign shifted_fraction = (fraction <= NEAR) ? fraction + NEAR : fraction - NEAR;

    // decodes of the state, each registered below
    logic bias_decoded;
    logic pfd_rst_decoded;
    logic band_start_decoded;
    logic modulator_run_decoded;
    logic lock_run_decoded;
    logic lms_load_decoded;
    logic lms_run_decoded;
    logic lms_fine_decoded;
    logic trim_run_decoded;
    logic measure_run_decoded;
    logic pump_restart_decoded;
    logic monitor_start_decoded;
    logic ready_decoded;

    assign state_code            = state;
    assign bias_decoded          = state != IDLE;
    assign pfd_rst_decoded       = state <= RELEASE;
    assign band_start_decoded    = state == BAND && !band_override;
    assign modulator_run_decoded = state != IDLE && state != BIAS && state != OSCILLATOR && state != BAND
                                   && state != RETRY;
    assign lock_run_decoded      = modulator_run_decoded && state != RELEASE;
    assign lms_load_decoded      = gain_override || state <= TRIM;
    assign lms_run_decoded       = !gain_override && (state == COARSE || state == FINE);
    assign lms_fine_decoded      = state == FINE;
    assign trim_run_decoded      = modulator_run_decoded && state != RELEASE && state != LOCK;
    assign measure_run_decoded   = state == MEASURE;
    assign pump_restart_decoded  = state == BAND || state == RETRY;
    assign monitor_start_decoded = state == MONITOR_RUN || (state == READY && monitor_request);
    assign monitor_pending       = state == MONITOR_RUN || state == MONITOR_RETURN;
    assign ready_decoded         = state == READY && lock && !loss;

    // the analog controls and every request into div_clk come from flops one cycle behind the
    // state, since a decode passes through other states' codes while several state bits change
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            bias_en        <= 1'b0;
            pfd_rst        <= 1'b1;
            pre            <= 1'b1;
            band_start     <= 1'b0;
            modulator_run  <= 1'b0;
            lock_run       <= 1'b0;
            lms_load       <= 1'b1;
            lms_run        <= 1'b0;
            lms_fine       <= 1'b0;
            trim_run       <= 1'b0;
            measure_run    <= 1'b0;
            pump_restart   <= 1'b0;
            monitor_start  <= 1'b0;
            fraction_moves <= 1'b0;
            ready          <= 1'b0;
        end else begin
            bias_en        <= bias_decoded;
            pfd_rst        <= pfd_rst_decoded;
            pre            <= pfd_rst_decoded;
            band_start     <= band_start_decoded;
            modulator_run  <= modulator_run_decoded;
            lock_run       <= lock_run_decoded;
            lms_load       <= lms_load_decoded;
            lms_run        <= lms_run_decoded;
            lms_fine       <= lms_fine_decoded;
            trim_run       <= trim_run_decoded;
            measure_run    <= measure_run_decoded;
            pump_restart   <= pump_restart_decoded;
            monitor_start  <= monitor_start_decoded;
            fraction_moves <= near_integer;
            ready          <= ready_decoded;
        end
    end

    task automatic load_fraction(input logic [15:0] value);
        fraction_active <= value;
        fraction_toggle <= !fraction_toggle;
    endtask

    // a loop that never locks, or slips before calibration ends, gets one retry on the
    // neighbouring band in the direction of the count's error
    task automatic lock_lost();
        cycle <= '0;
        if (retried) begin
            state       <= FAILED;
            lock_failed <= 1'b1;
        end else begin
            state         <= RETRY;
            retried       <= 1'b1;
            band_shift    <= 1'b1;
            band_shift_up <= lock_fast;
        end
    endtask

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state           <= IDLE;
            cycle           <= '0;
            oscillator_on   <= 1'b0;
            running_mode    <= 1'b0;
            fraction_active <= '0;
            fraction_toggle <= 1'b0;
            monitor_seen    <= 1'b0;
            cal_failed      <= 1'b0;
            lock_failed     <= 1'b0;
            retried         <= 1'b0;
            band_shift      <= 1'b0;
            band_shift_up   <= 1'b0;
            pump_take       <= 1'b0;
        end else if (!enable) begin
            state         <= IDLE;
            cycle         <= '0;
            oscillator_on <= 1'b0;
        end else begin
            cycle      <= cycle + 1'b1;
            band_shift <= 1'b0;
            pump_take  <= 1'b0;

            case (state)
                IDLE: if (start) begin
                    state       <= BIAS;
                    cycle       <= '0;
                    cal_failed  <= 1'b0;
                    lock_failed <= 1'b0;
                    retried     <= 1'b0;
                end

                // oscillator_on is a flop, not a decode of the state, since it resets the
                // div_clk flops asynchronously and must not glitch
                BIAS: if (cycle == 12'(BIAS_CYCLES - 1)) begin
                    state         <= OSCILLATOR;
                    cycle         <= '0;
                    oscillator_on <= 1'b1;
                    running_mode  <= mode;
                end

                OSCILLATOR: if (cycle == 12'(OSCILLATOR_CYCLES - 1)) begin
                    state <= BAND;
                    cycle <= '0;
                    load_fraction(near_integer ? shifted_fraction : fraction);
                end

                BAND: if ((band_done || band_override) && cycle > 12'd4) begin
                    state <= RELEASE;
                    cycle <= '0;
                end

                // the neighbouring band in the direction of the count's error, from mid-rail
                RETRY: if (cycle == 12'(RETRY_CYCLES - 1)) begin
                    state <= RELEASE;
                    cycle <= '0;
                end

                RELEASE: if (cycle == 12'(RELEASE_CYCLES - 1)) begin
                    state <= LOCK;
                    cycle <= '0;
                end

                LOCK: if (lock) begin
                    state <= TRIM;
                    cycle <= '0;
                end else if (cycle == 12'(LOCK_CYCLES - 1)) begin
                    lock_lost();
                end

                TRIM: if (cycle == 12'(TRIM_CYCLES - 1)) begin
                    state <= COARSE;
                    cycle <= '0;
                end

                COARSE: if (cycle == 12'(COARSE_CYCLES - 1)) begin
                    state <= MEASURE;
                    cycle <= '0;
                end

                // the loop gain at the lock point, after the detector trim and LMS coarse
                MEASURE: if (measure_done) begin
                    state     <= FINE;
                    cycle     <= '0;
                    pump_take <= 1'b1;
                end

                FINE: if (cycle == 12'(FINE_CYCLES - 1)) begin
                    state <= CHECK;
                    cycle <= '0;
                end

                // the flags cross from div_clk through two flops
                CHECK: if (cycle == 12'(CHECK_CYCLES - 1)) begin
                    cycle <= '0;
                    if (gain_clipped || trim_at_end || (!gain_override && !gain_settled)
                        || (!pump_override && measure_missed)) begin
                        state      <= FAILED;
                        cal_failed <= 1'b1;
                    end else if (near_integer) begin
                        state <= RETURN;
                        load_fraction(fraction);
                    end else begin
                        state <= READY;
                    end
                end

                RETURN: if (cycle == 12'(SHIFT_CYCLES - 1)) begin
                    state <= READY;
                    cycle <= '0;
                end

                // a near-integer channel moves its fraction with the request, and the monitor's
                // first window blanks while the loop settles
                READY: if (monitor_request) begin
                    state        <= MONITOR_RUN;
                    cycle        <= '0;
                    monitor_seen <= 1'b0;
                    if (near_integer)
                        load_fraction(shifted_fraction);
                end

                MONITOR_RUN: begin
                    if (monitor_busy)
                        monitor_seen <= 1'b1;
                    if (monitor_seen && !monitor_busy) begin
                        cycle <= '0;
                        if (near_integer) begin
                            state <= MONITOR_RETURN;
                            load_fraction(fraction);
                        end else begin
                            state <= READY;
                        end
                    end
                end

                MONITOR_RETURN: if (cycle == 12'(SHIFT_CYCLES - 1)) begin
                    state <= READY;
                    cycle <= '0;
                end

                FAILED: ;

                default: begin
                    state         <= IDLE;
                    oscillator_on <= 1'b0;
                end
            endcase

            if (loss && state >= TRIM && state <= CHECK)
                lock_lost();

            // a mode change runs the sequence again from the band search
            if (state >= BAND && !monitor_pending && mode != running_mode) begin
                state        <= BAND;
                cycle        <= '0;
                running_mode <= mode;
                cal_failed   <= 1'b0;
                lock_failed  <= 1'b0;
                retried      <= 1'b0;
            end
        end
    end

endmodule
