pulse_gen block testbench

* Three pulse generators at pw = 0, 3 and 7 get the same complementary CMOS edges. The first four
* edges are two UI apart, the density of middle crossings in PRBS7 PAM4; the next eight come
* every UI, the worst case for recovery and power. Each generator takes its starving current
* from its own ring, which runs at the corner's 625 MHz code with the loads it has in the slice
* (phase_det, v2i, clk_buf with clk_div, routing), and the edges start once the ring's load bias
* loop has settled.
.param ui={1/baud} t0=26n tedge=60p
.csparam half={vdd/2}
.csparam vdd_s={vdd}
.csparam ui_s={1/baud}
.csparam t0_s=26n
.csparam tstop={t0+17*ui}

* SUPPLIES
* Each generator has its own supply, so its power includes the ring current it terminates.
vdd vdd 0 {vdd}
vdd_0 vdd_0 0 {vdd}
vdd_3 vdd_3 0 {vdd}
vdd_7 vdd_7 0 {vdd}

* CORNER SENSE
* The ring code is chosen in the control block from vdd and the temperature. A crossed corner
* runs at the code of the corner with its supply and temperature, so its ring is off 625 MHz
* and only the figures against the measured period hold there.
btemp tsense 0 v={temper}
rtemp tsense 0 1k

* RING CODE, MSB FIRST
vring8 ring8 0 0
vring7 ring7 0 0
vring6 ring6 0 0
vring5 ring5 0 0
vring4 ring4 0 0
vring3 ring3 0 0
vring2 ring2 0 0
vring1 ring1 0 0
vring0 ring0 0 0

* COMPARATOR-LIKE DRIVE
* Ideal edges behind 1 kohm, about the output resistance of ct_comp's inverters, plus wire.
vsrc_p drv_p 0 pwl(
+ 0 0 {t0+0*ui} 0 {t0+0*ui+tedge} {vdd} {t0+2*ui} {vdd} {t0+2*ui+tedge} 0 {t0+4*ui} 0
+ {t0+4*ui+tedge} {vdd} {t0+6*ui} {vdd} {t0+6*ui+tedge} 0 {t0+8*ui} 0 {t0+8*ui+tedge} {vdd}
+ {t0+9*ui} {vdd} {t0+9*ui+tedge} 0 {t0+10*ui} 0 {t0+10*ui+tedge} {vdd} {t0+11*ui} {vdd}
+ {t0+11*ui+tedge} 0 {t0+12*ui} 0 {t0+12*ui+tedge} {vdd} {t0+13*ui} {vdd} {t0+13*ui+tedge} 0
+ {t0+14*ui} 0 {t0+14*ui+tedge} {vdd} {t0+15*ui} {vdd} {t0+15*ui+tedge} 0)
vsrc_n drv_n 0 pwl(
+ 0 {vdd} {t0+0*ui} {vdd} {t0+0*ui+tedge} 0 {t0+2*ui} 0 {t0+2*ui+tedge} {vdd} {t0+4*ui} {vdd}
+ {t0+4*ui+tedge} 0 {t0+6*ui} 0 {t0+6*ui+tedge} {vdd} {t0+8*ui} {vdd} {t0+8*ui+tedge} 0
+ {t0+9*ui} 0 {t0+9*ui+tedge} {vdd} {t0+10*ui} {vdd} {t0+10*ui+tedge} 0 {t0+11*ui} 0
+ {t0+11*ui+tedge} {vdd} {t0+12*ui} {vdd} {t0+12*ui+tedge} 0 {t0+13*ui} 0 {t0+13*ui+tedge} {vdd}
+ {t0+14*ui} {vdd} {t0+14*ui+tedge} 0 {t0+15*ui} 0 {t0+15*ui+tedge} {vdd})
rsrc_p0 drv_p in_p0 1k
rsrc_n0 drv_n in_n0 1k
cw_in_p0 in_p0 0 10f
cw_in_n0 in_n0 0 10f
rsrc_p3 drv_p in_p3 1k
rsrc_n3 drv_n in_n3 1k
cw_in_p3 in_p3 0 10f
cw_in_n3 in_n3 0 10f
rsrc_p7 drv_p in_p7 1k
rsrc_n7 drv_n in_n7 1k
cw_in_p7 in_p7 0 10f
cw_in_n7 in_n7 0 10f

