// Reset test of stailgm_wake at the shipped parameters: EN low from time zero with no edge (port condition:
// low until VDD_LOGIC is valid) while CLK toggles; counts the outputs that are x or z at any sample after settling.
`timescale 1ns / 1ps

module tb_reset;
    parameter int PWR_EDGE = 4;  // seq/seq.mk passes the shipped values
    parameter int FASTC_END = 15;
    parameter int FAST_END = 15;
    parameter int RELEASE_EDGE = 14;
    parameter int READY_EDGE = 16;
    localparam real SETTLE = 5.0;    // kit models: 1 ns clock-to-Q and reset-to-Q, a few gates after them
    localparam int CYCLES = 20;

    logic clk = 1'b0;
    logic en = 1'b0;  // initialised, not assigned: no x-to-0 edge for the flops to reset on
    logic vdd_ok = 1'b1;
    wire [10:0] outputs;
    string names[11] = '{"READY", "SLEEP", "SLEEP_B", "PWR", "PWR_B", "FASTC", "FASTC_B", "FAST", "FAST_B", "CLAMP",
                         "CLAMP_B"};
    bit unknown[11];
    int unknown_outputs = 0;
    int unknown_samples = 0;
    int en_events = 0;

    stailgm_wake #(.PWR_EDGE(PWR_EDGE), .FASTC_END(FASTC_END), .FAST_END(FAST_END), .RELEASE_EDGE(RELEASE_EDGE),
                   .READY_EDGE(READY_EDGE)) dut (
        .CLK(clk), .EN(en), .VDD_OK(vdd_ok), .READY(outputs[0]), .SLEEP(outputs[1]), .SLEEP_B(outputs[2]),
        .PWR(outputs[3]), .PWR_B(outputs[4]), .FASTC(outputs[5]), .FASTC_B(outputs[6]), .FAST(outputs[7]),
        .FAST_B(outputs[8]), .CLAMP(outputs[9]), .CLAMP_B(outputs[10])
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
