# Lane at ss_cold: data without errors, DDJ over its limit

With the clock-path decks on the sparse solver (notes/clock-ring-latch-ss-cold.md) the lane runs at
ss_cold for the first time in this round. One run, `python3 benches/lane.py --corner ss_cold`
(schematic, the blocks of commit ed1a95f, inj 12, pw 3, pdtrim 8), beside other simulations:

| figure | ss_cold |
|---|---|
| ring code, free running | 316, 624.476 MHz (seven search runs) |
| eye at the CTLE output, phase run | 151.6 mV worst, 0.82 UI wide at half height |
| threshold transfer | 2.500 mV a code, 0.1 mV at code 0 |
| codes | sel 0, fine 4, edge_e 0, edge_o 1, thresholds 66 / 0 / -67 |
| errors in counted symbols | 0 in 160 (752 bits simulated) |
| settling | +0.0119 UI over the 16 crossings after symbol 200 |
| clock DDJ on clk_e and clk_o | 0.0936 UI (limit 0.08) |
| energy | 2.444 pJ/bit |
| CPU | 57.2 minutes, 2.64 CPU s a bit in the final deck |

The data are right, but the clock's data-dependent jitter is 17% over the limit, where tt measured
0.059 UI and ss_hot 0.0785 UI at the same inj. Every middle crossing injects, so anything that makes
the pulse's time depend on the transition moves the clock. Two causes stand out at ss_cold:

- The injection is strongest here. The lock bench at ss_cold gives 1.186% above and 2.565% below
  (3.75% from edge to edge, against 3.35% at tt), because the pulse is 400 ps wide at ss_cold
  against 316 ps at tt and 289 ps at ff_cold (pulse_gen does not follow the ring period,
  notes/edge-pulse-gen-tracking.md).
- ct_comp's delay depends on the transition. Its testbench measures 68 to 98 ps between small-
  and large-overdrive crossings at the crossed corners, 0.09 to 0.12 UI, and its delay (243 to
  319 ps) is twice its plan at the slow corners.

This run is the first attempt at clock_ddj at ss_cold. The second, a faster ct_comp, is in
notes/lane-ddj-ss-cold.md: on the clock-path deck the CTLE output's own zero crossings spread 82 ps
over the transition types, ct_comp adds only 15 ps, and even an ideal comparator leaves 0.084 UI.
The variant tried there (a cascoded input pair) read 0.0899 UI and was not landed. What is left is
the injection strength at ss_cold, which the second ring (notes/clock-ring-supply.md) lowers and
centres, and the plan's fallback of injecting only on symmetric transitions.

With the second ring landed, the CI run of 2ad56db measured at ss_cold 0 errors in 160 symbols and
0.0709 UI of DDJ (ring code 296, lock range 1.095% above and 1.746% below), so the row is met at
that ring code on this run; the README, below its results table, says how DDJ moves with the code.
The lock window is narrower and nearly centred, as at tt.
