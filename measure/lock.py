import numpy as np

from measure import MeasureError


def wrapped_ui(difference):
    """A phase difference in UI, wrapped into [-0.5, 0.5)."""
    return np.mod(np.asarray(difference, dtype=float) + 0.5, 1.0) - 0.5

GAP_UI = 3.0  # 1.5 ring periods; a longer gap is a missing crossing or a stopped ring


def phase_ui(times, ui, t0):
    """Phase of the crossings on the data grid, ((times - t0) / ui) mod 1."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0 or not np.all(np.isfinite(times)):
        raise MeasureError("crossing times must be a non-empty 1-D array of finite values")
    if not ui > 0:
        raise MeasureError(f"UI must be positive, not {ui!r}")
    return np.mod((times - t0) / ui, 1.0)


def _unwrapped(times, ui, t0):
    times = np.asarray(times, dtype=float)
    phase = phase_ui(times, ui, t0)
    if len(times) < 2:
        raise MeasureError(f"{len(times)} crossings, need at least 2")
    gaps = np.diff(times) / ui
    if np.any(gaps <= 0) or np.any(gaps > GAP_UI):
        raise MeasureError(f"crossing gaps {gaps.min():.2f} to {gaps.max():.2f} UI: "
                           "times not increasing, a crossing missing or the ring stopped")
    return np.unwrap(phase, period=1.0)


def slips(times, ui, t0, threshold_ui=0.5):
    """Number of whole-UI slips of the unwrapped phase from its first value.

    A slip is counted each time the phase moves more than threshold_ui away from the whole-UI
    point that it last held.
    """
    drift = _unwrapped(times, ui, t0)
    drift = drift - drift[0]
    point, count = 0, 0
    for value in drift:
        while value > point + threshold_ui:
            point, count = point + 1, count + 1
        while value < point - threshold_ui:
            point, count = point - 1, count + 1
    return count


def held(times, ui, t0, t_from, t_to, tolerance_ui):
    """(ok, slips, peak_to_peak_ui) of the phase over the crossings in [t_from, t_to]."""
    times = np.asarray(times, dtype=float)
    if not t_to > t_from:
        raise MeasureError(f"hold window ends at {t_to:.4g} s, not after {t_from:.4g} s")
    inside = times[(times >= t_from) & (times <= t_to)]
    if len(inside) < 2:
        raise MeasureError(f"{len(inside)} crossings between {t_from:.4g} and {t_to:.4g} s")
    if (inside[0] - t_from) / ui > GAP_UI or (t_to - inside[-1]) / ui > GAP_UI:
        raise MeasureError("crossings do not cover the hold window: the ring stopped")
    count = slips(inside, ui, t0)
    phase = _unwrapped(inside, ui, t0)
    spread = float(phase.max() - phase.min())
    return count == 0 and spread <= tolerance_ui, count, spread


def locked_phase_ui(times, ui, t0, t_from, t_to):
    """Circular mean in [0, 1) of the phase over the crossings in [t_from, t_to]."""
    times = np.asarray(times, dtype=float)
    inside = times[(times >= t_from) & (times <= t_to)]
    if len(inside) < 2:
        raise MeasureError(f"{len(inside)} crossings between {t_from:.4g} and {t_to:.4g} s")
    mean = np.mean(np.exp(2j * np.pi * phase_ui(inside, ui, t0)))
    if abs(mean) < 0.5:
        raise MeasureError(f"phase spreads over the window (resultant {abs(mean):.2f}): not locked")
    return float(np.mod(np.angle(mean) / (2 * np.pi), 1.0))


def lock_range_pct(phase_plus_ui, phase_minus_ui, offset_pct, least_ui=1e-3):
    """Lock range (%) from the locked phases at data rate offsets of +offset_pct and -offset_pct.

    Adler's relation sin(theta) = offset / range at the injection rate, with theta = 2 pi phase,
    puts the two phases 2 arcsin(offset / range) apart.
    """
    if not offset_pct > 0:
        raise MeasureError(f"offset must be positive, not {offset_pct!r}")
    if not (np.isfinite(phase_plus_ui) and np.isfinite(phase_minus_ui)):
        raise MeasureError("locked phase is not finite")
    difference = wrapped_ui(phase_plus_ui - phase_minus_ui)
    if difference == -0.5:
        difference = 0.5
    if abs(difference) < least_ui:
        raise MeasureError(f"locked phases differ by {difference:.2g} UI: the range is unresolved")
    return float(offset_pct / np.sin(np.pi * abs(difference)))


def referred_phase_ui(ring_times, pulse_times, ui, t_from, t_to):
    """Locked ring phase in [0, 1) UI after the pulse grid, both as circular means over [t_from, t_to].

    Referring the ring to the pulses rather than the data grid takes out the data-to-pulse delay.
    """
    pulse_times = np.asarray(pulse_times, dtype=float)
    inside = pulse_times[(pulse_times >= t_from) & (pulse_times <= t_to)]
    if len(inside) < 2:
        raise MeasureError(f"{len(inside)} pulses between {t_from:.4g} and {t_to:.4g} s")
    grid = np.mean(np.exp(2j * np.pi * phase_ui(inside, ui, t_from)))
    if abs(grid) < 0.5:
        raise MeasureError(f"pulses spread over the UI (resultant {abs(grid):.2f}): no pulse grid")
    ring = locked_phase_ui(ring_times, ui, t_from, t_from, t_to)
    return float(np.mod(ring - np.angle(grid) / (2 * np.pi), 1.0))


def side_ranges_pct(phase_zero_ui, phase_above_ui, phase_below_ui, offset_pct, least_ui=1e-3):
    """Lock range (%) above and below f0 from the locked phases at offsets 0, +offset and -offset.

    Adler's relation at the injection rate, sin(psi) = (x - c) / R for a data offset x, holds for the
    three trials with one unknown phase origin, so the three phases give the half width R and the
    centre c of the window exactly; the sides are R + c above f0 and R - c below. With the window
    centred (c = 0) this is sin(2 pi dphi) = offset / range for each side's shift dphi from the
    zero-offset phase.
    """
    phases = np.array([phase_zero_ui, phase_above_ui, phase_below_ui], dtype=float)
    if not np.all(np.isfinite(phases)):
        raise MeasureError("locked phase is not finite")
    if not (np.isfinite(offset_pct) and offset_pct > 0):
        raise MeasureError(f"offset must be positive, not {offset_pct!r}")
    zero, above, below = 2 * np.pi * phases
    shifts = wrapped_ui(np.array([above - zero, below - zero]) / (2 * np.pi))
    if min(abs(shifts)) < least_ui:
        raise MeasureError(f"phase shifts {shifts[0]:.2g} and {shifts[1]:.2g} UI: the range is unresolved")
    if shifts[0] * shifts[1] > 0:
        raise MeasureError(f"both offsets move the phase the same way ({shifts[0]:+.3f}, {shifts[1]:+.3f} UI)")

    # origin K from sin(above - K) + sin(below - K) = 2 sin(zero - K), which equal steps demand
    half = (above - below) / 2
    centre = (above + below) / 2
    origin = np.arctan2(np.sin(zero) - np.sin(centre) * np.cos(half),
                        np.cos(zero) - np.cos(centre) * np.cos(half))
    best = None
    for candidate in (origin, origin + np.pi):
        margin = min(np.cos(phases * 2 * np.pi - candidate))
        if best is None or margin > best[1]:
            best = (candidate, margin)
    origin = best[0]
    if best[1] <= 0:
        raise MeasureError("the three phases fit no stable Adler lock")
    step = np.sin(above - origin) - np.sin(zero - origin)
    if abs(step) < 1e-9:
        raise MeasureError("locked phases do not move with the offset")
    half_width = offset_pct / step
    middle = -np.sin(zero - origin) * half_width
    half_width = abs(half_width)
    return float(half_width + middle), float(half_width - middle)


def sampled_fraction(t, v, times, level):
    """Fraction of the instants `times` at which v lies above level."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0:
        raise MeasureError("no sampling instant")
    t = np.asarray(t, dtype=float)
    if times.min() < t[0] or times.max() > t[-1]:
        raise MeasureError("sampling instants fall outside the record")
    return float(np.mean(np.interp(times, t, v) > level))
