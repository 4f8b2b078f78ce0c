phase_det block testbench
.param ui={1/baud} period={2/baud}
.option klu
.csparam half={vdd/2}
.csparam period_s={2/baud}

* SUPPLIES
* The power DUT has its own supply, which also feeds its 10 uA bias.
vdd vdd 0 {vdd}
vdd_pw vdd_pw 0 {vdd}

* TAP DRIVER
* tap_p rises at the pulse centre and falls at the next data edge, about 0.1 of a ring period
* before the next centre; each DUT gets its own copy of pulse_gen's tap inverter.
.subckt tb_inv a y vdd vss wn=0.5 wp=1
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tb_inv
vtap tap_src 0 pulse(0 {vdd} 1n 60p 60p {0.9*period-60p} {period})
xtap1 tap_src tap_mid vdd 0 tb_inv wn=4 wp=8
cw_tap_mid tap_mid 0 20f

* RING-LIKE PHASES
* Trapezoids behind 5 kohm, about the ring's load resistance, so edges at the pins are real.
* Stage 5 (stage 1 crossed) follows stage 3 by two stages. The trim DUTs see stage 3 change sign
* 400 ps before each tap, so early toggles at every tap.
vph_t_p ph_t_ps 0 pulse(0.85 1.45 2.2n 100p 100p {period-100p} {2*period})
vph_t_n ph_t_ns 0 pulse(1.45 0.85 2.2n 100p 100p {period-100p} {2*period})
rph_t_p ph_t_ps ph_t_p 5k
rph_t_n ph_t_ns ph_t_n 5k
vph_s_p ph_s_p 0 1.45
vph_s_n ph_s_n 0 0.85
rph_s_p ph_s_p ph_sp 5k
rph_s_n ph_s_n ph_sn 5k
cw_ph_t_p ph_t_p 0 10f
cw_ph_t_n ph_t_n 0 10f
cw_ph_sp ph_sp 0 10f
cw_ph_sn ph_sn 0 10f

