// Real-number model of sugar-lift, one decision and at most two transfers a clock period
`timescale 1ns / 1ps

// The analog blocks: divider, comparator and doubler on one output node.
// VOUT is held as a value at the time of its last event and droops exactly
// between events into the load and the divider's string, so the model only
// wakes at clock, latch and phase edges. Every parameter comes from the file
// that +params names, which the block runs of a corner write.
module sugar_lift_analog (
    input logic clk,
    input logic latch,
    input logic ena,
    input logic pha,
    input logic phb,
    input logic [3:0] trim,
    output logic dec,
    output real vout
);
    localparam int MAX_LEVELS = 16;

    // parameters of the corner
    real vdd;
    real vref;
    real offset;
    real noise;
    real c_idle;
    real r_divider;
    real i_leak;
    real tracking_ns;
    real ratio [0:15];
    int levels;
    real pump_vout [0:MAX_LEVELS-1];
    real pump_charge [0:MAX_LEVELS-1];
    real pump_supply [0:MAX_LEVELS-1];

    // operating point and state
    real iload;
    integer seed;
    real updated;
    real supply_charge;
    real tap;
    real difference;
    int transfers;
    real vout_before;
    event stepped;
    logic plate;
    bit seen_ratio [0:15];

    // pump tables, piecewise linear and extended along their end segments
    function automatic int segment(input real level);
        int i;
        i = 0;
        while (i < levels - 2 && level > pump_vout[i + 1])
            i = i + 1;
        return i;
    endfunction

    function automatic real charge_at(input real level);
        int i;
        i = segment(level);
        return pump_charge[i] + (pump_charge[i + 1] - pump_charge[i])
            * (level - pump_vout[i]) / (pump_vout[i + 1] - pump_vout[i]);
    endfunction

    function automatic real supply_at(input real level);
        int i;
        i = segment(level);
        return pump_supply[i] + (pump_supply[i + 1] - pump_supply[i])
            * (level - pump_vout[i]) / (pump_vout[i + 1] - pump_vout[i]);
    endfunction

    // Output at time t with no event since the last one. The divider's string
    // is a resistor to VSS and the rest of the load a constant current, so
    // the droop is an exponential toward -iload R.
    function automatic real level_at(input real t);
        real floor_level;
        floor_level = -(iload + i_leak) * r_divider;
        return floor_level + (vout - floor_level) * $exp(-(t - updated) * 1e-9 / (r_divider * c_idle));
    endfunction

    task automatic advance;
        vout = level_at($realtime);
        updated = $realtime;
    endtask

    // A word read by %s sits at the low end of the vector, so its first
    // character is the highest byte that is not zero.
    function automatic bit comment(input reg [8*16-1:0] word);
        for (int i = 15; i >= 0; i--)
            if (word[8*i +: 8] != 8'h00)
                return word[8*i +: 8] == "#";
        return 0;
    endfunction

    // parameter file
    task automatic load(input string path);
        integer file;
        integer code;
        reg [8*16-1:0] key;
        reg [8*256-1:0] rest;
        real value;
        real charge;
        real supply;
        int found;
        bit seen_vref, seen_offset, seen_noise, seen_c, seen_r, seen_leak, seen_tracking, seen_vdd;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model: no parameter file %s", path);
        levels = 0;
        for (int i = 0; i < 16; i++)
            seen_ratio[i] = 0;
        {seen_vref, seen_offset, seen_noise, seen_c, seen_r, seen_leak, seen_tracking, seen_vdd} = '0;
        while (!$feof(file)) begin
            found = $fscanf(file, "%s", key);
            if (found != 1)
                break;
            if (comment(key)) begin
                found = $fgets(rest, file);
                continue;
            end
            case (key)
                "vdd": begin found = $fscanf(file, "%f", vdd); seen_vdd = 1; end
                "vref": begin found = $fscanf(file, "%f", vref); seen_vref = 1; end
                "offset": begin found = $fscanf(file, "%f", offset); seen_offset = 1; end
                "noise": begin found = $fscanf(file, "%f", noise); seen_noise = 1; end
                "c_idle": begin found = $fscanf(file, "%f", c_idle); seen_c = 1; end
                "r_divider": begin found = $fscanf(file, "%f", r_divider); seen_r = 1; end
                "i_leak": begin found = $fscanf(file, "%f", i_leak); seen_leak = 1; end
                "tracking_ns": begin found = $fscanf(file, "%f", tracking_ns); seen_tracking = 1; end
                "ratio": begin
                    found = $fscanf(file, "%d %f", code, value) - 1;
                    if (found != 1 || code < 0 || code > 15)
                        $fatal(1, "model: bad ratio line in %s", path);
                    ratio[code] = value;
                    seen_ratio[code] = 1;
                end
                "pump": begin
                    found = $fscanf(file, "%f %f %f", value, charge, supply) - 2;
                    if (found != 1 || levels == MAX_LEVELS)
                        $fatal(1, "model: bad pump line in %s", path);
                    if (levels > 0 && value <= pump_vout[levels - 1])
                        $fatal(1, "model: pump levels in %s do not rise", path);
                    pump_vout[levels] = value;
                    pump_charge[levels] = charge;
                    pump_supply[levels] = supply;
                    levels = levels + 1;
                end
                default: $fatal(1, "model: unknown key %s in %s", key, path);
            endcase
            if (found != 1)
                $fatal(1, "model: no value for %s in %s", key, path);
        end
        $fclose(file);

        if (!(seen_vref && seen_offset && seen_noise && seen_c && seen_r && seen_leak && seen_tracking && seen_vdd))
            $fatal(1, "model: %s lacks a scalar parameter", path);
        for (int i = 0; i < 16; i++)
            if (!seen_ratio[i])
                $fatal(1, "model: %s has no ratio for code %0d", path, i);
        if (levels < 2)
            $fatal(1, "model: %s holds %0d pump levels, fewer than two", path, levels);
        if (c_idle <= 0 || r_divider <= 0)
            $fatal(1, "model: %s gives a capacitance or resistance that is not positive", path);
    endtask

    initial begin
        string path;
        real supply;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "model: no +params=FILE");
        load(path);
        // The pump table holds the corner's supply, so another one cannot be asked for.
        if ($value$plusargs("vdd=%f", supply) && (supply - vdd > 1e-3 || vdd - supply > 1e-3))
            $fatal(1, "model: +vdd=%g differs from the %g V of %s", supply, vdd, path);
        if (!$value$plusargs("iload_ua=%f", iload))
            $fatal(1, "model: no +iload_ua=N");
        iload = iload * 1e-6;
        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "model: no +seed=N");
        if ($test$plusargs("noiseless"))
            noise = 0.0;
        if (!$value$plusargs("vout_start=%f", vout))
            vout = 0.0;
        updated = 0.0;
        supply_charge = 0.0;
        transfers = 0;
        dec = 1'b0;
        plate = 1'b0;
    end

    // comparator
    // DEC high asks for a toggle. The offset is the input-referred trip point,
    // so the comparator finds the output low while TAP lies below VREF + offset.
    always @(posedge latch) begin
        advance;
        tap = vout * ratio[trim];
        difference = tap - vref - offset + noise * $dist_normal(seed, 0, 1000000) * 1e-6;
        if (ena)
            dec <= difference < 0.0;
    end

    always @(negedge ena)
        dec <= 1'b0;

    // doubler
    // Only a change of the plate state moves charge. The decode raises plate A
    // for PHA high and PHB low alone, so PHB rising with ENA moves nothing.
    // The table holds the charge into a held output, and after a toggle the
    // flying capacitor stays on VOUT, so the step divides it by Cout + Cfly.
    always @(pha or phb) begin
        if ((pha & ~phb) != plate) begin
            plate = pha & ~phb;
            advance;
            vout_before = vout;
            supply_charge = supply_charge + supply_at(vout);
            vout = vout + charge_at(vout) / c_idle;
            transfers = transfers + 1;
            -> stepped;
        end
    end

    // output between events
    always @(clk)
        advance;
endmodule

// The macro: the phase generator's logic around the analog blocks, with the
// tracking stage as a delay from the CLK rise to the latch instant.
module sugar_lift_model (
    input logic clk,
    input logic en,
    input logic [3:0] trim,
    output logic ena,
    output logic pha,
    output logic phb,
    output logic dec,
    output real vout
);
    logic clk_late = 1'b0;
    logic latch;

    always @(clk)
        clk_late <= #(analog.tracking_ns) clk;
    assign latch = clk & clk_late;

    phasegen_logic phasegen (
        .clk(clk), .en(en), .dec(dec), .ena(ena), .pha(pha), .phb(phb)
    );

    sugar_lift_analog analog (
        .clk(clk), .latch(latch), .ena(ena), .pha(pha), .phb(phb), .trim(trim),
        .dec(dec), .vout(vout)
    );
endmodule
