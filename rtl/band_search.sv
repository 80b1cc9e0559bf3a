module band_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        pump_only,
    input  logic [3:0]  nint,
    input  logic [15:0] fraction,
    input  logic [11:0] edge_count,
    input  logic [9:0]  pump_thresholds [7],
    output logic [3:0]  band,
    output logic [1:0]  pre_level,
    output logic [2:0]  cp_trim,
    output logic [11:0] gain_count,
    output logic        done
);

    localparam int BAND_SETTLE = 16;
    localparam int BAND_WINDOW = 512;
    localparam int PUMP_SETTLE = 512;
    localparam int PUMP_WINDOW = 1024;

    localparam logic [1:0] LEVEL_MIDDLE = 2'd0;
    localparam logic [1:0] LEVEL_LOW = 2'd1;
    localparam logic [1:0] LEVEL_HIGH = 2'd2;

    typedef enum logic [2:0] {
        IDLE,
        SEARCH,
        NEIGHBOUR,
        PUMP_LOW,
        PUMP_HIGH,
        FINISHED
    } state_t;

    state_t      state;
    logic [10:0] cycle;
    logic [11:0] start_count;
    logic [11:0] window_count;
    logic        window_end;
    logic [10:0] window_length;
    logic [10:0] settle;
    logic [1:0]  bit_index;
    logic [3:0]  chosen;
    logic [3:0]  trial;
    logic [11:0] low_count;

    // the control voltage follows a new hold level with the filter's own time
    // constant of about 1 us, so the pump windows settle for 4 us
    assign settle        = (state == PUMP_LOW || state == PUMP_HIGH) ? 11'(PUMP_SETTLE) : 11'(BAND_SETTLE);
    assign window_length = (state == PUMP_LOW || state == PUMP_HIGH) ? 11'(PUMP_WINDOW) : 11'(BAND_WINDOW);
    assign window_end    = cycle == settle + window_length;
    assign window_count  = edge_count - start_count;

    // the divider runs at nint while the modulator is off, so a window of 512
    // reference cycles should count 512*N/nint edges; error = count*nint - 512*N
    // in units of 2^-16
    logic signed [33:0] error;
    logic signed [33:0] error_chosen;
    logic signed [33:0] error_neighbour;
    logic [33:0]        magnitude_chosen;
    logic [33:0]        magnitude_neighbour;

    logic [15:0] scaled_count;

    assign scaled_count = window_count * nint;
    assign error        = $signed({2'b00, scaled_count, 16'd0}) - $signed({5'd0, nint, fraction, 9'd0});
    assign magnitude_chosen    = error_chosen < 0 ? -error_chosen : error_chosen;
    assign magnitude_neighbour = error_neighbour < 0 ? -error_neighbour : error_neighbour;

    // larger gain, fewer pump steps: one step less for every threshold reached
    logic [2:0] trim_from_gain;

    always_comb begin
        trim_from_gain = 3'd7;
        for (int index = 0; index < 7; index++)
            if (gain_count >= {2'b00, pump_thresholds[index]})
                trim_from_gain = trim_from_gain - 1'b1;
    end

    logic [11:0] difference;

    assign difference = (window_count > low_count) ? window_count - low_count : low_count - window_count;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state           <= IDLE;
            cycle           <= '0;
            start_count     <= '0;
            bit_index       <= 2'd3;
            chosen          <= '0;
            trial           <= 4'b1000;
            band            <= 4'd8;
            pre_level       <= LEVEL_MIDDLE;
            cp_trim         <= 3'd3;
            gain_count      <= '0;
            low_count       <= '0;
            error_chosen    <= '0;
            error_neighbour <= '0;
            done            <= 1'b0;
        end else begin
            if (state != IDLE && state != FINISHED)
                cycle <= window_end ? '0 : cycle + 1'b1;
            if (cycle == settle)
                start_count <= edge_count;

            case (state)
                IDLE: begin
                    if (start) begin
                        done      <= 1'b0;
                        cycle     <= '0;
                        pre_level <= LEVEL_MIDDLE;
                        if (pump_only) begin
                            state     <= PUMP_LOW;
                            pre_level <= LEVEL_LOW;
                        end else begin
                            state     <= SEARCH;
                            bit_index <= 2'd3;
                            chosen    <= '0;
                            trial     <= 4'b1000;
                            band      <= 4'b1000;
                        end
                    end
                end

                // binary search, a higher code switching in more capacitance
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
                            state     <= PUMP_LOW;
                            pre_level <= LEVEL_LOW;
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

                // the band below the target and the one above it: keep the nearer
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
                    state     <= PUMP_LOW;
                    pre_level <= LEVEL_LOW;
                end

                PUMP_LOW: if (window_end) begin
                    low_count <= window_count;
                    state     <= PUMP_HIGH;
                    pre_level <= LEVEL_HIGH;
                end

                PUMP_HIGH: if (window_end) begin
                    gain_count <= difference;
                    state      <= FINISHED;
                    pre_level  <= LEVEL_MIDDLE;
                end

                FINISHED: begin
                    cp_trim <= trim_from_gain;
                    done    <= 1'b1;
                end

                default: state <= IDLE;
            endcase

            // the sequencer ends a search early by dropping start
            if (!start && state != IDLE) begin
                state     <= IDLE;
                pre_level <= LEVEL_MIDDLE;
            end
        end
    end

endmodule