* RINGS WITH THEIR SLICE LOADS
* Each ring has its own bias block, an idle injector, a phase detector that samples on the
* generator's tap, clk_buf at select 0 and fine 0 with clk_div behind it, and 10 fF of routing on
* every phase, as in the ring's own testbench. The unused bias outputs are left open, which only
* idles their mirrors.
iref0 vdd iref0 50u
xbias0 iref0 ib_ctle0 ib_comp0 ibp0 ibr0 ib_buf0 ib_th0_0 ib_th1_0 ib_th2_0 ib_th3_0 ib_th4_0 ib_th5_0 vdd 0 bias
xring0 ring8 ring7 ring6 ring5 ring4 ring3 ring2 ring1 ring0 ibr0 iring0 iring_pg0 tail2_0 ph0p_0 ph0n_0 ph45p_0 ph45n_0 ph90p_0 ph90n_0 ph135p_0 ph135n_0 vdd 0 ring_osc
xv2i0 0 vdd 0 0 0 0 iring0 ph135p_0 ph135n_0 ph0p_0 ph0n_0 tail2_0 vdd 0 v2i
xpd0 tp0 0 0 0 0 ibp0 ph0p_0 ph0n_0 ph45p_0 ph45n_0 ph90p_0 ph90n_0 ph135p_0 ph135n_0 early0 vdd 0 phase_det
cflop0 early0 0 5f
xbuf0 ph0p_0 ph0n_0 ph45p_0 ph45n_0 ph90p_0 ph90n_0 ph135p_0 ph135n_0 0 0 0 0 0 0 ib_buf0
+ clk_e0 clk_o0 clk_fix0 vdd 0 clk_buf
xdiv0 clk_fix0 clk2_0 clk_sym0 clk_word0 vdd 0 clk_div
cw_clk_e0 clk_e0 0 20f
cw_clk_o0 clk_o0 0 20f
cw_clk_fix0 clk_fix0 0 40f
cw_ph0p_0 ph0p_0 0 10f
cw_ph0n_0 ph0n_0 0 10f
cw_ph45p_0 ph45p_0 0 10f
cw_ph45n_0 ph45n_0 0 10f
cw_ph90p_0 ph90p_0 0 10f
cw_ph90n_0 ph90n_0 0 10f
cw_ph135p_0 ph135p_0 0 10f
cw_ph135n_0 ph135n_0 0 10f
.ic v(ph0p_0)=1.6 v(ph0n_0)=1.1

iref3 vdd iref3 50u
xbias3 iref3 ib_ctle3 ib_comp3 ibp3 ibr3 ib_buf3 ib_th0_3 ib_th1_3 ib_th2_3 ib_th3_3 ib_th4_3 ib_th5_3 vdd 0 bias
xring3 ring8 ring7 ring6 ring5 ring4 ring3 ring2 ring1 ring0 ibr3 iring3 iring_pg3 tail2_3 ph0p_3 ph0n_3 ph45p_3 ph45n_3 ph90p_3 ph90n_3 ph135p_3 ph135n_3 vdd 0 ring_osc
xv2i3 0 vdd 0 0 0 0 iring3 ph135p_3 ph135n_3 ph0p_3 ph0n_3 tail2_3 vdd 0 v2i
xpd3 tp3 0 0 0 0 ibp3 ph0p_3 ph0n_3 ph45p_3 ph45n_3 ph90p_3 ph90n_3 ph135p_3 ph135n_3 early3 vdd 0 phase_det
cflop3 early3 0 5f
xbuf3 ph0p_3 ph0n_3 ph45p_3 ph45n_3 ph90p_3 ph90n_3 ph135p_3 ph135n_3 0 0 0 0 0 0 ib_buf3
+ clk_e3 clk_o3 clk_fix3 vdd 0 clk_buf
xdiv3 clk_fix3 clk2_3 clk_sym3 clk_word3 vdd 0 clk_div
cw_clk_e3 clk_e3 0 20f
cw_clk_o3 clk_o3 0 20f
cw_clk_fix3 clk_fix3 0 40f
cw_ph0p_3 ph0p_3 0 10f
cw_ph0n_3 ph0n_3 0 10f
cw_ph45p_3 ph45p_3 0 10f
cw_ph45n_3 ph45n_3 0 10f
cw_ph90p_3 ph90p_3 0 10f
cw_ph90n_3 ph90n_3 0 10f
cw_ph135p_3 ph135p_3 0 10f
cw_ph135n_3 ph135n_3 0 10f
.ic v(ph0p_3)=1.6 v(ph0n_3)=1.1

