// Stimulus and record of a model run, in the form of the whole-macro benches
`timescale 1ns / 1ps

module sugar_lift_run;
    logic clk = 1'b0;
    logic en = 1'b0;
    logic [3:0] trim;
    logic ena, pha, phb, dec;
    real vout;

    int code;
    real enable_ns, stop_us;
    real step_ua, step_from_us, step_to_us, base_ua;
    string path;
    integer record;

    sugar_lift_model dut (
        .clk(clk), .en(en), .trim(trim), .ena(ena), .pha(pha), .phb(phb), .dec(dec), .vout(vout)
    );

    // 20 MHz clock rising at 10 ns, as in the transistor benches
    initial begin
        #10;
        forever begin
            clk = 1'b1;
            #25;
            clk = 1'b0;
            #25;
        end
    end

    initial begin
        if (!$value$plusargs("code=%d", code) || code < 0 || code > 15)
            $fatal(1, "run: no +code=0..15");
        trim = code[3:0];
        if (!$value$plusargs("stop_us=%f", stop_us))
            $fatal(1, "run: no +stop_us=N");
        if (!$value$plusargs("record=%s", path))
            $fatal(1, "run: no +record=FILE");
        if (!$value$plusargs("enable_ns=%f", enable_ns))
            enable_ns = 100.0;
        record = $fopen(path, "w");
        if (record == 0)
            $fatal(1, "run: cannot write %s", path);
        $fwrite(record, "time v(vout) v(vdd) v(clk) v(en) v(xdut.dec) v(xdut.pha) i(vdd) i(vload) q(vdd)\n");

        #(enable_ns);
        en = 1'b1;
    end

    // load step, from +step_from_us to +step_to_us
    initial begin
        if ($value$plusargs("step_ua=%f", step_ua)) begin
            if (!$value$plusargs("step_from_us=%f", step_from_us) ||
                !$value$plusargs("step_to_us=%f", step_to_us))
                $fatal(1, "run: a load step needs +step_from_us and +step_to_us");
            #0;
            base_ua = dut.analog.iload;
            #(step_from_us * 1000.0);
            dut.analog.advance;
            dut.analog.iload = step_ua * 1e-6;
            #((step_to_us - step_from_us) * 1000.0);
            dut.analog.advance;
            dut.analog.iload = base_ua;
        end
    end

    // Record rows on both sides of every edge and every transfer, between which
    // the output is smooth, and at the stop. The supply column is the doubler's
    // own current, the charge since the last row over its interval.
    real last_time = 0.0;
    real last_charge = 0.0;
    logic [3:0] last_logic = 4'b0000;

    task automatic line(input logic [3:0] levels, input real level, input real current, input real charge);
        real vdd;
        vdd = dut.analog.vdd;
        $fwrite(record, "%.6e %.7e %.4f %.4f %.4f %.4f %.4f %.6e %.6e %.6e\n", $realtime * 1e-9, level, vdd,
                levels[3] ? vdd : 0.0, levels[2] ? vdd : 0.0, levels[1] ? vdd : 0.0, levels[0] ? vdd : 0.0,
                current, dut.analog.iload, charge);
    endtask

    task automatic row(input real level, input real charge);
        real now, current;
        now = $realtime;
        current = 0.0;
        if (now > last_time) begin
            current = -(charge - last_charge) / ((now - last_time) * 1e-9);
            last_time = now;
            last_charge = charge;
        end
        line(last_logic, level, current, charge);
        last_logic = {clk, en, dec, pha};
        line(last_logic, level, current, charge);
    endtask

    initial begin
        #0;
        row(dut.analog.level_at(0.0), 0.0);
    end

    always @(clk or en or dec or pha)
        row(dut.analog.level_at($realtime), dut.analog.supply_charge);

    always @(dut.analog.stepped) begin
        row(dut.analog.vout_before, last_charge);
        row(dut.analog.vout, dut.analog.supply_charge);
    end

    initial begin
        #0;
        #(stop_us * 1000.0);
        row(dut.analog.level_at($realtime), dut.analog.supply_charge);
        $fclose(record);
        $display("transfers = %0d", dut.analog.transfers);
        $finish;
    end
endmodule
