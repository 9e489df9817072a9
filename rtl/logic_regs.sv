// Registers kept on clk_logic, written and read one at a time through reg_bridge. The range checks
// are made on clk_ref before a write is launched. A write to INTEGRATOR loads the CDR at once and a
// write to ERROR_COUNT (the clear of CONTROL bit 6) clears the count, so neither is stored here.
module logic_regs (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               request,
    input  logic               request_write,
    input  logic [4:0]         request_addr,
    input  logic [17:0]        request_data,
    output logic [31:0]        register_value,

    output logic [2:0]         update_period,
    output logic [4:0]         ki_shift,
    output logic [3:0]         average_shift,
    output logic [5:0]         loss_threshold,
    output logic [4:0]         settle_words,
    output logic [5:0]         code_setting,
    output logic [3:0][6:0]    trim_setting,
    output logic               load,
    output logic signed [17:0] load_integrator,
    output logic               gains_write,
    output logic               count_clear,

    input  logic [5:0]         code,
    input  logic [3:0][6:0]    trims,
    input  logic signed [17:0] integrator,
    input  logic signed [17:0] average,
    input  logic [31:0]        error_count
);
    localparam logic [4:0] CDR_GAINS   = 5'h02;
    localparam logic [4:0] CHECKER     = 5'h03;
    localparam logic [4:0] CAL_SETTLE  = 5'h0a;
    localparam logic [4:0] PI_CODE     = 5'h0b;
    localparam logic [4:0] TRIM_D0     = 5'h0c;
    localparam logic [4:0] TRIM_E1     = 5'h0f;
    localparam logic [4:0] INTEGRATOR  = 5'h10;
    localparam logic [4:0] AVERAGE     = 5'h11;
    localparam logic [4:0] ERROR_COUNT = 5'h13;

    logic       write;
    logic [1:0] trim_index;

    assign write           = request && request_write;
    assign trim_index      = request_addr[1:0];
    assign load            = write && (request_addr == INTEGRATOR);
    assign load_integrator = request_data;
    assign gains_write     = write && (request_addr == CDR_GAINS);
    assign count_clear     = write && (request_addr == ERROR_COUNT);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            update_period  <= 3'd2;
            ki_shift       <= 5'd9;
            average_shift  <= 4'd12;
            loss_threshold <= 6'd8;
            settle_words   <= 5'd16;
            code_setting   <= '0;
            trim_setting   <= {4{7'd64}};
        end else if (write) begin
            case (request_addr)
                CDR_GAINS: begin
                    update_period <= request_data[2:0];
                    ki_shift      <= request_data[8:4];
                    average_shift <= request_data[15:12];
                end
                CHECKER:    loss_threshold <= request_data[5:0];
                CAL_SETTLE: settle_words   <= request_data[4:0];
                PI_CODE:    code_setting   <= request_data[5:0];
                TRIM_D0, 5'h0d, 5'h0e, TRIM_E1:
                            trim_setting[trim_index] <= request_data[6:0];
                default: ;
            endcase
        end

    // read
    always_comb
        case (request_addr)
            CDR_GAINS:   register_value = {16'b0, average_shift, 3'b0, ki_shift, 1'b0, update_period};
            CHECKER:     register_value = {26'b0, loss_threshold};
            CAL_SETTLE:  register_value = {27'b0, settle_words};
            PI_CODE:     register_value = {18'b0, code_setting, 2'b0, code};
            TRIM_D0, 5'h0d, 5'h0e, TRIM_E1:
                         register_value = {17'b0, trim_setting[trim_index], 1'b0, trims[trim_index]};
            INTEGRATOR:  register_value = 32'(integrator);
            AVERAGE:     register_value = 32'(average);
            ERROR_COUNT: register_value = error_count;
            default:     register_value = '0;
        endcase
endmodule
