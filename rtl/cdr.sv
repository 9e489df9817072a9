// Bang-bang CDR. Alexander votes from each word are summed over the update period, and the sign
// steps the code once (proportional path) and moves a signed frequency integrator, whose phase
// accumulator adds integral steps every word. The accumulator starts at half a code, so a carry
// rounds to nearest for either sign. Every code change, from any source, goes through a small pending
// count and moves the code at most one step a clock. While idle the loop is open and the code
// advances at the integrator's average over the last complete block of 2^average_shift words, or at
// the integrator itself until a block has completed since the loop was last held.
module cdr (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               word_valid,
    input  logic [31:0]        data_word,
    input  logic [31:0]        edge_word,
    input  logic               track,
    input  logic               advance,
    input  logic               hold,
    input  logic [5:0]         hold_code,
    input  logic               load,
    input  logic [5:0]         load_code,
    input  logic signed [17:0] load_integrator,
    input  logic [2:0]         update_period,
    input  logic [4:0]         ki_shift,
    input  logic [3:0]         average_shift,
    input  logic               restart_block,
    output logic [5:0]         code,
    output logic signed [17:0] integrator,
    output logic signed [17:0] average,
    output logic signed [8:0]  vote_sum,
    output logic               settled
);
    // integrator: codes per word with 16 fractional bits, held within +-1 code a word (976.6 ppm)
    localparam int               FRACTION         = 16;
    localparam logic signed [17:0] INTEGRATOR_LIMIT = 18'sd65536;
    localparam logic [FRACTION-1:0] HALF_CODE     = 16'h8000;
    localparam logic signed [4:0]  PENDING_LIMIT    = 5'sd7;
    localparam logic [3:0]       RUN_LIMIT        = 4'd12;
    localparam logic [5:0]       CALM_UPDATES     = 6'd32;

    logic               last_data, last_edge, last_valid;
    logic [31:0]        prior, crossing, usable, early, late;
    logic [5:0]         early_count, late_count;
    logic signed [6:0]  word_vote;
    logic [2:0]         period_count;
    logic signed [8:0]  period_acc, period_total;
    logic               period_end;
    logic signed [1:0]  proportional;
    logic [4:0]         step_shift;
    logic signed [17:0] integrator_step, integrator_next;
    logic [FRACTION-1:0] phase;
    logic signed [17:0] rate;
    logic signed [18:0] phase_sum;
    logic signed [1:0]  carry;
    logic signed [4:0]  pending, pending_sum, pending_left;
    logic signed [1:0]  step;
    logic [5:0]         toward_hold;
    logic [13:0]        block_count, block_last;
    logic signed [31:0] block_sum, block_total;
    logic signed [21:0] block_wide;
    logic signed [17:0] block_mean;
    logic               block_end, average_valid;
    logic signed [1:0]  last_sign;
    logic [3:0]         run, run_next;
    logic [5:0]         calm;

    function automatic logic signed [1:0] sign_of(input logic signed [8:0] value);
        if (value > 0)      sign_of = 2'sd1;
        else if (value < 0) sign_of = -2'sd1;
        else                sign_of = 2'sd0;
    endfunction

    // Alexander votes. Pair k is data bits k-1 and k with the edge sample between them, and pair 0
    // takes the previous word's last data and edge bits.
    assign prior    = {data_word[30:0], last_data};
    assign crossing = {edge_word[30:0], last_edge};
    assign usable  = {31'h7fff_ffff, last_valid};
    assign early    = usable & (prior ^ data_word) & ~(crossing ^ prior);
    assign late     = usable & (prior ^ data_word) & (crossing ^ prior);
    ones_count #(.WIDTH(32)) u_early (.bits(early), .count(early_count));
    ones_count #(.WIDTH(32)) u_late  (.bits(late),  .count(late_count));
    assign word_vote = $signed({1'b0, early_count}) - $signed({1'b0, late_count});

    // update period
    assign period_end   = track && word_valid && (period_count + 3'd1 >= update_period);
    assign period_total = period_acc + 9'(word_vote);
    assign proportional = period_end ? sign_of(period_total) : 2'sd0;

    // integrator update on every non-zero period
    assign step_shift      = (ki_shift > 5'd16) ? 5'd0 : 5'(FRACTION) - ki_shift;
    assign integrator_step = 18'sd1 <<< step_shift;
    // Both sums and their limits are formed from the integrator alone, so that the late vote sign
    // only picks one of them: the vote-to-integrator path is the logic's longest.
    always_comb begin
        integrator_next = integrator;
        if (proportional > 0)
            integrator_next = (integrator > INTEGRATOR_LIMIT - integrator_step)
                              ? INTEGRATOR_LIMIT : integrator + integrator_step;
        else if (proportional < 0)
            integrator_next = (integrator < -INTEGRATOR_LIMIT + integrator_step)
                              ? -INTEGRATOR_LIMIT : integrator - integrator_step;
    end

    // phase accumulator: the integrator while tracking, its block average while idle
    assign rate      = (track || !average_valid) ? integrator : average;
    assign phase_sum = $signed({3'b0, phase}) + 19'(rate);
    always_comb begin
        if (!(track || advance))            carry = 2'sd0;
        else if (phase_sum >= 19'sd65536)   carry = 2'sd1;
        else if (phase_sum < 0)             carry = -2'sd1;
        else                                carry = 2'sd0;
    end

    // pending steps: one step a clock, the rest saturates
    assign pending_sum = pending + 5'(proportional) + 5'(carry);
    assign toward_hold = hold_code - code;
    always_comb begin
        if (hold)
            step = (toward_hold == '0) ? 2'sd0 : (toward_hold < 6'd32 ? 2'sd1 : -2'sd1);
        else if (pending_sum > 0)
            step = 2'sd1;
        else if (pending_sum < 0)
            step = -2'sd1;
        else
            step = 2'sd0;
    end
    always_comb begin
        pending_left = pending_sum - 5'(step);
        if (pending_left > PENDING_LIMIT)       pending_left = PENDING_LIMIT;
        else if (pending_left < -PENDING_LIMIT) pending_left = -PENDING_LIMIT;
    end

    // Integrator average over blocks of 2^average_shift words. The register takes only shifts of
    // 10 to 14, so the block length and the mean are five-way selects, not shifters. A write of the
    // gains restarts the block, because a block summed at one length and divided at another is no
    // mean; the mean is also held within the integrator's range.
    assign block_total = block_sum + 32'(integrator);
    always_comb
        case (average_shift)
            4'd10:   begin block_last = 14'h03ff; block_wide = 22'(block_total >>> 10); end
            4'd11:   begin block_last = 14'h07ff; block_wide = 22'(block_total >>> 11); end
            4'd12:   begin block_last = 14'h0fff; block_wide = 22'(block_total >>> 12); end
            4'd13:   begin block_last = 14'h1fff; block_wide = 22'(block_total >>> 13); end
            default: begin block_last = 14'h3fff; block_wide = 22'(block_total >>> 14); end
        endcase
    assign block_end  = (block_count >= block_last);
    assign block_mean = (block_wide > 22'(INTEGRATOR_LIMIT))  ? INTEGRATOR_LIMIT
                      : (block_wide < -22'(INTEGRATOR_LIMIT)) ? -INTEGRATOR_LIMIT
                      : 18'(block_wide);

    // slew detection: a run of RUN_LIMIT updates stepping the same way restarts the calm count
    always_comb begin
        run_next = run;
        if (proportional != 0)
            run_next = (proportional == last_sign) ? (run == RUN_LIMIT ? run : run + 4'd1) : 4'd1;
    end

    // loop state
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            code       <= '0;
            integrator <= '0;
            average    <= '0;
            average_valid <= 1'b0;
            phase      <= HALF_CODE;
            pending    <= '0;
            last_valid <= 1'b0;
        end else if (load) begin
            code       <= load_code;
            integrator <= load_integrator;
            average    <= load_integrator;
            average_valid <= 1'b1;
            phase      <= HALF_CODE;
            pending    <= '0;
            last_valid <= 1'b0;
        end else begin
            last_valid <= word_valid;
            code       <= code + 6'(step);

            // A held loop restarts from half a code and from its integrator, so that a new
            // acquisition rounds its first carry to nearest and an idle before its first complete
            // block advances at the integrator, not at an average of an earlier lock.
            if (hold) begin
                pending       <= '0;
                phase         <= HALF_CODE;
                average_valid <= 1'b0;
            end else begin
                pending <= pending_left;
                if (track || advance)
                    phase <= phase_sum[FRACTION-1:0];
            end

            if (track && !hold) begin
                integrator <= integrator_next;
                if (block_end && !restart_block) begin
                    average       <= block_mean;
                    average_valid <= 1'b1;
                end
            end
        end

    // The vote and block state is cleared whenever the loop is not tracking, which it never is in the
    // cycles after reset, so these flops take no reset.
    always_ff @(posedge clk) begin
        last_data <= data_word[31];
        last_edge <= edge_word[31];

        if (load || !track || hold) begin
            period_count <= '0;
            period_acc   <= '0;
            block_count  <= '0;
            block_sum    <= '0;
            last_sign    <= '0;
            run          <= '0;
            calm         <= '0;
            settled      <= 1'b0;
        end else begin
            if (word_valid) begin
                period_count <= period_end ? 3'd0 : period_count + 3'd1;
                period_acc   <= period_end ? 9'sd0 : period_total;
            end
            if (period_end)
                vote_sum <= period_total;

            if (block_end || restart_block) begin
                block_count <= '0;
                block_sum   <= '0;
            end else begin
                block_count <= block_count + 14'd1;
                block_sum   <= block_total;
            end

            if (period_end) begin
                run <= run_next;
                if (proportional != 0)
                    last_sign <= proportional;
                if (run_next >= RUN_LIMIT)
                    calm <= '0;
                else if (calm != CALM_UPDATES)
                    calm <= calm + 6'd1;
            end
            settled <= (calm == CALM_UPDATES);
        end
    end
endmodule
