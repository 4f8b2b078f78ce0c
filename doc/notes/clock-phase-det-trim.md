# Phase detector: sampling on the pulse centre through a trim delay

## Design

phase_det is now clocked by pulse_gen's tap_p, which rises at the pulse centre, through a 4-bit
trim delay (pdtrim3..pdtrim0). tap_p is buffered twice and drives one current-starved stage: a
6 um PMOS recharges the node dly while tap_p is low, and when tap_p rises dly is discharged by six
copies of the 10 uA ibias (ib_pulse of the bias block, which pulse_gen no longer uses). Binary
NMOS gate capacitors (1, 2, 4 and 8 units of 0.42 x 0.18 um) load dly, switched in by taking their
source and drain to ground through the inverted code bit. Three inverters turn the falling dly
into the samplers' clock.

The samplers' clock comes about three ring stages after the pulse centre, so they take stage 3
(ph135) and stage 5, which is stage 1 crossed (ph45n against ph45p). In lock a stage is exactly
0.25 UI, so early balances where stage 0 crosses at the pulse centre. The samplers, the SR latches
and the XNOR are unchanged, ph0 and ph90 now carry the dummy gates, and there are still no
preamplifiers (clock-phase-det-timing.md).

| port | function |
|---|---|
| tap_p | pulse centre from pulse_gen, rising edge samples |
| pdtrim3..pdtrim0 | trim code, 1.8 V CMOS, MSB first |
| ibias | 10 uA from the bias block |
| ph0p .. ph135n | ring phases; ph135 and ph45 sampled, ph0 and ph90 dummy gates |
| early | high when the sample comes before the stage 3 crossing, so when the pulse centre comes before the stage 0 crossing (the ring lags the data) |

## What failed

The trim line meets neither the step nor the range at every corner, and its fixed delay moves
more over the corners than the trim can take back. Figures from a scratch deck with two
detectors at codes 0 and 15, tap_p from an inverter the size of pulse_gen's tap driver, time from
tap_p to the samplers' clock (`build/h_pulse/scratch/pd_dbg_tb.sp`, schematic):

| version | corner | code 0 | code 15 | range |
|---|---|---|---|---|
| 90 uA, 0.5 x 0.3 um units, clock inverter 0.42/0.42 | tt | 406 ps | 547 ps | 141 ps |
| same | ff_cold | 362 | 548 | 186 |
| clock inverter 1.26/0.42 | ff_cold | 327 | 489 | 162 |
| same, tap_p low for 280 ps | ss_cold | 475 | 682 | 207 |
| same, tap_p low for 160 ps | ss_cold | 398 | 448 | 50 |
| 60 uA, 0.42 x 0.25 um units, tap_p buffered | tt | 481 | 590 | 108 |
| same | ss_cold | 536 | 583 | 47 |
| same with a stronger buffer and a 6 um recharge PMOS | tt | 563 | 760 | 197 |
| same | ss_cold | 663 | 864 | 201 |

The stronger recharge brought the range back, but the fixed delay grew to 560 to 660 ps and the
early output followed the clock by another 190 ps at tt (same scratch deck), so the sampled pair
moved from stages 2 and 4 to stages 3 and 5, and the capacitor unit was cut to 0.42 x 0.18 um
for the step. The landed version is in the results below. Three causes showed up:

- tap_p is low only from the data edge to the pulse centre, about half a pulse width (130 to
  190 ps at pw = 3). The trim node must be recharged in that time, and with the capacitors in it
  was not, so at ss_cold the codes above 0 started lower and the range collapsed to 50 ps.
- The first clock inverter sees a slow ramp, so its threshold sets much of the delay. With a
  0.42/0.42 inverter the threshold sat low at ff_cold and the range grew to 186 ps (12 ps a step).
- The fixed part of the delay (about 330 to 480 ps at code 0) is a starved delay on a fixed
  current plus inverters, and it moves by about 150 ps over the corners, more than the 120 ps
  trim. The two-stage offset of the samplers does not move, since the ring is locked.

