module icefield_logic (
    input  logic        ref_clk,
    input  logic        div_clk,
    input  logic        rst_n,
    input  logic        early,
    input  logic        reg_write,
    input  logic [4:0]  reg_address,
    input  logic [31:0] reg_write_data,
    output logic [31:0] reg_read_data,
    output logic [7:0]  code,
    output logic [1:0]  swallow,
    output logic [3:0]  band,
    output logic [5:0]  idac,
    output logic        lowpower,
    output logic [2:0]  cp_trim,
    output logic [5:0]  bb_trim,
    output logic        pre,
    output logic [1:0]  pre_level,
    output logic        pfd_rst,
    output logic        bias_en,
    output logic        ready
);

    // reset synchronisers
    logic ref_rst_n;
    logic div_rst_n;
    logic div_arm_n;
    logic div_release;
    logic oscillator_on;

    sync2 ref_reset (.clk(ref_clk), .data(rst_n), .synced(ref_rst_n));

    // div_clk stands still until the oscillator runs, so the div_clk half is reset at once from
    // rst_n and while the sequencer holds the oscillator off, and released on the second div_clk
    // edge after both are high
    assign div_arm_n = rst_n && oscillator_on;

    always_ff @(posedge div_clk or negedge div_arm_n) begin
        if (!div_arm_n) begin
            div_release <= 1'b0;
            div_rst_n   <= 1'b0;
        end else begin
            div_release <= 1'b1;
            div_rst_n   <= div_release;
        end
    end

    // registers
    logic               enable;
    logic               mode;
    logic               start;
    logic               monitor_request;
    logic [3:0]         nint;
    logic [15:0]        fraction;
    logic [3:0]         band_value;
    logic               band_override;
    logic [5:0]         idac_full;
    logic [5:0]         idac_low;
    logic [2:0]         pump_value;
    logic               pump_override;
    logic [5:0]         trim_value;
    logic               trim_override;
    logic [15:0]        gain_value;
    logic               gain_override;
    logic [7:0]         coarse_step;
    logic [7:0]         fine_step;
    logic [15:0]        dead_zone;
    logic signed [15:0] a1;
    logic signed [15:0] a2;
    logic [11:0]        minimum_active;
    logic [10:0]        gain_thresholds [7];
    logic [15:0]        status;
    logic [4:0]         state_code;
    logic [5:0]         bb_trim_read;
    logic [15:0]        gain_read;

    // div_clk side
    logic [15:0]        accumulator;
    logic [15:0]        gain;
    logic [15:0]        gain_used;
    logic               gain_clipped;
    logic               gain_settled;
    logic               trim_at_end;
    logic               active;
    logic               negative;
    logic               decision;
    logic [1:0]         monitor_offset;
    logic               correlating;
    logic               monitor_busy;
    logic               monitor_done;
    logic               monitor_flag;
    logic               no_verdict;
    logic signed [25:0] covariance_plus;
    logic signed [25:0] covariance_minus;
    logic [11:0]        edge_gray;
    logic [15:0]        fraction_div;
    logic               step_request;
    logic               step_down;
    logic               stepped;
    logic               measuring;
    logic [10:0]        gain_total;
    logic               measure_missed;
    logic               measure_done;

    // ref_clk side
    logic        bias_on;
    logic        running_mode;
    logic        band_start;
    logic        band_shift;
    logic        band_shift_up;
    logic        band_done;
    logic [3:0]  band_found;
    logic [2:0]  cp_trim_found;
    logic [11:0] edge_count;
    logic        lock;
    logic        loss;
    logic        lock_fast;
    logic        measure_run;
    logic        pump_restart;
    logic        pump_take;
    logic        lock_failed;
    logic        modulator_run;
    logic        lock_run;
    logic        lms_load;
    logic        lms_run;
    logic        lms_fine;
    logic        trim_run;
    logic [15:0] fraction_active;
    logic        fraction_toggle;
    logic        monitor_start;
    logic        fraction_moves;
    logic        monitor_pending;
    logic        cal_failed;

    regs registers (
        .clk              (ref_clk),
        .rst_n            (ref_rst_n),
        .write            (reg_write),
        .address          (reg_address),
        .write_data       (reg_write_data),
        .read_data        (reg_read_data),
        .enable           (enable),
        .mode             (mode),
        .start            (start),
        .monitor_request  (monitor_request),
        .nint             (nint),
        .fraction         (fraction),
        .band_value       (band_value),
        .band_override    (band_override),
        .idac_full        (idac_full),
        .idac_low         (idac_low),
        .pump_value       (pump_value),
        .pump_override    (pump_override),
        .trim_value       (trim_value),
        .trim_override    (trim_override),
        .gain_value       (gain_value),
        .gain_override    (gain_override),
        .coarse_step      (coarse_step),
        .fine_step        (fine_step),
        .dead_zone        (dead_zone),
        .a1               (a1),
        .a2               (a2),
        .minimum_active   (minimum_active),
        .gain_thresholds  (gain_thresholds),
        .band             (band),
        .cp_trim          (cp_trim),
        .gain_total       (gain_total),
        .bb_trim          (bb_trim_read),
        .gain             (gain_read),
        .status           (status),
        .state_code       (state_code),
        .covariance_plus  (covariance_plus),
        .covariance_minus (covariance_minus)
    );

    // status crossing from div_clk
    logic gain_clipped_ref;
    logic gain_settled_ref;
    logic trim_at_end_ref;
    logic monitor_busy_ref;
    logic monitor_done_ref;
    logic monitor_flag_ref;
    logic no_verdict_ref;
    logic measure_done_ref;
    logic measure_missed_ref;

    sync2 clipped_crossing (.clk(ref_clk), .data(gain_clipped), .synced(gain_clipped_ref));
    sync2 settled_crossing (.clk(ref_clk), .data(gain_settled), .synced(gain_settled_ref));
    sync2 trim_crossing    (.clk(ref_clk), .data(trim_at_end), .synced(trim_at_end_ref));
    sync2 busy_crossing    (.clk(ref_clk), .data(monitor_busy), .synced(monitor_busy_ref));
    sync2 done_crossing    (.clk(ref_clk), .data(monitor_done), .synced(monitor_done_ref));
    sync2 flag_crossing    (.clk(ref_clk), .data(monitor_flag), .synced(monitor_flag_ref));
    sync2 verdict_crossing (.clk(ref_clk), .data(no_verdict), .synced(no_verdict_ref));
    sync2 measured_crossing (.clk(ref_clk), .data(measure_done), .synced(measure_done_ref));
    sync2 missed_crossing  (.clk(ref_clk), .data(measure_missed), .synced(measure_missed_ref));

    assign status = {
        3'd0,
        measure_missed_ref,
        lock_failed,
        trim_at_end_ref,
        gain_settled_ref,
        gain_clipped_ref,
        monitor_done_ref,
        no_verdict_ref,
        monitor_flag_ref,
        monitor_busy_ref || monitor_pending,
        cal_failed,
        ready,
        loss,
        lock
    };

    sequencer control (
        .clk             (ref_clk),
        .rst_n           (ref_rst_n),
        .enable          (enable),
        .start           (start),
        .mode            (mode),
        .fraction        (fraction),
        .band_override   (band_override),
        .gain_override   (gain_override),
        .pump_override   (pump_override),
        .monitor_request (monitor_request),
        .band_done       (band_done),
        .lock            (lock),
        .loss            (loss),
        .lock_fast       (lock_fast),
        .measure_done    (measure_done_ref),
        .measure_missed  (measure_missed_ref),
        .gain_clipped    (gain_clipped_ref),
        .gain_settled    (gain_settled_ref),
        .trim_at_end     (trim_at_end_ref),
        .monitor_busy    (monitor_busy_ref),
        .bias_en         (bias_on),
        .oscillator_on   (oscillator_on),
        .running_mode    (running_mode),
        .pfd_rst         (pfd_rst),
        .pre             (pre),
        .band_start      (band_start),
        .band_shift      (band_shift),
        .band_shift_up   (band_shift_up),
        .modulator_run   (modulator_run),
        .lock_run        (lock_run),
        .lms_load        (lms_load),
        .lms_run         (lms_run),
        .lms_fine        (lms_fine),
        .trim_run        (trim_run),
        .measure_run     (measure_run),
        .pump_restart    (pump_restart),
        .pump_take       (pump_take),
        .fraction_active (fraction_active),
        .fraction_toggle (fraction_toggle),
        .monitor_start   (monitor_start),
        .fraction_moves  (fraction_moves),
        .monitor_pending (monitor_pending),
        .ready           (ready),
        .cal_failed      (cal_failed),
        .lock_failed     (lock_failed),
        .state_code      (state_code)
    );

    assign bias_en = bias_on;
    assign band    = band_found;
    assign cp_trim = cp_trim_found;

    // oscillator current and mode change together, one cycle after the sequencer's flops
    always_ff @(posedge ref_clk) begin
        if (!ref_rst_n) begin
            idac     <= 6'd0;
            lowpower <= 1'b0;
        end else begin
            idac     <= !oscillator_on ? 6'd0 : running_mode ? idac_low : idac_full;
            lowpower <= running_mode;
        end
    end

    gray_receiver edge_crossing (
        .clk   (ref_clk),
        .gray  (edge_gray),
        .count (edge_count)
    );

    band_search search (
        .clk             (ref_clk),
        .rst_n           (ref_rst_n),
        .start           (band_start),
        .shift           (band_shift),
        .shift_up        (band_shift_up),
        .override        (band_override),
        .override_band   (band_value),
        .nint            (nint),
        .fraction        (fraction),
        .edge_count      (edge_count),
        .band            (band_found),
        .pre_level       (pre_level),
        .done            (band_done)
    );

    pump_trim pump (
        .clk           (ref_clk),
        .rst_n         (ref_rst_n),
        .restart       (pump_restart),
        .take          (pump_take),
        .override      (pump_override),
        .override_code (pump_value),
        .total         (gain_total),
        .thresholds    (gain_thresholds),
        .cp_trim       (cp_trim_found)
    );

    lock_detect detector (
        .clk        (ref_clk),
        .rst_n      (ref_rst_n),
        .run        (lock_run),
        .edge_count (edge_count),
        .lock       (lock),
        .loss       (loss),
        .fast       (lock_fast)
    );

    // requests crossing to div_clk
    logic modulator_run_div;
    logic lms_load_div;
    logic lms_run_div;
    logic lms_fine_div;
    logic trim_run_div;
    logic measure_run_div;
    logic monitor_start_div;
    logic fraction_moves_div;
    logic fraction_toggle_div;
    logic fraction_toggle_seen;

    sync2 run_crossing      (.clk(div_clk), .data(modulator_run), .synced(modulator_run_div));
    sync2 load_crossing     (.clk(div_clk), .data(lms_load), .synced(lms_load_div));
    sync2 lms_crossing      (.clk(div_clk), .data(lms_run), .synced(lms_run_div));
    sync2 fine_crossing     (.clk(div_clk), .data(lms_fine), .synced(lms_fine_div));
    sync2 trim_run_crossing (.clk(div_clk), .data(trim_run), .synced(trim_run_div));
    sync2 measure_crossing  (.clk(div_clk), .data(measure_run), .synced(measure_run_div));
    sync2 monitor_crossing  (.clk(div_clk), .data(monitor_start), .synced(monitor_start_div));
    sync2 fraction_crossing (.clk(div_clk), .data(fraction_toggle), .synced(fraction_toggle_div));
    sync2 moves_crossing    (.clk(div_clk), .data(fraction_moves), .synced(fraction_moves_div));

    // the sequencer holds fraction_active steady for several cycles around each
    // toggle, so the whole word is taken on the toggle's synchronised edge
    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            fraction_div         <= '0;
            fraction_toggle_seen <= 1'b0;
        end else begin
            fraction_toggle_seen <= fraction_toggle_div;
            if (fraction_toggle_div != fraction_toggle_seen)
                fraction_div <= fraction_active;
        end
    end

    // modulator and dtc code
    logic [15:0] gain_offset;

    assign gain_offset = 16'((32'(gain) * 32'd9) >> 8);

    always_comb begin
        case (monitor_offset)
            2'd1:    gain_used = gain + gain_offset;
            2'd2:    gain_used = gain - gain_offset;
            default: gain_used = gain;
        endcase
    end

    dsm modulator (
        .clk          (div_clk),
        .rst_n        (div_rst_n),
        .run          (modulator_run_div),
        .nint         (nint),
        .fraction     (fraction_div),
        .step_request (step_request),
        .step_down    (step_down),
        .accumulator  (accumulator),
        .swallow      (swallow),
        .stepped      (stepped)
    );

    dtc_code converter (
        .clk     (div_clk),
        .rst_n   (div_rst_n),
        .run     (modulator_run_div),
        .residue (accumulator),
        .gain    (gain_used),
        .code    (code)
    );

    gray_counter edge_counter (
        .clk   (div_clk),
        .rst_n (div_rst_n),
        .gray  (edge_gray)
    );

    regressor filter (
        .clk       (div_clk),
        .rst_n     (div_rst_n),
        .run       (modulator_run_div),
        .residue   (accumulator),
        .early     (early),
        .a1        (a1),
        .a2        (a2),
        .dead_zone (dead_zone),
        .active    (active),
        .negative  (negative),
        .decision  (decision)
    );

    lms calibration (
        .clk          (div_clk),
        .rst_n        (div_rst_n),
        .load         (lms_load_div),
        .run          (lms_run_div && !monitor_busy),
        .fine         (lms_fine_div),
        .initial_gain (gain_value),
        .coarse_step  (coarse_step),
        .fine_step    (fine_step),
        .active       (active),
        .negative     (negative),
        .decision     (decision),
        .gain         (gain),
        .clipped      (gain_clipped),
        .settled      (gain_settled)
    );

    // the pump takes its new code as the measurement ends, which moves the loop's static offset and
    // its settling, so the detector trim waits about 4 us before it follows again
    localparam int PUMP_SETTLE = 512;

    logic [9:0] pump_settle;
    logic       was_measuring;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            pump_settle   <= '0;
            was_measuring <= 1'b0;
        end else begin
            was_measuring <= measuring;
            if (was_measuring && !measuring)
                pump_settle <= 10'(PUMP_SETTLE);
            else if (pump_settle != '0)
                pump_settle <= pump_settle - 1'b1;
        end
    end

    trim_loop trim (
        .clk           (div_clk),
        .rst_n         (div_rst_n),
        .run           (trim_run_div),
        .hold          (correlating || measuring || pump_settle != '0),
        .early         (early),
        .override      (trim_override),
        .override_code (trim_value),
        .trim          (bb_trim),
        .at_end        (trim_at_end)
    );

    gain_step measurement (
        .clk          (div_clk),
        .rst_n        (div_rst_n),
        .run          (measure_run_div),
        .early        (early),
        .stepped      (stepped),
        .step_request (step_request),
        .step_down    (step_down),
        .measuring    (measuring),
        .total        (gain_total),
        .missed       (measure_missed),
        .done         (measure_done)
    );

    // bb_trim and the gain move in div_clk while the registers read them, and the trim's step
    // from 31 to 32 changes all six bits, so both cross under a handshake
    readback #(
        .WIDTH       (22),
        .RESET_VALUE ({16'd43520, 6'd32})
    ) trim_and_gain (
        .source_clk     (div_clk),
        .source_rst_n   (div_rst_n),
        .source_data    ({gain, bb_trim}),
        .read_clk       (ref_clk),
        .read_rst_n     (ref_rst_n),
        .source_stopped (!oscillator_on),
        .read_data      ({gain_read, bb_trim_read})
    );

    monitor watch (
        .clk              (div_clk),
        .rst_n            (div_rst_n),
        .request          (monitor_start_div),
        .moving           (fraction_moves_div),
        .active           (active),
        .negative         (negative),
        .decision         (decision),
        .minimum_active   (minimum_active),
        .offset           (monitor_offset),
        .correlating      (correlating),
        .busy             (monitor_busy),
        .done             (monitor_done),
        .flag             (monitor_flag),
        .no_verdict       (no_verdict),
        .covariance_plus  (covariance_plus),
        .covariance_minus (covariance_minus)
    );

endmodule
