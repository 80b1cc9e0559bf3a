module loop_core (
    input  logic        div_clk,
    input  logic        rst_n,
    input  logic [3:0]  nint,
    input  logic [15:0] fraction,
    input  logic [15:0] gain,
    output logic [7:0]  code,
    output logic [1:0]  swallow
);

    logic [15:0] accumulator;

    dsm modulator (
        .clk          (div_clk),
        .rst_n        (1'b1),
        .run          (rst_n),
        .nint         (nint),
        .fraction     (fraction),
        .step_request (1'b0),
        .step_down    (1'b0),
        .accumulator  (accumulator),
        .swallow      (swallow),
        .stepped      ()
    );

    dtc_code converter (
        .clk     (div_clk),
        .rst_n   (1'b1),
        .run     (rst_n),
        .residue (accumulator),
        .gain    (gain),
        .code    (code)
    );

endmodule
