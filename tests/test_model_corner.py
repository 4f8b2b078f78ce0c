from pathlib import Path

import pytest

from model.crux_model import Corner, ModelError

CASES = Path(__file__).resolve().parent / "cases"
GOOD = CASES / "model_corner.txt"


def variant(tmp_path, change):
    """The test corner with one line changed; change maps the lines to new lines."""
    path = tmp_path / "corner.txt"
    path.write_text("\n".join(change(GOOD.read_text().splitlines())) + "\n")
    return path


def replaced(key, line):
    return lambda lines: [line if text.startswith(key + " ") else text for text in lines]


def test_reads_the_test_corner():
    corner = Corner(GOOD)
    assert corner["dac_step_mv"] == 2.5
    assert corner["ctle_zero_hz"] == 400e6
    assert corner["pd_offset_ps"] == -80
    assert corner["slicer_offset_odd_lower_mv"] == -2


def test_garbled_file_fails_naming_its_line():
    with pytest.raises(ModelError, match=r"model_corner_garbled.txt:12: '2.5 mV' is not a number"):
        Corner(CASES / "model_corner_garbled.txt")


@pytest.mark.parametrize("change, message", [
    (replaced("dac_ratio", "dac_ratio 1.02"), "expected one 'key = value'"),
    (replaced("dac_ratio", "dac_ratio = 1.02 = 1"), "expected one 'key = value'"),
    (replaced("dac_ratio", "dac_ratio ="), "no value"),
    (replaced("dac_ratio", "dac_ration = 1.02"), "unknown key 'dac_ration'"),
    (replaced("dac_ratio", "dac_ratio = 0.02"), "between 0.5 and 2"),
    (replaced("ring_offset_pct", "ring_offset_pct = nan"), "not a number"),
    (replaced("ring_offset_pct", "ring_offset_pct = inf"), "must be finite"),
    (replaced("lock_range_above_pct", "lock_range_above_pct = -1.2"), "must be positive"),
    (replaced("ctle_pole1_hz", "ctle_pole1_hz = 0"), "must be positive"),
    (lambda lines: lines + ["fine_step_ps = 30"], "fine_step_ps repeats line"),
    (lambda lines: [text for text in lines if not text.startswith("pulse_delay_ps")], "no pulse_delay_ps"),
])
def test_bad_line_fails(tmp_path, change, message):
    with pytest.raises(ModelError, match=message):
        Corner(variant(tmp_path, change))


def test_zero_needs_a_finite_pole(tmp_path):
    path = variant(tmp_path, lambda lines: replaced("ctle_pole2_hz", "ctle_pole2_hz = inf")(
        replaced("ctle_pole1_hz", "ctle_pole1_hz = inf")(lines)))
    with pytest.raises(ModelError, match="needs a finite pole"):
        Corner(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot open"):
        Corner(tmp_path / "none.txt")


def test_set_checks_like_the_reader():
    corner = Corner(GOOD)
    corner["ring_offset_pct"] = 0.5
    assert corner["ring_offset_pct"] == 0.5
    with pytest.raises(ModelError, match="must be positive"):
        corner["dac_step_mv"] = 0
    assert corner["dac_step_mv"] == 2.5
    with pytest.raises(ModelError, match="unknown key"):
        corner["ring_offset"] = 0.5
