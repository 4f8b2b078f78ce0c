.subckt demux14 msb lsb clk edge clk2 clk4 d7 d6 d5 d4 d3 d2 d1 d0 vdd vss

* FIXED CLOCK
* clk is the fixed ring phase (clk_fix). clk2 is not used: clk4 alone cuts the word.
Xfix_a_p fix_a clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xfix_a_n fix_a clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xfix_b_p fix_b fix_a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xfix_b_n fix_b fix_a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xfix_c_p fix_c fix_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xfix_c_n fix_c fix_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* RETIMING CLOCK
* edge picks the clk edge half a bank period away from the slicers' data change.
Xedge_a_p edge_b edge vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xedge_a_n edge_b edge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel_rise_n fix_b edge_b rsel vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsel_rise_p fix_b edge rsel vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xsel_fall_n fix_a edge rsel vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsel_fall_p fix_a edge_b rsel vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xret_a_p ret_a rsel vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xret_a_n ret_a rsel vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xret_b_p ret_b ret_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xret_b_n ret_b ret_a vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* RETIMING AND HAND-OFF
* The retiming flops leave the moving slicer clock; the hand-off flops on the rising edge of clk
* give every later stage the same timing whichever edge retimed the data.
Xrm msb ret_b ret_a rm rm_b vdd vss demux14_dff
Xrl lsb ret_b ret_a rl rl_b vdd vss demux14_dff
Xhm rm fix_b fix_c hm hm_b vdd vss demux14_dff
Xhl rl fix_b fix_c hl hl_b vdd vss demux14_dff

* SHIFT REGISTER
* Shifts on the falling edge of clk, half a period after the hand-off. Stage 0 holds the newest
* symbol and stage 3 the oldest.
Xmsb0 hm fix_c fix_b msb0 msb0_b vdd vss demux14_dff
Xmsb1 msb0 fix_c fix_b msb1 msb1_b vdd vss demux14_dff
Xmsb2 msb1 fix_c fix_b msb2 msb2_b vdd vss demux14_dff
Xmsb3 msb2 fix_c fix_b msb3 msb3_b vdd vss demux14_dff
Xlsb0 hl fix_c fix_b lsb0 lsb0_b vdd vss demux14_dff
Xlsb1 lsb0 fix_c fix_b lsb1 lsb1_b vdd vss demux14_dff
Xlsb2 lsb1 fix_c fix_b lsb2 lsb2_b vdd vss demux14_dff
Xlsb3 lsb2 fix_c fix_b lsb3 lsb3_b vdd vss demux14_dff

* LOAD CLOCK
* The word is loaded on the falling edge of clk4, a divider delay after a rising edge of clk and
* so half a period clear of the shift, and d is steady for half a clk4 period on each side of the
* rising edge at which the logic samples it.
Xload_a_p load_a clk4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xload_a_n load_a clk4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xload_b_p load_b load_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_b_n load_b load_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_c_p load_c load_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_c_n load_c load_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT REGISTER
Xd7 msb0 load_c load_b d7 d7_b vdd vss demux14_dff
Xd6 lsb0 load_c load_b d6 d6_b vdd vss demux14_dff
Xd5 msb1 load_c load_b d5 d5_b vdd vss demux14_dff
Xd4 lsb1 load_c load_b d4 d4_b vdd vss demux14_dff
Xd3 msb2 load_c load_b d3 d3_b vdd vss demux14_dff
Xd2 lsb2 load_c load_b d2 d2_b vdd vss demux14_dff
Xd1 msb3 load_c load_b d1 d1_b vdd vss demux14_dff
Xd0 lsb3 load_c load_b d0 d0_b vdd vss demux14_dff

.ends demux14

.subckt demux14_dff d ck ck_b q q_b vdd vss
* master, open while ck is low
Xm_tg_n d ck_b m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xm_tg_p d ck m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xm_inv_p m_b m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xm_inv_n m_b m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xm_fb_p m_f m_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xm_fb_n m_f m_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xm_hold_n m_f ck m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xm_hold_p m_f ck_b m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave, open while ck is high
Xs_tg_n m_b ck s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xs_tg_p m_b ck_b s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xs_inv_p q s vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xs_inv_n q s vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xs_fb_p q_b q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xs_fb_n q_b q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xs_hold_n q_b ck_b s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xs_hold_p q_b ck s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends demux14_dff
