# Eye bench: CPU

The eye bench runs three ngspice decks a corner. The span deck runs first, because its step sets
the DAC codes, and the two channel decks then run side by side. Before this round it cost 10.6 to
11.0 CPU minutes a corner in CI (run of 86e8291), against a plan of 8, and it was over by the same
share alone. Every figure below is from the schematic. Every run shared the machine with the other
worktrees' benches at a load average of 2 to 16 on 8 cores, which inflated CPU time by up to 80%
(the same span deck at tt took 46.7 CPU s at a load of 2 to 7 and 84.9 CPU s at 7 to 13). We
therefore compare the ngspice step and iteration counts, which do not depend on the load, and we
measured the CPU saving on an old and a new deck run side by side.

## Where the time goes

From `rusage all` on the tt decks of the bench as it stood (`build/eye/base_tt`, deck copies in
`build/eye/exp`):

| deck | expansion (s) | transient (s) | accepted steps | Newton iterations | CPU (s) |
|---|---|---|---|---|---|
| span (240 clocks) | 1.3 | 49 | 22,841 | 77,064 | 51 |
| eye, package trace (143 UI) | 20.2 | 187 | 11,285 | 38,390 | 205 |
| eye2, conventional trace (146 UI) | 21.6 | 245 | 11,426 | 39,557 | 266 |

- Device loading takes 70% of the transient time, and the six th_dacs hold 420 of the 607
  MOSFETs, so the cost of a step is fixed by the blocks.
- 47% of the steps of the channel decks lie inside the driver's edges, which take 22% of the
  simulated time. The driver is a PWL source with 13 points an edge, every point is a breakpoint,
  and ngspice cuts the step to a tenth of the smaller of the last step and the gap to the next
  breakpoint at each one. The steps inside an edge were mostly 1 to 8 ps.
- The slicer clock edges take about 20% of the steps and the 20 ps maximum step about 32%.
- Subcircuit expansion grows faster than the deck: 0.5 s without slicers and DACs, 10.4 s with
  the six DACs, 20.3 s with both. Merging the decks would therefore cost more expansion, and since
  both channel decks step at the same driver and clock times, a merged deck would take as many
  steps at the cost of both.

## Changes

**Driver without breakpoints.** The eye bench writes the driver with `breakpoints=False`
(`benches/fixtures/driver.py`). The two sources become B sources with `pwl(time, ...)` over the
same points, plus one point a second after the last that holds the final value, because a B
source's `pwl()` carries its last slope on. The waveform is the same, and only the step control
changes, so we treated it as a solver setting. The other benches keep the PWL sources.

| tt, same decks apart from the driver | accepted steps | Newton iterations | CPU (s), at loads of 7 to 16 |
|---|---|---|---|
| eye, PWL driver | 11,285 | 38,390 | 205 |
| eye, B-source driver | 6,751 | 26,417 | 150 |
| eye2, PWL driver | 11,426 | 39,557 | 266 |
| eye2, B-source driver | 6,885 | 26,940 | 179 |

We asked the printed figures to hold within 0.5 mV for the mV figures, 0.01 UI for edge_ui and
width_ui (the sweep steps in 0.01 UI) and 1 mV for out_cm_v, on the counted window. On those
decks (`build/eye/exp/b1`, `b2` against `build/eye/base_tt`) the package trace read worst_mv
131.73 and 131.73, outer_mv 199.63 and 199.61, edge_ui 0.2020 and 0.2044, and width_ui 0.88 both.
The conventional trace read worst2_mv 110.60 and 110.45 and outer2_mv 234.51 and 234.47. Its
chosen phase moved from 4.67 to 4.64 UI, and with it the low eye (119.32 to 117.36 mV, a log
figure only). The differential output differs by 0.6 mV rms on the package trace and 1.1 mV rms
on the conventional one from symbol 12 on, with peaks of 22 and 6 mV where edges cross.

