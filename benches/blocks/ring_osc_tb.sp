ring_osc block testbench

* checks = 0 makes the first run alone, without the supply step
.param code=200 checks=1
.param scale=1 drop=50m tstep=40n tedge=1n tstop=100n
.param rsup=0.1
.csparam tstep_s={tstep}
.csparam tstop_s={tstop}
.csparam vdd_s={vdd}
.csparam checks_s={checks}

* CODE BITS
.param b8={floor(code/256)-2*floor(code/512)} b7={floor(code/128)-2*floor(code/256)}
.param b6={floor(code/64)-2*floor(code/128)} b5={floor(code/32)-2*floor(code/64)}
.param b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

* SUPPLIES
* The ring has its own supply so that its power can be read. Both supplies take the same step.
.param vtop={vdd*scale} vlow={vdd*scale-drop*checks}
vsup sup 0 pwl(0 {vtop} {tstep} {vtop} {tstep+tedge} {vlow})
rsup sup vdd {rsup}
vsup_ring sup_ring 0 pwl(0 {vtop} {tstep} {vtop} {tstep+tedge} {vlow})
rsup_ring sup_ring vdd_ring {rsup}

* BIAS
iref vdd iref 50u
xbias iref ib_ctle ib_comp ib_pulse ib_ring ib_buf ib_th0 ib_th1 ib_th2 ib_th3 ib_th4 ib_th5 vdd 0 bias
cw_ib_ring ib_ring 0 10f

* RING
vb8 ring8 0 {b8*vtop}
vb7 ring7 0 {b7*vtop}
vb6 ring6 0 {b6*vtop}
vb5 ring5 0 {b5*vtop}
vb4 ring4 0 {b4*vtop}
vb3 ring3 0 {b3*vtop}
vb2 ring2 0 {b2*vtop}
vb1 ring1 0 {b1*vtop}
vb0 ring0 0 {b0*vtop}
xring ring8 ring7 ring6 ring5 ring4 ring3 ring2 ring1 ring0 ib_ring iring iring_pg tail2
+ ph0p ph0n ph45p ph45n ph90p ph90n ph135p ph135n vdd_ring 0 ring_osc

* PHASE ROUTING
cw_ph0p ph0p 0 10f
cw_ph0n ph0n 0 10f
cw_ph45p ph45p 0 10f
cw_ph45n ph45n 0 10f
cw_ph90p ph90p 0 10f
cw_ph90n ph90n 0 10f
cw_ph135p ph135p 0 10f
cw_ph135n ph135n 0 10f

* EDGE PATH, INJECTOR AND PHASE DETECTOR
* pulse_gen has no data edges (pw 3) and starves on iring_pg. v2i has inj 0 and its pulse inputs
* held; phase_det gets pulse_gen's idle tap at pdtrim 8.
xpg 0 vdd 0 vdd vdd iring_pg pulse_p pulse_n tap_p vdd 0 pulse_gen
cw_pulse_p pulse_p 0 30f
cw_pulse_n pulse_n 0 30f
xv2i 0 vdd 0 0 0 0 iring ph135p ph135n ph0p ph0n tail2 vdd 0 v2i
xpd tap_p vdd 0 0 0 ib_pulse ph0p ph0n ph45p ph45n ph90p ph90n ph135p ph135n early vdd 0 phase_det
cw_early early 0 5f

* CLOCK BUFFER AND DIVIDER
xbuf ph0p ph0n ph45p ph45n ph90p ph90n ph135p ph135n 0 0 0 0 0 0 ib_buf clk_e clk_o clk_fix vdd 0 clk_buf
xdiv clk_fix clk2 clk_sym clk_word vdd 0 clk_div
cw_clk_e clk_e 0 20f
cw_clk_o clk_o 0 20f
cw_clk_fix clk_fix 0 40f

.control
set num_threads=1
let settle = 25e-9

* STEP RUN
save v(ph0p) v(ph0n) i(vsup_ring) @m.xring.xiring_pg.msky130_fd_pr__nfet_01v8[id]
tran 5p $&tstop_s 0 5p
let d = v(ph0p) - v(ph0n)