iref7 vdd iref7 50u
xbias7 iref7 ib_ctle7 ib_comp7 ibp7 ibr7 ib_buf7 ib_th0_7 ib_th1_7 ib_th2_7 ib_th3_7 ib_th4_7 ib_th5_7 vdd 0 bias
xring7 ring8 ring7 ring6 ring5 ring4 ring3 ring2 ring1 ring0 ibr7 iring7 iring_pg7 tail2_7 ph0p_7 ph0n_7 ph45p_7 ph45n_7 ph90p_7 ph90n_7 ph135p_7 ph135n_7 vdd 0 ring_osc
xv2i7 0 vdd 0 0 0 0 iring7 ph135p_7 ph135n_7 ph0p_7 ph0n_7 tail2_7 vdd 0 v2i
xpd7 tp7 0 0 0 0 ibp7 ph0p_7 ph0n_7 ph45p_7 ph45n_7 ph90p_7 ph90n_7 ph135p_7 ph135n_7 early7 vdd 0 phase_det
cflop7 early7 0 5f
xbuf7 ph0p_7 ph0n_7 ph45p_7 ph45n_7 ph90p_7 ph90n_7 ph135p_7 ph135n_7 0 0 0 0 0 0 ib_buf7
+ clk_e7 clk_o7 clk_fix7 vdd 0 clk_buf
xdiv7 clk_fix7 clk2_7 clk_sym7 clk_word7 vdd 0 clk_div
cw_clk_e7 clk_e7 0 20f
cw_clk_o7 clk_o7 0 20f
cw_clk_fix7 clk_fix7 0 40f
cw_ph0p_7 ph0p_7 0 10f
cw_ph0n_7 ph0n_7 0 10f
cw_ph45p_7 ph45p_7 0 10f
cw_ph45n_7 ph45n_7 0 10f
cw_ph90p_7 ph90p_7 0 10f
cw_ph90n_7 ph90n_7 0 10f
cw_ph135p_7 ph135p_7 0 10f
cw_ph135n_7 ph135n_7 0 10f
.ic v(ph0p_7)=1.6 v(ph0n_7)=1.1

* DEVICES UNDER TEST
xdut_0 in_p0 in_n0 0 0 0 iring_pg0 pp0 pn0 tp0 vdd_0 0 pulse_gen
xdut_3 in_p3 in_n3 0 vdd_3 vdd_3 iring_pg3 pp3 pn3 tp3 vdd_3 0 pulse_gen
xdut_7 in_p7 in_n7 vdd_7 vdd_7 vdd_7 iring_pg7 pp7 pn7 tp7 vdd_7 0 pulse_gen

* V2I AND WIRE
cw_pp0 pp0 0 30f
cw_pn0 pn0 0 30f
cw_pp3 pp3 0 30f
cw_pn3 pn3 0 30f
cw_pp7 pp7 0 30f
cw_pn7 pn7 0 30f
cw_tp0 tp0 0 5f
cw_tp3 tp3 0 5f
cw_tp7 tp7 0 5f

.control
set num_threads=1

* RING CODE
* The 625 MHz codes found by ring_osc_tb.sp, whose loads these rings carry.
op
let temp_c = v(tsense)
let code = 178
if vdd_s > 1.85
  let code = 138
end
if vdd_s < 1.75
  if temp_c > 50
    let code = 228
  else
    let code = 297
  end
end
let rest = code
foreach b 8 7 6 5 4 3 2 1 0
  if rest >= 2^$b
    alter vring$b dc = $&vdd_s
    let rest = rest - 2^$b
  end
end
set ring_code = $&code

tran 2p $&tstop
let din = v(in_p0) - v(in_n0)
let bad = 0

* RING PERIODS
* Mean period over five cycles while the edges run.
foreach c 0 3 7
  let r1 = -1
  let r2 = -1
  meas tran r1 when v(ph0p_$c)=v(ph0n_$c) td=$&t0_s rise=1
  meas tran r2 when v(ph0p_$c)=v(ph0n_$c) td=$&t0_s rise=6
  if r1 <= t0_s or r2 <= r1
    echo "error: ring $c does not run"
    let bad = 1
  end
  let period_$c = (r2 - r1) / 5
end

