* clk_buf testbench: phase select, fine delay, even-to-odd spacing, duty, clk_fix and power
.param vcm=1.25 vamp=0.25 fclk=625e6 rsrc=1k

* SUPPLIES
vsup vdd 0 {vdd}
vsup_bias vdd_bias 0 {vdd}
vss vss 0 0
iibias vdd_bias ibias 10u

* RING PHASES
* Four sinusoidal pairs 45 degrees apart through the ring's output resistance. The series PWL
* sources start every pair at its common mode and fade out in 1 ns, so the operating point
* charges the block's coupling capacitors as they would be in steady state.
vph0p sine0p 0 sin({vcm} {vamp} {fclk} 0 0 0)
vph0n sine0n 0 sin({vcm} {vamp} {fclk} 0 0 180)
vph45p sine45p 0 sin({vcm} {vamp} {fclk} 0 0 -45)
vph45n sine45n 0 sin({vcm} {vamp} {fclk} 0 0 135)
vph90p sine90p 0 sin({vcm} {vamp} {fclk} 0 0 -90)
vph90n sine90n 0 sin({vcm} {vamp} {fclk} 0 0 90)
vph135p sine135p 0 sin({vcm} {vamp} {fclk} 0 0 -135)
vph135n sine135n 0 sin({vcm} {vamp} {fclk} 0 0 45)
vstart0p src0p sine0p pwl(0 0 1n 0)
vstart0n src0n sine0n pwl(0 0 1n 0)
vstart45p src45p sine45p pwl(0 {0.70711*vamp} 1n 0)
vstart45n src45n sine45n pwl(0 {-0.70711*vamp} 1n 0)
vstart90p src90p sine90p pwl(0 {vamp} 1n 0)
vstart90n src90n sine90n pwl(0 {-vamp} 1n 0)
vstart135p src135p sine135p pwl(0 {0.70711*vamp} 1n 0)
vstart135n src135n sine135n pwl(0 {-0.70711*vamp} 1n 0)
rsrc0p src0p ph0p {rsrc}
rsrc0n src0n ph0n {rsrc}
rsrc45p src45p ph45p {rsrc}
rsrc45n src45n ph45n {rsrc}
rsrc90p src90p ph90p {rsrc}
rsrc90n src90n ph90n {rsrc}
rsrc135p src135p ph135p {rsrc}
rsrc135n src135n ph135n {rsrc}
cw_ph0p ph0p 0 10f
cw_ph0n ph0n 0 10f
cw_ph45p ph45p 0 10f
cw_ph45n ph45n 0 10f
cw_ph90p ph90p 0 10f
cw_ph90n ph90n 0 10f
cw_ph135p ph135p 0 10f
cw_ph135n ph135n 0 10f

* CONTROLS
vsel2 sel2 0 0
vsel1 sel1 0 0
vsel0 sel0 0 0
vfine2 fine2 0 0
vfine1 fine1 0 0
vfine0 fine0 0 0

* DEVICE UNDER TEST
Xdut ph0p ph0n ph45p ph45n ph90p ph90n ph135p ph135n sel2 sel1 sel0 fine2 fine1 fine0 ibias
+ clk_e clk_o clk_fix vdd vss clk_buf

* LOADS
* clk_e and clk_o: three slicer clock inputs and a demux at 10 fF each, 20 fF of wire.
* clk_fix: the divider and two demux at 10 fF each, 20 fF of wire.
cload_e clk_e 0 60f
cload_o clk_o 0 60f
cload_fix clk_fix 0 50f

.control
set num_threads=1
op
setplot const
let vsupply = op1.v(vdd)
let vh = vsupply/2
let period = 1.6e-9
let ui = 0.8e-9

* Runs 0-7 step phase_sel at fine 0, runs 8-14 step fine at phase_sel 0, runs 15-18 move the
* input common mode and swing at phase_sel 0 and fine 0.
compose run_sel values 0 1 2 3 4 5 6 7 0 0 0 0 0 0 0 0 0 0 0
compose run_fine values 0 0 0 0 0 0 0 0 1 2 3 4 5 6 7 0 0 0 0
compose run_cm values 1.25 1.25 1.25 1.25 1.25 1.25 1.25 1.25 1.25 1.25 1.25 1.25 1.25 1.25 1.25 0.9 0.9 1.6 1.6
compose run_amp values 0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.125 0.5 0.125 0.5
let runs = length(run_sel)
let delay = vector(runs)
let spacing = vector(runs)
let duty_e = vector(runs)
let duty_o = vector(runs)
let fix_delay = vector(runs)
let power = vector(runs)
let fine_delay = vector(8)
let sel_delay = vector(8)

