module readback #(
    parameter int               WIDTH = 22,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             source_clk,
    input  logic             source_rst_n,
    input  logic [WIDTH-1:0] source_data,
    input  logic             read_clk,
    input  logic             read_rst_n,
    input  logic             source_stopped,
    output logic [WIDTH-1:0] read_data
);

    // a word that moves in its own clock, copied under a request and acknowledge: the source takes
    // the word into held when it sees a new request, and the reading side copies held only after
    // the acknowledge has crossed, when held has stood still for two of its cycles
    logic             request;
    logic             request_source;
    logic             acknowledge;
    logic             acknowledge_read;
    logic [WIDTH-1:0] held;

    sync2 request_crossing     (.clk(source_clk), .data(request), .synced(request_source));
    sync2 acknowledge_crossing (.clk(read_clk), .data(acknowledge), .synced(acknowledge_read));

    // source side
    always_ff @(posedge source_clk or negedge source_rst_n) begin
        if (!source_rst_n) begin
            held        <= RESET_VALUE;
            acknowledge <= 1'b0;
        end else if (request_source != acknowledge) begin
            held        <= source_data;
            acknowledge <= request_source;
        end
    end

    // reading side, which asks again as soon as a copy is in; while the source clock stands the
    // source is held in reset, so its reset value is read
    always_ff @(posedge read_clk) begin
        if (!read_rst_n) begin
            request   <= 1'b0;
            read_data <= RESET_VALUE;
        end else if (source_stopped) begin
            read_data <= RESET_VALUE;
        end else if (acknowledge_read == request) begin
            read_data <= held;
            request   <= !request;
        end
    end

endmodule
