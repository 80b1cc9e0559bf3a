module lock_detect (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic [11:0] edge_count,
    output logic        lock,
    output logic        loss,
    output logic        fast
);

    localparam int WINDOW = 256;
    localparam int WINDOWS_TO_LOCK = 4;

    // the count difference is carried from window to window, so a fractional
    // channel whose count alternates between 255 and 257 reads as the phase it is
    logic [7:0]         cycle;
    logic [11:0]        previous;
    logic signed [11:0] excess;
    logic signed [11:0] carry;
    logic signed [11:0] carry_next;
    logic [2:0]         good_windows;
    logic               started;

    assign excess     = $signed(edge_count - previous - 12'(WINDOW));
    assign carry_next = carry + excess;

    always_ff @(posedge clk) begin
        if (!rst_n || !run) begin
            cycle        <= '0;
            previous     <= edge_count;
            carry        <= '0;
            good_windows <= '0;
            started      <= 1'b0;
            lock         <= 1'b0;
            loss         <= 1'b0;
            if (!rst_n)
                fast <= 1'b0;
        end else begin
            cycle <= cycle + 1'b1;
            if (cycle == 8'(WINDOW - 1)) begin
                previous <= edge_count;
                if (!started) begin
                    started <= 1'b1;
                end else if (carry_next > 1 || carry_next < -1) begin
                    if (lock)
                        loss <= 1'b1;
                    fast         <= carry_next > 0;
                    carry        <= '0;
                    good_windows <= '0;
                end else begin
                    carry <= carry_next;
                    if (good_windows == 3'(WINDOWS_TO_LOCK - 1))
                        lock <= 1'b1;
                    else
                        good_windows <= good_windows + 1'b1;
                end
            end
        end
    end

endmodule
