import re
from pathlib import Path

import pytest

from test_blocks_kit_only import logical_lines, tokens

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ROOT / "blocks"
CASES = ROOT / "tests" / "cases"
SUPPLIES = {"vdd", "vss", "0"}
MOSFET = re.compile(r"sky130_fd_pr__(special_)?[np]fet")

# Register code bits and the bench's DC reference are static in every run, so they carry no load.
STATIC = re.compile(r"^(ring\d|inj\d|pw\d|sel\d|fine\d|pdtrim\d|[hml]\d|rng_[hl]|edge|iref)$")
# With their estimated loads the clock path's blocks took the lock window's upper side at ss_hot below
# 1.0% in the CI run of 09230e9 (notes/slice-wire-loads.md). They stay unloaded until the clock
# repairs and the drawn clock, and these listed misses must still be missing, so that a mended one
# leaves the list.
OPEN_CELLS = {"ct_comp", "pulse_gen", "pulse_gen_stage", "v2i", "ring_osc", "ring_osc_stage", "phase_det",
              "phase_det_sampler", "phase_det_nand", "clk_buf", "clk_buf_nand2", "clk_buf_nand2_balanced",
              "clk_buf_nor2", "clk_buf_conv", "clk_buf_ramp"}
OPEN_NETS = {f"rx_slice: {net}" for net in ("in_p", "in_n", "comp_p", "comp_n", "pulse_p", "pulse_n", "tap_p",
                                            "iring", "tail2")}
# rx_bank's ports are nets of rx_slice in the decks that wire the two, under these names
BANK_NETS = {"clk": ["clk_e", "clk_o"], "ib_h": ["ib_th0", "ib_th3"], "ib_m": ["ib_th1", "ib_th4"],
             "ib_l": ["ib_th2", "ib_th5"]}


def parse(text):
    """{subckt: {ports, nets, loaded}}; nets maps each net to the (cell, pin index) it touches."""
    cells, current = {}, None
    for _, line in logical_lines(text):
        fields = tokens(line)
        if fields[0] == ".subckt":
            current = {"ports": [f for f in fields[2:] if "=" not in f], "nets": {}, "loaded": set()}
            cells[fields[1]] = current
            continue
        if fields[0] == ".ends" or current is None or fields[0].startswith("."):
            current = None if fields[0] == ".ends" else current
            continue
        positional = [f for f in fields[1:] if "=" not in f and f != "params:"]
        if fields[0].startswith("cw_"):
            current["loaded"].add(positional[0])
        elif fields[0].startswith("x"):
            for index, net in enumerate(positional[:-1]):
                current["nets"].setdefault(net, []).append((positional[-1], index))
    return cells


def switching(pins, cells):
    """A net that a MOSFET or a block's instance touches switches or is switched by one."""
    return any(MOSFET.match(cell) or cell in cells for cell, _ in pins)


def unloaded_internal(cells):
    """'subckt: net' for each internal net of a block that touches a device and has no cw_ load."""
    missing = []
    for name, cell in cells.items():
        for net, pins in cell["nets"].items():
            if net in cell["ports"] or net in SUPPLIES or net in cell["loaded"]:
                continue
            if switching(pins, cells) and not port_loaded(cells, pins):
                missing.append(f"{name}: {net}")
    return missing


def port_loaded(cells, pins):
    """True when one of the blocks on the net loads its own port there."""
    for cell, index in pins:
        if cell in cells and cells[cell]["ports"][index] in cells[cell]["loaded"]:
            return True
    return False


def unloaded_slice(cells, slice_name="rx_slice", bank_name="rx_bank"):
    """'subckt: net' for each net between blocks of rx_slice or rx_bank without a load."""
    missing = []
    slice_cell = cells[slice_name]
    for name in (slice_name, bank_name):
        cell = cells[name]
        for net, pins in cell["nets"].items():
            if net in SUPPLIES or STATIC.match(net) or net in cell["loaded"] or port_loaded(cells, pins):
                continue
            if name == bank_name and net in cell["ports"]:
                outside = BANK_NETS.get(net, [net])
                if all(other in slice_cell["loaded"] for other in outside):
                    continue
            missing.append(f"{name}: {net}")
    return missing


def library():
    cells = {}
    for path in sorted(BLOCKS.glob("*.sp")):
        cells.update(parse(path.read_text()))
    return cells


# THE BLOCKS
BLOCK_FILES = sorted(path for path in BLOCKS.glob("*.sp") if path.stem != "rx_slice")


@pytest.mark.parametrize("path", BLOCK_FILES, ids=[path.stem for path in BLOCK_FILES])
def test_every_switching_node_of_a_block_is_loaded(path):
    cells = parse(path.read_text())
    assert cells, f"{path.name} holds no subcircuit"
    known = {**library(), **cells}
    missing = [item for item in unloaded_internal(known) if item.split(":")[0] in cells]
    new = [item for item in missing if item.split(":")[0] not in OPEN_CELLS]
    assert not new, "no estimated wire load on " + ", ".join(new)
    mended = [name for name in cells if name in OPEN_CELLS and not any(item.startswith(f"{name}:") for item in missing)]
    assert not mended, f"{mended} carry their loads now: take them out of OPEN_CELLS"


def test_every_net_between_blocks_is_loaded():
    missing = unloaded_slice(library())
    new = [item for item in missing if item not in OPEN_NETS]
    assert not new, "no estimated wire load on " + ", ".join(new)
    mended = OPEN_NETS - set(missing)
    assert not mended, f"{sorted(mended)} carry their loads now: take them out of OPEN_NETS"


# THE CHECKER ITSELF
def test_checker_finds_an_unloaded_stack_node():
    cells = parse((CASES / "loads_missing.sp").read_text())
    assert unloaded_internal(cells) == ["nand_cell: mid"]


def test_checker_passes_a_loaded_cell():
    assert unloaded_internal(parse((CASES / "loads_good.sp").read_text())) == []


def test_checker_finds_an_unloaded_slice_net():
    cells = parse((CASES / "loads_slice.sp").read_text())
    assert unloaded_slice(cells, "top", "bank") == ["top: mid_net", "bank: word"]


def test_checker_takes_a_port_load_inside_the_block():
    cells = parse((CASES / "loads_slice.sp").read_text())
    assert "top: out_net" not in unloaded_slice(cells, "top", "bank")


# THE BENCHES' COPY OF THE SLICE LOADS
def test_benches_read_the_slice_loads(tmp_path):
    from clock_path import slice_wire_loads
    path = tmp_path / "slice.sp"
    path.write_text(".subckt top a b vss\ncw_a a vss 20f ; routing\ncw_b b vss 1.5p\n.ends top\n")
    assert slice_wire_loads(path) == pytest.approx({"a": 20e-15, "b": 1.5e-12})


def test_benches_refuse_a_load_without_its_unit(tmp_path):
    from clock_path import slice_wire_loads
    from sim import BenchError
    path = tmp_path / "slice.sp"
    path.write_text(".subckt top a vss\ncw_a a vss 20\n.ends top\n")
    with pytest.raises(BenchError):
        slice_wire_loads(path)


def test_benches_refuse_a_net_that_the_slice_does_not_load():
    from clock_path import wire_loads
    from sim import BenchError
    with pytest.raises(BenchError):
        wire_loads(["no_such_net"])
