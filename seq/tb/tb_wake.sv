// Self-checking bench of stailgm_wake: EN rising at several phases of CLK, EN falling mid-count (clock
// running and stopped), short EN drops and re-enables, VDD_OK low mid-count; checks the edge of every event
// (PWR, FASTC's and FAST's ends, the release, READY) and the levels of every output.
`timescale 1ns / 1ps

module tb_wake;
    parameter int PWR_EDGE = 4;
    parameter int FASTC_END = 4;
    parameter int FAST_END = 8;
    parameter int RELEASE_EDGE = 14;
    parameter int READY_EDGE = 16;
    localparam real CLK_PERIOD = 20.0;  // 50 MHz: rising edges at 10, 30, 50 ... ns
    localparam real SETTLE = 2.0;       // kit models: 1 ns clock-to-Q and reset-to-Q
    localparam int MID_COUNT = PWR_EDGE + 2;  // edges before an EN drop "mid-count": PWR already up

    logic clk_free = 1'b0;
    logic clk_run = 1'b1;
    logic clk_hold = 1'b0;
    logic clk;
    logic en;  // x until the supply is valid, then low (port condition)
    logic vdd_ok = 1'b1;
    logic awake;
    wire ready, sleep, sleep_b, pwr, pwr_b, fastc, fastc_b, fast, fast_b, clamp, clamp_b;

    assign awake = en & vdd_ok;

    always #(CLK_PERIOD / 2) clk_free = ~clk_free;
    assign clk = clk_run ? clk_free : clk_hold;

`ifdef NETLIST
    stailgm_wake dut (
`else
    stailgm_wake #(.PWR_EDGE(PWR_EDGE), .FASTC_END(FASTC_END), .FAST_END(FAST_END), .RELEASE_EDGE(RELEASE_EDGE),
                   .READY_EDGE(READY_EDGE)) dut (
`endif
        .CLK(clk), .EN(en), .VDD_OK(vdd_ok), .READY(ready), .SLEEP(sleep), .SLEEP_B(sleep_b), .PWR(pwr),
        .PWR_B(pwr_b), .FASTC(fastc), .FASTC_B(fastc_b), .FAST(fast), .FAST_B(fast_b), .CLAMP(clamp),
        .CLAMP_B(clamp_b)
    );

    int failures = 0;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    function automatic string levels();
        return $sformatf({"EN=%b VDD_OK=%b READY=%b SLEEP=%b SLEEP_B=%b PWR=%b PWR_B=%b FASTC=%b FASTC_B=%b ",
                          "FAST=%b FAST_B=%b CLAMP=%b CLAMP_B=%b"}, en, vdd_ok, ready, sleep, sleep_b, pwr, pwr_b,
                         fastc, fastc_b, fast, fast_b, clamp, clamp_b);
    endfunction

    // Edge bookkeeping, restarted at each rise of the wake request (EN and VDD_OK). Edge 1 is the first rising CLK
    // edge after it.
    int  clk_edges;        // rising CLK edges since the request rose
    int  gated_edges;      // rising edges of the gated clock since EN rose
    int  ready_edge;       // clk_edges when READY rose, -1 if it has not
    int  ready_rises;
    int  release_edge;     // clk_edges when CLAMP fell (clamp released), -1 if it has not
    int  release_falls;
    int  fast_edge;        // clk_edges when FAST fell while awake, -1 if it has not
    int  fast_falls;
    int  pwr_edge;         // clk_edges when PWR rose, -1 if it has not
    int  pwr_rises;
    int  fast_rise_edge;   // clk_edges when FAST rose
    int  fast_rises;
    int  fastc_edge;       // clk_edges when FASTC fell while awake
    int  fastc_falls;
    int  gated_edges_asleep;
    int  gated_edges_after_ready;
    real en_changed_at = 0.0;

    always @(awake) en_changed_at = $realtime;

    always @(posedge awake) begin
        clk_edges = 0;
        gated_edges = 0;
        ready_edge = -1;
        ready_rises = 0;
        release_edge = -1;
        release_falls = 0;
        fast_edge = -1;
        fast_falls = 0;
        pwr_edge = -1;
        pwr_rises = 0;
        fast_rise_edge = -1;
        fast_rises = 0;
        fastc_edge = -1;
        fastc_falls = 0;
        gated_edges_after_ready = 0;
    end

    always @(posedge clk) if (awake) clk_edges++;

    always @(posedge dut.gated_clk) begin
        if (!awake && $realtime - en_changed_at >= SETTLE) gated_edges_asleep++;
        if (awake && ready === 1'b1) gated_edges_after_ready++;
        if (awake) gated_edges++;
    end

    always @(posedge ready) begin
        ready_rises++;
        ready_edge = clk_edges;
        check(awake === 1'b1, "READY rose while asleep");
    end

    always @(negedge ready) check(awake === 1'b0, "READY fell while awake");

    always @(negedge clamp) begin
        release_falls++;
        release_edge = clk_edges;
        check(awake === 1'b1, "clamp released while asleep");
    end

    always @(negedge fast) begin
        if (awake === 1'b1) begin
            fast_falls++;
            fast_edge = clk_edges;
        end
    end

    always @(posedge fast) begin
        fast_rises++;
        fast_rise_edge = clk_edges;
    end

    always @(posedge pwr) begin
        pwr_rises++;
        pwr_edge = clk_edges;
        check(awake === 1'b1, "PWR rose while asleep");
    end

    always @(negedge fastc) begin
        if (awake === 1'b1) begin
            fastc_falls++;
            fastc_edge = clk_edges;
        end
    end

    // Output relations, sampled mid-cycle once EN has settled.
    always @(negedge clk_free) begin
        if ($realtime - en_changed_at >= SETTLE) begin
            check(sleep === !awake && sleep_b === awake, {"SLEEP follows !(EN & VDD_OK): ", levels()});
            check(pwr_b === !pwr, {"PWR_B = !PWR: ", levels()});
            check(fastc_b === !fastc, {"FASTC_B = !FASTC: ", levels()});
            check(fast_b === !fast, {"FAST_B = !FAST: ", levels()});
            check(!pwr || awake, {"PWR only while awake: ", levels()});
            check(!fast || awake, {"FAST only while awake: ", levels()});
            check(!fastc || awake, {"FASTC only while awake: ", levels()});
            check(!ready || (!fast && !fastc), {"FAST and FASTC off once READY: ", levels()});
            check(clamp_b === !clamp, {"CLAMP_B = !CLAMP: ", levels()});
            check(!ready || !clamp, {"READY only with the clamp released: ", levels()});
            check(!ready || pwr, {"READY only with the main header on: ", levels()});
            check(awake || ready === 1'b0, {"READY low while asleep: ", levels()});
        end
    end

    task automatic check_asleep(input string where);
        #(SETTLE);
        check(ready === 0 && sleep === 1 && sleep_b === 0 && pwr === 0 && pwr_b === 1 && fastc === 0 &&
              fastc_b === 1 && fast === 0 && fast_b === 1 && clamp === 1 && clamp_b === 0,
              {where, ": outputs asleep: ", levels()});
    endtask

    // just after the request: the trickle header, the bias block's fast copy and the cells' slices on, nothing else
    task automatic check_counting(input string where);
        check(ready === 0 && sleep === 0 && sleep_b === 1 && pwr === 0 && pwr_b === 1 && fastc === 1 &&
              fastc_b === 0 && fast === 1 && fast_b === 0 && clamp === 1 && clamp_b === 0,
              {where, ": outputs counting: ", levels()});
    endtask

    task automatic check_awake(input string where);
        check(ready === 1 && sleep === 0 && sleep_b === 1 && pwr === 1 && pwr_b === 0 && fastc === 0 &&
              fastc_b === 1 && fast === 0 && fast_b === 1 && clamp === 0 && clamp_b === 1,
              {where, ": outputs ready: ", levels()});
    endtask

    // EN low for three periods, then EN rises `en_ahead` ns before a rising CLK edge.
    task automatic sleep_then_wake(input real en_ahead);
        en = 1'b0;
        check_asleep("sleep");
        repeat (3) @(posedge clk_free);
        #(CLK_PERIOD - en_ahead) en = 1'b1;
    endtask

    // Full wake: every event on its edge (each one later when EN meets the edge), then held.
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
        check(pwr_rises == 1 && pwr_edge == PWR_EDGE + (release_edge - RELEASE_EDGE),
              $sformatf("%s: PWR rose %0d times, on edge %0d, expected %0d", name, pwr_rises, pwr_edge,
                        PWR_EDGE + (release_edge - RELEASE_EDGE)));
        // at the request: edge 0, or edge 1 when the request meets that edge
        check(fast_rises == 1 && (fast_rise_edge == 0 || (may_add_one && fast_rise_edge == 1)),
              $sformatf("%s: FAST rose %0d times, on edge %0d, expected at the request (0)", name, fast_rises,
                        fast_rise_edge));
        check(fast_falls == 1 && fast_edge == FAST_END + (release_edge - RELEASE_EDGE),
              $sformatf("%s: FAST fell %0d times, on edge %0d, expected %0d", name, fast_falls, fast_edge,
                        FAST_END + (release_edge - RELEASE_EDGE)));
        check(fastc_falls == 1 && fastc_edge == FASTC_END + (release_edge - RELEASE_EDGE),
              $sformatf("%s: FASTC fell %0d times, on edge %0d, expected %0d", name, fastc_falls, fastc_edge,
                        FASTC_END + (release_edge - RELEASE_EDGE)));
        check(ready_edge == READY_EDGE + (release_edge - RELEASE_EDGE),
              $sformatf("%s: READY on edge %0d, expected %0d", name, ready_edge,
                        READY_EDGE + (release_edge - RELEASE_EDGE)));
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

        // VDD_OK low mid-count with EN high: asleep at once, then a full count once VDD is back.
        sleep_then_wake(5.0);
        repeat (MID_COUNT) @(posedge clk_free);
        #(3.0) vdd_ok = 1'b0;
        check_asleep("VDD_OK low mid-count");
        check(ready_rises == 0, "VDD_OK low mid-count: READY rose");
        repeat (3) @(posedge clk_free);
        #(CLK_PERIOD - 5.0) vdd_ok = 1'b1;
        #(SETTLE) check_counting("VDD_OK back");
        repeat (READY_EDGE + 4) @(posedge clk_free);
        check(ready_edge == READY_EDGE,
              $sformatf("VDD_OK back: READY on edge %0d after it, expected %0d", ready_edge, READY_EDGE));
        check_awake("VDD_OK back");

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
