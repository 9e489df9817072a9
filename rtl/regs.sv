// Register port on clk_ref. The registers that the sequencer and the pins use are kept here; the
// ones that the CDR, the calibration and the checker use are kept on clk_logic, and a write to them
// or a read of them crosses one register at a time through reg_bridge. A write is taken only while
// reg_ready is high, and a write out of range, to a read-only register or to a reserved address,
// or one made while reg_ready is low, is refused: nothing held changes and the sticky refused flag
// is set.
module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        reg_we,
    input  logic [4:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    output logic [31:0] reg_rdata,
    output logic        reg_ready,

    output logic        enable,
    output logic        idle_request,
    output logic        prbs31,
    output logic        code_override,
    output logic        trim_override,
    output logic        cal_bypass,
    output logic [3:0]  ctle_code,
    output logic [9:0]  wake_time,
    output logic [11:0] qualify_timeout,
    output logic [7:0]  switch_timeout,
    output logic [15:0] cal_timeout,
    output logic [15:0] acquire_timeout,
    output logic [11:0] check_timeout,

    input  logic [3:0]  state,
    input  logic        locked,
    input  logic        cal_done,
    input  logic        settled,
    input  logic        word_on,
    input  logic [6:0]  flag_set,

    // clk_logic registers, through the bridge
    output logic        launch,
    output logic        launch_write,
    output logic [4:0]  launch_addr,
    output logic [17:0] launch_data,
    input  logic        bridge_busy,
    input  logic [4:0]  served_addr,
    input  logic [31:0] served_data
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

    // Least accepted time-outs, each above the fixed wait that it bounds: the qualifier's two
    // windows of 16 cycles after a first one that clk_word may start in; the mux's switch, two
    // flops a side and a synchroniser; nine calibration measurements of 36 words at the largest
    // CAL_SETTLE, and four more for the tracking check; 32 calm updates of up to 4 words after a
    // slew of 32 codes at a quarter code a word; the checker's realign and four clean words after a
    // pull-in of 8 codes. QUIESCE counts its time-out after its own fixed wait.
    localparam int QUALIFY_MIN = 64;
    localparam int SWITCH_MIN  = 16;
    localparam int CAL_MIN     = 512;
    localparam int ACQUIRE_MIN = 512;
    localparam int CHECK_MIN   = 64;

    logic [7:0]  flags;
    logic [4:0]  addr_seen;
    logic        accepted, taken, clear_count, on_logic, answered;
    logic [31:0] value;
    logic        control_ok, ctle_ok, gains_ok, checker_ok, settle_ok, code_ok, trim_ok, load_ok;
    logic        status_ok, wake_ok, qualify_ok, switch_ok, cal_ok, acquire_ok, check_ok;

    assign value = reg_wdata;

    // range check of a write
    assign control_ok = (value[31:7] == '0);
    assign ctle_ok    = (value[31:4] == '0);
    assign gains_ok   = (value[31:16] == '0) && (value[11:9] == '0) && !value[3]
                        && (value[2:0] >= 3'd1) && (value[2:0] <= 3'd4)
                        && (value[8:4] >= 5'd4) && (value[8:4] <= 5'd16)
                        && (value[15:12] >= 4'd10) && (value[15:12] <= 4'd14);
    assign checker_ok = (value <= 32'd32);
    assign settle_ok  = (value >= 32'd1) && (value <= 32'd31);
    assign code_ok    = (value[31:6] == '0);
    assign trim_ok    = (value[31:7] == '0);
    assign load_ok    = ($signed(value) <= 32'sd65536) && ($signed(value) >= -32'sd65536);
    assign status_ok  = (value[31:16] == '0) && (value[7:0] == '0);
    assign wake_ok    = (value >= 32'd1) && (value <= 32'd1023);
    assign qualify_ok = (value >= 32'(QUALIFY_MIN)) && (value <= 32'd4095);
    assign switch_ok  = (value >= 32'(SWITCH_MIN)) && (value <= 32'd255);
    assign cal_ok     = (value >= 32'(CAL_MIN)) && (value <= 32'd65535);
    assign acquire_ok = (value >= 32'(ACQUIRE_MIN)) && (value <= 32'd65535);
    assign check_ok   = (value >= 32'(CHECK_MIN)) && (value <= 32'd4095);

    always_comb begin
        case (reg_addr)
            CONTROL:         accepted = control_ok;
            CTLE:            accepted = ctle_ok;
            CDR_GAINS:       accepted = gains_ok;
            CHECKER:         accepted = checker_ok;
            WAKE_TIME:       accepted = wake_ok;
            QUALIFY_TIMEOUT: accepted = qualify_ok;
            SWITCH_TIMEOUT:  accepted = switch_ok;
            CAL_TIMEOUT:     accepted = cal_ok;
            ACQUIRE_TIMEOUT: accepted = acquire_ok;
            CHECK_TIMEOUT:   accepted = check_ok;
            CAL_SETTLE:      accepted = settle_ok;
            PI_CODE:         accepted = code_ok;
            TRIM_D0, 5'h0d, 5'h0e, TRIM_E1:
                             accepted = trim_ok;
            INTEGRATOR:      accepted = load_ok;
            STATUS:          accepted = status_ok;
            default:         accepted = 1'b0;
        endcase
    end

    // registers kept on clk_logic
    always_comb
        case (reg_addr)
            CDR_GAINS, CHECKER, CAL_SETTLE, PI_CODE, TRIM_D0, 5'h0d, 5'h0e, TRIM_E1, INTEGRATOR,
            AVERAGE, ERROR_COUNT:
                     on_logic = 1'b1;
            default: on_logic = 1'b0;
        endcase

    // The bridge serves one request at a time. While the address is a clk_logic register and no
    // write is waiting, it is read again and again, and the port is ready only in the cycle after an
    // answer for that address, so what it shows is never older than one round trip. The error count
    // clear crosses as a write to ERROR_COUNT.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            addr_seen <= '0;
            answered  <= 1'b0;
        end else begin
            addr_seen <= reg_addr;
            answered  <= bridge_busy;
        end

    assign reg_ready   = !bridge_busy && (!on_logic || (answered && served_addr == reg_addr
                                                        && reg_addr == addr_seen));
    assign taken       = reg_we && reg_ready && accepted;
    assign clear_count = (reg_addr == CONTROL) && value[6];

    assign launch       = taken ? (on_logic || clear_count) : (!reg_we && on_logic && !bridge_busy);
    assign launch_write = taken;
    assign launch_addr  = (taken && clear_count) ? ERROR_COUNT : reg_addr;
    assign launch_data  = value[17:0];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            enable          <= 1'b0;
            idle_request    <= 1'b0;
            prbs31          <= 1'b0;
            code_override   <= 1'b0;
            trim_override   <= 1'b0;
            cal_bypass      <= 1'b0;
            ctle_code       <= 4'd8;
            wake_time       <= 10'd20;
            qualify_timeout <= 12'd512;
            switch_timeout  <= 8'd64;
            cal_timeout     <= 16'd4096;
            acquire_timeout <= 16'd4096;
            check_timeout   <= 12'd1024;
            flags           <= '0;
        end else begin
            flags[6:0] <= flags[6:0] | flag_set;

            if (reg_we && !taken) begin
                flags[7] <= 1'b1;
            end else if (taken) begin
                case (reg_addr)
                    CONTROL: begin
                        enable        <= value[0];
                        idle_request  <= value[1];
                        prbs31        <= value[2];
                        code_override <= value[3];
                        trim_override <= value[4];
                        cal_bypass    <= value[5];
                    end
                    CTLE:            ctle_code       <= value[3:0];
                    WAKE_TIME:       wake_time       <= value[9:0];
                    QUALIFY_TIMEOUT: qualify_timeout <= value[11:0];
                    SWITCH_TIMEOUT:  switch_timeout  <= value[7:0];
                    CAL_TIMEOUT:     cal_timeout     <= value[15:0];
                    ACQUIRE_TIMEOUT: acquire_timeout <= value[15:0];
                    CHECK_TIMEOUT:   check_timeout   <= value[11:0];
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
            WAKE_TIME:       reg_rdata = {22'b0, wake_time};
            QUALIFY_TIMEOUT: reg_rdata = {20'b0, qualify_timeout};
            SWITCH_TIMEOUT:  reg_rdata = {24'b0, switch_timeout};
            CAL_TIMEOUT:     reg_rdata = {16'b0, cal_timeout};
            ACQUIRE_TIMEOUT: reg_rdata = {16'b0, acquire_timeout};
            CHECK_TIMEOUT:   reg_rdata = {20'b0, check_timeout};
            STATUS:          reg_rdata = {16'b0, flags, word_on, settled, cal_done, locked, state};
            default:         reg_rdata = on_logic ? served_data : '0;
        endcase
    end
endmodule
