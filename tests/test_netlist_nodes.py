import re
from pathlib import Path

import lane

ROOT = Path(__file__).resolve().parents[1]
LIMIT = 100   # ngspice leaves the nodes of an instance line past the hundredth unconnected


def joined(text):
    return re.sub(r"\n\+", " ", text)


def test_every_subcircuit_has_at_most_100_ports():
    for path in sorted((ROOT / "blocks").glob("*.sp")):
        for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)", joined(path.read_text()), re.M | re.I):
            ports = [word for word in match.group(2).split() if "=" not in word]
            assert len(ports) <= LIMIT, f"{path.name}: {match.group(1)} has {len(ports)} ports"


def test_lane_deck_instances_fit(tmp_path):
    env = {"baud": 1.25e9, "dir": tmp_path, "header": tmp_path / "header.spice", "vdd": 1.8}
    codes = {"ring": 200, "inj": 15, "pw": 3, "sel": 2, "fine": 5, "pdtrim": 8, "edge_e": 1, "edge_o": 0,
             "range_eh": 0, "range_el": 1, "range_oh": 1, "range_ol": 0, "eh": 50, "em": 0, "el": -50, "oh": 51, "om": -1, "ol": -49}
    deck, _, _ = lane.slice_deck(env, ".include cells.spice", codes, 20, ["cp"], "nodes")
    ports = {name: [word for word in body.split() if "=" not in word]
             for name, body in re.findall(r"^\.subckt\s+(\S+)\s+([^\n]*)",
                                          joined((ROOT / "blocks/rx_slice.sp").read_text()), re.M)}
    for line in joined(deck).splitlines():
        if line.lower().startswith("x"):
            words = line.split()
            nodes, cell = words[1:-1], words[-1]
            assert len(nodes) <= LIMIT, f"{words[0]} has {len(nodes)} nodes"
            if cell in ports:
                assert len(nodes) == len(ports[cell]), f"{words[0]}: {len(nodes)} nodes for {cell}"
