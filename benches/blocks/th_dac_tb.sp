th_dac block testbench
.param vicm=0.9

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
vsup_dac vdd_dac 0 {vdd}
vsup_clk vdd_clk 0 {vdd}
vss vss 0 0
iref vdd iref 50u
xbias iref ib_ctle ib_comp ib_pulse ib_ring ib_buf ib_dut ib_th1 ib_th2 ib_th3 ib_th4 ib_th5 vdd vss bias
vm_ib ib_dut ib_th0 0 ; reads the bias current into the DAC

* SOURCE AND CTLE
* The slicer is driven by the CTLE itself, so its input sits at the CTLE output common mode and sees
* the CTLE output impedance. The driver common mode is behind 50 ohm a side, with a DC centre per
* code plus a ramp over 40 samples, set in the control section.
vsrc_p src0_p 0 {vicm}
vsrc_n src0_n 0 {vicm}
vcen_p cen_p src0_p 0
vcen_n src0_n cen_n 0
vramp_p src_p cen_p pwl(0 0 1n 0)
vramp_n cen_n src_n pwl(0 0 1n 0)
rsrc_ctle_p src_p pad_p 50
rsrc_ctle_n src_n pad_n 50
xterm pad_p pad_n ctle_in_p ctle_in_n vdd vss rx_term
xctle ctle_in_p ctle_in_n cp cn ib_ctle cm_ref vdd vss ctle
cw_cp cp vss 30f
cw_cn cn vss 30f
cload_cp cp vss 60f ; gates of the other five slicers and ct_comp
cload_cn cn vss 60f

* CODE AND RANGE
* The step sources in series are idle except in the settling runs.
vc7 code7_dc 0 0
vstep7 code7 code7_dc pulse(0 0 0 50p 50p 1 2)
vc6 code6_dc 0 0
vstep6 code6 code6_dc pulse(0 0 0 50p 50p 1 2)
vc5 code5_dc 0 0
vstep5 code5 code5_dc pulse(0 0 0 50p 50p 1 2)
vc4 code4_dc 0 0
vstep4 code4 code4_dc pulse(0 0 0 50p 50p 1 2)
vc3 code3_dc 0 0
vstep3 code3 code3_dc pulse(0 0 0 50p 50p 1 2)
vc2 code2_dc 0 0
vstep2 code2 code2_dc pulse(0 0 0 50p 50p 1 2)
vc1 code1_dc 0 0
vstep1 code1 code1_dc pulse(0 0 0 50p 50p 1 2)
vc0 code0_dc 0 0
vstep0 code0 code0_dc pulse(0 0 0 50p 50p 1 2)
vrange range 0 0

* DEVICE UNDER TEST
* cm_ref drives one gate in each DAC. ctle_tb carries all six; here one keeps the transients short.
Xdut code7 code6 code5 code4 code3 code2 code1 code0 range ib_th0 cm_ref th_p th_n vdd_dac vss th_dac

* SLICER AND ITS CLOCK
.subckt tb_inv a y vdd vss wn=0.5 wp=1
Xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tb_inv
vclk clk_src 0 pulse(0 {vdd} 0.8n 50p 50p 0.75n 1.6n)
Xclk1 clk_src clk_b vdd_clk vss tb_inv wn=1 wp=2
Xclk2 clk_b clk vdd_clk vss tb_inv wn=3 wp=6
cw_clk clk 0 20f
Xslicer cp cn th_p th_n clk q qb vdd_clk vss slicer
Xload_q q q_load vdd_clk vss tb_inv wn=0.42 wp=0.84
Xload_qb qb qb_load vdd_clk vss tb_inv wn=0.42 wp=0.84

.control
set num_threads=1
op
set vdd_value = "$&v(vdd)"
set cm_ref_value = "$&v(cm_ref)"
destroy
let vd = $vdd_value
let cm_ref_v = $cm_ref_value
echo "th_dac_cm_ref_v = $&cm_ref_v"

