module lms (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic        run,
    input  logic        fine,
    input  logic [15:0] initial_gain,
    input  logic [7:0]  coarse_step,
    input  logic [7:0]  fine_step,
    input  logic        active,
    input  logic        negative,
    input  logic        decision,
    output logic [15:0] gain,
    output logic        clipped,
    output logic        settled
);

    localparam logic [16:0] GAIN_LOW = 17'h0_0100;
    localparam logic [16:0] GAIN_HIGH = 17'h0_ff00;
    localparam int CHECK_CYCLES = 1024;

    // gain too low leaves the edge early in step with the residue
    logic        raise;
    logic [7:0]  step;
    logic [16:0] raised;
    logic [16:0] lowered;

    assign raise   = decision ^ negative;
    assign step    = fine ? fine_step : coarse_step;
    assign raised  = {1'b0, gain} + {9'd0, step};
    assign lowered = {1'b0, gain} - {9'd0, step};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gain    <= 16'd43520;
            clipped <= 1'b0;
        end else if (load) begin
            gain    <= initial_gain;
            clipped <= 1'b0;
        end else if (run && active) begin
            if (raise) begin
                if (raised >= GAIN_HIGH) begin
                    gain    <= GAIN_HIGH[15:0];
                    clipped <= 1'b1;
                end else begin
                    gain <= raised[15:0];
                end
            end else begin
                if (lowered[16] || lowered <= GAIN_LOW) begin
                    gain    <= GAIN_LOW[15:0];
                    clipped <= 1'b1;
                end else begin
                    gain <= lowered[15:0];
                end
            end
        end
    end

    // settled when the gain moved less than 1/64 of itself over the last 1024 fine cycles
    logic [9:0]  check_count;
    logic [15:0] snapshot;
    logic [15:0] drift;

    assign drift = (gain > snapshot) ? gain - snapshot : snapshot - gain;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            check_count <= '0;
            snapshot    <= '0;
            settled     <= 1'b0;
        end else if (load || !(run && fine)) begin
            check_count <= '0;
            snapshot    <= gain;
            if (load)
                settled <= 1'b0;
        end else begin
            check_count <= check_count + 1'b1;
            if (check_count == 10'(CHECK_CYCLES - 1)) begin
                snapshot <= gain;
                settled  <= drift <= (gain >> 6);
            end
        end
    end

endmodule
