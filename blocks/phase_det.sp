.subckt phase_det tap_p pdtrim3 pdtrim2 pdtrim1 pdtrim0 ibias ph0p ph0n ph45p ph45n ph90p ph90n
+ ph135p ph135n early vdd vss

* BIAS
xbias_n ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdec_n vss ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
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

* TRIM DELAY
* tap_p rises at the pulse centre and stays low for only about half a pulse width, so a buffer
* drives the trim stage and a wide PMOS recharges dly in that time. The starved NMOS discharges
* dly from vdd to the threshold of the clock inverter with about 60 uA from six copies of ibias,
* and each 0.42 x 0.18 um capacitor unit is one step. The switch sits below the starving device,
* so dly shares no charge with its source at the start.
xin1_p tap_b tap_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xin1_n tap_b tap_p vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xin2_p tap_d tap_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin2_n tap_d tap_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdly_p dly tap_d vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdly_s dly ibias sx vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdly_n sx tap_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap0 trim0_b dly trim0_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap1 trim1_b dly trim1_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap2 trim2_b dly trim2_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap3 trim3_b dly trim3_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_tap_d tap_d vss 1f  $ estimated wire load
cw_dly dly vss 1f  $ estimated wire load

* SAMPLE CLOCK
xck1_p clk1 dly vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ puts the threshold near vdd/2 at every corner
xck1_n clk1 dly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xck2_p clk_b clk1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xck2_n clk_b clk1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xck3_p clk clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xck3_n clk clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
cw_clk clk vss 2f  $ estimated wire load

* SAMPLERS
* At the middle trim code the samplers decide about three ring stages after the pulse centre, so
* they take stage 3 (ph135) and stage 5, which is stage 1 crossed. In lock a stage is exactly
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
xt t clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip dp inp t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin dn inn t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnp on op dp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnn op on dn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpp on op vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpn op on vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrp on clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrn op clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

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