let r = 0
while r < runs
  let s = run_sel[r]
  let fn = run_fine[r]
  let cm = run_cm[r]
  let amp = run_amp[r]
  let b = floor(s/4)*vsupply
  alter vsel2 dc = $&b
  let b = (floor(s/2) - 2*floor(s/4))*vsupply
  alter vsel1 dc = $&b
  let b = (s - 2*floor(s/2))*vsupply
  alter vsel0 dc = $&b
  let b = floor(fn/4)*vsupply
  alter vfine2 dc = $&b
  let b = (floor(fn/2) - 2*floor(fn/4))*vsupply
  alter vfine1 dc = $&b
  let b = (fn - 2*floor(fn/2))*vsupply
  alter vfine0 dc = $&b
  alter @vph0p[sin] = [ $&cm $&amp 625e6 0 0 0 ]
  alter @vph0n[sin] = [ $&cm $&amp 625e6 0 0 180 ]
  alter @vph45p[sin] = [ $&cm $&amp 625e6 0 0 -45 ]
  alter @vph45n[sin] = [ $&cm $&amp 625e6 0 0 135 ]
  alter @vph90p[sin] = [ $&cm $&amp 625e6 0 0 -90 ]
  alter @vph90n[sin] = [ $&cm $&amp 625e6 0 0 90 ]
  alter @vph135p[sin] = [ $&cm $&amp 625e6 0 0 -135 ]
  alter @vph135n[sin] = [ $&cm $&amp 625e6 0 0 45 ]
  let start = 0.70711*amp
  alter @vstart45p[pwl] = [ 0 $&start 1e-9 0 ]
  alter @vstart135p[pwl] = [ 0 $&start 1e-9 0 ]
  let start = -0.70711*amp
  alter @vstart45n[pwl] = [ 0 $&start 1e-9 0 ]
  alter @vstart135n[pwl] = [ 0 $&start 1e-9 0 ]
  alter @vstart90p[pwl] = [ 0 $&amp 1e-9 0 ]
  let start = -amp
  alter @vstart90n[pwl] = [ 0 $&start 1e-9 0 ]
  tran 1p 26n 0 2p

* CROSSINGS OF THE SELECTED PHASE AND OF PH0 AT THE BLOCK PINS
  let tstart = 10*period
  let t0 = -1
  let t45 = -1
  let t90 = -1
  let t135 = -1
  meas tran t0 when v(ph0p)=v(ph0n) rise=1 td=$&tstart
  meas tran t45 when v(ph45p)=v(ph45n) rise=1 td=$&tstart
  meas tran t90 when v(ph90p)=v(ph90n) rise=1 td=$&tstart
  meas tran t135 when v(ph135p)=v(ph135n) rise=1 td=$&tstart
  if t0 < 0 or t45 < 0 or t90 < 0 or t135 < 0
    echo "error: an input phase has no crossing in run $&r"
    quit 1
  end
  let crossings = vector(8)
  let crossings[0] = t0
  let crossings[1] = t45
  let crossings[2] = t90
  let crossings[3] = t135
  let crossings[4] = t0 + period/2
  let crossings[5] = t45 + period/2
  let crossings[6] = t90 + period/2
  let crossings[7] = t135 + period/2
  let tref = crossings[s]

* OUTPUT EDGES
  let te = -1
  let te_fall = -1
  let te_next = -1
  let to = -1
  let to_fall = -1
  let tfix = -1
* Delays run past one period at the slow corners, so an edge is searched from 0.25 ns after its
* crossing, which no path through the converters can beat. Figures are valid up to 1.85 ns.
  let tsearch = tref + 0.25e-9
  let tsearch_fix = t0 + 0.25e-9
  meas tran te when v(clk_e)=$&vh rise=1 td=$&tsearch
  meas tran te_fall when v(clk_e)=$&vh fall=1 td=$&te
  meas tran to when v(clk_o)=$&vh rise=1 td=$&te
  meas tran to_fall when v(clk_o)=$&vh fall=1 td=$&to
  meas tran tfix when v(clk_fix)=$&vh rise=1 td=$&tsearch_fix
  let tnext = te + period/4
  meas tran te_next when v(clk_e)=$&vh rise=1 td=$&tnext
  if te < 0 or te_fall < 0 or te_next < 0 or to < 0 or to_fall < 0 or tfix < 0
    echo "error: an output has no edge in run $&r"
    quit 1
  end
  let measured_period = te_next - te
  if abs(measured_period - period) > 10p
    echo "error: clk_e does not run at the input rate in run $&r"
    quit 1
  end
  let delay[r] = te - tref
  let spacing[r] = to - te
  let duty_e[r] = (te_fall - te)/period
  let duty_o[r] = (to_fall - to)/period
  let fix_delay[r] = tfix - t0

