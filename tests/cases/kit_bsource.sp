.subckt kit_bsource in out vdd vss
xn1 out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
bamp out vss v = {2 * v(in)}
.ends kit_bsource
