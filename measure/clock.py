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


def ddj_banks_ui(even, odd, ui, period_ui=2.0):
    """Peak-to-peak deviation of both banks' crossings from one fitted grid, in UI.

    Both banks share the fitted period, and each has its own fitted offset, so the even-to-odd
    spacing is taken out and every pattern position of either bank counts.
    """
    banks = [_edges(even, ui, 3), _edges(odd, ui, 3)]
    nominal = period_ui * ui
    for times in banks:
        intervals = np.diff(times)
        if np.any(np.abs(intervals / nominal - 1) > 0.5):
            raise MeasureError(f"crossing interval {intervals.min():.4g} to {intervals.max():.4g} s "
                               f"against a period of {nominal:.4g} s: an edge is missing or extra")

    # one period, two offsets
    rows, targets = [], []
    for bank, times in enumerate(banks):
        index = np.concatenate(([0.0], np.cumsum(np.round(np.diff(times) / nominal))))
        for k, value in zip(index, times):
            rows.append([k, 1.0 if bank == 0 else 0.0, 1.0 if bank == 1 else 0.0])
            targets.append(value - times[0])
    rows, targets = np.array(rows), np.array(targets)
    solution, *_ = np.linalg.lstsq(rows, targets, rcond=None)
    if abs(solution[0] / nominal - 1) > 0.02:
        raise MeasureError(f"fitted period {solution[0]:.5g} s is more than 2% from {nominal:.5g} s")
    residual = targets - rows @ solution
    return float((residual.max() - residual.min()) / ui)


def _mean_phase(times, ui):
    """Circular mean of ring crossings on the 2 UI grid, as an angle; raises when spread out."""
    mean = np.mean(np.exp(1j * np.pi * times / ui))
    if abs(mean) < 0.5:
        raise MeasureError(f"ring phase spreads over the window (resultant {abs(mean):.2f}): "
                           "not locked")
    return mean


def settle_check(times, ui, t_lock, t_end, tolerance_ui=0.02, count=16):
    """(ok, deviation_ui) of the mean ring phase over the `count` crossings after t_lock against
    the mean over the last `count` crossings before t_end.

    The phase is the crossing time modulo 2 UI on the data grid (symbol k at k * ui), averaged as
    an angle so that a phase near the wrap point is not split. Means over many crossings keep the
    pattern's own jitter out of the comparison. The deviation is positive when the early mean is
    late.
    """
    times = _edges(times, ui, 2)
    if not t_end > t_lock:
        raise MeasureError(f"settling window ends at {t_end:.4g} s, not after {t_lock:.4g} s")
    window = times[(times >= t_lock) & (times <= t_end)]
    if len(window) < 2 * count:
        raise MeasureError(f"{len(window)} crossings between {t_lock:.4g} and {t_end:.4g} s, "
                           f"need {2 * count}")
    if (window[0] - t_lock) / ui > 3 or (t_end - window[-1]) / ui > 3:
        raise MeasureError("crossings do not cover the settling window: the ring stopped")
    _mean_phase(window, ui)
    early = _mean_phase(window[:count], ui)
    late = _mean_phase(window[-count:], ui)
    deviation = np.angle(early / late) / np.pi
    return bool(abs(deviation) <= tolerance_ui), float(deviation)
