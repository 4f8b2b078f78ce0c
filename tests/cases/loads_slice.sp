* blocks wired at a top level and in a bank: mid_net and word have no load, out_net and q are
* loaded inside the driving block, ring0 is a static code bit, clk_fix is loaded at the top level
.subckt inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends inv
.subckt inv_loaded a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
cw_y y vss 2f
.ends inv_loaded
.subckt top in clk_fix vdd vss
x1 in mid_net vdd vss inv
x2 mid_net out_net vdd vss inv_loaded
x3 out_net clk_fix vdd vss inv
cw_in in vss 10f
cw_clk_fix clk_fix vss 20f
.ends top
.subckt bank clk_fix ring0 vdd vss
x1 clk_fix word vdd vss inv
x2 word q vdd vss inv_loaded
x3 ring0 r vdd vss inv_loaded
.ends bank
