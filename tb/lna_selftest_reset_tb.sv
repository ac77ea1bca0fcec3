// Power-up reset test of the self-test sequencer: every output known under rst_n low or test_en low.
`timescale 1ns/1ps

module lna_selftest_reset_tb;

    // DUT
    // Every input starts unknown, as an undriven pin does at power-up, and every flop starts X.
    logic strobe, rst_n, test_en, gain_high, cmp_q;
    logic gain_hi, hold_zero, hold_high, hold_low, share, cmp_clk, test_pass, test_done;

    lna_selftest dut (
        .strobe, .rst_n, .test_en, .gain_high, .cmp_q,
        .gain_hi, .hold_zero, .hold_high, .hold_low, .share, .cmp_clk, .test_pass, .test_done
    );

    // CHECKS
    int checks = 0;
    int unknown_outputs = 0;

    task automatic check_known(string scenario);
        logic [7:0] outputs;
        outputs = {gain_hi, hold_zero, hold_high, hold_low, share, cmp_clk, test_pass, test_done};
        for (int i = 0; i < 8; i++) begin
            checks++;
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknown_outputs++;
                $display("UNKNOWN %0t %s output bit %0d (gain_hi is 7, test_done is 0) = %b",
                         $time, scenario, i, outputs[i]);
            end
        end
    endtask

    // Power up with every input X, drive the listed pins, and check after each strobe edge.
    task automatic power_up(string scenario, logic rst_level, logic enable_level, logic gain_level,
                            logic strobe_level);
        strobe = 1'bx;
        rst_n = 1'bx;
        test_en = 1'bx;
        gain_high = 1'bx;
        cmp_q = 1'bx;
        force dut.phase = 7'bx;
        force dut.cmp_clk = 1'bx;
        force dut.test_pass = 1'bx;
        #5;
        release dut.phase;
        release dut.cmp_clk;
        release dut.test_pass;
        #5;
        rst_n = rst_level;
        test_en = enable_level;
        gain_high = gain_level;
        strobe = strobe_level;
        #5 check_known(scenario);
        repeat (3) begin
            #10 strobe = 1'b1;
            #5 check_known(scenario);
            #10 strobe = 1'b0;
            #5 check_known(scenario);
        end
        cmp_q = 1'b1;
        #5 check_known(scenario);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        power_up("rst_n low", 1'b0, 1'b1, 1'b0, 1'b0);
        power_up("rst_n low, strobe high", 1'b0, 1'b1, 1'b1, 1'b1);
        power_up("rst_n low, test_en unknown", 1'b0, 1'bx, 1'b1, 1'b0);
        power_up("test_en low", 1'b1, 1'b0, 1'b0, 1'b0);
        power_up("test_en low, strobe high", 1'b1, 1'b0, 1'b1, 1'b1);
        power_up("test_en low, rst_n unknown", 1'bx, 1'b0, 1'b0, 1'b0);
        power_up("both low", 1'b0, 1'b0, 1'b1, 1'b0);
        $display("reset_checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
