// Self-test sequencer that steps the LNA gain and detector holds on each tester strobe.
`timescale 1ns/1ps

module lna_selftest (
    input  logic strobe,
    input  logic rst_n,
    input  logic test_en,
    input  logic gain_high,
    input  logic cmp_q,
    output logic gain_hi,
    output logic hold_zero,
    output logic hold_high,
    output logic hold_low,
    output logic share,
    output logic cmp_clk,
    output logic test_pass,
    output logic test_done
);

    // PHASE CODES
    // Bit order: force_high, force_low, hold_zero, hold_high, hold_low, share, test_done.
    // IDLE and ZERO differ in force_high alone, so after reset or test_en is
    // released only that flop can take the next strobe edge. It is the release
    // synchroniser, and every other flop holds D equal to Q until it has settled.
    // IDLE is all zeros and the holds are asserted high, so outputs that are
    // still low before the first event (as in the d_cosim operating point)
    // leave the holds tracking.
    localparam logic [6:0] IDLE    = 7'b0000000;
    localparam logic [6:0] ZERO    = 7'b1000000;
    localparam logic [6:0] HIGH    = 7'b1010000;
    localparam logic [6:0] LOW     = 7'b0111000;
    localparam logic [6:0] COMPARE = 7'b0111110;
    localparam logic [6:0] DONE    = 7'b0000001;

    logic       clear_n;
    logic       force_high;
    logic       force_low;
    logic [6:0] phase_next;

    // Yosys must keep these codes, because the outputs are taken straight from them.
    (* fsm_encoding = "none" *) logic [6:0] phase;

    assign clear_n = rst_n & test_en;
    assign {force_high, force_low, hold_zero, hold_high, hold_low, share, test_done} = phase;

    // SEQUENCE
    always_comb begin
        case (phase)
            IDLE:    phase_next = ZERO;
            ZERO:    phase_next = HIGH;
            HIGH:    phase_next = LOW;
            LOW:     phase_next = COMPARE;
            COMPARE: phase_next = DONE;
            DONE:    phase_next = DONE;
            default: phase_next = IDLE;
        endcase
    end

    always_ff @(posedge strobe or negedge clear_n) begin
        if (!clear_n)
            phase <= IDLE;
        else
            phase <= phase_next;
    end

    // COMPARATOR CLOCK
    // Taken on the falling strobe edge, half a period after share rises, so
    // the shared charge has settled before the comparator fires.
    always_ff @(negedge strobe or negedge clear_n) begin
        if (!clear_n)
            cmp_clk <= 1'b0;
        else
            cmp_clk <= share;
    end

    // RESULT
    // cmp_q is read while cmp_clk is still high and the comparator holds its decision.
    always_ff @(posedge strobe or negedge clear_n) begin
        if (!clear_n)
            test_pass <= 1'b0;
        else if (phase == COMPARE)
            test_pass <= cmp_q;
    end

    // GAIN
    // Each term appears once, so gain_hi cannot glitch when the phase flops change.
    assign gain_hi = (gain_high | force_high) & ~force_low;

endmodule
