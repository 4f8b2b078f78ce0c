* v2i testbench: charge per pulse at inj 15 and inj 4 against inj/16 of the ring reference
.param code=190
.param tp0=32n gap=3.3n width=320p long=3.2n tedge=50p rsrc=500
.csparam half={vdd/2}
.csparam vdd_s={vdd}
.csparam tp0_s={tp0}
.csparam gap_s={gap}

* CODE BITS
.param b8={floor(code/256)-2*floor(code/512)} b7={floor(code/128)-2*floor(code/256)}
.param b6={floor(code/64)-2*floor(code/128)} b5={floor(code/32)-2*floor(code/64)}
.param b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

* SUPPLIES
* Each injector has its own supply so that its power can be read.
vsup vdd 0 {vdd}
vsup_15 vdd_15 0 {vdd}
vsup_4 vdd_4 0 {vdd}

* BIAS
iref vdd iref 50u
xbias iref ib_ctle ib_comp ib_pulse ib_ring_15 ib_ring_4 ib_th0 ib_th1 ib_th2 ib_th3 ib_th4 ib_th5 vdd 0 bias
cw_ib_ring_15 ib_ring_15 0 10f
cw_ib_ring_4 ib_ring_4 0 10f

* PULSE SOURCE
* Six pulses of 0.4 UI at half height, 3.3 ns apart so that they meet the ring at different phases,
* from ideal edges behind the output resistance of pulse_gen's drivers. A last pulse of 3.2 ns gives
* the settled current.
vpulse_p drv_p 0 pwl(0 0
+ {tp0+0*gap} 0 {tp0+0*gap+tedge} {vdd} {tp0+0*gap+width} {vdd} {tp0+0*gap+width+tedge} 0
+ {tp0+1*gap} 0 {tp0+1*gap+tedge} {vdd} {tp0+1*gap+width} {vdd} {tp0+1*gap+width+tedge} 0
+ {tp0+2*gap} 0 {tp0+2*gap+tedge} {vdd} {tp0+2*gap+width} {vdd} {tp0+2*gap+width+tedge} 0
+ {tp0+3*gap} 0 {tp0+3*gap+tedge} {vdd} {tp0+3*gap+width} {vdd} {tp0+3*gap+width+tedge} 0
+ {tp0+4*gap} 0 {tp0+4*gap+tedge} {vdd} {tp0+4*gap+width} {vdd} {tp0+4*gap+width+tedge} 0
+ {tp0+5*gap} 0 {tp0+5*gap+tedge} {vdd} {tp0+5*gap+width} {vdd} {tp0+5*gap+width+tedge} 0
+ {tp0+6*gap} 0 {tp0+6*gap+tedge} {vdd} {tp0+6*gap+long} {vdd} {tp0+6*gap+long+tedge} 0)
vpulse_n drv_n 0 pwl(0 {vdd}
+ {tp0+0*gap} {vdd} {tp0+0*gap+tedge} 0 {tp0+0*gap+width} 0 {tp0+0*gap+width+tedge} {vdd}
+ {tp0+1*gap} {vdd} {tp0+1*gap+tedge} 0 {tp0+1*gap+width} 0 {tp0+1*gap+width+tedge} {vdd}
+ {tp0+2*gap} {vdd} {tp0+2*gap+tedge} 0 {tp0+2*gap+width} 0 {tp0+2*gap+width+tedge} {vdd}
+ {tp0+3*gap} {vdd} {tp0+3*gap+tedge} 0 {tp0+3*gap+width} 0 {tp0+3*gap+width+tedge} {vdd}
+ {tp0+4*gap} {vdd} {tp0+4*gap+tedge} 0 {tp0+4*gap+width} 0 {tp0+4*gap+width+tedge} {vdd}
+ {tp0+5*gap} {vdd} {tp0+5*gap+tedge} 0 {tp0+5*gap+width} 0 {tp0+5*gap+width+tedge} {vdd}
+ {tp0+6*gap} {vdd} {tp0+6*gap+tedge} 0 {tp0+6*gap+long} 0 {tp0+6*gap+long+tedge} {vdd})

* INJECTOR AND RING AT INJ 15
rsrc_p_15 drv_p pulse_p_15 {rsrc}
rsrc_n_15 drv_n pulse_n_15 {rsrc}
cw_pulse_p_15 pulse_p_15 0 10f
cw_pulse_n_15 pulse_n_15 0 10f
xv2i_15 pulse_p_15 pulse_n_15 vdd_15 vdd_15 vdd_15 vdd_15 iring_v_15 ph135p_15 ph135n_15 ph0p_v_15 ph0n_v_15
+ tail2_v_15 vdd_15 0 v2i
vm_iring_15 iring_v_15 iring_15 0  ; current sense only
vm_ph0p_15 ph0p_15 ph0p_v_15 0
vm_ph0n_15 ph0n_15 ph0n_v_15 0
vm_tail2_15 tail2_15 tail2_v_15 0
xring_15 ib_ring_15 iring_15 iring_pg_15 tail2_15
+ ph0p_15 ph0n_15 ph45p_15 ph45n_15 ph90p_15 ph90n_15 ph135p_15 ph135n_15 vdd 0 ring_osc_bits

