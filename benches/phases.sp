* phasegen testbench: non-overlapping phases, enable wait and pulse-skip sequence
.include cells/sugar_lift.spice

vdd vdd 0 {vdd}
vss vss 0 0

* stimulus, inverted at the sources
* DEC changes 8 ns after each CLK rise, where the comparator's latch would set it.
vclk clk_in 0 pulse({vdd} 0 25n 0.2n 0.2n 24.8n 50n)
ven en_in 0 pwl(0 {vdd} 60n {vdd} 60.2n 0 1085n 0 1085.2n {vdd} 1160n {vdd} 1160.2n 0)
vdec dec_in 0 pwl(0 0 133n 0 133.2n {vdd} 433n {vdd} 433.2n 0 633n 0 633.2n {vdd}
+ 683n {vdd} 683.2n 0 733n 0 733.2n {vdd} 833n {vdd} 833.2n 0 933n 0 933.2n {vdd}
+ 983n {vdd} 983.2n 0 1683n 0 1683.2n {vdd} 1733n {vdd} 1733.2n 0 1783n 0 1783.2n {vdd})

* kit drivers
xclkdrv clk_in vss vss vdd vdd clk sky130_fd_sc_hd__inv_2
xendrv en_in vss vss vdd vdd en sky130_fd_sc_hd__inv_2
xdecdrv dec_in vss vss vdd vdd dec sky130_fd_sc_hd__inv_2

xdut vdd vss clk en dec phos phosb phl phlb pha phb ena phasegen

* core and doubler gate loads
cphos phos 0 30f
cphosb phosb 0 30f
cphl phl 0 30f
cphlb phlb 0 30f
cpha pha 0 28f
cphb phb 0 31f
cena ena 0 20f

* KLU cuts the run time by about a quarter here, with the same results
.options klu

.control
set num_threads=1
save v(vdd) v(en) v(ena) v(pha) v(phb) v(phos) v(phosb) v(phl) v(phlb) v(xdut.clk_buf) v(xdut.clk_gap) v(xdut.clk_late)
+ v(xdut.ramp)
+ v(xdut.clk_n) v(xdut.wait_done_n) v(xdut.flag_n)

* phase timing over one period, the sixth after ENA rises
* The tracking ramp's bias is off until ENA, so the period is taken once it has settled. The
* delay cells read about 5% long at the default reltol, so this run is tightened.
option reltol=1e-4
tran 1n 480n
let half = v(vdd)[0] / 2
let phos_fall_s = -1
let phl_rise_s = -1
let phl_fall_s = -1
let phos_rise_s = -1
let phos_end_s = -1
let phosb_rise_s = -1
let phosb_fall_s = -1
let phlb_fall_s = -1
let phlb_rise_s = -1
let chain_start_s = -1
let gap_end_s = -1
let chain_end_s = -1
meas tran phos_fall_s when v(phos)=$&half fall=1 td=420n
meas tran phl_rise_s when v(phl)=$&half rise=1 td=420n
meas tran phl_fall_s when v(phl)=$&half fall=1 td=420n
meas tran phos_rise_s when v(phos)=$&half rise=1 td=420n
meas tran phos_end_s when v(phos)=$&half fall=2 td=420n
meas tran phosb_rise_s when v(phosb)=$&half rise=1 td=420n
meas tran phosb_fall_s when v(phosb)=$&half fall=1 td=420n
meas tran phlb_fall_s when v(phlb)=$&half fall=1 td=420n
meas tran phlb_rise_s when v(phlb)=$&half rise=1 td=420n
meas tran chain_start_s when v(xdut.clk_buf)=$&half rise=1 td=420n
meas tran gap_end_s when v(xdut.clk_gap)=$&half rise=1 td=420n
meas tran chain_end_s when v(xdut.clk_late)=$&half rise=1 td=420n
if phos_fall_s > 0 & phl_rise_s > phos_fall_s & phl_fall_s > phl_rise_s & phos_rise_s > phl_fall_s & phos_end_s > phos_rise_s
  let offset_phase_ns = (phos_end_s - phos_rise_s) * 1e9
  let tracking_ns = (phl_rise_s - phos_fall_s) * 1e9
  let gap_ns = (phos_rise_s - phl_fall_s) * 1e9
  if tracking_ns < gap_ns
    let gap_ns = tracking_ns
  end
  echo "offset_phase_ns = $&offset_phase_ns"
  echo "tracking_ns = $&tracking_ns"
  echo "gap_ns = $&gap_ns"
  if phosb_rise_s > 0 & phosb_fall_s > 0 & phlb_fall_s > 0 & phlb_rise_s > 0
    let skew1 = abs(phosb_rise_s - phos_fall_s)
    let skew2 = abs(phosb_fall_s - phos_rise_s)
    let skew3 = abs(phlb_fall_s - phl_rise_s)
    let skew4 = abs(phlb_rise_s - phl_fall_s)
    compose skews values $&skew1 $&skew2 $&skew3 $&skew4
    let pair_skew_ns = vecmax(skews) * 1e9
    echo "pair_skew_ns = $&pair_skew_ns"
  end
end
if chain_start_s > 0 & gap_end_s > chain_start_s & chain_end_s > gap_end_s
  let delay_cell_ns = (gap_end_s - chain_start_s) * 1e9 / 4
  let ramp_stage_ns = (chain_end_s - gap_end_s) * 1e9
  echo "delay_cell_ns = $&delay_cell_ns"
  echo "ramp_stage_ns = $&ramp_stage_ns"
end

