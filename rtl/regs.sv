// Register file on clk_ref. A write of a value out of range, to a read-only register or to a
// reserved address is refused, so nothing held changes and the sticky refused flag is set. The
// error count clear and the integrator load are events. Each is carried to clk_logic as a change
// of a small count, so two writes closer together than one handshake still act at least once.
module regs (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               reg_we,
    input  logic [4:0]         reg_addr,
    input  logic [31:0]        reg_wdata,
    output logic [31:0]        reg_rdata,

    output logic               enable,
    output logic               idle_request,
    output logic               prbs31,
    output logic               code_override,
    output logic               trim_override,
    output logic               cal_bypass,
    output logic [3:0]         clear_events,
    output logic [3:0]         ctle_code,
    output logic [2:0]         update_period,
    output logic [4:0]         ki_shift,
    output logic [3:0]         average_shift,
    output logic [5:0]         loss_threshold,
    output logic [19:0]        wake_time,
    output logic [19:0]        qualify_timeout,
    output logic [19:0]        switch_timeout,
    output logic [19:0]        cal_timeout,
    output logic [19:0]        acquire_timeout,
    output logic [19:0]        check_timeout,
    output logic [7:0]         settle_words,
    output logic [5:0]         code_setting,
    output logic [3:0][6:0]    trim_setting,
    output logic signed [17:0] integrator_setting,
    output logic [3:0]         load_events,

    input  logic [3:0]         state,
    input  logic               locked,
    input  logic               cal_done,
    input  logic               settled,
    input  logic               word_on,
    input  logic [6:0]         flag_set,
    input  logic [5:0]         code,
    input  logic [3:0][6:0]    trims,
    input  logic signed [17:0] integrator,
    input  logic signed [17:0] average,
    input  logic [31:0]        error_count
);
    localparam logic [4:0] CONTROL         = 5'h00;
    localparam logic [4:0] CTLE            = 5'h01;
    localparam logic [4:0] CDR_GAINS       = 5'h02;
    localparam logic [4:0] CHECKER         = 5'h03;
    localparam logic [4:0] WAKE_TIME       = 5'h04;
    localparam logic [4:0] QUALIFY_TIMEOUT = 5'h05;
    localparam logic [4:0] SWITCH_TIMEOUT  = 5'h06;
    localparam logic [4:0] CAL_TIMEOUT     = 5'h07;
    localparam logic [4:0] ACQUIRE_TIMEOUT = 5'h08;
    localparam logic [4:0] CHECK_TIMEOUT   = 5'h09;
    localparam logic [4:0] CAL_SETTLE      = 5'h0a;
    localparam logic [4:0] PI_CODE         = 5'h0b;
    localparam logic [4:0] TRIM_D0         = 5'h0c;
    localparam logic [4:0] TRIM_E1         = 5'h0f;
    localparam logic [4:0] INTEGRATOR      = 5'h10;
    localparam logic [4:0] AVERAGE         = 5'h11;
    localparam logic [4:0] STATUS          = 5'h12;
    localparam logic [4:0] ERROR_COUNT     = 5'h13;

    logic [7:0]  flags;
    logic        accepted;
    logic [1:0]  trim_index;
    logic [31:0] value;
    logic        control_ok, ctle_ok, gains_ok, checker_ok, time_ok, settle_ok, code_ok, trim_ok;
    logic        load_ok, status_ok;

    assign value      = reg_wdata;
    assign trim_index = reg_addr[1:0];

    // range check of a write
    assign control_ok = (value[31:7] == '0);
    assign ctle_ok    = (value[31:4] == '0);
    assign gains_ok   = (value[31:16] == '0) && (value[11:9] == '0) && !value[3]
                        && (value[2:0] >= 3'd1) && (value[2:0] <= 3'd4)
                        && (value[8:4] >= 5'd4) && (value[8:4] <= 5'd16)
                        && (value[15:12] >= 4'd10) && (value[15:12] <= 4'd14);
    assign checker_ok = (value <= 32'd32);
    assign time_ok    = (value != '0) && (value[31:20] == '0);
    assign settle_ok  = (value != '0) && (value[31:8] == '0);
    assign code_ok    = (value[31:6] == '0);
    assign trim_ok    = (value[31:7] == '0);
    assign load_ok    = ($signed(value) <= 32'sd65536) && ($signed(value) >= -32'sd65536);
    assign status_ok  = (value[31:16] == '0) && (value[7:0] == '0);

    always_comb begin
        case (reg_addr)
            CONTROL:         accepted = control_ok;
            CTLE:            accepted = ctle_ok;
            CDR_GAINS:       accepted = gains_ok;
            CHECKER:         accepted = checker_ok;
            WAKE_TIME, QUALIFY_TIMEOUT, SWITCH_TIMEOUT, CAL_TIMEOUT, ACQUIRE_TIMEOUT, CHECK_TIMEOUT:
                             accepted = time_ok;
            CAL_SETTLE:      accepted = settle_ok;
            PI_CODE:         accepted = code_ok;
            TRIM_D0, 5'h0d, 5'h0e, TRIM_E1:
                             accepted = trim_ok;
            INTEGRATOR:      accepted = load_ok;
            STATUS:          accepted = status_ok;
            default:         accepted = 1'b0;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            enable             <= 1'b0;
            idle_request       <= 1'b0;
            prbs31             <= 1'b0;
            code_override      <= 1'b0;
            trim_override      <= 1'b0;
            cal_bypass         <= 1'b0;
            clear_events       <= '0;
            ctle_code          <= 4'd8;
            update_period      <= 3'd2;
            ki_shift           <= 5'd9;
            average_shift      <= 4'd12;
            loss_threshold     <= 6'd8;
            wake_time          <= 20'd20;
            qualify_timeout    <= 20'd512;
            switch_timeout     <= 20'd64;
            cal_timeout        <= 20'd4096;
            acquire_timeout    <= 20'd4096;
            check_timeout      <= 20'd1024;
            settle_words       <= 8'd16;
            code_setting       <= '0;
            trim_setting       <= {4{7'd64}};
            integrator_setting <= '0;
            load_events        <= '0;
            flags              <= '0;
        end else begin
            flags[6:0] <= flags[6:0] | flag_set;

            if (reg_we && !accepted) begin
                flags[7] <= 1'b1;
            end else if (reg_we) begin
                case (reg_addr)
                    CONTROL: begin
                        enable        <= value[0];
                        idle_request  <= value[1];
                        prbs31        <= value[2];
                        code_override <= value[3];
                        trim_override <= value[4];
                        cal_bypass    <= value[5];
                        if (value[6])
                            clear_events <= clear_events + 4'd1;
                    end
                    CTLE:            ctle_code       <= value[3:0];
                    CDR_GAINS: begin
                        update_period <= value[2:0];
                        ki_shift      <= value[8:4];
                        average_shift <= value[15:12];
                    end
                    CHECKER:         loss_threshold  <= value[5:0];
                    WAKE_TIME:       wake_time       <= value[19:0];
                    QUALIFY_TIMEOUT: qualify_timeout <= value[19:0];
                    SWITCH_TIMEOUT:  switch_timeout  <= value[19:0];
                    CAL_TIMEOUT:     cal_timeout     <= value[19:0];
                    ACQUIRE_TIMEOUT: acquire_timeout <= value[19:0];
                    CHECK_TIMEOUT:   check_timeout   <= value[19:0];
                    CAL_SETTLE:      settle_words    <= value[7:0];
                    PI_CODE:         code_setting    <= value[5:0];
                    TRIM_D0, 5'h0d, 5'h0e, TRIM_E1:
                                     trim_setting[trim_index] <= value[6:0];
                    INTEGRATOR: begin
                        integrator_setting <= value[17:0];
                        load_events        <= load_events + 4'd1;
                    end
                    // A 1 clears a sticky flag, but a flag raised in the same cycle stays.
                    STATUS:          flags <= (flags & ~value[15:8]) | {1'b0, flag_set};
                    default: ;
                endcase
            end
        end

    // read
    always_comb begin
        case (reg_addr)
            CONTROL:         reg_rdata = {26'b0, cal_bypass, trim_override, code_override, prbs31,
                                          idle_request, enable};
            CTLE:            reg_rdata = {28'b0, ctle_code};
            CDR_GAINS:       reg_rdata = {16'b0, average_shift, 3'b0, ki_shift, 1'b0, update_period};
            CHECKER:         reg_rdata = {26'b0, loss_threshold};
            WAKE_TIME:       reg_rdata = {12'b0, wake_time};
            QUALIFY_TIMEOUT: reg_rdata = {12'b0, qualify_timeout};
            SWITCH_TIMEOUT:  reg_rdata = {12'b0, switch_timeout};
            CAL_TIMEOUT:     reg_rdata = {12'b0, cal_timeout};
            ACQUIRE_TIMEOUT: reg_rdata = {12'b0, acquire_timeout};
            CHECK_TIMEOUT:   reg_rdata = {12'b0, check_timeout};
            CAL_SETTLE:      reg_rdata = {24'b0, settle_words};
            PI_CODE:         reg_rdata = {18'b0, code_setting, 2'b0, code};
            TRIM_D0, 5'h0d, 5'h0e, TRIM_E1:
                             reg_rdata = {17'b0, trim_setting[trim_index], 1'b0, trims[trim_index]};
            INTEGRATOR:      reg_rdata = 32'(integrator);
            AVERAGE:         reg_rdata = 32'(average);
            STATUS:          reg_rdata = {16'b0, flags, word_on, settled, cal_done, locked, state};
            ERROR_COUNT:     reg_rdata = error_count;
            default:         reg_rdata = '0;
        endcase
    end
endmodule
