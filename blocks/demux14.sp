.subckt demux14 msb lsb clk edge clk2 clk4 d7 d6 d5 d4 d3 d2 d1 d0 vdd vss

* FIXED CLOCK
Xck_b_p ck_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xck_b_n ck_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xck_p ck ck_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xck_n ck ck_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
cw_ck_b ck_b vss 10f  ; estimated wire load

* DIVIDER PHASES
Xclk2_b_p clk2_b clk2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xclk2_b_n clk2_b clk2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclk4_b_p clk4_b clk4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xclk4_b_n clk4_b clk4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RETIMING CLOCK
* edge picks the clk edge half a bank period away from the slicers' data change.
Xedge_b_p edge_b edge vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xedge_b_n edge_b edge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel_rise_n ck edge_b rsel vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xsel_rise_p ck edge rsel vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xsel_fall_n ck_b edge rsel vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xsel_fall_p ck_b edge_b rsel vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xret_a_p ret_a rsel vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xret_a_n ret_a rsel vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xret_b_p ret_b ret_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xret_b_n ret_b ret_a vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
cw_ret_a ret_a vss 5f  ; estimated wire load
cw_ret_b ret_b vss 5f  ; estimated wire load

* RETIMING FLOPS
* A master-slave pair on the selected edge. The slave's feedback node (rm_f, lm_f) feeds the newest
* word latches one inverter later than rm and lm, which adds to their hold margin when edge = 0.
Xrm_master msb ret_a ret_b rm_m rm_mf vdd vss demux14_latch
Xrm_slave rm_m ret_b ret_a rm rm_f vdd vss demux14_latch wf=0.84
Xlm_master lsb ret_a ret_b lm_m lm_mf vdd vss demux14_latch
Xlm_slave lm_m ret_b ret_a lm lm_f vdd vss demux14_latch wf=0.84
cw_rm rm vss 10f  ; estimated wire load
cw_lm lm vss 10f  ; estimated wire load

* PHASE ENABLES
* Each enable is open while clk is low in one of the four clk periods of a clk4 period. clk2 and
* clk4 change a divider delay after the clk rising edge, while ck_b holds every enable shut.
Xload_en ck_b clk2_b clk4 load load_b vdd vss demux14_enable wn=1 wp=1.26 wbn=1 wbp=2  ; drives the eight word latches
Xtake1_en ck_b clk2 clk4 take1 take1_b vdd vss demux14_enable
Xtake2_en ck_b clk2_b clk4_b take2 take2_b vdd vss demux14_enable
Xtake3_en ck_b clk2 clk4_b take3 take3_b vdd vss demux14_enable
cw_load load vss 10f  ; estimated wire load
cw_load_b load_b vss 10f  ; estimated wire load

* SYMBOL LATCHES
* take1 holds the symbol before the newest, take3 the oldest. They come out inverted.
Xm1 rm take1 take1_b m1 m1_f vdd vss demux14_latch
Xl1 lm take1 take1_b l1 l1_f vdd vss demux14_latch
Xm2 rm take2 take2_b m2 m2_f vdd vss demux14_latch
Xl2 lm take2 take2_b l2 l2_f vdd vss demux14_latch
Xm3 rm take3 take3_b m3 m3_f vdd vss demux14_latch
Xl3 lm take3 take3_b l3 l3_f vdd vss demux14_latch

* WORD LATCHES
* Open while clk is low in the clk period before clk4 falls, so d is steady from about two clk
* periods before the clk4 rising edge, where the logic reads it, to 1.5 clk periods after it.
Xd7 rm_f load load_b d7 d7_f vdd vss demux14_latch wn=0.64 wp=1.26
Xd6 lm_f load load_b d6 d6_f vdd vss demux14_latch wn=0.64 wp=1.26
Xd5 m1 load load_b d5 d5_f vdd vss demux14_latch wn=0.64 wp=1.26
Xd4 l1 load load_b d4 d4_f vdd vss demux14_latch wn=0.64 wp=1.26
Xd3 m2 load load_b d3 d3_f vdd vss demux14_latch wn=0.64 wp=1.26
Xd2 l2 load load_b d2 d2_f vdd vss demux14_latch wn=0.64 wp=1.26
Xd1 m3 load load_b d1 d1_f vdd vss demux14_latch wn=0.64 wp=1.26
Xd0 l3 load load_b d0 d0_f vdd vss demux14_latch wn=0.64 wp=1.26

* WIRE LOADS
cw_take1 take1 vss 5f  ; runs across the block
cw_take1_b take1_b vss 5f
cw_take2 take2 vss 5f
cw_take2_b take2_b vss 5f
cw_take3 take3 vss 5f
cw_take3_b take3_b vss 5f
cw_clk2_b clk2_b vss 2f  ; local
cw_clk4_b clk4_b vss 2f
cw_edge_b edge_b vss 1f
cw_rsel rsel vss 1f
cw_rm_m rm_m vss 2f
cw_rm_mf rm_mf vss 1f
cw_rm_f rm_f vss 2f
cw_lm_m lm_m vss 2f
cw_lm_mf lm_mf vss 1f
cw_lm_f lm_f vss 2f
cw_m1 m1 vss 2f
cw_m1_f m1_f vss 1f
cw_l1 l1 vss 2f
cw_l1_f l1_f vss 1f
cw_m2 m2 vss 2f
cw_m2_f m2_f vss 1f
cw_l2 l2 vss 2f
cw_l2_f l2_f vss 1f
cw_m3 m3 vss 2f
cw_m3_f m3_f vss 1f
cw_l3 l3 vss 2f
cw_l3_f l3_f vss 1f
cw_d7_f d7_f vss 1f
cw_d6_f d6_f vss 1f
cw_d5_f d5_f vss 1f
cw_d4_f d4_f vss 1f
cw_d3_f d3_f vss 1f
cw_d2_f d2_f vss 1f
cw_d1_f d1_f vss 1f
cw_d0_f d0_f vss 1f
cw_ck ck vss 0.5f  ; between stacked devices

.ends demux14

.subckt demux14_latch d en en_b q f vdd vss wn=0.42 wp=0.84 wf=0.42
* open while en is high; q is inverted, f follows d
Xpass_n d en s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpass_p d en_b s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xout_n q s vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xout_p q s vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xfb_n f q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfb_p f q vdd vdd sky130_fd_pr__pfet_01v8 w={wf} l=0.15 ad={wf*0.29} as={wf*0.29} pd={2*(wf+0.29)} ps={2*(wf+0.29)}
Xhold_n f en_b s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_p f en s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE LOADS
cw_s s vss 1f  ; local

.ends demux14_latch

.subckt demux14_enable ck_b a b en en_b vdd vss wn=0.64 wp=0.42 wbn=0.42 wbp=0.84
* en_b is low while ck_b, a and b are all high
Xnand_n1 en_b ck_b n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xnand_n2 n1 a n2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xnand_n3 n2 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xnand_p1 en_b ck_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xnand_p2 en_b a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xnand_p3 en_b b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xinv_n en en_b vss vss sky130_fd_pr__nfet_01v8 w={wbn} l=0.15 ad={wbn*0.29} as={wbn*0.29} pd={2*(wbn+0.29)} ps={2*(wbn+0.29)}
Xinv_p en en_b vdd vdd sky130_fd_pr__pfet_01v8 w={wbp} l=0.15 ad={wbp*0.29} as={wbp*0.29} pd={2*(wbp+0.29)} ps={2*(wbp+0.29)}

* WIRE LOADS
cw_n1 n1 vss 0.5f  ; between stacked devices
cw_n2 n2 vss 0.5f

.ends demux14_enable
