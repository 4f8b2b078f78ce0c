from pathlib import Path

import numpy as np
import pytest

from measure import prbs
from model.crux_model import Ami, Corner, ModelError, ctle

CASES = Path(__file__).resolve().parent / "cases"
UI = 800e-12
STEP = UI / 32
DELAY = 37                  # samples of the pure-delay channel
FLAT_GAIN_DB = -6.0


def corner_file(tmp_path, **values):
    """The test corner with some keys changed, written where AMI_Init can read it."""
    lines = []
    for line in (CASES / "model_corner.txt").read_text().splitlines():
        key = line.split("=")[0].strip()
        lines.append(f"{key} = {values.pop(key)}" if key in values else line)
    assert not values, f"keys not in the test corner: {values}"
    path = tmp_path / "corner.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def flat(tmp_path):
    """A zero on the first pole and no second pole: a flat gain."""
    return corner_file(tmp_path, ctle_dc_gain_db=FLAT_GAIN_DB, ctle_zero_hz=1e9, ctle_pole1_hz=1e9,
                       ctle_pole2_hz="inf")


def pam4_wave(symbols, edge_ui=0.25):
    """Symbols in volts (levels +-0.1, +-0.3) with linear edges, sampled on STEP."""
    per_symbol = int(round(UI / STEP))
    held = np.repeat(0.1 * np.asarray(symbols, dtype=float), per_symbol)
    ramp = max(1, int(round(edge_ui * per_symbol)))
    return np.convolve(held, np.ones(ramp) / ramp)[:held.size]


def through_delay(wave):
    return np.concatenate((np.zeros(DELAY), wave))[:wave.size]


def analytic(corner, frequency):
    s = 2j * np.pi * frequency
    response = 10 ** (corner["ctle_dc_gain_db"] / 20) * (1 + s / (2 * np.pi * corner["ctle_zero_hz"]))
    return response / ((1 + s / (2 * np.pi * corner["ctle_pole1_hz"])) *
                       (1 + s / (2 * np.pi * corner["ctle_pole2_hz"])))


def test_flat_ctle_gives_the_delayed_input(tmp_path):
    corner = Corner(flat(tmp_path))
    wave = pam4_wave(prbs.pam4_symbols(300))
    out = ctle(corner, STEP, through_delay(wave))
    expected = 10 ** (FLAT_GAIN_DB / 20) * through_delay(wave)
    assert np.max(np.abs(out - expected)) < 1e-12


def test_flat_ctle_through_ami(tmp_path):
    path = flat(tmp_path)
    impulse = np.zeros(256)
    impulse[DELAY] = 1 / STEP
    ami = Ami(path, STEP, UI, impulse=impulse)
    assert ami.impulse == pytest.approx(10 ** (FLAT_GAIN_DB / 20) * impulse, abs=1e-6)

    # Two blocks, so the filter state must carry across calls
    wave = through_delay(pam4_wave(prbs.pam4_symbols(300)))
    first, _ = ami.get_wave(wave[:4000])
    second, _ = ami.get_wave(wave[4000:])
    ami.close()
    assert np.max(np.abs(np.concatenate((first, second)) - 10 ** (FLAT_GAIN_DB / 20) * wave)) < 1e-12


def test_one_pole_step_response(tmp_path):
    """Bilinear on a step of T leads the continuous response by about T / 2, so the error is at
    most T / (2 tau) of the step (0.3% here); 0.5% is allowed."""
    corner = Corner(corner_file(tmp_path, ctle_zero_hz="inf", ctle_pole1_hz=1e9, ctle_pole2_hz="inf"))
    step = 1e-12
    tau = 1 / (2 * np.pi * 1e9)
    time = np.arange(2000) * step
    out = ctle(corner, step, np.ones(time.size))
    assert np.max(np.abs(out - (1 - np.exp(-time / tau)))) < 0.005
    assert out[-1] == pytest.approx(1.0, abs=1e-4)


def test_peaking_matches_the_transfer_function():
    corner = Corner(CASES / "model_corner.txt")
    step = 1e-12
    time = np.arange(200000) * step
    for frequency in (100e6, 625e6, 1.25e9):
        out = ctle(corner, step, np.sin(2 * np.pi * frequency * time))
        settled = time > 40e-9
        phasor = 2 * np.mean(out[settled] * np.exp(-2j * np.pi * frequency * time[settled]))
        expected = analytic(corner, frequency)
        assert abs(phasor) == pytest.approx(abs(expected), rel=0.005), frequency
        assert np.angle(phasor * 1j) == pytest.approx(np.angle(expected), abs=0.01), frequency


def test_dc_gain_from_db(tmp_path):
    corner = Corner(corner_file(tmp_path, ctle_dc_gain_db=-2))
    out = ctle(corner, 10e-12, np.ones(5000))
    assert out[-1] == pytest.approx(10 ** (-2 / 20), rel=1e-6)


def test_coarse_step_is_refused():
    corner = Corner(CASES / "model_corner.txt")
    with pytest.raises(ModelError, match="too coarse"):
        ctle(corner, 100e-12, np.ones(10))


def test_ami_blocks_carry_the_filter_state():
    path = CASES / "model_corner.txt"
    wave = pam4_wave(prbs.pam4_symbols(300))
    ami = Ami(path, STEP, UI)
    blocks = [ami.get_wave(block)[0] for block in np.array_split(wave, 7)]
    ami.close()
    assert np.max(np.abs(np.concatenate(blocks) - ctle(Corner(path), STEP, wave))) < 1e-12
