.subckt kit_missing_ad in out vdd vss
xn1 out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58
+ pd=4.58 ps=4.58  ; ad=0.58 in a comment does not count
.ends kit_missing_ad
