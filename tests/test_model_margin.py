from pathlib import Path

import numpy as np
import pytest

from measure import prbs
from model.crux_model import Corner
from model_blocks import margin
from model_blocks.runs import SAMPLES_PER_UI

CASES = Path(__file__).resolve().parent / "cases"
UI = 800e-12
EDGE_UI = 0.6
OUTER = 0.2


def flat_corner(tmp_path):
    """The test corner with a flat CTLE and a ring at zero offset."""
    text = (CASES / "model_corner.txt").read_text()
    for key in ("ctle_zero_hz", "ctle_pole1_hz", "ctle_pole2_hz"):
        text = text.replace(f"{key} = ", f"{key} = inf\n# ")
    path = tmp_path / "corner.txt"
    path.write_text(text)
    return Corner(path)


def pattern_front():
    """One PRBS7 period of PAM4 with linear edges of EDGE_UI centred on the symbol boundaries."""
    symbols = prbs.pam4_symbols(prbs.PERIOD)
    levels = symbols * OUTER / 3
    position = np.arange(prbs.PERIOD * SAMPLES_PER_UI) / SAMPLES_PER_UI
    index = np.floor(position).astype(int)
    into = position - index
    previous = np.roll(levels, 1)[index]
    share = np.clip((into + EDGE_UI / 2) / EDGE_UI, 0, 1)
    wave = np.where(into < EDGE_UI / 2, previous + (levels[index] - previous) * share, levels[index])
    # the second half of each edge runs into the next symbol
    following = np.roll(levels, -1)[index]
    late = into > 1 - EDGE_UI / 2
    wave[late] = levels[index][late] + (following - levels[index])[late] * (into[late] - 1 + EDGE_UI / 2) / EDGE_UI
    return {"pad_period": wave, "symbols": symbols}


@pytest.mark.parametrize("sel, expected", [(0, 0.25), (2, -0.25), (3, 0.0)])
def test_sampling_error_follows_the_delays(tmp_path, sel, expected):
    """Pulses reach the ring t_pulse after each crossing and the banks sample t_clock + sel/4 UI
    after that: 450 + 150 ps is 0.75 UI, so sel 0 samples 0.25 UI after the eye centre and sel 3
    at it."""
    corner = flat_corner(tmp_path)
    t, out, symbols = margin.model_wave(corner, pattern_front(), UI)
    result = margin.evaluate(corner, t, out, symbols, UI, (sel, 0, 8))
    assert ((result["error"] - expected + 0.5) % 1.0) - 0.5 == pytest.approx(0.0, abs=0.02)


def test_margin_shrinks_by_twice_the_error(tmp_path):
    corner = flat_corner(tmp_path)
    t, out, symbols = margin.model_wave(corner, pattern_front(), UI)
    centred = margin.evaluate(corner, t, out, symbols, UI, (3, 0, 8))
    late = margin.evaluate(corner, t, out, symbols, UI, (0, 0, 8))
    assert centred["margin"] > 0.2
    assert centred["margin"] - late["margin"] == pytest.approx(2 * 0.25, abs=0.05)


def test_trained_thresholds_sit_at_the_level_midpoints(tmp_path):
    corner = flat_corner(tmp_path)
    t, out, symbols = margin.model_wave(corner, pattern_front(), UI)
    codes = margin.evaluate(corner, t, out, symbols, UI, (3, 0, 8))["codes"]
    step = corner["dac_step_mv"] * corner["dac_ratio"]
    assert codes["even_upper"] == pytest.approx(2 * OUTER / 3 * 1e3 / step, abs=1.5)
    assert codes["odd_middle"] == pytest.approx(0, abs=1.5)