**Common mode as a time average.** out_cm_v was the plain mean of the output points in the
window, so it weighted each by how densely ngspice stepped there, and it moved by 3.2 mV with the
driver change (1.2903 to 1.2872 V). It is now the time average (`measure.wave.window_mean`), which
reads 1.29029 V on both the old and the new package deck at tt and 1.29068 and 1.29069 V on the
conventional one. The old bench's printed 1.2903 V is unchanged by the new definition.

**Eight settling symbols.** The eye still counts 127 symbols in a row, one whole PRBS7 period, so
every pattern position is in it whatever the settling. Note that 127 is odd, so the even and odd
slicers swap between one period and the next, and a window that starts elsewhere counts some
positions with the other bank's kickback. On the old bench's waves, windows starting at symbols
8, 10 and 12 read the same worst, three openings and outer level to 0.01 mV on both channels at
tt and ff_cold. Windows from symbol 2 to 7 read up to 0.07 mV lower on the conventional trace at
tt (start-up) and, from 4 to 7, 0.15 mV higher at ff_cold (the other bank). On the new tt run
the window from symbol 8 reads the package trace's high eye 0.02 mV lower than the window from
12, and every printed figure the same. The run is four symbols shorter (138 in all).

The bench now logs the CPU and wall time of each ngspice run in `eye.log`.

## Tried and not taken

