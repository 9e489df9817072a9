// Bring-up and idle sequencer on clk_ref. It powers the lane up, releases the dividers, qualifies
// clk_word, moves clk_logic onto it, calibrates, acquires and checks, and leaves clk_word again
// before every power-down so that the mux never waits on a stopped clock. Each wait has its own
// time-out and sticky flag, and a failure ends in FAILED with pd asserted until enable is cleared.
module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        idle_request,
    input  logic        cal_bypass,
    input  logic        trim_override,
    input  logic        code_override,
    input  logic [9:0]  wake_time,
    input  logic [11:0] qualify_timeout,
    input  logic [7:0]  switch_timeout,
    input  logic [15:0] cal_timeout,
    input  logic [15:0] acquire_timeout,
    input  logic [11:0] check_timeout,
    input  logic        qualified,
    input  logic        expired,
    input  logic        ref_on,
    input  logic        word_on,
    input  logic        cal_done,
    input  logic        cal_overrange,
    input  logic        settled,
    input  logic        locked,
    input  logic        word_mode_seen,

    output logic [3:0]  state,
    output logic        pd,
    output logic        rstb,
    output logic        mute,
    output logic        select_word,
    output logic        force_ref,
    output logic        qualify,
    output logic        watch,
    output logic        cal_run,
    output logic        track,
    output logic        advance,
    output logic        hold,
    output logic        check_run,
    output logic        word_mode,
    output logic        calibrated,
    output logic [6:0]  flag_set
);
    localparam logic [3:0] OFF         = 4'd0;
    localparam logic [3:0] POWER_UP    = 4'd1;
    localparam logic [3:0] QUALIFY     = 4'd2;
    localparam logic [3:0] SWITCH      = 4'd3;
    localparam logic [3:0] OFFSET_CAL  = 4'd4;
    localparam logic [3:0] CDR_ACQUIRE = 4'd5;
    localparam logic [3:0] CHECK       = 4'd6;
    localparam logic [3:0] RUN         = 4'd7;
    localparam logic [3:0] LEAVE       = 4'd8;
    localparam logic [3:0] IDLE        = 4'd9;
    localparam logic [3:0] FAILED      = 4'd10;
    localparam logic [3:0] QUIESCE     = 4'd11;

    // flag_set bits
    localparam int OVERRANGE       = 0;
    localparam int QUALIFY_FAILURE = 1;
    localparam int SWITCH_TIMEOUT  = 2;
    localparam int CAL_TIMEOUT     = 3;
    localparam int ACQUIRE_TIMEOUT = 4;
    localparam int CHECK_TIMEOUT   = 5;
    localparam int WATCHDOG        = 6;

    localparam logic [8:0] QUIESCE_CYCLES = 9'd24;

    logic [3:0]  state_next, leave_to, leave_to_next;
    logic [15:0] left, limit;
    logic [7:0]  quiesce_switch;
    logic        expired_wait;
    logic        acquired, acquired_next, calibrated_next, force_next;
    logic        on_word_side, tracking_next, advancing_next;

    assign on_word_side = (state == OFFSET_CAL) || (state == CDR_ACQUIRE) || (state == CHECK)
                          || (state == RUN);

    // One down-counter serves every wait: it is loaded with the new state's limit on entry and
    // the wait has run out when it reaches zero, so no state compares a count with its register.
    always_comb
        case (state_next)
            POWER_UP:    limit = 16'(wake_time);
            QUALIFY:     limit = 16'(qualify_timeout);
            SWITCH:      limit = 16'(switch_timeout);
            OFFSET_CAL:  limit = cal_timeout;
            CDR_ACQUIRE: limit = acquire_timeout;
            CHECK:       limit = 16'(check_timeout);
            QUIESCE:     limit = 16'(QUIESCE_CYCLES + 9'(switch_timeout));
            LEAVE:       limit = 16'(switch_timeout);
            default:     limit = '0;
        endcase

    assign expired_wait = (left == '0);

    // Next state. After idle the CDR tracks again from the advanced code and the check follows
    // at once, with no new calibration. flag_set is decoded here too, so that the registers take
    // a flag on the same edge as the state that it explains.
    always_comb begin
        state_next      = state;
        leave_to_next   = leave_to;
        acquired_next   = acquired;
        calibrated_next = calibrated;
        force_next      = force_ref;
        flag_set        = '0;

        case (state)
            OFF:
                if (enable) begin
                    state_next      = POWER_UP;
                    acquired_next   = 1'b0;
                    calibrated_next = 1'b0;
                    force_next      = 1'b0;
                end

            POWER_UP:
                if (!enable)                 state_next = OFF;
                else if (idle_request)       state_next = IDLE;
                else if (expired_wait)       state_next = QUALIFY;

            QUALIFY:
                if (!enable)                 state_next = OFF;
                else if (idle_request)       state_next = IDLE;
                else if (qualified)          state_next = SWITCH;
                else if (expired_wait) begin
                    state_next                = FAILED;
                    flag_set[QUALIFY_FAILURE] = 1'b1;
                end

            // A switch is always finished before anything else is asked of the mux: were
            // select_word to fall while the word side is still enabling, both sides could end up
            // enabled. A switch that is not acknowledged in time means the mux is stuck, so it
            // is forced back to clk_ref. Trims from the registers skip the calibration, and a code
            // from the register skips the acquisition, because neither loop could run.
            SWITCH:
                if (word_on && !ref_on) begin
                    if (acquired)
                        state_next = CHECK;
                    else if (!(calibrated || cal_bypass || trim_override))
                        state_next = OFFSET_CAL;
                    else if (code_override)
                        state_next = CHECK;
                    else
                        state_next = CDR_ACQUIRE;
                end else if (expired_wait) begin
                    state_next               = FAILED;
                    force_next               = 1'b1;
                    flag_set[SWITCH_TIMEOUT] = 1'b1;
                end

            OFFSET_CAL:
                if (cal_done) begin
                    state_next      = code_override ? CHECK : CDR_ACQUIRE;
                    calibrated_next = 1'b1;
                end else if (expired_wait) begin
                    state_next            = QUIESCE;
                    leave_to_next         = FAILED;
                    flag_set[CAL_TIMEOUT] = 1'b1;
                    flag_set[OVERRANGE]   = cal_overrange;
                end

            CDR_ACQUIRE:
                if (settled || code_override)
                    state_next = CHECK;
                else if (expired_wait) begin
                    state_next                = QUIESCE;
                    leave_to_next             = FAILED;
                    flag_set[ACQUIRE_TIMEOUT] = 1'b1;
                end

            CHECK:
                if (locked)
                    state_next = RUN;
                else if (expired_wait) begin
                    state_next              = QUIESCE;
                    leave_to_next           = FAILED;
                    flag_set[CHECK_TIMEOUT] = 1'b1;
                end

            RUN: ;

            // Before the mux leaves clk_word, clk_logic must have stopped using the words, because
            // the deserialiser's word stage runs on clk_logic and would sample the 1 GHz pairs
            // asynchronously once clk_logic is clk_ref. word_mode returns through the status
            // bundle, and its echo is trusted only after two round trips of both handshakes, so
            // that it cannot be an echo from before the last change. The switch time-out counts from
            // the end of that fixed wait, with the limit taken on entry so that a write during the
            // wait cannot shorten it.
            QUIESCE:
                if (left <= 16'(quiesce_switch) && !word_mode_seen)
                    state_next = LEAVE;
                else if (expired_wait) begin
                    state_next               = FAILED;
                    force_next               = 1'b1;
                    flag_set[SWITCH_TIMEOUT] = 1'b1;
                end

            // The power-down waits for the mux to be back on clk_ref: pd stops clk_word, and the
            // word side of the mux can only let go on a clk_word edge. The time-out forces the
            // mux, which is safe because the word side failed to let go only if clk_word stopped.
            LEAVE:
                if (ref_on && !word_on)
                    state_next = leave_to;
                else if (expired_wait) begin
                    state_next               = FAILED;
                    force_next               = 1'b1;
                    flag_set[SWITCH_TIMEOUT] = 1'b1;
                end

            IDLE:
                if (!enable)            state_next = OFF;
                else if (!idle_request) state_next = POWER_UP;

            FAILED:
                if (!enable) state_next = OFF;

            default: state_next = OFF;
        endcase

        // a dead clk_word wherever the mux may be on it
        if (watch && expired) begin
            state_next         = FAILED;
            force_next         = 1'b1;
            flag_set[WATCHDOG] = 1'b1;
        end else if (on_word_side) begin
            if (!enable) begin
                state_next    = QUIESCE;
                leave_to_next = OFF;
            end else if (idle_request && state_next != QUIESCE) begin
                state_next    = QUIESCE;
                leave_to_next = IDLE;
            end
        end

        if (state_next == CDR_ACQUIRE)
            acquired_next = 1'b1;
    end

    assign tracking_next  = (state_next == CDR_ACQUIRE) || (state_next == CHECK) || (state_next == RUN);
    assign advancing_next = acquired_next && !tracking_next && (state_next != OFF) && (state_next != FAILED);

    // Every output to the analog and to clk_logic is a flop, decoded from the next state.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state       <= OFF;
            leave_to    <= IDLE;
            left        <= '0;
            quiesce_switch <= '0;
            acquired    <= 1'b0;
            calibrated  <= 1'b0;
            force_ref   <= 1'b1;
            pd          <= 1'b1;
            rstb        <= 1'b0;
            mute        <= 1'b0;
            select_word <= 1'b0;
            qualify     <= 1'b0;
            watch       <= 1'b0;
            cal_run     <= 1'b0;
            track       <= 1'b0;
            advance     <= 1'b0;
            hold        <= 1'b1;
            check_run   <= 1'b0;
            word_mode   <= 1'b0;
        end else begin
            state      <= state_next;
            leave_to   <= leave_to_next;
            left       <= (state_next != state) ? limit : (expired_wait ? left : left - 16'd1);
            if (state_next == QUIESCE && state != QUIESCE)
                quiesce_switch <= switch_timeout;
            acquired   <= acquired_next;
            calibrated <= calibrated_next;
            force_ref  <= force_next;

            pd          <= (state_next == OFF) || (state_next == IDLE) || (state_next == FAILED);
            rstb        <= (state_next == QUALIFY) || (state_next == SWITCH) || (state_next == OFFSET_CAL)
                           || tracking_next || (state_next == QUIESCE) || (state_next == LEAVE);
            // A calibration that is left through QUIESCE keeps mute until the words stop: the
            // calibration learns of its end a few cycles later, and a measurement in flight
            // would otherwise count live data.
            mute        <= (state_next == OFFSET_CAL) || (state_next == QUIESCE && mute);
            select_word <= (state_next == SWITCH) || (state_next == OFFSET_CAL) || tracking_next
                           || (state_next == QUIESCE);
            qualify     <= (state_next == QUALIFY);
            watch       <= (state_next == SWITCH) || (state_next == OFFSET_CAL) || tracking_next
                           || (state_next == QUIESCE) || (state_next == LEAVE);
            cal_run     <= (state_next == OFFSET_CAL);
            track       <= tracking_next;
            advance     <= advancing_next;
            hold        <= !tracking_next && !advancing_next;
            check_run   <= (state_next == CHECK) || (state_next == RUN);
            word_mode   <= (state_next == OFFSET_CAL) || tracking_next;
        end
endmodule
