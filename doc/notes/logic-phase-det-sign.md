# phase_det's sign in the logic

The first runs of the logic bench used hand-made test corner files whose phase_det instant sat 80 ps
before the pulse reached the ring at pdtrim 0. In that file the model reads early more often as
pdtrim rises and as the ring runs fast, so fll's LOCK and RUN steps were turned round to match it
(notes/logic-bench-first-run.md, fault 1).

The corner files from the block runs (`make params`) put the instant 340 to 455 ps after the pulse,
near half a UI, and there the model reads the other way. With the corner file of tt and the ring
at 0 and -0.5%, the model's early fraction falls with pdtrim (0.95, 0.75, 0.34, 0.23, 0.00 at
pdtrim 0, 3, 6, 9, 12 with the ring centred; 1.00 to 0.11 with it 0.5% slow), and the lock bench's
transistor runs agree: early 0.81 with the data 1.05% fast and 0.04 with it 1.05% slow at pdtrim 8
(CI run of b3f6cb6, tt). With the turned-round steps, LOCK walked pdtrim to a rail at every corner
and timed out (FAIL 4).

Fix: fll steps as the transistor block reads, delaying the sample on early in LOCK and speeding the
ring up on early in RUN, and the test files' instant moves 400 ps later so that they read the same
way. The smoke bench's phase detector follows. After the fix, bring-up reaches RUN on the tt, ss_hot
and ff_cold corner files (pdtrim 4 at tt). At ss_cold the model's balance lies below pdtrim 0, so
LOCK still times out there; that is FL-3's phase_det spread seen through the model, and it stays in
signoff/pending with the other failing cases.
