module trim_loop (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       hold,
    input  logic       early,
    input  logic       override,
    input  logic [5:0] override_code,
    output logic [5:0] trim,
    output logic       at_end
);

    // early counts up, late down; a step is taken when the count leaves +-16,
    // so a balanced detector moves the trim only rarely
    localparam logic [5:0] MIDDLE = 6'd32;

    logic signed [5:0] balance;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim    <= MIDDLE;
            balance <= '0;
            at_end  <= 1'b0;
        end else if (override) begin
            trim    <= override_code;
            balance <= '0;
        end else if (!run) begin
            balance <= '0;
            at_end  <= 1'b0;
        end else if (!hold) begin
            if (balance == 6'sd15 && early) begin
                balance <= '0;
                if (trim == 6'd0)
                    at_end <= 1'b1;
                else
                    trim <= trim - 1'b1;
            end else if (balance == -6'sd15 && !early) begin
                balance <= '0;
                if (trim == 6'd63)
                    at_end <= 1'b1;
                else
                    trim <= trim + 1'b1;
            end else begin
                balance <= early ? balance + 6'sd1 : balance - 6'sd1;
            end
        end
    end

endmodule
