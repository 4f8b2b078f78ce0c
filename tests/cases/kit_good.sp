.subckt kit_good in out ibias vdd vss
* comments, continuations and a helper subcircuit are read like the blocks
xn1 out in tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58  ; input device
+ pd=4.58 ps=4.58
xn2 tail ibias vss vss sky130_fd_pr__nfet_01v8
* a comment between a line and its continuation
+ w = 1 l = 0.5 ad = {1 * 0.29} as = {1 * 0.29} pd = {2 * (1 + 0.29)} ps = {2 * (1 + 0.29)}
xp1 out out vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1 out vdd vss sky130_fd_pr__res_high_po_0p35 l=3
xload out vss vdd vss kit_good_load
cw_out out vss 5f  $ estimated wire load
.ends kit_good

.subckt kit_good_load a b vdd vss
xc1 a b sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends kit_good_load
