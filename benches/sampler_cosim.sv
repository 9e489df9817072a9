`timescale 1ps/1ps
// The logic's offset calibration and sequencer in ngspice's d_cosim, on one seed's measured samplers.
module sampler_cosim #(
    parameter logic [4*32-1:0]   V_ON_UV      = '0,   // differential at each sampler's instants
    parameter logic [4*32-1:0]   THRESHOLD_UV = '0,   // threshold at trim 64
    parameter logic [4*128*32-1:0] STEP_UV    = '0,   // threshold change from trim 64, by code
    parameter int                SETTLE_WORDS = 16,
    parameter int                CAL_TIMEOUT  = 4096,
    parameter int                WAKE_TIME    = 20
) (
    input  logic       clk,
    output logic [6:0] trim0,
    output logic [6:0] trim1,
    output logic [6:0] trim2,
    output logic [6:0] trim3,
    output logic       done,
    output logic       timed_out,
    output logic       overrange,
    output logic [3:0] crossed,
    output logic [3:0] railed
);
    logic             rst_n;
    logic [3:0]       state;
    logic             select_word, word_on, cal_run, calibrated, word_mode;
    logic [6:0]       flag_set;
    logic [3:0][6:0]  trim;
    logic [3:0]       decision;
    logic [31:0]      data_word, edge_word;
    logic             cal_done;

    // reset from a high level, so that the flops see its falling edge
    initial begin
        rst_n = 1'b1;
        #1 rst_n = 1'b0;
        #10 rst_n = 1'b1;
    end

    // the mux acknowledges a cycle after the select
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) word_on <= 1'b0;
        else        word_on <= select_word;

    sequencer u_sequencer (
        .clk             (clk),
        .rst_n           (rst_n),
        .enable          (1'b1),
        .idle_request    (1'b0),
        .cal_bypass      (1'b0),
        .trim_override   (1'b0),
        .code_override   (1'b0),
        .wake_time       (10'(WAKE_TIME)),
        .qualify_timeout (12'd512),
        .switch_timeout  (8'd64),
        .cal_timeout     (16'(CAL_TIMEOUT)),
        .acquire_timeout (16'd4096),
        .check_timeout   (12'd1024),
        .qualified       (1'b1),
        .expired         (1'b0),
        .ref_on          (!word_on),
        .word_on         (word_on),
        .cal_done        (cal_done && cal_run),
        .cal_overrange   (|(railed & ~crossed)),
        .settled         (1'b0),
        .locked          (1'b0),
        .word_mode_seen  (word_mode),
        .state           (state),
        .pd              (),
        .rstb            (),
        .mute            (),
        .select_word     (select_word),
        .force_ref       (),
        .qualify         (),
        .watch           (),
        .cal_run         (cal_run),
        .track           (),
        .advance         (),
        .hold            (),
        .check_run       (),
        .word_mode       (word_mode),
        .calibrated      (calibrated),
        .flag_set        (flag_set)
    );

    // A sampler decides 1 when V_on is above its threshold at the current trim. The measured
    // samplers are noiseless, so each word carries 16 equal decisions of each.
    for (genvar s = 0; s < 4; s++) begin : g_sampler
        assign decision[s] = $signed(V_ON_UV[32*s +: 32])
                             > $signed(THRESHOLD_UV[32*s +: 32]) + $signed(STEP_UV[32*(128*s + trim[s]) +: 32]);
    end

    for (genvar k = 0; k < 16; k++) begin : g_word
        assign data_word[2*k + 1] = decision[0];
        assign edge_word[2*k + 1] = decision[1];
        assign data_word[2*k]     = decision[2];
        assign edge_word[2*k]     = decision[3];
    end

    offset_cal u_offset_cal (
        .clk          (clk),
        .rst_n        (rst_n),
        .start        (cal_run),
        .word_valid   (cal_run),
        .data_word    (data_word),
        .edge_word    (edge_word),
        .settle_words (5'(SETTLE_WORDS)),
        .trim_d0      (trim[0]),
        .trim_e0      (trim[1]),
        .trim_d1      (trim[2]),
        .trim_e1      (trim[3]),
        .done         (cal_done),
        .crossed      (crossed),
        .railed       (railed)
    );

    // sticky flags, as the registers keep them
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            timed_out <= 1'b0;
            overrange <= 1'b0;
        end else begin
            timed_out <= timed_out | flag_set[3];
            overrange <= overrange | flag_set[0];
        end

    assign done = calibrated;
    assign {trim3, trim2, trim1, trim0} = trim;
endmodule
