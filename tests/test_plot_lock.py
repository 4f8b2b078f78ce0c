import numpy as np
import pytest

from measure import MeasureError
from plot_lock import unit_interval


def test_unit_interval_from_irregular_pulses():
    rng = np.random.default_rng(3)
    gaps = rng.choice([1, 1, 2, 3, 5], size=200)
    pulses = 1e-9 + 800e-12 * np.cumsum(gaps)
    assert unit_interval(pulses) == pytest.approx(800e-12, rel=1e-9)
    assert unit_interval(pulses * 1.5) == pytest.approx(1200e-12, rel=1e-9)


def test_unit_interval_too_few_pulses_raises():
    with pytest.raises(MeasureError):
        unit_interval(np.arange(5) * 800e-12)
