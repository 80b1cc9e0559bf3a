module carry_save_sum #(
    parameter int ROWS  = 3,  // at least two
    parameter int WIDTH = 16
) (
    input  logic [WIDTH-1:0] rows [ROWS],
    output logic [WIDTH-1:0] sum,
    output logic [WIDTH-1:0] carry
);

    // rows reduced three to two per level, modulo 2^WIDTH, down to a sum and a carry row that
    // the user adds once. synthesis maps a long sum of rows as a chain of adders, which is too
    // slow for a product inside one div_clk period at the slow corner
    function automatic int after(input int count);
        return 2 * (count / 3) + count % 3;
    endfunction

    function automatic int levels(input int count);
        int level;
        level = 0;
        while (count > 2) begin
            count = after(count);
            level++;
        end
        return level;
    endfunction

    function automatic int rows_at(input int level);
        int count;
        count = ROWS;
        for (int index = 0; index < level; index++)
            count = after(count);
        return count;
    endfunction

    localparam int LEVELS = levels(ROWS);

    logic [WIDTH-1:0] stage [LEVELS + 1][ROWS];

    for (genvar row = 0; row < ROWS; row++) begin : inputs
        assign stage[0][row] = rows[row];
    end

    for (genvar level = 0; level < LEVELS; level++) begin : reduce
        localparam int COUNT = rows_at(level);
        localparam int GROUPS = COUNT / 3;

        for (genvar group = 0; group < GROUPS; group++) begin : adder
            logic [WIDTH-1:0] a;
            logic [WIDTH-1:0] b;
            logic [WIDTH-1:0] c;

            assign a = stage[level][3 * group];
            assign b = stage[level][3 * group + 1];
            assign c = stage[level][3 * group + 2];
            assign stage[level + 1][2 * group]     = a ^ b ^ c;
            assign stage[level + 1][2 * group + 1] = WIDTH'(((a & b) | (a & c) | (b & c)) << 1);
        end

        for (genvar row = 0; row < COUNT % 3; row++) begin : passed
            assign stage[level + 1][2 * GROUPS + row] = stage[level][3 * GROUPS + row];
        end

        for (genvar row = 2 * GROUPS + COUNT % 3; row < ROWS; row++) begin : unused
            assign stage[level + 1][row] = '0;
        end
    end

    assign sum   = stage[LEVELS][0];
    assign carry = stage[LEVELS][1];

endmodule
