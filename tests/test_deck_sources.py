import os
import re
import tomllib
from collections import defaultdict
from pathlib import Path

import pytest

import clock_path
import injection
import lane
import lock
from model_blocks import runs as model_runs
from benches import eye
from benches.blocks.ring_corners import environment
from defaults import DEFAULTS
from measure import MeasureError
from sim import corner
from test_blocks_kit_only import logical_lines, tokens

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CONFIG = ROOT / "signoff" / "crux_ring.toml"
GROUND = {"0", "gnd"}
RAILS = GROUND | {"vdd"}
SUPPLY_PORTS = {"vdd", "vss"}

# Ports that the slice's user drives: the pads from the link partner and the reference current
OUTSIDE_PORTS = {("rx_term", "pad_p"), ("rx_term", "pad_n"), ("bias", "iref"),
                 ("rx_slice", "pad_p"), ("rx_slice", "pad_n"), ("rx_slice", "iref")}

# Register inputs, which a bench may tie to the rails
CODE_PORTS = {
    "ring_osc": r"ring\d",
    "v2i": r"inj\d",
    "pulse_gen": r"pw\d",
    "clk_buf": r"(sel|fine)\d",
    "phase_det": r"pdtrim\d",
    "th_dac": r"code\d|range",
    "demux14": r"edge",
    "rx_slice": r"(ring|inj|pw|sel|fine|pdtrim)\d",
    "rx_bank": r"[hml]\d|rng_[hl]|edge",
}

SOURCES = set("vibefgh")
NODE_COUNT = {"r": 2, "c": 2, "l": 2, "d": 2, "m": 4, "v": 2, "i": 2, "b": 2, "e": 2, "f": 2, "g": 2,
              "h": 2}
PASSING_CARDS = {".param", ".option", ".options", ".temp", ".nodeset", ".model", ".func", ".save",
                 ".print", ".plot", ".tran", ".ac", ".dc", ".op", ".meas", ".measure", ".width"}

# Bench decks that still put an ideal source on an IP port. A port leaves this list when its bench is
# fixed, and the test fails until it does.
EYE_CLOCKS = {f"xslicer_{bank}{level}.clk" for bank in "eo" for level in ("hi", "mid", "lo")}
OPEN = {
    "eye/span": {"xslicer.clk", "xslicer.in_p", "xslicer.in_n"},    # pulse clock, ramp for the CTLE
    "eye/eye": EYE_CLOCKS,                                           # pulse clocks for clk_buf
    "eye/eye2": EYE_CLOCKS,
    "lane/fine": {"xpulse.in_p", "xpulse.in_n"},                     # rails for ct_comp
    "lane/threshold": {"xslicer.clk"},                               # pulse clock for clk_buf
    "lane/phase": {"xdec_probe.t_hi", "xdec_probe.t_lo"},            # rails for two slicers
    "model/reference": {"xdec_probe.t_hi", "xdec_probe.t_lo"},       # rails for two slicers
    "model/thresholds": {f"xs{k}.clk" for k in range(4)},        # pulse clock for clk_buf
}


class DeckError(Exception):
    """The deck holds something the check cannot read, so it cannot pass."""


# READING A DECK
def body(cell):
    return cell["ports"], [fields for _, fields in cell["lines"]], cell["forced"]


def kit_file(path):
    kit = os.environ.get("PDK_ROOT")
    return bool(kit) and Path(path).resolve().is_relative_to(Path(kit).resolve())


