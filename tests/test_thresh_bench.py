import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import thresh  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 1.6e-9
VDD = 1.8


# FLIP THRESHOLD

def test_flip_threshold_known_answer():
    inputs = np.linspace(0.120, 0.130, 41)
    decisions = (inputs > 0.12612).astype(int)
    found, earlier = thresh.flip_threshold(inputs, decisions)
    assert found == pytest.approx(0.126125)
    assert earlier == 0


def test_flip_threshold_fits_the_step_past_strays():
    inputs = np.linspace(0.0, 0.010, 11)
    found, strays = thresh.flip_threshold(inputs, [0, 0, 1, 0, 0, 0, 0, 1, 1, 1, 1])
    assert found == pytest.approx(0.0065)
    assert strays == 1
    found, strays = thresh.flip_threshold(inputs, [0, 0, 0, 0, 0, 0, 0, 1, 1, 0, 1])
    assert found == pytest.approx(0.0065)
    assert strays == 1


@pytest.mark.parametrize("decisions", [
    [1, 1, 1, 1, 1],            # flipped before the ramp
    [0, 0, 0, 0, 0],            # never flips
    [1, 1, 0, 0, 0],            # falls, a swapped sign
    [1, 1, 0, 1, 1],            # a stray low, the flip below the ramp
    [0, 1, 0, 1, 0, 1, 0, 1, 0, 1],   # chatter
    [0, 0, 2, 1, 1],            # not a decision
])
def test_flip_threshold_rejects_bad_decisions(decisions):
    with pytest.raises(MeasureError):
        thresh.flip_threshold(np.linspace(0.0, 0.004, len(decisions)), decisions)


def test_flip_threshold_rejects_bad_inputs():
    with pytest.raises(MeasureError):
        thresh.flip_threshold([0.1, 0.2], [0, 1, 1])
    with pytest.raises(MeasureError):
        thresh.flip_threshold([0.3, 0.2, 0.1], [0, 1, 1])
    with pytest.raises(MeasureError):
        thresh.flip_threshold([0.1, np.nan, 0.3], [0, 1, 1])
    with pytest.raises(MeasureError):
        thresh.flip_threshold([], [])


# RAMP RUN

def write_ramp_run(path, flips, clocks=40, first=16, step=0.25e-3, garble=False, stuck=None):
    """A wrdata file of a ramp run: clock, slicer outputs that flip at known inputs, and inputs."""
    t = np.arange(0.0, (first + clocks + 3) * PERIOD, 10e-12)
    clock = np.where((t % PERIOD) >= PERIOD / 2, VDD, 0.0)
    start = (first + 0.5) * PERIOD
    # each decision is taken at a rising edge and held for a clock
    last_edge = np.maximum(np.floor((t - PERIOD / 2) / PERIOD), 0) * PERIOD + PERIOD / 2
    inputs, outputs = {}, {}
    for name in thresh.SLICERS:
        low = flips[name] - clocks * step / 2 - 0.1e-3
        inputs[name] = low + step * np.clip((t - start) / PERIOD, 0, clocks)
        held = low + step * np.clip((last_edge - start) / PERIOD, 0, clocks)
        outputs[name] = np.where(held > flips[name], VDD, 0.0)
        if name == stuck:
            outputs[name] = np.zeros_like(t)
    names = ["clk"] + [f"q_{name}" for name in thresh.SLICERS] + \
        [f"v(in_{name}_p,in_{name}_n)" for name in thresh.SLICERS]
    columns = [clock] + [outputs[name] for name in thresh.SLICERS] + [inputs[name] for name in thresh.SLICERS]
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for index in range(len(t)):
            row = [t[index]] + [column[index] for column in columns]
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
        if garble:
            handle.write("1.0e-6 0.3 abc\n")


def test_ramp_thresholds_known_answer(tmp_path):
    flips = {"hi": 0.13342, "mid": -0.00061, "lo": -0.13290}
    wave = tmp_path / "ramp.dat"
    write_ramp_run(wave, flips)
    found, strays = thresh.ramp_thresholds(wave, VDD, PERIOD, 16 * PERIOD, 40)
    for name in thresh.SLICERS:
        assert found[name] == pytest.approx(flips[name], abs=0.13e-3)
    assert strays == {}


def test_ramp_thresholds_reports_a_missed_flip(tmp_path):
    flips = {"hi": 0.13342, "mid": -0.00061, "lo": -0.13290}
    wave = tmp_path / "missed.dat"
    write_ramp_run(wave, flips, stuck="mid")
    found, _ = thresh.ramp_thresholds(wave, VDD, PERIOD, 16 * PERIOD, 40)
    assert found["mid"] == "above"
    assert found["hi"] == pytest.approx(flips["hi"], abs=0.13e-3)


def test_ramp_thresholds_rejects_garbled_or_missing_runs(tmp_path):
    flips = {"hi": 0.13342, "mid": -0.00061, "lo": -0.13290}
    garbled = tmp_path / "garbled.dat"
    write_ramp_run(garbled, flips, garble=True)
    with pytest.raises(MeasureError):
        thresh.ramp_thresholds(garbled, VDD, PERIOD, 16 * PERIOD, 40)
    with pytest.raises(MeasureError):
        thresh.ramp_thresholds(tmp_path / "absent.dat", VDD, PERIOD, 16 * PERIOD, 40)
    short = tmp_path / "short.dat"
    write_ramp_run(short, flips, clocks=20)
    with pytest.raises(MeasureError):
        thresh.ramp_thresholds(short, VDD, PERIOD, 16 * PERIOD, 40)


