import numpy as np

from measure import MeasureError


def _edges(times, ui, least):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or len(times) < least:
        raise MeasureError(f"need at least {least} clock crossings, got {times.size}")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise MeasureError("clock crossings must be finite and increasing")
    if not ui > 0:
        raise MeasureError(f"UI must be positive, not {ui!r}")
    return times


def ddj_ui(times, ui, period_ui=2.0):
    """Peak-to-peak deviation of the crossings from a least-squares grid, in UI."""
    times = _edges(times, ui, 3)
    nominal = period_ui * ui

    # one crossing a period
    intervals = np.diff(times)
    if np.any(np.abs(intervals / nominal - 1) > 0.5):
        raise MeasureError(f"crossing interval {intervals.min():.4g} to {intervals.max():.4g} s "
                           f"against a period of {nominal:.4g} s: an edge is missing or extra")

    # fitted grid
    index = np.arange(len(times))
    period, offset = np.polyfit(index, times, 1)
    if abs(period / nominal - 1) > 0.02:
        raise MeasureError(f"fitted period {period:.5g} s is more than 2% from {nominal:.5g} s")
    residual = times - (offset + period * index)
    return float((residual.max() - residual.min()) / ui)


def settle_check(times, ui, t_lock, t_end, tolerance_ui=0.02):
    """(ok, deviation_ui) of the ring phase at the crossing nearest t_lock against its window mean.

    The phase is the crossing time modulo 2 UI on the data grid (symbol k at k * ui), averaged as
    an angle so that a phase near the wrap point is not split. The deviation is signed and positive
    when the crossing at t_lock is late.
    """
    times = _edges(times, ui, 2)
    if not t_end > t_lock:
        raise MeasureError(f"settling window ends at {t_end:.4g} s, not after {t_lock:.4g} s")
    window = times[(times >= t_lock) & (times <= t_end)]
    if len(window) < 2:
        raise MeasureError(f"{len(window)} crossings between {t_lock:.4g} and {t_end:.4g} s")
    nearest = times[np.argmin(np.abs(times - t_lock))]
    if abs(nearest - t_lock) > 2 * ui:
        raise MeasureError(f"no crossing within a period of t_lock = {t_lock:.4g} s")

    # circular mean over the window
    angle = np.pi * window / ui
    mean = np.mean(np.exp(1j * angle))
    if abs(mean) < 0.5:
        raise MeasureError(f"ring phase spreads over the window (resultant {abs(mean):.2f}): "
                           "not locked")
    deviation = np.angle(np.exp(1j * np.pi * nearest / ui) / mean) / np.pi
    return bool(abs(deviation) <= tolerance_ui), float(deviation)
