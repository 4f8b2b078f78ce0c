.subckt pulse_gen in_p in_n pw2 pw1 pw0 iring_pg pulse_p pulse_n tap_p vdd vss

* BIAS
* The ring sinks an eighth of a stage tail current out of iring_pg. The diode matches v2i's
* termination of iring, so both ring copies see the same drain voltage.
xref_p iring_pg iring_pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy_p vbn iring_pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_n vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Gate capacitors hold both bias lines against the kick of the starved stages.
xdec_n vss vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdec_p vdd iring_pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_vbn vbn vss 2f  $ estimated wire load
cw_iring_pg iring_pg vss 5f  $ estimated wire load

* WIDTH CODE
* Each inverted bit sets the channel side of its width capacitors, low to switch them in. The
* NMOS drivers carry the capacitors' discharge current, so they scale with the bit weight.
xcode2_p pw2_b pw2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcode2_n pw2_b pw2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcode1_p pw1_b pw1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcode1_n pw1_b pw1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcode0_p pw0_b pw0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcode0_n pw0_b pw0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
cw_pw2_b pw2_b vss 5f  $ estimated wire load
cw_pw1_b pw1_b vss 5f  $ estimated wire load
cw_pw0_b pw0_b vss 5f  $ estimated wire load

* INPUT BUFFERS
xbuf_ap data_n in_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbuf_an data_n in_p vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xbuf_bp data in_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbuf_bn data in_n vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
cw_data data vss 2f  $ estimated wire load
cw_data_n data_n vss 2f  $ estimated wire load

* DELAY LINES
* Each line delays one rail without inverting it. A rising data edge is timed only by data and
* its line, a falling one only by data_n and the other line, and the timing line always sees a
* rising input, so the width does not depend on the edge direction. half and half_n are the
* line midpoints.
xline_a data late half pw2_b pw1_b pw0_b vbn vdd vss pulse_gen_line
xline_b data_n late_n half_n pw2_b pw1_b pw0_b vbn vdd vss pulse_gen_line

cw_late late vss 2f  $ estimated wire load
cw_late_n late_n vss 2f  $ estimated wire load

* XOR
* xnode is high while data and late differ.
xor_p1 xnode data xu1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xor_p2 xu1 late_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xor_p3 xnode data_n xu2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xor_p4 xu2 late vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xor_n1 xnode data xd1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xor_n2 xd1 late vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xor_n3 xnode data_n xd2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xor_n4 xd2 late_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

cw_xnode xnode vss 2f  $ estimated wire load

* OUTPUTS
* pulse_p takes two inverters and pulse_n one, so pulse_n leads by about one inverter delay.
* The drivers are sized for equal widths on both outputs.
xinv_p xbar xnode vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinv_n xbar xnode vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdrv_pp pulse_p xbar vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv_pn pulse_p xbar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv_np pulse_n xnode vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdrv_nn pulse_n xnode vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* CENTRE TAP
* The same XOR on the line midpoints: tnode is high from the data edge to the midpoint of the
* timing line, for about half the pulse width. It carries a single inverter, so its edges stay
* sharp at pw = 0 and the slow corners, and the chain behind it repeats the delay of the pulse
* output path so that tap_p rises at the pulse centre. tap_p stays high until the next edge.
xtp1 tnode data tu1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp2 tu1 half_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp3 tnode data_n tu2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp4 tu2 half vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn1 tnode data td1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn2 td1 half vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn3 tnode data_n td2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn4 td2 half_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtch1_p tc1 tnode vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtch1_n tc1 tnode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtch2_p tc2 tc1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtch2_n tc2 tc1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtap_p tap_p tc2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtap_n tap_p tc2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

cw_tnode tnode vss 1f  $ estimated wire load

.ends pulse_gen


.subckt pulse_gen_line in out half pw2_b pw1_b pw0_b vbn vdd vss

* Each starved stage discharges its node with the NMOS current down to the threshold of a plain
* inverter, so a stage takes C x vdd/2 / I and the thresholds of the starved devices drop out.
xstage1 in slow1 pw2_b pw1_b pw0_b vbn vdd vss pulse_gen_stage
xrest1_p half slow1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrest1_n half slow1 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xstage2 half slow2 pw2_b pw1_b pw0_b vbn vdd vss pulse_gen_stage
xrest2_p out slow2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrest2_n out slow2 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

cw_slow1 slow1 vss 1f  $ estimated wire load
cw_half half vss 1f  $ estimated wire load
cw_slow2 slow2 vss 1f  $ estimated wire load

.ends pulse_gen_line


.subckt pulse_gen_stage in out pw2_b pw1_b pw0_b vbn vdd vss

* STARVED INVERTER
* The pull-up only resets the node between edges and is not starved.
xsw_p out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsw_n out in sn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xstarve_n sn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SWITCHED LOAD
* Binary NMOS gate capacitors, 1 x 0.8 um each, whose source and drain take the inverted code bit.
* With the bit set they sit at ground and the gate is inverted over the whole discharge from vdd
* to vdd/2; with it clear they sit at vdd and the channel cannot form.
xcap0 pw0_b out pw0_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap1 pw1_b out pw1_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.8 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap2 pw2_b out pw2_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.8 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends pulse_gen_stage