## Fix still open

- Recharge the trim node from the samplers' own clock instead of from tap_p: a latch set by the
  rising tap_p starts the discharge and is cleared once the clock has fired, so the node has most
  of a UI to recover whatever the pulse width.
- Starve the trim line on a ring copy (as pulse_gen does) rather than on the fixed 10 uA, so that
  its fixed delay follows the ring's stage delay; or make the fixed part short, which needs the
  sampled stage to move to stage 1 (one ring stage after the centre).
- Cut the switched capacitance: about 30 fF on the trim node, swung once a ring period at 1.8 V,
  is an estimated 60 uW on its own.

## Results

Block testbench benches/blocks/phase_det_tb.sp, schematic. Sixteen detectors at codes 0 to 15
share one tap source; the delay is from tap_p to the change of early on the fourth tap, with stage
3 changing sign 400 ps before each tap. Four detectors at code 8 see stage 3 cross 350 ps and
950 ps after the tap, rising and falling. Power is one detector at code 8 with a tap every ring
period, its 10 uA bias included.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| delay, tap_p to early, code 0 / 8 / 15 | 867 / 944 / 1003 ps | 1050 / 1115 / 1161 ps | 1058 / 1117 / 1152 ps | 736 / 816 / 879 ps |
| step, smallest / largest | 7.8 / 10.3 ps | 4.6 / 9.3 ps | 3.6 / 9.3 ps | 8.5 / 10.5 ps |
| range, code 0 to 15 | 136 ps | 110 ps | 93 ps | 143 ps |
| early, late rise / early rise / late fall / early fall | 0 / 1 / 0 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 0 / 1 / 0 / 1 |
| wrong decisions of 4 | 0 | 2 | 2 | 0 |
| power at code 8 | 158 uW | 146 uW | 132 uW | 170 uW |

The early and late cases come out right at tt only. At the slow corners the decision comes more
than 1 ns after tap_p, past the second crossing of the late cases, so both read early. The range
is short of 120 ps at the slow corners, where the smallest steps (about 4 ps) suggest that the trim
node is still not fully recharged in the short low phase of tap_p. The power is over the 0.1 mW
budget at every corner with a figure. None of the three fixes above was tried in the time given.

## Second attempt

### Design

The trim delay is now one current ramp on the node dly, started by tap_p and stopped by the
sample clock. While tap_p is low, dly sits at vdd. The rising tap_p connects dly to a copy of
ibias (11 devices against a 4-device diode, 27.5 uA nominal), and dly falls through the threshold
of det, an inverter of low-threshold devices. A set-reset gate, clk_b = not (tap_p and (det or
clk)), raises the samplers' clock at that crossing and holds it until tap_p falls. As soon as clk_b
falls it also stops the discharge and recharges dly, so the recharge no longer depends on the
tap's low phase, and dly swings by about 1 V instead of the full supply.

The trim capacitors are NMOS gates on dly switched by their channel side, as before: 15 binary
units of 0.453 x 0.15 um (bits 0 to 2) and 0.45 x 0.15 um (bit 3), with one 0.42 x 0.35 um fixed
unit. The samplers still take stage 3 and stage 5 (stage 1 crossed), the SR latches and the XNOR
are unchanged, and the samplers' clocked devices are smaller (tail 0.42 um, latch and reset
devices 0.42 um) for power.

| load | first attempt | second attempt |
|---|---|---|
| gate on each of ph0p .. ph135n | 0.42 x 0.15 um (0.063 um2) | 0.42 x 0.15 um (0.063 um2), unchanged |
| gate on tap_p | 2.25 um of width, 0.34 um2 | 3.10 um of width, 0.47 um2 |

### Causes of the first attempt's misses

- Range and step at the slow corners: dly was recharged only while tap_p was low (130 to 190 ps),
  so at ss the codes above 0 started from a lower voltage and the steps shrank to 3.6 ps.
