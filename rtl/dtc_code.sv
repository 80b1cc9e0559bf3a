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
    logic [31:0] product;
    logic [16:0] sum;
    logic [7:0]  leftover;

    assign product = residue * gain;
    assign sum     = {1'b0, product[31:16]} + {9'd0, leftover};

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
