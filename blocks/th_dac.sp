.subckt th_dac code7 code6 code5 code4 code3 code2 code1 code0 range ibias cm_ref th_p th_n vdd vss

* BIT DRIVERS
* code7 flips the drive of both ladders, which turns the two's-complement code into offset binary.
Xbit7 code7 leg_n7 leg_p7 vdd vss th_dac_bit
Xbit6 code6 leg_p6 leg_n6 vdd vss th_dac_bit
Xbit5 code5 leg_p5 leg_n5 vdd vss th_dac_bit
Xbit4 code4 leg_p4 leg_n4 vdd vss th_dac_bit
Xbit3 code3 leg_p3 leg_n3 vdd vss th_dac_bit
Xbit2 code2 leg_p2 leg_n2 vdd vss th_dac_bit
Xbit1 code1 leg_p1 leg_n1 vdd vss th_dac_bit
Xbit0 code0 leg_p0 leg_n0 vdd vss th_dac_bit
* The end legs get the same driver resistance as the others.
Xbit_end vdd end_n end_p vdd vss th_dac_bit

* POSITIVE LADDER
Xp_leg7 leg_p7 th_p vss th_dac_2r
Xp_leg6 leg_p6 p6 vss th_dac_2r
Xp_leg5 leg_p5 p5 vss th_dac_2r
Xp_leg4 leg_p4 p4 vss th_dac_2r
Xp_leg3 leg_p3 p3 vss th_dac_2r
Xp_leg2 leg_p2 p2 vss th_dac_2r
Xp_leg1 leg_p1 p1 vss th_dac_2r
Xp_leg0 leg_p0 p0 vss th_dac_2r
Xp_end end_p p0 vss th_dac_2r
Xp_ser6 p6 th_p vss sky130_fd_pr__res_high_po_0p35 l=169
Xp_ser5 p5 p6 vss sky130_fd_pr__res_high_po_0p35 l=169
Xp_ser4 p4 p5 vss sky130_fd_pr__res_high_po_0p35 l=169
Xp_ser3 p3 p4 vss sky130_fd_pr__res_high_po_0p35 l=169
Xp_ser2 p2 p3 vss sky130_fd_pr__res_high_po_0p35 l=169
Xp_ser1 p1 p2 vss sky130_fd_pr__res_high_po_0p35 l=169
Xp_ser0 p0 p1 vss sky130_fd_pr__res_high_po_0p35 l=169
cw_p6 p6 vss 1f ; estimated wire load, each tap
cw_p5 p5 vss 1f
cw_p4 p4 vss 1f
cw_p3 p3 vss 1f
cw_p2 p2 vss 1f
cw_p1 p1 vss 1f
cw_p0 p0 vss 1f

* NEGATIVE LADDER
* Its end leg goes to vdd instead of vss. That adds one LSB, so the two outputs are equal at code 0.
Xn_leg7 leg_n7 th_n vss th_dac_2r
Xn_leg6 leg_n6 n6 vss th_dac_2r
Xn_leg5 leg_n5 n5 vss th_dac_2r
Xn_leg4 leg_n4 n4 vss th_dac_2r
Xn_leg3 leg_n3 n3 vss th_dac_2r
Xn_leg2 leg_n2 n2 vss th_dac_2r
Xn_leg1 leg_n1 n1 vss th_dac_2r
Xn_leg0 leg_n0 n0 vss th_dac_2r
Xn_end end_n n0 vss th_dac_2r
Xn_ser6 n6 th_n vss sky130_fd_pr__res_high_po_0p35 l=169
Xn_ser5 n5 n6 vss sky130_fd_pr__res_high_po_0p35 l=169
Xn_ser4 n4 n5 vss sky130_fd_pr__res_high_po_0p35 l=169
Xn_ser3 n3 n4 vss sky130_fd_pr__res_high_po_0p35 l=169
Xn_ser2 n2 n3 vss sky130_fd_pr__res_high_po_0p35 l=169
Xn_ser1 n1 n2 vss sky130_fd_pr__res_high_po_0p35 l=169
Xn_ser0 n0 n1 vss sky130_fd_pr__res_high_po_0p35 l=169
cw_n6 n6 vss 1f ; estimated wire load, each tap
cw_n5 n5 vss 1f
cw_n4 n4 vss 1f
cw_n3 n3 vss 1f
cw_n2 n2 vss 1f
cw_n1 n1 vss 1f
cw_n0 n0 vss 1f

