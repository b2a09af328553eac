// Self-checking testbench of the phase generator's sequence, around the model

`timescale 1ns / 1ps

module logic_sequence;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic [3:0] trim = 4'd8;
    logic ena, pha, phb, dec;
    real vout;

    sugar_lift_model dut (.clk(clk), .en(en), .trim(trim), .ena(ena), .pha(pha), .phb(phb),
        .dec(dec), .vout(vout));

    always #25 clk = !clk;

    // departures from the sequence
    integer failures = 0;
    string phase = "reset";

    task automatic fail(input string what);
        failures = failures + 1;
        if (failures <= 20)
            $display("%0.0f ns, %s: %s", $realtime, phase, what);
    endtask

    // The reference counts CLK falls since ENA rose. The decisions at the first eight falls are
    // ignored, each later fall toggles the pump once for a high DEC (output low), and the burst
    // adds a toggle at each CLK rise until the first fall that finds DEC low.
    integer falls = 0;
    bit burst = 1'b0;
    bit flagged = 1'b0;
    bit flagged_at_first = 1'b0;
    integer toggles = 0;
    integer fall_toggles = 0;
    integer rise_toggles = 0;
    integer waited_toggles = 0;
    logic dec_at_edge;

    always @(posedge ena) begin
        falls = 0;
        burst = 1'b0;
        flagged = 1'b0;
    end

    // A toggle is a PHA edge, counted as events so that a glitch shows as two, and PHB must be
    // the complement of PHA whenever ENA is high.
    integer pha_events = 0;
    integer pha_checked = 0;
    always @(pha) pha_events = pha_events + 1;

    always @(clk) begin
        dec_at_edge = dec;
        #2;
        if (!en) begin
            if (ena !== 1'b0 || pha !== 1'b0 || phb !== 1'b0)
                fail("an output is not low with EN low");
        end else if (ena === 1'b1) begin
            if (phb !== !pha)
                fail("PHB is not the complement of PHA");
            if (pha_events - pha_checked > 1)
                fail("more than one PHA edge at one clock edge");
            check_edge(clk == 1'b0, pha_events != pha_checked, dec_at_edge);
        end
        pha_checked = pha_events;
    end

    task automatic check_edge(input bit falling, input bit toggled, input logic decision);
        bit expected;
        if ($isunknown(decision)) begin
            fail("DEC unknown at a clock edge");
            return;
        end
        if (falling) begin
            falls = falls + 1;
            expected = falls > 8 && decision;
            if (falls == 9)
                flagged_at_first = !decision;
            if (falls > 8) begin
                if (!flagged && decision)
                    burst = 1'b1;
                if (!decision) begin
                    burst = 1'b0;
                    flagged = 1'b1;
                end
            end
        end else begin
            expected = burst && decision;
        end
        if (toggled) begin
            toggles = toggles + 1;
            if (falling)
                fall_toggles = fall_toggles + 1;
            else
                rise_toggles = rise_toggles + 1;
            if (falls <= 8)
                waited_toggles = waited_toggles + 1;
        end
        if (toggled != expected)
            fail($sformatf("%s edge %0d after ENA, DEC %b: %s", falling ? "falling" : "rising",
                falls, decision, toggled ? "toggle not expected" : "toggle missing"));
    endtask

    // ENA follows EN through two CLK rises
    task automatic enable;
        en = 1'b1;
        repeat (3) @(posedge clk);
        #1 if (ena !== 1'b1)
            fail("ENA not high three CLK rises after EN");
    endtask

    task automatic set_load(input real microamps);
        dut.analog.advance;
        dut.analog.iload = microamps * 1e-6;
    endtask

    integer burst_rises;
    integer regulated;
    integer resumed;
    integer upset;

    initial begin
        set_load(25);

        // disabled
        phase = "disabled";
        repeat (6) @(posedge clk);

        // start-up from 0 V: wait, burst, regulation
        phase = "start-up";
        #7 enable();
        repeat (120) @(posedge clk);
        burst_rises = rise_toggles;
        if (burst_rises < 10)
            fail($sformatf("start-up burst of %0d rising toggles", burst_rises));

        // regulation through load steps
        phase = "regulation";
        regulated = fall_toggles;
        repeat (200) @(posedge clk);
        set_load(50);
        repeat (200) @(posedge clk);
        set_load(5);
        repeat (200) @(posedge clk);
        if (fall_toggles - regulated < 20)
            fail($sformatf("%0d pump toggles in 600 regulated periods", fall_toggles - regulated));
        if (rise_toggles != burst_rises)
            fail("rising toggles after the start-up flag");

        // Disable just after a toggle with no load, so that the output is still above its trip
        // point when the wait ends, then enable again: no burst.
        phase = "re-enable";
        set_load(0);
        @(pha);
        #13 en = 1'b0;
        repeat (2) @(posedge clk);
        #9 enable();
        repeat (150) @(posedge clk);
        if (!flagged_at_first)
            fail("the first decision after the re-enable wait did not find the output high");
        if (rise_toggles != burst_rises)
            fail("burst on re-enable with the output charged");

        // load again, so the pump must resume
        set_load(25);
        resumed = fall_toggles;
        repeat (100) @(posedge clk);
        if (fall_toggles - resumed < 5)
            fail($sformatf("%0d pump toggles in 100 periods at 25 uA after the re-enable",
                fall_toggles - resumed));

        // Disable for 3 us at full load, so that the output falls far below its trip point,
        // then enable again: this time the burst must run.
        phase = "discharged re-enable";
        set_load(50);
        #13 en = 1'b0;
        repeat (60) @(posedge clk);
        #9 enable();
        set_load(25);
        repeat (150) @(posedge clk);
        if (rise_toggles == burst_rises)
            fail("no burst on re-enable from a discharged output");

        // A part powered up with EN high may hold any register state. The worst found is the
        // flag set with ena_fall low, which keeps the wait in reset, and the pump must still
        // restart from it. The upset is forced between a CLK rise and the next fall, so the
        // reference restarts its count there as it does at an ENA rise.
        phase = "upset state";
        @(posedge clk);
        #5 force dut.phasegen.flag = 1'b1;
        force dut.phasegen.ena_fall = 1'b0;
        #1 release dut.phasegen.flag;
        release dut.phasegen.ena_fall;
        falls = 0;
        burst = 1'b0;
        flagged = 1'b1;
        pha_checked = pha_events;
        upset = fall_toggles;
        repeat (40) @(posedge clk);
        if (fall_toggles == upset)
            fail("the pump did not restart from the upset state");

        // disabled again
        phase = "disabled";
        #21 en = 1'b0;
        repeat (6) @(posedge clk);

        if (waited_toggles != 0)
            fail($sformatf("%0d toggles inside the enable wait", waited_toggles));
        $display("checked %0d toggles, %0d of them rising, %0.3f V at the end", toggles,
            rise_toggles, vout);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
