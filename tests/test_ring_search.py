import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import clock_path  # noqa: E402
from sim import BenchError  # noqa: E402


def search(monkeypatch, ring, target):
    """search_code against a made-up ring: (code, frequency, codes measured)."""
    measured = []

    def free_running(env, cells, codes, log):
        measured.append(codes["ring"])
        return ring(codes["ring"])

    monkeypatch.setattr(clock_path, "free_running", free_running)
    with ThreadPoolExecutor(2) as pool:
        code, frequency = clock_path.search_code({}, "", {"ring": 0}, target, lambda text: None, pool)
    return code, frequency, measured


def bowed(code):
    return 440e6 + 0.9e6 * code - 0.4e3 * code ** 2


def test_nearest_code_inside_the_bracket(monkeypatch):
    code, frequency, measured = search(monkeypatch, bowed, 625e6)
    best = min(range(512), key=lambda c: abs(bowed(c) - 625e6))
    assert code == best and frequency == bowed(best)
    assert len(measured) <= 6


@pytest.mark.parametrize("target", [450e6, 760e6])
def test_bracket_widens_to_the_end_codes(monkeypatch, target):
    code, _, measured = search(monkeypatch, bowed, target)
    best = min(range(512), key=lambda c: abs(bowed(c) - target))
    assert code == best
    assert (0 in measured) != (511 in measured)


@pytest.mark.parametrize("target", [400e6, 800e6])
def test_target_beyond_the_ring_fails(monkeypatch, target):
    with pytest.raises(BenchError, match="miss"):
        search(monkeypatch, bowed, target)
