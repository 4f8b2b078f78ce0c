import numpy as np
import pytest
from scipy.integrate import solve_ivp

from measure import MeasureError
from measure.lock import (held, lock_range_pct, locked_phase_ui, phase_ui, referred_phase_ui, sampled_fraction,
                          side_ranges_pct, slips, wrapped_ui)

UI = 800e-12
RANGE_PCT = 1.15
OFFSET_PCT = 1.05


def ring_crossings(offset_pct, range_pct, length_ui=1500, start=0.3, delay_ui=0.37, centre_pct=0.0):
    """Rising crossings of a ring injected at the data rate, from Adler's equation.

    psi is the phase of the ring's second harmonic against the injection in radians, with time in
    UI: d(psi)/dt = 2 pi (offset - centre - range sin(psi)). The ring crosses when t + psi / 2 pi is
    even. centre_pct moves the lock window off the free-running frequency.
    """
    def adler(_, psi):
        return 2 * np.pi * (offset_pct - centre_pct - range_pct * np.sin(psi)) / 100

    grid = np.linspace(0, length_ui, 40 * length_ui + 1)
    psi = solve_ivp(adler, (0, length_ui), [start], t_eval=grid, rtol=1e-10, atol=1e-12).y[0]
    cycles = grid + psi / (2 * np.pi) + delay_ui
    targets = np.arange(np.ceil(cycles[0] / 2) * 2, cycles[-1], 2.0)
    return np.interp(targets, cycles, grid) * UI


def locked_phase(times):
    return locked_phase_ui(times, UI, 0.0, times[-100], times[-1])


def test_phase_ui():
    times = np.array([0.25, 2.25, 3.9, 7.0]) * UI + 1e-9
    assert phase_ui(times, UI, 1e-9) == pytest.approx([0.25, 0.25, 0.9, 0.0], abs=1e-9)
    with pytest.raises(MeasureError):
        phase_ui([], UI, 0.0)


def test_range_from_adler():
    plus = locked_phase(ring_crossings(OFFSET_PCT, RANGE_PCT))
    minus = locked_phase(ring_crossings(-OFFSET_PCT, RANGE_PCT))
    assert lock_range_pct(plus, minus, OFFSET_PCT) == pytest.approx(RANGE_PCT, rel=0.02)
    assert lock_range_pct(minus, plus, OFFSET_PCT) == pytest.approx(RANGE_PCT, rel=0.02)
    assert lock_range_pct(-plus, -minus, OFFSET_PCT) == pytest.approx(RANGE_PCT, rel=0.02)


def test_wider_range_from_adler():
    plus = locked_phase(ring_crossings(0.5, 3.0))
    minus = locked_phase(ring_crossings(-0.5, 3.0))
    assert lock_range_pct(plus, minus, 0.5) == pytest.approx(3.0, rel=0.02)


def test_range_wraps_the_difference():
    assert lock_range_pct(0.95, 0.05, 1.0) == pytest.approx(1.0 / np.sin(0.1 * np.pi))
    assert lock_range_pct(0.5, 0.0, 1.0) == pytest.approx(1.0)


def test_locked_phase_across_the_wrap():
    times = (2 * np.arange(100) + np.resize([0.99, 0.01, 0.98, 0.03], 100)) * UI
    assert locked_phase_ui(times, UI, 0.0, 0.0, times[-1]) == pytest.approx(0.0025, abs=1e-4)
    times = (2 * np.arange(100) + np.resize([0.29, 0.31], 100)) * UI + 1e-9
    assert locked_phase_ui(times, UI, 1e-9, 0.0, times[-1]) == pytest.approx(0.30, abs=1e-4)
    drifting = (2 * np.arange(100) + 0.05 * np.arange(100)) * UI
    with pytest.raises(MeasureError):
        locked_phase_ui(drifting, UI, 0.0, 0.0, drifting[-1])
    with pytest.raises(MeasureError):
        locked_phase_ui(times, UI, 0.0, times[-1] + UI, times[-1] + 9 * UI)


def test_range_cannot_measure_raises():
    with pytest.raises(MeasureError):
        lock_range_pct(0.3, 0.3, 1.05)
    with pytest.raises(MeasureError):
        lock_range_pct(0.3, 1.3, 1.05)
    with pytest.raises(MeasureError):
        lock_range_pct(0.3, np.nan, 1.05)
    with pytest.raises(MeasureError):
        lock_range_pct(0.3, 0.1, 0.0)


def test_held_inside_the_range():
    for offset in (OFFSET_PCT, -OFFSET_PCT):
        times = ring_crossings(offset, RANGE_PCT)
        assert slips(times[200:], UI, 0.0) == 0
        ok, count, spread = held(times, UI, 0.0, 400 * UI, times[-1], 0.01)
        assert ok and count == 0 and spread < 0.01


def test_slips_beyond_the_range():
    for offset in (1.5, -1.5):
        times = ring_crossings(offset, RANGE_PCT)
        # beat period 100 / sqrt(1.5^2 - 1.15^2) = 104 UI
        assert 12 <= slips(times, UI, 0.0) <= 15
        ok, count, _ = held(times, UI, 0.0, 400 * UI, times[-1], 0.01)
        assert not ok and count >= 9


def test_slip_count_both_ways():
    phase = np.concatenate([np.linspace(0, 2.3, 200), np.linspace(2.3, 0.9, 100)])
    times = (2 * np.arange(300) + phase) * UI
    assert slips(times, UI, 0.0) == 2 + 1
    assert slips(times[:150], UI, 0.0) == 2


