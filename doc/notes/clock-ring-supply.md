# Ring: supply sensitivity

## Design

The swing reference no longer follows the supply. vdd - vref is a copy of ibias (150 units, about
4 uA) through a 29 um xhigh_po resistor, about 0.94 V at tt, and a 30 x 30 um MIM capacitor from
vdd to vref carries vref with a supply step at once. Because the resistor runs 15 % high at ss and
15 % low at ff, vref sits near 0.70 V at ss_cold, so the load bias pair is now low-threshold.

The tail DAC sums on its own node (psum) below an NMOS cascode, so pdac, which follows vdd, no
longer carries the drains of 1,311 units. The cascode gate comes from a 60 um xhigh_po resistor into
a diode. The PMOS mirror from pdac to vtail is 8/1 um (it was 2/0.5 um), so the drain voltage of
the copy moves its current less. iring_pg is a second copy of the tail current beside iring, one
eighth of a stage.

| port | direction | function |
|---|---|---|
| ring8 .. ring0 | in | tail DAC code |
| ibias | in | 10 uA from the bias block |
| iring | out | sinks a stage's tail current / 8 from v2i |
| iring_pg | out | sinks a stage's tail current / 8 from pulse_gen |
| tail2 | inout | stage 2 tail, injection node of v2i |
| ph0p .. ph135n | out | ring phases |

## What the fault was

We reproduced FL-15 on a scratch deck: the ring, bias and v2i, 17 fF on each phase, 5 ps maximum
step, and a 50 mV, 1 ns drop of vdd at 30 ns, measured cycle by cycle up to 90 ns. The old ring
(tt, code 175) ran up to 12.6 % fast and was still 1.9 % slow and drifting at 90 ns. At ss_cold,
code 511, it was 12.1 % fast and 8.7 % slow. Its static sensitivity was -0.31 % per % of vdd
(tt, code 175, runs at vdd +-1 %). Three causes were found in the waveforms and operating points:

