module dtc_code (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic [15:0] residue,
    input  logic [15:0] gain,
    output logic [7:0]  code
);

    // gain is in codes per adc period with 8 fractional bits, so the product carries 24
    // fractional bits. the fraction of a code left over from the last edge is added before
    // the integer part is taken as the code. that shapes the rounding error to first order,
    // so a channel whose residues slide slowly over the codes gets no slow drift from it.
    //
    // residue and gain are taken one edge ahead of the code they make (residue is the value
    // that the modulator's accumulator takes at that edge), because one div_clk period at
    // the slow corner is too short for the whole product. the partial products are reduced to
    // a sum and a carry row at the first edge and added with the leftover at the second, all
    // modulo 2^33, which holds the product and the leftover without wrapping.
    localparam int WIDTH = 33;

    logic [WIDTH-1:0] partial [16];
    logic [WIDTH-1:0] product_sum;
    logic [WIDTH-1:0] product_carry;
    logic [WIDTH-1:0] held_sum;
    logic [WIDTH-1:0] held_carry;

    for (genvar bit_index = 0; bit_index < 16; bit_index++) begin : partials
        assign partial[bit_index] = gain[bit_index] ? WIDTH'({17'd0, residue} << bit_index) : '0;
    end

    carry_save_sum #(.ROWS(16), .WIDTH(WIDTH)) product_tree (
        .rows  (partial),
        .sum   (product_sum),
        .carry (product_carry)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            held_sum   <= '0;
            held_carry <= '0;
        end else begin
            held_sum   <= product_sum;
            held_carry <= product_carry;
        end
    end

    logic [WIDTH-1:0] terms [3];
    logic [WIDTH-1:0] total_sum;
    logic [WIDTH-1:0] total_carry;
    logic [WIDTH-1:0] total;
    logic [16:0]      sum;
    logic [7:0]       leftover;

    assign terms[0] = held_sum;
    assign terms[1] = held_carry;
    assign terms[2] = WIDTH'({leftover, 16'd0});

    carry_save_sum #(.ROWS(3), .WIDTH(WIDTH)) leftover_tree (
        .rows  (terms),
        .sum   (total_sum),
        .carry (total_carry)
    );

    assign total = total_sum + total_carry;
    assign sum   = total[32:16];

    // clip on overflow, and drop the leftover there so the clip does not carry into the next edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code     <= '0;
            leftover <= '0;
        end else if (!run) begin
            code     <= '0;
            leftover <= '0;
        end else if (sum[16]) begin
            code     <= 8'hff;
            leftover <= '0;
        end else begin
            code     <= sum[15:8];
            leftover <= sum[7:0];
        end
    end

endmodule