def test_held_cannot_measure_raises():
    times = ring_crossings(OFFSET_PCT, RANGE_PCT)
    stopped = times[times < 800 * UI]
    with pytest.raises(MeasureError):
        held(stopped, UI, 0.0, 400 * UI, 1400 * UI, 0.01)
    with pytest.raises(MeasureError):
        held(np.delete(times, 500), UI, 0.0, 400 * UI, times[-1], 0.01)
    with pytest.raises(MeasureError):
        held(times, UI, 0.0, 900 * UI, 400 * UI, 0.01)


# PER-SIDE RANGE

PULSE_DELAY_UI = 0.21


def pulse_times(length_ui=1500, delay_ui=PULSE_DELAY_UI, seed=3):
    """Pulses at a random half of the UI bounds after a fixed delay, with 0.05 UI of dispersion."""
    rng = np.random.default_rng(seed)
    slots = np.flatnonzero(rng.random(length_ui) < 0.5)
    return (slots + delay_ui + rng.uniform(-0.025, 0.025, len(slots))) * UI


def referred(offset_pct, range_pct, centre_pct=0.0, delay_ui=PULSE_DELAY_UI):
    ring = ring_crossings(offset_pct, range_pct, centre_pct=centre_pct, delay_ui=0.37 - delay_ui)
    return referred_phase_ui(ring, pulse_times(delay_ui=delay_ui), UI, 800 * UI, 1400 * UI)


def sides(range_pct, centre_pct=0.0, offset_pct=OFFSET_PCT):
    phases = [referred(offset, range_pct, centre_pct) for offset in (0.0, offset_pct, -offset_pct)]
    return side_ranges_pct(*phases, offset_pct)


def test_referred_phase_takes_out_the_pulse_delay():
    first = referred(OFFSET_PCT, RANGE_PCT, delay_ui=0.1)
    second = referred(OFFSET_PCT, RANGE_PCT, delay_ui=0.3)
    assert abs((first - second + 0.5) % 1.0 - 0.5) < 2e-3


def test_side_ranges_known_answer():
    zero = 0.42
    shift = np.arcsin(OFFSET_PCT / 1.2) / (2 * np.pi)
    assert side_ranges_pct(zero, zero - shift, zero + shift, OFFSET_PCT) == pytest.approx((1.2, 1.2))
    assert sides(RANGE_PCT) == pytest.approx((RANGE_PCT, RANGE_PCT), rel=0.02)


def test_side_ranges_off_centre_window():
    # 0.3 % off centre with a true 1.2 % smaller side: the symmetric formula reads 1.43
    above, below = sides(1.5, centre_pct=-0.3)
    assert above == pytest.approx(1.2, rel=0.02)
    assert below == pytest.approx(1.8, rel=0.02)
    phases = [referred(offset, 1.5, -0.3) for offset in (OFFSET_PCT, -OFFSET_PCT)]
    assert lock_range_pct(*phases, OFFSET_PCT) == pytest.approx(1.43, abs=0.02)


def test_side_ranges_both_orders():
    assert sides(1.5, centre_pct=0.3) == pytest.approx((1.8, 1.2), rel=0.02)
    assert sides(1.5, centre_pct=-0.3) == pytest.approx((1.2, 1.8), rel=0.02)
    assert sides(3.0, centre_pct=0.8, offset_pct=0.5) == pytest.approx((3.8, 2.2), rel=0.02)


def test_side_ranges_cannot_measure_raises():
    with pytest.raises(MeasureError):
        side_ranges_pct(0.3, np.nan, 0.2, OFFSET_PCT)
    with pytest.raises(MeasureError):
        side_ranges_pct(0.3, 0.3, 0.2, OFFSET_PCT)
    with pytest.raises(MeasureError):
        side_ranges_pct(0.3, 0.35, 0.4, OFFSET_PCT)
    with pytest.raises(MeasureError):
        side_ranges_pct(0.3, 0.4, 0.2, 0.0)
    with pytest.raises(MeasureError):
        referred_phase_ui(ring_crossings(0.0, RANGE_PCT), [], UI, 800 * UI, 1400 * UI)
    with pytest.raises(MeasureError):
        referred_phase_ui(ring_crossings(0.0, RANGE_PCT), np.arange(1500) * 1.37 * UI, UI, 800 * UI, 1400 * UI)


def test_sampled_fraction():
    t = np.linspace(0, 10e-9, 1001)
    v = np.where(t < 7.5e-9, 1.8, 0.0)
    assert sampled_fraction(t, v, np.arange(1, 10) * 1e-9, 0.9) == pytest.approx(7 / 9)
    with pytest.raises(MeasureError):
        sampled_fraction(t, v, [], 0.9)
    with pytest.raises(MeasureError):
        sampled_fraction(t, v, [11e-9], 0.9)


def test_wander_beyond_the_spread_is_not_held():
    # 0.4 UI of slow wander, never half a UI from its start, so no slip is counted
    index = np.arange(700)
    phase = 0.3 + 0.2 * np.sin(2 * np.pi * index / 350)
    times = (2 * index + phase) * UI
    ok, count, spread = held(times, UI, 0.0, 100 * UI, times[-1], 0.3)
    assert count == 0
    assert spread == pytest.approx(0.4, abs=0.01)
    assert not ok
    assert held(times, UI, 0.0, 100 * UI, times[-1], 0.45)[0]


def test_wrapped_ui_keeps_sign_and_wraps():
    assert wrapped_ui(0.3) == pytest.approx(0.3)
    assert wrapped_ui(-0.3) == pytest.approx(-0.3)
    assert wrapped_ui(0.7) == pytest.approx(-0.3)
    assert wrapped_ui(-0.7) == pytest.approx(0.3)
    assert wrapped_ui(2.25) == pytest.approx(0.25)
