slicer block testbench
.param rsrc=2k vicm=0.9

* SUPPLIES
vsup vdd 0 {vdd}
vsup_clk vdd_clk 0 {vdd}
vsup_bank vdd_bank 0 {vdd}
vss vss 0 0
vsup_ctle vdd_ctle 0 {vdd}
iref vdd_ctle iref 50u
xbias iref ib_ctle ib_comp ib_pulse ib_ring ib_buf ib_th0 ib_th1 ib_th2 ib_th3 ib_th4 ib_th5 vdd_ctle vss bias

* CTLE FOR CM_REF
* Driver common mode behind 50 ohm a side, no signal. The slicer input common mode is set to the
* operating point of cm_ref in the control section.
vsrc_p src_ctle_p 0 {vicm}
vsrc_n src_ctle_n 0 {vicm}
rsrc_ctle_p src_ctle_p pad_p 50
rsrc_ctle_n src_ctle_n pad_n 50
xterm pad_p pad_n ctle_in_p ctle_in_n vdd_ctle vss rx_term
xctle ctle_in_p ctle_in_n cp cn ib_ctle cm_ref vdd_ctle vss ctle
cw_cp cp vss 30f
cw_cn cn vss 30f

* CLOCK DRIVER
.subckt tb_inv a y vdd vss wn=0.5 wp=1
Xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tb_inv
vclk clk_src 0 pulse(0 {vdd} 0.8n 50p 50p 0.75n 1.6n)
Xclk1 clk_src clk_b vdd_clk vss tb_inv wn=1 wp=2
Xclk2 clk_b clk vdd_clk vss tb_inv wn=3 wp=6
cw_clk clk 0 20f

* REST OF THE BANK ON THE CLOCK
* Two more slicers on quiet inputs and the demux clock input, so that the clock edge is the
* one a bank sees.
vbank bank_in cm 10m
Xbank1 bank_in cm cm cm clk bank1_q bank1_qb vdd_bank vss slicer
Xbank2 bank_in cm cm cm clk bank2_q bank2_qb vdd_bank vss slicer
Xdemux_clk clk demux_clk_b vdd_clk vss tb_inv wn=1 wp=2

* DIFFERENTIAL INPUT
* Sample k is taken at 0.8n + k*1.6n. The input moves 0.4 ns before each sample:
* cycles 0-7 alternate +-2 mV, 8-11 alternate +-100 mV, 12-51 ramp up from -1 mV
* by 50 uV a cycle, 52-91 ramp down from +1 mV.
vcm cm 0 1.2
vdp src_p cm pwl(0 1m
+ 2.0n 1m 2.02n -1m 3.6n -1m 3.62n 1m 5.2n 1m 5.22n -1m 6.8n -1m 6.82n 1m
+ 8.4n 1m 8.42n -1m 10.0n -1m 10.02n 1m 11.6n 1m 11.62n -1m
+ 13.2n -1m 13.22n 50m 14.8n 50m 14.82n -50m 16.4n -50m 16.42n 50m 18.0n 50m 18.02n -50m
+ 19.6n -50m 19.62n -0.5m 20.0n -0.5m 82.4n 0.475m 83.2n 0.475m 83.22n 0.5m 84.0n 0.5m 146.4n -0.475m)
vdn cm src_n pwl(0 1m
+ 2.0n 1m 2.02n -1m 3.6n -1m 3.62n 1m 5.2n 1m 5.22n -1m 6.8n -1m 6.82n 1m
+ 8.4n 1m 8.42n -1m 10.0n -1m 10.02n 1m 11.6n 1m 11.62n -1m
+ 13.2n -1m 13.22n 50m 14.8n 50m 14.82n -50m 16.4n -50m 16.42n 50m 18.0n 50m 18.02n -50m
+ 19.6n -50m 19.62n -0.5m 20.0n -0.5m 82.4n 0.475m 83.2n 0.475m 83.22n 0.5m 84.0n 0.5m 146.4n -0.475m)
rsrc_p src_p in_p {rsrc}
rsrc_n src_n in_n {rsrc}
cw_in_p in_p 0 30f
cw_in_n in_n 0 30f

* THRESHOLD DAC AT CODE ZERO
vsup_dac vdd_dac 0 {vdd}
Xdac vss vss vss vss vss vss vss vss vss ib_th0 cm_ref th_p th_n vdd_dac vss th_dac

* DEVICE UNDER TEST
Xdut in_p in_n th_p th_n clk q qb vdd vss slicer

