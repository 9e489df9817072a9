// Logic of the lahar receiver slice. The sequencer, the register port, the clk_word monitor and the
// reset live on clk_ref. Calibration, CDR and checker run on clk_logic, the output of a glitch-free
// mux that is clk_word in operation and clk_ref otherwise. The sequencer's controls and the status
// bits cross in two small handshaked bundles, and the registers kept on clk_logic are written and
// read one at a time through reg_bridge.
module lahar_logic (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        clk_1g,
    input  logic        clk_word,
    input  logic [7:0]  d,
    input  logic [7:0]  e,
    input  logic        reg_we,
    input  logic [4:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    output logic [31:0] reg_rdata,
    output logic        reg_ready,
    output logic [31:0] pi_sel,
    output logic [6:0]  trim_d0,
    output logic [6:0]  trim_e0,
    output logic [6:0]  trim_d1,
    output logic [6:0]  trim_e1,
    output logic [3:0]  ctle_code,
    output logic        mute,
    output logic        pd,
    output logic        rstb,
    output logic [31:0] word_data,
    output logic [31:0] word_edge,
    output logic        word_valid,
    output logic        clk_logic,
    output logic [3:0]  state
);
    localparam int CONTROL_WIDTH = 9;
    localparam int STATUS_WIDTH  = 5;

    // ---- clk_ref domain ----
    logic               ref_rst_n;
    logic               enable, idle_request, prbs31, code_override, trim_override, cal_bypass;
    logic [9:0]         wake_time;
    logic [11:0]        qualify_timeout, check_timeout;
    logic [7:0]         switch_timeout;
    logic [15:0]        cal_timeout, acquire_timeout;
    logic [6:0]         flag_set;
    logic               select_word, force_ref, qualify, watch, qualified, expired;
    logic               ref_on, word_on, word_on_seen;
    logic               cal_run, track, advance, hold, check_run, word_mode, calibrated;
    logic               launch, launch_write, bridge_busy;
    logic [4:0]         launch_addr, served_addr;
    logic [17:0]        launch_data;
    logic [31:0]        served_data;
    logic               seen_locked, seen_cal_done, seen_settled, seen_overrange, seen_word_mode;

    // ---- clk_logic domain ----
    logic               logic_rst_n, deser_rst_n;
    logic               cfg_cal_run, cfg_track, cfg_advance, cfg_hold, cfg_check_run, cfg_word_mode;
    logic               cfg_prbs31, cfg_code_override, cfg_trims_from_registers;
    logic               request, request_write;
    logic [4:0]         request_addr;
    logic [17:0]        request_data;
    logic [31:0]        register_value;
    logic [2:0]         update_period;
    logic [4:0]         ki_shift, settle_words;
    logic [3:0]         average_shift;
    logic [5:0]         loss_threshold, code_setting;
    logic [3:0][6:0]    trim_setting;
    logic               load_now, clear_now, gains_write;
    logic signed [17:0] load_integrator;
    logic [5:0]         code;
    logic signed [17:0] integrator, average;
    logic [31:0]        data_word, edge_word;
    // The vote sum and the word's error count are read by benches through the hierarchy only.
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [8:0]  vote_sum;
    logic [5:0]         word_errors;
    /* verilator lint_on UNUSEDSIGNAL */
    logic               settled, cal_done, locked;
    logic [3:0]         crossed, railed;
    logic [3:0][6:0]    cal_trims, trims;
    logic [31:0]        error_count;
    logic [31:0]        pi_lines;
    logic [CONTROL_WIDTH-1:0] control_src, control_dst;
    logic [STATUS_WIDTH-1:0]  status_src, status_dst;

    localparam logic [CONTROL_WIDTH-1:0] CONTROL_RESET = 9'b000100_000;

    reset_sync u_ref_reset (
        .clk        (clk_ref),
        .rst_n      (rst_n),
        .rst_n_sync (ref_rst_n)
    );

    regs u_regs (
        .clk             (clk_ref),
        .rst_n           (ref_rst_n),
        .reg_we          (reg_we),
        .reg_addr        (reg_addr),
        .reg_wdata       (reg_wdata),
        .reg_rdata       (reg_rdata),
        .reg_ready       (reg_ready),
        .enable          (enable),
        .idle_request    (idle_request),
        .prbs31          (prbs31),
        .code_override   (code_override),
        .trim_override   (trim_override),
        .cal_bypass      (cal_bypass),
        .ctle_code       (ctle_code),
        .wake_time       (wake_time),
        .qualify_timeout (qualify_timeout),
        .switch_timeout  (switch_timeout),
        .cal_timeout     (cal_timeout),
        .acquire_timeout (acquire_timeout),
        .check_timeout   (check_timeout),
        .state           (state),
        .locked          (seen_locked),
        .cal_done        (calibrated),
        .settled         (seen_settled),
        .word_on         (word_on_seen),
        .flag_set        (flag_set),
        .launch          (launch),
        .launch_write    (launch_write),
        .launch_addr     (launch_addr),
        .launch_data     (launch_data),
        .bridge_busy     (bridge_busy),
        .served_addr     (served_addr),
        .served_data     (served_data)
    );

    sequencer u_sequencer (
        .clk             (clk_ref),
        .rst_n           (ref_rst_n),
        .enable          (enable),
        .idle_request    (idle_request),
        .cal_bypass      (cal_bypass),
        .trim_override   (trim_override),
        .code_override   (code_override),
        .wake_time       (wake_time),
        .qualify_timeout (qualify_timeout),
        .switch_timeout  (switch_timeout),
        .cal_timeout     (cal_timeout),
        .acquire_timeout (acquire_timeout),
        .check_timeout   (check_timeout),
        .qualified       (qualified),
        .expired         (expired),
        .ref_on          (ref_on),
        .word_on         (word_on_seen),
        .cal_done        (seen_cal_done),
        .cal_overrange   (seen_overrange),
        .settled         (seen_settled),
        .locked          (seen_locked),
        .word_mode_seen  (seen_word_mode),
        .state           (state),
        .pd              (pd),
        .rstb            (rstb),
        .mute            (mute),
        .select_word     (select_word),
        .force_ref       (force_ref),
        .qualify         (qualify),
        .watch           (watch),
        .cal_run         (cal_run),
        .track           (track),
        .advance         (advance),
        .hold            (hold),
        .check_run       (check_run),
        .word_mode       (word_mode),
        .calibrated      (calibrated),
        .flag_set        (flag_set)
    );

    clk_monitor u_monitor (
        .clk_ref    (clk_ref),
        .rst_n      (ref_rst_n),
        .clk_word   (clk_word),
        .word_rst_n (rst_n),
        .qualify    (qualify),
        .watch      (watch),
        .qualified  (qualified),
        .expired    (expired)
    );

    // ---- clock mux ----
    clk_mux u_mux (
        .clk_ref     (clk_ref),
        .clk_word    (clk_word),
        .rst_n       (rst_n),
        .select_word (select_word),
        .force_ref   (force_ref),
        .clk_logic   (clk_logic),
        .ref_on      (ref_on),
        .word_on     (word_on)
    );

    // ref_on is launched on clk_ref's falling edge and read on its rising edge, half a cycle later
    sync_bits u_word_on_sync (
        .clk   (clk_ref),
        .rst_n (ref_rst_n),
        .d     (word_on),
        .q     (word_on_seen)
    );

    // ---- clk_ref to clk_logic ----
    assign control_src = {cal_run, track, advance, hold, check_run, word_mode,
                          prbs31, code_override, trim_override | cal_bypass};

    cdc_bundle #(.WIDTH(CONTROL_WIDTH), .RESET_VALUE(CONTROL_RESET)) u_control (
        .src_clk   (clk_ref),
        .src_rst_n (ref_rst_n),
        .src_data  (control_src),
        .dst_clk   (clk_logic),
        .dst_rst_n (logic_rst_n),
        .dst_data  (control_dst)
    );

    assign {cfg_cal_run, cfg_track, cfg_advance, cfg_hold, cfg_check_run, cfg_word_mode,
            cfg_prbs31, cfg_code_override, cfg_trims_from_registers} = control_dst;

    reg_bridge u_bridge (
        .src_clk        (clk_ref),
        .src_rst_n      (ref_rst_n),
        .launch         (launch),
        .launch_write   (launch_write),
        .launch_addr    (launch_addr),
        .launch_data    (launch_data),
        .busy           (bridge_busy),
        .served_addr    (served_addr),
        .served_data    (served_data),
        .dst_clk        (clk_logic),
        .dst_rst_n      (logic_rst_n),
        .request        (request),
        .request_write  (request_write),
        .request_addr   (request_addr),
        .request_data   (request_data),
        .register_value (register_value)
    );

    // ---- clk_logic domain ----
    reset_sync u_logic_reset (
        .clk        (clk_logic),
        .rst_n      (rst_n),
        .rst_n_sync (logic_rst_n)
    );

    logic_regs u_logic_regs (
        .clk             (clk_logic),
        .rst_n           (logic_rst_n),
        .request         (request),
        .request_write   (request_write),
        .request_addr    (request_addr),
        .request_data    (request_data),
        .register_value  (register_value),
        .update_period   (update_period),
        .ki_shift        (ki_shift),
        .average_shift   (average_shift),
        .loss_threshold  (loss_threshold),
        .settle_words    (settle_words),
        .code_setting    (code_setting),
        .trim_setting    (trim_setting),
        .load            (load_now),
        .load_integrator (load_integrator),
        .gains_write     (gains_write),
        .count_clear     (clear_now),
        .code            (code),
        .trims           (trims),
        .integrator      (integrator),
        .average         (average),
        .error_count     (error_count)
    );

    // the deserialiser is held in reset outside word mode
    always_ff @(posedge clk_logic or negedge logic_rst_n)
        if (!logic_rst_n) deser_rst_n <= 1'b0;
        else              deser_rst_n <= cfg_word_mode;

    // The word stage runs on clk_logic, which is clk_word delayed by the mux, so it still takes
    // the 1 GHz pairs half a clk_1g period from their falling-edge launch.
    deser u_deser (
        .clk_1g     (clk_1g),
        .clk_word   (clk_logic),
        .rst_n      (deser_rst_n),
        .d          (d),
        .e          (e),
        .data_word  (data_word),
        .edge_word  (edge_word),
        .word_valid (word_valid)
    );

    // The word's flops take no reset, so the port shows zeros until a word is valid.
    assign word_data = data_word & {32{word_valid}};
    assign word_edge = edge_word & {32{word_valid}};

    cdr u_cdr (
        .clk             (clk_logic),
        .rst_n           (logic_rst_n),
        .word_valid      (word_valid),
        .data_word       (data_word),
        .edge_word       (edge_word),
        .track           (cfg_track && !cfg_code_override),
        .advance         (cfg_advance && !cfg_code_override),
        .hold            (cfg_hold || cfg_code_override),
        .hold_code       (code_setting),
        .load            (load_now),
        .load_code       (code),
        .load_integrator (load_integrator),
        .update_period   (update_period),
        .ki_shift        (ki_shift),
        .average_shift   (average_shift),
        .restart_block   (gains_write),
        .code            (code),
        .integrator      (integrator),
        .average         (average),
        .vote_sum        (vote_sum),
        .settled         (settled)
    );

    offset_cal u_offset_cal (
        .clk          (clk_logic),
        .rst_n        (logic_rst_n),
        .start        (cfg_cal_run),
        .word_valid   (word_valid),
        .data_word    (data_word),
        .edge_word    (edge_word),
        .settle_words (settle_words),
        .trim_d0      (cal_trims[0]),
        .trim_e0      (cal_trims[1]),
        .trim_d1      (cal_trims[2]),
        .trim_e1      (cal_trims[3]),
        .done         (cal_done),
        .crossed      (crossed),
        .railed       (railed)
    );

    prbs_check u_check (
        .clk            (clk_logic),
        .rst_n          (logic_rst_n),
        .realign        (!cfg_check_run),
        .prbs31         (cfg_prbs31),
        .word_valid     (word_valid),
        .data_word      (data_word),
        .loss_threshold (loss_threshold),
        .count_clear    (clear_now),
        .locked         (locked),
        .word_errors    (word_errors),
        .error_count    (error_count)
    );

    pi_code u_pi_code (
        .code (code),
        .sel  (pi_lines)
    );

    // trims to the pins
    // A calibration that runs keeps the pins, so that an override written meanwhile cannot blind it.
    always_ff @(posedge clk_logic or negedge logic_rst_n)
        if (!logic_rst_n) trims <= {4{7'd64}};
        else              trims <= (cfg_trims_from_registers && !cfg_cal_run) ? trim_setting : cal_trims;

    assign {trim_e1, trim_d1, trim_e0, trim_d0} = trims;

    // The mixers' line latches are open while clk_word is low and close on its rising edge, so
    // pi_sel changes on the falling edge of clk_logic, half a word from that closing edge.
    always_ff @(negedge clk_logic or negedge logic_rst_n)
        if (!logic_rst_n) pi_sel <= '0;
        else              pi_sel <= pi_lines;

    // ---- clk_logic to clk_ref ----
    assign status_src = {locked && cfg_check_run, cal_done && cfg_cal_run, settled && cfg_track,
                         |(railed & ~crossed), cfg_word_mode};

    cdc_bundle #(.WIDTH(STATUS_WIDTH), .RESET_VALUE('0)) u_status (
        .src_clk   (clk_logic),
        .src_rst_n (logic_rst_n),
        .src_data  (status_src),
        .dst_clk   (clk_ref),
        .dst_rst_n (ref_rst_n),
        .dst_data  (status_dst)
    );

    assign {seen_locked, seen_cal_done, seen_settled, seen_overrange, seen_word_mode} = status_dst;
endmodule
