import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import phase_table  # noqa: E402


def committed(name):
    import re
    text = phase_table.TABLE.read_text()
    value = re.search(rf"parameter logic \[63:0\] {name}\s*=\s*64'h([0-9A-Fa-f_]+)", text).group(1)
    return int(value.replace("_", ""), 16)


@pytest.fixture(scope="module")
def sets():
    return phase_table.corner_changes(ROOT / "model" / "params")


def test_committed_table_is_the_generators(sets):
    assert committed("EdgeEven") == phase_table.edge_table(sets)


def test_odd_bank_first_exactly_where_the_even_bank_retimes_on_the_falling_edge():
    assert committed("OddFirst") == committed("EdgeEven")


def test_every_set_keeps_150_ps_from_a_bad_zone(sets):
    table = committed("EdgeEven")
    for sel in range(8):
        for fine in range(8):
            even = table >> (8 * sel + fine) & 1
            assert phase_table.worst_distance_ui(sets, sel, fine, even) * phase_table.UI_PS >= 150, (sel, fine)


def test_zone_distance_known_answers():
    # tt zones: edge 0 from 180 to 196 ps, edge 1 from 964 to 988 ps
    assert phase_table.zone_distance_ui(100 / 800, "tt", 0) == pytest.approx(80 / 800)
    assert phase_table.zone_distance_ui(300 / 800, "tt", 0) == pytest.approx(104 / 800)
    assert phase_table.zone_distance_ui(190 / 800, "tt", 0) == 0.0
    # wraps round the 2 UI: 1500 ps lies 580 ps after 180 going back round
    assert phase_table.zone_distance_ui(1500 / 800, "tt", 0) == pytest.approx(280 / 800)
    assert phase_table.zone_distance_ui(1500 / 800, "tt", 1) == pytest.approx(512 / 800)


def test_the_better_edge_wins_in_either_order():
    sets = [("tt", lambda sel, fine: 300 / 800)]
    # a change at 300 ps lies 104 ps after edge 0's zone and far from edge 1's
    assert phase_table.worst_distance_ui(sets, 0, 0, 1) > phase_table.worst_distance_ui(sets, 0, 0, 0)
    assert phase_table.edge_table(sets) == (1 << 64) - 1


def test_a_garbled_corner_file_fails(tmp_path):
    for corner in phase_table.CORNERS:
        (tmp_path / f"{corner}.txt").write_text("handoff_ps = 700\nfine_step_ps 36\n")
    with pytest.raises(ValueError):
        phase_table.corner_changes(tmp_path)


def test_a_missing_key_fails(tmp_path):
    for corner in phase_table.CORNERS:
        (tmp_path / f"{corner}.txt").write_text("handoff_ps = 700\n")
    with pytest.raises(KeyError):
        phase_table.corner_changes(tmp_path)