| trial | effect | why not |
|---|---|---|
| 30 ps maximum step on the eye deck at tt | 6.5% fewer steps but 295 rejected against 46, no CPU saved (206 against 205 s) | worst_mv 131.68 against 131.73, edge_ui 0.2072 against 0.2020, for nothing |
| `.option bypass=1` on the eye deck at tt | 8% less CPU | the operating point differs (the DAC servo's mirror node 0.799 V against 0.745 V) |
| 100 ps maximum step on the span deck at tt | 45% less CPU for the span | the ramp, sampled at the clock edges, no longer rises at every clock (kickback interpolated over long steps), so the span measurement fails |

## Results

Bench runs, `signoff sim signoff/crux_ring.toml eye --corner C --out build/eye/RUN` (schematic).
The runs before are of df1bd51 with the per-run CPU log added, and the runs after are of the bench
as committed.

| figure | tt before (base_tt) | tt after (final_tt) | ff_cold before (base_ff_cold) | ff_cold after (new_ff_cold) |
|---|---|---|---|---|
| worst_mv | 131.73 | 131.73 | 110.29 | 110.48 |
| outer_mv | 199.63 | 199.60 | 171.04 | 171.26 |
| edge_ui | 0.202 | 0.2044 | 0.2138 | 0.2164 |
| width_ui | 0.88 | 0.88 | 0.87 | 0.87 |
| out_cm_v | 1.2903 | 1.2903 | 1.4542 | 1.4559 |
| worst2_mv | 110.60 | 110.45 | 85.84 | 85.04 |
| outer2_mv | 234.51 | 234.47 | 201.31 | 201.05 |
| span_mv | 464.43 | 464.43 | 480.49 | 480.49 |
| span_margin_mv | 179.92 | 179.96 | 229.18 | 229.44 |
| span run (CPU s) | 46.7 | 84.9 | 77.7 | 55.9 |
| eye run (CPU s) | 220.0 | 207.2 | 345.9 | 187.9 |
| eye2 run (CPU s) | 290.0 | 259.8 | 434.6 | 237.4 |
| cpu_min | 9.30 | 9.22 | 14.32 | 8.04 |
| load average during the run | 2 to 7 | 7 to 13 | 10 to 13 | 8 to 11 |

The before figures match those of the CI run of 86e8291 at both corners. A run at tt with the new
driver and 12 settling symbols (new_tt) printed the same figures as final_tt apart from outer_mv
199.61, in 7.95 CPU minutes. The span deck did not change, yet it took 82% more CPU in final_tt
than in base_tt and 28% less in new_ff_cold than in base_ff_cold, so the bench's cpu_min on this
machine says more about the load than about the bench. A second tt run as committed (final_tt2,
load average 4 to 9) printed the same figures in 9.01 CPU minutes (span 79.3, eye 202.2 and eye2
258.0 CPU s), although the same eye2 deck had taken 188.2 CPU s ten minutes earlier. The old out_cm_v at ff_cold was the mean of
the points. The time average of the same waves reads 1.4559 V, as the new bench does.

For the saving itself we ran the old and the new tt deck of the conventional trace side by side
(`build/eye/pair`, base_tt's deck against final_tt's, load average 4 to 8): 267.9 against 188.2
CPU s (30% less), 11,426 against 6,697 accepted steps and 39,557 against 26,228 Newton iterations.
The new deck read the same figures as final_tt.

If the package deck's CPU falls by as much as the conventional trace's (its steps and iterations
fall by the same shares), the channel decks cost 30% less and the unchanged span deck the same,
so the bench as a whole costs about 27% less. From 10.6 to 11.0 CPU minutes in CI and about 7.6
alone, that gives about 7.8 in CI and 5.5 alone, under the plan's 8 but with little to spare. This
is an estimate from the parts, not a measurement of the whole bench alone or in CI. The bench's
`minutes` is now 18, about twice the 9.22 of final_tt.

At ff_cold the package trace moved by 0.19 mV and the conventional trace's worst2_mv by -0.79 mV
(same window, symbols 8 to 134, on both runs). The second is outside the 0.5 mV that we asked at tt.
Its three openings all moved down, by 0.8 to 1.1 mV, and its slowest full swing by 0.010 UI, which
points to the long ladder's integration error with the longer steps inside the edges rather than to
the phase choice. We ran the conventional trace's ff_cold deck with smaller maximum steps to see how
far either setting is from a converged answer (`build/eye/ab`, same window):

| deck, ff_cold, conventional trace | worst2_mv | outer2_mv | slowest swing (UI) | accepted steps | CPU (s) |
|---|---|---|---|---|---|
| PWL driver, 5 ps (reference) | 88.83 | 203.08 | 0.589 | 28,373 | 657 |
| PWL driver, 20 ps (the bench before) | 85.84 | 201.31 | 0.585 | 11,422 | 435 |
| B-source driver, 20 ps (the bench now) | 85.04 | 201.05 | 0.595 | 6,716 | 237 |
| B-source driver, 10 ps | 88.23 | 202.69 | 0.584 | 12,235 | 317 |

The CPU column comes from runs at different loads and is a rough guide, while the step counts are
exact. The 20 ps maximum step under-reads this eye by 3.0 mV with the old driver and 3.8 mV with the
new one, both on the safe side for a minimum. The driver change adds 0.8 mV to an error that was
already there, so we kept it. Note that the B-source driver at 10 ps comes within 0.6 mV of the
reference with about as many steps as the old 20 ps deck. We did not take it, because it gives up
most of the saving, but it is the setting to use if the trace_eye row ever comes near its limit.

## The span ramp at ss_hot

In the CI run of fa9e940 the eye bench stopped at ss_hot with "the ramp must rise at every clock", so
its three rows had no value there. The span deck drives the slicer's inputs through 1 kohm from a
slow ramp (1.5 mV a clock), and the input was read at the clock's midpoint, where the slicer's
kickback had already started: at the clock where the decision flips the reading fell 0.8 mV below the
one before it (span_wave.txt of that run). Read 20, 40 or 80 ps earlier, every step rose. The bench
now reads the input where the clock starts to rise (CLOCK_EDGE, 40 ps, before the midpoint), which
is the input the slicer decides on; tests/test_eye_bench.py checks it on a ramp with a kick at the
flip. `signoff sim signoff/crux_ring.toml eye --corner ss_hot` at 2f6bd5b (schematic): worst_mv
151.95, worst2_mv 155.54, span_margin_mv 113.45, 9.79 CPU minutes. The other corners were not rerun
after the change; their span margins in the CI run of fa9e940 were 106 mV and more.
