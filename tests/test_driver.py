import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.fixtures import driver, spice  # noqa: E402
from measure.prbs import pam4_symbols  # noqa: E402

COUNT = 48
STEP = 1e-12


def simulate(directory, baud, seed, breakpoints=True):
    directory = Path(directory)
    launch = driver.write_driver(directory / "driver.sp", COUNT, baud=baud, seed=seed,
                                 breakpoints=breakpoints)
    stop = launch.start + (COUNT + 1) * launch.unit_interval
    deck = f"""* driver test
.include {directory / 'driver.sp'}
x1 outp outn 0 pam4_driver
rload outp outn 100
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {STEP:g} {stop:g} 0 {STEP:g}
linearize v(outp) v(outn)
wrdata {directory / 'tran.txt'} v(outp) v(outn)
quit
.endc
.end
"""
    spice.run(deck, directory, "tran")
    data = spice.table(directory / "tran.txt", 3)
    return launch, data[:, 0], data[:, 1], data[:, 2]


def crossing(time, wave, level, rising):
    """Interpolated time of the first crossing of level in the given direction."""
    above = wave > level
    index = np.flatnonzero(above[1:] != above[:-1])
    index = [i for i in index if above[i + 1] == rising]
    if not index:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level}")
    i = index[0]
    return time[i] + (level - wave[i]) / (wave[i + 1] - wave[i]) * (time[i + 1] - time[i])


@pytest.fixture(scope="module", params=[(1.25e9, 0x7F, True), (1.6e9, 0x35, True),
                                        (1.25e9, 0x7F, False)], ids=["1g25", "1g6", "1g25_b"])
def run(request, tmp_path_factory):
    baud, seed, breakpoints = request.param
    launch, time, out_p, out_n = simulate(tmp_path_factory.mktemp("driver"), baud, seed, breakpoints)
    return baud, seed, launch, time, out_p - out_n, (out_p + out_n) / 2


def test_levels_at_symbol_centres(run):
    baud, seed, launch, time, differential, common = run
    centres = np.array([launch.centre(k) for k in range(COUNT)])
    sampled = np.interp(centres, time, differential)
    expected = launch.symbols * 0.4 / 3
    assert np.max(np.abs(sampled - expected)) < 5e-3
    assert np.max(np.abs(np.interp(centres, time, common) - 0.9)) < 5e-3
    assert set(launch.symbols) == {-3, -1, 1, 3}


def test_symbol_order(run):
    baud, seed, launch, time, differential, common = run
    centres = np.array([launch.centre(k) for k in range(COUNT)])
    sampled = np.interp(centres, time, differential)
    levels = np.array([-3, -1, 1, 3])
    decoded = levels[np.argmin(np.abs(sampled[:, None] - levels * 0.4 / 3), axis=1)]
    assert np.array_equal(decoded, pam4_symbols(COUNT, seed))
    assert np.array_equal(launch.symbols, pam4_symbols(COUNT, seed))


def test_full_swing_edges(run):
    baud, seed, launch, time, differential, common = run
    symbols = launch.symbols
    edges = [k for k in range(1, COUNT) if abs(symbols[k] - symbols[k - 1]) == 6]
    assert len(edges) >= 2
    for k in edges:
        rising = symbols[k] > symbols[k - 1]
        window = (time > launch.centre(k - 1)) & (time < launch.centre(k))
        low, high = (-0.4 + 0.8 * 0.2, -0.4 + 0.8 * 0.8)
        first, last = (low, high) if rising else (high, low)
        t20 = crossing(time[window], differential[window], first, rising)
        t80 = crossing(time[window], differential[window], last, rising)
        assert 80e-12 <= t80 - t20 <= 130e-12

        # The edge into symbol k is centred at start + k / baud, less the pad's few ps
        middle = crossing(time[window], differential[window], 0.0, rising)
        assert abs(middle - (launch.start + k * launch.unit_interval)) < 15e-12


def test_idle_before_start(run):
    baud, seed, launch, time, differential, common = run
    quiet = time < launch.start - driver.EDGE_FULL / 2
    assert np.max(np.abs(differential[quiet])) < 1e-3
    assert np.max(np.abs(common[quiet] - 0.9)) < 1e-3


