import numpy as np
import pytest

from measure import MeasureError
from measure.eye import (edge_times_10_90, eye_centre, eye_openings, full_swing_times,
                         open_eye_width)
from measure.prbs import pam4_symbols

UI = 800e-12
LAUNCH = 2e-9
LATENCY = 435e-12
DELAYS = np.arange(0, 1.5e-9, 5e-12)
LEVEL = {-3: -0.30, -1: -0.10, 1: 0.10, 3: 0.30}


def waveform(symbols, spread):
    """Piecewise linear through level + deviation at each symbol's centre, so the eye peaks there.

    The deviation alternates in sign between successive symbols of a level, so the level's extremes
    are exactly level - spread and level + spread.
    """
    seen = {level: 0 for level in LEVEL}
    values = []
    for symbol in symbols:
        sign = 1 if seen[symbol] % 2 == 0 else -1
        seen[symbol] += 1
        values.append(LEVEL[symbol] + sign * spread[symbol])
    t = LAUNCH + LATENCY + UI * np.arange(len(symbols))
    return np.concatenate(([0.0], t, [t[-1] + 3e-9])), np.array([0.0] + values + [0.0])


SYMBOLS = pam4_symbols(200).astype(int)


@pytest.mark.parametrize("spread, worst_name, openings", [
    ({-3: 0.02, -1: 0.01, 1: 0.03, 3: 0.005}, "middle", (0.170, 0.160, 0.165)),
    ({-3: 0.03, -1: 0.02, 1: 0.01, 3: 0.005}, "low", (0.150, 0.170, 0.185)),
    ({-3: 0.005, -1: 0.01, 1: 0.02, 3: 0.03}, "high", (0.185, 0.170, 0.150)),
])
def test_openings_and_phase(spread, worst_name, openings):
    t, v = waveform(SYMBOLS, spread)
    eye = eye_openings(t, v, UI, SYMBOLS, LAUNCH, (20, 179), DELAYS)
    assert (eye["low"], eye["middle"], eye["high"]) == pytest.approx(openings, abs=1e-9)
    assert eye["worst"] == pytest.approx(eye[worst_name], abs=1e-12)
    assert eye["worst"] == pytest.approx(min(openings), abs=1e-9)
    assert eye["delay"] == pytest.approx(LATENCY, abs=1e-15)
    assert eye["medians"] == pytest.approx(LEVEL, abs=0.031)
    assert eye["medians"][3] > eye["medians"][1] > eye["medians"][-1] > eye["medians"][-3]


def test_closed_eye_is_negative():
    t, v = waveform(SYMBOLS, {-3: 0.02, -1: 0.12, 1: 0.12, 3: 0.02})
    eye = eye_openings(t, v, UI, SYMBOLS, LAUNCH, (20, 179), DELAYS)
    assert eye["middle"] == pytest.approx(-0.04, abs=1e-9)
    assert eye["worst"] < 0


def test_inverted_input_is_closed():
    t, v = waveform(SYMBOLS, {level: 0.01 for level in LEVEL})
    eye = eye_openings(t, -v, UI, SYMBOLS, LAUNCH, (20, 179), DELAYS)
    assert eye["worst"] < 0


def test_eye_cannot_measure_raises():
    t, v = waveform(SYMBOLS, {level: 0.01 for level in LEVEL})
    window = (20, 179)
    no_plus3 = np.where(SYMBOLS == 3, 1, SYMBOLS)
    with pytest.raises(MeasureError):
        eye_openings(t, v, UI, no_plus3, LAUNCH, window, DELAYS)
    with pytest.raises(MeasureError):
        eye_openings(t, v, UI, SYMBOLS, LAUNCH, (20, 250), DELAYS)
    with pytest.raises(MeasureError):
        eye_openings(t[:150], v[:150], UI, SYMBOLS, LAUNCH, window, DELAYS)
    with pytest.raises(MeasureError):
        eye_openings(t, v, UI, SYMBOLS, LAUNCH, window, [])


def test_edge_times():
    t = np.array([0, 1, 1.2, 3, 3.3, 5, 5.1, 5.15, 7]) * 1e-9
    v = np.array([-0.3, -0.3, 0.3, 0.3, -0.3, -0.3, -0.05, -0.3, -0.3])
    rise, fall = edge_times_10_90(t, v, -0.3, 0.3)
    assert rise == pytest.approx([160e-12])
    assert fall == pytest.approx([240e-12])
    with pytest.raises(MeasureError):
        edge_times_10_90(t[:3], v[:3], -0.3, 0.3)
    with pytest.raises(MeasureError):
        edge_times_10_90(t, v, 0.3, -0.3)


