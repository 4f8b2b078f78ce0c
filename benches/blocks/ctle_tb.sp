ctle block testbench
.param vicm=0.9

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
vsup_ctle vdd_ctle 0 {vdd}
vss vss 0 0
iref vdd iref 50u
xbias iref ib_ctle_src ib_comp ib_pulse ib_ring ib_buf ib_th0 ib_th1 ib_th2 ib_th3 ib_th4 ib_th5 vdd vss bias
vm_ib ib_ctle_src ib_ctle 0 ; reads the bias current into the CTLE

* SOURCE AND TERMINATION
* Driver common mode behind 50 ohm a side. vdiff sets a DC differential input for the common-mode
* check with signal present.
vsrc_p src_p 0 dc {vicm} ac 0.5
vsrc_n src_n 0 dc {vicm} ac 0.5 180
vdiff_p src_p drv_p 0
vdiff_n drv_n src_n 0
rsrc_p drv_p pad_p 50
rsrc_n drv_n pad_n 50
xterm pad_p pad_n in_p in_n vdd vss rx_term

* DEVICE UNDER TEST
xdut in_p in_n cp cn ib_ctle cm_ref vdd_ctle vss ctle
cw_cp cp vss 30f
cw_cn cn vss 30f

* LOADS
* The comparator and six slicers held in reset, each with its threshold DAC at code 0 on cm_ref.
xcomp cp cn comp_p comp_n ib_comp vdd vss ct_comp
ccomp_p comp_p vss 10f
ccomp_n comp_n vss 10f
xs0 cp cn th0_p th0_n vss q0 qb0 vdd vss slicer
xdac0 vss vss vss vss vss vss vss vss vss ib_th0 cm_ref th0_p th0_n vdd vss th_dac
xs1 cp cn th1_p th1_n vss q1 qb1 vdd vss slicer
xdac1 vss vss vss vss vss vss vss vss vss ib_th1 cm_ref th1_p th1_n vdd vss th_dac
xs2 cp cn th2_p th2_n vss q2 qb2 vdd vss slicer
xdac2 vss vss vss vss vss vss vss vss vss ib_th2 cm_ref th2_p th2_n vdd vss th_dac
xs3 cp cn th3_p th3_n vss q3 qb3 vdd vss slicer
xdac3 vss vss vss vss vss vss vss vss vss ib_th3 cm_ref th3_p th3_n vdd vss th_dac
xs4 cp cn th4_p th4_n vss q4 qb4 vdd vss slicer
xdac4 vss vss vss vss vss vss vss vss vss ib_th4 cm_ref th4_p th4_n vdd vss th_dac
xs5 cp cn th5_p th5_n vss q5 qb5 vdd vss slicer
xdac5 vss vss vss vss vss vss vss vss vss ib_th5 cm_ref th5_p th5_n vdd vss th_dac

.control
set num_threads=1

* OPERATING POINT
op
let vd = v(vdd)
let cm_out = (v(cp) + v(cn))/2
let cm_ref_v = v(cm_ref)
let cm_error_mv = 1e3*(v(cm_ref) - cm_out)
let power_mw = 1e3*vd*(-i(vsup_ctle) + i(vm_ib))
let tail_v = v(xdut.src_p)
echo "ctle_out_cm_v = $&cm_out"
echo "ctle_cm_ref_v = $&cm_ref_v"
echo "ctle_cm_ref_error_mv = $&cm_error_mv"
echo "ctle_tail_drain_v = $&tail_v"
let th_cm_error_mv = 1e3*((v(th0_p) + v(th0_n))/2 - v(cm_ref))
echo "ctle_th_dac_cm_error_mv = $&th_cm_error_mv"
echo "ctle_power_mw = $&power_mw"
destroy

* COMMON MODE WITH ABOUT 200 MV DC ACROSS THE PADS
alter vdiff_p dc = 0.2
alter vdiff_n dc = 0.2
op
let cm_sig = (v(cp) + v(cn))/2
let cm_sig_error_mv = 1e3*(v(cm_ref) - cm_sig)
let out_diff_mv = 1e3*(v(cp) - v(cn))
echo "ctle_out_cm_signal_v = $&cm_sig"
echo "ctle_cm_ref_error_signal_mv = $&cm_sig_error_mv"
echo "ctle_out_diff_signal_mv = $&out_diff_mv"
destroy
alter vdiff_p dc = 0
alter vdiff_n dc = 0

* GAIN FROM THE PADS AND PEAKING
ac dec 50 1meg 2g
let gain = db((v(cp) - v(cn))/(v(pad_p) - v(pad_n)))
let gain_dc = gain[0]
let g625 = 0
meas ac g625 find gain at=625meg
let g_peak = vecmax(gain)
let peaking = g625 - gain_dc
let peak_db = g_peak - gain_dc
echo "ctle_gain_dc_db = $&gain_dc"
echo "ctle_gain_625_db = $&g625"
echo "ctle_peaking_625_db = $&peaking"
echo "ctle_peaking_max_db = $&peak_db"
quit 0
.endc
.end
