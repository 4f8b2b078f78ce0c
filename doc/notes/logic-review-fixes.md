# Logic, fixes from the review of its plan

The review of the logic's plan left five findings open (LR-1, LR-5 to LR-8). Each fix below has a
logic bench case or a unit bench that shows it. Every figure comes from `benches/logic.py` on the
slice model with the test values in `tests/cases/logic_corner_*.txt`, which are not a corner's. The
previous tree is the logic before these fixes, run with the same bench.

## LR-1, LOCK without the checker

LOCK now leaves on the count rule alone (1024 +- 2 for four windows) once pdtrim has settled off its
rails. A trim at a rail keeps LOCK until its time-out (code 4), with the rail bit in STATUS. PHASE
judges each code on the MSB stream, which is PRBS7 by itself and needs only the middle slicers, so
the outer thresholds may still be at code 0. The checker's lock was already MSB only. It now also
reports a full lock, both bits of 64 symbols in a row, and the sequencer enters RUN only on it, after
TRAIN and after a return through LOCK. If the full lock does not come within four reference windows
the sequencer stops in FAIL with code 11.

LOCK's half-UI hop of sel is no longer needed, so we removed it. LOCK keeps the reset phase code.

The case `edge_start` brings the slice up once on the tt test file to find the centre code (sel 3,
fine 0), writes sel 5 (half a UI away, on the data edge), and brings it up again from code 0 on every
threshold.

| logic | edge_start on tt | bring_up on ss_hot and ss_cold |
| --- | --- | --- |
| LOCK waits for the checker, no hop (first cut) | FAIL code 4 at 1470 us | FAIL code 4 at 1149 and 1136 us |
| previous tree (hop) | RUN, but sel moves in LOCK | RUN |
| fixed | RUN at 895 us, sel 5 held through LOCK, 0 errors | RUN at 570 and 546 us |

The case `check_fail` moves the even upper slicer 200 mV up once TRAIN has set it, so that every +3
of the even bank reads +1. The MSB checker stays locked, the full lock never comes, and the sequencer
stops in FAIL with code 11 four windows later (514 us on tt) without entering RUN.

The full lock adds 20 to 30 us to bring-up (467, 570, 546 and 726 us on tt, ss_hot, ss_cold and
ff_cold).

## LR-5, watchdog count on ref_clk

The watchdog's flag and a count of its restarts since the last RUN sit on ref_clk, whose reset the
word-domain restart leaves alone. The count runs 0, 1, 3 in Gray code and reads back in STATUS bits
14:13. RUN clears it. A second restart without RUN in between still loads the mid ring code, so
that clk_word runs, and the sequencer then stops in FAIL with code 10. Only a reset leaves it.

| case (tt test file) | previous tree | fixed |
| --- | --- | --- |
| `ring_zero`: stop code 48, ring = 0 written twice in RUN | RUN after each stop | RUN after each stop, 13.1 us to the restart, count cleared by RUN, 0 errors |
| `ring_zero_stall`: stop code 252, three above the centre code 249, ring = 0 written | still walking in FREQ at 6000 us | FAIL code 10 at 314 us, ring held at 256 and running |

## LR-6, live registers

Only writes to CLOCK, PHASE, the two threshold registers and the three time-out registers restart
the sequencer. CTRL and TIMING act at once, and a write to SYMBOLS or ERRORS only clears the counts.
A change of seq_en still resets the sequencer.

With thr_track_en set in RUN, each tracking walk sits at the median of a level and misreads about
half of that level in its bank. The checker now leaves out of both counts the symbols of the two
levels next to the walked threshold in its bank, and those of the slicer walked before while its
last words are on their way. About a quarter of the symbols go uncounted while tracking runs.

| case `ctrl_live` (tt): CTRL and TIMING written in RUN, thr_track_en set, 200 us counted | previous tree | fixed |
| --- | --- | --- |
| state | back to FREQ | RUN kept |
| errors | 103330 | 0 |
| symbols counted | 193360 of 250000, through a second bring-up | 187372 of 250000 |

Note that the tracking walk's misreads are real. On live data they would be bit errors, about 0.8%
of the symbols (1968 errors in 250000 symbols on the tt test file, counted before the checker left
them out), so tracking in RUN is only safe on a known pattern.

## LR-7, OFFSET detune

OFFSET already ran with injection off and took each middle slicer's density over 127 words, eight
whole pattern periods of a bank. The detune now goes on until the reference count reads 1019 or
less (5 counts, 0.49%), where it stopped at 1021.

The case `slicer_offset_fast` runs on every test file. It offsets the middle slicers by +50 and
-50 mV, runs the data 0.1% fast and sets the ring exactly one count low (0.1% fast against the
reference) as OFFSET begins. It checks that the ring ends OFFSET at least 0.3% from the data and
that bring-up then meets every RUN check.

| ring against the data at the end of OFFSET | tt | ss_hot | ss_cold | ff_cold |
| --- | --- | --- | --- | --- |
| previous tree (3 counts), % | 0.300 | 0.179 | 0.201 | 0.240 |
| fixed (5 counts), % | 0.451 | 0.359 | 0.402 | 0.360 |

The middle codes converged in both trees on the model. The case fails the previous tree only on the
detune check, at ss_hot, ss_cold and ff_cold.

## LR-8, circular phase search

The scan already went round the 56 codes twice, so a window that wraps from sel 7 to sel 0 was
measured as one window. A tie between two windows as long went to the one that the scan completed
first, which puts a wrapped window after every other one. The tie now goes to the window whose centre
is the lower code. An even window keeps its upper middle code as before. Its lower middle code put
the ss_hot sampling instant 0.033 UI from the eye centre, over the bring-up check's 0.03 UI.

The unit bench `tests/cases/phase_search_tb.sv` sweeps a checker model with wrapped windows, two
windows as long, and every code or no code clean. The previous tree fails two of its nine searches:
a wrapped window against a window as long (code 24, expected 2) and every code clean (28, expected 0).
