import re
from pathlib import Path

import lane

ROOT = Path(__file__).resolve().parents[1]
UI_PS = 800.0

# Lane bench logs at each corner (schematic, two runs of each corner averaged): the even data
# change after a clk_fix rising edge at sel 0 and fine 0, and clk_e's delay for each fine code.
HANDOFF_UI = {"tt": 0.815, "ss_hot": 1.0495, "ss_cold": 1.0435, "ff_cold": 0.653}
FINE_UI = {
    "tt": [1.292, 1.3275, 1.3675, 1.4135, 1.4635, 1.5175, 1.572, 1.6265],
    "ss_hot": [1.6225, 1.6545, 1.693, 1.738, 1.7885, 1.8425, 1.8975, 1.9515],
    "ss_cold": [1.697, 1.7455, 1.8055, 1.8705, 1.9405, 2.012, 2.082, 2.149],
    "ff_cold": [1.009, 1.044, 1.081, 1.121, 1.163, 1.206, 1.252, 1.299],
}
# at the switch points of choose_edges the better edge keeps 341 ps at every corner
# (doc/notes/slice-demux-retiming.md)
SWITCH_MARGIN_UI = 341 / UI_PS


def table(name):
    text = (ROOT / "rtl" / "phase_table.sv").read_text()
    value = re.search(rf"parameter logic \[63:0\] {name}\s*=\s*64'h([0-9A-Fa-f_]+)", text).group(1)
    return int(value.replace("_", ""), 16)


def changes_ui(sel, fine):
    return [HANDOFF_UI[corner] + 0.25 * sel + FINE_UI[corner][fine] - FINE_UI[corner][0]
            for corner in HANDOFF_UI]


def overshoot_ui(change, even_edge):
    """How far a data change lies outside the span that its chosen edge serves (UI)."""
    start = lane.EDGE_FROM_UI + (0.0 if even_edge == 0 else 1.0)
    inside = (change - start) % 2.0
    return 0.0 if inside < 1.0 else min(inside - 1.0, 2.0 - inside)


def test_edge_table_follows_choose_edges_at_the_corners_middle():
    edges = table("EdgeEven")
    for sel in range(8):
        for fine in range(8):
            changes = changes_ui(sel, fine)
            even, _ = lane.choose_edges((min(changes) + max(changes)) / 2)
            assert (edges >> (8 * sel + fine)) & 1 == even, (sel, fine)


def test_edge_table_keeps_150_ps_at_every_corner():
    edges = table("EdgeEven")
    for sel in range(8):
        for fine in range(8):
            even = (edges >> (8 * sel + fine)) & 1
            worst = max(overshoot_ui(change, even) for change in changes_ui(sel, fine))
            assert (SWITCH_MARGIN_UI - worst) * UI_PS >= 150, (sel, fine)


def test_odd_bank_first_exactly_where_the_even_bank_retimes_on_the_falling_edge():
    assert table("OddFirst") == table("EdgeEven")
