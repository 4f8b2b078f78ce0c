pulse_gen block testbench

* Three pulse generators at pw = 0, 3 and 7 get the same complementary CMOS edges. The first four
* edges are two UI apart, the density of middle crossings in PRBS7 PAM4; the next eight come
* every UI, the worst case for recovery and power.
.param ui={1/baud} t0=1n tedge=60p
.csparam half={vdd/2}
.csparam ui_s={1/baud}
.csparam t0_s=1n
.csparam tstop={t0+17*ui}

* SUPPLIES
* Each generator has its own supply so that its power can be read; ibias is fed from it.
vdd_0 vdd_0 0 {vdd}
ibias_0 vdd_0 bias_0 10u
vdd_3 vdd_3 0 {vdd}
ibias_3 vdd_3 bias_3 10u
vdd_7 vdd_7 0 {vdd}
ibias_7 vdd_7 bias_7 10u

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

* DEVICES UNDER TEST
xdut_0 in_p0 in_n0 0 0 0 bias_0 pp0 pn0 vdd_0 0 pulse_gen
xdut_3 in_p3 in_n3 0 vdd_3 vdd_3 bias_3 pp3 pn3 vdd_3 0 pulse_gen
xdut_7 in_p7 in_n7 vdd_7 vdd_7 vdd_7 bias_7 pp7 pn7 vdd_7 0 pulse_gen

* V2I, PHASE DETECTOR AND WIRE
cw_pp0 pp0 0 30f
cw_pn0 pn0 0 30f
cw_pp3 pp3 0 30f
cw_pn3 pn3 0 30f
cw_pp7 pp7 0 30f
cw_pn7 pn7 0 30f

.control
set num_threads=1
tran 1p $&tstop
let din = v(in_p0) - v(in_n0)
let bad = 0

* WIDTHS
* An edge with an even index raises the data, an odd one lowers it. At pw = 7 a pulse can end
* after the next edge, so each pulse end is searched from its own start. The rise and fall
* averages take edges 2, 6, 8, 10 and 3, 7, 9, 11, which have the same spacing history; the
* first edge of each section follows a longer idle time and counts only in the pattern spread.
foreach c 0 3 7
  let n = 0
  let sum_r = 0
  let sum_f = 0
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
    meas tran tpr when v(pp$c)=$&half td=$&te rise=1
    meas tran tnf when v(pn$c)=$&half td=$&te fall=1
    meas tran tpf when v(pp$c)=$&half td=$&tpr fall=1
    meas tran tnr when v(pn$c)=$&half td=$&tnf rise=1
    let wp = tpf - tpr
    let wn = tnr - tnf
    if tpr <= te or tnf <= te or wp <= 0 or wn <= 0 or wp >= ui_s or wn >= ui_s
      echo "error: no complete pulse at edge $u, pw $c"
      let bad = 1
    end
    if n = 2 or n = 6 or n = 8 or n = 10
      let sum_r = sum_r + wp
    end
    if n = 3 or n = 7 or n = 9 or n = 11
      let sum_f = sum_f + wp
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
meas tran i_prbs avg i(vdd_7) from=$&t0_s to=$&t_mid
meas tran i_tog avg i(vdd_7) from=$&t_mid to=$&t_end
if tin <= 0 or tout <= tin or i_prbs >= 0 or i_tog >= 0
  echo "error: delay or supply current not measured"
  let bad = 1
end
if bad > 0
  quit 1
end
let p_prbs = -i_prbs * 2 * half * 1e3
let p_tog = -i_tog * 2 * half * 1e3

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
echo "pg_width_pw0_rise_ps = $&rise_0"
echo "pg_width_pw0_fall_ps = $&fall_0"
echo "pg_width_pw3_rise_ps = $&rise_3"
echo "pg_width_pw3_fall_ps = $&fall_3"
echo "pg_width_pw7_rise_ps = $&rise_7"
echo "pg_width_pw7_fall_ps = $&fall_7"
echo "pg_width_dir_diff_ps = $&dir_diff"
echo "pg_width_pattern_ps = $&pattern"
echo "pg_pn_width_diff_ps = $&pndiff"
echo "pg_pn_skew_ps = $&skew"
echo "pg_delay_ps = $&delay"
echo "pg_power_mw = $&p_prbs"
echo "pg_power_toggle_mw = $&p_tog"
.endc
.end
