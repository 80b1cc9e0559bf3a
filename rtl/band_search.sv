module band_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        shift,
    input  logic        shift_up,
    input  logic        override,
    input  logic [3:0]  override_band,
    input  logic [3:0]  nint,
    input  logic [15:0] fraction,
    input  logic [11:0] edge_count,
    output logic [3:0]  band,
    output logic [1:0]  pre_level,
    output logic        done
);

    localparam int BAND_SETTLE = 16;
    localparam int LEVEL_SETTLE = 128;
    localparam int WINDOW = 512;

    localparam logic [1:0] LEVEL_MIDDLE = 2'd0;
    localparam logic [1:0] LEVEL_LOW = 2'd1;
    localparam logic [1:0] LEVEL_HIGH = 2'd2;

    typedef enum logic [3:0] {
        IDLE,
        SEARCH,
        NEIGHBOUR,
        REACH_LOW,
        REACH_HIGH,
        OTHER_HIGH,
        OTHER_LOW,
        RETURN,
        FINISHED
    } state_t;

    state_t      state;
    logic [9:0]  cycle;
    logic [9:0]  settle;
    logic [11:0] start_count;
    logic [11:0] window_count;
    logic        window_end;
    logic        level_changed;
    logic [1:0]  bit_index;
    logic [3:0]  chosen;
    logic [3:0]  trial;
    logic [3:0]  other;

    // a new hold level moves the control voltage, which the bias taps settle within about 1 us
    assign settle       = level_changed ? 10'(LEVEL_SETTLE) : 10'(BAND_SETTLE);
    assign window_end   = cycle == settle + 10'(WINDOW);
    assign window_count = edge_count - start_count;

    // the divider runs at nint while the modulator is off, so a window of 512 reference
    // cycles should count 512*N/nint edges; error = count*nint - 512*N in units of 2^-16
    logic signed [33:0] error;
    logic signed [33:0] error_chosen;
    logic signed [33:0] error_neighbour;
    logic [33:0]        magnitude_chosen;
    logic [33:0]        magnitude_neighbour;
    logic [15:0]        scaled_count;

    assign scaled_count        = window_count * nint;
    assign error               = $signed({2'b00, scaled_count, 16'd0}) - $signed({5'd0, nint, fraction, 9'd0});
    assign magnitude_chosen    = error_chosen < 0 ? -error_chosen : error_chosen;
    assign magnitude_neighbour = error_neighbour < 0 ? -error_neighbour : error_neighbour;

    // reach of a band: its errors at the low and the high level. twice the distance of the
    // target from the reach's middle is |low + high|, the reach's width high - low
    logic signed [33:0] reach_low;
    logic signed [34:0] centre_chosen;
    logic signed [34:0] sum_now;
    logic signed [34:0] width_now;
    logic [34:0]        offset_now;
    logic [34:0]        offset_chosen;
    logic               centred;

    assign sum_now       = 35'(reach_low) + 35'(error);
    assign width_now     = 35'(error) - 35'(reach_low);
    assign offset_now    = sum_now < 0 ? -sum_now : sum_now;
    assign offset_chosen = centre_chosen < 0 ? -centre_chosen : centre_chosen;
    assign centred       = width_now > 0 && 36'(offset_now) * 2 <= 36'(width_now);

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state           <= IDLE;
            cycle           <= '0;
            start_count     <= '0;
            level_changed   <= 1'b0;
            bit_index       <= 2'd3;
            chosen          <= '0;
            trial           <= 4'b1000;
            other           <= '0;
            band            <= 4'd8;
            pre_level       <= LEVEL_MIDDLE;
            error_chosen    <= '0;
            error_neighbour <= '0;
            reach_low       <= '0;
            centre_chosen   <= '0;
            done            <= 1'b0;
        end else begin
            if (state != IDLE && state != FINISHED)
                cycle <= window_end ? '0 : cycle + 1'b1;
            if (cycle == settle)
                start_count <= edge_count;
            if (window_end)
                level_changed <= 1'b0;

            case (state)
                IDLE: begin
                    if (start) begin
                        done          <= 1'b0;
                        cycle         <= '0;
                        pre_level     <= LEVEL_MIDDLE;
                        level_changed <= 1'b1;
                        state         <= SEARCH;
                        bit_index <= 2'd3;
                        chosen    <= '0;
                        trial     <= 4'b1000;
                        band      <= 4'b1000;
                    end else if (shift) begin
                        if (shift_up && band != 4'd15)
                            band <= band + 1'b1;
                        else if (!shift_up && band != 4'd0)
                            band <= band - 1'b1;
                    end
                end

                // binary search at mid-rail, a higher code switching in more capacitance
                SEARCH: if (window_end) begin
                    if (error >= 0) begin
                        chosen <= trial;
                        if (trial[0])
                            error_chosen <= error;
                    end else if (trial[0]) begin
                        error_neighbour <= error;
                    end
                    if (bit_index == 2'd0) begin
                        if (error >= 0 && trial == 4'd15) begin
                            state         <= REACH_LOW;
                            pre_level     <= LEVEL_LOW;
                            level_changed <= 1'b1;
                        end else begin
                            state <= NEIGHBOUR;
                            band  <= (error >= 0) ? trial + 1'b1 : trial - 1'b1;
                        end
                    end else begin
                        bit_index <= bit_index - 1'b1;
                        trial     <= (error >= 0 ? trial : trial & ~(4'd1 << bit_index)) | (4'd1 << (bit_index - 1'b1));
                        band      <= (error >= 0 ? trial : trial & ~(4'd1 << bit_index)) | (4'd1 << (bit_index - 1'b1));
                    end
                end

                // the band below the target and the one above it at mid-rail: keep the nearer
                NEIGHBOUR: if (window_end) begin
                    if (band == chosen) begin
                        if (error < 0 ? -error > magnitude_neighbour : error > magnitude_neighbour)
                            band <= chosen + 1'b1;
                    end else begin
                        if (error < 0 ? -error < magnitude_chosen : error < magnitude_chosen)
                            band <= band;
                        else
                            band <= chosen;
                    end
                    state         <= REACH_LOW;
                    pre_level     <= LEVEL_LOW;
                    level_changed <= 1'b1;
                end

                REACH_LOW: if (window_end) begin
                    reach_low     <= error;
                    state         <= REACH_HIGH;
                    pre_level     <= LEVEL_HIGH;
                    level_changed <= 1'b1;
                end

                // the target in the middle half of the reach keeps the band; otherwise the
                // neighbour on the target's side is counted at both levels
                REACH_HIGH: if (window_end) begin
                    centre_chosen <= sum_now;
                    chosen        <= band;
                    if (centred || (sum_now > 0 && band == 4'd15) || (sum_now <= 0 && band == 4'd0)) begin
                        state         <= RETURN;
                        pre_level     <= LEVEL_MIDDLE;
                        level_changed <= 1'b1;
                    end else begin
                        state <= OTHER_HIGH;
                        other <= sum_now > 0 ? band + 1'b1 : band - 1'b1;
                        band  <= sum_now > 0 ? band + 1'b1 : band - 1'b1;
                    end
                end

                OTHER_HIGH: if (window_end) begin
                    reach_low     <= error;
                    state         <= OTHER_LOW;
                    pre_level     <= LEVEL_LOW;
                    level_changed <= 1'b1;
                end

                // reach_low holds the high level's error here, so the sum is the same
                OTHER_LOW: if (window_end) begin
                    band          <= offset_now < offset_chosen ? other : chosen;
                    state         <= RETURN;
                    pre_level     <= LEVEL_MIDDLE;
                    level_changed <= 1'b1;
                end

                // back at mid-rail before the loop is released
                RETURN: if (cycle == settle) begin
                    state <= FINISHED;
                end

                FINISHED: done <= 1'b1;

                default: state <= IDLE;
            endcase

            // the sequencer ends a search early by dropping start
            if (!start && state != IDLE) begin
                state     <= IDLE;
                pre_level <= LEVEL_MIDDLE;
            end

            // the band override loads the band flops, so the oscillator sees no mux after them
            if (override)
                band <= override_band;
        end
    end

endmodule
