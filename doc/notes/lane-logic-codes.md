# The lane on the logic's codes

The lane is to take every code from the logic trained on the model at its corner: the model bench's
block runs write the corner file, `benches/logic.py --train` brings the logic up on it in Verilator
and writes the codes it holds in RUN, and the whole slice runs with them. The change is on the branch
wt_lane (benches/lane.py) and is not in main yet.

## First run, tt
`python3 benches/lane.py --corner tt` on wt_lane, with the logic before the review fixes and before
phase_det's sign was corrected (notes/logic-phase-det-sign.md), schematic:

| figure | lane on the logic's codes | lane with its own search (CI run of b3f6cb6) |
|---|---|---|
| codes | ring 178, sel 2, fine 3, pdtrim 15, thresholds +-48 | ring 179, sel 2, fine 5, pdtrim 8, thresholds +-50 |
| errors / symbols | 0 / 144 | 0 / 144 |
| DDJ on clk_e and clk_o (UI) | 0.0641 | 0.0585 |
| settling (UI) | 0.0044 | 0.0076 |
| energy (pJ/bit) | 2.756 | 2.782 |
| model eye / transistor eye (mV) | 130.8 / 126.1 (3.75%) | |
| CPU minutes | 31.0 (5.3 in block runs) | 64.0 |

The whole lane cost 31.0 CPU minutes against 64.0 with its own search, since the block runs take
about 5 CPU minutes where the search, the fine table and the phase run took 27.

## Other corners
ss_hot, ss_cold and ff_cold stopped in training: the logic with the review fixes no longer leaves
LOCK with pdtrim at a rail, and with phase_det's sign turned round pdtrim ran to a rail at every
corner. With the sign corrected, bring-up reaches RUN on the tt, ss_hot and ff_cold corner files and
still times out in LOCK at ss_cold, where the model puts phase_det's balance below pdtrim 0. The
lane stays on its own search until the logic bench passes on every corner file (signoff/pending,
lane_logic_codes and logic_failures).
