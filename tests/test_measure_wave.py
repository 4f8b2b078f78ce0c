from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.wave import crossings, read_wrdata, rising_ramp, sample, window_mean

CASES = Path(__file__).resolve().parent / "cases"


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return str(path)


SINGLE = """ time            v(out_p)        v(out_n)        i(vdd)
 0.00000000e+00  9.00000000e-01  1.00000000e+00 -1.0e-03
 1.00000000e-10  1.10000000e+00  8.00000000e-01 -2.0e-03
 3.00000000e-10  1.30000000e+00  6.00000000e-01 -3.0e-03
"""

PAIRED = """ time            v(a)            time            b
 0.0e+00  1.0  0.0e+00  5.0
 1.0e-09  2.0  1.0e-09  6.0
"""


def test_single_scale(tmp_path):
    waves = read_wrdata(write(tmp_path, SINGLE), ["out_n", "V(OUT_P)", "i(vdd)"])
    t, v = waves["out_n"]
    assert np.allclose(t, [0, 1e-10, 3e-10])
    assert np.allclose(v, [1.0, 0.8, 0.6])
    assert np.allclose(waves["V(OUT_P)"][1], [0.9, 1.1, 1.3])
    assert np.allclose(waves["i(vdd)"][1], [-1e-3, -2e-3, -3e-3])


def test_scale_per_vector(tmp_path):
    waves = read_wrdata(write(tmp_path, PAIRED), ["b", "a"])
    assert np.allclose(waves["b"][1], [5.0, 6.0])
    assert np.allclose(waves["a"][1], [1.0, 2.0])
    assert np.allclose(waves["a"][0], [0.0, 1e-9])


@pytest.mark.parametrize("text", [
    SINGLE.replace("6.00000000e-01 ", ""),                        # ragged
    SINGLE.replace("1.30000000e+00", "1.3O"),                     # garbled number
    SINGLE.replace("1.30000000e+00", "nan"),
    SINGLE.splitlines()[0] + "\n" + SINGLE.splitlines()[1] + "\n",  # one point
    SINGLE.replace("3.00000000e-10", "0.50000000e-10"),           # time goes back
    "\n".join(SINGLE.splitlines()[1:]) + "\n",                    # no header
    SINGLE.splitlines()[0] + "\n",                                # header only
    "",
])
def test_garbled_file_raises(tmp_path, text):
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path, text), ["out_p"])


def test_missing_file_or_name_raises(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(str(tmp_path / "absent.txt"), ["out_p"])
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path, SINGLE), ["out"])


def test_crossings_by_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 2.0, 0.0])
    assert np.allclose(crossings(t, v, 0.25, "rise"), [0.25, 2.125])
    assert np.allclose(crossings(t, v, 0.25, "fall"), [1.75, 3.875])
    assert np.allclose(crossings(t, v, 0.25, "both"), [0.25, 1.75, 2.125, 3.875])


def test_crossings_none_or_bad_direction_raises():
    t = np.linspace(0, 1, 5)
    with pytest.raises(MeasureError):
        crossings(t, np.zeros(5), 0.5, "rise")
    with pytest.raises(MeasureError):
        crossings(t, t, 0.5, "up")
    with pytest.raises(MeasureError):
        crossings(t[::-1], t, 0.5, "rise")


def test_sample():
    t = np.array([0.0, 2.0, 4.0])
    v = np.array([0.0, 4.0, -4.0])
    assert np.allclose(sample(t, v, [0.5, 3.0, 4.0]), [1.0, 0.0, -4.0])
    with pytest.raises(MeasureError):
        sample(t, v, [1.0, 4.5])
    with pytest.raises(MeasureError):
        sample(t, v, [-0.1])


def test_window_mean_weights_by_time():
    # dense points on the low part, as a solver leaves them around an edge
    t = np.concatenate((np.linspace(0.0, 1.0, 101), [2.0, 3.0, 4.0]))
    v = np.concatenate((np.zeros(101), [2.0, 2.0, 2.0]))
    assert window_mean(t, v, 0.0, 4.0) == pytest.approx(1.25)
    assert window_mean(t, v, 2.0, 4.0) == pytest.approx(2.0)
    assert np.mean(v) < 0.1


def test_window_mean_between_points():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 3.0])
    assert window_mean(t, v, 0.5, 1.5) == pytest.approx(1.125)
    assert window_mean(t, v, 0.0, 2.0) == pytest.approx(1.25)
    assert window_mean(t, -v, 0.0, 2.0) == pytest.approx(-1.25)


def test_window_mean_of_whole_sine_periods():
    t = np.linspace(0.0, 3e-9, 3001)
    v = 1.2 + 0.3 * np.sin(2 * np.pi * 1e9 * t)
    assert window_mean(t, v, 0.5e-9, 2.5e-9) == pytest.approx(1.2, abs=1e-6)


@pytest.mark.parametrize("first, last", [(1.0, 1.0), (1.5, 0.5), (-0.5, 1.0), (0.5, 2.5),
                                         (np.nan, 1.0), ("a", 1.0)])
def test_window_mean_bad_window_raises(first, last):
    with pytest.raises(MeasureError):
        window_mean([0.0, 1.0, 2.0], [0.0, 1.0, 3.0], first, last)


def test_window_mean_bad_record_raises():
    with pytest.raises(MeasureError):
        window_mean([0.0, 2.0, 1.0], [0.0, 1.0, 3.0], 0.5, 1.0)
    with pytest.raises(MeasureError):
        window_mean([0.0, 1.0, 2.0], [0.0, np.nan, 3.0], 0.5, 1.0)


def test_ngspice_output():
    # ngspice 45 wrdata of v(a) b with wr_singlescale and wr_vecnames: v(a) is sin(2 pi 1 GHz t)
    waves = read_wrdata(str(CASES / "wrdata_single.txt"), ["a", "b"])
    t, v = waves["a"]
    assert len(t) == 30 and t[-1] == pytest.approx(1e-9)
    assert np.allclose(v, np.sin(2 * np.pi * 1e9 * t), atol=1e-6)
    assert np.array_equal(waves["b"][0], t)
    assert np.all(np.abs(waves["b"][1]) < np.abs(v).max())


def test_repeated_time_point_is_dropped(tmp_path):
    text = """ time  v(a)
 0.0e+00  1.0
 1.0e-09  2.0
 1.0e-09  2.5
 2.0e-09  3.0
"""
    t, v = read_wrdata(write(tmp_path, text), ["a"])["a"]
    assert np.allclose(t, [0, 1e-9, 2e-9])
    assert np.allclose(v, [1.0, 2.0, 3.0])


def test_time_going_back_raises(tmp_path):
    text = """ time  v(a)
 0.0e+00  1.0
 2.0e-09  2.0
 1.0e-09  3.0
"""
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path, text), ["a"])


@pytest.mark.parametrize("inputs, decisions", [
    ([0.1, 0.2, 0.3], [0, 1]),             # unequal lengths
    ([0.1, 0.3, 0.2], [0, 0, 1]),          # not rising
    ([0.1, float("nan"), 0.3], [0, 0, 1]),
    ([0.1, 0.2, 0.3], [0, 2, 1]),
])
def test_garbled_ramp_fails(inputs, decisions):
    with pytest.raises(MeasureError):
        rising_ramp(inputs, decisions)


def test_ramp_comes_back_as_arrays():
    inputs, decisions = rising_ramp([0.1, 0.2], [0, 1])
    assert inputs.dtype == float and list(decisions) == [0, 1]
