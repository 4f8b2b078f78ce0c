.subckt clk_buf_inv a y vdd vss wn=0.42 wp=0.84
Xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clk_buf_inv

.subckt clk_buf_nand2 a b y vdd vss wn=0.84 wp=0.84
Xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clk_buf_nand2

* Both inputs see the same stack position, so the delay does not depend on which one switches.
.subckt clk_buf_nand2_balanced a b y vdd vss wn=0.84 wp=0.84
Xna1 y a mid1 vss sky130_fd_pr__nfet_01v8 w={wn/2} l=0.15 ad={wn/2*0.29} as={wn/2*0.29} pd={2*(wn/2+0.29)} ps={2*(wn/2+0.29)}
Xnb1 mid1 b vss vss sky130_fd_pr__nfet_01v8 w={wn/2} l=0.15 ad={wn/2*0.29} as={wn/2*0.29} pd={2*(wn/2+0.29)} ps={2*(wn/2+0.29)}
Xnb2 y b mid2 vss sky130_fd_pr__nfet_01v8 w={wn/2} l=0.15 ad={wn/2*0.29} as={wn/2*0.29} pd={2*(wn/2+0.29)} ps={2*(wn/2+0.29)}
Xna2 mid2 a vss vss sky130_fd_pr__nfet_01v8 w={wn/2} l=0.15 ad={wn/2*0.29} as={wn/2*0.29} pd={2*(wn/2+0.29)} ps={2*(wn/2+0.29)}
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clk_buf_nand2_balanced

.subckt clk_buf_nor2 a b y vdd vss wn=0.42 wp=0.84
Xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xpb y b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clk_buf_nor2

* Comparator with four switched input pairs on one pair of loads. Only the enabled pair
* carries the tail current, but every pair presents its gates, so each coupled phase node
* sees the same load whichever phase is selected.
.subckt clk_buf_conv in0p in0n in1p in1n in2p in2n in3p in3n en3 en2 en1 en0 nbias out vdd vss

* TAIL
Xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; 15 uA

* INPUT PAIRS AND SELECT
* The select switches sit in the drains. An unselected pair then has no path into the loads,
* whatever its gates do, so the other phases cannot move the decision.
* LVT because the input CM is one diode drop, which leaves too little for the tail at ss_cold
* with standard devices.
Xin0p dp0 in0p tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xin0n dn0 in0n tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsw0p d1 en0 dp0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsw0n d2 en0 dn0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xin1p dp1 in1p tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xin1n dn1 in1n tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsw1p d1 en1 dp1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsw1n d2 en1 dn1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xin2p dp2 in2p tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xin2n dn2 in2n tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsw2p d1 en2 dp2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsw2n d2 en2 dn2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xin3p dp3 in3p tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xin3n dn3 in3n tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsw3p d1 en3 dp3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsw3n d2 en3 dn3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LOADS AND OUTPUT MIRRORS
Xload1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmir1 fold1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfold1 fold1 fold1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpull_up out d2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; equal pull-up and pull-down currents
Xpull_dn out fold1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends clk_buf_conv

* Falling edges of the bank node are ramped by a fixed current from ibias, so a switched unit
* adds C V / I whatever the corner. Rising edges are a plain reset and carry no fine delay,
* because the output latch takes the falling clock edges from the other path.
.subckt clk_buf_ramp in out nbias b2 b1 b0 b2b b1b b0b vdd vss
Xsrc_n bot_n nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10  ; 100 uA
Xsw_n slow in bot_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreset slow in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* BANK
* Transmission gates let a unit follow the node over the whole swing.
Xtn2 slow b2 top2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
Xtp2 slow b2b top2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
Xc2 top2 vss sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 m=4
Xtn1 slow b1 top1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xtp1 slow b1b top1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xc1 top1 vss sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 m=2
Xtn0 slow b0 top0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtp0 slow b0b top0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc0 top0 vss sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05

* RESTORE
Xrestore slow out vdd vss clk_buf_inv wn=0.42 wp=1.2
.ends clk_buf_ramp

.subckt clk_buf ph0p ph0n ph45p ph45n ph90p ph90n ph135p ph135n sel2 sel1 sel0 fine2 fine1 fine0 ibias
+ clk_e clk_o clk_fix vdd vss

* BIAS
Xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; terminates the 10 uA input
* The ramp sources kick the bias line through their gate-drain capacitance at every edge.
Xdecap ibias vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* SELECT DECODE
Xinv_s2 sel2 sel2b vdd vss clk_buf_inv
Xinv_s1 sel1 sel1b vdd vss clk_buf_inv
Xinv_s0 sel0 sel0b vdd vss clk_buf_inv
Xen0 sel1 sel0 en0 vdd vss clk_buf_nor2
Xen1 sel1 sel0b en1 vdd vss clk_buf_nor2
Xen2 sel1b sel0 en2 vdd vss clk_buf_nor2
Xen3 sel1b sel0b en3 vdd vss clk_buf_nor2
Xinv_f2 fine2 fine2b vdd vss clk_buf_inv
Xinv_f1 fine1 fine1b vdd vss clk_buf_inv
Xinv_f0 fine0 fine0b vdd vss clk_buf_inv

