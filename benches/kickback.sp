sugar-lift kickback: TAP against the string's own level with the core clocked
.include cells/sugar_lift.spice
.include trim/typical_trim.spice

* The output is held first above the trip point, where every decision skips, and then below
* it, where every decision pumps. TAP at time zero, before the clock has run, is the string's
* own level. TAP settles with the string's time constant of about 0.6 us, so it is read from
* 2 us after EN for ten periods.
.param vskip=2.83 vpump=2.74
.param enable_at=100n
.param stop={enable_at + 2.5u + 1n}
.csparam stop={stop} vpump={vpump}

.param bit0={trim_code - 2*floor(trim_code/2)}
.param bit1={floor(trim_code/2) - 2*floor(trim_code/4)}
.param bit2={floor(trim_code/4) - 2*floor(trim_code/8)}
.param bit3={floor(trim_code/8)}

* supplies, the bench's drivers on their own
vdd vdd 0 {vdd}
vdrive drive 0 {vdd}
vout vout 0 {vskip}

* 20 MHz clock, enable and code, through kit inverters
vclock nclock 0 pulse({vdd} 0 10n 200p 200p 24.8n 50n)
xclock nclock 0 0 drive drive clk sky130_fd_sc_hd__inv_4
venable nenable 0 pwl(0 {vdd} {enable_at} {vdd} {enable_at + 200p} 0)
xenable nenable 0 0 drive drive en sky130_fd_sc_hd__inv_2
vcode0 ncode0 0 {vdd*(1 - bit0)}
vcode1 ncode1 0 {vdd*(1 - bit1)}
vcode2 ncode2 0 {vdd*(1 - bit2)}
vcode3 ncode3 0 {vdd*(1 - bit3)}
xcode0 ncode0 0 0 drive drive trim0 sky130_fd_sc_hd__inv_2
xcode1 ncode1 0 0 drive drive trim1 sky130_fd_sc_hd__inv_2
xcode2 ncode2 0 0 drive drive trim2 sky130_fd_sc_hd__inv_2
xcode3 ncode3 0 0 drive drive trim3 sky130_fd_sc_hd__inv_2

* reference through 5 kOhm
vreference reference 0 {vref}
rreference reference vref 5k

* the blocks on TAP, with the doubler's drivers as the pump phases' load
xdivider vout 0 vdd trim0 trim1 trim2 trim3 tap divider
xphasegen vdd 0 clk en dec phos phosb phl phlb pha phb ena phasegen
xcore vdd 0 tap vref phos phosb phl phlb ena dec core
cpha pha 0 28f
cphb phb 0 31f

.option klu
.save v(tap) v(en) v(phl) v(dec) v(vdd)
.control
tran 0.2n $&stop
set wr_singlescale
set wr_vecnames
wrdata kickback_skip.txt v(tap) v(en) v(phl) v(dec) v(vdd)
alter vout dc = $&vpump
tran 0.2n $&stop
wrdata kickback_pump.txt v(tap) v(en) v(phl) v(dec) v(vdd)
.endc
.end
