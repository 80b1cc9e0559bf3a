module dsm (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic [3:0]  nint,
    input  logic [15:0] fraction,
    input  logic        step_request,
    input  logic        step_down,
    output logic [15:0] accumulator,
    output logic [1:0]  swallow,
    output logic        stepped
);

    // what is issued at div_clk edge j serves divider edge j+1, since the divider takes
    // swallow at its own edge for the period that begins there. after edge j the
    // accumulator holds the residue of edge j+2 and swallow the carry into it.
    logic [16:0] sum;
    logic [1:0]  base;
    logic [1:0]  next;

    assign sum  = {1'b0, accumulator} + {1'b0, fraction};
    assign base = (nint > 4'd14) ? 2'd1 : 2'd0;
    assign next = base + {1'b0, sum[16]};

    // a one-cycle step of the modulus for the gain measurement, only where the divider
    // still takes it (14 to 16)
    assign stepped = step_request && (step_down ? next != 2'd0 : next != 2'd2);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            accumulator <= '0;
            swallow     <= '0;
        end else if (!run) begin
            accumulator <= fraction;
            swallow     <= base;
        end else begin
            accumulator <= sum[15:0];
            if (stepped)
                swallow <= step_down ? next - 1'b1 : next + 1'b1;
            else
                swallow <= next;
        end
    end

endmodule
