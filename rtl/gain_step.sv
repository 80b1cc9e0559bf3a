module gain_step (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        early,
    input  logic        stepped,
    output logic        step_request,
    output logic        step_down,
    output logic        measuring,
    output logic [10:0] total,
    output logic        missed,
    output logic        done
);

    localparam int SETTLE = 64;
    localparam int FINAL_SETTLE = 256;
    localparam int STEPS = 8;
    localparam logic [7:0] LIMIT = 8'd255;

    // the decision of a divider edge reaches early one edge later, and a step issued at
    // edge j first moves edge j+2, so a decision from before the step is never taken as its own
    localparam logic [7:0] FIRST_SEEN = 8'd3;

    typedef enum logic [2:0] {
        SETTLING,
        STEPPING,
        COUNTING,
        RECOVERING,
        FINISHED
    } state_t;

    state_t      state;
    logic [8:0]  wait_cycles;
    logic [7:0]  count;
    logic [3:0]  steps;
    logic        seen;
    logic        fresh;
    logic        with_step;
    logic        against_step;

    // one modulus more makes the divider late, so early falls until the loop has pulled it back
    assign with_step    = step_down ? early : !early;
    assign against_step = !with_step;

    assign step_request = state == STEPPING;
    assign measuring    = run && state != FINISHED;

    // the total and the missed flag stay readable after the run, until the next one starts
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= SETTLING;
            wait_cycles <= '0;
            count       <= '0;
            steps       <= '0;
            seen        <= 1'b0;
            fresh       <= 1'b1;
            step_down   <= 1'b0;
            done        <= 1'b0;
            total       <= '0;
            missed      <= 1'b0;
        end else if (!run) begin
            state       <= SETTLING;
            wait_cycles <= '0;
            count       <= '0;
            steps       <= '0;
            seen        <= 1'b0;
            fresh       <= 1'b1;
            step_down   <= 1'b0;
            done        <= 1'b0;
        end else begin
            fresh <= 1'b0;
            if (fresh) begin
                total  <= '0;
                missed <= 1'b0;
            end

            case (state)
                SETTLING: begin
                    wait_cycles <= wait_cycles + 1'b1;
                    if (wait_cycles == 9'(SETTLE - 1)) begin
                        wait_cycles <= '0;
                        state       <= STEPPING;
                    end
                end

                // the modulator takes the step on the first cycle whose modulus allows it
                STEPPING: if (stepped) begin
                    count <= 8'd1;
                    seen  <= 1'b0;
                    state <= COUNTING;
                end

                COUNTING: begin
                    count <= count + 1'b1;
                    if (count >= FIRST_SEEN && with_step)
                        seen <= 1'b1;
                    if ((seen && against_step) || count == LIMIT) begin
                        total     <= total + 11'(count);
                        missed    <= missed || !(seen && against_step);
                        steps     <= steps + 1'b1;
                        step_down <= !step_down;
                        if (steps == 4'(STEPS - 1))
                            state <= RECOVERING;
                        else
                            state <= SETTLING;
                    end
                end

                // the loop rings after the last crossing, so the detector trim stays held
                RECOVERING: begin
                    wait_cycles <= wait_cycles + 1'b1;
                    if (wait_cycles == 9'(FINAL_SETTLE - 1))
                        state <= FINISHED;
                end

                FINISHED: done <= 1'b1;

                default: state <= SETTLING;
            endcase
        end
    end

endmodule