* INJECTOR AND RING AT INJ 4
rsrc_p_4 drv_p pulse_p_4 {rsrc}
rsrc_n_4 drv_n pulse_n_4 {rsrc}
cw_pulse_p_4 pulse_p_4 0 10f
cw_pulse_n_4 pulse_n_4 0 10f
xv2i_4 pulse_p_4 pulse_n_4 0 vdd_4 0 0 iring_v_4 ph135p_4 ph135n_4 ph0p_v_4 ph0n_v_4 tail2_v_4 vdd_4 0 v2i
vm_iring_4 iring_v_4 iring_4 0
vm_ph0p_4 ph0p_4 ph0p_v_4 0
vm_ph0n_4 ph0n_4 ph0n_v_4 0
vm_tail2_4 tail2_4 tail2_v_4 0
xring_4 ib_ring_4 iring_4 iring_pg_4 tail2_4
+ ph0p_4 ph0n_4 ph45p_4 ph45n_4 ph90p_4 ph90n_4 ph135p_4 ph135n_4 vdd 0 ring_osc_bits

* RING WITH ITS LOADS
* Code bits from their own rails, routing and clk_buf input on every phase, the starving diode
* of pulse_gen on iring_pg, and a current pulse that starts the ring from its balanced operating point.
.subckt ring_osc_bits ibias iring iring_pg tail2
+ ph0p ph0n ph45p ph45n ph90p ph90n ph135p ph135n vdd vss
vb8 ring8 vss {b8*vdd}
vb7 ring7 vss {b7*vdd}
vb6 ring6 vss {b6*vdd}
vb5 ring5 vss {b5*vdd}
vb4 ring4 vss {b4*vdd}
vb3 ring3 vss {b3*vdd}
vb2 ring2 vss {b2*vdd}
vb1 ring1 vss {b1*vdd}
vb0 ring0 vss {b0*vdd}
xring ring8 ring7 ring6 ring5 ring4 ring3 ring2 ring1 ring0 ibias iring iring_pg tail2
+ ph0p ph0n ph45p ph45n ph90p ph90n ph135p ph135n vdd vss ring_osc
cw_ph0p ph0p vss 15f  ; clk_buf input
cw_ph0n ph0n vss 15f
cw_ph45p ph45p vss 15f
cw_ph45n ph45n vss 15f
cw_ph90p ph90p vss 15f
cw_ph90n ph90n vss 15f
cw_ph135p ph135p vss 15f
cw_ph135n ph135n vss 15f
xpg_diode iring_pg iring_pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpg_gates vdd iring_pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=112
xpg_dec vdd iring_pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_iring_pg iring_pg vss 10f
ikick vss ph0p pwl(0 0 10p 20u 300p 20u 310p 0)
.ends ring_osc_bits

.control
set num_threads=1
save v(pulse_p_15) v(pulse_p_4) v(ph0p_15) v(ph0n_15) i(vsup_15) i(vsup_4)
+ i(vm_iring_15) i(vm_ph0p_15) i(vm_ph0n_15) i(vm_tail2_15)
+ i(vm_iring_4) i(vm_ph0p_4) i(vm_ph0n_4) i(vm_tail2_4)
+ v(tail2_15) v(xv2i_15.ko) v(xv2i_15.kd)
tran 2p 56n 0 2p
let bad = 0

* RING FREQUENCY
let d = v(ph0p_15) - v(ph0n_15)
let t_a = -1
let t_b = -1
meas tran t_a when d=0 rise=1 td=20n
meas tran t_b when d=0 rise=5 td=20n
if t_a <= 0 or t_b <= t_a
  echo "error: the ring does not oscillate"
  quit 1
end
if t_b > tp0_s - 0.2n
  echo "error: the ring runs too slow for the idle window before the first pulse"
  quit 1
end
let period = (t_b - t_a)/4
let f_mhz = 1/period/1e6
echo "v2i_ring_mhz = $&f_mhz"

