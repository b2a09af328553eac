# Thick-oxide transfer switches starved the start-up

With the transfer switches gated by the opposite flying node, their gate sits at VDD once that node has recharged, so a thick-oxide PMOS has only VDD - VOUT of drive (1.0 V at tt, 0.82 V at ff_hot) and its source cannot fall below about VDD + |Vtp|. In regulation this still gave 8.9 pC a toggle at tt, but from an empty output VOUT reached only 0.52 V after 1 us of burst at tt, against about 1.8 V for an ideal doubler. Clamping boosted gates to the common well did not help, because the well holds the peak of the flying nodes and the clamped gate stayed near 0.7 V. Each transfer switch now has its own gate node, the top of a 2 pF capacitor on the opposite plate, clamped to VOUT while the switch is off, and the charging switches take their gates from two small kick capacitors that swing between VDD and about 2 VDD. VOUT after 1 us of burst rose to 1.85 V at tt and the charge per toggle to 9.1 pC.

Shown by scratch ngspice runs of the pump bench at tt on the earlier cells; the current figures come from `signoff sim signoff/sugar_lift.toml pump --corner tt`.
