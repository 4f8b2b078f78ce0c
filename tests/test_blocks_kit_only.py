import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ROOT / "blocks"
CASES = ROOT / "tests" / "cases"
JUNCTIONS = {"ad", "as", "pd", "ps"}
ALLOWED_CARDS = {".subckt", ".ends", ".param"}


def logical_lines(text):
    """(line number, text) with comments removed and continuations joined."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = re.split(r";|//|(?:^|\s)\$", line)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"line {number}: continuation with no line to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def tokens(line):
    line = re.sub(r"\s*=\s*", "=", line.lower())
    fields, depth, current = [], 0, ""
    for char in line:
        depth += (char == "{") - (char == "}")
        if char.isspace() and depth == 0:
            if current:
                fields.append(current)
            current = ""
        else:
            current += char
    return fields + [current] if current else fields


def subcircuits(text):
    return {tokens(line)[1] for _, line in logical_lines(text) if line.lower().startswith(".subckt")}


def kit_problems(text, known_cells=frozenset()):
    """Every reason the netlist text holds something other than kit devices and wire loads."""
    problems = []
    depth = 0
    cells = set(known_cells) | subcircuits(text)
    for number, line in logical_lines(text):
        fields = tokens(line)
        name = fields[0]
        if name.startswith("."):
            depth += (name == ".subckt") - (name == ".ends")
            if name not in ALLOWED_CARDS:
                problems.append(f"line {number}: {name} card in a block file")
            elif name == ".param" and depth == 0:
                problems.append(f"line {number}: {name} card at file level")
            continue
        if depth == 0:
            problems.append(f"line {number}: {name} outside a subcircuit")
        positional = [field for field in fields[1:] if "=" not in field and field != "params:"]
        parameters = {field.split("=")[0] for field in fields[1:] if "=" in field}

        # ELEMENTS
        if name[0] == "x":
            cell = positional[-1] if positional else ""
            if re.match(r"sky130_fd_pr__(special_)?[np]fet", cell):
                missing = JUNCTIONS - parameters
                if missing:
                    problems.append(f"line {number}: {name} lacks {', '.join(sorted(missing))}")
            elif not cell.startswith("sky130_fd_pr__") and cell not in cells:
                problems.append(f"line {number}: {name} is an instance of {cell!r}, "
                                "neither a kit device nor a block subcircuit")
        elif name[0] == "c":
            if not name.startswith("cw_"):
                problems.append(f"line {number}: capacitor {name} is not an estimated wire load "
                                "(cw_*)")
        elif name[0] == "d":
            if len(positional) < 3 or not positional[2].startswith("sky130_fd_pr__"):
                problems.append(f"line {number}: diode {name} is not a kit device")
        else:
            problems.append(f"line {number}: {name[0].upper()} element {name} is not a kit device")
    return problems


# KIT ONLY IN BLOCKS
BLOCK_FILES = sorted(BLOCKS.glob("*.sp")) if BLOCKS.is_dir() else []


def test_blocks_present():
    assert BLOCKS.is_dir(), f"{BLOCKS} is missing"
    assert BLOCK_FILES, f"no .sp file in {BLOCKS}"


@pytest.mark.parametrize("path", BLOCK_FILES, ids=[path.name for path in BLOCK_FILES])
def test_block_is_kit_only(path):
    known = set()
    for other in BLOCK_FILES:
        known |= subcircuits(other.read_text())
    text = path.read_text()
    assert subcircuits(text), f"{path.name} holds no subcircuit"
    problems = kit_problems(text, known)
    assert not problems, "\n".join(problems)


# THE CHECKER ITSELF
def test_checker_passes_a_good_block():
    assert kit_problems((CASES / "kit_good.sp").read_text()) == []


@pytest.mark.parametrize("case, problem", [
    ("kit_bsource.sp", "B element bamp"),
    ("kit_missing_ad.sp", "xn1 lacks ad"),
    ("kit_plain_parts.sp", "R element rload"),
    ("kit_plain_parts.sp", "capacitor cload"),
])
def test_checker_finds(case, problem):
    problems = kit_problems((CASES / case).read_text())
    assert any(problem in text for text in problems), problems


def test_checker_finds_unknown_cells_and_cards():
    text = (".param gain=2\n.subckt top a vdd vss\nxa a vdd vss ideal_amp\n.model sw sw\n.ends top\n"
            "m1 a a vss vss nch\n")
    problems = "\n".join(kit_problems(text))
    for problem in (".param card", "'ideal_amp'", ".model card", "m1 outside", "M element m1"):
        assert problem in problems, problems