* SUPPLY POWER OVER FOUR PERIODS
  let iavg = 1
  let tend = tstart + 4*period
  meas tran iavg avg i(vsup) from=$&tstart to=$&tend
  if iavg > 0
    echo "error: supply current measure failed in run $&r"
    quit 1
  end
  let power[r] = -iavg*vsupply

  let r = r + 1
end

* PHASE SELECT AND FINE DELAY
let k = 0
while k < 8
  let sel_delay[k] = delay[k]
  if k = 0
    let fine_delay[k] = delay[0]
  else
    let fine_delay[k] = delay[7 + k]
  end
  let d_ps = 1e12*sel_delay[k]
  echo clk_buf_delay_sel{$&k}_ps = $&d_ps
  let k = k + 1
end
let k = 0
while k < 8
  let d_ps = 1e12*fine_delay[k]
  let d_ui = fine_delay[k]/ui
  echo clk_buf_delay_fine{$&k}_ps = $&d_ps
  echo clk_buf_delay_fine{$&k}_ui = $&d_ui
  let k = k + 1
end
let k = 1
let step_min = 1
let step_max = -1
let sel_step_min = 1
let sel_step_max = -1
while k < 8
  let step = fine_delay[k] - fine_delay[k - 1]
  if step < step_min
    let step_min = step
  end
  if step > step_max
    let step_max = step
  end
  let step = sel_delay[k] - sel_delay[k - 1]
  if step < sel_step_min
    let sel_step_min = step
  end
  if step > sel_step_max
    let sel_step_max = step
  end
  let k = k + 1
end
let range_ps = 1e12*(fine_delay[7] - fine_delay[0])
let range_ui = (fine_delay[7] - fine_delay[0])/ui
let step_min_ps = 1e12*step_min
let step_max_ps = 1e12*step_max
let sel_step_min_ps = 1e12*sel_step_min
let sel_step_max_ps = 1e12*sel_step_max
echo "clk_buf_fine_range_ps = $&range_ps"
echo "clk_buf_fine_range_ui = $&range_ui"
echo "clk_buf_fine_step_min_ps = $&step_min_ps"
echo "clk_buf_fine_step_max_ps = $&step_max_ps"
echo "clk_buf_sel_step_min_ps = $&sel_step_min_ps"
echo "clk_buf_sel_step_max_ps = $&sel_step_max_ps"

* SPACING AND DUTY OVER THE SELECT AND FINE RUNS
let spacing_worst_ui = spacing[0]/ui
let duty_e_worst = duty_e[0]
let duty_o_worst = duty_o[0]
let k = 0
while k < 15
  let spacing_ui = spacing[k]/ui
  if abs(spacing_ui - 1) > abs(spacing_worst_ui - 1)
    let spacing_worst_ui = spacing_ui
  end
  if abs(duty_e[k] - 0.5) > abs(duty_e_worst - 0.5)
    let duty_e_worst = duty_e[k]
  end
  if abs(duty_o[k] - 0.5) > abs(duty_o_worst - 0.5)
    let duty_o_worst = duty_o[k]
  end
  let k = k + 1
end
let spacing0_ps = 1e12*spacing[0]
echo "clk_buf_spacing_sel0_fine0_ps = $&spacing0_ps"
echo "clk_buf_spacing_worst_ui = $&spacing_worst_ui"
let d = duty_e[0]
echo "clk_buf_duty_e_sel0_fine0 = $&d"
let d = duty_o[0]
echo "clk_buf_duty_o_sel0_fine0 = $&d"
echo "clk_buf_duty_e_worst = $&duty_e_worst"
echo "clk_buf_duty_o_worst = $&duty_o_worst"
let d_ps = 1e12*fix_delay[0]
echo "clk_buf_fix_delay_ps = $&d_ps"
let p_uw = 1e6*power[0]
echo "clk_buf_power_fine0_uw = $&p_uw"
let p_uw = 1e6*power[14]
echo "clk_buf_power_fine7_uw = $&p_uw"

* INPUT COMMON MODE AND SWING
let k = 15
while k < runs
  let cm_mv = 1e3*run_cm[k]
  let swing_mv = 2e3*run_amp[k]
  let d_ps = 1e12*delay[k]
  let sp_ui = spacing[k]/ui
  let de = duty_e[k]
  let fx_ps = 1e12*fix_delay[k]
  echo clk_buf_cm{$&cm_mv}_swing{$&swing_mv}_delay_ps = $&d_ps
  echo clk_buf_cm{$&cm_mv}_swing{$&swing_mv}_spacing_ui = $&sp_ui
  echo clk_buf_cm{$&cm_mv}_swing{$&swing_mv}_duty_e = $&de
  echo clk_buf_cm{$&cm_mv}_swing{$&swing_mv}_fix_delay_ps = $&fx_ps
  let k = k + 1
end
quit 0
.endc
.end
