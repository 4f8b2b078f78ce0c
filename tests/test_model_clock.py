from pathlib import Path

import numpy as np
import pytest

from measure import prbs
from measure.clock import ddj_banks_ui
from measure.lock import locked_phase_ui, side_ranges_pct, slips, wrapped_ui
from model.crux_model import Clock, Corner, middle_crossings

CASES = Path(__file__).resolve().parent / "cases"
UI = 800e-12
PERIODS = 12                # PRBS7 periods a run
SETTLED = 6                 # periods left for acquisition
RANGE_PCT = 1.2             # both sides of the test corner


def corner(**values):
    result = Corner(CASES / "model_corner.txt")
    result["crossing_edge_ui"] = 0.0
    for key, value in values.items():
        result[key] = value
    return result


def run(corner, start_phase_ui=0.3, **codes):
    """The clock driven by PRBS7 PAM4 middle crossings at the corner's own dispersion."""
    clock = Clock(corner, UI, start_phase_ui, **codes)
    symbols = prbs.pam4_symbols(127 * PERIODS)
    clock.inject(middle_crossings(symbols, UI, corner["crossing_edge_ui"]))
    clock.run_to(127 * PERIODS * UI)
    return clock


def settled(times):
    return times[times > 127 * SETTLED * UI]


def ring_lead_ui(corner, clock):
    """How far the ring's edges lead the pulses, as a circular mean over the settled periods."""
    edges = settled(clock.ring_edges())
    phase = locked_phase_ui(edges, UI, corner["pulse_delay_ps"] * 1e-12, edges[0], edges[-1])
    return float(wrapped_ui(-phase))


def adler_ui(offset_pct, range_pct=RANGE_PCT, centre_pct=0.0):
    return np.arcsin((offset_pct + centre_pct) / range_pct) / (2 * np.pi)


def test_zero_offset_holds_the_injection_point():
    parameters = corner(ring_offset_pct=0.0)
    clock = run(parameters)
    assert ring_lead_ui(parameters, clock) == pytest.approx(0.0, abs=1e-6)
    assert np.max(np.abs(clock.errors_ui()[-500:])) < 1e-6
    assert slips(clock.ring_edges(), UI, 0.0) == 0


@pytest.mark.parametrize("offset_pct", [0.3, 0.6, 0.9, -0.6])
def test_offset_inside_the_range_settles_at_the_adler_phase(offset_pct):
    """A PRBS7 run has gaps of up to seven symbols between pulses, over which the ring drifts, so
    its mean phase stands off the averaged Adler phase by up to 0.006 UI at these offsets."""
    parameters = corner(ring_offset_pct=offset_pct)
    clock = run(parameters)
    assert ring_lead_ui(parameters, clock) == pytest.approx(adler_ui(offset_pct), abs=0.01)
    assert slips(settled(clock.ring_edges()), UI, 0.0) == 0


@pytest.mark.parametrize("offset_pct", [1.3, -1.3])
def test_offset_beyond_the_range_slips(offset_pct):
    clock = run(corner(ring_offset_pct=offset_pct))
    assert slips(settled(clock.ring_edges()), UI, 0.0) >= 2


def test_each_side_has_its_own_range():
    """Data above f0 is a slow ring: the above side is 1.4%, the below side 1.0%."""
    sides = dict(lock_range_above_pct=1.4, lock_range_below_pct=1.0)
    centred = corner(ring_offset_pct=0.0, **sides)
    assert ring_lead_ui(centred, run(centred)) == pytest.approx(adler_ui(0.0, 1.2, 0.2), abs=0.01)
    assert slips(settled(run(corner(ring_offset_pct=-1.3, **sides)).ring_edges()), UI, 0.0) == 0
    assert slips(settled(run(corner(ring_offset_pct=0.9, **sides)).ring_edges()), UI, 0.0) == 0
    assert slips(settled(run(corner(ring_offset_pct=1.1, **sides)).ring_edges()), UI, 0.0) >= 2
    assert slips(settled(run(corner(ring_offset_pct=-1.5, **sides)).ring_edges()), UI, 0.0) >= 2


