# Lock bench: CPU over the 15-minute budget

With the front end, clk_buf and clk_div in the deck, the lock bench does not fit in 15 CPU minutes a
corner. The first full run at tt (inj 15, schematic of 10:55 with an interim pulse_gen and the
earlier phase_det, `benches/lock.py --corner tt`, build/h_lock/dev/tt_inj15) spent:

| runs | simulated | ngspice CPU (s) |
|---|---|---|
| five free-running runs of the search | 35 ns each | 52 to 58 each, 277 in all |
| zero-offset trial | 281 UI | 309 |
| +1.05 % trial | 535 UI | 557 |
| -1.05 % trial | 535 UI | 572 |

That is 1,715 s (29 min) before the fallback trials. The run of lock_range.md (tt, schematic of 11:19,
both sides held) took 342 s for its search, 340 s for the zero-offset trial and 629 and 658 s for the
offset trials, 1,969 s (32.8 min) in all. A lost side adds fallback trials of 300 to 600 s each.
These runs shared the machine with eight other workers, so a quiet machine will read somewhat lower.
The transient costs about 1.3 CPU s a nanosecond, and each run spends about 15 s on parsing,
subcircuit expansion and the operating point.

## Where it goes

On 20 ns pieces of the free-running deck at tt (scratch decks in build/h_lock/try_tt_175, run three
at a time), clk_buf and clk_div doubled the transient time of the deck without them (46 s against
20 s), and the front end (channel, rx_term and CTLE) added about 40 % to the edge path and ring fed
by an ideal source (20 s against 14 s). The slicers and th_dacs, which added another 20 s of transient
and raised the subcircuit expansion from 22 to 72 s a run, are replaced by their measured input
capacitance (clock-lock-bench-slicer-load.md).

## What would bring it within budget

The ±1.05 % trials are two thirds of the cost, and their length (150 UI plus three PRBS7 periods) is
what DR-8 asks for. The remaining choices are for the lead:

- take clk_buf and clk_div out of the lock trials and load the ring with clk_buf's measured input
  instead, keeping the real blocks in the ring search only, so that the search still matches the
  lane's (about 40 % of the trials' cost)
- replay the CTLE output of one front-end run through the CTLE's output impedance in the trials, as
  the architecture allows (about 25 %)
- raise the lock bench's own budget to about 30 CPU minutes, and its signoff `minutes` with it

The lock bench's signoff entry has `minutes = 20`. From the CPU figures above, three runs at a time
would take about 14 minutes of wall time on an idle machine (four search steps in a row, then the
three trials side by side). The run above had reached its fallback trials after 33 minutes, so the
entry times out on a loaded machine.

## clk_buf and clk_div replaced by their measured input load