* TRIM DUTS, CODES 0 TO 15
vbias_src vbias_src 0 {vdd}
xtapd0 tap_mid tap0 vdd 0 tb_inv wn=0.5 wp=1
ibias0 vbias_src ib0 10u
xdut0 tap0 0 0 0 0 ib0 ph_sn ph_sp ph_sn ph_sp ph_sn ph_sp ph_t_p ph_t_n early0 vdd 0 phase_det
cflop0 early0 0 5f
xtapd1 tap_mid tap1 vdd 0 tb_inv wn=0.5 wp=1
ibias1 vbias_src ib1 10u
xdut1 tap1 0 0 0 vdd ib1 ph_sn ph_sp ph_sn ph_sp ph_sn ph_sp ph_t_p ph_t_n early1 vdd 0 phase_det
cflop1 early1 0 5f
xtapd2 tap_mid tap2 vdd 0 tb_inv wn=0.5 wp=1
ibias2 vbias_src ib2 10u
xdut2 tap2 0 0 vdd 0 ib2 ph_sn ph_sp ph_sn ph_sp ph_sn ph_sp ph_t_p ph_t_n early2 vdd 0 phase_det
cflop2 early2 0 5f
xtapd3 tap_mid tap3 vdd 0 tb_inv wn=0.5 wp=1
ibias3 vbias_src ib3 10u
xdut3 tap3 0 0 vdd vdd ib3 ph_sn ph_sp ph_sn ph_sp ph_sn ph_sp ph_t_p ph_t_n early3 vdd 0 phase_det
cflop3 early3 0 5f
xtapd4 tap_mid tap4 vdd 0 tb_inv wn=0.5 wp=1
ibias4 vbias_src ib4 10u
xdut4 tap4 0 vdd 0 0 ib4 ph_sn ph_sp ph_sn ph_sp ph_sn ph_sp ph_t_p ph_t_n early4 vdd 0 phase_det
cflop4 early4 0 5f
xtapd5 tap_mid tap5 vdd 0 tb_inv wn=0.5 wp=1
ibias5 vbias_src ib5 10u
xdut5 tap5 0 vdd 0 vdd ib5 ph_sn ph_sp ph_sn ph_sp ph_sn ph_sp ph_t_p ph_t_n early5 vdd 0 phase_det
cflop5 early5 0 5f
xtapd6 tap_mid tap6 vdd 0 tb_inv wn=0.5 wp=1
ibias6 vbias_src ib6 10u
xdut6 tap6 0 vdd vdd 0 ib6 ph_sn ph_sp ph_sn ph_sp ph_sn ph_sp ph_t_p ph_t_n early6 vdd 0 phase_det
cflop6 early6 0 5f
xtapd7 tap_mid tap7 vdd 0 tb_inv wn=0.5 wp=1
ibias7 vbias_src ib7 10u
xdut7 tap7 0 vdd vdd vdd ib7 ph_sn ph_sp ph_sn ph_sp ph_sn ph_sp ph_t_p ph_t_n early7 vdd 0 phase_det
cflop7 early7 0 5f
xtapd8 tap_mid tap8 vdd 0 tb_inv wn=0.5 wp=1
ibias8 vbias_src ib8 10u
xdut8 tap8 vdd 0 0 0 ib8 ph_sn ph_sp ph_sn ph_sp ph_sn ph_sp ph_t_p ph_t_n early8 vdd 0 phase_det
cflop8 early8 0 5f
xtapd9 tap_mid tap9 vdd 0 tb_inv wn=0.5 wp=1
ibias9 vbias_src ib9 10u
xdut9 tap9 vdd 0 0 vdd ib9 ph_sn ph_sp ph_sn ph_sp ph_sn ph_sp ph_t_p ph_t_n early9 vdd 0 phase_det
cflop9 early9 0 5f
xtapd10 tap_mid tap10 vdd 0 tb_inv wn=0.5 wp=1
ibias10 vbias_src ib10 10u
xdut10 tap10 vdd 0 vdd 0 ib10 ph_sn ph_sp ph_sn ph_sp ph_sn ph_sp ph_t_p ph_t_n early10 vdd 0 phase_det
cflop10 early10 0 5f
xtapd11 tap_mid tap11 vdd 0 tb_inv wn=0.5 wp=1
ibias11 vbias_src ib11 10u
xdut11 tap11 vdd 0 vdd vdd ib11 ph_sn ph_sp ph_sn ph_sp ph_sn ph_sp ph_t_p ph_t_n early11 vdd 0 phase_det
cflop11 early11 0 5f
xtapd12 tap_mid tap12 vdd 0 tb_inv wn=0.5 wp=1
ibias12 vbias_src ib12 10u
xdut12 tap12 vdd vdd 0 0 ib12 ph_sn ph_sp ph_sn ph_sp ph_sn ph_sp ph_t_p ph_t_n early12 vdd 0 phase_det
cflop12 early12 0 5f
xtapd13 tap_mid tap13 vdd 0 tb_inv wn=0.5 wp=1
ibias13 vbias_src ib13 10u
xdut13 tap13 vdd vdd 0 vdd ib13 ph_sn ph_sp ph_sn ph_sp ph_sn ph_sp ph_t_p ph_t_n early13 vdd 0 phase_det
cflop13 early13 0 5f
xtapd14 tap_mid tap14 vdd 0 tb_inv wn=0.5 wp=1
ibias14 vbias_src ib14 10u
xdut14 tap14 vdd vdd vdd 0 ib14 ph_sn ph_sp ph_sn ph_sp ph_sn ph_sp ph_t_p ph_t_n early14 vdd 0 phase_det
cflop14 early14 0 5f
xtapd15 tap_mid tap15 vdd 0 tb_inv wn=0.5 wp=1
ibias15 vbias_src ib15 10u
xdut15 tap15 vdd vdd vdd vdd ib15 ph_sn ph_sp ph_sn ph_sp ph_sn ph_sp ph_t_p ph_t_n early15 vdd 0 phase_det
cflop15 early15 0 5f