* RANGE LEGS
* Both legs sit high at range 0. At range 1 they are driven apart in the direction of the code's
* sign, which adds 128 R/3R = 43 LSB of offset for the outer slicers (39 to 41 measured, with the
* NAND and the output load).
Xsign code7 code7_b vdd vss th_dac_inv
Xsel_p range code7 sel_p vdd vss th_dac_nand
Xsel_n range code7_b sel_n vdd vss th_dac_nand
Xr_p1 sel_p r_p vss th_dac_2r
Xr_p2 r_p th_p vss sky130_fd_pr__res_high_po_0p35 l=169
Xr_n1 sel_n r_n vss th_dac_2r
Xr_n2 r_n th_n vss sky130_fd_pr__res_high_po_0p35 l=169
cw_code7_b code7_b vss 2f ; estimated wire loads
cw_sel_p sel_p vss 2f
cw_sel_n sel_n vss 2f
cw_r_p r_p vss 1f
cw_r_n r_n vss 1f

* SCALING
* The shunt sets the step. It is the same resistor type as the ladders, so the step follows vdd alone.
* It is split in two halves (one head more, so 0.4 um shorter) around a node that only the common
* mode moves. The cap there holds the common mode against the slicer's decision-dependent kick,
* which the threshold pair follows one to one at range 1, and leaves the step and its settling alone.
Xshunt_p th_p shunt_mid vss sky130_fd_pr__res_high_po_0p35 l=44.6
Xshunt_n shunt_mid th_n vss sky130_fd_pr__res_high_po_0p35 l=44.6
Xshunt_hold shunt_mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* COMMON-MODE SERVO
* The ladders alone put the outputs near 0.6 vdd. Two matched PMOS sources lift both outputs until
* their mean, sensed between two 2R legs, equals cm_ref, the CTLE output common mode. cm_ref sees
* only a gate. Injection mismatch shows as slicer offset, which training removes.
Xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 0.5 uA keeps the loop slower than the output pole
Xsense_p th_p sense vss th_dac_2r
Xsense_n th_n sense vss th_dac_2r
Xota_sense mirror sense tail vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xota_ref servo cm_ref tail vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmirror_d mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; LVT near the injectors' current density: mirror sits near servo, so the pair sees equal Vds
Xmirror_o servo mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xinj_p th_p servo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; low threshold keeps servo above the OTA tail at ff_cold
Xinj_n th_n servo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcomp servo vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; dominant pole of the servo
cw_sense sense vss 5f ; estimated wire load
cw_servo servo vss 5f ; estimated wire load
cw_mirror mirror vss 2f ; estimated wire load
cw_tail tail vss 2f ; estimated wire load

* DECOUPLING
* The slicer's second pair kicks these nodes every clock, by about 150 mV in common mode and a few
* mV by decision. Caps to vss and across the pair hold both to a few mV. They are kept small because
* the ladders' own poly capacitance already loads the outputs, and the major carry has to settle.
Xdecouple th_p th_n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Xhold_p th_p vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xhold_n th_n vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cw_th_p th_p vss 10f ; estimated wire load
cw_th_n th_n vss 10f ; estimated wire load

.ends th_dac

.subckt th_dac_bit code leg_p leg_n vdd vss
Xin_p code_b code vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xin_n code_b code vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Equal drivers on both ladders. Their on-resistance is under 1% of a leg.
Xdrive_p_p leg_p code_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xdrive_p_n leg_p code_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xdrive_n_p leg_n code vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xdrive_n_n leg_n code vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cw_code_b code_b vss 2f ; estimated wire loads
cw_leg_p leg_p vss 2f
cw_leg_n leg_n vss 2f
.ends th_dac_bit

.subckt th_dac_2r a b vss
Xfirst a mid vss sky130_fd_pr__res_high_po_0p35 l=169
Xsecond mid b vss sky130_fd_pr__res_high_po_0p35 l=169
cw_mid mid vss 1f ; estimated wire load
.ends th_dac_2r

.subckt th_dac_inv a y vdd vss
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends th_dac_inv

.subckt th_dac_nand a b y vdd vss
Xp_a y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp_b y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xn_a y a mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xn_b mid b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
cw_mid mid vss 1f ; estimated wire load
.ends th_dac_nand