* TRANSFER AT THE DAC OUTPUT
* All 256 codes at range 0, then at range 1. bits holds the code's rail voltages, code0 first.
let diff = vector(256)
let diff_r = vector(256)
let cm_err = vector(512)
let isup = vector(512)
let bits = vector(8)
let r = 0
while r lt 2
  let vr = r*vd
  alter vrange dc = $&vr
  let i = 0
  while i lt 256
    let u = i
    let b = 0
    while b lt 8
      let bit = floor(u/2)
      let bits[b] = (u - 2*bit)*vd
      let u = bit
      let b = b + 1
    end
    let bits[7] = vd - bits[7]
    let bv = bits[0]
    alter vc0 dc = $&bv
    let bv = bits[1]
    alter vc1 dc = $&bv
    let bv = bits[2]
    alter vc2 dc = $&bv
    let bv = bits[3]
    alter vc3 dc = $&bv
    let bv = bits[4]
    alter vc4 dc = $&bv
    let bv = bits[5]
    alter vc5 dc = $&bv
    let bv = bits[6]
    alter vc6 dc = $&bv
    let bv = bits[7]
    alter vc7 dc = $&bv
    op
    if r = 0
      let diff[i] = v(th_p) - v(th_n)
    else
      let diff_r[i] = v(th_p) - v(th_n)
    end
    let cm_err[i + 256*r] = (v(th_p) + v(th_n))/2 - v(cm_ref)
    let isup[i + 256*r] = -i(vsup_dac) + i(vm_ib)
    destroy
    let i = i + 1
  end
  let r = r + 1
end
alter vrange dc = 0

let step = diff[1,255] - diff[0,254]
let step_r = diff_r[1,255] - diff_r[0,254]
let step_min_mv = 1e3*vecmin(step)
let step_max_mv = 1e3*vecmax(step)
let step_mean_mv = 1e3*(diff[255] - diff[0])/255
let step_r_pos = step_r[128,254]
let step_r_neg = step_r[0,126]
let step_r_max_mv = 1e3*vecmax(step_r_pos)
if vecmax(step_r_neg) gt vecmax(step_r_pos)
  let step_r_max_mv = 1e3*vecmax(step_r_neg)
end
let out_pos_mv = 1e3*diff[255]
let out_neg_mv = 1e3*diff[0]
let out_zero_mv = 1e3*diff[128]
let out_r_pos_mv = 1e3*diff_r[255]
let out_r_neg_mv = 1e3*diff_r[0]
let offset_r_lsb = (diff_r[255] - diff[255])/(diff[255] - diff[0])*255
let cm_err_max_mv = 1e3*vecmax(abs(cm_err))
let p_max_uw = 1e6*vd*vecmax(isup)
let p_six_mw = 6e3*vd*vecmax(isup)
if step_min_mv le 0
  echo "th_dac_monotonic = 0"
else
  echo "th_dac_monotonic = 1"
end
echo "th_dac_out_step_min_mv = $&step_min_mv"
echo "th_dac_out_step_max_mv = $&step_max_mv"
echo "th_dac_out_step_mean_mv = $&step_mean_mv"
echo "th_dac_out_step_range1_max_mv = $&step_r_max_mv"
echo "th_dac_out_code_127_mv = $&out_pos_mv"
echo "th_dac_out_code_m128_mv = $&out_neg_mv"
echo "th_dac_out_code_0_mv = $&out_zero_mv"
echo "th_dac_out_range1_code_127_mv = $&out_r_pos_mv"
echo "th_dac_out_range1_code_m128_mv = $&out_r_neg_mv"
echo "th_dac_range1_offset_lsb = $&offset_r_lsb"
echo "th_dac_cm_error_max_mv = $&cm_err_max_mv"
echo "th_dac_power_max_uw = $&p_max_uw"
echo "th_dac_power_six_mw = $&p_six_mw"

