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
cw_trim3_b trim3_b vss 2f  $ estimated wire load
cw_trim2_b trim2_b vss 2f  $ estimated wire load
cw_trim1_b trim1_b vss 2f  $ estimated wire load
cw_trim0_b trim0_b vss 2f  $ estimated wire load

* RAMP
* The rising tap_p starts a constant-current discharge of dly while the detector is armed. The sample
* clock stops it and recharges dly as soon as it fires, and the disarmed detector holds dly at vdd.
* The switches sit above the current source to keep its source at vss and the mirror ratio exact.
xramp_d dly clk_b rd vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xramp_a rd arm_r rt vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ wide, for headroom in the four-high stack
xramp_t rt tap_p rs vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xramp_a
xramp_s rs ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=12 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 30 uA, as little as the step at ff_cold allows
xpre_d dly clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xpre_a dly arm_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ only holds dly, xpre_d recharges it
xfix vss dly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, sets the delay at code 0
* One unit makes about 8 to 10 ps of ramp at 30 uA. Bits 0 to 2 use units 0.7% wider than bit 3's
* to even out the step from code 7 to code 8.
xcap0 trim0_b dly trim0_b vss sky130_fd_pr__nfet_01v8 w=0.44 l=0.15 ad=0.1276 as=0.1276 pd=1.46 ps=1.46
xcap1 trim1_b dly trim1_b vss sky130_fd_pr__nfet_01v8 w=0.44 l=0.15 m=2 ad=0.1276 as=0.1276 pd=1.46 ps=1.46
xcap2 trim2_b dly trim2_b vss sky130_fd_pr__nfet_01v8 w=0.44 l=0.15 m=4 ad=0.1276 as=0.1276 pd=1.46 ps=1.46
xcap3 trim3_b dly trim3_b vss sky130_fd_pr__nfet_01v8 w=0.437 l=0.15 m=8 ad=0.1267 as=0.1267 pd=1.45 ps=1.45
cw_dly dly vss 1f  $ estimated wire load
cw_rt rt vss 1f  $ estimated wire load
cw_rd rd vss 1f  $ estimated wire load
cw_rs rs vss 1f  $ estimated wire load

* ARM
* tap_p's low phase is as short as 60 ps at the pin at ss_cold, too short to reset the clock itself.
* It only precharges arm, a light dynamic node that keeps any level it reaches until the clock
* fires and discharges it. arm_r is arm restored to full swing for the ramp and the clock gate.
xarm_p arm tap_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xarm_n arm clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1_n arm_b arm vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ strong, switches on a partly charged arm
xa1_p arm_b arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2_n arm_r arm_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2_p arm_r arm_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ strong, arm_r must be up before the ramp starts
cw_arm arm vss 1f  $ estimated wire load
cw_arm_b arm_b vss 1f  $ estimated wire load
cw_arm_r arm_r vss 2f  $ estimated wire load

* SAMPLE CLOCK
* det's standard NMOS against a low-threshold PMOS is meant to end the ramp at the NMOS threshold,
* but det still switches lower at ss_cold (0.59 V on dly) than at ff_cold (0.80 V).
* clk_b = not (arm_r and (det or clk)), so the clock rises when det switches and holds until the
* disarmed arm_r clears it, whatever the width of the tap's low phase.
xdet_p det dly vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=3.98 ps=3.98  $ low threshold, so det rises promptly once the NMOS lets go
xdet_n det dly vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ standard threshold sets the ramp's end
xck_ap clk_b arm_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xck_dp clk_b det cu vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xck_hp cu clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xck_dn clk_b det cm vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ low threshold and on top of the stack, since det is the late, slow input at ss_cold
xck_hn clk_b clk cm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xck_an cm arm_r vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xck_p clk clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ wide, the clock's edge into both sampler tails
xck_n clk clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_det det vss 2f  $ estimated wire load
cw_clk_b clk_b vss 2f  $ estimated wire load
cw_cm cm vss 1f  $ estimated wire load
cw_cu cu vss 1f  $ estimated wire load
cw_clk clk vss 2f  $ estimated wire load

* SAMPLERS
* At the middle code the samplers decide three ring stages after the pulse centre, so they take
* stage 3 (ph135) and stage 5, which is stage 1 crossed. In lock a stage is exactly 0.25 UI, so
* early balances where stage 0 crosses at the pulse centre. a is high when stage 3 is above its
* crossing, b when stage 1 is below its own.
xsa ph135p ph135n clk a ab vdd vss phase_det_sampler
xsb ph45n ph45p clk b bb vdd vss phase_det_sampler
cw_a a vss 2f  $ estimated wire load
cw_ab ab vss 2f  $ estimated wire load
cw_b b vss 2f  $ estimated wire load
cw_bb bb vss 2f  $ estimated wire load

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
cw_x1 x1 vss 1f  $ estimated wire load
cw_x2 x2 vss 1f  $ estimated wire load
cw_x3 x3 vss 1f  $ estimated wire load
cw_x4 x4 vss 1f  $ estimated wire load
.ends phase_det

* StrongARM latch with an SR latch behind it; q is high when inp > inn at the clock's rising edge
.subckt phase_det_sampler inp inn clk q qb vdd vss
xt t clk vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ low threshold and wide, so the sampler resolves about as soon at ss_cold as at ff_cold
xip dp inp t vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ low threshold, for the same reason as xt
xin dn inn t vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ as xip
xnp on op dp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ low threshold, for the same regeneration at the slow corners
xnn op on dn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ low threshold, as xnp
xpp on op vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn op on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp on clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrn op clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_t t vss 1f  $ estimated wire load
cw_dp dp vss 1f  $ estimated wire load
cw_dn dn vss 1f  $ estimated wire load
cw_on on vss 1f  $ estimated wire load
cw_op op vss 1f  $ estimated wire load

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
cw_m m vss 1f  $ estimated wire load
.ends phase_det_nand
