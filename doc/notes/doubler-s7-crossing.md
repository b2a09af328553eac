# Doubler at the slow, cold, low-capacitance crossing

The doubler was run once outside the sign-off corners at ss transistors, -40 C, 1.62 V, res high and cap low (MIM 11% below nominal, so the flying capacitors are 10.7 pF). The deck is benches/pump.sp behind a hand-made model header for this crossing (the kit's ss FET parameters, high resistor and low capacitor parameters, `.temp -40`, `.param vdd=1.62`), with cells/doubler.spice and the standard-cell netlists included directly.

| Figure | Value |
|---|---|
| charge_pc | 4.31 pC |
| recharge_mv | 0.0034 mV |
| well_forward_mv | 294 mV (start-up part) |
| well_forward_regulated_mv | 135 mV |
| overhead_pc | 1.64 pC |

At 20 MHz the full-rate capacity is 4.31 pC x 20 MHz = 86 uA, so the 52 uA of 50 uA load and 2 uA divider current needs a duty of 52 / 86 = 60%, under the 80% allowed. The charge is taken with VOUT held at 2.80 V and the pump toggling every period, which is the worst case for the charging half.

Command (plain ngspice, one thread, the deck kept under /tmp and not committed):

    cd /tmp/doubler2 && ./run.sh s7 s7_doubler.spice /work/main/benches/pump.sp s7
