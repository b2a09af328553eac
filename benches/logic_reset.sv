// Reset test of phasegen_logic: every output must be 0 or 1 from reset on

`timescale 1ns / 1ps

module logic_reset;

    logic clk = 1'b0;
    logic en = 1'bx;
    logic dec = 1'bx;
    logic ena, pha, phb;
    logic checking = 1'b0;
    integer unknown = 0;
    integer samples = 0;
    integer edges = 0;
    logic pattern [8] = '{1'b1, 1'b0, 1'b0, 1'b1, 1'b1, 1'b0, 1'b1, 1'b1};

    phasegen_logic dut (.clk(clk), .en(en), .dec(dec), .ena(ena), .pha(pha), .phb(phb));

    always #25 clk = !clk;

    // DEC changes 8 ns after each CLK rise, as the comparator's latch sets it
    task automatic decide(input logic value);
        @(posedge clk);
        #8 dec = value;
    endtask

    // every output, every nanosecond while checking
    always #1 if (checking) begin
        samples = samples + 3;
        if ($isunknown(ena)) unknown = unknown + 1;
        if ($isunknown(pha)) unknown = unknown + 1;
        if ($isunknown(phb)) unknown = unknown + 1;
    end

    always @(pha) edges = edges + 1;

    initial begin
        // EN unknown at power-up, then low with DEC unknown
        #3 en = 1'b0;
        #2 checking = 1'b1;
        repeat (4) @(posedge clk);

        // DEC at both levels while disabled
        decide(1'b0);
        decide(1'b1);
        decide(1'b0);

        // enable away from a clock edge, then run the wait, a burst and some decisions
        #10 en = 1'b1;
        repeat (9) decide(1'b1);
        decide(1'b1);
        decide(1'b0);
        foreach (pattern[i]) decide(pattern[i]);

        // disable for a period and a half, enable again
        #30 en = 1'b0;
        dec = 1'bx;
        repeat (2) @(posedge clk);
        #12 en = 1'b1;
        dec = 1'b1;
        repeat (10) decide(1'b1);
        decide(1'b0);
        repeat (4) decide(1'b1);

        #60 checking = 1'b0;
        $display("checked %0d samples, %0d PHA edges", samples, edges);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