# DAC SETTLING

def test_settling_time_known_answer():
    tau = 9e-9
    t = np.arange(0, 80e-9, 10e-12)
    t_step = 20e-9
    output = 0.130 - 2.5e-3 * np.where(t > t_step, 1 - np.exp(-(t - t_step) / tau), 0.0)
    edges = np.arange(PERIOD / 2, 79e-9, PERIOD)
    found = thresh.settling_time(t, output, edges, t_step)
    assert found == pytest.approx(tau * np.log(10), abs=PERIOD)


def test_settling_time_rejects_a_missing_step_or_a_short_run():
    t = np.arange(0, 80e-9, 10e-12)
    edges = np.arange(PERIOD / 2, 79e-9, PERIOD)
    with pytest.raises(MeasureError):
        thresh.settling_time(t, np.full_like(t, 0.13), edges, 20e-9)
    with pytest.raises(MeasureError):
        thresh.settling_time(t, np.full_like(t, 0.13), edges, 75e-9)


# DAC OPERATING POINTS AND THE WALK'S MODEL

def dac_echoes(base=0.0, lsb=2.5e-3):
    lines = []
    for name in thresh.SLICERS:
        lines.append(f"dac {name} base {base:.6e}")
        for bit in range(8):
            weight = lsb * (1 << bit) if bit < 7 else -128 * lsb
            lines.append(f"dac {name} {bit} {base + weight:.6e}")
    return "\n".join(lines)


def test_dac_transfer_known_answer():
    transfer = thresh.read_dac_ops("noise line\n" + dac_echoes(base=1e-3))
    assert thresh.dac_output(transfer["mid"], 0) == pytest.approx(1e-3)
    assert thresh.dac_output(transfer["mid"], -1) == pytest.approx(1e-3 - 2.5e-3)
    assert thresh.dac_output(transfer["hi"], 53) == pytest.approx(1e-3 + 53 * 2.5e-3)
    assert thresh.nearest_code(transfer["lo"], -0.1333) == -54


def test_dac_transfer_rejects_missing_points():
    text = "\n".join(line for line in dac_echoes().splitlines() if line != "dac lo 3 2.000000e-02")
    with pytest.raises(thresh.BenchError):
        thresh.read_dac_ops(text)


def test_read_common_known_answer():
    text = "op noise\ncommon 1.28922\ndac hi base 1.0e-03\n"
    assert thresh.read_common(text, 1.8) == pytest.approx(1.28922)


@pytest.mark.parametrize("text", ["", "common 1.28\ncommon 1.29\n", "common\n", "common 1.2x\n",
                                  "common 0.12\n", "common 1.95\n"])
def test_read_common_rejects_missing_garbled_or_implausible(text):
    with pytest.raises(thresh.BenchError):
        thresh.read_common(text, 1.8)


def test_model_threshold_through_two_points():
    transfer = thresh.read_dac_ops(dac_echoes())
    anchor = ((53, 0.1600), (40, 0.1600 - 13 * 2.5e-3 * 1.1))
    hi = transfer["hi"]
    assert thresh.model_threshold(hi, anchor, 40) == pytest.approx(anchor[1][1])
    assert thresh.model_threshold(hi, anchor, 38) == pytest.approx(anchor[1][1] - 2 * 2.75e-3)
    close = ((10, 0.030), (12, 0.036))
    assert thresh.model_threshold(hi, close, 11) == pytest.approx(0.036 - 2.5e-3)


def test_read_walk_known_answer_and_garbled():
    codes = {"hi": 37, "mid": -7, "lo": -45}
    lines = ["walk time 5.0e-05", "walk fin 1", "walk fault 0"]
    for name, code in codes.items():
        for bit in range(8):
            lines.append(f"walk c_{name}{bit} {(code & 0xFF) >> bit & 1}")
    finished, fault, found, end_time = thresh.read_walk("\n".join(lines))
    assert (finished, fault, found, end_time) == (1, 0, codes, pytest.approx(5e-5))
    with pytest.raises(thresh.BenchError):
        thresh.read_walk("\n".join(lines[:-1]))
    with pytest.raises(thresh.BenchError):
        thresh.read_walk("\n".join(lines).replace("walk fin 1", "walk fin 0.5"))


# WRAPPER AND THR_ADAPT

def test_wrapper_walks_ideal_slicers_to_the_level_midpoints(tmp_path):
    compiler = shutil.which("iverilog")
    assert compiler, "iverilog is not on PATH"
    image = tmp_path / "thresh_top_tb"
    sources = [ROOT / "rtl/crux_pkg.sv", ROOT / "rtl/thr_adapt.sv", ROOT / "benches/thresh/thresh_top.sv",
               ROOT / "tests/cases/thresh_top_tb.sv"]
    build = subprocess.run([compiler, "-g2012", "-s", "thresh_top_tb", "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stdout + build.stderr
    result = subprocess.run([shutil.which("vvp"), "-n", str(image)], capture_output=True, text=True,
                            timeout=600)
    assert "PASS thresh_top" in result.stdout, result.stdout
