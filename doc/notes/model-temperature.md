# Temperature after training (SR-4)

We train the phase (PHASE on the model) and the six thresholds (TRAIN on the model) with one slow
corner's parameter file and then run the model with the other's, keeping sel, fine and the
threshold codes. The ring code is taken as re-centred at the second corner, since FREQ and RUN
track it, so that corner's own ring offset applies. The thresholds' RUN-time tracking is left out,
so the figures are the margin with no adaptation at all after training.

`make params-sr4` (`python3 benches/model.py --sr4`) runs it on the committed `model/params/ss_cold.txt`
and `ss_hot.txt` and a front-end run at each corner (schematic). Margin is twice the distance to the
nearer 1e-12 edge of the worst eye with 0.02 UI rms random jitter and 2 mV rms noise, an estimate
from the model.

| trained at | sel, fine | margin there (UI) | run at | margin left (UI) | phase error there (UI) |
|---|---|---|---|---|---|
| ss_cold | 3, 6 | 0.472 | ss_hot | 0.349 | -0.106 |
| ss_hot | 4, 2 | 0.480 | ss_cold | 0.487 | +0.036 |

Both directions keep more than the 0.15 UI that model_margin asks. Going from cold to hot costs
0.12 UI, and nearly all of it is phase. The sampling instant moves 0.15 UI earlier (from +0.047
to -0.106 UI), mostly because the fine step shrinks from 52 ps at ss_cold to 37 ps at ss_hot, so
fine 6 gives 93 ps less delay when hot, and the pulse and clock delays together are 32 ps
shorter. The threshold codes hardly matter: TRAIN at ss_hot picks +-64 against +-62 at ss_cold.

Going from hot to cold the shift has the opposite sign, and with fine 2 it is small (+0.036 UI),
so the margin stays where it was.

A sampling phase that drifts by 0.15 UI over temperature is more than RUN's threshold loop can
follow, since RUN does not touch sel or fine. If the cold-to-hot margin is to be kept, either the
fine ramp's step must follow temperature less, or PHASE must run again after a temperature change.
