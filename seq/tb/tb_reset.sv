// Reset test of stailgm_wake at the shipped parameters: EN low from time zero with no edge (port condition:
// low until VDD_LOGIC is valid) while CLK toggles; counts the outputs that are x or z at any sample after settling.
`timescale 1ns / 1ps

module tb_reset;
    parameter int RELEASE_EDGE = 14;  // seq/seq.mk passes the shipped values
    parameter int FAST_LAG = 1;
    parameter int READY_LAG = 2;
    localparam real SETTLE = 5.0;    // kit models: 1 ns clock-to-Q and reset-to-Q, a few gates after them
    localparam int CYCLES = 20;

    logic clk = 1'b0;
    logic en = 1'b0;  // initialised, not assigned: no x-to-0 edge for the flops to reset on
    wire [6:0] outputs;
    string names[7] = '{"READY", "SLEEP", "SLEEP_B", "FAST", "FAST_B", "CLAMP", "CLAMP_B"};
    bit unknown[7];
    int unknown_outputs = 0;
    int unknown_samples = 0;
    int en_events = 0;

    stailgm_wake #(.RELEASE_EDGE(RELEASE_EDGE), .FAST_LAG(FAST_LAG), .READY_LAG(READY_LAG)) dut (
        .CLK(clk), .EN(en), .READY(outputs[0]), .SLEEP(outputs[1]), .SLEEP_B(outputs[2]),
        .FAST(outputs[3]), .FAST_B(outputs[4]), .CLAMP(outputs[5]), .CLAMP_B(outputs[6])
    );

    always #10 clk = ~clk;  // 50 MHz
    always @(en) en_events++;

    initial begin
        #(SETTLE);
        repeat (CYCLES * 20) begin  // every 1 ns, both clock phases and both edges
            if ($isunknown(outputs)) unknown_samples++;
            foreach (outputs[i])
                if ($isunknown(outputs[i])) unknown[i] = 1'b1;
            #1;
        end
        foreach (unknown[i])
            if (unknown[i]) begin
                unknown_outputs++;
                $display("unknown with EN low: %s = %b", names[i], outputs[i]);
            end
        if (en_events != 0) begin
            $display("EN changed %0d times: the test needs EN low from time zero", en_events);
            $stop(0);
        end
        $display("unknown samples: %0d of %0d", unknown_samples, CYCLES * 20);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (unknown_outputs != 0) $stop(0);
        $finish(0);
    end
endmodule
