# Model: injection strength from PRBS7-spaced pulse trains

The model's injection strength s and pull p came from eight single transitions 8.125 UI apart.
Pulses that far apart let the ring and v2i recover fully, while in a lock the middle crossings of
PRBS7 come one to four UI apart. The single kicks gave smaller sides of 1.41, 1.67, 1.77 and 1.17%
at tt, ss_hot, ss_cold and ff_cold where the lock bench measured 1.24, 1.06, 1.30 and 1.23% (LM-5).

## Calibration

benches/injection.py holds the calibration. The lock bench runs it on its own deck at its code. It
was also put into the model bench (benches/model_blocks/runs.py) in place of the single kicks, run
once at tt, and taken out again (below), so the model bench still calibrates from single kicks.

- Eight trains, each the symbols 16 j to 16 j + 10 of the PRBS7 pattern, so that the pulses come at
  the pattern's own spacing and crossing points (46 middle crossings in all).
- Six symbols between trains move between the inner and outer level on one side of zero. They make
  no middle crossing and keep the edge path and the solver busy while the ring's phase is read.
- The data runs 2% slow, so the ring slips about a third of a UI against it from one train to the
  next and the trains meet the ring at phases spread over the UI.
- The ring's rising edges in each gap give an intercept on the free-running period that the bench
  measured at the same code with data moving. The shift of a train is the move of the intercept
  across it.
- The model's per-pulse law, shift = p - s sin(2 pi (phase + delay)) with each pulse seeing the phase
  its train has left, is fitted to the eight shifts by least squares. The sides follow as
  100 rho (s + p) above and 100 rho (s - p) below, rho = 64/127.

The lock bench queues the calibration behind its three trials and prints `model_range_pct` and
`model_err_pct`, the model's smaller side against the measured smaller side in percent of the
measured, for the row lock_model_agreement (at most 20%). Where the measured sides are bounds rather
than a fit of the three phases, model_err_pct is not printed and the row is not measured.

## Attempts at tt

All at code 177. The first two ran on the lock deck with the series-RC load of the first attempt
in clock-lock-bench-cpu.md, the third on the lane's deck with clk_buf, and the last on the landed
lock deck. The first read the ring's period from the gaps themselves, the others took it from a
free-running run.

| trains | s (UI) | p (UI) | worst residual (UI) | model sides above / below (%) |
|---|---|---|---|---|
| full -3 to +3 swings at the PRBS7 spacing, still data between trains, each train an eighth of a UI later | 0.0280 | -0.0111 | 0.0089 | 0.85 / 1.97 |
| PRBS7 levels, moving data between trains, each train an eighth of a UI later | 0.0312 | -0.0034 | 0.0285 | 1.40 / 1.75 |
| the same on the lane's deck with clk_buf | 0.0288 | -0.0137 | 0.0155 | 0.76 / 2.14 |
| PRBS7 levels, moving data between trains, data 2% slow (landed) | 0.0359 | +0.0094 | 0.0468 | 2.29 / 1.33 |

In the first three, every train pulled the ring towards one phase and the next train met it there,
so all eight shifts had one sign and s and p could not be told apart. The detuned data spreads the
trains over the UI (shifts from -0.158 to +0.154 UI), but the law then fits the shifts with a worst
residual of 0.047 UI.

The landed calibration at tt (`signoff sim signoff/crux_ring.toml lock --corner tt`, schematic,
commit d851c9e) gave a model smaller side of 1.334% against 1.197% measured, so model_err_pct is 11.5%
and the row is met. The whole window does not agree: the model's is 3.62% wide where the trials
measured 2.60%, and its centre sits 0.48% above f0 where the trials put it 0.10% above. The smaller
side agrees because the larger half width and the higher centre cancel on the lower side. The calibration run cost 125 CPU s
of the bench's 20.7 CPU minutes.

## Open

- The fit residual (0.047 UI against shifts of up to 0.16 UI) shows that one s and one p do not
  describe every train. Trains hold two to eight pulses at one to four UI spacing, and pulses one UI
  apart may inject less than pulses further apart, which a per-pulse law with one strength cannot
  follow.
- The model bench keeps its single kicks. With the trains in its place (commit d851c9e, `signoff sim
  signoff/crux_ring.toml model --corner tt`) it ran through and met model_margin (0.4237 UI), but on
  the lane's deck at code 179 the trains read s 0.0407 UI and p +0.0066 UI (worst residual
  0.036 UI), sides of 2.38% above and 1.72% below, further from the lock bench than the single kicks'
  1.41 and 1.62%. The train run also cost 333 CPU s, which took the model bench from 6.2 to
  11.1 CPU minutes. The model bench was therefore restored to single kicks at the next commit, and
  the switch waits for a calibration that meets lock_model_agreement at every corner.
- The smaller side moves one for one with f0, whose reading moves by up to 0.2% from one window to
  the next, so the agreement row carries up to about 15% of noise from f0 alone at a 1.2% side.

## ss_hot

At ss_hot (code 224, same commit) the trains gave s 0.0274 UI and p -0.0127 UI with a worst residual
of 0.033 UI, so the model's sides are 0.744% above and 2.019% below against 1.052% and 1.552%
measured. model_err_pct is 29.3% and the row lock_model_agreement misses there. The half width
agrees within 6% (1.38 against 1.30%), and the miss comes from the centre, -0.64% in the model
against -0.25% measured. At tt the half width was 39% high instead. Neither s nor p is yet held
to the 20% that the row asks, and ss_cold and ff_cold have not been run.

## ss_cold

At ss_cold (code 299, commit acb7ef2) the trains gave s 0.0407 UI and p -0.0038 UI with a worst
residual of 0.070 UI: the model's sides are 1.859% above and 2.246% below against 1.237% and 1.600%
measured, so model_err_pct is 50.2%. The trains read the strength 40% high here, as the single kicks
did (LM-5), so this calibration does not yet do what it was built for.

## ff_cold

At ff_cold (code 142, commit 62d9c71) the trains gave s 0.0368 UI and p +0.0121 UI (worst residual
0.035 UI): 2.468% above and 1.246% below against 1.325% and 1.187% measured, so model_err_pct is
4.9% while the model's window is 48% wider than the measured one. Over the four corners the row is
met at tt (11.5%) and ff_cold (4.9%) and missed at ss_hot (29.3%) and ss_cold (50.2%), and at every
corner but ss_hot the trains read the half width 39 to 48% high.