def trapezoid_eye(centre, half_width):
    """A PAM4 wave whose openings fall off linearly from their peak at `centre` after launch."""
    t = LAUNCH + np.arange(-200, len(SYMBOLS) * 200 + 600) * UI / 200
    k = np.floor((t - LAUNCH) / UI).astype(int)
    phase = (t - LAUNCH) - k * UI
    shrink = np.clip(1 - np.abs(phase - centre) / half_width, -1, 1)
    levels = np.array([LEVEL[int(s)] for s in SYMBOLS])
    level = np.where((k >= 0) & (k < len(SYMBOLS)), levels[np.clip(k, 0, len(SYMBOLS) - 1)], 0.0)
    return t, level * (0.5 + 0.5 * shrink)


@pytest.mark.parametrize("centre", [300e-12, 500e-12])
def test_eye_centre_finds_the_middle_of_the_open_run(centre):
    t, v = trapezoid_eye(centre, 250e-12)
    found, width = eye_centre(t, v, UI, SYMBOLS, LAUNCH, (20, 150), np.arange(0, UI, 5e-12))
    assert found == pytest.approx(centre, abs=6e-12)
    assert 0.2 * UI < width < UI


def two_run_eye(wide_centre, narrow_centre):
    """Openings with two separate open runs, 300 ps and 120 ps wide at half the best opening."""
    t = LAUNCH + np.arange(-200, len(SYMBOLS) * 200 + 600) * UI / 200
    k = np.floor((t - LAUNCH) / UI).astype(int)
    phase = (t - LAUNCH) - k * UI
    shrink = np.maximum(1 - np.abs(phase - wide_centre) / 150e-12,
                        1 - np.abs(phase - narrow_centre) / 60e-12)
    shrink = np.clip(shrink, -1, 1)
    levels = np.array([LEVEL[int(s)] for s in SYMBOLS])
    level = np.where((k >= 0) & (k < len(SYMBOLS)), levels[np.clip(k, 0, len(SYMBOLS) - 1)], 0.0)
    return t, level * (0.5 + 0.5 * shrink)


@pytest.mark.parametrize("wide, narrow", [(200e-12, 620e-12), (600e-12, 180e-12)])
def test_eye_centre_takes_the_widest_of_two_runs(wide, narrow):
    t, v = two_run_eye(wide, narrow)
    found, width = eye_centre(t, v, UI, SYMBOLS, LAUNCH, (20, 150), np.arange(0, UI, 5e-12))
    assert found == pytest.approx(wide, abs=6e-12)
    assert width == pytest.approx(300e-12, abs=15e-12)


def test_eye_centre_closed_eye_raises():
    t, v = waveform(SYMBOLS, {-3: 0.2, -1: 0.2, 1: 0.2, 3: 0.2})
    with pytest.raises(MeasureError):
        eye_centre(t, v, UI, SYMBOLS, LAUNCH, (20, 150), DELAYS)


def ramps(symbols, levels, rise, fall):
    """Straight ramps from level to level, each starting at the launch of its symbol."""
    t, v = [0.0], [levels[symbols[0]]]
    for index in range(1, len(symbols)):
        before, after = levels[symbols[index - 1]], levels[symbols[index]]
        if after != before:
            begin = LAUNCH + index * UI
            t += [begin, begin + (rise if after > before else fall)]
            v += [before, after]
    t.append(LAUNCH + (len(symbols) + 2) * UI)
    v.append(levels[symbols[-1]])
    return np.array(t), np.array(v)


WINDOW = (20, 179)


@pytest.mark.parametrize("rise, fall", [(0.25, 0.5), (0.5, 0.25)])
def test_full_swing_times(rise, fall):
    t, v = ramps(SYMBOLS, LEVEL, rise * UI, fall * UI)
    times = full_swing_times(t, v, UI, SYMBOLS, LAUNCH, WINDOW, 0.6 * UI, -0.3, 0.3)

    # a straight ramp spends 0.8 of its length between 10 and 90%
    into = SYMBOLS[WINDOW[0] + 1:WINDOW[1] + 1]
    before = SYMBOLS[WINDOW[0]:WINDOW[1]]
    swings = into[before * into == -9]
    assert len(swings) > 10 and set(swings) == {-3, 3}
    assert times == pytest.approx(np.where(swings == 3, 0.8 * rise, 0.8 * fall), abs=1e-9)
    assert np.max(times) == pytest.approx(0.8 * max(rise, fall), abs=1e-9)


