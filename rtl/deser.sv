// 8:32 deserialiser: the 1:8 outputs are taken on both edges of clk_1g, paired at 1 GHz and joined
// into 32-bit words on clk_word, bit 0 the earliest. Bit 8g+j is capture g's d[j] (e likewise).
module deser (
    input  logic        clk_1g,
    input  logic        clk_word,
    input  logic        rst_n,
    input  logic [7:0]  d,
    input  logic [7:0]  e,
    output logic [31:0] data_word,
    output logic [31:0] edge_word,
    output logic        word_valid
);
    logic [7:0]  rise_data, rise_edge;
    logic [15:0] data_pair, edge_pair;
    logic [15:0] data_pair_last, edge_pair_last;
    logic [2:0]  fill;

    // rising-edge capture
    always_ff @(posedge clk_1g) begin
        rise_data <= d;
        rise_edge <= e;
    end

    // Pairs are built on the falling edge of clk_1g. clk_word rises only 20 to 40 ps after a
    // rising edge of clk_1g, so the word stage must read registers that change half a period
    // away from that edge, never ones launched on the rising edge itself.
    always_ff @(negedge clk_1g) begin
        data_pair      <= {d, rise_data};
        edge_pair      <= {e, rise_edge};
        data_pair_last <= data_pair;
        edge_pair_last <= edge_pair;
    end

    // word stage
    always_ff @(posedge clk_word) begin
        data_word <= {data_pair, data_pair_last};
        edge_word <= {edge_pair, edge_pair_last};
    end

    // The data flops take no reset, and the reset's release is asynchronous to both clocks, so the
    // first words are unknown. The fill chain synchronises the release and holds word_valid low over
    // them.
    always_ff @(posedge clk_word or negedge rst_n)
        if (!rst_n) fill <= '0;
        else        fill <= {fill[1:0], 1'b1};

    assign word_valid = fill[2];
endmodule
