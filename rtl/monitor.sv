module monitor (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               request,
    input  logic               moving,
    input  logic               active,
    input  logic               negative,
    input  logic               decision,
    input  logic [11:0]        minimum_active,
    output logic [1:0]         offset,
    output logic               correlating,
    output logic               busy,
    output logic               done,
    output logic               flag,
    output logic               no_verdict,
    output logic signed [25:0] covariance_plus,
    output logic signed [25:0] covariance_minus
);

    localparam int WINDOW = 4096;
    localparam int BLANK = 128;
    localparam int CORRELATE = 3960;

    // a near-integer channel moves its fraction with the request, so its first window blanks
    // while the loop settles there; after 512 cycles that window's covariance still ran low
    localparam int SETTLE = 768;

    localparam logic [1:0] OFFSET_NONE = 2'd0;
    localparam logic [1:0] OFFSET_PLUS = 2'd1;
    localparam logic [1:0] OFFSET_MINUS = 2'd2;

    logic        request_seen;
    logic        settling;
    logic        second;
    logic [11:0] cycle;
    logic        verdict_due;

    // sums of one window: products, decisions, regressor signs and active cycles
    logic signed [12:0] sum_product;
    logic signed [12:0] sum_decision;
    logic signed [12:0] sum_sign;
    logic [11:0]        count;
    logic signed [25:0] covariance;
    logic [11:0]        count_plus;

    logic signed [1:0] decision_value;
    logic signed [1:0] sign_value;

    assign decision_value = decision ? 2'sd1 : -2'sd1;
    assign sign_value     = negative ? -2'sd1 : 2'sd1;

    // the covariance n*sum(ds) - sum(d)*sum(s) is kept up to date one sample at a
    // time, which needs adds only: adding d and s changes it by
    // sum(ds) + n*ds - d*sum(s) - s*sum(d)
    logic signed [25:0] covariance_step;
    logic signed [25:0] covariance_final;
    logic [11:0]        count_final;

    assign covariance_final = (correlating && active) ? covariance + covariance_step : covariance;
    assign count_final      = (correlating && active) ? count + 1'b1 : count;

    always_comb begin
        covariance_step = 26'(sum_product);
        covariance_step = (decision_value == sign_value) ? covariance_step + 26'($signed({1'b0, count}))
                                                         : covariance_step - 26'($signed({1'b0, count}));
        covariance_step = decision ? covariance_step - 26'(sum_sign) : covariance_step + 26'(sum_sign);
        covariance_step = negative ? covariance_step + 26'(sum_decision) : covariance_step - 26'(sum_decision);
    end

    assign correlating = busy && cycle >= (settling ? 12'(SETTLE) : 12'(BLANK)) && cycle < 12'(BLANK + CORRELATE);
    assign verdict_due = busy && second && cycle == 12'(BLANK + CORRELATE - 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            request_seen     <= 1'b0;
            settling         <= 1'b0;
            busy             <= 1'b0;
            second           <= 1'b0;
            cycle            <= '0;
            offset           <= OFFSET_NONE;
            done             <= 1'b0;
            flag             <= 1'b0;
            no_verdict       <= 1'b0;
            sum_product      <= '0;
            sum_decision     <= '0;
            sum_sign         <= '0;
            count            <= '0;
            covariance       <= '0;
            count_plus       <= '0;
            covariance_plus  <= '0;
            covariance_minus <= '0;
        end else begin
            request_seen <= request;

            if (request && !request_seen && !busy) begin
                busy         <= 1'b1;
                settling     <= moving;
                second       <= 1'b0;
                cycle        <= '0;
                offset       <= OFFSET_PLUS;
                done         <= 1'b0;
                flag         <= 1'b0;
                no_verdict   <= 1'b0;
                sum_product  <= '0;
                sum_decision <= '0;
                sum_sign     <= '0;
                count        <= '0;
                covariance   <= '0;
            end else if (busy) begin
                cycle <= cycle + 1'b1;

                if (correlating && active) begin
                    covariance   <= covariance + covariance_step;
                    sum_product  <= (decision_value == sign_value) ? sum_product + 13'sd1 : sum_product - 13'sd1;
                    sum_decision <= decision ? sum_decision + 13'sd1 : sum_decision - 13'sd1;
                    sum_sign     <= negative ? sum_sign - 13'sd1 : sum_sign + 13'sd1;
                    count        <= count + 1'b1;
                end

                if (!second && cycle == 12'(WINDOW - 1)) begin
                    second          <= 1'b1;
                    settling        <= 1'b0;
                    offset          <= OFFSET_MINUS;
                    covariance_plus <= covariance;
                    count_plus      <= count;
                    sum_product     <= '0;
                    sum_decision    <= '0;
                    sum_sign        <= '0;
                    count           <= '0;
                    covariance      <= '0;
                end

                // verdict with the last sample of the second correlation, while -3.5 % still
                // holds; done follows a cycle later, so the flag never crosses after it
                if (verdict_due) begin
                    covariance_minus <= covariance_final;
                    if (count_plus < minimum_active || count_final < minimum_active)
                        no_verdict <= 1'b1;
                    else
                        flag <= (covariance_plus > 0 && covariance_final > 0)
                             || (covariance_plus < 0 && covariance_final < 0);
                end

                if (second && cycle == 12'(BLANK + CORRELATE))
                    done <= 1'b1;

                if (second && cycle == 12'(WINDOW - 1)) begin
                    busy   <= 1'b0;
                    offset <= OFFSET_NONE;
                end
            end
        end
    end

endmodule