def test_full_swing_times_skip_climbs():
    symbols = [-3, -3, 1, 3, 3, -3, -3, 3, 1, -3, -3, -1, 3, 3, 3]
    t, v = ramps(symbols, LEVEL, 0.25 * UI, 0.5 * UI)
    times = full_swing_times(t, v, UI, symbols, LAUNCH, (1, 13), 0.6 * UI, -0.3, 0.3)
    assert times == pytest.approx([0.4, 0.2], abs=1e-9)

    # level pairing alone takes each climb for one slow edge
    rise, fall = edge_times_10_90(t, v, -0.3, 0.3)
    assert rise / UI == pytest.approx([1.1375, 0.2, 1.1375], abs=1e-9)
    assert fall / UI == pytest.approx([0.4, 1.275], abs=1e-9)


def test_full_swing_times_cannot_measure_raises():
    t, v = ramps(SYMBOLS, LEVEL, 0.25 * UI, 0.5 * UI)
    args = (UI, SYMBOLS, LAUNCH, WINDOW, 0.6 * UI)
    garbled = SYMBOLS.copy()
    garbled[100] = 2
    bad = v.copy()
    bad[50] = np.nan
    with pytest.raises(MeasureError, match="incomplete"):
        full_swing_times(t, v, *args, -0.3, 0.5)
    with pytest.raises(MeasureError):
        full_swing_times(t, v, *args, 0.3, -0.3)
    with pytest.raises(MeasureError, match="no one-symbol swing"):
        full_swing_times(t, v, UI, [-3, -3, 1, 3, 3], LAUNCH, (0, 4), 0.6 * UI, -0.3, 0.3)
    with pytest.raises(MeasureError):
        full_swing_times(t, v, UI, garbled, LAUNCH, WINDOW, 0.6 * UI, -0.3, 0.3)
    with pytest.raises(MeasureError):
        full_swing_times(t, v, UI, SYMBOLS, LAUNCH, (20, 250), 0.6 * UI, -0.3, 0.3)
    with pytest.raises(MeasureError):
        full_swing_times(t, bad, *args, -0.3, 0.3)
    with pytest.raises(MeasureError, match="before the record"):
        full_swing_times(t[100:], v[100:], *args, -0.3, 0.3)
    with pytest.raises(MeasureError):
        full_swing_times(t, v, 0.0, SYMBOLS, LAUNCH, WINDOW, 0.6 * UI, -0.3, 0.3)


# -1 and +1 set apart unequally, so the low or the high eye opens last (at 0.8 of the ramp)
@pytest.mark.parametrize("levels", [
    {-3: -0.30, -1: -0.15, 1: 0.10, 3: 0.30},
    {-3: -0.30, -1: -0.10, 1: 0.15, 3: 0.30},
])
def test_open_eye_width(levels):
    t, v = ramps(SYMBOLS, levels, 0.81 * UI, 0.81 * UI)
    delays = np.arange(0, 1.5 * UI, UI / 100)

    # open from 0.648 to 1.162 UI, so delays 0.65 to 1.16 UI
    for best in (0.7 * UI, 0.9 * UI, 1.15 * UI):
        width = open_eye_width(t, v, UI, SYMBOLS, LAUNCH, WINDOW, delays, best)
        assert width == pytest.approx(0.51, abs=1e-9)


def test_open_eye_width_cannot_measure_raises():
    t, v = ramps(SYMBOLS, LEVEL, 0.81 * UI, 0.81 * UI)
    delays = np.arange(0, 1.5 * UI, UI / 100)
    args = (t, v, UI, SYMBOLS, LAUNCH, WINDOW)
    with pytest.raises(MeasureError, match="closed"):
        open_eye_width(*args, delays, 0.3 * UI)
    with pytest.raises(MeasureError, match="end of the delay sweep"):
        open_eye_width(*args, delays[:100], 0.9 * UI)
    with pytest.raises(MeasureError):
        open_eye_width(*args, delays, 2 * UI)
    with pytest.raises(MeasureError):
        open_eye_width(*args, delays[::-1], 0.9 * UI)
    with pytest.raises(MeasureError):
        open_eye_width(*args, [0.9 * UI], 0.9 * UI)
    with pytest.raises(MeasureError):
        open_eye_width(t, v, UI, SYMBOLS[:150], LAUNCH, WINDOW, delays, 0.9 * UI)
