// Carries a multi-bit value between clock domains by a toggle handshake. The source holds the value
// in its own register from the request until the destination has taken it and acknowledged, so
// the destination never samples a value that can change. The loop runs continuously, so the
// destination follows the source within a few cycles of both clocks.
module cdc_bundle #(
    parameter int               WIDTH       = 8,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             src_clk,
    input  logic             src_rst_n,
    input  logic [WIDTH-1:0] src_data,
    input  logic             dst_clk,
    input  logic             dst_rst_n,
    output logic [WIDTH-1:0] dst_data
);
    logic [WIDTH-1:0] held;
    logic             request, request_seen;
    logic             acknowledge, acknowledge_seen;

    // source side
    always_ff @(posedge src_clk or negedge src_rst_n)
        if (!src_rst_n)
            request <= 1'b0;
        else if (acknowledge_seen == request)
            request <= ~request;

    // loaded on the edge that raises the request, and read only after it, so no reset
    always_ff @(posedge src_clk)
        if (acknowledge_seen == request)
            held <= src_data;

    sync_bits u_acknowledge (
        .clk   (src_clk),
        .rst_n (src_rst_n),
        .d     (acknowledge),
        .q     (acknowledge_seen)
    );

    // destination side
    sync_bits u_request (
        .clk   (dst_clk),
        .rst_n (dst_rst_n),
        .d     (request),
        .q     (request_seen)
    );

    always_ff @(posedge dst_clk or negedge dst_rst_n)
        if (!dst_rst_n) begin
            dst_data    <= RESET_VALUE;
            acknowledge <= 1'b0;
        end else if (request_seen != acknowledge) begin
            dst_data    <= held;
            acknowledge <= request_seen;
        end
endmodule
