// One register access at a time from clk_ref to the registers on clk_logic, by a toggle handshake.
// The source holds the request from its launch until the acknowledge returns. The destination
// applies a write on the cycle that it takes the request, samples the addressed register one cycle
// later, so that a read after a write shows the new value, and then acknowledges. The response stays
// put until the next request is taken, which is at least two source cycles after it is launched.
module reg_bridge (
    input  logic        src_clk,
    input  logic        src_rst_n,
    input  logic        launch,
    input  logic        launch_write,
    input  logic [4:0]  launch_addr,
    input  logic [17:0] launch_data,
    output logic        busy,
    output logic [4:0]  served_addr,
    output logic [31:0] served_data,

    input  logic        dst_clk,
    input  logic        dst_rst_n,
    output logic        request,
    output logic        request_write,
    output logic [4:0]  request_addr,
    output logic [17:0] request_data,
    input  logic [31:0] register_value
);
    logic toggle, toggle_seen, acknowledge, acknowledge_seen, taken;

    // source side
    always_ff @(posedge src_clk or negedge src_rst_n)
        if (!src_rst_n) begin
            toggle       <= 1'b0;
            request_addr <= '0;
        end else if (launch && !busy) begin
            toggle       <= ~toggle;
            request_addr <= launch_addr;
        end

    // The held request is read only after its toggle has crossed, so its data take no reset. The
    // address has one because the port's ready compares it with reg_addr.
    always_ff @(posedge src_clk)
        if (launch && !busy) begin
            request_write <= launch_write;
            request_data  <= launch_data;
        end

    sync_bits u_acknowledge (
        .clk   (src_clk),
        .rst_n (src_rst_n),
        .d     (acknowledge),
        .q     (acknowledge_seen)
    );

    assign busy        = (toggle != acknowledge_seen);
    assign served_addr = request_addr;

    // destination side
    sync_bits u_request (
        .clk   (dst_clk),
        .rst_n (dst_rst_n),
        .d     (toggle),
        .q     (toggle_seen)
    );

    assign request = (toggle_seen != acknowledge) && !taken;

    always_ff @(posedge dst_clk or negedge dst_rst_n)
        if (!dst_rst_n) begin
            taken       <= 1'b0;
            acknowledge <= 1'b0;
            served_data <= '0;
        end else begin
            taken <= request;
            if (taken) begin
                served_data <= register_value;
                acknowledge <= ~acknowledge;
            end
        end
endmodule
