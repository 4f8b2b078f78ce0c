import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import lock  # noqa: E402
from sim import BenchError  # noqa: E402


def bound(monkeypatch, phases, held_at):
    """bounded_side on made-up trials: (figure, offsets tried)."""
    tried = []

    def trial(env, cells, load, codes, f0, offset, log, periods=lock.HOLD_PERIODS):
        tried.append(offset)
        return {"held": offset in held_at}

    monkeypatch.setattr(lock, "lock_trial", trial)
    trials = {0.0: {"phase": phases[0]}, lock.OFFSET_PCT: {"phase": phases[1]},
              -lock.OFFSET_PCT: {"phase": phases[2]}}
    return lock.bounded_side({}, "", {}, {}, 625e6, trials, lambda text: None), tried


def test_side_that_moved_further_is_tried_first(monkeypatch):
    # the ff_cold trials of the CI run: +0.223 UI above, -0.095 UI below, across the wrap
    figure, tried = bound(monkeypatch, (0.9556, 0.1788, 0.8606), held_at=set())
    assert figure == lock.OFFSET_PCT
    assert tried == [lock.BOUND_PCT]


def test_order_follows_the_shift_not_the_sign(monkeypatch):
    figure, tried = bound(monkeypatch, (0.50, 0.55, 0.30), held_at=set())
    assert tried == [-lock.BOUND_PCT]
    assert figure == lock.OFFSET_PCT


def test_one_side_held_at_the_bound_tries_the_other(monkeypatch):
    figure, tried = bound(monkeypatch, (0.50, 0.55, 0.30), held_at={-lock.BOUND_PCT})
    assert tried == [-lock.BOUND_PCT, lock.BOUND_PCT]
    assert figure == lock.OFFSET_PCT


def test_both_sides_held_at_the_bound_gives_no_figure(monkeypatch):
    with pytest.raises(BenchError, match="fit no Adler"):
        bound(monkeypatch, (0.50, 0.55, 0.30), held_at={lock.BOUND_PCT, -lock.BOUND_PCT})


def test_missing_phase_fails(monkeypatch):
    with pytest.raises(TypeError):
        bound(monkeypatch, (None, 0.55, 0.30), held_at=set())
