import numpy as np
import pytest

import injection
from sim import BenchError

UI = 800e-12
PERIOD = 2 * UI * 1.0004      # the ring a little slow of the data
STRENGTH, PULL, DELAY = 0.024, -0.003, 0.31


def pulse_times():
    """Middle crossings of the trains' symbols (at their leading edges, 0.21 UI late) and their trains."""
    times, levels, spans = injection.train_symbols(UI)
    changes = np.flatnonzero(np.sign(levels[1:]) != np.sign(levels[:-1])) + 1
    crossings = times[changes] + 0.21 * UI
    return crossings, injection.assign_trains(crossings, spans, UI)


def kicked_ring(strength, pull, delay, sign=1.0, t0=0.37e-9):
    """Rising ring edges under the trains from the per-pulse law, and the crossings and trains.

    The ring's phase on the injection grid is 2 (t - t0) / PERIOD plus the kicks so far; an edge
    falls where it reaches an even number. sign = -1 moves the ring the wrong way at each pulse.
    """
    crossings, trains = pulse_times()
    kicks, total = [], 0.0
    for time in crossings:
        phase = 2 * (time - t0) / PERIOD + total
        kick = pull - strength * np.sin(2 * np.pi * (phase + delay))
        kicks.append(sign * kick)
        total += sign * kick
    stop = crossings[-1] + (injection.GAP_UI + 2) * UI
    done = np.concatenate(([0.0], np.cumsum(kicks)))
    bounds = np.concatenate(([0.0], crossings, [np.inf]))
    edges, n = [], 1
    while True:
        found = None
        for k in range(len(bounds) - 1):
            time = t0 + (2 * n - done[k]) * PERIOD / 2
            if bounds[k] <= time < bounds[k + 1]:
                found = time
                break
            if time < bounds[k]:
                found = bounds[k]
                break
        if found is None or found > stop:
            break
        edges.append(found)
        n += 1
    return np.array(edges), crossings, trains


def response(edges, crossings, trains):
    return injection.train_response(edges, crossings, trains, UI, PERIOD, injection.QUIET_FROM)


def test_known_strength_comes_back_through_the_response():
    edges, crossings, trains = kicked_ring(STRENGTH, PULL, DELAY)
    shifts, phases = response(edges, crossings, trains)
    strength, pull, delay, residual = injection.fit_trains(shifts, phases, trains)
    assert strength == pytest.approx(STRENGTH, rel=0.01)
    assert pull == pytest.approx(PULL, abs=2e-4)
    assert delay == pytest.approx(DELAY, abs=0.01)
    assert residual < 1e-3


def test_fit_reads_back_the_law():
    _, trains = pulse_times()
    phases = np.random.default_rng(3).uniform(0, 1, len(trains))
    for train in range(injection.TRAINS):
        phases[trains == train] = (train / injection.TRAINS + 0.05) % 1.0
    shifts = injection.train_shifts(STRENGTH, PULL, DELAY, phases, trains)
    strength, pull, delay, residual = injection.fit_trains(shifts, phases, trains)
    assert (strength, pull, delay) == pytest.approx((STRENGTH, PULL, DELAY), abs=1e-6)
    assert residual < 1e-9


def test_ring_moving_early_is_a_positive_shift():
    edges, crossings, trains = kicked_ring(0.0, 0.01, 0.0)
    shifts, _ = response(edges, crossings, trains)
    pulses = np.bincount(trains)
    assert shifts == pytest.approx(0.01 * pulses, abs=1e-6)


def test_wrong_sign_of_the_ring_is_caught():
    edges, crossings, trains = kicked_ring(STRENGTH, PULL, DELAY, sign=-1.0)
    shifts, phases = response(edges, crossings, trains)
    strength, pull, delay, _ = injection.fit_trains(shifts, phases, trains)
    assert pull == pytest.approx(-PULL, abs=5e-4)
    assert abs(((delay - DELAY) + 0.5) % 1.0 - 0.5) > 0.3


def test_pull_and_strength_are_not_swapped():
    edges, crossings, trains = kicked_ring(0.004, 0.02, 0.1)
    shifts, phases = response(edges, crossings, trains)
    strength, pull, _, _ = injection.fit_trains(shifts, phases, trains)
    assert strength == pytest.approx(0.004, abs=5e-4) and pull == pytest.approx(0.02, abs=5e-4)


def test_sides_follow_the_model_law():
    above, below = injection.sides_pct(0.025, 0.002)
    assert above == pytest.approx(100 * 64 / 127 * 0.027)
    assert below == pytest.approx(100 * 64 / 127 * 0.023)


def test_trains_follow_the_pattern():
    times, levels, spans = injection.train_symbols(UI)
    crossings, trains = pulse_times()
    assert np.bincount(trains).min() >= 2 and len(np.bincount(trains)) == injection.TRAINS
    assert len(crossings) / (injection.TRAINS * injection.TRAIN_UI) == pytest.approx(64 / 127, abs=0.08)
    starts = np.array([start for start, _ in spans]) / UI
    assert np.diff(starts) == pytest.approx(np.full(injection.TRAINS - 1, injection.TRAIN_UI + 1 + injection.GAP_UI))
    assert np.all(np.diff(times) > 0) and set(np.abs(levels)) == {1.0, 3.0}
    # no middle crossing between the trains
    for (_, stop), (start, _) in zip(spans, spans[1:]):
        quiet = levels[(times > stop + 0.5 * UI) & (times < start - 0.5 * UI)]
        assert len(set(np.sign(quiet))) == 1


def test_driver_follows_the_levels(tmp_path):
    times, levels, _ = injection.train_symbols(UI)
    injection.train_driver(tmp_path / "driver.sp", times, levels)
    text = (tmp_path / "driver.sp").read_text()
    assert text.startswith(".subckt pam4_driver out_p out_n ref") and text.count("pwl(") == 2


@pytest.mark.parametrize("case", ["crossing missing", "crossings backwards", "silent gap", "too few trains",
                                  "stray crossing", "no period"])
def test_garbled_input_fails(case):
    edges, crossings, trains = kicked_ring(STRENGTH, PULL, DELAY)
    period = PERIOD
    if case == "crossing missing":
        crossings = crossings[:-1]
    elif case == "crossings backwards":
        crossings = crossings[::-1]
    elif case == "silent gap":
        edges = edges[edges < crossings[trains == 3][0]]
    elif case == "no period":
        period = float("nan")
    with pytest.raises(BenchError):
        if case == "too few trains":
            keep = trains < 3
            injection.fit_trains(np.zeros(3), crossings[keep], trains[keep])
        elif case == "stray crossing":
            _, _, spans = injection.train_symbols(UI)
            injection.assign_trains(np.append(crossings, spans[-1][1] + 4 * UI), spans, UI)
        else:
            injection.train_response(edges, crossings, trains, UI, period, injection.QUIET_FROM)
