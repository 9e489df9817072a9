// Self-synchronising PRBS7 or PRBS31 checker. Every bit is predicted from the received bits 7 and 6
// (or 31 and 28) before it, across word boundaries, so it needs no seed and no word alignment. An
// all-zero word counts as one more error, because a dead lane of zeros predicts itself.
module prbs_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        realign,
    input  logic        prbs31,
    input  logic        word_valid,
    input  logic [31:0] data_word,
    input  logic [5:0]  loss_threshold,
    input  logic        count_clear,
    output logic        locked,
    output logic [5:0]  word_errors,
    output logic [31:0] error_count
);
    localparam int LOCK_WORDS = 4;

    logic [30:0] history;
    logic        history_valid;
    logic [2:0]  clean_run;
    logic [62:0] sequence_bits;
    logic [31:0] mismatch;
    logic [5:0]  errors;

    // prediction
    always_comb begin
        sequence_bits = {data_word, history};
        for (int n = 31; n < 63; n++)
            mismatch[n-31] = sequence_bits[n] ^ (prbs31 ? sequence_bits[n-31] ^ sequence_bits[n-28]
                                                        : sequence_bits[n-7] ^ sequence_bits[n-6]);
        errors = 6'(data_word == '0);
        for (int n = 0; n < 32; n++)
            errors = errors + 6'(mismatch[n]);
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            history_valid <= 1'b0;
            clean_run     <= '0;
            locked        <= 1'b0;
            error_count   <= '0;
        end else begin
            history_valid <= !realign && word_valid;

            if (realign) begin
                clean_run <= '0;
                locked    <= 1'b0;
            end else if (word_valid && history_valid) begin
                if (errors != '0)
                    clean_run <= '0;
                else if (clean_run != 3'(LOCK_WORDS))
                    clean_run <= clean_run + 3'd1;

                if (errors == '0 && clean_run == 3'(LOCK_WORDS - 1))
                    locked <= 1'b1;
                else if (errors > loss_threshold)
                    locked <= 1'b0;
            end

            // saturating count
            if (count_clear)
                error_count <= '0;
            else if (word_valid && history_valid && !realign && error_count != '1)
                error_count <= (33'(error_count) + 33'(errors) > 33'h0_ffff_ffff) ? '1
                               : error_count + 32'(errors);
        end

    // The history is read only after a valid word has filled it, so it takes no reset.
    always_ff @(posedge clk) begin
        if (!realign && word_valid)
            history <= data_word[31:1];
        word_errors <= (word_valid && history_valid && !realign) ? errors : '0;
    end
endmodule
