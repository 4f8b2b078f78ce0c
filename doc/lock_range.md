# Lock range of the injection-locked ring

The ring is locked by v2i, which turns every pulse of pulse_gen into a current pulse on two stage
tails: during a pulse it takes I_inj through a small copy of stage 0's pair (the pair's tail
injection) and takes the same current out of stage 2's tail. Both act on the stages' common mode,
which the ring sees at twice its frequency, so rising and falling data edges pull the same way.
Stage 2 is half an injection period from stage 0, so the two pulls add while their mean currents
cancel, and the free-running frequency does not move when injection is switched on.

I_inj is inj/16 of the iring current, and iring is one eighth of a stage's tail current, so
I_inj = inj/128 of the tail current. pulse_gen starves on iring_pg, a second copy of the same current,
so the pulse width follows the ring period as well. The default is inj = 12 (benches/defaults.py, notes/clock-injection-code.md).

## How the lock bench measures it

`benches/lock.py` builds every run from `benches/clock_path.py`, the deck that the lane's ring search
shares:

- the bench PAM4 driver (PRBS7, seed 0x7F) through the package channel, rx_term and the CTLE, with
  30 fF of wire and the measured input capacitance of six clocked slicers on each CTLE output
  (notes/clock-lock-bench-slicer-load.md)
- ct_comp, pulse_gen, v2i, ring_osc and phase_det, with 10 fF of routing on every ring phase
- clk_buf at sel 0, fine 0 and clk_div behind clk_fix, with 20 fF on clk_e and clk_o
- the bias block fed 50 uA into iref, every code tied to vdd or ground, and no source on any ring
  node: the ring starts from its operating point by itself

Every run uses KLU, reltol 1e-3 and a 20 ps maximum step (SOLVER in clock_path.py).

The bench first searches the ring code nearest 625 MHz by secant steps from codes 0 and 511, each run
with inj = 0 and the PRBS edges running 3 % below the baud (notes/clock-lock-bench-f0.md); f0 is the
reading of the chosen code. It then runs three trials at inj: the data rate at 2 f0, at
2 f0 (1 + 1.05 %) and at 2 f0 (1 - 1.05 %).

| trial | settle (UI) | window | purpose |
|---|---|---|---|
| 0 % | 150 | one PRBS7 period | reference phase, pd_balance |
| +1.05 % | 150 | three PRBS7 periods | hold, phase above f0 |
| -1.05 % | 150 | three PRBS7 periods | hold, phase below f0 |

A trial holds when the ring's ph0 crossings show no slip, a peak-to-peak phase below 0.3 UI over the
window and mean phases of the pattern periods within 0.03 UI of each other. The ring phase is taken
against pulse_p's rising edges, so the data-to-pulse delay drops out. The three phases fix the half
width and the centre of the lock window by Adler's relation, and each side is read from them
(notes/clock-lock-bench-range.md). pd_balance is the fraction of pulses after which phase_det reads
early in the zero-offset trial, read at the start of the next pulse.

| figure | meaning |
|---|---|
| ring_code, f0_mhz | code of the search and its free-running frequency |
| held | 1 when all three trials held |
| range_above_pct, range_below_pct | lock range on each side of f0 |
| range_pct | the smaller side |
| pd_balance | early fraction at zero offset (0.5 is balanced) |
| cpu_min | ngspice CPU of the whole bench |

When a side is lost, held is 0, that side prints the larger of 1.05 and 0.5 % at which it held (0 if
neither did), and a side that held prints 1.05. Both are measured bounds, not fits.

## Results at the default code

Schematic as it stood at 11:19 (the new ring_osc and pulse_gen ports, the phase_det of that time),
`benches/lock.py --corner tt --workers 1` in build/h_lock/final/tt_inj15, inj 15, pw 3, pdtrim 8. The
-1.05 % trial was run by the same lock_trial in a second process (build/h_lock/final/tt_inj15_minus)
so that the two sides ran side by side, and the figures were read from the three waves by
trial_result and side_ranges_pct.

| corner | ring code | f0 (MHz) | held | range above / below (%) | range_pct | pd_balance | pulse_p width (ps) | CPU (min) |
|---|---|---|---|---|---|---|---|---|
| tt | 200 | 624.73 | 1 | 1.536 / 2.111 | 1.536 | 0.000 | 306 | 32.8 |

The fit puts the half width at 1.82 % and the window's centre 0.29 % below the measured f0, which is
about the scatter of the free-running reading (notes/clock-lock-bench-f0.md). The symmetric formula
of the earlier bench would have printed 1.78 % for the same phases. The phase spread over the
window was 0.117 UI above and 0.129 UI below, and the period means moved by 0.0012 UI.

phase_det read late after every pulse of the zero-offset trial, and its output stayed low for the
whole run, so pd_balance = 0 does not measure a balance. phase_det changed again at 11:54 (its trim
stage now has a buffer that recharges the delay node within the short tap_p low time), after these
runs had taken their netlist.

The searches also ran at ss_cold (code 321, 623.39 MHz, 488 CPU s) and ff_cold (code 190,
625.04 MHz, 433 CPU s). At ss_cold the zero-offset trial held (spread 0.060 UI, pulse_p 385 ps wide,
339 CPU s); its offset trials and every ff_cold trial were stopped unfinished at the deadline, and
ss_hot was not run.

## Injection code

Adler's half width is proportional to I_inj, so inj 15 at tt (1.82 %) puts a half width of 1.1 to
1.3 % at inj 9 or 10. With the window 0.29 % off centre as in this run, the printed smaller side
would be 1.17 % at inj 12 and 1.29 % at inj 13. Neither is simulated, and no other corner has a
range yet, so no code is proposed for every corner.

## At inj 12, every corner

Schematic, CI run of commit 4e6f749 (`signoff run`, lock bench, inj 12, pw 3, pdtrim 8).

| corner | ring code | f0 (MHz) | held | above (%) | below (%) | range_pct | CPU (min) |
|---|---|---|---|---|---|---|---|
| tt | 204 | 625.865 | 1 | 1.079 | 2.270 | 1.079 | 37.1 |
| ss_hot | 236 | 624.702 | 1 | 1.061 | 2.201 | 1.061 | 34.8 |
| ss_cold | no figure: the search's code 340 came up latched (notes/clock-ring-latch-ss-cold.md) | | | | | | |
| ff_cold | 186 | 625.981 | 1 | held at 1.05 | held at 1.05 | none printed: the Adler fit raised | |

The window sits about 0.6% below f0 at tt and ss_hot, so the upper side is the smaller one and
lies under the 1.1 to 1.3% aimed at, while the lower side is twice as wide. At ff_cold both sides
held at +-1.05% for 150 UI and three pattern periods, but the three phases (0.956, 0.179 and 0.861
UI after pulse_p) fit no Adler curve, the upper one being close to a quarter period from the
zero-offset phase, that is close to the edge. The bench now prints the held 1.05% in that case.
doc/plots/lock_trace_tt.png shows the three tt trials.

## Long bisection

`make lock-bisect LOCK_CORNER=<corner> LOCK_INJ=<inj>` bisects each lock edge between 0.5 and 2.5 %
in five steps with trials of 150 UI and six pattern periods, and appends its result here.
