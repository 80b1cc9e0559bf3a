module dtc_code (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] residue,
    input  logic [15:0] gain,
    output logic [7:0]  code
);

    // gain is in codes per adc period with 8 fractional bits, so the product
    // carries 24 fractional bits
    localparam logic [32:0] HALF = 33'h0_0080_0000;

    logic [31:0] product;
    logic [8:0]  rounded;

    assign product = residue * gain;
    assign rounded = 9'(({1'b0, product} + HALF) >> 24);

    always_ff @(posedge clk) begin
        if (!rst_n)
            code <= '0;
        else
            code <= rounded[8] ? 8'hff : rounded[7:0];
    end

endmodule