- pdac lagged the supply because the DAC drains hold it to ground. The mirror copy lost 33 mV of
  gate drive, vtail fell 10 mV and the tail currents about 3 %. With the load gate held, a smaller
  tail current shrinks the swing (ph0p's low level rose from 1.27 to 1.39 V) and the ring runs fast
  until the load loop catches up.
- vref at 0.42 vdd moved the replica's target by 29 mV against the replica node, which follows vdd
  one to one, and the loop behind its 2 pF pole needed tens of ns to follow.
- In the operating point the stage tail current rose 0.79 % per % of vdd: 0.40 from the DAC units
  (drains on pdac), 0.12 from the PMOS mirror, 0.17 from the stage tails and 0.09 from the bias
  block's output.

## Tries

Every figure below comes from the scratch deck above at the corner and code given. Peak is the
largest cycle frequency above and below the frequency before the step.

| variant | change | corner, code | static (%/%) | peak (%) |
|---|---|---|---|---|
| 0 (old ring) | none | tt, 175 | -0.31 | +12.6 / -1.9 |
| 0 (old ring) | none | ss_cold, 511 | | +12.1 / -8.7 |
| D | resistor reference, DAC cascode with its gate from a copy of pdac, 8/1 mirror | tt, 175 | +0.08 | +18.3 / -14.9 |
| F | D with the cascode gate on a fixed 0.85 V (diagnosis only) | tt, 175 | | +2.8 / -1.4 |
| G | tails 4/1 um in place of 2/0.5 um | tt, 175 | | +2.6 / -1.9 |
| H (landed) | D with the cascode gate from a resistor and a diode | tt, 175 | +0.15 | +3.3 / -1.9 |
| H (landed) | | tt, 0 | | +4.0 / -0.9 |
| H (landed) | | ss_cold, 511 | | +3.6 / -4.3 |
| H (landed) | | ss_cold, 0 | | +4.0 / -2.9 |
| H (landed) | | ff_cold, 100 | | +2.2 / -0.5 |

- In D the step started an oscillation of about 25 ns period that grew to the end of the run.
  pdac set the cascode bias, and the cascode sets pdac's current, which closes a loop. With the
  gate on a fixed voltage (F) the loop was stable, so the landed ring takes its cascode bias from a
  resistor and a diode.
- Longer tails (G) took little off the peak and add capacitance on tail2, where v2i injects, so
  they were not kept.
- A diode stacked on the ibias input as the cascode bias raised the ibias pin to 1.26 V at
  ss_cold, above the bias block's output range, and left the cascode in triode. Not kept.
- With the mirror at 2/0.5 um, pdac sat at 0.38 V at ss_cold, code 511, which leaves no room for
  the cascode. The 8/1 um mirror gives about 0.42 V there.

## What is left

The landed ring cuts the peak about four times but still misses the 0.5 % bound at every corner
tried. The tail current still rises with vdd through the output conductance of the stage tails, the
replica tail and the mirror copy, and all of them see a step at once. The ring first runs fast with
the smaller current, then the replica loop weakens the loads and it settles slow, while the swing
reference relaxes through its resistor and MIM capacitor over several hundred ns. The next fix has
to hold the tail current against the supply where it is made (a cascoded or regulated tail
reference, or a regulated ring supply), since the replica loop cannot follow a 1 ns edge.

## Results

The block testbench (benches/blocks/ring_osc_tb.sp) loads the ring with its real neighbours:
pulse_gen idle on iring_pg, v2i at inj 0, phase_det at pdtrim 8, clk_buf with clk_div behind it,
and 10 fF of routing on each phase. The code search used the same deck with checks = 0 and the
run cut at 42 ns, and the step and static figures come from the full deck (100 ns step run and
two 40 ns static runs) at the code found. All runs are schematic with a 5 ps maximum step.

| corner | code 0 (MHz) | code 511 (MHz) | code for 625 MHz | f there, short run (MHz) | f there, full run (MHz) | power (mW) | iring_pg (uA) |
|---|---|---|---|---|---|---|---|
| tt | 444.1 | 865.4 | 200 | 626.3 | 623.5 | 0.50 | 6.81 |
| ss_hot | 445.5 | 783.7 | 242 | 627.7 | 627.7 | 0.51 | 7.47 |
| ss_cold | 371.8 | 757.4 | 317 | 626.3 | 623.6 | 0.49 | 6.99 |
| ff_cold | 442.2 | 910.3 | 188 | 625.7 | 625.7 | 0.51 | 6.48 |

| corner, code | peak through the step (%) | at the end of the run (%) | static (% per % of vdd) |
|---|---|---|---|
| tt, 200 | 2.92 | -2.22 | +0.21 |
| ss_hot, 242 | 2.71 | -2.41 | +0.32 |
| ss_cold, 317 | 3.75 | -3.43 | +0.35 |
| ff_cold, 188 | 1.97 | -1.68 | +0.15 |

At tt and ss_cold the full run reads about 0.45 % below the short run at the same code, with the
same maximum step, while at ss_hot and ff_cold the two agree; we have not found why. The static
figures for tt and ss_cold come from a rerun of the full deck cut at 41 ns, because the first full
runs lost the period across the reset and stopped before the static runs.

Against the budgets: power, code 0, the 625 MHz codes (188 to 317), the step near 625 MHz (0.11
to 0.15 % a code between the search points) and 910 MHz at ff_cold full code are met. The supply
step is missed at every corner, by four to eight times, and the static sensitivity (0.25 % per %)
is missed at ss_hot and ss_cold.

## The lane with the step

We ran the whole lane at tt with vdd dropping 50 mV in 1 ns at symbol 240, 40 symbols into the
counted window, on the codes that the CI run of commit 4e6f749 found at tt (ring 204, inj 12,
sel 3, fine 1). It counted 38 errors in 160 symbols, and the ring phase spread over the window
(resultant 0.43), so the ring slipped after the step, as it did before this repair (47 errors).
The ring's excursion through the step (2.9% at tt in ring_osc_tb) is still twice the lock range.
Schematic, 752 bits, 1715 CPU s (`build/lead/final_step.py`, the deck of `make lane-step`).

## Second attempt

### What moved the frequency

We first looked inside the landed ring through the step (scratch deck: ring_osc_tb's netlist at
tt, code 200, the step at 30 ns, cycle frequencies and bias nodes averaged over each cycle; 5 ps
maximum step, schematic). Four things moved, in this order of size:

- The output nodes and the tail nodes must fall 50 mV with vdd, and their capacitance to ground
  gives up its charge into the tail current source. The pair current drops for the length of the
  edge and the swing with it (peak differential 0.43 V to 0.39 V for one half cycle), so the cycle
  after the edge ran about 3 % fast. No bias node is involved, and the replica loop is far too slow
  to see it.
- vtail fell 2.6 mV in the first nanosecond and stayed 1.3 mV low. pdac lagged vdd by 5 mV, and
  the DAC units sat at psum = 0.09 V, at the edge of saturation, so the 3 mV that psum moved with
  vcas (fed by a resistor from vdd) changed their current.
- ibias fell 0.45 mV at the edge: the drains of the swing sink (150 units) and of the amplifier
  tail (300 units) follow vdd and kick the shared gate line through their overlap capacitance. In
  weak inversion that is 1.3 % of every current in the block. With both moved off the line
  (variant 1 below) ibias fell 0.2 mV, which is the bias block's own output moving.
- The load bias amplifier sits at an offset that depends on its own tail current, so any change
  of that current moves the swing until the loop, whose gain is low, catches up.

### Design

The delay stages, the DAC and the replica loop keep their structure; what changed holds the
currents where they are made and keeps ground-referenced bias lines away from nodes that follow vdd.

- One cascode gate line (vcas, about 0.96 V from a resistor into a 0.42/4 um diode) serves a
  cascode under every stage tail, the replica tail, iring, iring_pg, the swing sink and the DAC.
  psum and the tail sources now sit at 0.15 to 0.3 V, so the units are saturated and the drains
  that follow vdd no longer touch vtail or ibias. tail2 is still the top of stage 2's tail, where
  v2i injects.
- The PMOS mirror from pdac to vtail is 8/2 um x 8 (was 8/1 x 2), which keeps pdac at 0.45 V at
  ss_cold, code 511, and a 4 x 10/10 um gate capacitor on vtail holds it against the kick of the
  mirror copy.
- The load bias amplifier has a PMOS low-threshold pair with its tail fed from vdd, so its tail
  current does not move with the step, and ampb is mirrored into the load diode.
- Each stage has a 7 x 7 um MIM capacitor (98 fF) from vdd to the source of its tail cascode.
  On a supply edge it draws from vdd the charge that the tail and output nodes give up, so the
  pair current holds through the edge (1.8 x 1.8 um on the replica).
- The swing reference keeps its resistor, but its capacitor to vdd is 8 x 8 um (was 30 x 30) so
  that vref follows a change of ibias in about 20 ns, as the tail currents do: both follow the
  bias block, whose output moved about 0.5 % through the step, and their ratio holds.
- A 190 um xhigh_po resistor from vref to ground (xrtilt) makes the swing grow with vdd by about
  0.25 % per %. With the currents held, the frequency at a fixed swing still rose 0.24 %/% at tt
  and 0.35 %/% at ss_cold (tail copies, load capacitance, the neighbours), and the tilt cancels
  most of it. The sink is 158 units (was 150) so that the swing at 1.8 V stays where it was.

### Tries

Scratch deck as above (step at 30 ns); peak is the largest cycle deviation within 20 ns of the
step and "at 50 ns" the mean of the last three cycles there. Schematic, 5 ps maximum step.

| variant | change | tt: peak + / - (%) | tt: at 50 ns (%) | ss_cold: peak + / - (%) | ss_cold: at 50 ns (%) |
|---|---|---|---|---|---|
| old ring, code 200 | none | +2.79 / -0.63 | -0.29 | | |
| 1 | cascodes, vcas at 0.96 V, 8/2 mirror, amplifier tail on its own filtered line | +2.42 / -0.45 | -0.40 | +2.74 / -1.33 | -1.25 |
| 2 | 1 with the DAC gate line behind 29 kohm | +3.07 / -0.42 | -0.37 | +3.59 / -1.33 | -1.26 |
| 4a | 2 with 50 fF from vdd to each tail cascode source (a quarter of it on the replica) | +1.73 / -0.39 | -0.33 | | |
| 4b | 2 with 98 fF | +0.90 / -0.23 | -0.16 | | |
| 5 | 162 fF, DAC line behind 143 kohm | +1.89 / -1.99 | -0.01 | +1.66 / -2.27 | -0.61 |
| 6 | PMOS amplifier, 128 fF | +1.78 / -1.28 | -0.04 | +1.36 / -1.02 | -0.43 |
| 8 | 6 with vcas from a PMOS copy, 98 fF | +1.60 / -0.34 | -0.27 | +1.25 / -0.85 | -0.73 |
| 10 | 6 without the DAC line resistor, 8 x 8 um on vref | +1.14 / -0.79 | +0.02 | +1.78 / -1.52 | -0.33 |
| 11 | 10 with 8 kohm, or 16 kohm, in series with the 128 fF | | | +3.22 / -0.80, +3.34 / -0.53 | -0.36, -0.39 |
| 12 | 10 with 98 fF, 195-unit sink | +1.37 / -0.10 | +0.05 | +0.71 / -0.35 | -0.24 |

f0 moved with each change, and with it the point of the cycle where the edge falls, so one row
against another is a rough guide only.

- A filtered gate line for the DAC (variants 2 and 5) made things worse: behind a resistor the
  line integrated the kick of psum through the units' overlap capacitance.
- With the old NMOS amplifier on a separate gate line (variants 1 to 5), its tail took the kick of
  its own drain, and the loop settled 0.5 to 0.7 % slow over 30 ns.
- A resistor in series with the compensation capacitor (variant 11), meant to spread its current
  over the time the outputs take to follow, doubled the peak.
- vcas from a PMOS copy of ibias (variant 8) lagged the edge through the copy's drain capacitance
  and moved vcas more than the resistor does. A low-threshold cascode on that copy, gated from
  ibias, left it 30 mV of drain voltage. Not kept.
- Sizing the load diode to balance the PMOS pair does not work: between 0.42/0.15 and 0.42/0.3 um
  the offset goes from -0.17 to +0.21 V, because the pair runs out of range on either side.

### Results

Block testbench (benches/blocks/ring_osc_tb.sp, unchanged), schematic, 5 ps maximum step. Each
corner's full deck ran at a code near 625 MHz (two codes at ff_cold); the code for 625 MHz is
interpolated between that run and a second code (short runs of the same deck, checks = 0, cut at 42 ns, except at
ss_cold, where the second point is the start-up run below).

| corner | code for 625 MHz | code run | f0 (MHz) | static (%/%) | step peak (%) | end (%) | power (mW) | iring_pg (uA) | swing (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 178 | 174 | 621.4 | +0.07 | 1.17 | -0.27 | 0.49 | 6.55 | 0.40 |
| ss_hot | 228 | 226 | 623.9 | +0.11 | 1.29 | -0.22 | 0.52 | 7.42 | 0.41 |
| ss_cold | 297 | 314 | 637.1 | +0.21 | 1.32 | -0.63 | 0.51 | 7.20 | 0.46 |
| ff_cold | 138 | 138 | 624.9 | -0.00 | 1.44 | -0.12 | 0.46 | 5.88 | 0.38 |

The second points are tt 634.7 MHz at code 190, ss_hot 633.4 MHz at code 240, ss_cold 627.1 MHz
at code 300 and ff_cold 631.4 MHz at code 145 (full deck), which gives 0.13, 0.11, 0.11 and 0.15 %
a code near 625 MHz. Code 511 at ff_cold runs at 944.4 MHz (short run). The full deck at ff_cold,
code 145, gave a step peak of 1.88 %, -0.12 % at the end and +0.00 %/%, so the peak moves by about
0.4 % with the point of the cycle where the edge falls.

Against the first attempt (its table above, at codes 200, 242, 317 and 188): the peak through the
step is 2.5, 2.1, 2.8 and 1.4 times smaller (1.05 at ff_cold, code 145), the end of the run is within 0.63 % where it was
1.7 to 3.4 %, and the static sensitivity now meets 0.25 %/% at every corner (it was 0.32 and 0.35
at ss_hot and ss_cold). A rerun of the first attempt's ring at tt, code 200, in the same
testbench today gave 623.4 MHz, a peak of 3.18 %, -2.22 % at the end and +0.21 %/%, so its
figures still stand. Power, iring_pg (within 9 % of the first attempt's at each corner), the
swing and the code ranges hold. The phases keep their levels: at tt ph0p swings 1.38 to 1.78 V
at code 174, where the old ring swung 1.38 to 1.78 V at code 200 (scratch runs), and at ss_cold
1.24 to 1.70 V at code 300.

The step target (0.5 %) is missed at every corner, by 2.3 to 2.9 times. What is left is the
first cycle or two after the edge: the compensation capacitor puts its charge into whichever side
of the pair is conducting, while the outputs give up theirs over the next 1 to 2 ns, so one cycle
runs fast and the next slow (scratch variants 4 to 12). The slow part, which the first attempt
left at 1.7 to 3.4 %, is now 0.1 to 0.6 %, most of it the static sensitivity.

### Start-up

From the operating point with `.option reltol=1e-3` and the sparse solver (the tb's netlist, no
step, 45 ns, 5 ps maximum step), every phase sat at one voltage (1.642 V at tt, code 174; 1.553 V
at ss_cold, code 300) and the ring oscillated from it, at 621.6 and 627.1 MHz. ss_hot and
ff_cold were not run this way; their full decks above started from the operating point with the
default options.

For power-up we ramped both supplies from 0 V to 1.71 V in 10 ns at ss_cold, code 300 (same
options, 20 ps maximum step, 1 us). The ring does start by itself, but late: vcas charges its
gate capacitor through the 60 um resistor and reaches 0.9 V only after about 500 ns, until then
the amplifier holds the load gate at vdd and the outputs sit near 0.1 to 0.55 V, and the loop then
brings the load gate down over another 400 ns. The first cycles came at about 950 ns, and the
last 20 ns ran at 631.8 MHz. A smaller capacitor on vcas would shorten this.

### What to try next

- Put the edge compensation on the outputs, where the charge comes from, not on the tail: a
  capacitor from vdd to a common-mode node of each stage, or loads with a lower common-mode
  impedance (a diode-connected device beside each load), so that the outputs follow vdd within
  the edge. Either changes the swing and needs the swing reference redone.
- Raise the gain of the load bias loop (its amplifier has a diode load and a gain near one), so
  that the swing no longer depends on the amplifier's tail current.
- Make vcas independent of vdd without the lag of a PMOS copy; with the tilt resistor in place
  the static figures already meet the limit, so this matters for the end of the step run only.

We committed the block because it meets the static limit at every corner, brings the end of the
step run within 0.63 % and cuts the step peak 1.4 to 2.8 times at the 625 MHz codes, with the
port list, the tail copies, the code range, the code step, the full-code frequency, power, swing
and common mode held. It should be merged, with two points for the lead: at ff_cold the peak gain
is small (1.44 % at code 138, 1.88 % at code 145, against 1.97 %), and after power-up the ring
takes about 1 us to start. The step limit of FL-15 is still missed, so the row stays open.

### The second ring in the lane and the lock bench at tt

Before landing, the lane and the lock bench ran at tt on the second ring (`python3 benches/lane.py
--corner tt` and `python3 benches/lock.py --corner tt`, schematic, inj 12, with the phase_det of its
second attempt already in), against the same benches on the first ring the same afternoon:

| figure at tt | first ring | second ring |
|---|---|---|
| ring code, free running | 204, 625.665 MHz | 181, 624.760 MHz |
| lock range above / below | 1.079 / 2.270% (CI run of 4e6f749) | 1.347 / 1.296% |
| errors in 160 counted symbols (752 bits) | 0 | 0 |
| clock DDJ on clk_e and clk_o | 0.0590 UI | 0.0491 UI |
| energy | 2.784 pJ/bit | 2.746 pJ/bit |
| lane CPU | 56.0 min | 54.1 min |

The lock window is now nearly centred on the free-running frequency. With the first ring an injected
pulse also pulled the ring's bias, which moved the window 0.6% below f0 and made the smaller side
the short one; the cascoded tails take that away, so the same inj gives a narrower window from edge
to edge (2.64 against 3.35%) with a larger smaller side, and less DDJ. The lane with the supply step
has not been run on this ring.

## Third attempt

### Design

The delay stages, the DAC, the swing replica and the load bias loop keep their structure. Three
things changed.

- Output edge compensation. The second attempt's 98 fF from vdd to each tail cascode source
  compensated the charge of the tail node and of both outputs, but all of it went into the side
  of the pair that was conducting, so one cycle ran fast and the next slow. The capacitor to the
  cascode source is now 4 x 4 um (32 fF), our estimate of the tail node's own ground capacitance.
  The outputs' share goes through a pair of small cascodes (xca, xcb, gates on vcas) from outp and
  outn to a common node cms, which a 7 x 7 um MIM capacitor couples to vdd. On a falling edge cms
  drops and both outputs get the same extra sink current, whichever side conducts. A bleed of
  three tail units (xcs, 3/16 of the stage tail current) keeps cms fast enough to follow a 1 ns
  edge.
- The bleed adds a little current to both sides of every stage, which raised the swing, so the
  swing reference was resized: the sink is 112 units (was 158) and xrtilt 112 um (was 190). vdd -
  vref now moves about 0.2 V per V of vdd (10 mV through the step at tt, scratch run E below),
  against 0.13 V/V computed for the second ring.
- vcas takes most of its diode current from a PMOS copy of apd (xvc, 4/2 um) and the rest from a
  240 um resistor (was 60 um), which also starts the block, since apd carries no current until vcas
  is up. A 10 x 10 um MIM capacitor from vdd to apd carries apd with a supply step, for xvc and the
  amplifier tail. At ss_cold vcas now drops 1.7 mV at the edge and 0.3 mV after it (scratch run F
  below), where it fell 2.9 mV over 30 ns with the resistor alone (run E).

The port list, the tail copies and their cascodes are unchanged.

We also looked at a local supply for the stages. A native NMOS follower (nfet_03v3_nvt, 32 x
10/0.9 um, gate at vdd, 280 uA) drops 0.28 V at tt, 0.34 V at ss_cold and 0.31 V at ff_cold
(DC operating point, schematic), because its body sits at vss and its source near 1.5 V. The
phases would lose that much common mode, and a PMOS pass device in saturation would still take
about 0.1 V, so no regulator was tried in the ring.

### Tries

The scratch deck is ring_osc_tb's netlist with the step at 36 ns, the run cut at 66 ns and no
static runs (`build/scratch/ring_step_tb.sp`), schematic, 5 ps maximum step. Peak + and - are
the largest cycle deviations after the step, end is the last cycle (28 ns after the step).

| variant | change | corner, code | f0 (MHz) | swing (V) | peak + / - (%) | end (%) |
|---|---|---|---|---|---|---|
| second ring | none | tt, 174 | 621.4 | 0.396 | +1.79 / -0.47 | -0.07 |
| A | xcc 4 x 4 um, output compensation 6 x 6 um, bleed 1 unit | tt, 174 | 583.2 | 0.419 | +0.68 / -0.05 | -0.05 |
| B | A with 8 x 8 um, sink 160, xrtilt 317 um | tt, 174 | 603.4 | 0.397 | +0.71 / -0.78 | -0.09 |
| C | 7 x 7 um, bleed 3 units, sink 144, xrtilt 317 um | tt, 174 | 596.5 | 0.405 | +0.29 / -0.14 | -0.04 |
| C | | ss_cold, 330 | 600.4 | 0.491 | +0.31 / -0.69 | -0.69 |
| E | C with sink 112, xrtilt 112 um | tt, 174 | 600.7 | 0.401 | +0.36 / -0.28 | +0.02 |
| E | | ss_cold, 360 | 634.9 | 0.476 | +0.29 / -0.68 | -0.68 |
| F (kept) | E with vcas from the apd copy | ss_cold, 360 | 607.3 | 0.480 | +0.35 / -0.67 | -0.67 |

- With one bleed unit (A, B) cms recovered over 1 to 2 ns, so a larger capacitor moved the fast
  cycle into a slow one after the edge (B). Three units made the recovery fast enough (C).
- From C on, the first cycles after the edge stay within 0.2 to 0.35 % at tt and ss_cold. What is
  left is slow: at tt the frequency rises about 0.3 % over 10 ns and returns, and at ss_cold it
  falls steadily for 30 ns to -0.7 %, still falling at the end of the scratch run.
- Neither the stronger tilt (E against C) nor a vcas that no longer follows vdd (F against E)
  changed the ss_cold drift. Over the scratch run (F) vdd - vref fell 8.6 mV (1 %), vtail 0.5 mV
  and vdd - vload 1.4 mV, and ibias moved 0.15 mV at the edge only. We have not found the node
  behind the 20 to 30 ns drift; the load bias loop, whose gain is near one, is the next suspect.

### Results

Block testbench (benches/blocks/ring_osc_tb.sp, unchanged, only its code parameter set per run),
schematic, 5 ps maximum step, variant F. The code for 625 MHz is interpolated between the two
full runs at tt and ff_cold, at ss_cold between the full run and scratch run F (code 360, 607.3
MHz), and at ss_hot from its one run with 0.1 % a code.

| corner | code run | f0 (MHz) | step peak (%) | end (%) | static (%/%) | power (mW) | swing (V) | iring_pg (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 206 | 601.2 | 0.31 | -0.03 | -0.07 | 0.56 | 0.405 | 6.53 |
| tt | 237 | 622.6 | 0.30 | -0.04 | -0.06 | 0.59 | 0.410 | 6.84 |
| ss_hot | 298 | 631.3 | 0.25 | -0.20 | +0.01 | 0.65 | 0.443 | 8.06 |
| ss_cold | 387 | 622.9 | 0.74 | -0.59 | +0.18 | 0.61 | 0.484 | 7.47 |
| ff_cold | 190 | 606.5 | 0.29 | +0.07 | -0.12 | 0.54 | 0.387 | 5.87 |
| ff_cold | 210 | 621.3 | 0.18 | +0.05 | -0.11 | 0.55 | 0.390 | 6.05 |

| corner | code for 625 MHz | second ring: code, step peak, static |
|---|---|---|
| tt | 240 | 178, 1.17 %, +0.07 %/% |
| ss_hot | 288 | 228, 1.29 %, +0.11 %/% |
| ss_cold | 391 | 297, 1.32 %, +0.21 %/% |
| ff_cold | 215 | 138, 1.44 %, -0.00 %/% |

Short runs of the same deck (checks = 0, cut at 42 ns) at the ends of the code range: ss_cold
oscillates at 367.5 MHz at code 0 and 690.5 MHz at code 511, and ff_cold runs at 820.2 MHz at
code 511 (0.80 mW).

The step target (0.5 %) is met at tt, ss_hot and ff_cold and missed at ss_cold (0.74 %), where
the frequency drifts slow for tens of ns after the edge and the run ends at -0.59 %, near the
static figure times the 2.8 % step. The fast part of the step, which the second ring left at 1.2
to 1.4 %, is now within about 0.35 % at every corner. The static limit (0.25 %/%) is met at every
corner. Against the second ring, power rises by 0.09 to 0.13 mW (bleed and the higher codes), the
swing rises 3 to 8 % (most at ss_hot), iring_pg follows the higher codes, and the codes for 625 MHz
move up by 60 to 94 but stay inside 32 to 479, with 0.12 % a code near 625 MHz at tt and ff_cold.

Not run on this ring: the start-up runs (operating point with reltol 1e-3, and the supply ramp),
code 0 at tt, ss_hot and ff_cold, code 511 at tt and ss_hot, the crossed corners, the lock bench
and the lane. vcas sits about 50 mV lower than before at ss_cold (0.91 V), which takes that much
headroom from the tail sources and psum.

Its step figure is better than the second ring's at every corner (4 to 8 times smaller where it
meets, 1.8 times at ss_cold), and the static figures, power, code range and tail copies hold. It was
not landed: its 625 MHz codes lie above the search's first bracket at ss_cold, its start-up has not
been run, and the larger swing at ss_hot and ss_cold can move the lock window, so the lane and the
lock bench must run at every corner before it replaces the second ring. FL-15 stays open, with the
second ring in the product.

### The third ring in the lane and the lock bench

After the note above, the third ring ran in the benches of main at 1a90596 with only
blocks/ring_osc.sp replaced (schematic, inj 12, `python3 benches/lane.py --corner C` and
`python3 benches/lock.py --corner C --workers 2`, outside CI on a machine running the four at once):

| figure | tt | ss_hot | ss_cold |
|---|---|---|---|
| ring code found (MHz) | 243 (625.046) | 291 (625.546) | 391 (625.541) |
| lane: errors / symbols, DDJ (UI) | 0 / 144, 0.0463 | | 0 / 144, 0.0542 |
| lane: pJ/bit, settling (UI), CPU min | 2.790, 0.0085, 43.6 | | 2.477, 0.0070, 44.9 |
| lock: smaller side (above / below, %) | | 1.236 (1.236 / 1.452) | 1.066 (1.066 / 1.736) |
| lock: CPU min | | 35.4 | 38.1 |

The search reached the ss_cold code by widening its bracket to 511. At ss_hot the ring's frequency
is not monotonic near the code found (288 read 626.328 MHz and 291 625.546 MHz). Its window sits
centred at ss_hot, where the second ring reads 1.064%, and off centre at ss_cold, where it reads
1.066% against 1.300% for the second ring in the CI run of b3f6cb6. Its start-up, ff_cold and the
lane with the step have not been run.

## The lane with the step on the second ring

`python3 benches/lane.py --corner tt --supply-step` (schematic, inj 12, codes searched by the bench:
ring 180, sel 2, fine 5, thresholds +-49), with vdd dropping 50 mV in 1 ns 40 symbols after lock at
symbol 128, counted 0 errors in 160 symbols (608 bits simulated), where the first ring counted 38.
The step moved the locked phase: the mean of the last 16 ring crossings sits 0.063 UI away from the
16 after lock, so the run failed its settling check, and DDJ over the counted window, step included,
read 0.0887 UI (0.0520 UI in the same run without the step). 47.9 CPU minutes.
