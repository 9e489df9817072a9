// Reset test in Icarus: every input of lahar_logic driven, clk_ref running and the analog clocks
// parked as the dividers hold them. After reset every output bit must be 0 or 1.
`timescale 1ps / 1ps
module reset_tb;
    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b1;
    logic        clk_1g = 1'b0;
    logic        clk_word = 1'b0;
    logic [7:0]  d = '0;
    logic [7:0]  e = '0;
    logic        reg_we = 1'b0;
    logic [4:0]  reg_addr = '0;
    logic [31:0] reg_wdata = '0;
    logic [31:0] reg_rdata, pi_sel, word_data, word_edge;
    logic [6:0]  trim_d0, trim_e0, trim_d1, trim_e1;
    logic [3:0]  ctle_code, state;
    logic        mute, pd, rstb, word_valid, clk_logic;
    integer      unknown = 0;
    integer      checks = 0;

    lahar_logic dut (.*);

    always #1000 clk_ref = ~clk_ref;

    task automatic check_one(input string name, input logic [31:0] value, input string when);
        if ((^value) === 1'bx) begin
            unknown = unknown + 1;
            $display("reset_tb: %s is %b %s", name, value, when);
        end
    endtask

    task automatic check_outputs(input string when);
        checks = checks + 1;
        check_one("reg_rdata", reg_rdata, when);
        check_one("pi_sel", pi_sel, when);
        check_one("word_data", word_data, when);
        check_one("word_edge", word_edge, when);
        check_one("trims", {trim_d0, trim_e0, trim_d1, trim_e1}, when);
        check_one("ctle_code", 32'(ctle_code), when);
        check_one("state", 32'(state), when);
        check_one("controls", {27'b0, mute, pd, rstb, word_valid, clk_logic}, when);
    endtask

    initial begin
        #100 rst_n = 1'b0;
        #1400 check_outputs("in reset");
        #10000 rst_n = 1'b1;
        repeat (20) @(posedge clk_ref);
        for (int address = 0; address < 32; address++) begin
            @(negedge clk_ref) reg_addr = 5'(address);
            #1 check_outputs($sformatf("after reset, reading address %0d", address));
        end
        if (unknown == 0)
            $display("reset_tb: PASS no unknown output bit in %0d checks after reset", checks);
        else
            $display("reset_tb: FAIL %0d unknown outputs in %0d checks", unknown, checks);
        $finish;
    end
endmodule