- Power: dly was discharged to ground every period at 60 uA, and a 4/2 um buffer and a 6 um
  recharge PMOS switched every period, 132 to 170 uW against 100.
- Wrong decisions at ss: the fixed delay was long (560 to 660 ps) and made of inverters driven by
  slow ramps, so it moved by about 150 ps over the corners and put the sampling instant past the
  bench's window.
- Steps above 10 ps at tt and ff_cold: the 0.42 x 0.18 um units at 60 uA gave 9.1 and 9.5 ps a
  step on average there, so the spread of the steps, which the bench's shared phase nodes widen
  (next line), reached 10.3 and 10.5 ps.
- The bench itself: the 16 trim DUTs shared one 5 kohm and 10 fF pair of phase nodes, so each
  sampler's kickback reached the inputs of the others at code-dependent times. On the first
  version of the new block at tt this read the steps as 9.5 falling to 8.4 ps over the codes and
  the range 8 ps long (136 ps against 128 ps with a node pair for each DUT, phase_det_tb.sp at tt,
  schematic).
  The bench now gives each DUT its own 5 kohm and 10 fF, as each ring node drives one detector.

### Results

Block testbench benches/blocks/phase_det_tb.sp with a node pair for each DUT, schematic, one run
a corner. Delay is from tap_p to the change of early; power is one detector at code 8 with a tap
every ring period, its 10 uA bias included. The sampling instant is where early flips at code 8,
against the stage 3 crossing after the tap source's edge, from a one-DUT scratch deck
(build/pd2/window.py) with the bench's tap path; the bench's cases are right for 550 to 750 ps.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| range, code 0 to 15 | 138 ps | 122 ps | 145 ps | 143 ps |
| step, smallest / largest | 8.9 / 9.4 ps | 7.7 / 8.4 ps | 9.4 / 9.9 ps | 9.3 / 9.8 ps |
| delay, code 0 / 8 / 15 | 758 / 831 / 896 ps | 961 / 1026 / 1083 ps | 1005 / 1081 / 1150 ps | 648 / 723 / 791 ps |
| power at code 8 | 90 uW | 85 uW | 80 uW | 99 uW |
| wrong decisions of 4 | 0 | 0 | 2 (both late cases) | 0 |
| sampling instant at code 8 | 633 ps | 733 ps | 789 ps | 573 ps |

Range, step and power meet their targets at every corner. At ss_cold the late cases read early:
the sampling instant lies 789 ps after the tap, beyond the 750 ps edge of the window.

### What still fails

The sampling instant at code 8 spreads over 216 ps across the corners, more than the 200 ps
window of the bench, so no placement of the fixed delay meets every corner. We placed it for
about equal margins at ff_cold (23 ps) and ss_hot (17 ps). The parts of the spread, from the same
window.py runs, as times after the tap source's edge:

