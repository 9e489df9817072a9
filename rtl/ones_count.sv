// Number of ones in a vector of a power-of-two width, summed as a balanced tree so that the depth
// grows with log2 of the width.
module ones_count #(
    parameter int WIDTH = 32
) (
    input  logic [WIDTH-1:0]      bits,
    output logic [$clog2(WIDTH):0] count
);
    if (WIDTH == 1) begin : g_leaf
        assign count = bits;
    end else begin : g_split
        localparam int HALF = WIDTH / 2;
        logic [$clog2(HALF):0] low, high;

        ones_count #(.WIDTH(HALF)) u_low  (.bits(bits[HALF-1:0]),     .count(low));
        ones_count #(.WIDTH(HALF)) u_high (.bits(bits[WIDTH-1:HALF]), .count(high));
        assign count = low + high;
    end
endmodule
