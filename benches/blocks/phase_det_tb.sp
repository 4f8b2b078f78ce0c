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
* 400 ps before each tap, so early toggles at every tap. Each DUT has its own 5 kohm and 10 fF,
* as each ring node drives one detector, so that no sampler's kickback reaches another's input.
vph_t_p ph_t_ps 0 pulse(0.85 1.45 2.2n 100p 100p {period-100p} {2*period})
vph_t_n ph_t_ns 0 pulse(1.45 0.85 2.2n 100p 100p {period-100p} {2*period})
vph_s_p ph_s_p 0 1.45
vph_s_n ph_s_n 0 0.85
.subckt tb_phases tps tns sps sns tp tn sp sn
rtp tps tp 5k
rtn tns tn 5k
rsp sps sp 5k
rsn sns sn 5k
ctp tp 0 10f
ctn tn 0 10f
csp sp 0 10f
csn sn 0 10f
.ends tb_phases

* TRIM DUTS, CODES 0 TO 15
vbias_src vbias_src 0 {vdd}
xtapd0 tap_mid tap0 vdd 0 tb_inv wn=0.5 wp=1
ibias0 vbias_src ib0 10u
xph0 ph_t_ps ph_t_ns ph_s_p ph_s_n ph_t_p0 ph_t_n0 ph_sp0 ph_sn0 tb_phases
xdut0 tap0 0 0 0 0 ib0 ph_sn0 ph_sp0 ph_sn0 ph_sp0 ph_sn0 ph_sp0 ph_t_p0 ph_t_n0 early0 vdd 0 phase_det
cflop0 early0 0 5f
xtapd1 tap_mid tap1 vdd 0 tb_inv wn=0.5 wp=1
ibias1 vbias_src ib1 10u
xph1 ph_t_ps ph_t_ns ph_s_p ph_s_n ph_t_p1 ph_t_n1 ph_sp1 ph_sn1 tb_phases
xdut1 tap1 0 0 0 vdd ib1 ph_sn1 ph_sp1 ph_sn1 ph_sp1 ph_sn1 ph_sp1 ph_t_p1 ph_t_n1 early1 vdd 0 phase_det
cflop1 early1 0 5f
xtapd2 tap_mid tap2 vdd 0 tb_inv wn=0.5 wp=1
ibias2 vbias_src ib2 10u
xph2 ph_t_ps ph_t_ns ph_s_p ph_s_n ph_t_p2 ph_t_n2 ph_sp2 ph_sn2 tb_phases
xdut2 tap2 0 0 vdd 0 ib2 ph_sn2 ph_sp2 ph_sn2 ph_sp2 ph_sn2 ph_sp2 ph_t_p2 ph_t_n2 early2 vdd 0 phase_det
cflop2 early2 0 5f
xtapd3 tap_mid tap3 vdd 0 tb_inv wn=0.5 wp=1
ibias3 vbias_src ib3 10u
xph3 ph_t_ps ph_t_ns ph_s_p ph_s_n ph_t_p3 ph_t_n3 ph_sp3 ph_sn3 tb_phases
xdut3 tap3 0 0 vdd vdd ib3 ph_sn3 ph_sp3 ph_sn3 ph_sp3 ph_sn3 ph_sp3 ph_t_p3 ph_t_n3 early3 vdd 0 phase_det
cflop3 early3 0 5f
xtapd4 tap_mid tap4 vdd 0 tb_inv wn=0.5 wp=1
ibias4 vbias_src ib4 10u
xph4 ph_t_ps ph_t_ns ph_s_p ph_s_n ph_t_p4 ph_t_n4 ph_sp4 ph_sn4 tb_phases
xdut4 tap4 0 vdd 0 0 ib4 ph_sn4 ph_sp4 ph_sn4 ph_sp4 ph_sn4 ph_sp4 ph_t_p4 ph_t_n4 early4 vdd 0 phase_det
cflop4 early4 0 5f
xtapd5 tap_mid tap5 vdd 0 tb_inv wn=0.5 wp=1
ibias5 vbias_src ib5 10u
xph5 ph_t_ps ph_t_ns ph_s_p ph_s_n ph_t_p5 ph_t_n5 ph_sp5 ph_sn5 tb_phases
xdut5 tap5 0 vdd 0 vdd ib5 ph_sn5 ph_sp5 ph_sn5 ph_sp5 ph_sn5 ph_sp5 ph_t_p5 ph_t_n5 early5 vdd 0 phase_det
cflop5 early5 0 5f
xtapd6 tap_mid tap6 vdd 0 tb_inv wn=0.5 wp=1
ibias6 vbias_src ib6 10u
xph6 ph_t_ps ph_t_ns ph_s_p ph_s_n ph_t_p6 ph_t_n6 ph_sp6 ph_sn6 tb_phases
xdut6 tap6 0 vdd vdd 0 ib6 ph_sn6 ph_sp6 ph_sn6 ph_sp6 ph_sn6 ph_sp6 ph_t_p6 ph_t_n6 early6 vdd 0 phase_det
cflop6 early6 0 5f
xtapd7 tap_mid tap7 vdd 0 tb_inv wn=0.5 wp=1
ibias7 vbias_src ib7 10u
xph7 ph_t_ps ph_t_ns ph_s_p ph_s_n ph_t_p7 ph_t_n7 ph_sp7 ph_sn7 tb_phases
xdut7 tap7 0 vdd vdd vdd ib7 ph_sn7 ph_sp7 ph_sn7 ph_sp7 ph_sn7 ph_sp7 ph_t_p7 ph_t_n7 early7 vdd 0 phase_det
cflop7 early7 0 5f
xtapd8 tap_mid tap8 vdd 0 tb_inv wn=0.5 wp=1
ibias8 vbias_src ib8 10u
xph8 ph_t_ps ph_t_ns ph_s_p ph_s_n ph_t_p8 ph_t_n8 ph_sp8 ph_sn8 tb_phases
xdut8 tap8 vdd 0 0 0 ib8 ph_sn8 ph_sp8 ph_sn8 ph_sp8 ph_sn8 ph_sp8 ph_t_p8 ph_t_n8 early8 vdd 0 phase_det
cflop8 early8 0 5f
xtapd9 tap_mid tap9 vdd 0 tb_inv wn=0.5 wp=1
ibias9 vbias_src ib9 10u
xph9 ph_t_ps ph_t_ns ph_s_p ph_s_n ph_t_p9 ph_t_n9 ph_sp9 ph_sn9 tb_phases
xdut9 tap9 vdd 0 0 vdd ib9 ph_sn9 ph_sp9 ph_sn9 ph_sp9 ph_sn9 ph_sp9 ph_t_p9 ph_t_n9 early9 vdd 0 phase_det
cflop9 early9 0 5f
xtapd10 tap_mid tap10 vdd 0 tb_inv wn=0.5 wp=1
ibias10 vbias_src ib10 10u
xph10 ph_t_ps ph_t_ns ph_s_p ph_s_n ph_t_p10 ph_t_n10 ph_sp10 ph_sn10 tb_phases
xdut10 tap10 vdd 0 vdd 0 ib10 ph_sn10 ph_sp10 ph_sn10 ph_sp10 ph_sn10 ph_sp10 ph_t_p10 ph_t_n10 early10 vdd 0 phase_det
cflop10 early10 0 5f
xtapd11 tap_mid tap11 vdd 0 tb_inv wn=0.5 wp=1
ibias11 vbias_src ib11 10u
xph11 ph_t_ps ph_t_ns ph_s_p ph_s_n ph_t_p11 ph_t_n11 ph_sp11 ph_sn11 tb_phases
xdut11 tap11 vdd 0 vdd vdd ib11 ph_sn11 ph_sp11 ph_sn11 ph_sp11 ph_sn11 ph_sp11 ph_t_p11 ph_t_n11 early11 vdd 0 phase_det
cflop11 early11 0 5f
xtapd12 tap_mid tap12 vdd 0 tb_inv wn=0.5 wp=1
ibias12 vbias_src ib12 10u
xph12 ph_t_ps ph_t_ns ph_s_p ph_s_n ph_t_p12 ph_t_n12 ph_sp12 ph_sn12 tb_phases
xdut12 tap12 vdd vdd 0 0 ib12 ph_sn12 ph_sp12 ph_sn12 ph_sp12 ph_sn12 ph_sp12 ph_t_p12 ph_t_n12 early12 vdd 0 phase_det
cflop12 early12 0 5f
xtapd13 tap_mid tap13 vdd 0 tb_inv wn=0.5 wp=1
ibias13 vbias_src ib13 10u
xph13 ph_t_ps ph_t_ns ph_s_p ph_s_n ph_t_p13 ph_t_n13 ph_sp13 ph_sn13 tb_phases
xdut13 tap13 vdd vdd 0 vdd ib13 ph_sn13 ph_sp13 ph_sn13 ph_sp13 ph_sn13 ph_sp13 ph_t_p13 ph_t_n13 early13 vdd 0 phase_det
cflop13 early13 0 5f
xtapd14 tap_mid tap14 vdd 0 tb_inv wn=0.5 wp=1
ibias14 vbias_src ib14 10u
xph14 ph_t_ps ph_t_ns ph_s_p ph_s_n ph_t_p14 ph_t_n14 ph_sp14 ph_sn14 tb_phases
xdut14 tap14 vdd vdd vdd 0 ib14 ph_sn14 ph_sp14 ph_sn14 ph_sp14 ph_sn14 ph_sp14 ph_t_p14 ph_t_n14 early14 vdd 0 phase_det
cflop14 early14 0 5f
xtapd15 tap_mid tap15 vdd 0 tb_inv wn=0.5 wp=1
ibias15 vbias_src ib15 10u
xph15 ph_t_ps ph_t_ns ph_s_p ph_s_n ph_t_p15 ph_t_n15 ph_sp15 ph_sn15 tb_phases
xdut15 tap15 vdd vdd vdd vdd ib15 ph_sn15 ph_sp15 ph_sn15 ph_sp15 ph_sn15 ph_sp15 ph_t_p15 ph_t_n15 early15 vdd 0 phase_det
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
