# Model core

The model is a C++ library (`build/libcrux_model.so`, built by `make -C model`) with one header and
source for each part of the receiver. Its parameters are one plain struct a corner (`corner.h`),
read from a key = value file in which every key appears exactly once. Python reaches it through
ctypes (`crux_model.py`), an EDA tool through the IBIS-AMI entry points, and the logic bench
through DPI-C (`dpi.cpp`, around the slice model in `slice.h` and `slice.cpp`).

## Parts

| part | files | what it computes |
|---|---|---|
| CTLE | `ctle.h`, `ctle.cpp` | H(s) = 10^(G/20) (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)), w = 2 pi f, by the bilinear map s = (2/T)(1 - 1/z)/(1 + 1/z) on the waveform's step T, as two first-order sections |
| thresholds | `thresholds.h`, `thresholds.cpp` | V_th = r(range) step (code + range sgn(code) N_range) + V_os at the slicer, sgn(0) = +1; a slicer decides 1 above V_th |
| clock | `clock.h`, `clock.cpp` | ring phase per injected pulse, crossing dispersion, sampling instants and phase_det decisions (below) |
| demux edge rule | `demux.h`, `demux.cpp` | even edge 0 (clk_fix rising) when 0.76 <= h mod 2 < 1.76 UI, else 1; odd edge the other one |
| fronts | `ami.h`, `ami.cpp`, `c_api.h`, `c_api.cpp`, `crux_model.py` | AMI_Init, AMI_GetWave, AMI_Close; C calls for ctypes |

An absent pole or zero is written `inf`. The bilinear map moves a corner f by tan(pi f T) / (pi f T),
so the CTLE refuses a step with f T above 0.25, and a step of UI/32 or finer is expected.

## Clock

The ring's phase phi is counted in UI of the injection grid, so one ring period is 2 UI and ph0
rises at even phases. We take the equations as follows:

- Between pulses, phi advances by 1 + x/100 a UI, with x the ring's free-running offset (2 f0
  against the baud, positive when the ring is fast).
- A middle crossing from symbol k at level a to symbol k + 1 at level b, on a linear edge of w UI,
  falls at (k + 1 + w (a/(a - b) - 1/2)) UI, and its pulse reaches the ring t_pulse later.
- The pulse meets a phase error e = phi - round(phi) and moves the ring by p - s sin(2 pi e).
- s = (R_above + R_below) / (200 rho) and p = (R_above - R_below) / (200 rho), with rho = 64/127,
  the middle crossings a symbol of the PRBS7 PAM4 data on which the lock bench measures both sides.
- Averaged over the pattern this is Adler's lock, sin(2 pi e) = (x + c) / R with R the half width
  and c = (R_above - R_below) / 2, so the ring holds for -R_above <= x <= R_below.
- The even bank samples at phi = 2k + phase_sel/4 and the odd bank one UI later, each delayed by
  t_clock + fine t_fine.
- phase_det samples t_pd = pd_offset + pdtrim t_trim after the pulse and reads early when
  wrap(e + t_pd (1 + x/100) / UI) > 0.

A pulse does not move the ring back over an edge that it has already emitted, and an edge that a
forward step skips is emitted at the pulse.

## Parameter file

| key | unit | meaning |
|---|---|---|
| ctle_dc_gain_db | dB | G |
| ctle_zero_hz, ctle_pole1_hz, ctle_pole2_hz | Hz | corners, `inf` for none; a finite zero needs a finite pole |
| slicer_offset_{even,odd}_{upper,middle,lower}_mv | mV | V_os of each slicer |
| dac_step_mv | mV | step at the DAC output |
| dac_range_offset_lsb | LSB | N_range |
| dac_ratio, dac_ratio_range | | r(0) and r(1), 0.5 to 2 |
| ring_offset_pct | % | x |
| lock_range_above_pct, lock_range_below_pct | % | R_above (data above f0), R_below |
| crossing_edge_ui | UI | w, for runs driven by symbols rather than a waveform |
| pulse_delay_ps | ps | t_pulse, data crossing to the ring |
| clock_delay_ps | ps | t_clock, ring phase to the sampling edge |
| pd_offset_ps, pd_trim_step_ps | ps | phase_det instant at pdtrim 0, and its step |
| fine_step_ps | ps | t_fine |
| handoff_ps | ps | where the even data changes after a clk_fix rising edge at sel 0 and fine 0 |
| ring_ref_code, ring_ref_mhz | | a ring code and its free-running frequency, injection off |
| ring_slope_pct_per_code | % | change of that frequency a code, f = f_ref (1 + slope (code - code_ref) / 100) |
| ring_stop_code | | the lowest code at which the ring runs |
| eye_outer_mv, eye_inner_mv | mV | mean +3 and +1 levels at the slicer inputs at the best common phase |
| eye_isi_mv | mV | half the peak-to-peak spread of a level from the pattern |
| eye_width_ui | UI | width of the worst eye at its threshold |

`tests/cases/model_corner.txt` holds round test values, not a corner's. A corner's file comes from
the model bench's block runs (`benches/model_blocks/runs.py`) on the netlist that the lane uses, and
`make params` writes the four corners' files to `params/`, which the logic bench reads.

## IBIS-AMI

AMI_Init reads `(corner_file "path")` and optionally `(phase_sel n)`, `(fine n)` and `(pdtrim n)`
from the parameter tree, and passes every column of the impulse matrix through a CTLE at rest.
AMI_GetWave filters the wave in place, keeping the filter state from call to call. Every zero
crossing of the CTLE output, interpolated between samples, injects a pulse (ct_comp's offset and
delay are not modelled apart from t_pulse). The clock times are the sampling instants of both banks
less half a UI, as the IBIS-AMI convention places them, and the list ends with -1.

## Open items

- The ring's DDJ from the model is above the plan's per-edge figures. With both sides at 1.0, 1.2
  and 1.6%, 0-100% edges of 0.6 UI and zero offset, both banks over six PRBS7 periods after six of
  acquisition read 0.075, 0.086 and 0.103 UI (model, `measure.clock.ddj_banks_ui`), where the plan
  gives 0.057, 0.066 and 0.085 UI. The plan's model and its conventions are not recorded, so the
  cause is not known yet.
- The injection strength comes from single injected pulses: the ring's phase shift against the
  phase at which each pulse meets it, fitted to p - s sin(2 pi (e + d)), gives s, p and the pulse
  delay. At tt, pulses 10.125 UI apart gave s = 0.026 and 8.125 UI apart s = 0.030, so the strength
  is known to about 15% (notes/model-bench.md).
- The lock bench's three-phase fit (`measure.lock.side_ranges_pct`) run on the model, with data
  offsets of 0 and +-0.8% and no dispersion, reads 1.61 and 0.94% for a file of 1.4 and 1.0%, and
  1.26 and 1.16% for 1.2 and 1.2% (model, six PRBS7 periods after six of acquisition). The ring
  drifts over the gaps between pulses, so its mean phase stands off the averaged Adler phase by up
  to 0.006 UI. The ranges in a corner's file will come from that same fit on the lock bench, so
  the strength may need to be fitted to the bench's reading rather than taken from it directly.