* frequency before the step
let k = 1
let n = 0
let t_first = -1
let t_last = -1
let tk = 0
while tk < tstep_s
  if n > 1
    if t_last + 1.5 * (t_last - t_first) / (n - 1) > tstop_s
      break
    end
  end
  let tk = -1
  meas tran tk when d=0 rise=$&k td=$&settle > /dev/null
  if tk <= 0
    break
  end
  if tk < tstep_s
    if n = 0
      let t_first = tk
    end
    let t_last = tk
    let n = n + 1
  end
  let k = k + 1
end
if n < 4
  echo "error: the ring does not oscillate before the step"
  quit 1
end
let f0 = (n - 1) / (t_last - t_first)

* cycle by cycle, through the step
* A crossing is looked for only where one must fall before the end of the run, so a meas that
* fails means the ring stopped.
let spread = 0
let dev = 0
let dev_end = 0
let k = 1
let t_prev = -1
while t_prev + 1.3 / f0 < tstop_s
  let tk = -1
  meas tran tk when d=0 rise=$&k td=$&settle > /dev/null
  if tk <= 0
    echo "error: the ring stopped after $&t_prev s"
    quit 1
  end
  if t_prev > 0
    let fk = 1 / (tk - t_prev)
    let ek = abs(fk / f0 - 1) * 100
    if tk <= tstep_s
      if ek > spread
        let spread = ek
      end
    else
      if ek > dev
        let dev = ek
      end
      let dev_end = (fk / f0 - 1) * 100
    end
  end
  let t_prev = tk
  let k = k + 1
end

* power and iring_pg before the step
let i_ring = 1
let i_pg = -1
let swing = 0
let i_copy = @m.xring.xiring_pg.msky130_fd_pr__nfet_01v8[id]
meas tran i_ring avg i(vsup_ring) from=$&t_first to=$&t_last > /dev/null
meas tran i_pg avg i_copy from=$&t_first to=$&t_last > /dev/null
meas tran swing pp v(ph0p) from=$&t_first to=$&t_last > /dev/null
if i_ring >= 0 or i_pg <= 0 or swing <= 0
  echo "error: supply currents or swing not measured"
  quit 1
end
let power = -i_ring * vdd_s * 1e3
let ipg = i_pg * 1e6
let freq = f0 / 1e6
echo "ring_freq_mhz = $&freq"
echo "ring_power_mw = $&power"
echo "ring_swing_v = $&swing"
echo "ring_iring_pg_ua = $&ipg"
echo "ring_cycle_spread_pct = $&spread"
if checks_s = 0
  quit 0
end
echo "ring_step_dev_pct = $&dev"
echo "ring_step_final_pct = $&dev_end"
let t_period = 1 / f0

* STATIC RUNS
* Each run ends at tstep, before any step, with vdd held 1 % high or low. Vectors do not survive
* a reset, so the period and the window go over in shell variables.
set period = "$&t_period"
set window = "$&settle"
set f_high = 0
set f_low = 0
foreach s 1.01 0.99
  alterparam scale=$s
  reset
  save v(ph0p) v(ph0n)
  tran 5p $&tstep_s 0 5p
  let d = v(ph0p) - v(ph0n)
  let k = 1
  let t_a = -1
  let t_b = -1
  while t_b + 1.3 * $period < tstep_s
    let tk = -1
    meas tran tk when d=0 rise=$&k td=$window > /dev/null
    if tk <= 0
      echo "error: no oscillation at vdd x $s"
      quit 1
    end
    if k = 1
      let t_a = tk
    end
    let t_b = tk
    let k = k + 1
  end
  if k < 4
    echo "error: too few cycles at vdd x $s"
    quit 1
  end
  let f_run = (k - 2) / (t_b - t_a)
  if $s > 1
    set f_high = "$&f_run"
  else
    set f_low = "$&f_run"
  end
end
let sens = ($f_high / $f_low - 1) * 100 / 2
echo "ring_vdd_sens = $&sens"
.endc
.end