* tracking ramp at its rails, low when PHL falls and high again when the next period starts
if phl_fall_s > 0 & phos_end_s > phl_fall_s
  let ramp_low = -1
  let ramp_high = -1
  meas tran ramp_low find v(xdut.ramp) at=$&phl_fall_s
  meas tran ramp_high find v(xdut.ramp) at=$&phos_end_s
  if ramp_low > -1 & ramp_high > -1
    let ramp_rail_mv = 1000 * abs(ramp_low)
    if abs(v(vdd)[0] - ramp_high) > abs(ramp_low)
      let ramp_rail_mv = 1000 * abs(v(vdd)[0] - ramp_high)
    end
    echo "ramp_rail_mv = $&ramp_rail_mv"
  end
end

* enable sequence at the default tolerance
option reltol=1e-3
tran 1n 1840n 0 4n
let half = v(vdd)[0] / 2
let low = v(vdd)[0] / 5
let high = v(vdd)[0] * 4 / 5

* enable wait, in whole periods from ENA rise to the first pump toggle
let ena_rise_s = -1
let first_toggle_s = -1
meas tran ena_rise_s when v(ena)=$&half rise=1
meas tran first_toggle_s when v(pha)=$&half cross=1
if ena_rise_s > 0 & first_toggle_s > ena_rise_s
  let wait_periods = floor((first_toggle_s - ena_rise_s) / 50n)
  echo "wait_periods = $&wait_periods"
end

* sequence gates' hold, from each gate's clock edge to its own enable falling
* The enables' edges are found from the vectors, not by meas, so that a register that
* never sets still leaves sequence_errors printed. The clock is an exact 50 ns period,
* so the edge before a change is found by arithmetic.
let clk_rise_s = -1
let clk_n_rise_s = -1
meas tran clk_rise_s when v(xdut.clk_buf)=$&half rise=1
meas tran clk_n_rise_s when v(xdut.clk_n)=$&half rise=1
let samples = length(time)
let places = vector(samples)
let wait_index = vecmin(places + samples * (v(xdut.wait_done_n) gt half))
let flag_index = vecmin(places + samples * (v(xdut.flag_n) gt half))
if clk_rise_s > 0 & clk_n_rise_s > 0 & wait_index > 0 & wait_index < samples & flag_index > 0 & flag_index < samples
  let i0 = wait_index - 1
  let v0 = v(xdut.wait_done_n)[$&i0]
  let v1 = v(xdut.wait_done_n)[$&wait_index]
  let wait_off_s = time[$&i0] + (time[$&wait_index] - time[$&i0]) * (v0 - half) / (v0 - v1)
  let i0 = flag_index - 1
  let v0 = v(xdut.flag_n)[$&i0]
  let v1 = v(xdut.flag_n)[$&flag_index]
  let flag_off_s = time[$&i0] + (time[$&flag_index] - time[$&i0]) * (v0 - half) / (v0 - v1)
  let wait_hold = wait_off_s - clk_rise_s - 50n * floor((wait_off_s - clk_rise_s) / 50n)
  let flag_hold = flag_off_s - clk_n_rise_s - 50n * floor((flag_off_s - clk_n_rise_s) / 50n)
  let gate_hold_ns = wait_hold * 1e9
  if flag_hold < wait_hold
    let gate_hold_ns = flag_hold * 1e9
  end
  echo "gate_hold_ns = $&gate_hold_ns"
end

* expected toggles for the decision used at each CLK fall (50 ns times k)
* The last two windows repeat the flag and a single toggle after the re-enable, which
* shows that every register stopped by its clock gate has its clock back.
compose expect values 0 0 0 0 0 0 0 0 0 0 0 2 2 0 1 0 0 1 1 0 1 1 0 0 0 0 0 0 0 0 0 0 0 2 0 1 0

* PHA edges while ENA is high, one per pump toggle
let points = length(time)
let last = points - 1
let before = points - 2
let time1 = time[1,$&last]
let pha_now = v(pha)[1,$&last] gt half
let pha_prev = v(pha)[0,$&before] gt half
let toggled = abs(pha_now - pha_prev) * (v(ena)[1,$&last] gt half)
let pha1 = v(pha)[1,$&last]
let phb1 = v(phb)[1,$&last]
let en1 = v(en)[1,$&last]
let ena1 = v(ena)[1,$&last]

* PHA and PHB low while disabled, complementary while running
* The edges of EN and ENA themselves are left out for 3 ns or 10 ns.
let settled = (time1 lt 1085n) + (time1 gt 1088n)
let idle = ((en1 lt half) * settled + (en1 gt half) * (ena1 lt low)) gt 0
let idle_bad = idle * (((pha1 gt low) + (phb1 gt low)) gt 0)
let running = (ena1 gt high) * ((time1 lt 120n) + (time1 gt 130n)) * ((time1 lt 1220n) + (time1 gt 1230n))
let same = (pha1 gt high) * (phb1 gt high) + (pha1 lt low) * (phb1 lt low)
let run_bad = running * same

* one error for each decision window that breaks any rule
let errors = 0
let k = 0
while k < length(expect)
  let start = 50n * k - 10n
  let stop = start + 50n
  let window = (time1 ge start) * (time1 lt stop)
  let count = mean(toggled * window) * length(window)
  let bad = 0
  if abs(count - expect[k]) > 0.5
    let bad = 1
  end
  if vecmax(idle_bad * window) > 0
    let bad = 1
  end
  if vecmax(run_bad * window) > 0
    let bad = 1
  end
  if bad > 0
    let want = expect[k]
    echo "window $&k toggles $&count expected $&want"
  end
  let errors = errors + bad
  let k = k + 1
end
echo "sequence_errors = $&errors"
.endc
.end