def test_subcircuit_text(tmp_path):
    launch = driver.write_driver(tmp_path / "driver.sp", 8, start=2e-9)
    text = (tmp_path / "driver.sp").read_text()
    assert ".subckt pam4_driver out_p out_n ref" in text
    assert "rp src_p out_p 50" in text and "rn src_n out_n 50" in text
    assert "cp out_p ref 2e-13" in text and "cn out_n ref 2e-13" in text
    assert launch.start == 2e-9
    assert launch.unit_interval == pytest.approx(800e-12)


def pwl_points(text, name):
    """(times, volts) of source name in a driver file, in either form."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(name + " "))
    body = []
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        body.append(line[1:])
    numbers = [float(field) for field in " ".join(body).replace(",", " ").replace(")", " ").split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_behavioural_form_holds_the_same_points(tmp_path):
    driver.write_driver(tmp_path / "v.sp", 20, seed=0x35)
    driver.write_driver(tmp_path / "b.sp", 20, seed=0x35, breakpoints=False)
    plain, behavioural = (tmp_path / "v.sp").read_text(), (tmp_path / "b.sp").read_text()
    assert "bp src_p ref v=pwl(time," in behavioural and "bn src_n ref v=pwl(time," in behavioural
    assert "\nvp " not in behavioural and "\nbp " not in plain
    for kind in "pn":
        times, volts = pwl_points(plain, "v" + kind)
        b_times, b_volts = pwl_points(behavioural, "b" + kind)
        assert len(times) > 20
        assert np.array_equal(times, b_times[:-1]) and np.array_equal(volts, b_volts[:-1])
        assert b_times[-1] > times[-1] + 0.5 and b_volts[-1] == volts[-1]
    assert plain.split(".subckt")[0] == behavioural.split(".subckt")[0]
    assert plain.split("rp src_p")[1] == behavioural.split("rp src_p")[1]


def test_source_points_levels():
    times, volts = driver.source_points([3, -3, -1, 1], 1.25e9, 1e-9)
    assert np.all(np.diff(times) > 0)
    centres = 1e-9 + (np.arange(4) + 0.5) * 800e-12
    assert np.allclose(np.interp(centres, times, volts), [0.8, -0.8, -0.8 / 3, 0.8 / 3])


def test_command_line(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "fixtures" / "driver.py"),
                             str(tmp_path / "cli.sp"), "--symbols", "16", "--baud", "1.6e9",
                             "--seed", "0x35"], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert "launched at 1e-09 s" in result.stdout
    assert "16 PRBS7 PAM4 symbols at 1.6 GBd" in (tmp_path / "cli.sp").read_text()

    result = subprocess.run([sys.executable, str(ROOT / "benches" / "fixtures" / "driver.py"),
                             str(tmp_path / "cli.sp"), "--symbols", "0"],
                            capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode != 0


# INPUTS

@pytest.mark.parametrize("arguments", [
    {"count": 0}, {"count": -4}, {"count": 2.5}, {"count": "16"}, {"count": True},
    {"baud": 0}, {"baud": -1.25e9}, {"baud": float("nan")}, {"baud": "fast"}, {"baud": 5e9},
    {"seed": 0}, {"seed": 128}, {"seed": -1}, {"seed": 1.5},
    {"start": 0}, {"start": 100e-12}, {"start": float("inf")},
])
def test_bad_input_fails(tmp_path, arguments):
    values = {"count": 16, "baud": 1.25e9, "seed": 0x7F, "start": 1e-9, **arguments}
    with pytest.raises(ValueError):
        driver.write_driver(tmp_path / "driver.sp", **values)
    assert not (tmp_path / "driver.sp").exists()


def test_missing_directory_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        driver.write_driver(tmp_path / "absent" / "driver.sp", 16)


@pytest.mark.parametrize("symbols", [[], [0, 1], [2], [[1, 3]]])
def test_garbled_symbols_fail(symbols):
    with pytest.raises(ValueError):
        driver.source_points(symbols, 1.25e9, 1e-9)