* CHARGE PER PULSE
* The idle currents, read over four ring periods before the first pulse, are taken off. Each
* window is one ring period long, so the swing of the ring nodes adds almost no charge of its own.
let base_from = t_a
let base_to = t_b
let window = period
let ko_idle = 0
let kd_idle = 0
let tail2_idle = 0
meas tran ko_idle avg v(xv2i_15.ko) from=$&base_from to=$&base_to
meas tran kd_idle avg v(xv2i_15.kd) from=$&base_from to=$&base_to
meas tran tail2_idle avg v(tail2_15) from=$&base_from to=$&base_to
echo "v2i_ko_idle_inj15_v = $&ko_idle"
echo "v2i_kd_idle_inj15_v = $&kd_idle"
echo "v2i_tail2_mean_inj15_v = $&tail2_idle"
let worst = 0
foreach inj 15 4
  let i_ph0 = i(vm_ph0p_$inj) + i(vm_ph0n_$inj)
  let i_tail = -i(vm_tail2_$inj)
  let iring = 0
  let idle_ph0 = 1
  let idle_tail = 1
  meas tran iring avg i(vm_iring_$inj) from=$&base_from to=$&base_to
  meas tran idle_ph0 avg i_ph0 from=$&base_from to=$&base_to
  meas tran idle_tail avg i_tail from=$&base_from to=$&base_to
  if iring <= 0
    echo "error: no ring reference current at inj $inj"
    quit 1
  end
  let q_ph0 = 0
  let q_tail = 0
  let q_ideal = 0
  let w_sum = 0
  let k = 0
  while k < 6
    let tk = tp0_s + k*gap_s
    let ta = tk - 0.2n
    let tb = ta + window
    let tr = -1
    let tf = -1
    meas tran tr when v(pulse_p_$inj)=$&half td=$&ta rise=1
    meas tran tf when v(pulse_p_$inj)=$&half td=$&tr fall=1
    if tr <= ta or tf <= tr or tf >= tb
      echo "error: pulse $&k not found at inj $inj"
      quit 1
    end
    let q1 = 0
    let q2 = 0
    meas tran q1 integ i_ph0 from=$&ta to=$&tb
    meas tran q2 integ i_tail from=$&ta to=$&tb
    let q_ph0 = q_ph0 + q1 - idle_ph0*window
    let q_tail = q_tail + q2 - idle_tail*window
    let q_ideal = q_ideal + $inj/16*iring*(tf - tr)
    let w_sum = w_sum + tf - tr
    let k = k + 1
  end
  let t_on = tp0_s + 6*gap_s + 1.6n
  let t_off = t_on + 1.6n
  let on_ph0 = 0
  let on_tail = 0
  meas tran on_ph0 avg i_ph0 from=$&t_on to=$&t_off
  meas tran on_tail avg i_tail from=$&t_on to=$&t_off
  let static_ph0 = 100*((on_ph0 - idle_ph0)/($inj/16*iring) - 1)
  let static_tail = 100*((on_tail - idle_tail)/($inj/16*iring) - 1)
  let err_ph0 = 100*(q_ph0/q_ideal - 1)
  let err_tail = 100*(q_tail/q_ideal - 1)
  let worst = max(worst, max(abs(err_ph0), abs(err_tail)))
  let iring_ua = 1e6*iring
  let width_ps = 1e12*w_sum/6
  let q_ideal_fc = 1e15*q_ideal/6
  let q_ph0_fc = 1e15*q_ph0/6
  let q_tail_fc = 1e15*q_tail/6
  let idle_ph0_na = 1e9*idle_ph0
  let idle_tail_na = 1e9*idle_tail
  echo "v2i_iring_inj{$inj}_ua = $&iring_ua"
  echo "v2i_width_inj{$inj}_ps = $&width_ps"
  echo "v2i_q_ideal_inj{$inj}_fc = $&q_ideal_fc"
  echo "v2i_q_ph0_inj{$inj}_fc = $&q_ph0_fc"
  echo "v2i_q_tail2_inj{$inj}_fc = $&q_tail_fc"
  echo "v2i_err_ph0_inj{$inj}_pct = $&err_ph0"
  echo "v2i_err_tail2_inj{$inj}_pct = $&err_tail"
  echo "v2i_static_ph0_inj{$inj}_pct = $&static_ph0"
  echo "v2i_static_tail2_inj{$inj}_pct = $&static_tail"
  echo "v2i_idle_ph0_inj{$inj}_na = $&idle_ph0_na"
  echo "v2i_idle_tail2_inj{$inj}_na = $&idle_tail_na"
end
echo "charge_error_pct = $&worst"

* POWER AT INJ 15
let t_end = tp0_s + 6*gap_s
let i_v2i = 0
meas tran i_v2i avg i(vsup_15) from=$&tp0_s to=$&t_end
let p_uw = -1e6*i_v2i*vdd_s
echo "v2i_power_uw = $&p_uw"
quit 0
.endc
.end