* THRESHOLD AT THE SLICER INPUT
* Codes -128, 0 and 127 at range 0, then -128 and 127 at range 1. The source ramps the CTLE output
* up through the DAC output in 40 samples, first over a quarter of it plus 16 mV, then 8 mV wide
* around the first result, and last down over the same 8 mV (three times wider, up to twice, where a
* ramp misses the threshold). The fine ramps hold their first value for 20 samples so that
* the DAC outputs carry the kickback of a long run. The threshold is the mean of the CTLE output
* difference at the flipping sample and the one before. Up and down give the thresholds after a run
* of lows and after a run of highs, and their difference is the decision memory.
let codes = vector(5)
let codes[0] = -128
let codes[1] = 0
let codes[2] = 127
let codes[3] = -128
let codes[4] = 127
let thr = vector(5)
let memory = vector(5)
let found = vector(3)
let vh = vd/2
let j = 0
while j lt 5
  let r = 0
  if j ge 3
    let r = 1
  end
  let vr = r*vd
  alter vrange dc = $&vr
  let u = codes[j] + 128
  let b = 0
  while b lt 8
    let bit = floor(u/2)
    let bits[b] = (u - 2*bit)*vd
    let u = bit
    let b = b + 1
  end
  let bits[7] = vd - bits[7]
  let bv = bits[0]
  alter vc0 dc = $&bv
  let bv = bits[1]
  alter vc1 dc = $&bv
  let bv = bits[2]
  alter vc2 dc = $&bv
  let bv = bits[3]
  alter vc3 dc = $&bv
  let bv = bits[4]
  alter vc4 dc = $&bv
  let bv = bits[5]
  alter vc5 dc = $&bv
  let bv = bits[6]
  alter vc6 dc = $&bv
  let bv = bits[7]
  alter vc7 dc = $&bv
  if r = 0
    let target = diff[codes[j] + 128]
  else
    let target = diff_r[codes[j] + 128]
  end

  * source difference that puts the CTLE output on the DAC output
  let src_try = target/0.47
  let k_try = 0
  while k_try lt 2
    let centre = src_try/2
    alter vcen_p dc = $&centre
    alter vcen_n dc = $&centre
    op
    let out_try = v(cp) - v(cn)
    destroy
    if abs(out_try) gt 1m
      let src_try = src_try*target/out_try
    end
    let k_try = k_try + 1
  end
  let gsrc = 0.47
  if abs(target) gt 1m
    let gsrc = target/src_try
  end

  let found[0] = src_try
  let width = (abs(target)/4 + 16m)/gsrc
  let first = 4
  let pass = 0
  let tries = 0
  while pass lt 3
    let centre = found[0]/2
    let half = width/4
    let mhalf = -half
    let t_ramp = 0.8n + first*1.6n
    let t_end = t_ramp + 64n
    let t_stop = t_end + 1n
    if pass lt 2
      alter @vramp_p[pwl] = [ 0 $&mhalf $&t_ramp $&mhalf $&t_end $&half ]
      alter @vramp_n[pwl] = [ 0 $&mhalf $&t_ramp $&mhalf $&t_end $&half ]
    else
      alter @vramp_p[pwl] = [ 0 $&half $&t_ramp $&half $&t_end $&mhalf ]
      alter @vramp_n[pwl] = [ 0 $&half $&t_ramp $&half $&t_end $&mhalf ]
    end
    alter vcen_p dc = $&centre
    alter vcen_n dc = $&centre
    tran 20p $&t_stop
    let tc0 = -1
    let t_flip = -1
    let q_start = -1
    let q_high = -1
    let q_low = -1
    meas tran tc0 when v(clk)=$&vh rise=1
    let t_start = tc0 + first*1.6n - 0.1n
    meas tran q_start find v(q) at=$&t_start
    meas tran q_high max v(q) from=$&t_start to=$&t_end
    meas tran q_low min v(q) from=$&t_start to=$&t_end
    let missed = 0
    if tc0 lt 0 or q_start lt -0.5 or q_high lt 0 or q_low lt -0.5
      let missed = 1
    end
    if pass lt 2 and (q_start gt vh or q_high lt vh)
      let missed = 1
    end
    if pass = 2 and (q_start lt vh or q_low gt vh)
      let missed = 1
    end
    if missed = 0 and pass lt 2
      meas tran t_flip when v(q)=$&vh rise=1 td=$&t_start
    end
    if missed = 0 and pass = 2
      meas tran t_flip when v(q)=$&vh fall=1 td=$&t_start
    end
    if t_flip lt 0
      let missed = 1
    end
    if missed = 1 and tries ge 2
      echo "error: no threshold crossing at code index $&j in pass $&pass"
      quit 1
    end
    if missed = 1
      let tries = tries + 1
      let width = 3*width
      destroy
    else
      let k_flip = floor((t_flip - tc0)/1.6n)
      let t_k = tc0 + k_flip*1.6n - 20p
      let t_before = t_k - 1.6n
      let d_k = 0
      let d_before = 0
      let vout = v(cp) - v(cn)
      meas tran d_k find vout at=$&t_k
      meas tran d_before find vout at=$&t_before
      if pass lt 2
        let found[0] = found[0] - width/2 + (k_flip - first)*width/40 - width/80
        let found[1] = (d_k + d_before)/2
      else
        let found[2] = (d_k + d_before)/2
      end
      destroy
      let width = 8m/gsrc
      let first = 20
      let pass = pass + 1
    end
  end
  let thr[j] = (found[1] + found[2])/2
  let memory[j] = found[1] - found[2]
  let j = j + 1
end
alter vrange dc = 0
alter vcen_p dc = 0
alter vcen_n dc = 0