@pytest.mark.parametrize("above, below", [(1.4, 1.0), (1.0, 1.4)])
def test_lock_bench_fit_reads_the_sides(above, below):
    """The lock bench's three-phase fit on the model, with data offsets of 0 and +-0.8%. The ring
    drifts over the gaps between pulses (two UI on average), so its mean phase stands off the
    Adler phase and the fit reads up to 15% off (1.61 and 0.94% for 1.4 and 1.0%)."""
    phases = []
    for data_pct in (0.0, 0.8, -0.8):
        parameters = corner(ring_offset_pct=100 / (1 + data_pct / 100) - 100,
                            lock_range_above_pct=above, lock_range_below_pct=below)
        edges = settled(run(parameters, start_phase_ui=0.0).ring_edges())
        phases.append(locked_phase_ui(edges, UI, parameters["pulse_delay_ps"] * 1e-12, edges[0], edges[-1]))
    measured = side_ranges_pct(*phases, 0.8)
    assert measured == pytest.approx((above, below), rel=0.2)
    assert (measured[0] > measured[1]) == (above > below)


def test_crossing_dispersion():
    """A linear edge from a to b crosses zero at a / (a - b) of its way."""
    crossings = middle_crossings([-1, 3, -3, 1, -1, 3, 1, -1], UI, 0.6) / UI
    assert crossings == pytest.approx([1 - 0.15, 2, 3 + 0.15, 4, 5 - 0.15, 7])


def ddj(parameters):
    clock = run(parameters)
    return ddj_banks_ui(settled(clock.samples(0)), settled(clock.samples(1)), UI)


def test_dispersion_reaches_the_clock():
    """No dispersion at zero offset leaves no DDJ; with it, a wider range follows the edges more."""
    assert ddj(corner(ring_offset_pct=0.0)) < 1e-6
    spread = [ddj(corner(crossing_edge_ui=0.6, lock_range_above_pct=side, lock_range_below_pct=side))
              for side in (1.0, 1.2, 1.6)]
    assert 0.02 < spread[0] < spread[1] < spread[2]
    parameters = corner(crossing_edge_ui=0.6)
    assert abs(ring_lead_ui(parameters, run(parameters))) < 0.01


def test_sampling_instants_follow_the_delays():
    """Ring locked on the pulses, then the clock path, phase_sel quarters and fine steps. Which
    bank takes which half of the ring period depends on the start (the 180 degree ambiguity)."""
    parameters = corner(ring_offset_pct=0.0)
    clock = run(parameters, phase_sel=2, fine=3)
    delay = (parameters["pulse_delay_ps"] + parameters["clock_delay_ps"] + 3 * parameters["fine_step_ps"]) * 1e-12
    even, odd = settled(clock.samples(0)), settled(clock.samples(1))
    for times in (even, odd):
        assert np.allclose(np.diff(times), 2 * UI, rtol=1e-6)
        assert np.allclose(wrapped_ui((times - delay) / UI - 0.5), 0.0, atol=1e-6)
    assert abs(wrapped_ui((odd[0] - even[0]) / (2 * UI))) == pytest.approx(0.5, abs=1e-6)


def test_phase_det_balances_at_its_trim():
    """The detector samples pd_offset + pdtrim x step after the pulse: -80 + 8 x 10 = 0 ps here,
    so a locked ring reads late one code below and early one code above."""
    parameters = corner(ring_offset_pct=0.0)
    for pdtrim, early in ((7, False), (9, True), (0, False), (15, True)):
        times, flags = run(parameters, pdtrim=pdtrim).detections()
        assert np.all(flags[-500:] == early), pdtrim
    times, _ = run(parameters, pdtrim=9).detections()
    crossings = middle_crossings(prbs.pam4_symbols(127 * PERIODS), UI, 0.0)
    assert times == pytest.approx(crossings + (450 - 80 + 90) * 1e-12, abs=1e-15)