* EARLY AND LATE CASES AT CODE 8
* Stage 3 crosses 350 ps or 950 ps after the tap edge, rising or falling. The sampling instant
* at code 8 lies between, so early must read 0, 1, 0, 1.
v1p_late_rise s1p_late_rise 0 pulse(0.85 1.45 1.3000e-09 100p 100p {0.5*period-100p} {period})
v1n_late_rise s1n_late_rise 0 pulse(1.45 0.85 1.3000e-09 100p 100p {0.5*period-100p} {period})
v3p_late_rise s3p_late_rise 0 pulse(0.85 1.45 1.7000e-09 100p 100p {0.5*period-100p} {period})
v3n_late_rise s3n_late_rise 0 pulse(1.45 0.85 1.7000e-09 100p 100p {0.5*period-100p} {period})
r1p_late_rise s1p_late_rise p1p_late_rise 5k
cw1p_late_rise p1p_late_rise 0 10f
r1n_late_rise s1n_late_rise p1n_late_rise 5k
cw1n_late_rise p1n_late_rise 0 10f
r3p_late_rise s3p_late_rise p3p_late_rise 5k
cw3p_late_rise p3p_late_rise 0 10f
r3n_late_rise s3n_late_rise p3n_late_rise 5k
cw3n_late_rise p3n_late_rise 0 10f
xtapd_late_rise tap_mid tap_late_rise vdd 0 tb_inv wn=0.5 wp=1
ibias_late_rise vbias_src ib_late_rise 10u
xdut_late_rise tap_late_rise vdd 0 0 0 ib_late_rise p1n_late_rise p1p_late_rise p3n_late_rise p3p_late_rise p1n_late_rise p1p_late_rise p1p_late_rise p1n_late_rise early_late_rise vdd 0 phase_det
cflop_late_rise early_late_rise 0 5f
v1p_early_rise s1p_early_rise 0 pulse(0.85 1.45 1.9000e-09 100p 100p {0.5*period-100p} {period})
v1n_early_rise s1n_early_rise 0 pulse(1.45 0.85 1.9000e-09 100p 100p {0.5*period-100p} {period})
v3p_early_rise s3p_early_rise 0 pulse(0.85 1.45 2.3000e-09 100p 100p {0.5*period-100p} {period})
v3n_early_rise s3n_early_rise 0 pulse(1.45 0.85 2.3000e-09 100p 100p {0.5*period-100p} {period})
r1p_early_rise s1p_early_rise p1p_early_rise 5k
cw1p_early_rise p1p_early_rise 0 10f
r1n_early_rise s1n_early_rise p1n_early_rise 5k
cw1n_early_rise p1n_early_rise 0 10f
r3p_early_rise s3p_early_rise p3p_early_rise 5k
cw3p_early_rise p3p_early_rise 0 10f
r3n_early_rise s3n_early_rise p3n_early_rise 5k
cw3n_early_rise p3n_early_rise 0 10f
xtapd_early_rise tap_mid tap_early_rise vdd 0 tb_inv wn=0.5 wp=1
ibias_early_rise vbias_src ib_early_rise 10u
xdut_early_rise tap_early_rise vdd 0 0 0 ib_early_rise p1n_early_rise p1p_early_rise p3n_early_rise p3p_early_rise p1n_early_rise p1p_early_rise p1p_early_rise p1n_early_rise early_early_rise vdd 0 phase_det
cflop_early_rise early_early_rise 0 5f
v1p_late_fall s1p_late_fall 0 pulse(1.45 0.85 1.3000e-09 100p 100p {0.5*period-100p} {period})
v1n_late_fall s1n_late_fall 0 pulse(0.85 1.45 1.3000e-09 100p 100p {0.5*period-100p} {period})
v3p_late_fall s3p_late_fall 0 pulse(1.45 0.85 1.7000e-09 100p 100p {0.5*period-100p} {period})
v3n_late_fall s3n_late_fall 0 pulse(0.85 1.45 1.7000e-09 100p 100p {0.5*period-100p} {period})
r1p_late_fall s1p_late_fall p1p_late_fall 5k
cw1p_late_fall p1p_late_fall 0 10f
r1n_late_fall s1n_late_fall p1n_late_fall 5k
cw1n_late_fall p1n_late_fall 0 10f
r3p_late_fall s3p_late_fall p3p_late_fall 5k
cw3p_late_fall p3p_late_fall 0 10f
r3n_late_fall s3n_late_fall p3n_late_fall 5k
cw3n_late_fall p3n_late_fall 0 10f
xtapd_late_fall tap_mid tap_late_fall vdd 0 tb_inv wn=0.5 wp=1
ibias_late_fall vbias_src ib_late_fall 10u
xdut_late_fall tap_late_fall vdd 0 0 0 ib_late_fall p1n_late_fall p1p_late_fall p3n_late_fall p3p_late_fall p1n_late_fall p1p_late_fall p1p_late_fall p1n_late_fall early_late_fall vdd 0 phase_det
cflop_late_fall early_late_fall 0 5f
v1p_early_fall s1p_early_fall 0 pulse(1.45 0.85 1.9000e-09 100p 100p {0.5*period-100p} {period})
v1n_early_fall s1n_early_fall 0 pulse(0.85 1.45 1.9000e-09 100p 100p {0.5*period-100p} {period})
v3p_early_fall s3p_early_fall 0 pulse(1.45 0.85 2.3000e-09 100p 100p {0.5*period-100p} {period})
v3n_early_fall s3n_early_fall 0 pulse(0.85 1.45 2.3000e-09 100p 100p {0.5*period-100p} {period})
r1p_early_fall s1p_early_fall p1p_early_fall 5k
cw1p_early_fall p1p_early_fall 0 10f
r1n_early_fall s1n_early_fall p1n_early_fall 5k
cw1n_early_fall p1n_early_fall 0 10f
r3p_early_fall s3p_early_fall p3p_early_fall 5k
cw3p_early_fall p3p_early_fall 0 10f
r3n_early_fall s3n_early_fall p3n_early_fall 5k
cw3n_early_fall p3n_early_fall 0 10f
xtapd_early_fall tap_mid tap_early_fall vdd 0 tb_inv wn=0.5 wp=1
ibias_early_fall vbias_src ib_early_fall 10u
xdut_early_fall tap_early_fall vdd 0 0 0 ib_early_fall p1n_early_fall p1p_early_fall p3n_early_fall p3p_early_fall p1n_early_fall p1p_early_fall p1p_early_fall p1n_early_fall early_early_fall vdd 0 phase_det
cflop_early_fall early_early_fall 0 5f