let gain = (thr[2] - thr[0])/(diff[255] - diff[0])
let ratio_pos = thr[2]/diff[255]
let ratio_neg = thr[0]/diff[0]
let ratio_r_pos = thr[4]/diff_r[255]
let ratio_r_neg = thr[3]/diff_r[0]
let eff_step_mean_mv = 1e3*(thr[2] - thr[0])/255
let eff_step_max_mv = gain*step_max_mv
let gain_r = (thr[4] - thr[3])/(diff_r[255] - diff_r[0])
let eff_step_r_max_mv = gain_r*step_r_max_mv
let thr_pos_mv = 1e3*thr[2]
let thr_neg_mv = 1e3*thr[0]
let thr_zero_mv = 1e3*thr[1]
let thr_r_pos_mv = 1e3*thr[4]
let thr_r_neg_mv = 1e3*thr[3]
let mem_max_mv = 1e3*vecmax(abs(memory))
let mem_pos_mv = 1e3*memory[2]
let mem_neg_mv = 1e3*memory[0]
let mem_zero_mv = 1e3*memory[1]
echo "th_dac_slicer_gain = $&gain"
echo "th_dac_ratio_code_127 = $&ratio_pos"
echo "th_dac_ratio_code_m128 = $&ratio_neg"
echo "th_dac_ratio_range1_code_127 = $&ratio_r_pos"
echo "th_dac_ratio_range1_code_m128 = $&ratio_r_neg"
echo "th_dac_step_mean_mv = $&eff_step_mean_mv"
echo "th_dac_step_max_mv = $&eff_step_max_mv"
echo "th_dac_step_range1_max_mv = $&eff_step_r_max_mv"
echo "th_dac_threshold_code_127_mv = $&thr_pos_mv"
echo "th_dac_threshold_code_m128_mv = $&thr_neg_mv"
echo "th_dac_threshold_code_0_mv = $&thr_zero_mv"
echo "th_dac_threshold_range1_code_127_mv = $&thr_r_pos_mv"
echo "th_dac_threshold_range1_code_m128_mv = $&thr_r_neg_mv"
echo "th_dac_memory_max_mv = $&mem_max_mv"
echo "th_dac_memory_code_127_mv = $&mem_pos_mv"
echo "th_dac_memory_code_m128_mv = $&mem_neg_mv"
echo "th_dac_memory_code_0_mv = $&mem_zero_mv"

* SETTLING
* Clock stopped so that the slicer does not kick the outputs. First one LSB (code 0 to 1) to 90%,
* then the major carry (code -1 to 0, every bit switches) to within one LSB, both stepped at 2 ns.
let vmd = -vd
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = 0
alter vc7 dc = 0
alter @vramp_p[pwl] = [ 0 0 1n 0 ]
alter @vramp_n[pwl] = [ 0 0 1n 0 ]
alter @vclk[pulse] = [ 0 0 0.8n 50p 50p 0.75n 1.6n ]
alter @vstep0[pulse] = [ 0 $&vd 2n 50p 50p 1u 2u ]
tran 20p 60n
let d0 = diff[128]
let d1 = diff[129]
let v90 = d0 + 0.9*(d1 - d0)
let dth = v(th_p) - v(th_n)
let t90 = -1
meas tran t90 when dth=$&v90 cross=1
if t90 lt 0
  echo "error: LSB step did not settle"
  quit 1
end
let t90_ns = 1e9*(t90 - 2n)
echo "th_dac_settle_lsb_90_ns = $&t90_ns"
destroy

alter vc0 dc = $&vd
alter vc1 dc = $&vd
alter vc2 dc = $&vd
alter vc3 dc = $&vd
alter vc4 dc = $&vd
alter vc5 dc = $&vd
alter vc6 dc = $&vd
alter vc7 dc = $&vd
alter @vstep0[pulse] = [ 0 $&vmd 2n 50p 50p 1u 2u ]
alter @vstep1[pulse] = [ 0 $&vmd 2n 50p 50p 1u 2u ]
alter @vstep2[pulse] = [ 0 $&vmd 2n 50p 50p 1u 2u ]
alter @vstep3[pulse] = [ 0 $&vmd 2n 50p 50p 1u 2u ]
alter @vstep4[pulse] = [ 0 $&vmd 2n 50p 50p 1u 2u ]
alter @vstep5[pulse] = [ 0 $&vmd 2n 50p 50p 1u 2u ]
alter @vstep6[pulse] = [ 0 $&vmd 2n 50p 50p 1u 2u ]
alter @vstep7[pulse] = [ 0 $&vmd 2n 50p 50p 1u 2u ]
tran 20p 60n
let lsb = (diff[255] - diff[0])/255
let dth = v(th_p) - v(th_n)
let outside = abs(dth - diff[128]) gt lsb
let t_in = vecmax(outside*time)
if t_in ge 59n
  echo "error: major carry did not settle"
  quit 1
end
let t_in_ns = 1e9*(t_in - 2n)
echo "th_dac_settle_carry_1lsb_ns = $&t_in_ns"
quit 0
.endc
.end
