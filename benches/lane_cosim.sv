`timescale 1ps/1ps
// The logic's clock recovery on the transistor lane: deser, cdr and pi_code in ngspice's d_cosim.
module lane_cosim #(
    parameter int START_CODE = 0
) (
    input  logic        clk_1g,
    input  logic        clk_word,
    input  logic [7:0]  d,
    input  logic [7:0]  e,
    output logic [31:0] sel,
    output logic [5:0]  code,
    output logic        update
);
    logic        rst_n;
    logic [31:0] data_word, edge_word, sel_now;
    logic        word_valid;
    logic [5:0]  code_now, code_held;
    logic [31:0] sel_start, sel_held;
    logic        started = 1'b0;

    // d_cosim passes the outputs on only at an input event, so the lines take the start code at the
    // first one, 0.11 ns in as the front end powers up, before the dividers are released
    initial begin
        rst_n = 1'b0;
        update = 1'b0;
        #10 rst_n = 1'b1;
    end

    deser deser (.clk_1g, .clk_word, .rst_n, .d, .e, .data_word, .edge_word, .word_valid);

    // the start code is loaded until the first valid word, and the loop tracks from that word on
    // with the registers' reset gains
    cdr cdr (
        .clk(clk_word), .rst_n, .word_valid, .data_word, .edge_word,
        .track(word_valid), .advance(1'b0), .hold(1'b0), .hold_code(6'd0),
        .load(!word_valid), .load_code(6'(START_CODE)), .load_integrator(18'sd0),
        .update_period(3'd2), .ki_shift(5'd9), .average_shift(4'd12), .restart_block(1'b0),
        .code(code_now), .integrator(), .average(), .vote_sum(), .settled()
    );

    // one toggle a loop update, on the word clock edge that takes the period's vote
    always @(posedge clk_word)
        if (cdr.period_end)
            update <= !update;

    pi_code pi_code (.code(code_now), .sel(sel_now));
    pi_code start_lines (.code(6'(START_CODE)), .sel(sel_start));

    // lines registered on the falling edge, as the top does: the mixers' latch opens then and
    // closes on the rising edge, which never sees a line change
    always @(negedge clk_word) begin
        sel_held  <= sel_now;
        code_held <= code_now;
        started   <= word_valid;
    end

    assign sel  = started ? sel_held : sel_start;
    assign code = started ? code_held : 6'(START_CODE);
endmodule
