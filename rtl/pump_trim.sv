module pump_trim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic        take,
    input  logic        override,
    input  logic [2:0]  override_code,
    input  logic [10:0] total,
    input  logic [10:0] thresholds [7],
    output logic [2:0]  cp_trim
);

    `include "gain_table.svh"

    // a larger gain crosses sooner and gets less current: one code less for every
    // threshold that the total is at or below
    logic [2:0] chosen;

    always_comb begin
        chosen = 3'd7;
        for (int index = 0; index < 7; index++)
            if (total <= thresholds[index])
                chosen = chosen - 1'b1;
    end

    // the gain is measured at one pump code, so every search starts from it. cp_trim is its own
    // flop, so the override reaches the pump without a mux after the flops
    logic [2:0] found;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            found   <= MEASURE_TRIM;
            cp_trim <= MEASURE_TRIM;
        end else begin
            if (restart)
                found <= MEASURE_TRIM;
            else if (take)
                found <= chosen;

            if (override)
                cp_trim <= override_code;
            else if (restart)
                cp_trim <= MEASURE_TRIM;
            else if (take)
                cp_trim <= chosen;
            else
                cp_trim <= found;
        end
    end

endmodule
