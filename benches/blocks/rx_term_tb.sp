* rx_term testbench: differential impedance, return loss, pad capacitance, clamps and output common mode
.param vcm=0.9
.csparam vdd_s={vdd}

* SUPPLIES
vsup vdd 0 {vdd}
vsup_load vdd_load 0 {vdd}
ibias vdd_load ctle_bias 10u

* PORT
* 100 ohm differential port at the driver's common mode. With 1 V across the port,
* S11 = 2 (v(pad_p) - v(pad_n)) - 1. The common-mode source is swept for the clamp curves.
vcm cm 0 {vcm}
vport_p src_p cm dc 0 ac 0.5
vport_n src_n cm dc 0 ac 0.5 180
rport_p src_p pad_p 50
rport_n src_n pad_n 50

* DEVICE UNDER TEST
xdut pad_p pad_n term_p term_n vdd 0 rx_term
vsense_p term_p out_p 0  ; current of the series branch
vsense_n term_n out_n 0

* CTLE INPUT STAGE
* The CTLE's own LVT pair, tails and loads, so that its gates and Miller capacitance load the outputs.
xload_bias ctle_bias ctle_bias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_tail_p load_sp ctle_bias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=56 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_tail_n load_sn ctle_bias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=56 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_in_p load_dn out_p load_sp 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload_in_n load_dp out_n load_sn 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload_rs1 load_sp load_r1 0 sky130_fd_pr__res_high_po_1p41 l=0.96
xload_rs2 load_r1 load_r2 0 sky130_fd_pr__res_high_po_1p41 l=0.96
xload_rs3 load_r2 load_r3 0 sky130_fd_pr__res_high_po_1p41 l=0.96
xload_rs4a load_r3 load_sn 0 sky130_fd_pr__res_high_po_1p41 l=0.96
xload_rs4b load_r3 load_sn 0 sky130_fd_pr__res_high_po_1p41 l=0.96
xload_cs load_sp load_sn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xload_rp1 vdd_load load_rp 0 sky130_fd_pr__res_high_po_1p41 l=0.96
xload_rp2 load_rp load_dp 0 sky130_fd_pr__res_high_po_1p41 l=0.96
xload_rn1 vdd_load load_rn 0 sky130_fd_pr__res_high_po_1p41 l=0.96
xload_rn2 load_rn load_dn 0 sky130_fd_pr__res_high_po_1p41 l=0.96
cw_out_p out_p 0 10f
cw_out_n out_n 0 10f
cw_load_dp load_dp 0 30f
cw_load_dn load_dn 0 30f

.control
set num_threads=1

* OUTPUT COMMON MODE
op
let out_cm = (v(term_p) + v(term_n))/2
let cm_shift_mv = 1e3*(out_cm - v(cm))
echo "rx_term_out_cm_v = $&out_cm"
echo "rx_term_out_cm_shift_mv = $&cm_shift_mv"

* DIFFERENTIAL IMPEDANCE AND RETURN LOSS
ac dec 100 10meg 625meg
let s11 = 2*(v(pad_p) - v(pad_n)) - 1
let return_loss = -db(s11)
let i_side = (v(src_p) - v(pad_p))/50
let y_side = i_side/v(pad_p)
let z_diff = 2*v(pad_p)/i_side
let last = length(frequency) - 1
if length(frequency) < 100
  echo "error: the sweep holds too few points"
  quit 1
end
let rl_worst = vecmin(return_loss)
let rl_625 = return_loss[last]
let zdiff_low = mag(z_diff[0])
let zdiff_625 = mag(z_diff[last])
let y_pad = (i_side - i(vsense_p))/v(pad_p)
let omega = 2*pi*real(frequency[last])
let c_side_ff = 1e15*imag(y_side[last])/omega
let c_pad_ff = 1e15*imag(y_pad[last])/omega
echo "rx_term_zdiff_10mhz_ohm = $&zdiff_low"
echo "rx_term_zdiff_625mhz_ohm = $&zdiff_625"
echo "rx_term_rl_worst_db = $&rl_worst"
echo "rx_term_rl_625mhz_db = $&rl_625"
echo "rx_term_pad_cap_ff = $&c_pad_ff"
echo "rx_term_input_cap_ff = $&c_side_ff"

* CLAMPS
* Both pads move together, so no current flows through the termination and the port current is
* the clamp and leakage current alone.
let v_top = vdd_s + 1
dc vcm -1 $&v_top 0.01
let pad = v(pad_p)
let i_pad = -i(vcm)
let inside = (pad ge 0)*(pad le vdd_s)
let leak_na = 1e9*vecmax(abs(i_pad)*inside)
let n_top = length(pad) - 1
let below_mv = -1e3*pad[0]
let above_mv = 1e3*(pad[n_top] - vdd_s)
let i_low_ma = 1e3*abs(i_pad[0])
let i_high_ma = 1e3*abs(i_pad[n_top])
if i_low_ma < 1 or i_high_ma < 1
  echo "error: a clamp did not conduct 1 mA at 1 V beyond its rail"
end
echo "rx_term_leak_in_rails_na = $&leak_na"
echo "rx_term_clamp_below_vss_mv = $&below_mv"
echo "rx_term_clamp_above_vdd_mv = $&above_mv"
echo "rx_term_clamp_low_ma = $&i_low_ma"
echo "rx_term_clamp_high_ma = $&i_high_ma"
quit 0
.endc
.end