def read(text, base, scope=None, title=True, depth=0):
    """{"top": lines, "forced": .ic nodes, "cells": subcircuits} of a deck and the files it includes."""
    scope = scope or {"top": [], "forced": [], "cells": {}}
    if depth > 8:
        raise DeckError("includes nest deeper than 8")
    if title:
        text = "\n" + text.split("\n", 1)[-1] if "\n" in text else ""
    try:
        lines = logical_lines(text)
    except ValueError as error:
        raise DeckError(str(error)) from None
    cell, control = None, False
    for number, line in lines:
        fields = tokens(line)
        card = fields[0]
        if control:
            if card in ("circbyline", "source"):
                raise DeckError(f"line {number}: {card} adds to the circuit from the control block")
            control = card != ".endc"
            continue
        if card == ".control":
            control = True
        elif card in (".include", ".inc", ".lib"):
            path = Path(line.split(None, 1)[1].split()[0].strip("\"'")) if len(fields) > 1 else None
            if path is None:
                raise DeckError(f"line {number}: {card} names no file")
            path = path if path.is_absolute() else base / path
            if kit_file(path):
                continue
            if card == ".lib" or not path.is_file():
                raise DeckError(f"line {number}: cannot read {card} {path}")
            read(path.read_text(), path.parent, scope, title=False, depth=depth + 1)
        elif card == ".subckt":
            if cell is not None:
                raise DeckError(f"line {number}: .subckt inside {cell['name']}")
            if len(fields) < 2:
                raise DeckError(f"line {number}: .subckt without a name")
            ports = []
            for field in fields[2:]:
                if "=" in field or field == "params:":
                    break
                ports.append(field)
            cell = {"name": fields[1], "ports": ports, "lines": [], "forced": []}
        elif card == ".ends":
            if cell is None:
                raise DeckError(f"line {number}: .ends outside a subcircuit")
            known = scope["cells"].get(cell["name"])
            if known is not None and body(known) != body(cell):
                raise DeckError(f"line {number}: two different definitions of {cell['name']}")
            scope["cells"][cell["name"]] = cell
            cell = None
        elif card == ".ic":
            (cell or scope)["forced"] += re.findall(r"v\(([^)]+)\)", line.lower())
        elif card == ".end":
            break
        elif card.startswith("."):
            if card not in PASSING_CARDS:
                raise DeckError(f"line {number}: cannot read the {card} card")
        else:
            (cell["lines"] if cell else scope["top"]).append((number, fields))
    if control:
        raise DeckError(".control without .endc")
    if cell is not None:
        raise DeckError(f"{cell['name']} has no .ends")
    return scope


def library():
    """Subcircuits of every block file: the IP cells."""
    scope = {"top": [], "forced": [], "cells": {}}
    for path in sorted((ROOT / "blocks").glob("*.sp")):
        read(path.read_text(), path.parent, scope, title=False)
    return scope["cells"]


LIBRARY = library()


def read_deck(text, base=ROOT):
    deck = read(text, base)
    deck["cells"] = {**LIBRARY, **deck["cells"]}
    return deck


# FLATTENING
def flatten(deck):
    """(sources, other elements, IP instances, findings) with the fixture subcircuits expanded.

    IP instances are not entered: their ports are the boundary of the check.
    """
    sources, others, blocks, found, couplings = [], [], [], [], []
    cells = deck["cells"]

    def expand(lines, forced, nets, prefix, depth):
        if depth > 20:
            raise DeckError(f"subcircuits nest deeper than 20 at {prefix}")

        def net(name):
            return "0" if name in GROUND else nets.get(name, prefix + name)

        instances = {}
        for _, fields in lines:
            name, kind = fields[0], fields[0][0]
            if kind == "x":
                positional = []
                for field in fields[1:]:
                    if "=" in field or field == "params:":
                        break
                    positional.append(field)
                if len(positional) < 2:
                    raise DeckError(f"{prefix}{name}: instance without nodes or cell")
                nodes, cell = positional[:-1], positional[-1]
                if cell.startswith("sky130_fd_pr__"):
                    others.append((prefix + name, [net(node) for node in nodes]))
                    continue
                if cell not in cells:
                    raise DeckError(f"{prefix}{name}: no subcircuit {cell}")
                ports = cells[cell]["ports"]
                if len(ports) != len(nodes):
                    raise DeckError(f"{prefix}{name}: {len(nodes)} nodes for the {len(ports)} ports of {cell}")
                wiring = dict(zip(ports, (net(node) for node in nodes)))
                instances[name] = cell
                if cell in LIBRARY:
                    blocks.append((prefix + name, cell, wiring))
                else:
                    expand(cells[cell]["lines"], cells[cell]["forced"], wiring, f"{prefix}{name}.", depth + 1)
            elif kind == "k":
                if len(fields) < 3:
                    raise DeckError(f"{prefix}{name}: coupling without two inductors")
                couplings.append((prefix + name, prefix + fields[1], prefix + fields[2]))
            elif kind in NODE_COUNT:
                nodes = fields[1:1 + NODE_COUNT[kind]]
                if len(nodes) < NODE_COUNT[kind] or any(re.search(r"[=(){}']", node) for node in nodes):
                    raise DeckError(f"{prefix}{name}: cannot read its nodes from {' '.join(fields)}")
                (sources if kind in SOURCES else others).append((prefix + name, [net(node) for node in nodes]))
            else:
                raise DeckError(f"{prefix}{name}: cannot read a {kind.upper()} element")

        # ngspice holds the .ic nodes at their values through the operating point unless uic is set
        for node in forced:
            head = node.split(".")[0]
            if "." in node and instances.get(head) in LIBRARY:
                found.append((prefix + node, f".ic forces {prefix}{node}, inside {instances[head]}"))
            else:
                sources.append((f"{prefix}.ic", [net(node)]))

    expand(deck["top"], deck["forced"], {}, "", 0)

    # a coupling joins its two inductors' nets
    inductors = {name: nets for name, nets in others if name.split(".")[-1].startswith("l")}
    for name, first, second in couplings:
        if first not in inductors or second not in inductors:
            raise DeckError(f"{name}: couples {first} and {second}, not two inductors of the deck")
        others.append((name, inductors[first] + inductors[second]))
    return sources, others, blocks, found


