module regressor (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               run,
    input  logic [15:0]        residue,
    input  logic               early,
    input  logic signed [15:0] a1,
    input  logic signed [15:0] a2,
    input  logic [15:0]        dead_zone,
    output logic               active,
    output logic               negative,
    output logic               decision
);

    // early sampled at edge e is the decision of edge e-1, whose delay was set by
    // the residue that the accumulator held two edges earlier
    logic [15:0] residue_next;
    logic [15:0] residue_paired;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            residue_next   <= '0;
            residue_paired <= '0;
        end else if (!run) begin
            residue_next   <= '0;
            residue_paired <= '0;
        end else begin
            residue_next   <= residue;
            residue_paired <= residue_next;
        end
    end

    // running mean, 8 extra fractional bits, time constant 256 cycles
    logic [23:0]        mean;
    logic [23:0]        mean_next;
    logic signed [24:0] mean_error;

    assign mean_error = $signed({1'b0, residue_paired, 8'd0}) - $signed({1'b0, mean});
    assign mean_next  = 24'(mean + 24'(mean_error >>> 8));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            mean <= 24'h80_0000;
        else if (!run)
            mean <= 24'h80_0000;
        else
            mean <= mean_next;
    end

    // replica of the loop's error transfer. its double zero at dc, which every type II
    // loop has, fixes the numerator at (1 - 1/z)^2, and only the poles, with 14
    // fractional bits, come from registers
    localparam int YMAX = (1 << 20) - 1;
    localparam int WIDTH = 40;

    logic signed [17:0] x0;
    logic signed [17:0] x1;
    logic signed [17:0] x2;
    logic signed [19:0] difference;
    logic signed [19:0] difference_held;
    logic signed [21:0] y1;
    logic signed [21:0] y2;
    logic signed [39:0] sum;
    logic signed [25:0] shifted;
    logic signed [21:0] y0;

    // x0 is residue_paired less the mean's integer part, taken from the values that both
    // registers take at the same edge, so the subtractions stay out of the recursion's cycle
    localparam logic signed [17:0] X_IDLE = -18'sd32768;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            x0 <= X_IDLE;
        else if (!run)
            x0 <= X_IDLE;
        else
            x0 <= 18'($signed({2'b00, residue_next}) - $signed({2'b00, mean_next[23:8]}));
    end

    assign difference = 20'(x0) - 20'(x1) - 20'(x1) + 20'(x2);

    // Timing. The recursion runs one edge behind the input (difference_held), and the outputs
    // one edge behind the recursion, so the decision waits two edges to stay paired. The
    // products are carry-save rows of the negated poles in radix-4 Booth digits, which are
    // quasi-static and taken from the registers each edge, and a2 times y2 is formed one edge
    // early from y1 and kept as its sum and carry rows.
    logic [8:0]       a1_negative;
    logic [8:0]       a1_one;
    logic [8:0]       a1_two;
    logic [8:0]       a2_negative;
    logic [8:0]       a2_one;
    logic [8:0]       a2_two;
    logic [WIDTH-1:0] feedback2_sum;
    logic [WIDTH-1:0] feedback2_carry;

    function automatic logic [26:0] booth_digits(input logic signed [15:0] pole);
        logic signed [16:0] negated;
        logic [19:0]        bits;
        logic [8:0]         negative;
        logic [8:0]         one;
        logic [8:0]         two;
        negated = -17'(pole);
        bits = {19'(negated), 1'b0};
        for (int digit = 0; digit < 9; digit++) begin
            negative[digit] = bits[2 * digit + 2];
            one[digit]      = bits[2 * digit + 1] ^ bits[2 * digit];
            two[digit]      = (bits[2 * digit + 2] & ~bits[2 * digit + 1] & ~bits[2 * digit])
                            | (~bits[2 * digit + 2] & bits[2 * digit + 1] & bits[2 * digit]);
        end
        return {negative, one, two};
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {a1_negative, a1_one, a1_two} <= '0;
            {a2_negative, a2_one, a2_two} <= '0;
        end else begin
            {a1_negative, a1_one, a1_two} <= booth_digits(a1);
            {a2_negative, a2_one, a2_two} <= booth_digits(a2);
        end
    end

    function automatic logic [WIDTH-1:0] booth_row(input logic signed [21:0] y, input int digit,
                                                   input logic negative, input logic one,
                                                   input logic two);
        logic [WIDTH-1:0] multiple;
        multiple = one ? WIDTH'(y) : two ? WIDTH'(y) << 1 : '0;
        return (negative ? ~multiple : multiple) << (2 * digit);
    endfunction

    function automatic logic [WIDTH-1:0] booth_corrections(input logic [8:0] negative);
        logic [WIDTH-1:0] row;
        row = '0;
        for (int digit = 0; digit < 9; digit++)
            row[2 * digit] = negative[digit];
        return row;
    endfunction

    logic [WIDTH-1:0] feedback2_rows [10];
    logic [WIDTH-1:0] feedback2_next_sum;
    logic [WIDTH-1:0] feedback2_next_carry;

    for (genvar digit = 0; digit < 9; digit++) begin : feedback2_digits
        assign feedback2_rows[digit] = booth_row(y1, digit, a2_negative[digit], a2_one[digit], a2_two[digit]);
    end
    assign feedback2_rows[9] = booth_corrections(a2_negative);

    carry_save_sum #(.ROWS(10), .WIDTH(WIDTH)) feedback2_tree (
        .rows  (feedback2_rows),
        .sum   (feedback2_next_sum),
        .carry (feedback2_next_carry)
    );

    // the recursion: difference times 2^14, less a1 y1 and a2 y2
    logic [WIDTH-1:0] rows [13];
    logic [WIDTH-1:0] total_sum;
    logic [WIDTH-1:0] total_carry;

    for (genvar digit = 0; digit < 9; digit++) begin : feedback1_digits
        assign rows[digit] = booth_row(y1, digit, a1_negative[digit], a1_one[digit], a1_two[digit]);
    end
    assign rows[9]  = booth_corrections(a1_negative);
    assign rows[10] = WIDTH'($signed({difference_held, 14'd0}));
    assign rows[11] = feedback2_sum;
    assign rows[12] = feedback2_carry;

    carry_save_sum #(.ROWS(13), .WIDTH(WIDTH)) recursion_tree (
        .rows  (rows),
        .sum   (total_sum),
        .carry (total_carry)
    );

    assign sum     = $signed(total_sum + total_carry);
    assign shifted = 26'(sum >>> 14);

    always_comb begin
        if (shifted > YMAX)
            y0 = 22'(YMAX);
        else if (shifted < -YMAX)
            y0 = -22'(YMAX);
        else
            y0 = 22'(shifted);
    end

    // the dead zone and sign are taken from y1 one edge later, which keeps the compares out of
    // the recursion
    logic early_held;
    logic early_paired;
    logic filled;
    logic filled_paired;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            x1              <= '0;
            x2              <= '0;
            difference_held <= '0;
            y1              <= '0;
            y2              <= '0;
            feedback2_sum   <= '0;
            feedback2_carry <= '0;
            early_held      <= 1'b0;
            early_paired    <= 1'b0;
            filled          <= 1'b0;
            filled_paired   <= 1'b0;
            active          <= 1'b0;
            negative        <= 1'b0;
            decision        <= 1'b0;
        end else if (!run) begin
            x1              <= '0;
            x2              <= '0;
            difference_held <= '0;
            y1              <= '0;
            y2              <= '0;
            feedback2_sum   <= '0;
            feedback2_carry <= '0;
            early_held      <= 1'b0;
            early_paired    <= 1'b0;
            filled          <= 1'b0;
            filled_paired   <= 1'b0;
            active          <= 1'b0;
            negative        <= 1'b0;
            decision        <= 1'b0;
        end else begin
            x1              <= x0;
            x2              <= x1;
            difference_held <= difference;
            y1              <= y0;
            y2              <= y1;
            feedback2_sum   <= feedback2_next_sum;
            feedback2_carry <= feedback2_next_carry;
            early_held      <= early;
            early_paired    <= early_held;
            filled          <= 1'b1;
            filled_paired   <= filled;
            active          <= filled_paired && ((y1 >= $signed({6'd0, dead_zone}))
                                                 || (y1 <= -$signed({6'd0, dead_zone})));
            negative        <= filled_paired && y1 < 0;
            decision        <= filled_paired && early_paired;
        end
    end

endmodule
