// Qualifier and watchdog of clk_word, on clk_ref. clk_word drives a Gray-coded edge counter whose
// value is synchronised into clk_ref. A sample taken while a bit changes reads either neighbour, so
// the count is off by at most one at each end of a window. The qualifier counts edges over windows
// of 16 clk_ref cycles and accepts after QUALIFY_WINDOWS windows in a row each counting 15 to 17,
// which holds even when the two clocks' edges coincide. The watchdog expires when the count has not
// moved for WATCHDOG_CYCLES clk_ref cycles.
module clk_monitor #(
    parameter int QUALIFY_WINDOWS = 2,
    parameter int WATCHDOG_CYCLES = 16
) (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic clk_word,
    input  logic word_rst_n,
    input  logic qualify,
    input  logic watch,
    output logic qualified,
    output logic expired
);
    localparam int WIDTH = 7;

    logic [WIDTH-1:0] word_count, word_gray;
    logic [WIDTH-1:0] gray_seen, count_seen, count_last, window_start, window_edges;
    logic [3:0]       window_cycle;
    logic [1:0]       good_windows;
    logic [4:0]       quiet_cycles;

    // clk_word side: the Gray code is registered, so one bit changes an edge
    always_ff @(posedge clk_word or negedge word_rst_n)
        if (!word_rst_n) begin
            word_count <= '0;
            word_gray  <= '0;
        end else begin
            word_count <= word_count + 1'b1;
            word_gray  <= (word_count + 1'b1) ^ ((word_count + 1'b1) >> 1);
        end

    sync_bits #(.WIDTH(WIDTH)) u_gray_sync (
        .clk   (clk_ref),
        .rst_n (rst_n),
        .d     (word_gray),
        .q     (gray_seen)
    );

    function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] gray);
        gray_to_binary[WIDTH-1] = gray[WIDTH-1];
        for (int k = WIDTH - 2; k >= 0; k--)
            gray_to_binary[k] = gray_to_binary[k+1] ^ gray[k];
    endfunction

    assign count_seen = gray_to_binary(gray_seen);

    assign window_edges = count_seen - window_start;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            window_cycle <= '0;
            good_windows <= '0;
            qualified    <= 1'b0;
            quiet_cycles <= '0;
            expired      <= 1'b0;
        end else begin
            // qualifier windows
            if (!qualify) begin
                window_cycle <= '0;
                good_windows <= '0;
                qualified    <= 1'b0;
            end else begin
                window_cycle <= window_cycle + 4'd1;
                if (window_cycle == 4'd15) begin
                    if (window_edges >= 7'd15 && window_edges <= 7'd17) begin
                        if (good_windows != 2'(QUALIFY_WINDOWS))
                            good_windows <= good_windows + 2'd1;
                        if (good_windows == 2'(QUALIFY_WINDOWS - 1))
                            qualified <= 1'b1;
                    end else begin
                        good_windows <= '0;
                        qualified    <= 1'b0;
                    end
                end
            end

            // watchdog
            if (!watch || count_seen != count_last)
                quiet_cycles <= '0;
            else if (quiet_cycles != 5'(WATCHDOG_CYCLES))
                quiet_cycles <= quiet_cycles + 5'd1;
            expired <= watch && (quiet_cycles == 5'(WATCHDOG_CYCLES));
        end

    // The window's start is taken while the qualifier is off, and the last count every cycle, so
    // neither needs a reset.
    always_ff @(posedge clk_ref) begin
        if (!qualify || window_cycle == 4'd15)
            window_start <= count_seen;
        count_last <= count_seen;
    end
endmodule
