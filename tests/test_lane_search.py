import numpy as np
import pytest

import lane


def test_circular_mean_across_the_wrap():
    assert lane.circular_mean_ui([0.95, 0.05]) == pytest.approx(0.0, abs=1e-9) or \
        lane.circular_mean_ui([0.95, 0.05]) == pytest.approx(1.0, abs=1e-9)
    assert lane.circular_mean_ui([0.2, 0.3]) == pytest.approx(0.25)
    assert lane.circular_mean_ui([0.7, 0.8]) == pytest.approx(0.75)


@pytest.mark.parametrize("phase, sel, fine", [(0.80, 0, 4), (0.30, 2, 4), (0.55, 1, 4)])
def test_choose_phase_lands_on_the_eye_centre(phase, sel, fine):
    delays = [0.05 * code for code in range(8)]
    chosen = lane.choose_phase(phase, delays)
    assert chosen[:2] == (sel, fine)
    assert abs(chosen[2]) < 0.026
    assert chosen[3] == pytest.approx(0.25 * sel + delays[fine])


def test_choose_phase_prefers_the_smaller_residue():
    delays = [0.0, 0.03, 0.06, 0.09, 0.12, 0.15, 0.18, 0.21]
    sel, fine, residue, _ = lane.choose_phase(0.99, delays)
    assert (sel, fine) == (0, 0)
    assert residue == pytest.approx(-0.01)


@pytest.mark.parametrize("handoff, even", [(1.0, 0), (0.8, 0), (1.7, 0), (0.7, 1), (0.1, 1), (1.9, 1),
                                           (2.3, 1), (3.2, 0), (-0.2, 1)])
def test_choose_edges_keeps_clear_of_the_capture_window(handoff, even):
    assert lane.choose_edges(handoff) == (even, 1 - even)


def test_threshold_codes_follow_the_transfer():
    medians = {-3: -0.21, -1: -0.07, 1: 0.07, 3: 0.21}
    codes = lane.threshold_codes(medians, (0.002, 0.0))
    assert codes == {"hi": 70, "mid": 0, "lo": -70}
    shifted = lane.threshold_codes(medians, (0.002, 0.010))
    assert shifted == {"hi": 65, "mid": -5, "lo": -75}
    swapped = lane.threshold_codes({-3: 0.21, -1: 0.07, 1: -0.07, 3: -0.21}, (0.002, 0.0))
    assert swapped == {"hi": -70, "mid": 0, "lo": 70}


def test_threshold_beyond_the_dac_range_fails():
    medians = {-3: -0.6, -1: -0.2, 1: 0.2, 3: 0.6}
    with pytest.raises(lane.BenchError):
        lane.threshold_codes(medians, (0.002, 0.0))
