// Wake sequencer of stailgm: gates CLK with the wake request at the pin, synchronises its release, and on
// counted rising CLK edges after it turns the main header on (PWR), ends the bias block's fast copy (FASTC) and
// the cells' slices (FAST, on from the request), releases the output clamp and raises a registered READY. EN low, or VDD_OK low (VDD
// under its range), resets it as a level.
// Kit cells are instantiated by name where drive, clock-gate structure or reset matters (sky130_fd_sc_hd).
`timescale 1ns / 1ps

module stailgm_wake #(
    parameter int PWR_EDGE = 4,       // main header on: the trickle header has charged VDDA
    parameter int FASTC_END = 4,      // the bias block's fast copy leaves NCORE, which then settles on the core alone
    parameter int FAST_END = 8,       // the cells' slices and the copy let go: the drawn diodes set the lines, 8 edges before READY
    parameter int RELEASE_EDGE = 14,  // output clamp released
    parameter int READY_EDGE = 16     // READY, registered: at most the specification's 16 cycles
) (
    input  logic CLK,      // 50 MHz, may run while asleep
    input  logic EN,       // asynchronous, high = awake; low until VDD_LOGIC is valid
    input  logic VDD_OK,   // high while VDD is within its range (the cell's supply monitor); low restarts the wake
    output logic READY,
    output logic SLEEP,    // asleep resets and the trickle header's level shifter
    output logic SLEEP_B,
    output logic PWR,      // main header on (through the cell's level shifter)
    output logic PWR_B,
    output logic FASTC,    // the bias block's fast copy joined to NCORE
    output logic FASTC_B,
    output logic FAST,     // the cells' PBIAS and NBIAS slices
    output logic FAST_B,
    output logic CLAMP,    // output clamp transmission gate
    output logic CLAMP_B
);

    // Sync flop 1 takes edge 1, sync flop 2 edge 2, the counter counts from edge 3: before edge n it holds n - 3.
    // Each event flop is set on its edge and holds itself until the reset.
    localparam int COUNT_BITS = $clog2(READY_EDGE - 3 + 1);

    if (PWR_EDGE < 4 || PWR_EDGE >= READY_EDGE) begin : g_bad_pwr_edge
        $error("stailgm_wake: PWR_EDGE must be 4..READY_EDGE-1");
    end
    if (FASTC_END < 4 || FASTC_END >= READY_EDGE) begin : g_bad_fastc_end
        $error("stailgm_wake: FASTC_END must be 4..READY_EDGE-1");
    end
    if (FAST_END >= READY_EDGE) begin : g_bad_fast_end
        $error("stailgm_wake: FAST_END must come before READY_EDGE, so that FAST ends before READY");
    end
    if (RELEASE_EDGE < 4 || RELEASE_EDGE >= READY_EDGE) begin : g_bad_release_edge
        $error("stailgm_wake: RELEASE_EDGE must be 4..READY_EDGE-1");
    end
    if (READY_EDGE > 16) begin : g_bad_ready_edge
        $error("stailgm_wake: READY_EDGE must be at most 16");
    end

    logic                  awake;      // EN and VDD_OK: the wake request
    logic                  gated_clk;
    logic [1:0]            sync;
    logic [COUNT_BITS-1:0] count;
    logic                  pwr_q, fastc_end_q, fast_end_q, release_q, ready_q;

    sky130_fd_sc_hd__and2_1 wake_gate (.A(EN), .B(VDD_OK), .X(awake));

    // OR-type pin gate, GCLK = CLK | !awake | READY: asleep it sits high and CLK moves no internal node
    // (a dlclkp toggles its own clock inverters: 0.57 uA at ff 1.98 V 85 C, budget 80 nA). At the wake request
    // GCLK stays high (CLK high) or falls (CLK low), never rises, so edge 1 is the first CLK rise after it; its rise
    // at the request's fall meets flops held in reset. READY holds it high once the count is done.
    sky130_fd_sc_hd__or3b_1 clock_gate (.A(CLK), .B(ready_q), .C_N(awake), .X(gated_clk));

    // State flops are the kit's dfrtp_1, instanced by name: RESET_B = awake is a level, so EN low clears them from
    // power-up on whatever the clock does, as in silicon. An always_ff on negedge EN resets only on an edge of EN
    // and leaves them x when EN is low from time zero (seq/tb/tb_reset.sv checks this).
    logic [1:0]            sync_d;
    logic [COUNT_BITS-1:0] count_d;
    logic                  pwr_d, fastc_end_d, fast_end_d, release_d, ready_d;

    // 2-flop synchroniser: only sync[0] can see the request's release near a clock edge (its D differs from its
    // reset value); sync[1], the counter and the event flops hold their reset value on that edge.
    assign sync_d = {sync[0], 1'b1};

    // The clock stops after the READY edge, so the counter needs no stop logic. An event on edge n looks only at
    // the 1 bits of n - 3 (counting up from 0, n - 3 is the first value that has them all) and then holds itself.
    function automatic logic at_edge(input logic [COUNT_BITS-1:0] value, input int edge_number);
        return (value & COUNT_BITS'(edge_number - 3)) == COUNT_BITS'(edge_number - 3);
    endfunction

    assign count_d     = sync[1] ? count + 1'b1 : count;
    assign pwr_d       = pwr_q | at_edge(count, PWR_EDGE);
    assign fastc_end_d = fastc_end_q | at_edge(count, FASTC_END);
    assign fast_end_d  = fast_end_q | at_edge(count, FAST_END);
    assign release_d   = release_q | at_edge(count, RELEASE_EDGE);
    assign ready_d     = ready_q | at_edge(count, READY_EDGE);

    for (genvar i = 0; i < 2; i++) begin : g_sync
        sky130_fd_sc_hd__dfrtp_1 flop (.CLK(gated_clk), .D(sync_d[i]), .RESET_B(awake), .Q(sync[i]));
    end
    for (genvar i = 0; i < COUNT_BITS; i++) begin : g_count
        sky130_fd_sc_hd__dfrtp_1 flop (.CLK(gated_clk), .D(count_d[i]), .RESET_B(awake), .Q(count[i]));
    end
    sky130_fd_sc_hd__dfrtp_1 pwr_flop       (.CLK(gated_clk), .D(pwr_d), .RESET_B(awake), .Q(pwr_q));
    sky130_fd_sc_hd__dfrtp_1 fastc_end_flop (.CLK(gated_clk), .D(fastc_end_d), .RESET_B(awake), .Q(fastc_end_q));
    sky130_fd_sc_hd__dfrtp_1 fast_end_flop  (.CLK(gated_clk), .D(fast_end_d), .RESET_B(awake), .Q(fast_end_q));
    sky130_fd_sc_hd__dfrtp_1 release_flop   (.CLK(gated_clk), .D(release_d), .RESET_B(awake), .Q(release_q));
    sky130_fd_sc_hd__dfrtp_1 ready_flop     (.CLK(gated_clk), .D(ready_d), .RESET_B(awake), .Q(ready_q));

    // Output drivers. SLEEP comes straight from the request, so the trickle header turns on while the count runs.
    sky130_fd_sc_hd__inv_4   sleep_driver   (.A(awake), .Y(SLEEP));
    sky130_fd_sc_hd__buf_2   sleep_b_driver (.A(awake), .X(SLEEP_B));
    sky130_fd_sc_hd__buf_2   pwr_driver     (.A(pwr_q), .X(PWR));
    sky130_fd_sc_hd__inv_2   pwr_b_driver   (.A(pwr_q), .Y(PWR_B));
    sky130_fd_sc_hd__nor2b_1 fastc_gate     (.A(fastc_end_q), .B_N(awake), .Y(FASTC));    // awake & !fastc_end
    sky130_fd_sc_hd__or2b_1  fastc_b_gate   (.A(fastc_end_q), .B_N(awake), .X(FASTC_B));  // !awake | fastc_end
    // the cells' slices from the request, as the bias block's fast copy: started at PWR the bias lines were still
    // 15 mV off six edges later (ss cold)
    sky130_fd_sc_hd__nor2b_1 fast_gate      (.A(fast_end_q), .B_N(awake), .Y(FAST));      // awake & !fast_end
    sky130_fd_sc_hd__or2b_1  fast_b_gate    (.A(fast_end_q), .B_N(awake), .X(FAST_B));    // !awake | fast_end
    sky130_fd_sc_hd__inv_2   clamp_driver   (.A(release_q), .Y(CLAMP));
    sky130_fd_sc_hd__buf_2   clamp_b_driver (.A(release_q), .X(CLAMP_B));
    sky130_fd_sc_hd__buf_2   ready_driver   (.A(ready_q), .X(READY));

endmodule
