# Logic bench on the corner files from the block runs

Every case of `benches/logic.py` now runs on each of the four corner files in `model/params` (from
the block runs on the schematic), and the review's repairs LM-1 to LM-4 have cases of their own. All
figures below come from the logic bench on the slice model (model), on the committed corner files.
At the start of this round the bench failed 12 of its 25 cases. With the cases added here it runs
97, and its runs at 89a8dba and after fail 1 of them (2.83 and 2.88 CPU minutes with two jobs, the
Verilator build included, on a machine shared with other work). The cases that still fail are listed at the end.

## RUN hunting between two ring codes (LM-4)

RUN stepped the ring one code on any window whose early count lay outside 512 +- 32 of 1024. The
model's early fraction is a staircase, because PRBS7 PAM4 crossings fall in three clusters about
0.05 UI apart, and one ring code moves the locked phase by about 0.014 UI. At tt the count read 692
at code 182 and 372 at code 183, both outside the band, so the code changed in every window and the
bench caught it at 183 (+0.169% against the data, 0.1% asked).

A band wide enough to hold one code's move would stop the hunting, but it would be centred on a
balance that LOCK can only reach to within one pdtrim step (the count read 401 at pdtrim 5 and 692
at pdtrim 4 at tt). We therefore centre RUN on the count that LOCK leaves at the FREQ code, taken
over one whole window after the trim has settled, with a band of +-256. A step needs the count on
the same side of the band in two windows in a row. LOCK now needs that settled window before it
ends, which adds one window (13 us).

| bring_up, every corner file | tt | ss_hot | ss_cold | ff_cold |
| --- | --- | --- | --- | --- |
| ring code in RUN | 182 | 228 | 299 | 138 |
| ring against the data, % | +0.036 | -0.024 | +0.047 | +0.068 |
| ring code changes in 10 windows of RUN | 0 | 0 | 0 | 0 |
| pdtrim | 4 | 1 | 0, rail | 6 |
| RUN reached at, us | 612 | 657 | 680 | 582 |

## Ring against the data after LOCK

LOCK balances pdtrim at the FREQ code, which FREQ centres on the reference. Data 0.1% off the
reference moves the locked phase by about 0.01 UI, and the balance absorbed it, so RUN kept a ring
0.124% slow against the data at ss_hot in slicer_offset_fast. Locked, the count follows the data,
so LOCK now sums the count error of its four good windows and compares it with the pair that FREQ
measured at its code. Where the free-running ring is 4 counts or more (0.1%) off the data over four
windows, LOCK moves the ring one code, once, and balances the trim again. In slicer_offset_fast and
drift (data 0.1% fast) the ring moves from 182 to 183 at tt and from 228 to 229 at ss_hot. In
bring_up no corner moves, and slicer_offset_fast at ss_hot ends -0.016% against the data, sampling
+0.027 UI from the eye centre.

## pdtrim below its rail at ss_cold (FL-3)

The ss_cold file puts phase_det's balance below pdtrim 0: the count reads 24 at pdtrim 1 and 217 at
pdtrim 0. LOCK walked to the rail, which kept it from ending, and it timed out with code 4. A trim
at a rail now ends the walk there and sets the rail bit in STATUS, and LOCK goes on. RUN centres on
the count LOCK left (217), so it tracks at the rail as anywhere else. The rail bit clears on every
entry to LOCK. The ss_cold file will be remade once the new phase_det lands.

## Sampling instant at ss_hot and ss_cold

PHASE left ss_hot 0.071 UI from the eye centre. Three faults added up.

- The model's demux captured at its clk_fix edge, with 0.1 UI of setup and hold, while demux14_tb
  places the bad zone 147 to 264 ps after the edge (doc/notes/slice-demux-retiming.md). The
  model's own edge rule (`choose_edges`, from 0.76 UI) already assumed the measured zone. The model
  now captures 0.26 UI after the edge (`kCaptureUi` in model/slice.cpp).
