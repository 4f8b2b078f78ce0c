* th_dac testbench: transfer at the DAC output, threshold at the slicer input, power, settling
.param vcm=1.2 rsrc=2k

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
vsup_clk vdd_clk 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u

* CODE
vc7 code7 0 0
vc6 code6 0 0
vc5 code5 0 0
vc4 code4 0 0
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vstep code0 code0_dc 0 pulse(0 0 0 50p 50p 1 2)
vc0 code0_dc 0 0

* DEVICE UNDER TEST
Xdut code7 code6 code5 code4 code3 code2 code1 code0 ibias th_p th_n vdd vss th_dac

* SLICER AND ITS CLOCK
.subckt tb_inv a y vdd vss wn=0.5 wp=1
Xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tb_inv
vclk clk_src 0 pulse(0 {vdd} 0.8n 50p 50p 0.75n 1.6n)
Xclk1 clk_src clk_b vdd_clk vss tb_inv wn=1 wp=2
Xclk2 clk_b clk vdd_clk vss tb_inv wn=3 wp=6
cw_clk clk 0 20f
Xslicer in_p in_n th_p th_n clk q qb vdd_clk vss slicer
Xload_q q q_load vdd_clk vss tb_inv wn=0.42 wp=0.84
Xload_qb qb qb_load vdd_clk vss tb_inv wn=0.42 wp=0.84

* INPUT
* A DC centre per code plus a ramp over 60 samples from sample 4 on, set in the control section.
vcm cm 0 {vcm}
vcen_p cen_p cm 0
vcen_n cm cen_n 0
vramp_p src_p cen_p pwl(0 0 1n 0)
vramp_n cen_n src_n pwl(0 0 1n 0)
rsrc_p src_p in_p {rsrc}
rsrc_n src_n in_n {rsrc}
cw_in_p in_p 0 30f
cw_in_n in_n 0 30f

.control
set num_threads=1
op
set vdd_value = "$&v(vdd)"
destroy
let vd = $vdd_value

* TRANSFER AT THE DAC OUTPUT
let diff = vector(256)
let cmv = vector(256)
let isup = vector(256)
let i = 0
while i lt 256
  let u = i
  let b = 0
  while b lt 8
    let bit = floor(u/2) 
    let bitv = (u - 2*bit)*vd
    if b = 7
      let bitv = vd - bitv
    end
    let u = bit
    if b = 0
      alter vc0 dc = $&bitv
    end
    if b = 1
      alter vc1 dc = $&bitv
    end
    if b = 2
      alter vc2 dc = $&bitv
    end
    if b = 3
      alter vc3 dc = $&bitv
    end
    if b = 4
      alter vc4 dc = $&bitv
    end
    if b = 5
      alter vc5 dc = $&bitv
    end
    if b = 6
      alter vc6 dc = $&bitv
    end
    if b = 7
      alter vc7 dc = $&bitv
    end
    let b = b + 1
  end
  op
  let diff[i] = v(th_p) - v(th_n)
  let cmv[i] = (v(th_p) + v(th_n))/2
  let isup[i] = -i(vsup)
  destroy
  let i = i + 1
end

let step = diff[1,255] - diff[0,254]
let step_min_mv = 1e3*vecmin(step)
let step_max_mv = 1e3*vecmax(step)
let step_mean_mv = 1e3*(diff[255] - diff[0])/255
let out_pos_mv = 1e3*diff[255]
let out_neg_mv = 1e3*diff[0]
let out_zero_mv = 1e3*diff[128]
let cm_min = vecmin(cmv)
let cm_max = vecmax(cmv)
let p_max_uw = 1e6*vd*vecmax(isup)
if step_min_mv le 0
  echo "th_dac_monotonic = 0"
else
  echo "th_dac_monotonic = 1"
end
echo "th_dac_out_step_min_mv = $&step_min_mv"
echo "th_dac_out_step_max_mv = $&step_max_mv"
echo "th_dac_out_step_mean_mv = $&step_mean_mv"
echo "th_dac_out_code_127_mv = $&out_pos_mv"
echo "th_dac_out_code_m128_mv = $&out_neg_mv"
echo "th_dac_out_code_0_mv = $&out_zero_mv"
echo "th_dac_cm_min_v = $&cm_min"
echo "th_dac_cm_max_v = $&cm_max"
echo "th_dac_power_max_uw = $&p_max_uw"

