// Rolling-shutter row sequencer

`timescale 1ns / 1ps

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        fast,
    input  logic [3:0]  first_row,
    input  logic [3:0]  last_row,
    output logic [15:0] rst,
    output logic [15:0] rd,
    output logic [15:0] sel,
    output logic        shs,
    output logic        shr,
    output logic        cb,
    output logic        colsel_n,
    output logic        fast_row,
    output logic        sink_fast,
    output logic        a1_strobe,
    output logic        a2_strobe
);

    typedef enum logic [2:0] {
        SAMPLE_SIGNAL,
        GAP_BEFORE_RESET,
        PIXEL_RESET,
        GAP_AFTER_RESET,
        SAMPLE_RESET,
        GAP_AFTER_SAMPLE,
        COLUMN_READ
    } phase_t;

    // Phase lengths in steps
    localparam logic [3:0] SAMPLE_STEPS = 4'd11;
    localparam logic [3:0] GAP_STEPS    = 4'd1;
    localparam logic [3:0] RESET_STEPS  = 4'd4;
    localparam logic [3:0] READ_STEPS   = 4'd10;
    localparam logic [3:0] FLUSH_STEPS  = 4'd2;

    // Read steps.
    // The falling edge of each strobe is the next stage's sampling instant,
    // so the clock after it is left quiet: no switch moves there.
    localparam logic [3:0] A1_STEP      = 4'd3;
    localparam logic [3:0] CROWBAR_STEP = 4'd5;
    localparam logic [3:0] A2_STEP      = 4'd7;
    localparam logic [3:0] LAST_STEP    = READ_STEPS - 4'd1;

    // Divider count before the enabled clock in low-power mode
    localparam logic [2:0] DIVIDER_LAST = 3'd7;

    phase_t     phase, phase_next;
    logic [3:0] step, step_next;
    logic [3:0] row, row_next;
    logic [2:0] divider, divider_next;
    logic       last_clock;
    logic       fast_meta, fast_sync;
    logic [3:0] first_meta, first_sync, last_meta, last_sync;
    logic [3:0] first_held, last_held;
    logic       window_steady;
    logic [3:0] window_first, window_last;
    logic       running;
    logic       in_window;
    logic       fast_row_next;
    logic       step_enable;
    logic       phase_done;
    logic       enter_last_clock;
    logic       selecting;
    logic [15:0] row_one_hot;

    function automatic logic [3:0] phase_steps(phase_t p);
        case (p)
            SAMPLE_SIGNAL, SAMPLE_RESET: phase_steps = SAMPLE_STEPS;
            PIXEL_RESET:                 phase_steps = RESET_STEPS;
            default:                     phase_steps = GAP_STEPS;
        endcase
    endfunction

    // Synchronise the mode pin and the row window
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fast_meta  <= 1'b0;
            fast_sync  <= 1'b0;
            first_meta <= 4'd0;
            first_sync <= 4'd0;
            last_meta  <= 4'd15;
            last_sync  <= 4'd15;
            first_held <= 4'd0;
            last_held  <= 4'd15;
        end else begin
            fast_meta  <= fast;
            fast_sync  <= fast_meta;
            first_meta <= first_row;
            first_sync <= first_meta;
            last_meta  <= last_row;
            last_sync  <= last_meta;
            first_held <= first_sync;
            last_held  <= last_sync;
        end
    end

    // Take a window only when it is the same on two clocks running.
    // Each bit passes its own synchroniser, so a window that changes at a
    // clock edge can show a mix of old and new bits for one clock.
    assign window_steady = first_sync == first_held && last_sync == last_held;

    // Enable one step per clock in fast mode and one per eight clocks otherwise.
    // The pixel reset and the column read run at the full clock in both modes,
    // so the reset level does not depend on the mode and the bus loads conduct
    // for the same short read.
    assign step_enable = fast_row || phase == PIXEL_RESET || phase == COLUMN_READ ||
        divider == DIVIDER_LAST;
    assign phase_done  = step == phase_steps(phase) - 4'd1;

    // Mark the last clock of the row, where the new mode and window are taken
    // while every sel is low. After reset the sequencer waits in the last read
    // step until the synchronisers hold the pins.
    assign enter_last_clock = phase == COLUMN_READ && !last_clock &&
        (step == LAST_STEP - 4'd1 || (step == LAST_STEP && divider == DIVIDER_LAST - 3'd1));

    // Take the mode at the last clock of the row
    assign fast_row_next = enter_last_clock ? fast_sync : fast_row;

    // Check the row against the window, which may wrap past row 15
    assign in_window = window_first <= window_last ?
        row >= window_first && row <= window_last :
        row >= window_first || row <= window_last;

    // Step through the row
    always_comb begin
        phase_next = phase;
        step_next  = step;
        row_next   = row;

        if (last_clock) begin
            phase_next = SAMPLE_SIGNAL;
            step_next  = 4'd0;
            row_next   = (!running || row == window_last || !in_window) ? window_first : row + 4'd1;
        end else if (step_enable) begin
            if (phase == COLUMN_READ) begin
                if (step != LAST_STEP)
                    step_next = step + 4'd1;
            end else if (phase_done) begin
                phase_next = phase_t'(phase + 3'd1);
                step_next  = 4'd0;
            end else begin
                step_next = step + 4'd1;
            end
        end
    end

    // Restart the divider at every row and after the pixel reset
    assign divider_next = (fast_row || last_clock || phase == PIXEL_RESET) ? 3'd0 : divider + 3'd1;

    // Decode the next state
    assign selecting   = phase_next != COLUMN_READ;
    assign row_one_hot = 16'd1 << row_next;

    // Register state and outputs.
    // Reset parks the sequencer in the last read step in low-power mode, so
    // the scan starts at the first row of the window eight clocks after
    // release with the synchronised mode and window already taken.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= COLUMN_READ;
            step       <= LAST_STEP;
            row        <= 4'd15;
            divider    <= 3'd0;
            last_clock <= 1'b0;
            running    <= 1'b0;
            window_first <= 4'd0;
            window_last  <= 4'd15;
            fast_row   <= 1'b0;
            sink_fast  <= 1'b0;
            sel        <= 16'h0000;
            rst        <= 16'h0000;
            rd         <= 16'hffff;
            shs        <= 1'b0;
            shr        <= 1'b0;
            cb         <= 1'b0;
            colsel_n   <= 1'b1;
            a1_strobe  <= 1'b0;
            a2_strobe  <= 1'b0;
        end else begin
            phase      <= phase_next;
            step       <= step_next;
            row        <= row_next;
            divider    <= divider_next;
            last_clock <= enter_last_clock;
            fast_row   <= fast_row_next;

            if (last_clock)
                running <= 1'b1;

            if (enter_last_clock && window_steady) begin
                window_first <= first_sync;
                window_last  <= last_sync;
            end

            // Run the sink's fast leg from the second clock of the gap before
            // the reset to one clock past it, so the reset releases at the same
            // column current in both modes. The leg starts a clock after the
            // shs edge, and the shared vbn line recovers from the 128 legs
            // switching on before the flush.
            sink_fast <= fast_row_next || phase_next == PIXEL_RESET ||
                (phase == GAP_BEFORE_RESET && phase_next == GAP_BEFORE_RESET) ||
                (phase == PIXEL_RESET && phase_next == GAP_AFTER_RESET);

            sel       <= selecting ? row_one_hot : 16'h0000;
            rst       <= phase_next == PIXEL_RESET ? row_one_hot : 16'h0000;
            rd        <= (phase_next == PIXEL_RESET && step_next < FLUSH_STEPS) ? ~row_one_hot : 16'hffff;
            shs       <= phase_next == SAMPLE_SIGNAL;
            shr       <= phase_next == SAMPLE_RESET;
            colsel_n  <= !(phase_next == COLUMN_READ && step_next < LAST_STEP);
            a1_strobe <= phase_next == COLUMN_READ && step_next == A1_STEP;
            cb        <= phase_next == COLUMN_READ && step_next == CROWBAR_STEP;
            a2_strobe <= phase_next == COLUMN_READ && step_next == A2_STEP;
        end
    end

endmodule
