.subckt phase_det tap_p pdtrim3 pdtrim2 pdtrim1 pdtrim0 ibias ph0p ph0n ph45p ph45n ph90p ph90n
+ ph135p ph135n early vdd vss

* BIAS
xbias_n ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdec_n vss ibias vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ holds ibias against the ramp's start
cw_ibias ibias vss 2f  $ estimated wire load

* TRIM CODE
* Each inverted bit sets the channel side of its trim capacitors, low to switch them in.
xcode3_p trim3_b pdtrim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcode3_n trim3_b pdtrim3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcode2_p trim2_b pdtrim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcode2_n trim2_b pdtrim2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcode1_p trim1_b pdtrim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcode1_n trim1_b pdtrim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode0_p trim0_b pdtrim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcode0_n trim0_b pdtrim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RAMP
* The rising tap_p starts a constant-current discharge of dly, and the sample clock stops it and
* recharges dly as soon as it fires, so dly has the rest of the period to recover whatever the
* width of the tap's low phase. The switches sit above the current source, so its source stays
* at vss and the mirror holds its ratio.
xramp_d dly clk_b rt vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xramp_t rt tap_p rs vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xramp_s rs ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=11 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 27.5 uA
xpre_t dly tap_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre_d dly clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xfix vss dly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ sets the delay at code 0
* One trim unit makes about 8 to 10 ps of ramp at 27.5 uA. The units of bits 0 to 2 are 0.7% wider
* than bit 3's, which evens out the step from code 7 to code 8.
xcap0 trim0_b dly trim0_b vss sky130_fd_pr__nfet_01v8 w=0.453 l=0.15 ad=0.1314 as=0.1314 pd=1.49 ps=1.49
xcap1 trim1_b dly trim1_b vss sky130_fd_pr__nfet_01v8 w=0.453 l=0.15 m=2 ad=0.1314 as=0.1314 pd=1.49 ps=1.49
xcap2 trim2_b dly trim2_b vss sky130_fd_pr__nfet_01v8 w=0.453 l=0.15 m=4 ad=0.1314 as=0.1314 pd=1.49 ps=1.49
xcap3 trim3_b dly trim3_b vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 m=8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
cw_dly dly vss 1f  $ estimated wire load

* SAMPLE CLOCK
* det turns the ramp into an edge. clk_b = not (tap_p and (det or clk)), so the clock rises when
* dly crosses det's threshold, holds while dly recovers, and is cleared by tap_p itself, since the
* tap's low phase can be shorter than 150 ps. Low-threshold devices on det keep it switching
* promptly on the slow ramp at ss_cold.
xdet_p det dly vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=3.98 ps=3.98
xdet_n det dly vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, to limit the through current on the slow ramp
xck_rp clk_b tap_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xck_dp clk_b det cu vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xck_hp cu clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xck_rn clk_b tap_p cm vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xck_dn cm det vss vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xck_hn cm clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xck_p clk clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xck_n clk clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_clk clk vss 2f  $ estimated wire load

* SAMPLERS
* At the middle trim code the samplers decide three ring stages after the pulse centre, so they
* take stage 3 (ph135) and stage 5, which is stage 1 crossed. In lock a stage is exactly
* 0.25 UI, so early balances where stage 0 crosses at the pulse centre. a is high when stage 3
* is above its crossing, b when stage 1 is below its own.
xsa ph135p ph135n clk a ab vdd vss phase_det_sampler
xsb ph45n ph45p clk b bb vdd vss phase_det_sampler

* DUMMY INPUTS
* ph0 and ph90 see the same gate load as ph45 and ph135.
xd1 vss ph0p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2 vss ph0n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd3 vss ph90p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd4 vss ph90n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* XNOR
* Rising and falling crossings of stage 3 meet opposite signs of stage 5, so a xnor b is high when
* the sampling instant comes before the crossing, whichever way the ring is turning.
xxp1 early ab x1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxp2 x1 bb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxp3 early a x2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxp4 x2 b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxn1 early a x3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xxn2 x3 bb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xxn3 early ab x4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xxn4 x4 b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends phase_det

* StrongARM latch with an SR latch behind it; q is high when inp > inn at the clock's rising edge
.subckt phase_det_sampler inp inn clk q qb vdd vss
xt t clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip dp inp t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin dn inn t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnp on op dp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnn op on dn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp on op vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn op on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp on clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrn op clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SR LATCH
* on falls when inp wins, which sets q
xs1 q on qb vdd vss phase_det_nand
xs2 qb op q vdd vss phase_det_nand
.ends phase_det_sampler

.subckt phase_det_nand y a b vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xna y a m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb m b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends phase_det_nand
