from pathlib import Path

import numpy as np
import pytest

from measure import prbs
from measure.lock import locked_phase_ui, wrapped_ui
from measure.wave import crossings
from model.crux_model import Ami, Corner, ModelError, ctle

CASES = Path(__file__).resolve().parent / "cases"
UI = 800e-12
STEP = UI / 32
RAMP_UI = 0.25


def pam4_wave(count):
    """PRBS7 PAM4 at +-0.1 and +-0.3 V with linear 0-100% edges of RAMP_UI from each boundary."""
    levels = 0.1 * prbs.pam4_symbols(count).astype(float)
    time = np.arange(int(round(count * UI / STEP))) * STEP
    symbol = np.minimum((time / UI + 1e-9).astype(int), count - 1)
    before = levels[np.maximum(symbol - 1, 0)]
    way = np.minimum((time - symbol * UI) / (RAMP_UI * UI), 1.0)
    return before + (levels[symbol] - before) * way


def sample_instants(corner_file, blocks=8, **codes):
    ami = Ami(corner_file, STEP, UI, **codes)
    wave = pam4_wave(127 * 8)
    times = [ami.get_wave(block)[1] for block in np.array_split(wave, blocks)]
    ami.close()
    return np.concatenate(times) + UI / 2


def test_clock_times_sit_after_the_ctle_crossings_by_the_delays():
    """Ring on the pulses (crossing + 450 ps), samples 150 ps after the ring, the crossings taken
    from the CTLE's own output."""
    corner_file = CASES / "model_corner.txt"
    instants = sample_instants(corner_file)
    assert np.all(np.diff(instants) > 0)
    late = instants[instants > 127 * 4 * UI]
    assert np.diff(late) == pytest.approx(UI, rel=0.1)

    wave = pam4_wave(127 * 8)
    time = np.arange(wave.size) * STEP
    crossed = crossings(time, ctle(Corner(corner_file), STEP, wave), 0.0)
    crossed = crossed[crossed > 127 * 4 * UI]
    expected = locked_phase_ui(crossed, UI, 0.0, crossed[0], crossed[-1]) + (450 + 150) * 1e-12 / UI
    phase = locked_phase_ui(late, UI, 0.0, late[0], late[-1])
    assert wrapped_ui(phase - expected) == pytest.approx(0.0, abs=0.01)


def test_flat_front_end_clock_times(tmp_path):
    """A +-1 edge crosses RAMP_UI / 2 after its boundary and the others spread evenly about it,
    then come the pulse, clock and fine delays and a quarter UI for phase_sel 1."""
    lines = (CASES / "model_corner.txt").read_text()
    for key, value in (("ctle_zero_hz", "1e9"), ("ctle_pole1_hz", "1e9"), ("ctle_pole2_hz", "inf")):
        lines = "\n".join(f"{key} = {value}" if line.startswith(key + " ") else line
                          for line in lines.splitlines())
    path = tmp_path / "flat.txt"
    path.write_text(lines + "\n")
    instants = sample_instants(path, phase_sel=1, fine=2)
    late = instants[instants > 127 * 4 * UI]
    expected = RAMP_UI / 2 + (450 + 150 + 2 * 28) * 1e-12 / UI + 0.25
    phase = locked_phase_ui(late, UI, 0.0, late[0], late[-1])
    assert wrapped_ui(phase - expected) == pytest.approx(0.0, abs=0.005)


def test_init_refuses_a_garbled_corner():
    with pytest.raises(ModelError, match="is not a number"):
        Ami(CASES / "model_corner_garbled.txt", STEP, UI)


def test_init_refuses_a_code_out_of_range():
    with pytest.raises(ModelError, match="pdtrim 16"):
        Ami(CASES / "model_corner.txt", STEP, UI, pdtrim=16)
