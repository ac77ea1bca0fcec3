// Self-checking testbench of the self-test sequencer around a behavioural model of the detector path.
`timescale 1ns/1ps

module lna_selftest_tb;

    // MODEL PARAMETERS AT TT
    // Typed from the whole CI run of the macro with the core, bias and switch extracted.
    localparam real HOLD_V0      = 0.2820859;  // V, detector bench, hold_v0
    localparam real HOLD_VH      = 0.3023262;  // V, detector bench, hold_vh
    localparam real HOLD_VL      = 0.2863883;  // V, detector bench, hold_vl
    localparam real S21_HIGH_DB  = 16.7155;    // sparam bench, s21_high_db
    localparam real GAIN_STEP_DB = 7.0894;     // sparam bench, gain_step_db
    localparam real SKEW         = 1.5205e-3;  // V, comparator bench, skew_mv
    localparam real DETECTOR_LAG = 6.0;        // ns, 5 kohm and 1.2 pF at the hold node

    localparam real CHECK_DELAY = 1.0;
    localparam real TONE_DELAY  = 2.0;

    // PHASES
    localparam int IDLE    = 0;
    localparam int ZERO    = 1;
    localparam int HIGH    = 2;
    localparam int LOW     = 3;
    localparam int COMPARE = 4;
    localparam int DONE    = 5;

    // DUT
    logic strobe;
    logic rst_n = 1'b1;
    logic test_en = 1'b1;
    logic gain_high = 1'b1;
    logic cmp_q;
    logic gain_hi, hold_zero, hold_high, hold_low, share, cmp_clk, test_pass, test_done;

    lna_selftest dut (
        .strobe, .rst_n, .test_en, .gain_high, .cmp_q,
        .gain_hi, .hold_zero, .hold_high, .hold_low, .share, .cmp_clk, .test_pass, .test_done
    );

    // PART UNDER TEST
    real    part_high_db;
    real    part_step_db;
    bit     part_alive;
    bit     part_passes;
    string  part_name;
    logic   tone_on;

    // DETECTOR
    // Square law, so the level above V0 scales with the chain's power gain.
    // The level follows the gain and tone after the hold node's time constant,
    // which also keeps a hold that closes on a gain edge from seeing the new level.
    real sensitivity;
    real detector_target;
    real detector;

    initial begin
        strobe = 1'b0;
        cmp_q = 1'b0;
        tone_on = 1'b0;
        sensitivity = (HOLD_VH - HOLD_V0) / (10.0 ** (S21_HIGH_DB / 10.0));
    end

    always @* begin
        if (tone_on && part_alive)
            detector_target = HOLD_V0 + sensitivity
                * 10.0 ** ((gain_hi ? part_high_db : part_high_db - part_step_db) / 10.0);
        else
            detector_target = HOLD_V0;
    end

    always @(detector_target)
        detector <= #(DETECTOR_LAG) detector_target;

    // HOLDS
    real v_zero, v_high, v_low;

    always_latch if (!hold_zero) v_zero = detector;
    always_latch if (!hold_high) v_high = detector;
    always_latch if (!hold_low) v_low = detector;

    // COMPARATOR
    // share averages V0 into the VH hold. The output latch is cleared while cmp_clk is low.
    real decision;

    always @(cmp_clk) begin
        if (cmp_clk) begin
            decision = (share ? (v_zero + v_high) / 2.0 : v_high) - v_low;
            cmp_q <= (decision > SKEW);
        end else begin
            cmp_q <= 1'b0;
        end
    end

    // REFERENCE
    int   step;
    logic expected_cmp_clk;
    logic expected_pass;
    logic clear;

    assign clear = rst_n & test_en;

    always @(posedge strobe or negedge clear) begin
        if (!clear) begin
            step <= IDLE;
            expected_pass <= 1'b0;
        end else begin
            if (step == COMPARE)
                expected_pass <= part_passes;
            if (step < DONE)
                step <= step + 1;
        end
    end

    always @(negedge strobe or negedge clear) begin
        if (!clear)
            expected_cmp_clk <= 1'b0;
        else
            expected_cmp_clk <= (step == COMPARE);
    end

    // CHECKS
    int checks = 0;
    int failures = 0;

    task automatic compare(string output_name, logic actual, logic expected);
        checks++;
        if (actual !== expected) begin
            failures++;
            $display("MISMATCH %t %s step %0d %s = %b, expected %b",
                     $realtime, part_name, step, output_name, actual, expected);
        end
    endtask

    task automatic check_outputs();
        logic gain_expected;
        gain_expected = (step == ZERO || step == HIGH) ? 1'b1
                      : (step == LOW || step == COMPARE) ? 1'b0 : gain_high;
        compare("gain_hi", gain_hi, gain_expected);
        compare("hold_zero", hold_zero, step inside {HIGH, LOW, COMPARE});
        compare("hold_high", hold_high, step inside {LOW, COMPARE});
        compare("hold_low", hold_low, step == COMPARE);
        compare("share", share, step == COMPARE);
        compare("cmp_clk", cmp_clk, expected_cmp_clk);
        compare("test_pass", test_pass, expected_pass);
        compare("test_done", test_done, step == DONE);
    endtask

    always @(strobe) begin
        #(CHECK_DELAY);
        check_outputs();
    end

    // TESTER
    // The tone is switched a little after the strobe edge that the table gives for it.
    real period = 40.0;

    always #(period / 2.0) strobe = ~strobe;

    always @(step)
        tone_on <= #(TONE_DELAY) (step == HIGH || step == LOW);

    task automatic strobes(int count);
        repeat (count) @(posedge strobe);
    endtask

    task automatic set_part(string name, real high_db, real step_db, bit alive, bit passes);
        part_name = name;
        part_high_db = high_db;
        part_step_db = step_db;
        part_alive = alive;
        part_passes = passes;
    endtask

    // Clear for two strobes and release a quarter period after a falling edge.
    task automatic pulse_clear(bit use_test_en);
        if (use_test_en) test_en = 1'b0; else rst_n = 1'b0;
        #(CHECK_DELAY) check_outputs();
        strobes(2);
        @(negedge strobe) #(period / 4.0);
        if (use_test_en) test_en = 1'b1; else rst_n = 1'b1;
        #(CHECK_DELAY) check_outputs();
    endtask

    task automatic run_sequence();
        strobes(7);
        #(CHECK_DELAY + 0.5);
        $display("case %s period %.0f ns decision %.3f mV test_pass %b", part_name, period, decision * 1e3, test_pass);
        if (test_pass !== part_passes || test_done !== 1'b1) begin
            failures++;
            $display("VERDICT %s test_pass = %b, expected %b, test_done = %b",
                     part_name, test_pass, part_passes, test_done);
        end
        checks++;
        if ((decision > SKEW) !== part_passes) begin
            failures++;
            $display("MODEL %s decision %.3f mV against a skew of %.3f mV disagrees with the case",
                     part_name, decision * 1e3, SKEW * 1e3);
        end
        checks++;
    endtask

    // CASES
    real detector_step_db;
    real periods[2] = '{40.0, 1000.0};

    initial begin
        $timeformat(-9, 1, " ns", 0);
        detector_step_db = 10.0 * $log10((HOLD_VH - HOLD_V0) / (HOLD_VL - HOLD_V0));
        set_part("good", S21_HIGH_DB, GAIN_STEP_DB, 1'b1, 1'b1);

        // Power-up reset
        #(1.0) rst_n = 1'b0;
        #(CHECK_DELAY) check_outputs();
        #(10.0) rst_n = 1'b1;
        #(CHECK_DELAY) check_outputs();

        // Parts at both strobe periods
        foreach (periods[i]) begin
            @(negedge strobe) period = periods[i];
            set_part("good", S21_HIGH_DB, GAIN_STEP_DB, 1'b1, 1'b1);
            pulse_clear(1'b0); run_sequence();
            set_part("good_detector_step", S21_HIGH_DB, detector_step_db, 1'b1, 1'b1);
            pulse_clear(1'b0); run_sequence();
            set_part("dead_chain", S21_HIGH_DB, GAIN_STEP_DB, 1'b0, 1'b0);
            pulse_clear(1'b0); run_sequence();
            set_part("step_3db", S21_HIGH_DB, 3.0, 1'b1, 1'b0);
            pulse_clear(1'b1); run_sequence();
            set_part("equal_levels", S21_HIGH_DB, 0.0, 1'b1, 1'b0);
            pulse_clear(1'b1); run_sequence();
        end
        @(negedge strobe) period = 40.0;

        // rst_n and test_en dropped in every phase, once with strobe high and once low
        for (int phase = IDLE; phase <= DONE; phase++) begin
            for (int source = 0; source < 2; source++) begin
                for (int level = 0; level < 2; level++) begin
                    set_part($sformatf("%s_drop_phase_%0d_strobe_%s", source != 0 ? "test_en" : "rst_n",
                                       phase, level != 0 ? "high" : "low"),
                             S21_HIGH_DB, GAIN_STEP_DB, 1'b1, 1'b1);
                    pulse_clear(1'b0);
                    strobes(phase);
                    if (level == 0) @(negedge strobe);
                    #(period / 4.0);
                    pulse_clear(source[0]);
                    run_sequence();
                end
            end
        end

        // Strobes with test_en low leave the sequencer idle
        set_part("test_en_low", S21_HIGH_DB, GAIN_STEP_DB, 1'b1, 1'b1);
        test_en = 1'b0;
        strobes(6);
        @(negedge strobe) #(period / 4.0) test_en = 1'b1;
        #(CHECK_DELAY) check_outputs();

        // gain_high toggled in every phase and after the sequence
        set_part("gain_high_toggled", S21_HIGH_DB, GAIN_STEP_DB, 1'b1, 1'b1);
        pulse_clear(1'b0);
        gain_high = ~gain_high;
        #(CHECK_DELAY) check_outputs();
        repeat (7) begin
            @(posedge strobe) #(period / 4.0) gain_high = ~gain_high;
            #(CHECK_DELAY) check_outputs();
            @(negedge strobe) #(period / 4.0) gain_high = ~gain_high;
            #(CHECK_DELAY) check_outputs();
        end
        @(posedge strobe) #(period / 4.0) gain_high = ~gain_high;
        #(CHECK_DELAY) check_outputs();
        if (test_pass !== 1'b1 || test_done !== 1'b1) begin
            failures++;
            $display("VERDICT gain_high_toggled test_pass = %b, test_done = %b", test_pass, test_done);
        end
        checks++;

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
