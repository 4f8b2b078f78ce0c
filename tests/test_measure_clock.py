import numpy as np
import pytest

from measure import MeasureError
from measure.clock import ddj_banks_ui, ddj_ui, settle_check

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


def test_ddj_of_both_banks_sees_the_odd_bank():
    even = grid(80)
    odd = grid(80, start=3.1e-9 + 1.03 * UI)
    odd[37] += 0.07 * UI
    assert ddj_ui(even, UI) == pytest.approx(0.0, abs=1e-6)
    assert ddj_banks_ui(even, odd, UI) == pytest.approx(0.07, abs=2e-3)
    assert ddj_banks_ui(odd, even, UI) == pytest.approx(0.07, abs=2e-3)


def test_ddj_of_both_banks_fits_one_period_and_two_offsets():
    even = grid(80, 2 * UI * 1.01)
    odd = grid(80, 2 * UI * 1.01, start=3.1e-9 + 0.96 * UI)
    assert ddj_banks_ui(even, odd, UI) == pytest.approx(0.0, abs=1e-6)
    deviation = 0.02 * UI * steps(80)
    assert ddj_banks_ui(even + deviation, odd - deviation, UI) == pytest.approx(0.04, rel=1e-2)


def test_ddj_of_both_banks_bad_clock_raises():
    with pytest.raises(MeasureError):
        ddj_banks_ui(grid(80), np.delete(grid(80, start=4e-9), 30), UI)
    with pytest.raises(MeasureError):
        ddj_banks_ui(grid(80, 2 * UI * 1.03), grid(80, 2 * UI * 1.03, start=4e-9), UI)
    with pytest.raises(MeasureError):
        ddj_banks_ui(grid(80), grid(2), UI)


def phases_to_times(phase_ui):
    """Ring crossings, one a ring period, at the given phase modulo 2 UI."""
    return (2 * np.arange(len(phase_ui)) + np.asarray(phase_ui)) * UI


def test_settled_ring_with_pattern_jitter_passes():
    # 0.06 UI peak to peak, with the crossing at t_lock on the worst position
    phase = 1.995 + 0.03 * steps(300)
    times = phases_to_times(phase)
    ok, deviation = settle_check(times, UI, times[200] - 0.1 * UI, times[-1])
    assert ok
    assert abs(deviation) < 2e-3


def test_acquisition_tail_fails_with_sign():
    decay = 0.05 * np.exp(-np.clip(np.arange(300) - 200, 0, None) / 12.0)
    times = phases_to_times(0.7 + decay)
    ok, deviation = settle_check(times, UI, times[200] - 0.1 * UI, times[-1])
    assert not ok
    expected = np.mean(decay[200:216]) - np.mean(decay[-16:])
    assert deviation == pytest.approx(expected, abs=1e-3)

    times = phases_to_times(1.9 - decay)
    ok, deviation = settle_check(times, UI, times[200] - 0.1 * UI, times[-1])
    assert not ok
    assert deviation == pytest.approx(-expected, abs=1e-3)


def test_settle_across_the_wrap_and_tolerance():
    phase = np.full(300, 1.998)
    phase[200:216] += 0.015
    times = phases_to_times(np.mod(phase, 2.0))
    ok, deviation = settle_check(times, UI, times[200] - 0.1 * UI, times[-1])
    assert ok
    assert deviation == pytest.approx(0.015, abs=1e-3)
    assert not settle_check(times, UI, times[200] - 0.1 * UI, times[-1], tolerance_ui=0.01)[0]


def test_settle_cannot_measure_raises():
    drifting = phases_to_times(np.mod(0.03 * np.arange(300), 2.0))
    with pytest.raises(MeasureError):
        settle_check(drifting, UI, drifting[200], drifting[-1])
    times = phases_to_times(np.full(300, 0.5))
    with pytest.raises(MeasureError):
        settle_check(times, UI, times[-1] + 10 * UI, times[-1] + 100 * UI)
    with pytest.raises(MeasureError):
        settle_check(times, UI, times[200], times[100])
    with pytest.raises(MeasureError):
        settle_check(times, UI, times[290], times[-1])
    with pytest.raises(MeasureError):
        settle_check(times[:250], UI, times[200], times[-1])
