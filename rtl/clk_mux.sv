// Glitch-free mux of clk_ref and clk_word onto clk_logic. Each side has two enable flops on the
// falling edge of its own clock, and a side is enabled only after the other side's last flop is
// seen low, so the output switches while both clocks are low and no runt can pass. A runt on
// clk_word while the word side is disabled only toggles flops whose input is held at 0.
module clk_mux (
    input  logic clk_ref,
    input  logic clk_word,
    input  logic rst_n,
    input  logic select_word,
    input  logic force_ref,
    output logic clk_logic,
    output logic ref_on,
    output logic word_on
);
    logic ref_meta, word_meta;
    logic word_rst_n;

    // A dead clk_word cannot clear its own enable, so force_ref clears the word side
    // asynchronously. The watchdog raises it only after clk_word has stopped, so the last high
    // phase it cuts is long, never a runt. A switch that timed out raises it before the word side
    // has enabled, so it cuts nothing.
    assign word_rst_n = rst_n & ~force_ref;

    always_ff @(negedge clk_word or negedge word_rst_n)
        if (!word_rst_n) begin
            word_meta <= 1'b0;
            word_on   <= 1'b0;
        end else begin
            word_meta <= select_word & ~ref_on;
            word_on   <= word_meta;
        end

    always_ff @(negedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            ref_meta <= 1'b0;
            ref_on   <= 1'b0;
        end else begin
            ref_meta <= (~select_word | force_ref) & ~word_on;
            ref_on   <= ref_meta;
        end

    assign clk_logic = (clk_word & word_on) | (clk_ref & ref_on);
endmodule
