import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import clock_path  # noqa: E402
from sim import BenchError  # noqa: E402


def search(monkeypatch, ring, target, width=2):
    """search_code against a made-up ring: (code, frequency, codes measured)."""
    measured = []

    def free_running(env, cells, codes, log):
        measured.append(codes["ring"])
        return ring(codes["ring"])

    monkeypatch.setattr(clock_path, "free_running", free_running)
    with ThreadPoolExecutor(width) as pool:
        code, frequency = clock_path.search_code({}, "", {"ring": 0}, target, lambda text: None, pool,
                                                 width)
    return code, frequency, measured


def bowed(code):
    return 440e6 + 0.9e6 * code - 0.4e3 * code ** 2


def test_nearest_code_inside_the_bracket(monkeypatch):
    code, frequency, measured = search(monkeypatch, bowed, 625e6)
    best = min(range(512), key=lambda c: abs(bowed(c) - 625e6))
    assert code == best and frequency == bowed(best)
    assert len(measured) <= 6


@pytest.mark.parametrize("width", [2, 3])
def test_rounds_of_width_runs(monkeypatch, width):
    rounds = []

    def counted(code):
        rounds.append(code)
        return bowed(code)

    code, _, measured = search(monkeypatch, counted, 625e6, width)
    assert code == min(range(512), key=lambda c: abs(bowed(c) - 625e6))
    assert len(measured) == len(set(measured)) <= 3 * width
    if width == 3:
        assert measured[:3] == [120, 220, 320]


def test_stepped_ring_keeps_the_nearest_code(monkeypatch):
    # a code step of the DAC that jumps past the target: 179 and 180 hold it, 181 is near
    def stepped(code):
        return bowed(code) + (3e6 if code >= 180 else 0.0)

    target = bowed(179) + 1.2e6
    code, frequency, _ = search(monkeypatch, stepped, target)
    best = min(range(512), key=lambda c: abs(stepped(c) - target))
    assert code == best and frequency == stepped(best)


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
