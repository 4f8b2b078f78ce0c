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