# THE CHECK
def code_port(cell, port):
    return cell in CODE_PORTS and re.fullmatch(CODE_PORTS[cell], port) is not None


def rail_steps(deck, names):
    """True when every one of these top-level sources is a voltage to ground stepping between 0 and
    one supply level, as a register input is stepped by the logic."""
    lines = {fields[0]: fields for _, fields in deck["top"]}
    for name in names:
        fields = lines.get(name)
        if fields is None or name[0] != "v" or fields[2] not in GROUND:
            return False
        match = re.fullmatch(r"pwl\((.*)\)", " ".join(fields[3:]))
        if not match:
            return False
        try:
            values = {float(value) for value in match.group(1).split()[1::2]}
        except ValueError:
            return False
        if len(values - {0.0}) > 1:
            return False
    return True


def findings(deck):
    """(IP port, reason) for every IP port that a bench source reaches, other than the user's own."""
    sources, others, blocks, found = flatten(deck)
    for name, cell in deck["cells"].items():
        if name in LIBRARY and body(cell) != body(LIBRARY[name]):
            found.append((name, f"the deck defines its own {name}, not the block's"))

    # islands of bench elements between the rails
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for _, nets in sources + others:
        inner = [net for net in nets if net not in RAILS]
        for first, second in zip(inner, inner[1:]):
            parent[root(first)] = root(second)
    driven = defaultdict(set)
    for name, nets in sources:
        for net in nets:
            if net not in RAILS:
                driven[root(net)].add(name)

    for label, cell, wiring in blocks:
        for port, net in wiring.items():
            where = f"{label}.{port}"
            if port in SUPPLY_PORTS and net not in RAILS:
                found.append((where, f"{where} of {cell} is fed from {net}, not from the slice's supply"))
            elif net in RAILS:
                if port not in SUPPLY_PORTS and not code_port(cell, port):
                    found.append((where, f"{where} of {cell} is tied to the rail {net}"))
            elif root(net) in driven and code_port(cell, port) and rail_steps(deck, driven[root(net)]):
                continue
            elif root(net) in driven and (cell, port) not in OUTSIDE_PORTS:
                found.append((where, f"{where} of {cell} is reached by {', '.join(sorted(driven[root(net)]))}"))
    return found


# DECKS OF THE BENCHES
class Written(Exception):
    """Raised in place of the ngspice run once a bench has written its deck."""


def written(patch, module, call):
    texts = []

    def run(text, *args, **kwargs):
        texts.append(text)
        raise Written

    patch.setattr(module, "run", run)
    with pytest.raises(Written):
        call()
    return texts[0]


def bench_cells(name):
    for bench in tomllib.loads(CONFIG.read_text())["bench"]:
        if bench["name"] == name:
            return bench.get("cell", [])
    raise KeyError(name)


def command_environment(patch, name, folder):
    for key, value in environment("tt", folder, bench_cells(name)).items():
        patch.setenv(key, value)
    return corner()


def nothing(*args, **kwargs):
    pass


