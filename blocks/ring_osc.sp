.subckt ring_osc ring8 ring7 ring6 ring5 ring4 ring3 ring2 ring1 ring0 ibias iring iring_pg tail2
+ ph0p ph0n ph45p ph45n ph90p ph90n ph135p ph135n vdd vss

* DELAY STAGES
* Stage 0 takes ph135 crossed, so four non-inverting stages close the ring.
x0 ph135n ph135p ph0p ph0n tail0 vload vtail vcas vdd vss ring_osc_stage
x1 ph0p ph0n ph45p ph45n tail1 vload vtail vcas vdd vss ring_osc_stage
x2 ph45p ph45n ph90p ph90n tail2 vload vtail vcas vdd vss ring_osc_stage
x3 ph90p ph90n ph135p ph135n tail3 vload vtail vcas vdd vss ring_osc_stage

cw_ph0p ph0p vss 10f  ; estimated wire load
cw_ph0n ph0n vss 10f  ; estimated wire load
cw_ph45p ph45p vss 10f  ; estimated wire load
cw_ph45n ph45n vss 10f  ; estimated wire load
cw_ph90p ph90p vss 10f  ; estimated wire load
cw_ph90n ph90n vss 10f  ; estimated wire load
cw_ph135p ph135p vss 10f  ; estimated wire load
cw_ph135n ph135n vss 10f  ; estimated wire load

* BIAS INPUT
* 370 weak-inversion units take the 10 uA, so a DAC unit carries 27 nA.
xnb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=370

* TAIL DAC
* Base current of 400 units keeps code 0 oscillating; the bit switches sit at the sources so
* they see the full gate drive at ss_cold. The units sum on psum, below a cascode.
xbase psum ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=400
xu8 psum ibias s8 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=256
xu7 psum ibias s7 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=128
xu6 psum ibias s6 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64
xu5 psum ibias s5 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32
xu4 psum ibias s4 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
xu3 psum ibias s3 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
xu2 psum ibias s2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xu1 psum ibias s1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xu0 psum ibias s0 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xs8 s8 ring8 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
xs7 s7 ring7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
xs6 s6 ring6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xs5 s5 ring5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xs4 s4 ring4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3 s3 ring3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2 s2 ring2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1 s1 ring1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0 s0 ring0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CASCODE BIAS
* One gate line for every cascode in the block. The long diode puts psum and the tail sources
* near 0.25 V, so the weak-inversion units stay saturated; vcas comes from a resistor and a
* diode, not from pdac, because a bias copied from pdac closed a loop that oscillated with a
* 25 ns period.
xrcas vdd vcas vss sky130_fd_pr__res_xhigh_po_0p35 l=60
xcb_n vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcb_c vss vcas vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2

* DAC CASCODE
* Keeps the units' drains off pdac, which follows vdd.
xcas pdac vcas psum vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* TAIL MIRROR
* 2 um channels, so the copy's drain voltage (vdd - vtail) moves its current little, and wide
* enough to leave pdac 0.45 V for the cascode at ss_cold, code 511. The gate capacitor holds
* vtail against the drain-gate kick of the mirror copy through a supply step.
xpd pdac pdac vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8
xpc vtail pdac vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8
xdac vtail vtail vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xct vtail vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xct_m vss vtail vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4

* TAIL COPIES FOR V2I AND PULSE_GEN
* Each sinks one eighth of a stage's tail current, cascoded like the stage tails.
xiring_c iring vcas iring_s vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xiring iring_s vtail vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xiring_pg_c iring_pg vcas iring_pg_s vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xiring_pg iring_pg_s vtail vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2

* SWING REPLICA
* A quarter-size half stage carrying its full tail current. The amplifier below sets the load gate so
* that this half stage drops the swing reference, which holds the swing at every code and corner.
* xcr does for the replica what xcc does in each stage.
xrl rep vload vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xrn rep vdd rtail vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrtc rtail vcas rsrc vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xrt rsrc vtail vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xcr vdd rsrc sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8

* SWING REFERENCE
* vdd - vref is a copy of ibias through a resistor, so the swing does not follow the supply. The
* sink is cascoded so that vref's drain swing stays off the ibias line. The capacitor to vdd
* carries vref through a supply step; it is kept small so that vref follows a change of ibias
* in about 20 ns, as the tail currents do, and the ratio of tail current to swing holds.
* xrtilt draws vref / R from the reference, so the swing grows by about 0.25 % per % of vdd.
* That cancels most of the rise of frequency with vdd at a fixed swing (0.24 %/% at tt and
* 0.35 %/% at ss_cold without it), which comes from the tail copies and the load capacitance.
xrref vdd vref vss sky130_fd_pr__res_xhigh_po_0p35 l=29
xsink_c vref vcas sinks vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink sinks ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=158
xrtilt vref vss vss sky130_fd_pr__res_xhigh_po_0p35 l=190
xcref vdd vref sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* LOAD BIAS AMPLIFIER
* PMOS pair, so the tail sits between vdd and nodes that follow vdd and nothing on a ground
* referenced bias line sees the supply step. ampb is mirrored into the load diode; the pair
* runs unbalanced by 0.1 to 0.3 V, as the NMOS pair before it did, and the swing reference is
* sized for the offset.
xab_n abs ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=40
xab_c apd vcas abs vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xab_p apd apd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xat atail apd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
xpa ampa vref atail atail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb ampb rep atail atail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna ampa ampa vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd ampb ampb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnm vload ampb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xld vload vload vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcl vload vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends ring_osc

.subckt ring_osc_stage inp inn outp outn tail vload vtail vcas vdd vss

* A supply step moves tail and both outputs with vdd, and the charge that their ground
* capacitance gives up would come out of the pair current. xcc takes the same charge from vdd
* into the cascode source, so the pair current holds through the edge.
xin outn inp tail vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=4
xip outp inn tail vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=4
xlp outp vload vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=4
xln outn vload vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=4
xtc tail vcas tsrc vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=16  ; wide and short for 0.2 V at tsrc, ss_cold
xt tsrc vtail vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
xcc vdd tsrc sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends ring_osc_stage