* WIDTHS
* An edge with an even index raises the data, an odd one lowers it. At pw = 7 a pulse can end
* after the next edge, so each pulse end is searched from its own start. The rise and fall
* averages take edges 2, 6, 8, 10 and 3, 7, 9, 11, which have the same spacing history; the
* first edge of each section follows a longer idle time and counts only in the pattern spread.
* tap_p is compared with the centre of pulse_p on the same eight edges.
foreach c 0 3 7
  let n = 0
  let sum_r = 0
  let sum_f = 0
  let sum_tap = 0
  let w_min = 1
  let w_max = 0
  let pn_diff = 0
  let skew = 0
  foreach u 0 2 4 6 8 9 10 11 12 13 14 15
    let te = t0_s + $u * ui_s
    let tpr = -1
    let tpf = -1
    let tnf = -1
    let tnr = -1
    let ttap = -1
    meas tran tpr when v(pp$c)=$&half td=$&te rise=1
    meas tran tnf when v(pn$c)=$&half td=$&te fall=1
    meas tran tpf when v(pp$c)=$&half td=$&tpr fall=1
    meas tran tnr when v(pn$c)=$&half td=$&tnf rise=1
    meas tran ttap when v(tp$c)=$&half td=$&te rise=1
    let wp = tpf - tpr
    let wn = tnr - tnf
    if tpr <= te or tnf <= te or ttap <= te or wp <= 0 or wn <= 0 or wp >= ui_s or wn >= ui_s
      echo "error: no complete pulse or tap at edge $u, pw $c"
      let bad = 1
    end
    if n = 2 or n = 6 or n = 8 or n = 10
      let sum_r = sum_r + wp
      let sum_tap = sum_tap + ttap - (tpr + tpf) / 2
    end
    if n = 3 or n = 7 or n = 9 or n = 11
      let sum_f = sum_f + wp
      let sum_tap = sum_tap + ttap - (tpr + tpf) / 2
    end
    if wp < w_min
      let w_min = wp
    end
    if wp > w_max
      let w_max = wp
    end
    if abs(wp - wn) > pn_diff
      let pn_diff = abs(wp - wn)
    end
    if abs(tpr - tnf) > skew
      let skew = abs(tpr - tnf)
    end
    if abs(tpf - tnr) > skew
      let skew = abs(tpf - tnr)
    end
    let n = n + 1
  end
  let rise_$c = sum_r / 4 * 1e12
  let fall_$c = sum_f / 4 * 1e12
  let share_$c = (sum_r + sum_f) / 8 / period_$c
  let ui_$c = (sum_r + sum_f) / 8 / ui_s
  let tap_$c = sum_tap / 8 * 1e12
  let pattern_$c = (w_max - w_min) * 1e12
  let pndiff_$c = pn_diff * 1e12
  let skew_$c = skew * 1e12
end

* DELAY
let tin = -1
let tout = -1
meas tran tin when din=0 td=$&t0_s cross=1
meas tran tout when v(pp3)=$&half td=$&t0_s rise=1
let delay = (tout - tin) * 1e12

* POWER
let t_mid = t0_s + 8 * ui_s
let t_end = t0_s + 16 * ui_s
let i_prbs = 1
let i_tog = 1
meas tran i_prbs avg i(vdd_3) from=$&t0_s to=$&t_mid
meas tran i_tog avg i(vdd_3) from=$&t_mid to=$&t_end
let i_idle = 1
let t_idle = t0_s - 2n
meas tran i_idle avg i(vdd_3) from=$&t_idle to=$&t0_s
if tin <= 0 or tout <= tin or i_prbs >= 0 or i_tog >= 0 or i_idle >= 0
  echo "error: delay or supply current not measured"
  let bad = 1
end
if bad > 0
  quit 1
end
let p_prbs = -i_prbs * vdd_s * 1e3
let p_tog = -i_tog * vdd_s * 1e3
let static_ua = -i_idle * 1e6

let dir_diff = 0
let pattern = 0
let pndiff = 0
let skew = 0
foreach c 0 3 7
  if abs(rise_$c - fall_$c) > dir_diff
    let dir_diff = abs(rise_$c - fall_$c)
  end
  if pattern_$c > pattern
    let pattern = pattern_$c
  end
  if pndiff_$c > pndiff
    let pndiff = pndiff_$c
  end
  if skew_$c > skew
    let skew = skew_$c
  end
end
let ring_mhz = 1e-6 / period_3
echo "pg_ring_code = $ring_code"
echo "pg_ring_mhz = $&ring_mhz"
echo "pg_width_pw0_rise_ps = $&rise_0"
echo "pg_width_pw0_fall_ps = $&fall_0"
echo "pg_width_pw3_rise_ps = $&rise_3"
echo "pg_width_pw3_fall_ps = $&fall_3"
echo "pg_width_pw7_rise_ps = $&rise_7"
echo "pg_width_pw7_fall_ps = $&fall_7"
echo "pg_width_pw0_share = $&share_0"
echo "pg_width_pw3_share = $&share_3"
echo "pg_width_pw7_share = $&share_7"
echo "pg_width_pw0_ui = $&ui_0"
echo "pg_width_pw3_ui = $&ui_3"
echo "pg_width_pw7_ui = $&ui_7"
echo "pg_width_dir_diff_ps = $&dir_diff"
echo "pg_width_pattern_ps = $&pattern"
echo "pg_pn_width_diff_ps = $&pndiff"
echo "pg_pn_skew_ps = $&skew"
echo "pg_tap_vs_centre_pw0_ps = $&tap_0"
echo "pg_tap_vs_centre_pw3_ps = $&tap_3"
echo "pg_tap_vs_centre_pw7_ps = $&tap_7"
echo "pg_delay_ps = $&delay"
echo "pg_static_ua = $&static_ua"
echo "pg_power_mw = $&p_prbs"
echo "pg_power_toggle_mw = $&p_tog"
.endc
.end