def lane_decks(patch, folder):
    env = command_environment(patch, "lane", folder)
    cells = f".include {env['netlist']}"
    codes = {"ring": 200, "inj": DEFAULTS["inj"], "pw": DEFAULTS["pw"], "pdtrim": DEFAULTS["pdtrim"],
             "sel": 1, "fine": 3, "edge_e": 0, "edge_o": 1, "range_eh": 0, "range_el": 0, "range_oh": 0, "range_ol": 0,
             "eh": 50, "em": 0, "el": -50, "oh": 51, "om": -1, "ol": -49}
    return {
        "lane/free": written(patch, clock_path, lambda: clock_path.free_running(env, cells, codes, nothing)),
        "lane/fine": written(patch, lane, lambda: lane.fine_table(env, cells, codes["ring"], nothing)),
        "lane/threshold": written(patch, lane, lambda: lane.slicer_threshold(env, cells, 80, nothing)),
        "lane/phase": written(patch, lane, lambda: lane.phase_run(env, cells, codes, nothing)),
        "lane/slice": written(patch, lane, lambda: lane.lane(env, cells, codes, nothing)),
        "lane/slice_klu": lane.slice_deck(env, cells, codes, 20, ["cp"], "klu", start=saved_point(folder))[0],
    }


def saved_point(folder):
    """A .nodeset file as the lane makes from its operating-point run, on nodes inside the blocks."""
    written = folder / "lane_op.ic"
    written.write_text("* Intermediate Transient Solution\n.ic v(cp) = 1.3\n.ic v(xslice.ph0p) = 1.1\n"
                       ".ic v(xbank_e.t_mid) = 0.9\n")
    path = folder / "lane_op.nodeset"
    lane.nodeset(written, path)
    return path


def model_decks(patch, folder):
    """The block runs that the model and lane benches share."""
    env = command_environment(patch, "model", folder)
    cells = f".include {env['netlist']}"
    return {
        "model/ring": written(patch, model_runs, lambda: model_runs.free_frequency(env, cells, 160, 16e-9, nothing)),
        "model/reference": written(patch, model_runs, lambda: model_runs.reference_run(env, cells, 180, nothing)),
        "model/kick": model_runs.kick_deck(env, cells, 180, "kick_180")[0],
        "model/front": model_runs.front_deck(env, cells, "front")[0],
        "model/ctle_ac": model_runs.ac_deck(env, cells, "ctle_ac")[0],
        "model/thresholds": model_runs.threshold_deck(env, cells, "thresholds")[0],
    }


def lock_decks(patch, folder):
    env = command_environment(patch, "lock", folder)
    cells = f".include {env['netlist']}"
    codes = {"ring": 200, "inj": DEFAULTS["inj"], "pw": DEFAULTS["pw"], "pdtrim": DEFAULTS["pdtrim"],
             "sel": 0, "fine": 0}
    load = {phase: (32e-15, 50e3, 8e-15) for phase in clock_path.PHASES}
    return {
        "lock/load": written(patch, clock_path, lambda: clock_path.buffer_load(env, cells, codes, nothing)),
        "lock/free": written(patch, clock_path, lambda: clock_path.free_running(env, cells, codes, nothing,
                                                                                ring_load=load)),
        "lock/trial": written(patch, lock, lambda: lock.lock_trial(env, cells, load, codes, 625e6,
                                                                   lock.OFFSET_PCT, nothing)),
        "lock/train": injection.train_deck(env, cells, codes, "train_200", ring_load=load)[0],
    }


def eye_decks(patch, folder):
    """The span and eye decks of eye.main, with the runs left out and plausible results in their place."""
    command_environment(patch, "eye", folder)
    texts = {}

    def simulate(text, name, *args):
        texts[f"eye/{name}"] = text
        return ""

    def no_eye(*args):
        raise MeasureError("no run")

    patch.setattr(eye, "simulate", simulate)
    patch.setattr(eye, "measure_span", lambda *args: (0.40, 1.2))
    patch.setattr(eye, "measure_eye", no_eye)
    assert eye.main() == 1
    return texts


DECK_BENCHES = {"lane": lane_decks, "lock": lock_decks, "eye": eye_decks, "model": model_decks, "rl": None,
                "logic": None}
