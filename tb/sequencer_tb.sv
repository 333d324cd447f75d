// Sequencer self-checking testbench

`timescale 1ns / 1ps

module sequencer_tb;

    // Clock, seed and bounds
    localparam real CLOCK_PERIOD   = 50.0;
    localparam int  SEED           = 1871;
    localparam int  RANDOM_CHANGES = 400;
    localparam int  LONGEST_WAIT   = 300;
    localparam int  REPORT_LIMIT   = 25;

    // Phase table in clocks
    localparam int SAMPLE_CLOCKS_FAST      = 11;
    localparam int SAMPLE_CLOCKS_LOW_POWER = 88;
    localparam int GAP_CLOCKS_FAST         = 1;
    localparam int GAP_CLOCKS_LOW_POWER    = 8;
    localparam int RESET_CLOCKS            = 4;
    localparam int FLUSH_CLOCKS            = 2;
    localparam int READ_CLOCKS             = 10;

    // Column read clocks, counted from one
    localparam int A1_CLOCK          = 4;
    localparam int CROWBAR_CLOCK     = 6;
    localparam int A2_CLOCK          = 8;
    localparam int COLSEL_LAST_CLOCK = 9;

    // Wait from reset release to the first row.
    // The sequencer idles for seven clocks while its synchronisers fill, takes
    // the mode and window at the seventh as at the last clock of a row, and
    // starts the first row at the eighth.
    localparam int START_CLOCKS = 8;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        fast = 1'b0;
    logic [3:0]  first_row = 4'd0;
    logic [3:0]  last_row = 4'd15;
    logic [15:0] rst, rd, sel;
    logic        shs, shr, cb, colsel_n, fast_row, sink_fast, a1_strobe, a2_strobe;

    sequencer dut (.*);

    always #(CLOCK_PERIOD / 2) clk = !clk;

    // Reference model state
    logic       model_started;
    int         idle_clocks;
    int         model_row;
    int         position;
    logic       row_is_fast;
    logic       mode;
    logic [3:0] window_first, window_last;
    logic       fast_meta, fast_sync;
    logic [3:0] first_meta, first_sync, last_meta, last_sync;
    logic [3:0] first_held, last_held;

    // Expected outputs
    logic [15:0] expect_rst, expect_rd, expect_sel;
    logic        expect_shs, expect_shr, expect_cb, expect_colsel_n;
    logic        expect_fast_row, expect_sink_fast, expect_a1_strobe, expect_a2_strobe;

    // Tallies
    int mismatches = 0;
    int rule_failures = 0;
    int coverage_misses = 0;
    int reports = 0;
    int rows_fast = 0;
    int rows_low_power = 0;
    int rows_wrapped = 0;
    int rows_outside_window = 0;
    int mode_changes_to_fast = 0;
    int mode_changes_to_low_power = 0;
    int pin_moves_in_row = 0;
    int strobe_edges = 0;
    int resets_while_running = 0;
    int clocks_checked = 0;

    function automatic int sample_clocks(logic is_fast);
        return is_fast ? SAMPLE_CLOCKS_FAST : SAMPLE_CLOCKS_LOW_POWER;
    endfunction

    function automatic int gap_clocks(logic is_fast);
        return is_fast ? GAP_CLOCKS_FAST : GAP_CLOCKS_LOW_POWER;
    endfunction

    function automatic int row_clocks(logic is_fast);
        return 2 * sample_clocks(is_fast) + 3 * gap_clocks(is_fast) + RESET_CLOCKS + READ_CLOCKS;
    endfunction

    function automatic logic inside_window(int row, logic [3:0] first, logic [3:0] last);
        if (first <= last)
            return row >= first && row <= last;
        return row >= first || row <= last;
    endfunction

    // Pick the row after one that was just read
    function automatic int following_row(int row, logic [3:0] first, logic [3:0] last);
        if (!inside_window(row, first, last) || row == last)
            return first;
        return (row + 1) % 16;
    endfunction

    function automatic void report(string text);
        if (reports < REPORT_LIMIT)
            $display("  %0.1f ns: %s", $realtime, text);
        else if (reports == REPORT_LIMIT)
            $display("  further reports suppressed");
        reports++;
    endfunction

    // Clear the model
    task automatic model_reset();
        model_started = 1'b0;
        idle_clocks   = 0;
        model_row     = 0;
        position      = 0;
        row_is_fast   = 1'b0;
        mode          = 1'b0;
        window_first  = 4'd0;
        window_last   = 4'd15;
        fast_meta     = 1'b0;
        fast_sync     = 1'b0;
        first_meta    = 4'd0;
        first_sync    = 4'd0;
        last_meta     = 4'd15;
        last_sync     = 4'd15;
        first_held    = 4'd0;
        last_held     = 4'd15;
    endtask

    // Advance the model by one clock
    task automatic model_clock();
        logic       taken_fast;
        logic [3:0] taken_first, taken_last;
        logic       take;
        logic       steady;

        // Shift the synchronisers, and see whether the window held over two clocks
        taken_fast  = fast_sync;
        taken_first = first_sync;
        taken_last  = last_sync;
        steady      = first_sync == first_held && last_sync == last_held;
        first_held  = first_sync;
        last_held   = last_sync;
        fast_sync   = fast_meta;
        first_sync  = first_meta;
        last_sync   = last_meta;
        fast_meta   = fast;
        first_meta  = first_row;
        last_meta   = last_row;

        // Step through the idle start or the row
        take = 1'b0;
        if (!model_started) begin
            idle_clocks++;
            if (idle_clocks == START_CLOCKS - 1) begin
                take = 1'b1;
            end else if (idle_clocks == START_CLOCKS) begin
                model_started = 1'b1;
                model_row     = window_first;
                position      = 0;
                row_is_fast   = mode;
            end
        end else begin
            position++;
            if (position == row_clocks(row_is_fast)) begin
                model_row   = following_row(model_row, window_first, window_last);
                position    = 0;
                row_is_fast = mode;
            end else if (position == row_clocks(row_is_fast) - 1) begin
                take = 1'b1;
            end
        end

        // Take the mode and window at the last clock of a row
        if (take) begin
            mode = taken_fast;
            if (steady) begin
                window_first = taken_first;
                window_last  = taken_last;
            end
        end
    endtask

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            model_reset();
        else
            model_clock();
    end

    // Derive the expected outputs from the model state
    task automatic model_outputs();
        int sample, gap, reset_start, reset_end, shr_start, shr_end, read_start, read_clock;

        expect_rst       = 16'h0000;
        expect_rd        = 16'hffff;
        expect_sel       = 16'h0000;
        expect_shs       = 1'b0;
        expect_shr       = 1'b0;
        expect_cb        = 1'b0;
        expect_colsel_n  = 1'b1;
        expect_a1_strobe = 1'b0;
        expect_a2_strobe = 1'b0;
        expect_fast_row  = mode;
        expect_sink_fast = mode;
        if (!rst_n || !model_started)
            return;

        // Place the phases of this row
        sample      = sample_clocks(row_is_fast);
        gap         = gap_clocks(row_is_fast);
        reset_start = sample + gap;
        reset_end   = reset_start + RESET_CLOCKS;
        shr_start   = reset_end + gap;
        shr_end     = shr_start + sample;
        read_start  = shr_end + gap;

        // Select the row and sample twice
        expect_sel[model_row] = position < read_start;
        expect_shs = position < sample;
        expect_shr = position >= shr_start && position < shr_end;

        // Reset the row, flushing with rd low first
        if (position >= reset_start && position < reset_end) begin
            expect_rst[model_row] = 1'b1;
            expect_rd[model_row]  = position - reset_start >= FLUSH_CLOCKS;
        end

        // Run the sink's fast leg around the reset
        if (position > sample && position <= reset_end)
            expect_sink_fast = 1'b1;

        // Read the column at the full clock
        if (position >= read_start) begin
            read_clock       = position - read_start + 1;
            expect_colsel_n  = read_clock > COLSEL_LAST_CLOCK;
            expect_a1_strobe = read_clock == A1_CLOCK;
            expect_cb        = read_clock == CROWBAR_CLOCK;
            expect_a2_strobe = read_clock == A2_CLOCK;
        end
    endtask

    // Compare one output with the model
    task automatic compare(string name, logic [15:0] seen, logic [15:0] expected);
        if (seen !== expected) begin
            mismatches++;
            report($sformatf("%s is %h, model gives %h (row %0d, clock %0d of the row)",
                name, seen, expected, model_row, position + 1));
        end
    endtask

    function automatic void rule_failed(string text);
        rule_failures++;
        report(text);
    endfunction

    // Previous clock's outputs for the rule checks
    logic        checked_before = 1'b0;
    logic [15:0] rst_before, rd_before, sel_before;
    logic        shs_before, shr_before, cb_before, colsel_n_before, fast_row_before, sink_fast_before;
    logic        a1_before, a2_before;
    int          reset_age [16];

    // Check every output in the middle of every clock
    always @(negedge clk) begin
        model_outputs();
        clocks_checked++;
        compare("rst", rst, expect_rst);
        compare("rd", rd, expect_rd);
        compare("sel", sel, expect_sel);
        compare("shs", shs, expect_shs);
        compare("shr", shr, expect_shr);
        compare("cb", cb, expect_cb);
        compare("colsel_n", colsel_n, expect_colsel_n);
        compare("fast_row", fast_row, expect_fast_row);
        compare("sink_fast", sink_fast, expect_sink_fast);
        compare("a1_strobe", a1_strobe, expect_a1_strobe);
        compare("a2_strobe", a2_strobe, expect_a2_strobe);

        if (rst_n && checked_before) begin

            // Check that fast_row stays still while a row is selected
            if (fast_row !== fast_row_before && (sel !== 16'h0000 || sel_before !== 16'h0000))
                rule_failed("fast_row moved while a row was selected");

            // Check that no switch moves at a strobe's falling edge
            if ((a1_before && !a1_strobe) || (a2_before && !a2_strobe)) begin
                strobe_edges++;
                if (rst !== rst_before || rd !== rd_before || sel !== sel_before || shs !== shs_before ||
                        shr !== shr_before || cb !== cb_before || colsel_n !== colsel_n_before ||
                        sink_fast !== sink_fast_before)
                    rule_failed("a switch moved at the falling edge of a strobe");
            end

            // Check the flush at the start of every reset pulse
            for (int r = 0; r < 16; r++) begin
                if (rst[r]) begin
                    reset_age[r] = rst_before[r] ? reset_age[r] + 1 : 0;
                    if (rd[r] !== (reset_age[r] >= FLUSH_CLOCKS))
                        rule_failed($sformatf("rd[%0d] is %b at clock %0d of its reset", r, rd[r], reset_age[r] + 1));
                end else begin
                    if (rst_before[r] && reset_age[r] != RESET_CLOCKS - 1)
                        rule_failed($sformatf("rst[%0d] lasted %0d clocks", r, reset_age[r] + 1));
                    if (rd[r] !== 1'b1)
                        rule_failed($sformatf("rd[%0d] is low outside a reset", r));
                end
            end

            // Check that the phases never overlap
            if ($countones(sel) > 1)
                rule_failed("more than one row selected");
            if (rst !== 16'h0000 && (shs || shr))
                rule_failed("a reset overlaps a sample");
            if (cb && (shs || shr))
                rule_failed("the crowbar overlaps a sample");
            if (!colsel_n && (shs || shr || sel !== 16'h0000))
                rule_failed("the column read overlaps a row");

            // Count what the run covered
            if (fast_row && !fast_row_before)
                mode_changes_to_fast++;
            if (!fast_row && fast_row_before)
                mode_changes_to_low_power++;
            if (sel !== 16'h0000 && sel_before === 16'h0000) begin
                if (fast_row)
                    rows_fast++;
                else
                    rows_low_power++;
                if (window_first > window_last)
                    rows_wrapped++;
            end
        end else begin
            for (int r = 0; r < 16; r++)
                reset_age[r] = 0;
        end

        checked_before   = rst_n;
        rst_before       = rst;
        rd_before        = rd;
        sel_before       = sel;
        shs_before       = shs;
        shr_before       = shr;
        cb_before        = cb;
        colsel_n_before  = colsel_n;
        fast_row_before  = fast_row;
        sink_fast_before = sink_fast;
        a1_before        = a1_strobe;
        a2_before        = a2_strobe;
    end

    // Change pins a quarter clock after the falling edge, away from both edges
    task automatic to_change_slot();
        @(negedge clk);
        #(CLOCK_PERIOD / 4);
    endtask

    task automatic wait_clocks(int count);
        repeat (count) @(negedge clk);
        #(CLOCK_PERIOD / 4);
    endtask

    typedef enum {SIGNAL_SAMPLE, PIXEL_RESET, COLUMN_READ, ROW_SELECT} phase_t;

    // Wait for a phase, failing if it never comes
    task automatic wait_for(phase_t phase, int limit);
        for (int i = 0; i < limit; i++) begin
            to_change_slot();
            if ((phase == SIGNAL_SAMPLE && shs) || (phase == PIXEL_RESET && rst !== 16'h0000) ||
                    (phase == COLUMN_READ && !colsel_n) || (phase == ROW_SELECT && sel !== 16'h0000))
                return;
        end
        rule_failed($sformatf("no %s phase within %0d clocks", phase.name(), limit));
    endtask

    task automatic set_mode(logic value);
        if (sel !== 16'h0000 && value !== fast)
            pin_moves_in_row++;
        fast = value;
    endtask

    task automatic set_window(int first, int last);
        first_row = first[3:0];
        last_row  = last[3:0];
    endtask

    task automatic run_rows(int count, logic is_fast);
        wait_clocks(count * row_clocks(is_fast));
    endtask

    task automatic pulse_reset(int clocks);
        rst_n = 1'b0;
        wait_clocks(clocks);
        rst_n = 1'b1;
    endtask

    // Drive the cases in turn
    initial begin
        int seed;
        int choice;

        seed = SEED;
        void'($urandom(seed));
        model_reset();

        $display("sequencer bench: power-up in low-power mode over the whole window");
        pulse_reset(4);
        run_rows(17, 1'b0);

        $display("sequencer bench: fast mode requested while shs samples");
        wait_for(SIGNAL_SAMPLE, 300);
        wait_clocks(5);
        set_mode(1'b1);
        run_rows(1, 1'b0);
        run_rows(18, 1'b1);

        $display("sequencer bench: windows 3 to 5, 14 to 1 and 9 alone, each set inside a row");
        wait_for(SIGNAL_SAMPLE, 100);
        set_window(3, 5);
        run_rows(8, 1'b1);
        wait_for(PIXEL_RESET, 100);
        set_window(14, 1);
        run_rows(10, 1'b1);
        wait_for(SIGNAL_SAMPLE, 100);
        set_window(9, 9);
        run_rows(4, 1'b1);

        $display("sequencer bench: window 2 to 6 set while row 9, outside it, is read");
        wait_for(ROW_SELECT, 100);
        if (sel[9] !== 1'b1)
            rule_failed("row 9 was not selected in the window of row 9 alone");
        else
            rows_outside_window++;
        set_window(2, 6);
        run_rows(7, 1'b1);

        $display("sequencer bench: low-power mode requested during the pixel reset, wrapped window 13 to 2");
        wait_for(PIXEL_RESET, 100);
        set_mode(1'b0);
        set_window(13, 2);
        run_rows(1, 1'b1);
        run_rows(6, 1'b0);

        $display("sequencer bench: mode pin moved one to six clocks before a row ends");
        for (int lead = 1; lead <= 6; lead++) begin
            wait_for(ROW_SELECT, 300);
            wait_for(COLUMN_READ, 300);
            wait_clocks(READ_CLOCKS - 1 - lead);
            set_mode(!fast);
            run_rows(2, 1'b0);
        end

        $display("sequencer bench: reset while a row is flushed in low-power mode");
        set_mode(1'b0);
        set_window(0, 15);
        run_rows(2, 1'b0);
        wait_for(PIXEL_RESET, 300);
        resets_while_running++;
        pulse_reset(3);
        run_rows(2, 1'b0);

        $display("sequencer bench: %0d random changes of mode, window and reset, seed %0d", RANDOM_CHANGES, SEED);
        for (int change = 0; change < RANDOM_CHANGES; change++) begin
            wait_clocks($urandom_range(LONGEST_WAIT, 1));
            choice = $urandom_range(99, 0);
            if (choice < 45) begin
                set_mode(!fast);
            end else if (choice < 97) begin
                set_window($urandom_range(15, 0), $urandom_range(15, 0));
            end else begin
                resets_while_running++;
                pulse_reset($urandom_range(3, 1));
            end
        end

        $display("sequencer bench: settle in fast mode");
        set_mode(1'b1);
        set_window(0, 15);
        run_rows(3, 1'b0);

        // Fail a run that missed a case
        if (rows_fast == 0 || rows_low_power == 0) begin
            coverage_misses++;
            $display("  coverage: rows read in fast mode %0d, in low-power mode %0d", rows_fast, rows_low_power);
        end
        if (mode_changes_to_fast == 0 || mode_changes_to_low_power == 0 || pin_moves_in_row == 0) begin
            coverage_misses++;
            $display("  coverage: no mode change in one direction, or none requested inside a row");
        end
        if (rows_wrapped == 0 || rows_outside_window == 0 || resets_while_running == 0 || strobe_edges == 0) begin
            coverage_misses++;
            $display("  coverage: a wrapped window, a row outside the window, a reset while running or a strobe edge is missing");
        end

        $display("sequencer bench: %0d clocks, %0d fast rows, %0d low-power rows, %0d wrapped-window rows",
            clocks_checked, rows_fast, rows_low_power, rows_wrapped);
        $display("sequencer bench: %0d mode changes to fast, %0d to low power, %0d requested inside a row",
            mode_changes_to_fast, mode_changes_to_low_power, pin_moves_in_row);
        $display("sequencer bench: %0d strobe edges, %0d resets while running", strobe_edges, resets_while_running);
        $display("sequencer bench: %0d mismatches with the model, %0d rule failures, %0d coverage misses",
            mismatches, rule_failures, coverage_misses);
        $display("result: failures %0d", mismatches + rule_failures + coverage_misses);
        $finish;
    end

endmodule
