// Offset calibration of the four samplers with the CTLE muted. The 7-bit trims are found together by
// successive approximation, bit 6 down to 0, then a tracking check steps each trim one LSB toward
// balance a measurement until its majority flips. Each measurement waits until the oldest decision
// that it counts was made settle_words words after the new trims reached the sampler pins, and then
// counts 32 decisions of every sampler over two words. Done is reported only when all four have
// crossed, and a crossing always leaves the trim off the rails (0 and 127).
module offset_cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        word_valid,
    input  logic [31:0] data_word,
    input  logic [31:0] edge_word,
    input  logic [4:0]  settle_words,
    output logic [6:0]  trim_d0,
    output logic [6:0]  trim_e0,
    output logic [6:0]  trim_d1,
    output logic [6:0]  trim_e1,
    output logic        done,
    output logic [3:0]  crossed,
    output logic [3:0]  railed
);
    localparam logic [1:0] IDLE    = 2'd0;
    localparam logic [1:0] SETTLE  = 2'd1;
    localparam logic [1:0] MEASURE = 2'd2;
    localparam logic [1:0] FINISH  = 2'd3;

    localparam logic [6:0] TRIM_MAX = 7'd127;
    localparam logic [5:0] HALF     = 6'd16;
    // The trims' register puts a new trim on the pins a word after it is set here, and the oldest
    // decision in a word is three words older than the word's read (1.5 ns through the 1:8 tree, the
    // deserialiser's pairs and its word stage), so the wait holds three words more than settle_words.
    localparam logic [5:0] PIPELINE_WORDS = 6'd3;

    // sampler order everywhere: 0 = D0, 1 = E0, 2 = D1, 3 = E1
    logic [1:0]       phase;
    logic             tracking;
    logic [2:0]       trial_bit;
    logic [5:0]       wait_count;
    logic             second_word, settle_done;
    logic [3:0][6:0]  trim;
    logic [3:0][5:0]  ones;
    logic [3:0][4:0]  word_ones;
    logic [3:0]       last_up, moved;
    logic [3:0]       majority_one;
    logic [3:0][15:0] decisions;
    logic [6:0]       trial_mask;
    logic [3:0][6:0]  trim_next;
    logic [3:0][5:0]  ones_next;
    logic [3:0]       crossed_next, last_up_next, moved_next;

    // decisions of each sampler in one word
    always_comb begin
        for (int k = 0; k < 16; k++) begin
            decisions[0][k] = data_word[2*k + 1];
            decisions[1][k] = edge_word[2*k + 1];
            decisions[2][k] = data_word[2*k];
            decisions[3][k] = edge_word[2*k];
        end
        for (int s = 0; s < 4; s++)
            majority_one[s] = (ones[s] + 6'(word_ones[s])) > HALF;
    end

    for (genvar s = 0; s < 4; s++) begin : g_ones
        ones_count #(.WIDTH(16)) u_count (.bits(decisions[s]), .count(word_ones[s]));
    end

    // the last word of a trim's settling
    assign settle_done = word_valid && (wait_count + 6'd1 >= 6'(settle_words) + PIPELINE_WORDS);

    // decision at the end of a measurement
    assign trial_mask = 7'd1 << trial_bit;
    always_comb begin
        trim_next    = trim;
        crossed_next = crossed;
        last_up_next = last_up;
        moved_next   = moved;
        for (int s = 0; s < 4; s++) begin
            ones_next[s] = ones[s] + 6'(word_ones[s]);
            if (!tracking) begin
                // a majority of ones: the trial trim is too high, so its bit is cleared
                trim_next[s] = (trim[s] & ~(majority_one[s] ? trial_mask : 7'd0)) | (trial_mask >> 1);
            end else if (!crossed[s]) begin
                if (moved[s] && last_up[s] == majority_one[s]) begin
                    // The majority flipped across the last step. Keep the trim off the rails: the
                    // step's other end is within 1 LSB of balance too.
                    crossed_next[s] = 1'b1;
                    if (trim[s] == TRIM_MAX)
                        trim_next[s] = TRIM_MAX - 7'd1;
                    else if (trim[s] == '0)
                        trim_next[s] = 7'd1;
                end else if (majority_one[s]) begin
                    last_up_next[s] = 1'b0;
                    moved_next[s]   = (trim[s] != '0);
                    if (trim[s] != '0)
                        trim_next[s] = trim[s] - 7'd1;
                end else begin
                    last_up_next[s] = 1'b1;
                    moved_next[s]   = (trim[s] != TRIM_MAX);
                    if (trim[s] != TRIM_MAX)
                        trim_next[s] = trim[s] + 7'd1;
                end
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase   <= IDLE;
            trim    <= {4{7'd64}};
            crossed <= '0;
            done    <= 1'b0;
        end else if (!start) begin
            phase <= IDLE;
            done  <= 1'b0;
        end else begin
            case (phase)
                IDLE: begin
                    trim    <= {4{7'd64}};
                    crossed <= '0;
                    phase   <= SETTLE;
                end

                SETTLE: if (settle_done)
                    phase <= MEASURE;

                MEASURE: if (word_valid && second_word) begin
                    phase   <= SETTLE;
                    trim    <= trim_next;
                    crossed <= crossed_next;
                end

                FINISH: ;

                default: phase <= IDLE;
            endcase

            if (phase == SETTLE && tracking && crossed == 4'hf)
                phase <= FINISH;
            done <= (phase == FINISH);
        end

    // Measurement state, set up in IDLE before it is used, so it takes no reset.
    always_ff @(posedge clk)
        case (phase)
            IDLE: begin
                trial_bit  <= 3'd6;
                tracking   <= 1'b0;
                moved      <= '0;
                wait_count <= '0;
            end

            SETTLE: if (settle_done) begin
                ones        <= '0;
                second_word <= 1'b0;
            end else if (word_valid) begin
                wait_count <= wait_count + 6'd1;
            end

            MEASURE: if (word_valid) begin
                if (!second_word) begin
                    ones        <= ones_next;
                    second_word <= 1'b1;
                end else begin
                    wait_count <= '0;
                    last_up    <= last_up_next;
                    moved      <= moved_next;
                    if (!tracking) begin
                        if (trial_bit == 3'd0)
                            tracking <= 1'b1;
                        else
                            trial_bit <= trial_bit - 3'd1;
                    end
                end
            end

            default: ;
        endcase

    assign trim_d0 = trim[0];
    assign trim_e0 = trim[1];
    assign trim_d1 = trim[2];
    assign trim_e1 = trim[3];

    always_comb
        for (int s = 0; s < 4; s++)
            railed[s] = (trim[s] == '0) || (trim[s] == TRIM_MAX);
endmodule
