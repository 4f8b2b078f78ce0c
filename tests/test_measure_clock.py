import numpy as np
import pytest

from measure import MeasureError
from measure.clock import ddj_ui, settle_check

UI = 800e-12


def grid(count, period=2 * UI, start=3.1e-9):
    return start + period * np.arange(count)


def steps(count):
    """+1 -1 -1 +1 repeated, orthogonal to both the offset and the period of the fit."""
    return np.resize([1.0, -1.0, -1.0, 1.0], count)


def test_ddj_of_known_deviation():
    deviation = 0.03 * UI * steps(80)
    assert ddj_ui(grid(80) + deviation, UI) == pytest.approx(0.06, rel=1e-3)


def test_ddj_fits_the_period():
    assert ddj_ui(grid(80, 2 * UI * 1.015), UI) == pytest.approx(0.0, abs=1e-6)
    assert ddj_ui(grid(80, 2 * 625e-12), 625e-12) == pytest.approx(0.0, abs=1e-6)


def test_ddj_at_another_rate():
    ui = 625e-12
    deviation = 0.05 * ui * steps(60)
    assert ddj_ui(grid(60, 2 * ui) + deviation, ui) == pytest.approx(0.10, rel=1e-3)


def test_ddj_bad_clock_raises():
    with pytest.raises(MeasureError):
        ddj_ui(grid(80, 2 * UI * 1.03), UI)
    with pytest.raises(MeasureError):
        ddj_ui(np.delete(grid(80), 40), UI)
    with pytest.raises(MeasureError):
        ddj_ui(grid(2), UI)
    with pytest.raises(MeasureError):
        ddj_ui(grid(80)[::-1], UI)


def phases_to_times(phase_ui):
    """Ring crossings, one a ring period, at the given phase modulo 2 UI."""
    return (2 * np.arange(len(phase_ui)) + np.asarray(phase_ui)) * UI


def test_settled_phase_across_the_wrap():
    rng = np.random.default_rng(7)
    phase = 1.995 + 0.004 * rng.standard_normal(300)
    times = phases_to_times(phase)
    ok, deviation = settle_check(times, UI, times[200], times[-1])
    assert ok
    assert abs(deviation - (phase[200] - np.mean(phase[200:]))) < 1e-3


def test_unsettled_phase_fails_with_sign():
    phase = np.full(300, 0.7)
    phase[:201] += 0.05 * np.exp(-np.arange(201) / 400) / np.exp(-200 / 400)
    times = phases_to_times(phase)
    ok, deviation = settle_check(times, UI, times[200] + 0.3 * UI, times[-1])
    assert not ok
    assert deviation == pytest.approx(0.05, abs=2e-3)

    times = phases_to_times(1.4 - (phase - 0.7))
    ok, deviation = settle_check(times, UI, times[200], times[-1])
    assert not ok
    assert deviation == pytest.approx(-0.05, abs=2e-3)


def test_tolerance_is_applied():
    phase = np.full(300, 1.0)
    phase[200] = 1.015
    times = phases_to_times(phase)
    assert settle_check(times, UI, times[200], times[-1])[0]
    assert not settle_check(times, UI, times[200], times[-1], tolerance_ui=0.01)[0]


def test_settle_cannot_measure_raises():
    drifting = phases_to_times(np.mod(0.03 * np.arange(300), 2.0))
    with pytest.raises(MeasureError):
        settle_check(drifting, UI, drifting[200], drifting[-1])
    times = phases_to_times(np.full(300, 0.5))
    with pytest.raises(MeasureError):
        settle_check(times, UI, times[-1] + 10 * UI, times[-1] + 100 * UI)
    with pytest.raises(MeasureError):
        settle_check(times, UI, times[200], times[100])
