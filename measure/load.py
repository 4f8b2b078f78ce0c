import numpy as np

from measure import MeasureError

SAMPLES_PER_PERIOD = 256


def _record(t, *values):
    t = np.asarray(t, dtype=float)
    arrays = [np.asarray(value, dtype=float) for value in values]
    if t.ndim != 1 or any(array.shape != t.shape for array in arrays):
        raise MeasureError("time, voltage and current must be 1-D arrays of one length")
    if len(t) < 2:
        raise MeasureError("fewer than 2 points")
    if not all(np.all(np.isfinite(array)) for array in [t, *arrays]):
        raise MeasureError("record holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, arrays


def fundamental_admittance(t, v, i, frequency, t_from, t_to):
    """(G in S, C in F) of the load that draws current i at a node swinging at `frequency`.

    Both records are resampled over the whole periods that fit in [t_from, t_to], and Y = I1 / V1
    at the fundamental gives G = Re Y and C = Im Y / omega, the parallel equivalent of the load.
    """
    t, (v, i) = _record(t, v, i)
    if not (np.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"frequency must be positive, not {frequency!r}")
    if not t_to > t_from:
        raise MeasureError(f"window ends at {t_to:.4g} s, not after {t_from:.4g} s")
    if t_from < t[0] or t_to > t[-1]:
        raise MeasureError("the window falls outside the record")
    periods = int(np.floor((t_to - t_from) * frequency))
    if periods < 1:
        raise MeasureError(f"the window holds no whole period of {frequency / 1e6:.1f} MHz")

    grid = t_from + np.arange(periods * SAMPLES_PER_PERIOD) / (SAMPLES_PER_PERIOD * frequency)
    turn = np.exp(-2j * np.pi * frequency * grid)
    volts = np.sum(np.interp(grid, t, v) * turn)
    amps = np.sum(np.interp(grid, t, i) * turn)
    if abs(volts) / len(grid) < 1e-3:
        raise MeasureError("the node does not swing at the frequency")
    admittance = amps / volts
    conductance = float(admittance.real)
    capacitance = float(admittance.imag / (2 * np.pi * frequency))
    if not capacitance > 0:
        raise MeasureError(f"input capacitance {capacitance * 1e15:.2f} fF: not a capacitive load")
    # a lossless capacitor reads a conductance of either sign at the solver's noise
    if conductance < -0.01 * abs(admittance.imag):
        raise MeasureError(f"input conductance {conductance * 1e6:.2f} uS: the load gives energy back")
    return conductance, capacitance
