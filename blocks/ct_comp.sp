.subckt ct_comp in_p in_n out_p out_n ibias vdd vss

* BIAS
* Tails are 2/0.5 unit copies of the ibias diode: 240 uA, 180 uA and 2 x 150 uA.
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT STAGE
* The pair is sized for offset (3 sigma about 15 mV); its gain keeps the second pair's share small.
xtail1 tail1 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=24 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_p a_n in_p tail1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xin_n a_p in_n tail1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_ap vdd a_p vss sky130_fd_pr__res_high_po_0p35 l=1.5
xload_an vdd a_n vss sky130_fd_pr__res_high_po_0p35 l=1.5
cw_a_p a_p vss 2f  $ estimated wire load
cw_a_n a_n vss 2f  $ estimated wire load

* SECOND STAGE
* A larger drop here sets the common mode near 1.1 V, low enough for the output amplifiers' tails.
xtail2 tail2 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmid_p b_n a_p tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmid_n b_p a_n tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_bp vdd b_p vss sky130_fd_pr__res_high_po_0p35 l=3.35
xload_bn vdd b_n vss sky130_fd_pr__res_high_po_0p35 l=3.35
cw_b_p b_p vss 3f  $ estimated wire load, runs to both output amplifiers
cw_b_n b_n vss 3f  $ estimated wire load, runs to both output amplifiers

* OUTPUT AMPLIFIERS
* Two mirror-loaded pairs with swapped inputs give full-swing nodes whose switching point is the
* differential zero, so the inverter threshold does not move the decision across corners.
xtail_x tail_x ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xota_xd mir_x b_n tail_x vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.2 ad=0.406 as=0.406 pd=3.38 ps=3.38
xota_xo amp_x b_p tail_x vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.2 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmir_xd mir_x mir_x vdd vdd sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
xmir_xo amp_x mir_x vdd vdd sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08

xtail_y tail_y ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xota_yd mir_y b_p tail_y vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.2 ad=0.406 as=0.406 pd=3.38 ps=3.38
xota_yo amp_y b_n tail_y vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.2 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmir_yd mir_y mir_y vdd vdd sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
xmir_yo amp_y mir_y vdd vdd sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08

cw_amp_x amp_x vss 1f  $ estimated wire load
cw_amp_y amp_y vss 1f  $ estimated wire load

* OUTPUT INVERTERS
* Sized for pulse_gen's input plus 10 fF of wire.
xout_pp out_p amp_x vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xout_pn out_p amp_x vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xout_np out_n amp_y vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xout_nn out_n amp_y vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18

.ends ct_comp