- The edge table was built from the lane's hand-off times alone, and the corner files read the
  change 0.13 to 0.23 UI later. At ss_cold that put codes such as sel 3 fine 3 on a bad zone, and
  their random bits cut the error-free window. `benches/logic/phase_table.py` now writes the table
  from both measurements and the four demux zones. The worst of the eight sets keeps 162 ps from a
  zone (the lane's own sets 243 ps before, 162 ps now).
- phase_search swept 7 fine codes a sel step, while the corner files' fine step is 33 to 51 ps, so
  7 codes reach 0.29 to 0.45 UI and the sweep stepped back at each sel change. The number of fine
  codes swept is now a register field (PHASE bits 26:24, the last fine code), which the bench
  writes from the corner file's fine_step_ps: 5 codes at tt and ss_hot, 4 at ss_cold, 6 at ff_cold.

The sweep covers the eye twice, 1 UI apart. One code more or less at an edge of one copy moved the
centre by half a step (0.032 UI at ss_cold), so a code now counts as clean only where its twin 1 UI
away is clean as well. After these changes bring_up samples -0.016, +0.025, +0.017 and +0.024 UI
from the eye centre at tt, ss_hot, ss_cold and ff_cold.

## Loss of signal (LM-1)

A window now has signal activity only with at least 16 middle crossings and at least 16 outer-level
symbols (lsb 0) in its words. The ring code, pdtrim and the tracking thresholds hold without it. For
noise on a dead input to stay below the outer thresholds before TRAIN, their reset codes are now
+-32 (88 mV at tt). A LOCK time-out after a return from RUN goes back to FREQ once before it reports
code 4. No case reaches that retry yet, because RUN stays in RUN through each loss below: the
free-running ring holds its count within 2 of 1024.

| case, every corner file | ring code during the loss | pdtrim, thresholds | errors in 100 us after RUN again |
| --- | --- | --- | --- |
| signal_loss_40us | held | held | 0 |
| signal_loss_300us | held | held | 0 |
| signal_loss_1ms | held | held | 0 |

## Threshold tracking through a loss (LM-2)

The checker is no longer held in RUN. While it is unlocked, or the window is not active, thr_adapt
holds, giving the slicer under walk back its code, and it resumes after relock. In track_loss the
tracking runs for 100 us, the signal goes for 20 us, and after relock and 200 us of tracking the
checker counts 0 errors in 100 us at every corner. With tracking switched off again every code lies
within 1 LSB of its trained value. Tracking still sorts symbols by the checker's expected levels,
so it needs a PRBS7 pattern. The decision-directed loop of the plan is not built.

## Watchdog restart and the configuration (LM-3)

The configuration registers now reset only on the external reset. The watchdog restart resets the
sequencer, fll, thr_adapt, phase_search and the checker, and the ring code field of CLOCK alone,
which loads the mid code. In watchdog_range the range bits, a lock time-out of 80 and inj 12 and pw
3 are written, the ring is stopped through a write of ring 0, and after the restart the slice is
back in RUN with all of them kept and 0 errors at every corner. in_run is registered in the clk_word
domain before the watchdog takes it into ref_clk.

## TRAIN with the range bits

An outer slicer with its range bit set walks to the inner level's median with the bit clear and to
the outer level's with it set, and the mean is taken in LSB on one scale. The range bit adds
dac_range_offset_lsb (41.5 to 41.7 LSB in the corner files) away from zero, which the bench writes
into TIMEOUT_C bits 31:26 rounded to 42. The two ranges' transfer ratios differ by 0.05% in the
corner files, so the mean takes them as equal. At ff_cold the midpoint of the -1 and -3 levels
(113 mV) lies inside the range-1 gap round zero (122 mV), so the mean stops at the window's end
(code -1). range_train (codes 0, range bits set) reaches RUN with 0 errors at every corner, and
span_limit now passes at tt and ff_cold, where the ranged walk to the inner level had stopped near
code 0 and left the upper codes at 54 against 46 +- 6.

## Expectations taken from the corner files

These cases held figures sized for the hand-made test files (tests/cases/logic_corner_*.txt).

- start_off writes the code 3% above the corner's centring code, where it took the reference code,
  which is 0.36% off 625 MHz at tt (it read 2.56% against 3 +- 0.3).
- detector_offset put phase_det 120 ps before the injection instant, where the test files had their
  balance. The corner files balance where the pulse's phase error wraps, half a UI after the
  zero-offset lock phase, so the case now puts the instant 120 ps before that.
- ring_zero_stall stops the ring three codes above its centring code. At ss_cold that code (299)
  lies above the mid code (256), so the mid code never ran and the sequencer stayed in RESET. There
  the case's die runs faster, so that its centring code lies 10 codes below the mid code.
- lock_no_injection set the ring 0.25% off the reference. FREQ left ss_cold's ring 0.05% the other
  way, so the count read within 2 and LOCK ended, which the rail no longer stops. The ring is now set
  0.25% off the data, whatever FREQ left.
- edge_start expects the untrained outer codes to be the configured ones (+-32 now), not 0.

## Cases that still fail

| case | corner | figure | limit | cause |
| --- | --- | --- | --- | --- |
| slicer_offset_fast | ff_cold | sampling instant +0.037 UI | 0.03 | the 0.1% fast data moves the locked phase by about 0.012 UI, and PHASE finds the same 16-code window as in bring_up (+0.024 UI there), whose centre falls between two codes 0.041 UI apart |

A window of an even number of codes leaves the chosen code half a step from the window's centre
(0.021 UI at ff_cold, 0.032 UI at ss_cold), on top of the window's own quantization, so the 0.03 UI
check is met at the slow and fast corners only where the grid falls well. Before 9436068, reset at
ss_cold sampled +0.034 UI, because the external reset returns the fine step to its reset value (7
fine codes a sel step) and the bench did not write it again. Before 89a8dba, slicer_offset_fast at
ss_hot left the ring -0.124% against the data.

The logic fault (tests/faults/fll_run_exit_one_count.patch) is re-aimed at fll's moved RUN block
and still applies. With it applied to a copy of 89a8dba the bench fails 5 of 97 cases: drift at all
four corner files besides the one case that fails without it. RUN leaves for FREQ there on a single
window off by two counts, which data 0.1% fast against the reference reads now and then.
The fault stays out of signoff/crux_ring.toml until the bench passes on every corner file.

The case above passes since PHASE breaks the tie of an even clean run by testing its end codes
(notes/logic-phase-tie-tracking.md), and the fault is now entered in signoff/crux_ring.toml.
