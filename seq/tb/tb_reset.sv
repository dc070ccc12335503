// Reset test of stailgm_wake: EN held low from power-up while CLK toggles; counts the outputs that are
// x or z at any sample after reset.
`timescale 1ns / 1ps

module tb_reset;
    logic clk = 1'b0;
    logic en;  // x before the supply is valid, then low (port condition)
    wire [6:0] outputs;
    string names[7] = '{"READY", "SLEEP", "SLEEP_B", "FAST", "FAST_B", "CLAMP", "CLAMP_B"};
    bit unknown[7];
    int unknown_outputs = 0;

    stailgm_wake dut (
        .CLK(clk), .EN(en), .READY(outputs[0]), .SLEEP(outputs[1]), .SLEEP_B(outputs[2]),
        .FAST(outputs[3]), .FAST_B(outputs[4]), .CLAMP(outputs[5]), .CLAMP_B(outputs[6])
    );

    always #10 clk = ~clk;  // 50 MHz

    task automatic sample();
        foreach (outputs[i])
            if ($isunknown(outputs[i])) unknown[i] = 1'b1;
    endtask

    initial begin
        #1 en = 1'b0;
        #4 sample();                 // before the first clock edge
        repeat (20) begin
            @(posedge clk) #5 sample();  // clock high
            @(negedge clk) #5 sample();  // clock low
        end
        foreach (unknown[i])
            if (unknown[i]) begin
                unknown_outputs++;
                $display("unknown after reset: %s = %b", names[i], outputs[i]);
            end
        $display("unknown_outputs = %0d", unknown_outputs);
        if (unknown_outputs != 0) $stop(0);
        $finish(0);
    end
endmodule
