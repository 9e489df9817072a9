// PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1) generator, 32 bits a word, bit 0 first in time.
module prbs_gen (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        prbs31,
    output logic [31:0] word
);
    logic [30:0] history;
    logic [62:0] sequence_bits;

    // history[30] is the latest bit sent
    always_comb begin
        sequence_bits = {32'b0, history};
        for (int n = 31; n < 63; n++)
            sequence_bits[n] = prbs31 ? sequence_bits[n-31] ^ sequence_bits[n-28]
                                      : sequence_bits[n-7] ^ sequence_bits[n-6];
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            history <= '1;
            word    <= '0;
        end else if (enable) begin
            history <= sequence_bits[62:32];
            word    <= sequence_bits[62:31];
        end
endmodule
