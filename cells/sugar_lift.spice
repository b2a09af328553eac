* sugar-lift top level
.include doubler.spice
.include divider.spice
.include core.spice
.include phasegen.spice

.subckt sugar_lift VDD VSS VOUT VREF CLK EN TRIM0 TRIM1 TRIM2 TRIM3
xdoubler VDD VSS VOUT PHA PHB doubler
xdivider VOUT VSS VDD TRIM0 TRIM1 TRIM2 TRIM3 TAP divider
xcore VDD VSS TAP VREF PHOS PHOSB PHL PHLB ENA DEC core
xphasegen VDD VSS CLK EN DEC PHOS PHOSB PHL PHLB PHA PHB ENA phasegen
.ends sugar_lift
