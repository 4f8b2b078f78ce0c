.subckt demux14 msb lsb clk clk2 clk4 d7 d6 d5 d4 d3 d2 d1 d0 vdd vss

* SHIFT CLOCK
* The slicers change their outputs just after clk rises, so the shift register takes them on
* the falling edge, in the middle of the symbol. clk2 is not needed: the word is cut by clk4 alone.
Xshift_a_p shift_a clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xshift_a_n shift_a clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xshift_b_p shift_b shift_a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xshift_b_n shift_b shift_a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xshift_c_p shift_c shift_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xshift_c_n shift_c shift_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* SHIFT REGISTER
* Stage 0 holds the newest symbol and stage 3 the oldest.
Xmsb0 msb shift_c shift_b msb0 msb0_b vdd vss demux14_dff
Xmsb1 msb0 shift_c shift_b msb1 msb1_b vdd vss demux14_dff
Xmsb2 msb1 shift_c shift_b msb2 msb2_b vdd vss demux14_dff
Xmsb3 msb2 shift_c shift_b msb3 msb3_b vdd vss demux14_dff
Xlsb0 lsb shift_c shift_b lsb0 lsb0_b vdd vss demux14_dff
Xlsb1 lsb0 shift_c shift_b lsb1 lsb1_b vdd vss demux14_dff
Xlsb2 lsb1 shift_c shift_b lsb2 lsb2_b vdd vss demux14_dff
Xlsb3 lsb2 shift_c shift_b lsb3 lsb3_b vdd vss demux14_dff

* LOAD CLOCK
* The word is loaded on the falling edge of clk4, so d is steady for half a clk4 period on each
* side of the rising edge at which the logic samples it.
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
