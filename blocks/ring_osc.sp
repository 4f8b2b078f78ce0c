.subckt ring_osc ring8 ring7 ring6 ring5 ring4 ring3 ring2 ring1 ring0 ibias iring iring_pg tail2
+ ph0p ph0n ph45p ph45n ph90p ph90n ph135p ph135n vdd vss

* DELAY STAGES
* Stage 0 takes ph135 crossed, so four non-inverting stages close the ring.
x0 ph135n ph135p ph0p ph0n tail0 vload vtail vdd vss ring_osc_stage
x1 ph0p ph0n ph45p ph45n tail1 vload vtail vdd vss ring_osc_stage
x2 ph45p ph45n ph90p ph90n tail2 vload vtail vdd vss ring_osc_stage
x3 ph90p ph90n ph135p ph135n tail3 vload vtail vdd vss ring_osc_stage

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

* DAC CASCODE
* The cascode keeps the units' drains off pdac, which follows vdd: without it their drain
* capacitance held pdac back through a supply step and their output conductance set the tail
* current by vdd. vcas comes from a resistor and a diode, not from pdac, because a bias copied
* from pdac closed a loop that oscillated with a 25 ns period.
xcas pdac vcas psum vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrcas vdd vcas vss sky130_fd_pr__res_xhigh_po_0p35 l=60
xcb_n vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* TAIL MIRROR
* Long devices, so the copy's drain voltage (vdd - vtail) moves its current little.
xpd pdac pdac vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2
xpc vtail pdac vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2
xdac vtail vtail vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xct vtail vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* TAIL COPY FOR V2I
* iring sinks one eighth of a stage's tail current from the injector.
xiring iring vtail vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xiring_pg iring_pg vtail vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2

* SWING REPLICA
* A quarter-size half stage carrying its full tail current. The amplifier below sets the load gate so
* that this half stage drops the swing reference, which holds the swing at every code and corner.
xrl rep vload vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xrn rep vdd rtail vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrt rtail vtail vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4

* SWING REFERENCE
* vdd - vref is a copy of ibias through a resistor, so the swing does not follow the supply. The
* capacitor to vdd carries vref with a supply step at once, so the load bias loop is not
* disturbed.
xrref vdd vref vss sky130_fd_pr__res_xhigh_po_0p35 l=29
xsink vref ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=150
xcref vdd vref sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* LOAD BIAS AMPLIFIER
* The pair's drain on the vref side is the load gate itself; with inputs near 0.75 V there is no
* room for a mirror, and the weak-inversion tail keeps 0.1 V of headroom at ss_cold. The pair is
* low-threshold because vref sits near 0.7 V at ss_cold, where the resistor runs high.
xot otail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=300
xoa vload vref otail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xob vdd rep otail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xld vload vload vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* The dominant pole of the loop, well below the replica's own
xcl vload vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends ring_osc

.subckt ring_osc_stage inp inn outp outn tail vload vtail vdd vss
xin outn inp tail vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=4
xip outp inn tail vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=4
xlp outp vload vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=4
xln outn vload vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=4
xt tail vtail vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
.ends ring_osc_stage
