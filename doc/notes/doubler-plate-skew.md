# A late falling plate was pushed above VDD

The first version of the new decode made PREB from NOR(PHB, PREA), so the falling plate lagged the rising one by a gate delay. For that time the charging switch of the still-high side was already on, and the plate, held only by a weakening PMOS, was lifted 60 to 90 mV above VDD with everything on its side. Both pre-drivers now pass one inverter and one gate (PREA = NAND(PHA, PHBN), PREB = NOR(PHB, PHAN)), and the pump bench feeds both phases through matched buffers and the phase generator's and2_2, which left 20 to 30 mV of excursion beyond the rails during the swaps.

That residue still fails thin_stress_v at ff_hot (2.007 V against 1.98 V), because there VDD itself is at the limit.

Shown by `signoff sim signoff/sugar_lift.toml pump --corner ff_hot` and by scratch runs that printed the plate excursions.
