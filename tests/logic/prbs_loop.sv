// The generator looped into the checker, with a mask that flips chosen bits of one word.
module prbs_loop (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        prbs31,
    input  logic        realign,
    input  logic [31:0] flip,
    output logic        locked,
    output logic [5:0]  word_errors,
    output logic [31:0] error_count
);
    logic [31:0] word;

    prbs_gen u_gen (
        .clk    (clk),
        .rst_n  (rst_n),
        .enable (1'b1),
        .prbs31 (prbs31),
        .word   (word)
    );

    prbs_check u_check (
        .clk            (clk),
        .rst_n          (rst_n),
        .realign        (realign),
        .prbs31         (prbs31),
        .word_valid     (1'b1),
        .data_word      (word ^ flip),
        .loss_threshold (6'd8),
        .count_clear    (1'b0),
        .locked         (locked),
        .word_errors    (word_errors),
        .error_count    (error_count)
    );
endmodule
