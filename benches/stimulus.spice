* whole-macro stimulus: supplies, clock, enable, code, reference and load
* The including deck sets trim_code, iload and enable_at.

* KLU factors this netlist about three times faster than the default solver.
.option klu

* code bits
.param bit0={trim_code - 2*floor(trim_code/2)}
.param bit1={floor(trim_code/2) - 2*floor(trim_code/4)}
.param bit2={floor(trim_code/4) - 2*floor(trim_code/8)}
.param bit3={floor(trim_code/8)}

* supplies, the bench's drivers on their own
vdd vdd 0 {vdd}
vdrive drive 0 {vdd}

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

* load
vload vout load 0
iload load 0 {iload}

xdut vdd 0 vout vref clk en trim0 trim1 trim2 trim3 sugar_lift

.save v(vout) v(vdd) v(clk) v(en) v(xdut.dec) v(xdut.pha) i(vdd) i(vload)