| part | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| tap_p at the pin (bench's tap path) | 120 ps | 134 ps | 127 ps | 106 ps |
| samplers' clock | 614 ps | 684 ps | 741 ps | 573 ps |
| of which det to clock | 114 ps | 154 ps | 144 ps | 91 ps |
| dly where det switches | 0.85 V | 0.80 V | 0.68 V | 0.91 V |
| sampling instant less clock | 19 ps | 49 ps | 48 ps | 1 ps |

From ff_cold to ss_cold, 21 ps of the 216 are the bench's tap path, 53 ps the clock gate and buffer
after det, 94 ps the ramp, and 47 ps the samplers:

- The ramp falls at 2.1 to 2.7 mV/ps and ends where det switches, which on a slow input happens late
  when det is slow: at 0.68 V on dly at ss_cold against 0.91 V at ff_cold. The lower supply at
  ss_cold, which would shorten the ramp, is more than lost to this.
- The samplers decide later relative to their clock at the slow corners, since their small
  clocked devices integrate slowly at 1.71 V. Low-threshold input, tail and latch devices in the
  samplers cut the total spread from 216 to 200 ps (window.py at the four corners, on the first
  version of the new block), not enough on their own.

### Next

- Split the delay in two: a fixed ramp ending at an NMOS threshold, which is shorter at the slow
  corners and so offsets the gates and the samplers, followed by the trim ramp ending at det,
  whose step should not follow the process. One ramp cannot do both, since its step grows with
  the same voltage swing that sets its fixed part.
- Low-threshold sampler devices, with the power they add found elsewhere (ff_cold is at 99 uW).
- Sample stage 1 with a fixed part of about 200 ps, which shortens the gates' share; the bench's
  cases would then move with the sampled stages.

The block meets every target but the ss_cold decision and is better than the first attempt on
every row, so it can be merged as the second attempt while FL-3 stays open.

## Third attempt

### Design tried

The variant keeps the second attempt's single ramp and moves its end to the NMOS threshold. det's
NMOS is now a standard-threshold 0.84 x 0.15 um device against the same 1.2 x 0.35 um
low-threshold PMOS, so det switches when dly comes down to about the NMOS threshold. The swing from
vdd to that point is smaller where vdd is low and the threshold high, so the ramp is shorter at
ss_cold and longer at ff_cold, which offsets the slower gates and samplers at the slow corners. In
scratch runs the offset shrank when the ramp was made faster, so the ramp current was raised only
as far as the step at ff_cold needed, and the delay was made up with a larger fixed unit. The
samplers got a low-threshold tail twice as wide and low-threshold latch NMOS, which cut their share
of the spread from ff_cold to ss_cold from 48 to 19 ps (sweep below).

| device | second attempt | variant |
|---|---|---|
| xdet_n | nfet_01v8_lvt 0.42 x 0.7 um | nfet_01v8 0.84 x 0.15 um |
| xfix | 0.42 x 0.35 um | 0.42 x 0.9 um |
| xramp_s | m=11 (27.5 uA) | m=12 (30 uA) |
| trim units | 0.453 um (bits 0 to 2), 0.45 um (bit 3) | 0.44 um, 0.437 um |
| xck_n | 0.5 um | 0.84 um |
| sampler tail xt | nfet_01v8 0.42 um | nfet_01v8_lvt 0.84 um |
| sampler latch xnp, xnn | nfet_01v8 | nfet_01v8_lvt |

The larger mirror and the narrower units hold the step at ff_cold, where the swing to the NMOS
threshold is largest. The port list and order are unchanged.

### Results

Block testbench benches/blocks/phase_det_tb.sp, unchanged, schematic, one run a corner with the
variant in place of blocks/phase_det.sp (netlist build/pd3/p6.sp).

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| range, code 0 to 15 | 136 ps | 124 ps | 127 ps | 143 ps |
| step, smallest / largest | 8.8 / 9.3 ps | 7.9 / 8.5 ps | 8.3 / 8.6 ps | 9.3 / 9.8 ps |
| delay, code 0 / 8 / 15 | 746 / 818 / 882 ps | 935 / 1001 / 1060 ps | 960 / 1027 / 1087 ps | 648 / 723 / 791 ps |
| early, late rise / early rise / late fall / early fall | 0 / 1 / 0 / 1 | 0 / 1 / 0 / 1 | 0 / 1 / 0 / 1 | 0 / 1 / 0 / 1 |
| wrong decisions of 4 | 0 | 0 | 0 | 0 |
| power at code 8 | 99 uW | 92 uW | 84 uW | 110 uW |

Every decision is right at every corner, and range and step meet their targets, but the power at
ff_cold is 110 uW against the 0.1 mW budget, and tt has under 1 uW of margin. The variant did not
land as it stood. It had estimated wire loads on three nodes only, and with loads on every node it
no longer works at ss_cold (next section).

We placed the sampling instant with a scratch deck (build/pd3/window.py) that sweeps the bench's
early rise case against the tap in 20 ps steps, on a version with low-threshold input pairs and the
second attempt's units. Early changes sign 30, 70, 170 and 170 ps after the bench's early case at
ff_cold, tt, ss_hot and ss_cold, against a window of 0 to 200 ps, so the spread over the corners fell
from 216 to about 140 ps. The same deck at ss_cold on the second attempt gave no sign change up to
240 ps. The change to standard-threshold input pairs, made for power, was not swept, but the bench
above reads right at every corner with it.

### What failed on the way

- A separate fixed ramp ahead of the trim ramp, ending at an inverter with a strong NMOS, did not
  work in scratch runs (build/pd3/v1.sp to v3.sp, one detector at code 8). With 10 uA the fixed
  ramp took about 600 ps at ss_cold, and with 20 uA the inverter still switched only when the ramp
  node was down to 0.3 V, where the mirror had left saturation. The time from the ramp's start to
  the inverter's output grew from about 70 ps at ff_cold to about 80 ps at ss_hot, the wrong way.
- The sample clock is cleared only while tap_p is low, about 90 ps at the pin at ss_cold in this
  bench. Extra load on clk_b (a clock inverter PMOS of 1.4 or 2 um, the fixed ramp's switch gates,
  or the clock gate NMOS widened to 1.2 and 1.0 um) left clk high through that phase at ss_cold, so
  the latch stayed set and the next tap produced no decision. The variant adds only 0.34 um of gate
  to clk_b.
- A faster ramp gives less offset. At code 8 the clock's spread from ff_cold to ss_cold was 108 ps
  at 27.5 uA and 139 ps at 32.5 uA with a smaller fixed unit (one-detector scratch deck). We take it
  that the swing offset scales with the ramp's duration while det's lag at ss_cold does not.
- The version with low-threshold sampler input pairs and the second attempt's units read every
  case right at ff_cold in the bench, but its largest step was 10.1 ps and its power 111.0 uW. The
  narrower units fixed the step. Standard input pairs, which saved 14 uW in the one-detector deck
  with static phases, saved only 0.5 uW in the bench.

### Power at ff_cold

In the one-detector deck at ff_cold, reverting one change at a time saved about 6 uW for the
standard-threshold det NMOS (probably through current while the low-threshold PMOS turns on above
it), 4 uW for the longer fixed unit, 3 uW for the wider sampler tail and 2 uW for the clock
inverter's NMOS. That deck has static phases, so these figures only rank the causes. Each change
also sets the timing, and two trials that cut 6 to 8 uW there (a smaller det pair with a larger
fixed unit, and a longer det PMOS) widened the clock's spread from ff_cold to ss_cold from 134 ps
to 160 ps or more, so none was taken to the bench.

### Next

- Find about 12 uW at ff_cold without moving the sampling instant. The smaller det pairs tried
  here saved power but added lag at ss_cold, so the saving should come from the ramp's swing (the
  discharge runs on until clk_b falls, about 0.15 V below det's switching point) or from the
  samplers.
- Give the sample clock a reset that does not depend on the width of the tap's low phase, so the
  clock path can be made faster. These trials show that the margin of the present reset at
  ss_cold is small.
- Run the sampling-instant sweep on the variant itself at every corner before landing it.

## Third attempt, with wire loads on every node (built, not in use)

This attempt was merged and then taken out again in the same round, with the estimated loads of the
rest of the clock path: with them the lock bench lost the upper side of the lock window at ss_hot in
the CI run of 09230e9 (notes/slice-wire-loads.md). blocks/phase_det.sp is the second attempt again,
and this attempt's netlist is in the project's history (commit eb5f464). "Landed" below means that
netlist.

### What the wire loads did

The variant above was rebuilt in blocks/phase_det.sp with an estimated wire load on every switching
node (1 fF between stacked devices, 2 fF on a local net, 1 fF on each internal node of the
samplers). In the unchanged bench it gave no decision at any code at ss_cold, and at ff_cold the
delay at code 8 grew from 723 to 829 ps and the power from 110 to 134.6 uW (phase_det_tb.sp,
schematic, one run at each of the two corners).

The cause is the reset of the sample clock. clk_b could only rise, and clk fall, while tap_p was low.
With the bench's 21 tap inverters on tap_mid, tap_p at the pin is low for only 60 to 80 ps at
ss_cold (one-DUT scratch deck, build/pdet/scratch/wave.py, with the bench's tap path and load).
In that time clk_b reached 0.83 V, so clk stayed high, the set-reset gate stayed set, and no later
tap produced a clock.

### Design

The tap's low phase now only precharges a light node, arm, through one 0.84 um PMOS. arm keeps
whatever level it reaches (about 1.7 V at ss_cold), and two inverters restore it to arm_r. The clock
gate is clk_b = not (arm_r and (det or clk)), so the clock rises when det switches and holds until
it discharges arm and arm_r falls, which takes about 150 to 250 ps whatever the tap does. The ramp
runs through a four-high stack (clk_b, arm_r, tap_p, mirror), so it starts on the rising tap_p,
stops as soon as the clock fires, and cannot start again until the next tap. dly is recharged by
clk_b and held by arm_r.

The samplers were the largest part of the spread once their internal nodes carried loads, so their
input pairs are now low-threshold devices as well.

| device | variant (previous section) | landed |
|---|---|---|
| ramp stack | clk_b, tap_p, mirror | clk_b, arm_r, tap_p, mirror (0.64, 0.84, 0.84 um) |
| recharge of dly | clk_b (0.64 um), tap_p (0.42 um) | clk_b (0.64 um), arm_r (0.42 um) |
| clock gate reset | tap_p | arm_r, from arm set by tap_p |
| xck_p | 1 um | 2 um |
| sampler tail xt | nfet_01v8_lvt 0.84 um | nfet_01v8_lvt 1.2 um |
| sampler inputs xip, xin | nfet_01v8 0.42 um | nfet_01v8_lvt 0.64 um |
| wire loads | 3 nodes | every switching node |

Every low-threshold device has its reason beside it in the netlist, including the clock gate's
det device (xck_dn), which replaces the unexplained xck_rn. Ports and port order are unchanged.

### Results

Block testbench benches/blocks/phase_det_tb.sp, unchanged, schematic, landed netlist, one run a
corner (run_tb.py, folders build/pdet/r3/CORNER).

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| range, code 0 to 15 | 136.5 ps | 118.8 ps | 123.7 ps | 145.1 ps |
| step, smallest / largest | 8.93 / 9.19 ps | 7.60 / 8.08 ps | 7.90 / 8.44 ps | 9.48 / 9.87 ps |
| delay, code 0 / 8 / 15 | 849 / 922 / 986 ps | 1092 / 1156 / 1211 ps | 1114 / 1181 / 1237 ps | 708 / 784 / 853 ps |
| early, late rise / early rise / late fall / early fall | 0 / 1 / 0 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 0 / 1 / 0 / 1 |
| wrong decisions of 4 | 0 | 2 | 2 | 0 |
| power at code 8 | 160.2 uW | 148.8 uW | 137.9 uW | 177.1 uW |

Every decision is right at tt and ff_cold. At ss_hot and ss_cold the late cases read early, as in
the second attempt at ss_cold, and the range at ss_hot is 1.2 ps short of 120 ps. The step is met
everywhere. The power misses the 0.1 mW budget at every corner. The lock bench and the crossed
corners have not been run on this block, so pd_balance with it is not known.

### Sampling instant

A scratch deck (build/pdet/scratch/sweep.py) holds fourteen detectors at code 8 with the bench's tap
path and tap load, and moves the early rise case in 40 ps steps. Times are after the tap source's
rising edge. The bench's four cases are right when the sampling instant lies between 594 and 794 ps
on this scale, a 200 ps window. These sweeps and the one-detector runs below used the landed
netlist before the junction areas of the sampler inputs were corrected to their 0.64 um width.

| time after the tap source's edge | ff_cold | ss_cold |
|---|---|---|
| tap_p at the pin | 95 ps | 118 ps |
| det switches (dly at that time) | 506 ps (0.80 V) | 611 ps (0.59 V) |
| clk_b falls | 543 ps | 681 ps |
| clk rises | 588 ps | 753 ps |
| sampling instant | 594 to 634 ps | 754 to 794 ps |

Finer sweeps on the landed netlist put the instant between 604 and 614 ps at ff_cold (10 ps steps)
and between 784 and 804 ps at ss_hot (20 ps steps), and the bench reads ss_hot's late cases as
early, so it lies past 794 ps there. The instant therefore spreads by 180 to 200 ps against the
200 ps window, with 10 to 20 ps of margin at ff_cold and none at the ss corners. Moving it earlier
would only trade the ss corners for ff_cold. Of the 165 ps between the clocks, 82 ps are the ramp
and 83 ps are det, the clock gate and the clock driver. det switches at 0.80 V at ff_cold and
0.59 V at ss_cold, so the ramp still ends lower where it should end higher. An NMOS that dominates
det more would end the ramp nearer its threshold, but it would also widen the ratio of the step
between ff_cold and ss_hot, which is already 9.9 / 7.6 = 1.30 against the 1.25 that a 10 ps step and
a 120 ps range allow together.

### Power

At ff_cold the one-detector deck draws 170 uW including the 10 uA bias and the bench's tap inverter.
The largest parts are det's through current while dly passes its switching point (up to 380 uA for
about 100 ps) and the clock inverter's through current while clk_b rises after arm_r falls
(120 to 200 uA for about 250 ps). Trials in the same deck:

| change | power at ff_cold | clock at ss_cold |
|---|---|---|
| landed | 176.5 uW | 753 ps |
| xck_p 1 um | 171.8 uW | 780 ps |
| xck_p 1 um, det pair 0.84 um PMOS and 0.6 um NMOS | 166.2 uW | 787 ps |
| xck_p 1 um, clk_b pull-up from arm_r 1.5 um | 175.1 uW | 794 ps |

Each saving made the clock later at ss_cold, where the instant is already past the window, so none
was taken.

### Sign of early

We checked the sign in one run of the block testbench at tt on the landed netlist, with probes added
for the sample clock and the input crossings of the four cases at code 8 (a copy of
phase_det_tb.sp in build/pdet/probe, schematic, same figures as the bench otherwise). Times are
after the tap source's rising edge on the fourth tap.

| case | sample clock | stage 1 (ph45) crossing | stage 3 (ph135) crossing | early |
|---|---|---|---|---|
| late rise | 648.5 ps | 794.9 ps | 397.5 ps | 0 |
| early rise | 648.5 ps | 595.1 ps | 1005.0 ps | 1 |
| late fall | 648.5 ps | 794.9 ps | 397.5 ps | 0 |
| early fall | 648.5 ps | 593.6 ps | 998.6 ps | 1 |

early is high exactly when the sample comes between a stage 1 crossing and the stage 3 crossing
after it, so before the stage 3 crossing, and low when it comes after the stage 3 crossing. The
samplers decide about three stages after the pulse centre and stage 3 crosses three stages after
stage 0, so early is high when the pulse centre comes before the stage 0 crossing, that is when the
ring lags the data. This is the sign that fll and the model assume, and that the lock bench
showed (early 0.81 with the data 1.05% fast, clock-phase-det-timing.md and logic-phase-det-sign.md).
The port table above said "the sample comes before the stage 0 crossing", which gave the same sign
but left out the three stages, and it now names the stage 3 crossing.

### Next

- A trim that does not share the ramp with the fixed delay, so that the fixed part can follow the
  process (ending at an NMOS threshold) without tying the step ratio to it.
- A clock gate whose reset does not ride on a slow edge of clk_b, to remove the clock inverter's
  through current.