DECK_NAMES = ["rl", "eye/span", "eye/eye", "eye/eye2", "lane/free", "lane/fine", "lane/threshold",
              "lane/phase", "lane/slice", "lane/slice_klu", "lock/load", "lock/free", "lock/trial", "lock/train",
              "model/ring", "model/reference", "model/kick", "model/front", "model/ctle_ac", "model/thresholds"]


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("decks")
    texts = {"rl": (ROOT / "benches" / "rl.sp").read_text()}
    for name, build in DECK_BENCHES.items():
        if build:
            with pytest.MonkeyPatch.context() as patch:
                texts.update(build(patch, folder / name))
    return texts


# BENCH DECKS
def test_every_row_bench_is_covered():
    config = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    figures = {spec["figure"].split(".")[0] for spec in config.get("spec", []) + limits.get("spec", [])}
    feeding = {bench["name"] for bench in config["bench"] if bench["name"] in figures}
    assert feeding == set(DECK_BENCHES), f"benches feeding rows {sorted(feeding)}, checked {sorted(DECK_BENCHES)}"


def test_every_deck_is_built(decks):
    assert sorted(decks) == sorted(DECK_NAMES)


@pytest.mark.parametrize("name", DECK_NAMES)
def test_no_ideal_source_on_an_ip_port(decks, name):
    found = findings(read_deck(decks[name]))
    open_ports = OPEN.get(name, set())
    new = [reason for port, reason in found if port not in open_ports]
    assert not new, "\n".join(new)
    fixed = open_ports - {port for port, _ in found}
    assert not fixed, f"{sorted(fixed)} no longer reached by a source: take them out of OPEN"


def test_blocks_and_supply_reach_the_check(decks):
    for name in DECK_NAMES:
        sources, _, blocks, _ = flatten(read_deck(decks[name]))
        assert blocks and "vdd" in {source for source, _ in sources}, name
    _, _, blocks, _ = flatten(read_deck(decks["lane/slice"]))
    assert {cell for _, cell, _ in blocks} == {"rx_slice", "rx_bank"}
    _, _, blocks, _ = flatten(read_deck(decks["lock/trial"]))
    assert {"ring_osc", "v2i", "pulse_gen", "phase_det", "bias"} <= {cell for _, cell, _ in blocks}
    _, _, blocks, _ = flatten(read_deck(decks["lock/load"]))
    assert {"ring_osc", "clk_buf", "clk_div", "bias"} <= {cell for _, cell, _ in blocks}


# THE CHECK ITSELF
def case_ports(name):
    return {port for port, _ in findings(read_deck((CASES / name).read_text(), CASES))}


def test_check_finds_a_current_kick_on_the_ring():
    assert case_ports("deck_ring_kick.sp") == {"xring.ph0p"}


def test_check_finds_sources_on_the_th_dac_outputs():
    assert case_ports("deck_dac_source.sp") == {"xdac.th_p", "xdac.th_n", "xslicer.th_p", "xslicer.th_n"}


def test_check_fails_a_deck_it_cannot_read():
    with pytest.raises(DeckError, match="A element"):
        findings(read_deck((CASES / "deck_unreadable.sp").read_text(), CASES))


@pytest.mark.parametrize("name, pattern, line, port", [
    ("lock/trial", r"^\.control$", "ikick 0 ph0p pwl(0 0 10p 20u 310p 20u 320p 0)\n.control", "xring.ph0p"),
    ("rl", r"^xbias .*$", "ictle vdd ib_ctle 10u", "xctle.ibias"),
])
def test_check_finds_a_source_planted_in_a_bench_deck(decks, name, pattern, line, port):
    text, count = re.subn(pattern, line, decks[name], count=1, flags=re.M)
    assert count == 1
    assert port in {port for port, _ in findings(read_deck(text))}


BIAS = "xbias iref ib_ctle ib_comp ib_pulse ib_ring ib_buf ib_th0 ib_th1 ib_th2 ib_th3 ib_th4 ib_th5 vdd 0 bias\n"
SUPPLY = "vdd vdd 0 1.8\niref vdd iref 50u\n" + BIAS
SLICER = "xs cp cn th_p th_n clk q qb vdd 0 slicer\n"
DAC = "xdac vdd 0 0 0 0 0 0 0 0 ib_th0 cm_ref th_p th_n vdd 0 th_dac\n"