* THRESHOLD AT THE SLICER INPUT
* Codes -128, -64, 0, 64 and 127. The input ramps up through the expected threshold, first 240 mV
* wide in 4 mV samples, then 6 mV wide in 0.1 mV samples around the first result, and last
* ramps down over the same 6 mV. The fine ramps start after 30 samples at their first value,
* because the decisions of a long run shift the DAC output through kickback; the up and down
* results are the thresholds after a run of lows and after a run of highs.
let codes = vector(5)
let codes[0] = -128
let codes[1] = -64
let codes[2] = 0
let codes[3] = 64
let codes[4] = 127
let thr = vector(5)
let memory = vector(5)
let found = vector(3)
let vh = vd/2
let j = 0
while j lt 5
  let u = codes[j] + 128
  let b = 0
  while b lt 8
    let bit = floor(u/2)
    let bitv = (u - 2*bit)*vd
    if b = 7
      let bitv = vd - bitv
    end
    let u = bit
    if b = 0
      alter vc0 dc = $&bitv
    end
    if b = 1
      alter vc1 dc = $&bitv
    end
    if b = 2
      alter vc2 dc = $&bitv
    end
    if b = 3
      alter vc3 dc = $&bitv
    end
    if b = 4
      alter vc4 dc = $&bitv
    end
    if b = 5
      alter vc5 dc = $&bitv
    end
    if b = 6
      alter vc6 dc = $&bitv
    end
    if b = 7
      alter vc7 dc = $&bitv
    end
    let b = b + 1
  end
  let found[0] = diff[codes[j] + 128]
  let width = 240m
  let first = 4
  let pass = 0
  while pass lt 3
    let centre = found[0]/2
    let half = width/4
    let mhalf = -half
    let t_ramp = 0.8n + first*1.6n
    let t_end = t_ramp + 96n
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
    meas tran tc0 when v(clk)=$&vh rise=1
    let t_start = tc0 + first*1.6n - 0.1n
    meas tran q_start find v(q) at=$&t_start
    if pass lt 2
      meas tran t_flip when v(q)=$&vh rise=1 td=$&t_start
    else
      meas tran t_flip when v(q)=$&vh fall=1 td=$&t_start
    end
    if tc0 lt 0 or t_flip lt 0 or q_start lt -0.5 or (pass lt 2 and q_start gt vh) or (pass = 2 and q_start lt vh)
      echo "error: no threshold crossing at code index $&j in pass $&pass"
      quit 1
    end
    let k_flip = floor((t_flip - tc0)/1.6n)
    if pass lt 2
      let found[0] = found[0] - width/2 + (k_flip - first)*width/60 - width/120
      let found[1] = found[0]
    else
      let found[2] = found[0] + width/2 - (k_flip - first)*width/60 + width/120
    end
    destroy
    let width = 6m
    let first = 30
    let pass = pass + 1
  end
  let thr[j] = (found[1] + found[2])/2
  let memory[j] = found[1] - found[2]
  let j = j + 1
end
let gain = (thr[4] - thr[0])/(diff[255] - diff[0])
let lin64 = thr[3] - thr[2] - gain*(diff[192] - diff[128])
let linm64 = thr[1] - thr[2] - gain*(diff[64] - diff[128])
let eff_step_mean_mv = 1e3*(thr[4] - thr[0])/255
let eff_step_min_mv = gain*step_min_mv
let eff_step_max_mv = gain*step_max_mv
let thr_pos_mv = 1e3*thr[4]
let thr_neg_mv = 1e3*thr[0]
let thr_zero_mv = 1e3*thr[2]
let lin_lsb = abs(lin64)/(thr[4] - thr[0])*255
let lin_lsb2 = abs(linm64)/(thr[4] - thr[0])*255
let mem_pos_mv = 1e3*memory[4]
let mem_neg_mv = 1e3*memory[0]
let mem_zero_mv = 1e3*memory[2]
echo "th_dac_slicer_gain = $&gain"
echo "th_dac_step_mean_mv = $&eff_step_mean_mv"
echo "th_dac_step_min_mv = $&eff_step_min_mv"
echo "th_dac_step_max_mv = $&eff_step_max_mv"
echo "th_dac_threshold_code_127_mv = $&thr_pos_mv"
echo "th_dac_threshold_code_m128_mv = $&thr_neg_mv"
echo "th_dac_threshold_code_0_mv = $&thr_zero_mv"
echo "th_dac_midscale_error_p64_lsb = $&lin_lsb"
echo "th_dac_midscale_error_m64_lsb = $&lin_lsb2"
echo "th_dac_memory_code_127_mv = $&mem_pos_mv"
echo "th_dac_memory_code_m128_mv = $&mem_neg_mv"
echo "th_dac_memory_code_0_mv = $&mem_zero_mv"

* SETTLING OF ONE LSB
* Clock stopped so that the slicer does not kick the outputs; code 0 to 1 at 2 ns.
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = 0
alter vc7 dc = 0
alter vcen_p dc = 0
alter vcen_n dc = 0
alter @vclk[pulse] = [ 0 0 0.8n 50p 50p 0.75n 1.6n ]
alter @vstep[pulse] = [ 0 $&vd 2n 50p 50p 1u 2u ]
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
echo "th_dac_settle_90_ns = $&t90_ns"
quit 0
.endc
.end
