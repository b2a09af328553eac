* core: comparator and offset-cancellation loop
.include comparator.spice
.include offset_loop.spice

.subckt core VDD VSS TAP VREF PHOS PHOSB PHL PHLB ENA DEC
xcomp VDD VSS TAP VREF PHOS PHOSB PHL PHLB ENA VBN Y1 Y2 DEC comparator
xloop VDD VSS Y1 Y2 PHOS PHOSB ENA VBN offset_loop
.ends core