The lock deck now carries neither clk_buf nor clk_div, which no lock row judges. Each ring phase
carries clk_buf's input instead, measured at the start of every run at its corner. The measurement
run is the lane's free-running deck with clk_buf and clk_div on the phases (31 ns, injection off,
data 3% slow) at the corner's centre code. The only element of clk_buf on a phase is its coupling
MIM capacitor, so the current of that capacitor is the phase's current into clk_buf. Its fundamental
at the ring frequency, read against the voltage across the capacitor and against its inner node
(measure/load.py), gives the coupling capacitance and the shunt that clk_buf puts behind it (the
bias resistor and the converters' gates). The lock deck rebuilds that network on each phase, so the
load draws no DC current, as clk_buf's AC-coupled input draws none.

Two simpler loads were tried first at tt (schematic, `signoff sim signoff/crux_ring.toml lock --corner
tt`, code 179 unless stated):

| load on each phase | ring at code 179 (MHz) | what went wrong |
|---|---|---|
| clk_buf and clk_div (the lane's deck) | 626.54 | |
| charge against the swing, 6.2 to 6.7 fF to ground | 574.26 | swing 0.445 V against 0.403 V; clk_buf's conductance was missing |
| series RC with the fundamental admittance, 14.5 to 18.6 kohm and 7.1 to 7.6 fF | 628.49 | lock range 1.604% above and 1.466% below at code 177 |
| coupling capacitor onto a shunt R and C (landed) | 625.02 | |

Seen from the phase, clk_buf's input is 10.6 to 11.6 uS and 5.6 to 6.4 fF at tt. The conductance
damps the ring as much as the capacitance loads it, so a capacitor alone left the ring 8% slow. The
series RC matched the fundamental but not the edges, where it turns resistive while clk_buf stays
capacitive: under the same pulse trains (benches/injection.py, code 177) it gave an injection
strength of 0.0312 UI a pulse against 0.0288 UI with clk_buf in the deck, and its lock range's
smaller side read 1.466% where the CI runs with clk_buf read 1.24%. The landed network keeps the
coupling capacitor (34.3 to 34.7 fF at tt) in front of 59.7 to 64.9 kohm and 6.3 to 7.4 fF.

## Ring code

The ring code is found in one round: as many free-running runs as the bench has workers (three),
30 codes apart about the corner's centre code (179, 229, 302 and 138 at tt, ss_hot, ss_cold and
ff_cold), each 31 ns long and read from 22 ns as the measurement run is. A parabola through the three
gives the code. The measurement run has already read the lane's deck at the centre code, so the
loaded deck's parabola is scaled by the ratio of the two decks there and stands for the lane's. The
code is where the scaled parabola meets 625 MHz, and f0 is the loaded deck's own frequency at that
code. A target outside the round would cost a second round, which the log reports.

At tt the lane's deck ran 0.244% faster than the loaded deck at code 179 (626.54 against 625.02 MHz,
2 codes at 0.13% a code), so the bench took code 177, where the loaded deck alone would take 179.
The lane's search found 179 at tt in the CI runs of b3f6cb6 and 86e8291. The lock deck's code is
therefore 2 codes from the lane's, and the loaded deck alone would have landed on it. Both readings
rest on 9 ns windows, and the data edges move such a reading by up to 0.2% (model-bench.md), so the
2 codes are within the reading's noise. f0 carries the same noise, and each side of the range moves
with it one for one.

## Trial length

The offset trials now hold for two pattern periods after the 150 UI of settling instead of three.
On the tt run with the series-RC load, whose three-period waves were kept, the phases over the
first two periods against all three gave 1.465% against 1.466% for the smaller side and 1.608%
against 1.604% for the larger, with the mean phases of the periods within 0.0012 to 0.0020 UI of
each other and no slip. Settling for 125 or 100 UI instead moved the smaller side by 0.011 and
0.025%, so the settling stays at 150 UI. The zero-offset trial keeps one period.

## Run at tt

`signoff sim signoff/crux_ring.toml lock --corner tt`, schematic, on a machine shared with other
benches (load average 12 to 15 on 8 cores, so each ngspice run got about half a core):

| figure | value |
|---|---|
| ring code | 177 (the loaded deck alone: 179; the lane in CI: 179) |
| f0 | 623.42 MHz |
| held | 1 |
| range above / below f0 | 1.403% / 1.197% |
| range_pct (smaller side) | 1.197% |
| pd_balance | 0.175 |
| cpu_min | 16.3 |

