import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import clock_path  # noqa: E402
import lock  # noqa: E402
from sim import BenchError  # noqa: E402

CENTRE = 179


def loaded(code):
    return 420e6 + 1.3e6 * code - 0.5e3 * code ** 2


def search(monkeypatch, lane_ratio, target=625e6, width=3):
    """ring_code against a made-up loaded ring and a lane deck lane_ratio times as fast."""
    measured = []

    def free_running(env, cells, codes, log, stop=None, ring_load=None):
        assert ring_load == "load"
        measured.append(codes["ring"])
        return loaded(codes["ring"])

    monkeypatch.setattr(clock_path, "free_running", free_running)
    with ThreadPoolExecutor(width) as pool:
        result = lock.ring_code({"name": "tt"}, "", "load", {"ring": 0}, CENTRE, lane_ratio * loaded(CENTRE),
                                target, lambda text: None, pool, width)
    return result, measured


@pytest.mark.parametrize("lane_ratio", [0.992, 1.0, 1.006])
def test_code_is_where_the_lane_deck_meets_the_target(monkeypatch, lane_ratio):
    (code, f0, ratio), measured = search(monkeypatch, lane_ratio)
    lane_code = min(range(512), key=lambda c: abs(lane_ratio * loaded(c) - 625e6))
    assert abs(code - lane_code) <= 1
    assert f0 == pytest.approx(loaded(code), rel=1e-9)
    assert ratio == pytest.approx(lane_ratio, rel=1e-9)
    assert sorted(measured) == [CENTRE - lock.ROUND_SPAN, CENTRE, CENTRE + lock.ROUND_SPAN]


def test_slower_lane_deck_takes_a_higher_code(monkeypatch):
    (slow, _, _), _ = search(monkeypatch, 0.99)
    (fast, _, _), _ = search(monkeypatch, 1.01)
    assert slow > fast + 10


def test_target_beyond_the_round_takes_a_second_round(monkeypatch):
    (code, _, _), measured = search(monkeypatch, 1.0, target=loaded(CENTRE + 60))
    assert code == CENTRE + 60
    assert len(measured) == 6


def test_target_beyond_two_rounds_fails(monkeypatch):
    with pytest.raises(BenchError):
        search(monkeypatch, 1.0, target=loaded(CENTRE + 200))


def test_curve_through_three_codes_is_exact_for_a_parabola():
    found = {code: loaded(code) for code in (149, 179, 209)}
    curve = lock.fitted_curve(found)
    assert curve(190) == pytest.approx(loaded(190), rel=1e-9)
    assert lock.code_on_curve(curve, loaded(190), 149, 209) == (190, pytest.approx(loaded(190), rel=1e-9))
    assert lock.code_on_curve(curve, loaded(260), 149, 209) is None
    with pytest.raises(BenchError):
        lock.fitted_curve({179: 625e6})


def test_model_error_takes_each_smaller_side_in_both_orders():
    assert lock.model_error_pct((1.41, 1.62), (1.24, 1.38)) == pytest.approx((1.41 - 1.24) / 1.24 * 100)
    assert lock.model_error_pct((1.62, 1.41), (1.38, 1.24)) == pytest.approx((1.41 - 1.24) / 1.24 * 100)
    assert lock.model_error_pct((0.62, 1.41), (1.38, 1.24)) == pytest.approx(-50.0)


def test_model_error_needs_a_measured_side():
    with pytest.raises(BenchError):
        lock.model_error_pct((1.2, 1.3), (0.0, 1.3))
