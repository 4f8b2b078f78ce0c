from pathlib import Path

import numpy as np
import pytest

import lane
from model.crux_model import Corner, ModelError, choose_edges, decide, threshold_mv

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def corner():
    return Corner(CASES / "model_corner.txt")


@pytest.mark.parametrize("slicer, code, range_bit, expected", [
    ("even_upper", 100, False, 1.02 * 2.5 * 100 + 2),
    ("even_middle", 0, False, -1),
    ("odd_middle", -128, False, 1.02 * 2.5 * -128 + 1),
    ("odd_upper", 0, True, 0.98 * 2.5 * 40),
    ("odd_lower", -1, True, 0.98 * 2.5 * -41 - 2),
    ("even_lower", 127, True, 0.98 * 2.5 * 167),
])
def test_threshold_at_the_slicer(corner, slicer, code, range_bit, expected):
    assert threshold_mv(corner, slicer, code, range_bit) == pytest.approx(expected, abs=1e-9)


def test_decision_against_the_threshold(corner):
    threshold = 0.98 * 2.5 * 70 + 2
    assert decide(corner, "even_upper", 30, True, threshold + 0.01)
    assert not decide(corner, "even_upper", 30, True, threshold - 0.01)


@pytest.mark.parametrize("code", [-129, 128])
def test_code_outside_the_dac_fails(corner, code):
    with pytest.raises(ModelError, match="outside -128 to 127"):
        threshold_mv(corner, "even_upper", code)


def test_edges_follow_the_lane_bench():
    for handoff in np.linspace(-3, 5, 801):
        assert choose_edges(handoff) == lane.choose_edges(handoff), handoff
    for handoff in (lane.EDGE_FROM_UI, lane.EDGE_FROM_UI + 1, lane.EDGE_FROM_UI - 2):
        assert choose_edges(handoff) == lane.choose_edges(handoff), handoff
