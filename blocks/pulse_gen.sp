.subckt pulse_gen in_p in_n pw2 pw1 pw0 ibias pulse_p pulse_n vdd vss

* BIAS
* 10 uA sets the starving NMOS gate; a 1:1 copy pulls the PMOS reference.
xbias_n ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_m vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_p vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Gate capacitors hold both bias lines against the kick of the starved stages.
xdec_n vss ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdec_p vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WIDTH CODE
* Inverted bits drive the clamps that hold idle capacitor gates at ground.
xcode2_p pw2_b pw2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcode2_n pw2_b pw2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcode1_p pw1_b pw1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcode1_n pw1_b pw1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcode0_p pw0_b pw0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcode0_n pw0_b pw0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* INPUT BUFFERS
xbuf_ap data_n in_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbuf_an data_n in_p vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xbuf_bp data in_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbuf_bn data in_n vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
cw_data data vss 2f  $ estimated wire load
cw_data_n data_n vss 2f  $ estimated wire load

* DELAY LINES
* Each inverting line delays one rail. A rising data edge is timed only by data_n and its line,
* a falling one only by data and the other line, and the timing line always sees a falling
* input, so the width does not depend on the edge direction.
xline_a data_n late pw2 pw1 pw0 pw2_b pw1_b pw0_b vbp ibias vdd vss pulse_gen_line
xline_b data late_n pw2 pw1 pw0 pw2_b pw1_b pw0_b vbp ibias vdd vss pulse_gen_line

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

.ends pulse_gen


.subckt pulse_gen_line in out pw2 pw1 pw0 pw2_b pw1_b pw0_b vbp vbn vdd vss

* Two starved stages alternate between the PMOS and NMOS current, so the sum follows C x vdd / I
* and not the switching thresholds.
xstage1 in mid pw2 pw1 pw0 pw2_b pw1_b pw0_b vbp vbn vdd vss pulse_gen_stage
xstage2 mid slow pw2 pw1 pw0 pw2_b pw1_b pw0_b vbp vbn vdd vss pulse_gen_stage

cw_mid mid vss 1f  $ estimated wire load
cw_slow slow vss 1f  $ estimated wire load

* RESTORE
xrest_p out slow vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrest_n out slow vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends pulse_gen_line


.subckt pulse_gen_stage in out pw2 pw1 pw0 pw2_b pw1_b pw0_b vbp vbn vdd vss

* STARVED INVERTER
* 28 copies of the bias devices, about 280 uA each way.
xstarve_p sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 m=28 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsw_p out in sp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw_n out in sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstarve_n sn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=28 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SWITCHED LOAD
* Binary gate capacitors, 2 x 1 um each, behind pass switches. An idle capacitor is clamped to
* ground: left floating it keeps its start-up charge and the two lines drift apart by 20 ps.
xpass0 cap0 pw0 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp0 cap0 pw0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap0 vss cap0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpass1 cap1 pw1 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp1 cap1 pw1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap1 vss cap1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpass2 cap2 pw2 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp2 cap2 pw2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap2 vss cap2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends pulse_gen_stage
