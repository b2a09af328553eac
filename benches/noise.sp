* noise: input-referred noise of the core in the tracking phase
.include cells/sugar_lift.spice

vdd VDD 0 {vdd}
vss VSS 0 0

* reference and tap
vrefsrc VREFSRC 0 {vref}
rref VREFSRC VREF 5k
vtapsrc TAPSRC 0 {vref} ac 1
rtap TAPSRC TAP 30k
vtop VTOP 0 2.8
xctop VTOP TAP sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
xcbot TAP VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* tracking phase held by kit cells: PHOS low, PHL low, ENA high
xphos VDD VSS VSS VDD VDD PHOS sky130_fd_sc_hd__inv_2
xphosb VDD VSS VSS VDD VDD PHOSB sky130_fd_sc_hd__buf_2
xphl VDD VSS VSS VDD VDD PHL sky130_fd_sc_hd__inv_2
xphlb VDD VSS VSS VDD VDD PHLB sky130_fd_sc_hd__buf_2
xena VDD VSS VSS VDD VDD ENA sky130_fd_sc_hd__buf_2
xcore VDD VSS TAP VREF PHOS PHOSB PHL PHLB ENA DEC core

* hold capacitors at their settled level; their sampled kT/C is added below
vk1 xcore.xloop.K1 0 1.2 ac 0
vk2 xcore.xloop.K2 0 1.2 ac 0

* kT/C reference at the simulated temperature, 0.300 pF like one hold capacitor, through a poly
* resistor so that the run also shows that res_high_po makes noise
vktc KTCSRC 0 0 ac 0
xrktc KTCSRC KTC VSS sky130_fd_pr__res_high_po w=0.35 l=100
cktc KTC 0 0.300p

.control
op
let ocm = v(xcore.xloop.o1)
alter vk1 dc = $&ocm
alter vk2 dc = $&ocm

* gain from TAP and from the held correction to Y1 - Y2
ac lin 1 100k 100k
let again = mag(v(xcore.xcomp.l1) - v(xcore.xcomp.l2))
set gainval = "$&again"
alter vtapsrc acmag = 0
alter vk1 acmag = 0.5
alter vk2 acmag = 0.5
alter @vk2[acphase] = 180
ac lin 1 100k 100k
let hgain = mag(v(xcore.xcomp.l1) - v(xcore.xcomp.l2))
set holdgain = "$&hgain"
alter vk1 acmag = 0
alter vk2 acmag = 0
alter vtapsrc acmag = 1

* integrated from 1 MHz to 10 GHz: the offset phase of every 50 ns period removes slower noise
noise v(xcore.xcomp.l1, xcore.xcomp.l2) vtapsrc dec 20 1meg 10g
let vout = onoise_total
set outval = "$&vout"
let noisemv = $outval / $gainval * 1e3
set noiseval = "$&noisemv"
echo "noise_mv = $noiseval"

* white input-referred density at 1 MHz, for the sampled term
setplot noise2
let sin = onoise_spectrum[0] / $gainval
set sinval = "$&sin"

noise v(KTC) vktc dec 10 1 1g
setplot noise5
let ktc = onoise_total
set ktcval = "$&ktc"
* both hold capacitors sample kT/C, referred to the input by the held-correction gain over the tracking gain
let ktcmv = sqrt(2) * $ktcval * $holdgain / $gainval * 1e3
set ktcmvval = "$&ktcmv"
echo "ktc_hold_mv = $ktcmvval"
let ktcuv = $ktcval * 1e6
echo poly resistor check: $&ktcuv uV rms on 0.3 pF
* the loop samples the input noise in its own bandwidth, 1/(4 tau) with tau about 4 ns
let sampmv = $sinval * sqrt(1 / (4 * 4e-9)) * 1e3
echo "sampled_input_mv = $&sampmv"
let totalmv = sqrt($noiseval^2 + $ktcmvval^2 + sampmv^2)
echo "noise_total_mv = $&totalmv"
.endc
.end
