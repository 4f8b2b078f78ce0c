import numpy as np
import pytest

from measure import MeasureError
from measure.load import fundamental_admittance

FREQUENCY = 625e6
PERIOD = 1 / FREQUENCY
WINDOW = (3.1e-9, 12.2e-9)


def ring_node(conductance, capacitance, periods=8, points=6000, squash=3.0):
    """A ring-like phase (tanh-squashed sine on 1.2 V) and the current of a parallel G and C on it."""
    t = np.sort(np.random.default_rng(5).uniform(0, periods * PERIOD, points))
    t = np.concatenate(([0.0], t, [periods * PERIOD]))
    angle = 2 * np.pi * t / PERIOD
    v = 1.2 + 0.2 * np.tanh(squash * np.sin(angle))
    slope = 0.2 * squash * np.cos(angle) * 2 * np.pi / PERIOD / np.cosh(squash * np.sin(angle)) ** 2
    return t, v, capacitance * slope + conductance * (v - 1.2)


def coupled_node(coupling, resistance, shunt, periods=8, points=6000):
    """A sine on 1.2 V into a coupling capacitor onto R and C to ground: (t, v, inner node, current)."""
    t = np.linspace(0, periods * PERIOD, points)
    omega = 2 * np.pi * FREQUENCY
    inner = 1 / (1 / resistance + 1j * omega * shunt)
    whole = 1 / (1j * omega * coupling) + inner
    phasor = 0.2 * np.exp(1j * omega * t)
    return t, 1.2 + np.imag(phasor), np.imag(phasor * inner / whole), np.imag(phasor / whole)


def test_known_parallel_load_comes_back():
    t, v, i = ring_node(11e-6, 6e-15)
    conductance, capacitance = fundamental_admittance(t, v, i, FREQUENCY, *WINDOW)
    assert conductance == pytest.approx(11e-6, rel=0.01)
    assert capacitance == pytest.approx(6e-15, rel=0.01)


def test_known_coupled_load_comes_back():
    t, v, node, i = coupled_node(32e-15, 50e3, 8e-15)
    _, coupling = fundamental_admittance(t, v - node, i, FREQUENCY, *WINDOW)
    conductance, shunt = fundamental_admittance(t, node, i, FREQUENCY, *WINDOW)
    assert coupling == pytest.approx(32e-15, rel=0.01)
    assert 1 / conductance == pytest.approx(50e3, rel=0.01)
    assert shunt == pytest.approx(8e-15, rel=0.01)


def test_twice_the_current_reads_twice():
    t, v, i = ring_node(11e-6, 6e-15)
    single = fundamental_admittance(t, v, i, FREQUENCY, *WINDOW)
    double = fundamental_admittance(t, v, 2 * i, FREQUENCY, *WINDOW)
    assert double == pytest.approx((2 * single[0], 2 * single[1]), rel=1e-9)
    assert not 1.5 * 6e-15 < single[1] < 2.5 * 6e-15


def test_conductance_and_capacitance_are_not_swapped():
    t, v, i = ring_node(30e-6, 2e-15)
    conductance, capacitance = fundamental_admittance(t, v, i, FREQUENCY, *WINDOW)
    assert conductance == pytest.approx(30e-6, rel=0.01) and capacitance == pytest.approx(2e-15, rel=0.02)


def test_swapped_current_sign_fails():
    t, v, i = ring_node(11e-6, 6e-15)
    with pytest.raises(MeasureError):
        fundamental_admittance(t, v, -i, FREQUENCY, *WINDOW)


@pytest.mark.parametrize("case", ["empty", "lengths", "nan", "backwards", "short window", "still node",
                                  "window reversed", "window outside", "no frequency"])
def test_garbled_input_fails(case):
    t, v, i = ring_node(11e-6, 6e-15)
    window, frequency = WINDOW, FREQUENCY
    if case == "empty":
        t, v, i = np.array([]), np.array([]), np.array([])
    elif case == "lengths":
        i = i[:-1]
    elif case == "nan":
        v = v.copy()
        v[100] = np.nan
    elif case == "backwards":
        t = t[::-1]
    elif case == "short window":
        window = (3.0e-9, 4.0e-9)
    elif case == "still node":
        v = np.full_like(v, 1.2)
    elif case == "window reversed":
        window = WINDOW[::-1]
    elif case == "window outside":
        window = (3e-9, 20e-9)
    elif case == "no frequency":
        frequency = 0.0
    with pytest.raises(MeasureError):
        fundamental_admittance(t, v, i, frequency, *window)


def test_conductance_well_below_zero_fails():
    t, v, i = ring_node(-3e-6, 6e-15)
    with pytest.raises(MeasureError):
        fundamental_admittance(t, v, i, FREQUENCY, *WINDOW)
    t, v, i = ring_node(-1e-8, 6e-15)
    assert fundamental_admittance(t, v, i, FREQUENCY, *WINDOW)[1] == pytest.approx(6e-15, rel=0.01)