* POWER DUT AT CODE 8
* Taps every ring period, the density of middle crossings in PRBS7 PAM4, and ring-like phases.
xtapd_pw tap_mid tap_pw vdd 0 tb_inv wn=0.5 wp=1
ibias_pw vdd_pw ib_pw 10u
xdut_pw tap_pw vdd_pw 0 0 0 ib_pw p1n_early_rise p1p_early_rise p3n_early_rise p3p_early_rise p1n_early_rise p1p_early_rise p1p_early_rise p1n_early_rise early_pw vdd_pw 0 phase_det
cflop_pw early_pw 0 5f

.control
set num_threads=1
tran 2p 7.4n
let bad = 0

* TRIM STEP AND RANGE
* Delay from tap_p to the decision at early, on the third tap edge, for every code.
let t_tap = 1n + 3 * period_s
let d = vector(16)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let tt0 = -1
  let te0 = -1
  meas tran tt0 when v(tap$c)=$&half td=$&t_tap rise=1
  meas tran te0 when v(early$c)=$&half td=$&tt0 cross=1
  if tt0 <= t_tap or te0 <= tt0
    echo "error: no decision at code $c"
    let bad = 1
  end
  let d[$c] = (te0 - tt0) * 1e12
end
let step_min = 1e3
let step_max = -1e3
foreach c 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let s = d[$c] - d[$c - 1]
  if s < step_min
    let step_min = s
  end
  if s > step_max
    let step_max = s
  end
end
let range = d[15] - d[0]

* EARLY AND LATE
let t_read = 1n + 4 * period_s - 20p
let wrong = 0
foreach name late_rise early_rise late_fall early_fall
  let v_$name = v(early_$name)[0]
  meas tran v_$name find v(early_$name) at=$&t_read
end
let r_late_rise = v_late_rise gt half
let r_early_rise = v_early_rise gt half
let r_late_fall = v_late_fall gt half
let r_early_fall = v_early_fall gt half
let wrong = r_late_rise + (1 - r_early_rise) + r_late_fall + (1 - r_early_fall)

* POWER
let p_from = 1n + 2 * period_s
let p_to = 1n + 4 * period_s
let i_pw = 1
meas tran i_pw avg i(vdd_pw) from=$&p_from to=$&p_to
if i_pw >= 0
  echo "error: supply current not measured"
  let bad = 1
end
if bad > 0
  quit 1
end
let p_uw = -i_pw * 2 * half * 1e6

let d0 = d[0]
let d8 = d[8]
let d15 = d[15]
echo "pd_delay_code0_ps = $&d0"
echo "pd_delay_code8_ps = $&d8"
echo "pd_delay_code15_ps = $&d15"
echo "pd_trim_step_min_ps = $&step_min"
echo "pd_trim_step_max_ps = $&step_max"
echo "pd_trim_range_ps = $&range"
echo "pd_early_late_rise = $&r_late_rise"
echo "pd_early_early_rise = $&r_early_rise"
echo "pd_early_late_fall = $&r_late_fall"
echo "pd_early_early_fall = $&r_early_fall"
echo "pd_wrong_decisions = $&wrong"
echo "pd_power_uw = $&p_uw"
print d > delays.txt
.endc
.end
