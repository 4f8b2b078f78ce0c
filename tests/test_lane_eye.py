import numpy as np
import pytest

import lane
from measure import MeasureError, prbs
from measure.eye import clocked_eyes

UI = 800e-12
LAUNCH = 2e-9
CENTRE = 1.5 * UI
SAMPLES = 64


def pam4_wave(symbols, levels, spread):
    """Piecewise-constant wave: symbol k sits at levels[s] + spread[s] * (-1)^k around its centre."""
    t = LAUNCH + np.arange((len(symbols) + 4) * SAMPLES) * UI / SAMPLES
    k = np.clip(np.floor((t - LAUNCH - CENTRE) / UI + 0.5).astype(int), 0, len(symbols) - 1)
    s = symbols[k]
    v = np.array([levels[x] for x in s]) + np.array([spread[x] for x in s]) * np.where(k % 2, -1.0, 1.0)
    return t, v


def centres(count, offset_ui=0.0, first=4):
    return LAUNCH + CENTRE + (np.arange(first, count - 4) + offset_ui) * UI


SYMBOLS = prbs.pam4_symbols(160)
EVEN = {-3: -0.30, -1: -0.10, 1: 0.10, 3: 0.30}


def test_known_eye():
    spread = {-3: 0.01, -1: 0.02, 1: 0.005, 3: 0.0}
    t, v = pam4_wave(SYMBOLS, EVEN, spread)
    eyes = clocked_eyes(t, v, centres(len(SYMBOLS)), UI, SYMBOLS, LAUNCH, CENTRE)
    assert eyes["low"] == pytest.approx((-0.10 - 0.02) - (-0.30 + 0.01))
    assert eyes["middle"] == pytest.approx((0.10 - 0.005) - (-0.10 + 0.02))
    assert eyes["high"] == pytest.approx(0.30 - (0.10 + 0.005))
    assert eyes["worst"] == pytest.approx(eyes["low"])
    assert eyes["samples"] == len(SYMBOLS) - 8
    assert eyes["offset_ui"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("levels, which", [({-3: -0.30, -1: -0.18, 1: 0.10, 3: 0.30}, "low"),
                                           ({-3: -0.30, -1: -0.10, 1: 0.18, 3: 0.30}, "high")])
def test_worst_eye_in_either_place(levels, which):
    t, v = pam4_wave(SYMBOLS, levels, {level: 0.0 for level in levels})
    eyes = clocked_eyes(t, v, centres(len(SYMBOLS)), UI, SYMBOLS, LAUNCH, CENTRE)
    assert eyes["worst"] == pytest.approx(0.12)
    assert eyes[which] == pytest.approx(0.12)


def test_an_instant_off_centre_keeps_its_symbol():
    t, v = pam4_wave(SYMBOLS, EVEN, {level: 0.0 for level in EVEN})
    eyes = clocked_eyes(t, v, centres(len(SYMBOLS), 0.3), UI, SYMBOLS, LAUNCH, CENTRE)
    assert eyes["worst"] == pytest.approx(0.2)
    assert eyes["offset_ui"] == pytest.approx(0.3)


def test_a_centre_one_symbol_out_closes_the_eye():
    t, v = pam4_wave(SYMBOLS, EVEN, {level: 0.0 for level in EVEN})
    eyes = clocked_eyes(t, v, centres(len(SYMBOLS)), UI, SYMBOLS, LAUNCH, CENTRE - UI)
    assert eyes["worst"] < 0


@pytest.mark.parametrize("instants", [[], [np.nan], [LAUNCH - 1e-9], [1.0]])
def test_bad_instants_fail(instants):
    t, v = pam4_wave(SYMBOLS, EVEN, {level: 0.0 for level in EVEN})
    with pytest.raises(MeasureError):
        clocked_eyes(t, v, instants, UI, SYMBOLS, LAUNCH, CENTRE)


def test_a_missing_level_fails():
    symbols = np.where(SYMBOLS == 3, 1, SYMBOLS)
    t, v = pam4_wave(symbols, EVEN, {level: 0.0 for level in EVEN})
    with pytest.raises(MeasureError):
        clocked_eyes(t, v, centres(len(symbols)), UI, symbols, LAUNCH, CENTRE)


def test_garbled_symbols_fail():
    t, v = pam4_wave(SYMBOLS, EVEN, {level: 0.0 for level in EVEN})
    garbled = SYMBOLS.astype(int).copy()
    garbled[10] = 2
    with pytest.raises(MeasureError):
        clocked_eyes(t, v, centres(len(SYMBOLS)), UI, garbled, LAUNCH, CENTRE)


@pytest.mark.parametrize("model, expected", [(0.110, 10.0), (0.090, 10.0), (0.200, 100.0), (0.100, 0.0)])
def test_model_error_in_percent_of_the_transistor_eye(model, expected):
    assert lane.model_error_pct({"worst": model}, {"worst": 0.100}) == pytest.approx(expected)


def test_model_error_is_not_symmetric_in_its_arguments():
    assert lane.model_error_pct({"worst": 0.1}, {"worst": 0.05}) == pytest.approx(100.0)
    assert lane.model_error_pct({"worst": 0.05}, {"worst": 0.1}) == pytest.approx(50.0)


def test_a_closed_transistor_eye_fails():
    with pytest.raises(Exception, match="closed"):
        lane.model_error_pct({"worst": 0.1}, {"worst": -0.01})


def test_transistor_eye_at_the_clock_edges():
    symbols = prbs.pam4_symbols(lane.SETTLE + lane.COUNTED + lane.FLUSH)
    t, v = pam4_wave(symbols, EVEN, {-3: 0.0, -1: 0.0, 1: 0.0, 3: 0.02})
    # clk_e rises on even symbols' centres and clk_o on odd ones', each a two-UI square wave
    phase = ((t - LAUNCH - CENTRE) / UI) % 2
    clk_e = np.where((phase >= 0) & (phase < 1), 1.8, 0.0)
    clk_o = np.where((phase >= 1) & (phase < 2), 1.8, 0.0)
    data = {"cp": (t, v / 2), "cn": (t, -v / 2), "clk_e": (t, clk_e), "clk_o": (t, clk_o)}
    eyes = lane.transistor_eye(data, UI, symbols, LAUNCH, CENTRE)
    assert eyes["samples"] == lane.COUNTED
    assert eyes["high"] == pytest.approx(0.30 - 0.02 - 0.10, abs=1e-9)
    assert eyes["offset_ui"] == pytest.approx(0.0, abs=0.02)


def smooth_pad_period():
    """A clean PAM4 pad wave, one pattern period on the model's step, with softened edges."""
    levels = {-3: -0.2, -1: -0.2 / 3, 1: 0.2 / 3, 3: 0.2}
    symbols = prbs.pattern()
    steps = np.repeat([levels[s] for s in symbols], lane.SAMPLES_PER_UI)
    kernel = np.hanning(lane.SAMPLES_PER_UI // 2)
    wave = np.convolve(np.tile(steps, 3), kernel / kernel.sum(), mode="same")
    return {"pad_period": wave[steps.size:2 * steps.size], "symbols": symbols}


def test_model_eye_follows_the_sampling_phase_codes():
    corner = lane.ROOT / "tests" / "cases" / "logic_corner_tt.txt"
    front = smooth_pad_period()
    worst = [lane.model_eye(corner, front, UI, {"sel": sel, "fine": 2, "pdtrim": 4})["worst"] for sel in range(4)]
    assert 0.05 < max(worst) < 0.2
    assert min(worst) < max(worst) - 0.05