@pytest.mark.parametrize("body, ports", [
    (SUPPLY, set()),
    (SUPPLY + DAC + SLICER, set()),
    (SUPPLY + "vkick k 0 pulse(0 1 0 10p)\nck k ph0p 10f\n"
     "xring 0 0 0 0 0 0 0 0 0 ib_ring ir irp t2 ph0p ph0n a b c d e f vdd 0 ring_osc\n", {"xring.ph0p"}),
    (SUPPLY + "vcode c3 0 1.8\nxv2i pp pn c3 0 0 0 ir p135 n135 p0 n0 t2 vdd 0 v2i\n", {"xv2i.inj3"}),
    (SUPPLY + "xpulse vdd 0 0 vdd vdd irp pp pn tap vdd 0 pulse_gen\n", {"xpulse.in_p", "xpulse.in_n"}),
    (SUPPLY + "xs cp cn th_p th_n clk q qb vdd 0 slicer\n.ic v(q)=1.8\n", {"xs.q"}),
    (SUPPLY + "xs cp cn th_p th_n clk q qb vdd 0 slicer\n.ic v(xs.n1)=0.9\n", {"xs.n1"}),
    (SUPPLY + ".subckt fixture a b\nvin x 0 1.2\nr1 x a 1k\nc1 a b 1p\n.ends fixture\n"
     "xfix cp unused fixture\n" + SLICER, {"xs.in_p"}),
    (SUPPLY + "vin cp 0 0.9\nxs cp cn th_p th_n clk q qb vdd 0 slicer\n.end\nvin2 cn 0 0.9\n", {"xs.in_p"}),
    (SUPPLY + ".control\nvin cn 0 0.9\n.endc\n" + SLICER, set()),
    (SUPPLY + "vp src 0 0.9\nrp src pad_p 50\nxterm pad_p pad_n in_p in_n vdd 0 rx_term\n", set()),
    (SUPPLY + "vp src 0 0.9\nrp src in_p 50\nxterm pad_p pad_n in_p in_n vdd 0 rx_term\n", {"xterm.out_p"}),
    (SUPPLY + "vb b 0 0.9\nbsense x 0 v=v(cp)\nr1 x b 1k\n" + SLICER, set()),
    (SUPPLY + "ebuf cn 0 cp 0 1\n" + SLICER, {"xs.in_n"}),
    (SUPPLY + "vk a 0 1\nl1 a 0 1n\nl2 cp 0 1n\nk1 l1 l2 0.9\n" + SLICER, {"xs.in_p"}),
    (SUPPLY + "vring vdd_ring 0 1.5\nxs cp cn th_p th_n clk q qb vdd_ring 0 slicer\n", {"xs.vdd"}),
    (SUPPLY + ".subckt slicer in_p in_n th_p th_n clk q qb vdd vss\nbq q vss v=v(in_p)>v(in_n)\n"
     ".ends slicer\n" + SLICER, {"slicer"}),
])
def test_check_on_small_decks(body, ports):
    assert {port for port, _ in findings(read_deck("* small deck\n" + body))} == ports


@pytest.mark.parametrize("body, reason", [
    ("xs a b c slicer\n", "3 nodes"),
    ("xs cp cn th_p th_n clk q qb vdd 0 ideal_slicer\n", "no subcircuit ideal_slicer"),
    (".include no_such_file.sp\n", "cannot read .include"),
    (".lib models.lib tt\n", "cannot read .lib"),
    (".global vcm\n", "the .global card"),
    (".subckt open a b\nr1 a b 1k\n", "no .ends"),
    (".control\nop\n", "without .endc"),
    (".control\ncircbyline vkick ph0p 0 1\n.endc\n", "circbyline"),
    ("k1 l1 l2 0.9\n", "not two inductors"),
    ("+ 0 1.8\n", "continuation"),
    ("sw1 a b c d swmod\n", "S element"),
    ("vbad a=1 b 1.8\n", "cannot read its nodes"),
    (".subckt fix a\nr1 a b 1k\n.ends fix\n.subckt fix a\nr1 a b 2k\n.ends fix\n", "two different"),
])
def test_check_fails_unreadable_decks(body, reason):
    with pytest.raises(DeckError, match=reason):
        findings(read_deck("* small deck\n" + body))
