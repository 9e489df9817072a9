// Reset test in Icarus: every input of lahar_logic driven, clk_ref running and the analog clocks
// parked as the dividers hold them. In reset and after it every output bit must be 0 or 1 and hold
// its reset value, and every register must read its reset value through the port.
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
    logic        mute, pd, rstb, word_valid, clk_logic, reg_ready;
    integer      wrong = 0;
    integer      checks = 0;
    integer      waited;

    // register reset values; addresses 0x14 to 0x1f are reserved and read 0
    logic [31:0] register_reset [32];
    initial begin
        foreach (register_reset[a]) register_reset[a] = '0;
        register_reset[5'h01] = 32'd8;             // CTLE
        register_reset[5'h02] = 32'h0000_c092;     // CDR_GAINS
        register_reset[5'h03] = 32'd8;             // CHECKER
        register_reset[5'h04] = 32'd20;            // WAKE_TIME
        register_reset[5'h05] = 32'd512;           // QUALIFY_TIMEOUT
        register_reset[5'h06] = 32'd64;            // SWITCH_TIMEOUT
        register_reset[5'h07] = 32'd4096;          // CAL_TIMEOUT
        register_reset[5'h08] = 32'd4096;          // ACQUIRE_TIMEOUT
        register_reset[5'h09] = 32'd1024;          // CHECK_TIMEOUT
        register_reset[5'h0a] = 32'd16;            // CAL_SETTLE
        for (int a = 5'h0c; a <= 5'h0f; a++)
            register_reset[a] = 32'h0000_4040;     // TRIM_*: written and current trim 64
    end

    lahar_logic dut (.*);

    always #1000 clk_ref = ~clk_ref;

    task automatic expect_value(input string name, input logic [31:0] value, input logic [31:0] want,
                                input string when);
        checks = checks + 1;
        if ((^value) === 1'bx || value !== want) begin
            wrong = wrong + 1;
            $display("reset_tb: %s is %h, not %h, %s", name, value, want, when);
        end
    endtask

    // pd and the divider reset asserted, mute off, the trims at mid-scale, the CTLE code at its
    // register's reset, the code lines at code 0, no word, and the sequencer in OFF
    task automatic check_outputs(input string when);
        expect_value("pd", 32'(pd), 32'd1, when);
        expect_value("rstb", 32'(rstb), 32'd0, when);
        expect_value("mute", 32'(mute), 32'd0, when);
        expect_value("trims", {4'b0, trim_d0, trim_e0, trim_d1, trim_e1}, {4'b0, {4{7'd64}}}, when);
        expect_value("ctle_code", 32'(ctle_code), 32'd8, when);
        expect_value("pi_sel", pi_sel, 32'h0000_0000, when);
        expect_value("word_data", word_data, '0, when);
        expect_value("word_edge", word_edge, '0, when);
        expect_value("word_valid", 32'(word_valid), 32'd0, when);
        expect_value("state", 32'(state), 32'd0, when);
    endtask

    initial begin
        #100 rst_n = 1'b0;
        #1400 check_outputs("in reset");
        expect_value("clk_logic", 32'(clk_logic), 32'd0, "in reset");
        #10000 rst_n = 1'b1;
        repeat (20) @(posedge clk_ref);
        check_outputs("after reset");
        for (int address = 0; address < 32; address++) begin
            @(negedge clk_ref) reg_addr = 5'(address);
            waited = 0;
            #1;
            while (reg_ready !== 1'b1 && waited < 64) begin
                if (reg_ready !== 1'b0)
                    expect_value("reg_ready", 32'(reg_ready), 32'd1, $sformatf("at address %0d", address));
                @(negedge clk_ref) #1;
                waited++;
            end
            expect_value("reg_ready", 32'(reg_ready), 32'd1,
                         $sformatf("after %0d cycles at address %0d", waited, address));
            expect_value($sformatf("register %02h", address), reg_rdata, register_reset[address],
                         "after reset");
            check_outputs($sformatf("after reset, reading address %0d", address));
        end
        if (wrong == 0)
            $display("reset_tb: PASS every output and register at its reset value in %0d checks", checks);
        else
            $display("reset_tb: FAIL %0d of %0d checks off their reset values", wrong, checks);
        $finish;
    end
endmodule
