// Self-checking bench of stailgm_wake: EN rising at several phases of CLK, EN falling mid-count (clock
// running and stopped), short EN drops and re-enables; checks the release, FAST's end and READY edge counts,
// SLEEP, FAST and CLAMP.
`timescale 1ns / 1ps

module tb_wake;
    parameter int RELEASE_EDGE = 14;
    parameter int FAST_LAG = 1;
    parameter int READY_LAG = 2;
    localparam int READY_EDGE = RELEASE_EDGE + READY_LAG;
    localparam real CLK_PERIOD = 20.0;  // 50 MHz: rising edges at 10, 30, 50 ... ns
    localparam real SETTLE = 2.0;       // kit models: 1 ns clock-to-Q and reset-to-Q
    localparam int MID_COUNT = RELEASE_EDGE / 2;  // edges before an EN drop "mid-count"

    logic clk_free = 1'b0;
    logic clk_run = 1'b1;
    logic clk_hold = 1'b0;
    logic clk;
    logic en;  // x until the supply is valid, then low (port condition)
    wire ready, sleep, sleep_b, fast, fast_b, clamp, clamp_b;

    always #(CLK_PERIOD / 2) clk_free = ~clk_free;
    assign clk = clk_run ? clk_free : clk_hold;

`ifdef NETLIST
    stailgm_wake dut (
`else
    stailgm_wake #(.RELEASE_EDGE(RELEASE_EDGE), .FAST_LAG(FAST_LAG), .READY_LAG(READY_LAG)) dut (
`endif
        .CLK(clk), .EN(en), .READY(ready), .SLEEP(sleep), .SLEEP_B(sleep_b),
        .FAST(fast), .FAST_B(fast_b), .CLAMP(clamp), .CLAMP_B(clamp_b)
    );

    int failures = 0;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    function automatic string levels();
        return $sformatf("EN=%b READY=%b SLEEP=%b SLEEP_B=%b FAST=%b FAST_B=%b CLAMP=%b CLAMP_B=%b",
                         en, ready, sleep, sleep_b, fast, fast_b, clamp, clamp_b);
    endfunction

    // Edge bookkeeping, restarted at each rising EN edge. Edge 1 is the first rising CLK edge after EN.
    int  clk_edges;        // rising CLK edges since EN rose
    int  gated_edges;      // rising edges of the gated clock since EN rose
    int  ready_edge;       // clk_edges when READY rose, -1 if it has not
    int  ready_rises;
    int  release_edge;     // clk_edges when CLAMP fell (clamp released), -1 if it has not
    int  release_falls;
    int  fast_edge;        // clk_edges when FAST fell with EN high, -1 if it has not
    int  fast_falls;
    int  gated_edges_asleep;
    int  gated_edges_after_ready;
    real en_changed_at = 0.0;

    always @(en) en_changed_at = $realtime;

    always @(posedge en) begin
        clk_edges = 0;
        gated_edges = 0;
        ready_edge = -1;
        ready_rises = 0;
        release_edge = -1;
        release_falls = 0;
        fast_edge = -1;
        fast_falls = 0;
        gated_edges_after_ready = 0;
    end

    always @(posedge clk) if (en) clk_edges++;

    always @(posedge dut.gated_clk) begin
        if (!en && $realtime - en_changed_at >= SETTLE) gated_edges_asleep++;
        if (en && ready === 1'b1) gated_edges_after_ready++;
        if (en) gated_edges++;
    end

    always @(posedge ready) begin
        ready_rises++;
        ready_edge = clk_edges;
        check(en === 1'b1, "READY rose while EN is low");
    end

    always @(negedge ready) check(en === 1'b0, "READY fell while EN is high");

    always @(negedge clamp) begin
        release_falls++;
        release_edge = clk_edges;
        check(en === 1'b1, "clamp released while EN is low");
    end

    always @(negedge fast) begin
        if (en === 1'b1) begin
            fast_falls++;
            fast_edge = clk_edges;
        end
    end

    // Output relations, sampled mid-cycle once EN has settled.
    always @(negedge clk_free) begin
        if ($realtime - en_changed_at >= SETTLE) begin
            check(sleep === !en && sleep_b === en, {"SLEEP follows !EN: ", levels()});
            check(fast_b === !fast, {"FAST_B = !FAST: ", levels()});
            check(!fast || en, {"FAST only while EN is high: ", levels()});
            check(!(en && clamp) || fast, {"FAST on while the clamp holds: ", levels()});
            check(!ready || !fast, {"FAST off once READY: ", levels()});
            check(clamp_b === !clamp, {"CLAMP_B = !CLAMP: ", levels()});
            check(!ready || !clamp, {"READY only with the clamp released: ", levels()});
            check(en || ready === 1'b0, {"READY low while asleep: ", levels()});
        end
    end

    task automatic check_asleep(input string where);
        #(SETTLE);
        check(ready === 0 && sleep === 1 && sleep_b === 0 && fast === 0 && fast_b === 1 &&
              clamp === 1 && clamp_b === 0, {where, ": outputs asleep: ", levels()});
    endtask

    task automatic check_counting(input string where);
        check(ready === 0 && sleep === 0 && sleep_b === 1 && fast === 1 && fast_b === 0 &&
              clamp === 1 && clamp_b === 0, {where, ": outputs counting: ", levels()});
    endtask

    task automatic check_awake(input string where);
        check(ready === 1 && sleep === 0 && sleep_b === 1 && fast === 0 && fast_b === 1 &&
              clamp === 0 && clamp_b === 1, {where, ": outputs ready: ", levels()});
    endtask

    // EN low for three periods, then EN rises `en_ahead` ns before a rising CLK edge.
    task automatic sleep_then_wake(input real en_ahead);
        en = 1'b0;
        check_asleep("sleep");
        repeat (3) @(posedge clk_free);
        #(CLK_PERIOD - en_ahead) en = 1'b1;
    endtask

    // Full wake: clamp released on edge RELEASE_EDGE and READY on edge READY_EDGE (each one later when EN
    // meets the edge), then held.
    task automatic full_wake(input real en_ahead, input bit may_add_one);
        string name = $sformatf("EN %0.2f ns before an edge", en_ahead);
        sleep_then_wake(en_ahead);
        #(SETTLE) check_counting(name);
        repeat (READY_EDGE + 4) @(posedge clk_free);
        #(SETTLE);
        check(ready_rises == 1, $sformatf("%s: READY rose %0d times", name, ready_rises));
        check(release_falls == 1, $sformatf("%s: CLAMP fell %0d times", name, release_falls));
        check(release_edge == RELEASE_EDGE || (may_add_one && release_edge == RELEASE_EDGE + 1),
              $sformatf("%s: clamp released on edge %0d, expected %0d", name, release_edge, RELEASE_EDGE));
        check(fast_falls == 1 && fast_edge == release_edge + FAST_LAG,
              $sformatf("%s: FAST fell %0d times, on edge %0d, expected %0d", name, fast_falls, fast_edge,
                        release_edge + FAST_LAG));
        check(ready_edge == release_edge + READY_LAG,
              $sformatf("%s: READY on edge %0d, expected %0d", name, ready_edge, release_edge + READY_LAG));
        check(gated_edges_after_ready == 0,
              $sformatf("%s: %0d gated clock edges after READY", name, gated_edges_after_ready));
        check_awake(name);
    endtask

    real en_aheads[] = '{19.5, 15.0, 10.5, 9.5, 5.0, 1.0, 0.1};

    initial begin
        // Power-up: EN unknown, then low once VDD_LOGIC is valid.
        #(1.0) en = 1'b0;
        check_asleep("power-up");

        foreach (en_aheads[i]) full_wake(en_aheads[i], 1'b0);
        full_wake(0.0, 1'b1);  // EN on the edge itself: may add one edge

        // EN falls mid-count with the clock running: outputs asleep at once, then a full count.
        sleep_then_wake(5.0);
        repeat (MID_COUNT) @(posedge clk_free);
        #(3.0) en = 1'b0;
        check_asleep("EN low mid-count");
        check(ready_rises == 0, "EN low mid-count: READY rose");
        full_wake(5.0, 1'b0);

        // EN falls mid-count with CLK stopped high, then low: reset does not wait for the clock.
        sleep_then_wake(5.0);
        repeat (MID_COUNT) @(posedge clk_free);
        #(1.0) clk_hold = 1'b1;
        clk_run = 1'b0;
        #(50.0) en = 1'b0;
        check_asleep("EN low, CLK stopped high");
        #(50.0) clk_hold = 1'b0;
        #(50.0) en = 1'b1;
        #(50.0) en = 1'b0;
        check_asleep("EN pulse, CLK stopped low");
        check(ready_rises == 0, "EN pulse with CLK stopped: READY rose");
        @(negedge clk_free) clk_run = 1'b1;
        full_wake(5.0, 1'b0);

        // A 2 ns EN drop mid-count and after READY restarts a full count from the new rising edge.
        sleep_then_wake(5.0);
        repeat (MID_COUNT) @(posedge clk_free);
        #(4.0) en = 1'b0;
        #(2.0) en = 1'b1;
        #(SETTLE) check_counting("after a 2 ns EN drop mid-count");
        repeat (READY_EDGE + 4) @(posedge clk_free);
        check(ready_edge == READY_EDGE,
              $sformatf("2 ns EN drop mid-count: READY on edge %0d after EN, expected %0d",
                        ready_edge, READY_EDGE));
        #(4.0) en = 1'b0;
        #(2.0) en = 1'b1;
        #(SETTLE) check_counting("after a 2 ns EN drop when ready");
        repeat (READY_EDGE + 4) @(posedge clk_free);
        check(ready_edge == READY_EDGE,
              $sformatf("2 ns EN drop when ready: READY on edge %0d after EN, expected %0d",
                        ready_edge, READY_EDGE));

        // Asleep with CLK running: no flop sees a clock edge.
        en = 1'b0;
        repeat (20) @(posedge clk_free);
        check(gated_edges_asleep == 0,
              $sformatf("%0d gated clock edges while asleep", gated_edges_asleep));
        check_asleep("end");

        $display("failures = %0d", failures);
        if (failures != 0) $stop(0);
        $finish(0);
    end
endmodule
