import numpy as np
import pytest

from measure import MeasureError
from measure import budget

UI = 800e-12
STEPS = 64
JITTER = 0.02
TARGET = 1e-12
OFFSETS = np.arange(-1.0, 1.0 + 1e-9, 0.002)


def square_wave(levels, amplitude=0.1):
    """PAM4 levels held for a UI each with vertical edges, symbol k from k UI."""
    t = (np.arange(len(levels) * STEPS) + 0.5) * UI / STEPS
    return t, np.repeat(np.asarray(levels, dtype=float), STEPS) * amplitude


def middle_eye(levels, instants, noise=1e-6, jitter=JITTER):
    t, v = square_wave(levels)
    tubs = budget.bathtub(t, v, instants, levels[2:-2], [-0.2, 0.0, 0.2], UI, noise, jitter, OFFSETS)
    return tubs[1]


def alternating(count):
    return np.array([1, -1] * (count // 2))


def test_ideal_eye_width_with_random_jitter():
    """Every symbol changes sign, so each edge carries density 1: width 1 - 2 (0.02) Q^-1(1e-12)."""
    levels = alternating(200)
    instants = (np.arange(2, 198) + 0.5) * UI
    rates = middle_eye(levels, instants)
    left, right = budget.opening(OFFSETS, rates, TARGET)
    assert right - left == pytest.approx(1 - 2 * JITTER * 7.0345, abs=0.004)
    assert budget.ideal_width_ui(JITTER, TARGET) == pytest.approx(0.7186, abs=1e-3)


def test_late_clock_loses_margin_on_its_own_side():
    levels = alternating(200)
    instants = (np.arange(2, 198) + 0.5 + 0.1) * UI
    rates = middle_eye(levels, instants)
    margin, centre = budget.margin(OFFSETS, rates, TARGET)
    half = (1 - 2 * JITTER * 7.0345) / 2
    assert margin == pytest.approx(2 * (half - 0.1), abs=0.004)
    assert centre == pytest.approx(-0.1, abs=0.002)


def test_half_density_edges_widen_the_eye():
    """Random data changes at half the edges, so the rate at an edge is halved."""
    rng = np.random.default_rng(5)
    levels = rng.choice([-1, 1], 4000)
    instants = (np.arange(2, 3998) + 0.5) * UI
    rates = middle_eye(levels, instants)
    left, right = budget.opening(OFFSETS, rates, TARGET)
    density = np.mean(levels[1:] != levels[:-1])
    assert right - left == pytest.approx(budget.ideal_width_ui(JITTER, TARGET, density), abs=0.004)


def test_noise_alone_gives_the_gaussian_tail():
    """A level 14.07 mV above its threshold with 2 mV rms noise errs at Q(7.034) = 1e-12."""
    values = np.full((1, 10), 0.01407)
    rate = budget.error_rate(values, np.full(10, 1), 0.0, 0.002, upper=1)
    assert rate[0] == pytest.approx(1e-12, rel=0.05)
    below = budget.error_rate(-values, np.full(10, -1), 0.0, 0.002, upper=1)
    assert below[0] == pytest.approx(1e-12, rel=0.05)


def test_jitter_spreads_a_step_as_the_normal_tail():
    offsets = np.arange(-0.5, 0.5 + 1e-9, 0.001)
    step = (offsets > 0.0105).astype(float)      # edge halfway between two offsets
    spread = budget.with_random_jitter(offsets, step, 0.02)
    at = int(np.argmin(np.abs(offsets + 0.1)))
    assert spread[at] == pytest.approx(budget.q_function(0.1105 / 0.02), rel=0.02)
    assert spread[-at - 1] == pytest.approx(1 - budget.q_function(0.0895 / 0.02), rel=1e-3)


def test_peak_distortion_known_cursors():
    """Main 1, pre 0.1, post 0.2: the worst PAM4 eye is 2 - 6 (0.3) = 0.2 of a unit."""
    pulse = np.zeros(5 * 4)
    pulse[4 * 1] = 0.1
    pulse[4 * 2] = 1.0
    pulse[4 * 3] = 0.2
    openings, best = budget.peak_distortion(pulse, 4)
    assert best == 0
    assert openings[0] == pytest.approx(0.2)
    assert budget.peak_distortion_width_ui(pulse, 4) == pytest.approx(0.25)


def test_closed_eye_raises():
    rates = np.full(OFFSETS.size, 1e-3)
    with pytest.raises(MeasureError, match="never reaches"):
        budget.opening(OFFSETS, rates, TARGET)


@pytest.mark.parametrize("change, message", [
    (lambda t, v, i: (t, np.where(np.arange(v.size) == 9, np.nan, v), i), "not finite"),
    (lambda t, v, i: (t[:-1], v, i), "one a value"),
    (lambda t, v, i: (t, v, i + 1e-6), "outside the wave"),
    (lambda t, v, i: (t, "garbled", i), "not numeric"),
])
def test_garbled_input_fails(change, message):
    levels = alternating(40)
    t, v = square_wave(levels)
    instants = (np.arange(2, 38) + 0.5) * UI
    t, v, instants = change(t, v, instants)
    with pytest.raises(MeasureError, match=message):
        budget.bathtub(t, v, instants, levels[2:-2], [-0.2, 0.0, 0.2], UI, 0.002, JITTER, OFFSETS)


def test_levels_must_be_pam4():
    with pytest.raises(MeasureError, match="PAM4"):
        budget.error_rate(np.zeros((1, 3)), [1, 2, 3], 0.0, 0.002, upper=1)


def test_jitter_finer_than_the_step_is_refused():
    with pytest.raises(MeasureError, match="finer"):
        budget.with_random_jitter(np.arange(0, 1, 0.1), np.zeros(10), 0.01)
