module gray_receiver #(
    parameter int WIDTH = 12
) (
    input  logic             clk,
    input  logic [WIDTH-1:0] gray,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] first;
    logic [WIDTH-1:0] synced;
    logic [WIDTH-1:0] binary;

    // one bit of a gray count changes at a time, so the two-flop copy reads
    // the old or the new value, never a mixture
    always_ff @(posedge clk) begin
        first  <= gray;
        synced <= first;
        count  <= binary;
    end

    for (genvar bit_index = 0; bit_index < WIDTH; bit_index++) begin : decode
        assign binary[bit_index] = ^(synced >> bit_index);
    end

endmodule
