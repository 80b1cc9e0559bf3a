module sync2 (
    input  logic clk,
    input  logic data,
    output logic synced
);

    logic first;

    always_ff @(posedge clk) begin
        first  <= data;
        synced <= first;
    end

endmodule
