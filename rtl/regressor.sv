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
    logic signed [24:0] mean_error;

    assign mean_error = $signed({1'b0, residue_paired, 8'd0}) - $signed({1'b0, mean});

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            mean <= 24'h80_0000;
        else if (!run)
            mean <= 24'h80_0000;
        else
            mean <= 24'(mean + 24'(mean_error >>> 8));
    end

    // replica of the loop's error transfer. its double zero at dc, which every type II
    // loop has, fixes the numerator at (1 - 1/z)^2, and only the poles, with 14
    // fractional bits, come from registers
    localparam int YMAX = (1 << 20) - 1;

    logic signed [17:0] x0;
    logic signed [17:0] x1;
    logic signed [17:0] x2;
    logic signed [21:0] y1;
    logic signed [21:0] y2;
    logic signed [19:0] difference;
    logic signed [37:0] feedback1;
    logic signed [37:0] feedback2;
    logic signed [39:0] sum;
    logic signed [25:0] shifted;
    logic signed [21:0] y0;

    assign x0 = 18'($signed({2'b00, residue_paired}) - $signed({2'b00, mean[23:8]}));

    assign difference = 20'(x0) - 20'(x1) - 20'(x1) + 20'(x2);
    assign feedback1  = a1 * y1;
    assign feedback2  = a2 * y2;
    assign sum        = 40'($signed({difference, 14'd0})) - 40'(feedback1) - 40'(feedback2);
    assign shifted    = 26'(sum >>> 14);

    always_comb begin
        if (shifted > YMAX)
            y0 = 22'(YMAX);
        else if (shifted < -YMAX)
            y0 = -22'(YMAX);
        else
            y0 = 22'(shifted);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            x1       <= '0;
            x2       <= '0;
            y1       <= '0;
            y2       <= '0;
            active   <= 1'b0;
            negative <= 1'b0;
            decision <= 1'b0;
        end else if (!run) begin
            x1       <= '0;
            x2       <= '0;
            y1       <= '0;
            y2       <= '0;
            active   <= 1'b0;
            negative <= 1'b0;
            decision <= 1'b0;
        end else begin
            x1       <= x0;
            x2       <= x1;
            y1       <= y0;
            y2       <= y1;
            active   <= (y0 >= $signed({6'd0, dead_zone})) || (y0 <= -$signed({6'd0, dead_zone}));
            negative <= y0 < 0;
            decision <= early;
        end
    end

endmodule
