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
| early | high when the sample comes before the stage 0 crossing |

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