* DECODER INPUT LOAD
Xload_q q q_load vdd vss tb_inv wn=0.42 wp=0.84
Xload_qb qb qb_load vdd vss tb_inv wn=0.42 wp=0.84
cw_q q 0 5f
cw_qb qb 0 5f

.control
set num_threads=1
op
set cm_ref_value = "$&v(cm_ref)"
destroy
let cm_ref_v = $cm_ref_value
alter vcm dc = $&cm_ref_v
echo "slicer_input_cm_v = $&cm_ref_v"
tran 2p 147n
let step = 0.05m
let vh = mean(v(vdd))/2
let tc0 = -1
meas tran tc0 when v(clk)=$&vh rise=1
if tc0 lt 0
  echo "error: no clock edge"
  quit 1
end

* RESOLUTION OF +-2 MV
let t6 = tc0 + 6*1.6n - 0.2n
let t7 = tc0 + 7*1.6n - 0.2n
let tres_r = -1
let tres_f = -1
meas tran tres_r trig v(clk) val=$&vh rise=1 td=$&t6 targ v(q) val=$&vh rise=1 td=$&t6
meas tran tres_f trig v(clk) val=$&vh rise=1 td=$&t7 targ v(q) val=$&vh fall=1 td=$&t7
if tres_r lt 0 or tres_f lt 0 or tres_r gt 1.6n or tres_f gt 1.6n
  echo "error: no decision on a 2 mV input"
  quit 1
end
let tres_ps = 1e12*((tres_r+tres_f)/2+abs(tres_r-tres_f)/2)
echo "slicer_tres_2mv_ps = $&tres_ps"

* KICKBACK
* Each window runs from just before the sampling edge to just before the source moves again.
let kick = abs(v(in_p)-v(in_n)-v(src_p)+v(src_n))
let kick_cm = abs((v(in_p)+v(in_n))/2-v(cm))
let kb_small = 0
let kb_large = 0
let kb_cm = 0
let k = 2
while k lt 12
  let ta = tc0 + k*1.6n - 0.05n
  let tb = tc0 + k*1.6n + 1.0n
  let kb = -1
  let kbc = -1
  meas tran kb max kick from=$&ta to=$&tb
  meas tran kbc max kick_cm from=$&ta to=$&tb
  if kb lt 0 or kbc lt 0
    echo "error: kickback measure failed"
    quit 1
  end
  if k lt 8 and kb gt kb_small
    let kb_small = kb
  end
  if k ge 8 and kb gt kb_large
    let kb_large = kb
  end
  if kbc gt kb_cm
    let kb_cm = kbc
  end
  let k = k + 1
end
let kb_small_mv = 1e3*kb_small
let kb_large_mv = 1e3*kb_large
let kb_cm_mv = 1e3*kb_cm
echo "slicer_kickback_2mv_in_mv = $&kb_small_mv"
echo "slicer_kickback_100mv_in_mv = $&kb_large_mv"
echo "slicer_kickback_cm_mv = $&kb_cm_mv"

* OFFSET FROM THE TWO RAMPS
let tu = tc0 + 12*1.6n - 0.2n
let td = tc0 + 52*1.6n - 0.2n
let t_up = -1
let t_dn = -1
meas tran t_up when v(q)=$&vh rise=1 td=$&tu
meas tran t_dn when v(q)=$&vh fall=1 td=$&td
if t_up lt 0 or t_dn lt 0 or t_up gt td
  echo "error: ramp found no threshold"
  quit 1
end
let k_up = floor((t_up - tc0)/1.6n)
let k_dn = floor((t_dn - tc0)/1.6n)
let v_up = -1m + (k_up - 12)*step - step/2
let v_dn = 1m - (k_dn - 52)*step + step/2
let offset_mv = 1e3*(v_up + v_dn)/2
let hyst_mv = 1e3*(v_up - v_dn)
echo "slicer_offset_mv = $&offset_mv"
echo "slicer_hysteresis_mv = $&hyst_mv"

* POWER AT 625 MHZ
let ta = tc0 + 2*1.6n
let tb = tc0 + 10*1.6n
let i_dut = 0
let i_clk = 0
meas tran i_dut avg i(vsup) from=$&ta to=$&tb
meas tran i_clk avg i(vsup_clk) from=$&ta to=$&tb
let p_uw = -1e6*i_dut*mean(v(vdd))
let pclk_uw = -1e6*i_clk*mean(v(vdd))
echo "slicer_power_uw = $&p_uw"
echo "slicer_clock_driver_power_uw = $&pclk_uw"
quit 0
.endc
.end
