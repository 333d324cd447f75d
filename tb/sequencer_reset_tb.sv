// Sequencer reset test

`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam real CLOCK_PERIOD = 50.0;
    localparam int  HELD_CLOCKS  = 5;
    localparam int  RUN_CLOCKS   = 1200;
    localparam int  REPORT_LIMIT = 25;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        fast = 1'b0;
    logic [3:0]  first_row = 4'd0;
    logic [3:0]  last_row = 4'd15;
    logic [15:0] rst, rd, sel;
    logic        shs, shr, cb, colsel_n, fast_row, sink_fast, a1_strobe, a2_strobe;

    int failures = 0;
    int reports = 0;
    int checks = 0;

    sequencer dut (.*);

    // Hold the clock still until the first reset has been checked
    initial begin
        #(CLOCK_PERIOD);
        forever #(CLOCK_PERIOD / 2) clk = !clk;
    end

    function automatic void fail(string text);
        failures++;
        if (reports < REPORT_LIMIT)
            $display("  %0.1f ns: %s", $realtime, text);
        else if (reports == REPORT_LIMIT)
            $display("  further reports suppressed");
        reports++;
    endfunction

    // Flag any bit that is neither 0 nor 1.
    // The bits are packed into one variable first, because Icarus 13 can
    // misjudge $isunknown on a concatenation.
    function automatic logic any_unknown(logic [55:0] bits);
        logic [55:0] packed_bits;
        packed_bits = bits;
        return $isunknown(packed_bits) ? 1'b1 : 1'b0;
    endfunction

    // Fail any output that is neither 0 nor 1
    task automatic check_known(string when);
        logic [55:0] outputs;
        checks++;
        outputs = {rst, rd, sel, shs, shr, cb, colsel_n, fast_row, sink_fast, a1_strobe, a2_strobe};
        if (any_unknown(outputs))
            fail($sformatf("unknown output %s: rst %b rd %b sel %b shs %b shr %b cb %b colsel_n %b fast_row %b sink_fast %b a1 %b a2 %b",
                when, rst, rd, sel, shs, shr, cb, colsel_n, fast_row, sink_fast, a1_strobe, a2_strobe));
    endtask

    // Fail unless every row is deselected, every rd high and every switch open
    task automatic check_idle(string when);
        check_known(when);
        if (rst !== 16'h0000 || rd !== 16'hffff || sel !== 16'h0000 || shs !== 1'b0 || shr !== 1'b0 ||
                cb !== 1'b0 || colsel_n !== 1'b1 || a1_strobe !== 1'b0 || a2_strobe !== 1'b0 ||
                fast_row !== 1'b0 || sink_fast !== 1'b0)
            fail($sformatf("outputs not at their reset values %s", when));
    endtask

    // Assert the reset away from the clock edges and check it at once
    task automatic assert_reset(string when);
        rst_n = 1'b0;
        #1;
        check_idle($sformatf("1 ns after reset asserted %s", when));
        for (int i = 0; i < HELD_CLOCKS; i++) begin
            @(negedge clk);
            check_idle($sformatf("on clock %0d of reset %s", i + 1, when));
        end
        #(CLOCK_PERIOD / 4);
        rst_n = 1'b1;
    endtask

    // Check every clock of a run
    task automatic run_checked(int clocks, string what);
        for (int i = 0; i < clocks; i++) begin
            @(negedge clk);
            check_known($sformatf("on clock %0d of %s", i + 1, what));
        end
        #(CLOCK_PERIOD / 4);
    endtask

    // Wait for a row's sel, failing if it never comes
    task automatic wait_for_row(int row);
        for (int i = 0; i < RUN_CLOCKS; i++) begin
            @(negedge clk);
            check_known("while waiting for a row");
            if (sel[row] === 1'b1) begin
                #(CLOCK_PERIOD / 4);
                return;
            end
        end
        fail($sformatf("row %0d not selected within %0d clocks", row, RUN_CLOCKS));
    endtask

    initial begin
        $display("reset test: the unknown check flags x and z and passes 0 and 1");
        if (any_unknown(56'h0) || any_unknown({56{1'b1}}) || any_unknown(56'h5a_a5f0_0f12_3456) ||
                !any_unknown({55'h0, 1'bx}) || !any_unknown({1'bz, 55'h0}) || !any_unknown({28'h0, 1'bx, 27'h0}))
            fail("the unknown check does not work in this simulator");

        $display("reset test: reset at power-up with the clock stopped");
        #2;
        assert_reset("at power-up");

        $display("reset test: %0d clocks in low-power mode", RUN_CLOCKS);
        run_checked(RUN_CLOCKS, "the low-power run");

        $display("reset test: %0d clocks in fast mode with a wrapped window", RUN_CLOCKS);
        fast = 1'b1;
        first_row = 4'd14;
        last_row = 4'd2;
        run_checked(RUN_CLOCKS, "the fast run");

        $display("reset test: reset in the middle of a fast row");
        wait_for_row(0);
        run_checked(3, "the row before the second reset");
        assert_reset("inside a row");
        run_checked(RUN_CLOCKS, "the run after the second reset");

        $display("reset test: %0d checks", checks);
        $display("result: failures %0d", failures);
        $finish;
    end

endmodule
