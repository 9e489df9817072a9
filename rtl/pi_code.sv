// Interpolator code to the mixers' 32 lines, Gray-coded so that every step changes one line.
module pi_code (
    input  logic [5:0]  code,
    output logic [31:0] sel
);
    for (genvar unit = 0; unit < 16; unit++) begin : g_unit
        // quarter turns of unit cell j: ceil((code - j) / 16) = floor((code + 15 - j) / 16)
        localparam logic [6:0] BIAS = 7'(15 - unit);
        logic [1:0] state;

        assign state = 2'(({1'b0, code} + BIAS) >> 4);
        assign sel[2*unit]     = state[1];
        assign sel[2*unit + 1] = state[1] ^ state[0];
    end
endmodule
