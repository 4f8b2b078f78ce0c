* clk_div testbench: division, edge alignment, power and start-up
.param tper=1.6n

* SUPPLIES
vsup vdd 0 pwl(0 0 2n {vdd})
vsup_clk vdd_clk 0 {vdd}
vss vss 0 0

* CLOCK DRIVER
.subckt tb_inv a y vdd vss wn=0.5 wp=1
Xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tb_inv
vclk clk_src 0 pulse(0 {vdd} 0.3n 50p 50p {tper/2-50p} {tper})
Xclk1 clk_src clk_b vdd_clk vss tb_inv wn=1 wp=2
Xclk2 clk_b clk vdd_clk vss tb_inv wn=2 wp=4
cw_clk clk 0 10f

* DEVICE UNDER TEST
Xdut clk clk2 clk_sym clk_word vdd vss clk_div

* LOADS
* clk2 and clk_sym each clock two demux14 (about 10 fF of clock input each) and clk_sym and
* clk_word also reach the logic.
Xload2a clk2 l2a vdd_clk vss tb_inv wn=1 wp=2
Xload2b clk2 l2b vdd_clk vss tb_inv wn=1 wp=2
Xloadsa clk_sym lsa vdd_clk vss tb_inv wn=1 wp=2
Xloadsb clk_sym lsb vdd_clk vss tb_inv wn=1 wp=2
Xloadsc clk_sym lsc vdd_clk vss tb_inv wn=0.5 wp=1
Xloadw clk_word lw vdd_clk vss tb_inv wn=0.5 wp=1
cw_clk2 clk2 0 20f
cw_clk_sym clk_sym 0 30f
cw_clk_word clk_word 0 30f

.ic v(xdut.xbit0.m)=0.9 v(xdut.xbit0.s)=0.9 v(xdut.xbit1.m)=0.9 v(xdut.xbit1.s)=0.9
.ic v(xdut.xbit2.m)=0.9 v(xdut.xbit2.s)=0.9

.control
set num_threads=1
* POWER-UP START
* vdd ramps from zero in 2 ns with the clock running.
tran 5p 60n
let vh = v(vdd)[length(v(vdd))-1]/2
set vdd_half = "$&vh"
let t0 = 30n
let p2 = -1
let p4 = -1
let p8 = -1
meas tran p2 trig v(clk2) val=$vdd_half rise=1 td=30n targ v(clk2) val=$vdd_half rise=2 td=30n
meas tran p4 trig v(clk_sym) val=$vdd_half rise=1 td=30n targ v(clk_sym) val=$vdd_half rise=2 td=30n
meas tran p8 trig v(clk_word) val=$vdd_half rise=1 td=30n targ v(clk_word) val=$vdd_half rise=2 td=30n
if p2 lt 0 or p4 lt 0 or p8 lt 0
  echo "error: an output does not toggle after power-up"
  quit 1
end
let r2 = p2/1.6n
let r4 = p4/1.6n
let r8 = p8/1.6n
echo "clk_div_powerup_ratio_clk2 = $&r2"
echo "clk_div_powerup_ratio_clk_sym = $&r4"
echo "clk_div_powerup_ratio_clk_word = $&r8"

* EDGES
* Every clk_word rising edge must meet a clk_sym and a clk2 rising edge; the skew is taken on
* the clk_sym edge that follows each clk_word edge by less than half a clock.
let skew_s2 = 0
let skew_ws = 0
let delay = 0
let n = 1
while n lt 4
  let tw = -1
  let ts = -1
  let t2 = -1
  let tc = -1
  meas tran tw when v(clk_word)=$vdd_half rise=$&n td=20n
  let ta = tw - 0.8n
  meas tran ts when v(clk_sym)=$vdd_half rise=1 td=$&ta
  meas tran t2 when v(clk2)=$vdd_half rise=1 td=$&ta
  let tb = tw - 1.6n
  meas tran tc when v(clk)=$vdd_half rise=1 td=$&tb
  if tw lt 0 or ts lt 0 or t2 lt 0 or tc lt 0 or abs(ts - tw) gt 0.8n or abs(t2 - ts) gt 0.8n
    echo "error: output edges are not aligned"
    quit 1
  end
  if abs(ts - t2) gt skew_s2
    let skew_s2 = abs(ts - t2)
  end
  if abs(tw - ts) gt skew_ws
    let skew_ws = abs(tw - ts)
  end
  let delay = t2 - tc
  let n = n + 1
end
let skew_s2_ps = 1e12*skew_s2
let skew_ws_ps = 1e12*skew_ws
let delay_ps = 1e12*delay
echo "clk_div_skew_clk_sym_clk2_ps = $&skew_s2_ps"
echo "clk_div_skew_clk_word_clk_sym_ps = $&skew_ws_ps"
echo "clk_div_delay_clk_to_clk2_ps = $&delay_ps"

* DUTY AND POWER
let r2t = -1
let r4t = -1
let hi2 = -1
let hi4 = -1
meas tran r2t when v(clk2)=$vdd_half rise=1 td=30n
meas tran r4t when v(clk_sym)=$vdd_half rise=1 td=30n
meas tran hi2 trig v(clk2) val=$vdd_half rise=1 td=30n targ v(clk2) val=$vdd_half fall=1 td=$&r2t
meas tran hi4 trig v(clk_sym) val=$vdd_half rise=1 td=30n targ v(clk_sym) val=$vdd_half fall=1 td=$&r4t
if r2t lt 0 or r4t lt 0 or hi2 lt 0 or hi4 lt 0
  echo "error: duty measure failed"
  quit 1
end
let duty2 = 100*hi2/p2
let duty4 = 100*hi4/p4
echo "clk_div_duty_clk2_pct = $&duty2"
echo "clk_div_duty_clk_sym_pct = $&duty4"
let i_dut = 0
meas tran i_dut avg i(vsup) from=$&t0 to=55.6n
let p_uw = -1e6*i_dut*2*vh
let vd = 2*vh
set vdd_full = "$&vd"
echo "clk_div_power_uw = $&p_uw"
destroy

* START FROM MID-RAIL
* Every latch node starts at half the supply, the metastable point, with the supply already up.
alter vsup pwl = [ 0 $vdd_full 1n $vdd_full ]
tran 5p 30n uic
let p8 = -1
let p2 = -1
meas tran p8 trig v(clk_word) val=$vdd_half rise=1 td=5n targ v(clk_word) val=$vdd_half rise=2 td=5n
meas tran p2 trig v(clk2) val=$vdd_half rise=1 td=5n targ v(clk2) val=$vdd_half rise=2 td=5n
if p8 lt 0 or p2 lt 0
  echo "error: no division from the mid-rail start"
  quit 1
end
let r2 = p2/1.6n
let r8 = p8/1.6n
echo "clk_div_midrail_ratio_clk2 = $&r2"
echo "clk_div_midrail_ratio_clk_word = $&r8"
quit 0
.endc
.end
