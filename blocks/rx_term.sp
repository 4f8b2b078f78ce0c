.subckt rx_term pad_p pad_n out_p out_n vdd vss

* PAD METAL
cw_pad_p pad_p vss 147f  $ estimated wire load, pad and bump metal
cw_pad_n pad_n vss 147f  $ estimated wire load, pad and bump metal

* ESD CLAMPS
* 40 um a device keeps the clamp junctions at 42 to 50 fF a pad
xesd_np pad_p vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.18 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xesd_pp pad_p vdd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.18 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xesd_nn pad_n vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.18 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xesd_pn pad_n vdd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.18 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* TERMINATION
* Four 200 ohm legs in parallel make each 50 ohm side. A leg is 59 ohm of poly
* heads and 56.6 ohm/um of body at 5.73 um width, so its length counts the heads.
xterm_p0 pad_p tap vss sky130_fd_pr__res_high_po_5p73 l=2.25
xterm_p1 pad_p tap vss sky130_fd_pr__res_high_po_5p73 l=2.25
xterm_p2 pad_p tap vss sky130_fd_pr__res_high_po_5p73 l=2.25
xterm_p3 pad_p tap vss sky130_fd_pr__res_high_po_5p73 l=2.25

xterm_n0 pad_n tap vss sky130_fd_pr__res_high_po_5p73 l=2.25
xterm_n1 pad_n tap vss sky130_fd_pr__res_high_po_5p73 l=2.25
xterm_n2 pad_n tap vss sky130_fd_pr__res_high_po_5p73 l=2.25
xterm_n3 pad_n tap vss sky130_fd_pr__res_high_po_5p73 l=2.25
xtap tap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ centre tap, about 1.8 pF

* SERIES RESISTORS TO THE CTLE
* 101 ohm each, to keep a pad discharge off the CTLE gates
xser_p pad_p out_p vss sky130_fd_pr__res_high_po_5p73 l=0.5
xser_n pad_n out_n vss sky130_fd_pr__res_high_po_5p73 l=0.5

.ends rx_term