| run | simulated | ngspice CPU (s) |
|---|---|---|
| clk_buf input load (lane's deck at code 179) | 31 ns | 98 |
| three free-running runs of the round | 31 ns each | 30 to 34, 98 in all |
| zero-offset trial | 281 UI | 218 |
| +1.05% and -1.05% trials | 408 UI each | 282 and 283 |

The bench took 979 CPU s (16.3 minutes) and 11.6 minutes of wall time, against 55 to 58 CPU minutes
a corner in CI before. The CI runs with clk_buf in the deck read 1.244% above and 1.383% below at
tt (b3f6cb6). The whole window (2.60% here, 2.63% there) agrees within 1%, while its centre against
f0 moved by 0.17%, which is within the f0 reading's noise above. The 15-minute plan is missed by
1.3 CPU minutes on this loaded machine. The other corners have not been run with the new deck.

The same bench with the pulse-train calibration queued behind the trials (commit d851c9e,
model-injection-trains.md) gave the same code, f0 and range at tt and took 20.7 CPU minutes: 72 s for
the load, 65 s for the round, 256, 357 and 364 s for the three trials and 125 s for the calibration.
The same trial decks took 218, 282 and 283 s in the run before, so the machine's load moves a run's
CPU by up to 30%, and the 15-minute plan can only be judged in CI.

## Run at ss_hot

`signoff sim signoff/crux_ring.toml lock --corner ss_hot` at commit d851c9e, on the same loaded
machine:

| figure | value |
|---|---|
| ring code | 224 (the loaded deck alone: 221) |
| lane's deck against the loaded deck at code 229 | 628.12 against 630.44 MHz (-0.368%, about 3.5 codes) |
| f0 | 627.13 MHz |
| held | 1 |
| range above / below f0 | 1.052% / 1.552% |
| range_pct (smaller side) | 1.052% |
| pd_balance | 0.302 |
| cpu_min | 19.2 (load 61 s, round 94 s, trials 245, 317 and 330 s, calibration 105 s) |

The CI run of b3f6cb6, with clk_buf in the deck, read 1.064% above and 1.577% below at ss_hot, so
both sides agree within 2%. We have no CI log of the lane's own code at ss_hot at hand, so the lane's
code there rests on the bench's own reading of the lane's deck (224), 3 codes from the loaded deck's.
The +1.05% trial still drifted by 0.012 UI between its two periods (the window's edge is 0.002% away),
within the 0.03 UI that the held decision allows.

## Run at ss_cold

`signoff sim signoff/crux_ring.toml lock --corner ss_cold` at commit acb7ef2 (the lock bench as at
d851c9e), load average 3 to 12:

| figure | value |
|---|---|
| ring code | 299 (the loaded deck alone: 293) |
| lane's deck against the loaded deck at code 302 | -0.729%, about 6 codes |
| f0 | 629.63 MHz |
| held | 1 |
| range above / below f0 | 1.237% / 1.600% |
| range_pct (smaller side) | 1.237% |
| pd_balance | 0.190 |
| cpu_min | 19.6 (load 74 s, round 94 s, trials 238, 319 and 328 s, calibration 125 s) |

The CI run of b3f6cb6 read 1.300% above and 1.550% below at ss_cold with clk_buf in the deck, so the
sides agree within 5%. Here the loaded deck alone would sit 6 codes from the lane's deck, and the
scaling by the measured ratio is what keeps the code at the lane's.

## Run at ff_cold

`signoff sim signoff/crux_ring.toml lock --corner ff_cold` at commit 62d9c71, load average about 6:

| figure | value |
|---|---|
| ring code | 142 (the loaded deck alone: 139) |
| lane's deck against the loaded deck at code 138 | -0.418%, about 3 codes |
| f0 | 627.78 MHz |
| held | 1 |
| range above / below f0 | 1.325% / 1.187% |
| range_pct (smaller side) | 1.187% |
| pd_balance | 0.190 |
| cpu_min | 23.2 (load 68 s, round 82 s, trials 287, 403 and 410 s, calibration 143 s) |

The CI run of b3f6cb6 read 1.232% above and 1.315% below at ff_cold with clk_buf in the deck. The
whole window agrees within 2% (2.51 against 2.55%), and its centre moved by 0.11% against f0.

## Summary over the corners

| corner | code (loaded alone) | smaller side (%) | CI with clk_buf (%) | cpu_min without / with the calibration |
|---|---|---|---|---|
| tt | 177 (179) | 1.197 | 1.244 | 16.3 / 20.7 |
| ss_hot | 224 (221) | 1.052 | 1.064 | - / 19.2 |
| ss_cold | 299 (293) | 1.237 | 1.300 | - / 19.6 |
| ff_cold | 142 (139) | 1.187 | 1.232 | - / 23.2 |

Every run shared the machine with other benches, so the CPU reads high against CI's one bench a
core, but none shows the 15 minutes of the plan. Without the calibration (about 2 CPU minutes) the
benches would take about 17 to 21 minutes. What remains is the trials themselves (zero-offset
trial 218 to 287 s, offset trials 282 to 410 s each). Shorter settling moved the smaller side by
0.011% or more at tt, and the front end in the trial deck (channel, rx_term and CTLE) is the next
candidate, replaced by a replay of its output as FL-2 allows.
