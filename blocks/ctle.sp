.subckt ctle in_p in_n out_p out_n ibias cm_ref vdd vss

* BIAS
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SPLIT TAILS
* 56 units of the 10 uA diode. The tail drains sit at only 0.17 to 0.28 V, so each
* tail carries 495 to 517 uA rather than 560 uA.
xtail_p src_p ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=56 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_n src_n ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=56 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT PAIR
* LVT because a standard-threshold pair at the 0.9 V input common mode leaves the
* sources at 0.05 V at ss_cold. 80 um keeps the pair near weak inversion.
xin_p out_n in_p src_p vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xin_n out_p in_n src_n vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58

* DEGENERATION
* Rs (1.75 kohm) and the loads are built from one 500 ohm unit so that the DC gain
* follows their ratio over the corners.
xrs1 src_p rs_1 vss sky130_fd_pr__res_high_po_1p41 l=0.96
xrs2 rs_1 rs_2 vss sky130_fd_pr__res_high_po_1p41 l=0.96
xrs3 rs_2 rs_3 vss sky130_fd_pr__res_high_po_1p41 l=0.96
xrs4a rs_3 src_n vss sky130_fd_pr__res_high_po_1p41 l=0.96
xrs4b rs_3 src_n vss sky130_fd_pr__res_high_po_1p41 l=0.96
xcs src_p src_n sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* LOADS
xrl_p1 vdd rl_p vss sky130_fd_pr__res_high_po_1p41 l=0.96
xrl_p2 rl_p out_p vss sky130_fd_pr__res_high_po_1p41 l=0.96
xrl_n1 vdd rl_n vss sky130_fd_pr__res_high_po_1p41 l=0.96
xrl_n2 rl_n out_n vss sky130_fd_pr__res_high_po_1p41 l=0.96

* COMMON-MODE REPLICA
* Half of one side: half the tail and pair at twice the load, so cm_ref sits at the output common
* mode. The pair gates take the input common mode through 100 kohm a side, which keeps the replica
* off the termination. cm_ref only drives gates (the th_dac servos).
xrep_in_p in_p rep_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5
xrep_in_n in_n rep_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5
xrep_gate rep_gate vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrep_tail rep_src ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=28 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrep_pair cm_ref rep_gate rep_src vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrep_rl1 vdd rep_1 vss sky130_fd_pr__res_high_po_1p41 l=0.96
xrep_rl2 rep_1 rep_2 vss sky130_fd_pr__res_high_po_1p41 l=0.96
xrep_rl3 rep_2 rep_3 vss sky130_fd_pr__res_high_po_1p41 l=0.96
xrep_rl4 rep_3 cm_ref vss sky130_fd_pr__res_high_po_1p41 l=0.96
xrep_hold cm_ref vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
cw_cm_ref cm_ref vss 30f ; estimated wire load, runs to six th_dacs

* WIRE LOADS
cw_rep_gate rep_gate vss 1f  ; local
cw_src_p src_p vss 0.5f  ; between stacked devices
cw_src_n src_n vss 0.5f
cw_rep_src rep_src vss 0.5f

.ends ctle
