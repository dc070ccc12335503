// Wake sequencer of stailgm: gates CLK with EN at the pin, synchronises the release of EN, releases the
// output clamp on rising CLK edge RELEASE_EDGE after EN rises, ends the fast-settle path FAST_LAG edges later,
// and raises a registered READY READY_LAG edges after the release, once the output has settled. EN low
// resets it, as a level.
// Kit cells are instantiated by name where drive, clock-gate structure or reset matters (sky130_fd_sc_hd).
`timescale 1ns / 1ps

module stailgm_wake #(
    parameter int RELEASE_EDGE = 14,  // clamp released on this rising CLK edge after EN (4..14)
    parameter int FAST_LAG = 1,       // FAST ends this many edges after the release: its slices hold NBIAS
                                      // through the mirrors' turn-on at the release (0..READY_LAG-1)
    parameter int READY_LAG = 2       // READY this many edges after the release: 40 ns to settle (1..2)
) (
    input  logic CLK,      // 50 MHz, may run while asleep
    input  logic EN,       // asynchronous, high = awake; low until VDD_LOGIC is valid
    output logic READY,
    output logic SLEEP,    // header PMOS gate, ~0.3 pF
    output logic SLEEP_B,
    output logic FAST,     // fast-settle switch gates, ~20 fF
    output logic FAST_B,
    output logic CLAMP,    // output clamp transmission gate, ~30 fF each
    output logic CLAMP_B
);

    // Sync flop 1 takes edge 1, sync flop 2 edge 2, the counter counts from edge 3, release_q is
    // registered on edge RELEASE_EDGE and ready_q on edge RELEASE_EDGE + READY_LAG (at most 16).
    localparam int LAST_COUNT = RELEASE_EDGE - 3;  // count held just before the release edge
    localparam int COUNT_BITS = $clog2(LAST_COUNT + 1);

    if (RELEASE_EDGE < 4 || RELEASE_EDGE > 14) begin : g_bad_release_edge
        $error("stailgm_wake: RELEASE_EDGE must be 4..14");
    end
    if (READY_LAG < 1 || READY_LAG > 2) begin : g_bad_ready_lag
        $error("stailgm_wake: READY_LAG must be 1..2");
    end
    if (FAST_LAG < 0 || FAST_LAG >= READY_LAG) begin : g_bad_fast_lag
        $error("stailgm_wake: FAST_LAG must be 0..READY_LAG-1, so that FAST ends before READY");
    end

    logic                  gated_clk;
    logic [1:0]            sync;
    logic [COUNT_BITS-1:0] count;
    logic                  release_q;
    logic                  ready_d1;  // release_q one edge later
    logic                  ready_q;

    // OR-type pin gate, GCLK = CLK | !EN | READY: asleep it sits high and CLK moves no internal node
    // (a dlclkp toggles its own clock inverters: 0.57 uA at ff 1.98 V 85 C, budget 80 nA). At EN's rise
    // GCLK stays high (CLK high) or falls (CLK low), never rises, so edge 1 is the first CLK rise after
    // EN; its rise at EN's fall meets flops held in reset. READY holds it high once the count is done.
    sky130_fd_sc_hd__or3b_1 clock_gate (.A(CLK), .B(ready_q), .C_N(EN), .X(gated_clk));

    // State flops are the kit's dfrtp_1, instanced by name: RESET_B = EN is a level, so EN low clears them
    // from power-up on whatever the clock does, as in silicon. An always_ff on negedge EN resets only on an
    // edge of EN and leaves them x when EN is low from time zero (seq/tb/tb_reset.sv checks this).
    logic [1:0]            sync_d;
    logic [COUNT_BITS-1:0] count_d;
    logic                  release_d;

    // 2-flop synchroniser: only sync[0] can see EN's release near a clock edge (its D differs from its
    // reset value); sync[1], the counter and the release and ready flops hold their reset value on that edge.
    assign sync_d = {sync[0], 1'b1};

    // The clock stops after the READY edge, so the counter needs no stop logic. The terminal detect only
    // looks at the 1 bits of LAST_COUNT (counting up from 0, LAST_COUNT is the first value that has them
    // all); release_q holds itself, as the count runs on for READY_LAG edges after it.
    assign count_d   = sync[1] ? count + 1'b1 : count;
    assign release_d = release_q | ((count & COUNT_BITS'(LAST_COUNT)) == COUNT_BITS'(LAST_COUNT));

    for (genvar i = 0; i < 2; i++) begin : g_sync
        sky130_fd_sc_hd__dfrtp_1 flop (.CLK(gated_clk), .D(sync_d[i]), .RESET_B(EN), .Q(sync[i]));
    end
    for (genvar i = 0; i < COUNT_BITS; i++) begin : g_count
        sky130_fd_sc_hd__dfrtp_1 flop (.CLK(gated_clk), .D(count_d[i]), .RESET_B(EN), .Q(count[i]));
    end
    sky130_fd_sc_hd__dfrtp_1 release_flop (.CLK(gated_clk), .D(release_d), .RESET_B(EN), .Q(release_q));
    if (READY_LAG == 2) begin : g_ready_lag
        sky130_fd_sc_hd__dfrtp_1 flop (.CLK(gated_clk), .D(release_q), .RESET_B(EN), .Q(ready_d1));
    end else begin : g_no_ready_lag
        assign ready_d1 = 1'b0;  // unused
    end
    sky130_fd_sc_hd__dfrtp_1 ready_flop (.CLK(gated_clk), .D((READY_LAG == 1) ? release_q : ready_d1), .RESET_B(EN),
                                         .Q(ready_q));

    // Output drivers. SLEEP comes straight from EN so the header turns on while the count runs.
    sky130_fd_sc_hd__inv_4  sleep_driver   (.A(EN), .Y(SLEEP));            // 0.3 pF header gate
    sky130_fd_sc_hd__buf_2  sleep_b_driver (.A(EN), .X(SLEEP_B));
    // FAST ends on the release, or one edge after it (ready_d1), while READY is still low.
    logic fast_end;
    if (FAST_LAG == 1) begin : g_fast_lag
        assign fast_end = ready_d1;
    end else begin : g_no_fast_lag
        assign fast_end = release_q;
    end
    sky130_fd_sc_hd__nor2b_1 fast_gate     (.A(fast_end), .B_N(EN), .Y(FAST));    // EN & !fast_end
    sky130_fd_sc_hd__or2b_1  fast_b_gate   (.A(fast_end), .B_N(EN), .X(FAST_B));  // !EN | fast_end
    sky130_fd_sc_hd__inv_2  clamp_driver   (.A(release_q), .Y(CLAMP));
    sky130_fd_sc_hd__buf_2  clamp_b_driver (.A(release_q), .X(CLAMP_B));
    sky130_fd_sc_hd__buf_2  ready_driver   (.A(ready_q), .X(READY));

endmodule