* AC COUPLING
* The ring CM moves from 0.9 to 1.6 V over its corners and codes, and at the top of that range
* no pair with diode loads stays in saturation. Coupling the phases onto a CM taken from the
* bias diode makes the converters independent of it. The resistors carry no DC current.
Xcm_filter ibias cm_in vss sky130_fd_pr__res_xhigh_po_0p35 l=30
Xcm_decap cm_in vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Xcc0p ph0p ac0p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Xrc0p ac0p cm_in vss sky130_fd_pr__res_xhigh_po_0p35 l=9
Xcc0n ph0n ac0n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Xrc0n ac0n cm_in vss sky130_fd_pr__res_xhigh_po_0p35 l=9
Xcc45p ph45p ac45p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Xrc45p ac45p cm_in vss sky130_fd_pr__res_xhigh_po_0p35 l=9
Xcc45n ph45n ac45n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Xrc45n ac45n cm_in vss sky130_fd_pr__res_xhigh_po_0p35 l=9
Xcc90p ph90p ac90p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Xrc90p ac90p cm_in vss sky130_fd_pr__res_xhigh_po_0p35 l=9
Xcc90n ph90n ac90n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Xrc90n ac90n cm_in vss sky130_fd_pr__res_xhigh_po_0p35 l=9
Xcc135p ph135p ac135p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Xrc135p ac135p cm_in vss sky130_fd_pr__res_xhigh_po_0p35 l=9
Xcc135n ph135n ac135n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Xrc135n ac135n cm_in vss sky130_fd_pr__res_xhigh_po_0p35 l=9

* CONVERTERS
* The even converter takes each pair p over n and the odd one n over p. The fixed-phase
* converter enables ph0 only and keeps the other pairs as dummy gate loads.
Xconv_p ac0p ac0n ac45p ac45n ac90p ac90n ac135p ac135n en3 en2 en1 en0 ibias out_p vdd vss clk_buf_conv
Xconv_n ac0n ac0p ac45n ac45p ac90n ac90p ac135n ac135p en3 en2 en1 en0 ibias out_n vdd vss clk_buf_conv
Xconv_f ac0p ac0n ac45p ac45n ac90p ac90n ac135p ac135n vss vss vss vdd ibias out_f vdd vss clk_buf_conv

* RESTORE
Xinv_p out_p rise_p vdd vss clk_buf_inv wn=0.42 wp=1.2
Xinv_n out_n rise_n vdd vss clk_buf_inv wn=0.42 wp=1.2
Xinv_f out_f rise_f vdd vss clk_buf_inv wn=0.42 wp=1.2

* POLARITY SWAP
* sel2 hands the n-over-p converter to clk_e.
Xswap_e1 rise_p sel2b e_p vdd vss clk_buf_nand2 wn=0.6 wp=0.6
Xswap_e2 rise_n sel2 e_n vdd vss clk_buf_nand2 wn=0.6 wp=0.6
Xswap_e3 e_p e_n pre_e vdd vss clk_buf_nand2_balanced wn=2 wp=1
Xswap_o1 rise_n sel2b o_n vdd vss clk_buf_nand2 wn=0.6 wp=0.6
Xswap_o2 rise_p sel2 o_p vdd vss clk_buf_nand2 wn=0.6 wp=0.6
Xswap_o3 o_n o_p pre_o vdd vss clk_buf_nand2_balanced wn=2 wp=1

* FINE DELAY
Xramp_e pre_e set_e ibias fine2 fine1 fine0 fine2b fine1b fine0b vdd vss clk_buf_ramp
Xramp_o pre_o set_o ibias fine2 fine1 fine0 fine2b fine1b fine0b vdd vss clk_buf_ramp

* OUTPUT LATCH
* The even path sets and the odd path resets, so clk_e rises on its own path and falls when
* clk_o rises. Both set pulses are shorter than half a period by the ramp delay, so they
* never overlap, and the duty cycle follows the even-to-odd spacing.
Xlatch_e set_o latch_o latch_e vdd vss clk_buf_nor2 wn=0.5 wp=3
Xlatch_o set_e latch_e latch_o vdd vss clk_buf_nor2 wn=0.5 wp=3

* DRIVERS
* The fixed path has no swap gates and no ramp. A ramp there would kick the shared bias
* line at the ph0 edges only, which skews clk_o against clk_e.
* The first stage after the latch is skewed low, because the latch outputs rise through
* a PMOS stack and fall through one NMOS.
Xdrv1_e latch_e drv_e vdd vss clk_buf_inv wn=0.84 wp=0.6
Xdrv2_e drv_e clk_e vdd vss clk_buf_inv wn=1.5 wp=3
Xdrv1_o latch_o drv_o vdd vss clk_buf_inv wn=0.84 wp=0.6
Xdrv2_o drv_o clk_o vdd vss clk_buf_inv wn=1.5 wp=3
Xdrv1_f rise_f drv_f vdd vss clk_buf_inv wn=0.5 wp=1
Xdrv2_f drv_f clk_fix vdd vss clk_buf_inv wn=1.5 wp=3

.ends clk_buf
