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
