#!/usr/bin/env python3
"""Writes the demux edge table of rtl/phase_table.sv from the measured hand-off times."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
UI_PS = 800.0
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
TABLE = ROOT / "rtl" / "phase_table.sv"

# HAND-OFF TIMES
# Lane bench logs at each corner (schematic, two runs of each corner averaged): the even data
# change after a clk_fix rising edge at sel 0 and fine 0, and clk_e's delay for each fine code.
LANE_HANDOFF_UI = {"tt": 0.815, "ss_hot": 1.0495, "ss_cold": 1.0435, "ff_cold": 0.653}
LANE_FINE_UI = {
    "tt": [1.292, 1.3275, 1.3675, 1.4135, 1.4635, 1.5175, 1.572, 1.6265],
    "ss_hot": [1.6225, 1.6545, 1.693, 1.738, 1.7885, 1.8425, 1.8975, 1.9515],
    "ss_cold": [1.697, 1.7455, 1.8055, 1.8705, 1.9405, 2.012, 2.082, 2.149],
    "ff_cold": [1.009, 1.044, 1.081, 1.121, 1.163, 1.206, 1.252, 1.299],
}

# BAD ZONES
# demux14_tb at each corner (doc/notes/slice-demux-retiming.md): data changes that the flop
# misses, in ps after the clk_fix rising edge, for edge 0 and edge 1.
ZONES_PS = {
    "tt": ((180, 196), (964, 988)),
    "ss_hot": ((240, 264), (1000, 1016)),
    "ss_cold": ((239, 247), (1039, 1063)),
    "ff_cold": ((147, 155), (947, 955)),
}


def read_keys(path):
    """The `key = value` lines of a corner file."""
    keys = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        match = re.fullmatch(r"(\w+)\s*=\s*(\S+)", line)
        if match is None:
            raise ValueError(f"{path}:{number}: not a key = value line")
        keys[match.group(1)] = float(match.group(2))
    return keys


def corner_changes(params_folder):
    """Data changes of each measured set against (sel, fine), in UI after a clk_fix rising edge."""
    sets = []
    for corner in CORNERS:
        lane = LANE_FINE_UI[corner]
        sets.append((corner, lambda sel, fine, corner=corner, lane=lane:
                     LANE_HANDOFF_UI[corner] + 0.25 * sel + lane[fine] - lane[0]))
    for corner in CORNERS:
        keys = read_keys(Path(params_folder) / f"{corner}.txt")
        handoff, fine_step = keys["handoff_ps"] / UI_PS, keys["fine_step_ps"] / UI_PS
        sets.append((corner, lambda sel, fine, handoff=handoff, fine_step=fine_step:
                     handoff + 0.25 * sel + fine * fine_step))
    return sets


def zone_distance_ui(change, corner, edge):
    """Distance from a data change to the corner's bad zone of one edge (UI, modulo 2)."""
    low, high = (value / UI_PS for value in ZONES_PS[corner][edge])
    position = change % 2.0
    if low <= position <= high:
        return 0.0
    return min((low - position) % 2.0, (position - high) % 2.0)


def worst_distance_ui(sets, sel, fine, even_edge):
    """The smaller of the two banks' distances from a bad zone, over every set."""
    return min(min(zone_distance_ui(change(sel, fine), corner, even_edge),
                   zone_distance_ui(change(sel, fine) + 1.0, corner, 1 - even_edge))
               for corner, change in sets)


def edge_table(sets):
    """Bit 8 sel + fine: 1 where the even bank keeps more distance on clk_fix falling."""
    table = 0
    for sel in range(8):
        for fine in range(8):
            if worst_distance_ui(sets, sel, fine, 1) > worst_distance_ui(sets, sel, fine, 0):
                table |= 1 << (8 * sel + fine)
    return table


def hex_literal(value):
    digits = f"{value:016X}"
    return "64'h" + "_".join(digits[i:i + 4] for i in range(0, 16, 4))


def write_table(table, path=TABLE):
    text = path.read_text()
    for name in ("EdgeEven", "OddFirst"):
        text, count = re.subn(rf"(parameter logic \[63:0\] {name}\s*=\s*)64'h[0-9A-Fa-f_]+",
                              lambda match: match.group(1) + hex_literal(table), text)
        if count != 1:
            raise SystemExit(f"{path}: no single {name} parameter")
    path.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(ROOT / "model" / "params"), help="folder of the corner files")
    args = parser.parse_args(argv)
    sets = corner_changes(args.params)
    table = edge_table(sets)
    write_table(table)
    worst = min(worst_distance_ui(sets, sel, fine, table >> (8 * sel + fine) & 1)
                for sel in range(8) for fine in range(8))
    print(f"{hex_literal(table)}, worst distance from a bad zone {worst * UI_PS:.0f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
