// Sequencer wrapper for ngspice co-simulation

`timescale 1ns / 1ps

// The outputs are split in two vectors because ngspice's Icarus shim moves
// at most 32 bits through one port, and a wider port stalls the run.
module sequencer_cosim (
    input  logic [11:0] bench_in,
    output logic [31:0] reset_out,
    output logic [23:0] control_out
);

    logic        clk, rst_n, fast, hold;
    logic [3:0]  first_row, last_row;
    logic        clock_enable;
    logic        gated_clk;
    logic [15:0] rst, rd, sel;
    logic        shs, shr, cb, colsel_n, fast_row, sink_fast, a1_strobe, a2_strobe;

    // Unpack the inputs.
    // Icarus gives the first node of a d_cosim list the most significant bit
    // of the first port, so every vector runs in the order of the driver's
    // node lists.
    assign {clk, rst_n, fast, hold, first_row, last_row} = bench_in;

    // Gate the clock with a latch that is open while the clock is low
    always_latch begin
        if (!clk)
            clock_enable = !hold;
    end

    assign gated_clk = clk && clock_enable;

    sequencer core (
        .clk       (gated_clk),
        .rst_n     (rst_n),
        .fast      (fast),
        .first_row (first_row),
        .last_row  (last_row),
        .rst       (rst),
        .rd        (rd),
        .sel       (sel),
        .shs       (shs),
        .shr       (shr),
        .cb        (cb),
        .colsel_n  (colsel_n),
        .fast_row  (fast_row),
        .sink_fast (sink_fast),
        .a1_strobe (a1_strobe),
        .a2_strobe (a2_strobe)
    );

    // Pack the outputs with row 0 first in each group
    always_comb begin
        for (int i = 0; i < 16; i++) begin
            reset_out[31 - i]   = rst[i];
            reset_out[15 - i]   = rd[i];
            control_out[23 - i] = sel[i];
        end
        control_out[7] = shs;
        control_out[6] = shr;
        control_out[5] = cb;
        control_out[4] = colsel_n;
        control_out[3] = fast_row;
        control_out[2] = sink_fast;
        control_out[1] = a1_strobe;
        control_out[0] = a2_strobe;
    end

endmodule
