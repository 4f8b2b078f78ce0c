import os
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# name: (process, vdd, temp, resistor and capacitor corner)
CORNERS = {
    "tt": ("tt", 1.80, 27, "typical"),
    "ss_hot": ("ss", 1.71, 125, "high"),
    "ss_cold": ("ss", 1.71, -40, "high"),
    "ff_cold": ("ff", 1.89, -40, "low"),
}

# Crossed corners, block runs outside CI: supply and temperature against the process, and the
# passives against the transistors.
CROSSED = {
    "ss_cold_hv": ("ss", 1.89, -40, "high"),
    "ff_hot_lv": ("ff", 1.71, 125, "low"),
    "ss_lowrc": ("ss", 1.71, 125, "low"),
    "ff_highrc": ("ff", 1.89, -40, "high"),
}
ALL_CORNERS = {**CORNERS, **CROSSED}
BAUD = 1.25e9
PARAMETER_NAME = {"typical": "nom", "high": "high", "low": "low"}


def header(corner, path):
    """Write the corner's model header, the same includes that signoff gives its benches."""
    if corner not in ALL_CORNERS:
        raise ValueError(f"unknown corner {corner!r}, not one of {', '.join(ALL_CORNERS)}")
    if not os.environ.get("PDK_ROOT"):
        raise RuntimeError("PDK_ROOT is not set")
    process, vdd, temp, rescap = ALL_CORNERS[corner]
    models = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
    if not models.is_dir():
        raise RuntimeError(f"no sky130 models at {models}")
    kind = PARAMETER_NAME[rescap]
    lines = [f"* {corner}"]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0"]
    includes = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{kind}.spice",
        f"continuous/parameters_cap_{kind}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/res_{rescap}__cap_{rescap}.spice",
        f"rescap/res_{rescap}__cap_{rescap}__lin.spice",
    ]
    for name in includes:
        if not (models / name).is_file():
            raise RuntimeError(f"kit file {models / name} is missing")
        lines.append(f".include {models / name}")
    lines += [f".temp {temp}", f".param vdd={vdd}", f".param baud={BAUD}"]
    Path(path).write_text("\n".join(lines) + "\n")
    return vdd, temp


def cells(names, path):
    """Concatenate the schematics of the named blocks into one netlist."""
    text = []
    for name in names:
        block = ROOT / "blocks" / f"{name}.sp"
        if not block.is_file() or not block.read_text().strip():
            raise RuntimeError(f"{block} is missing or empty")
        text.append(block.read_text())
    Path(path).write_text("\n".join(text))


def environment(corner, directory, names):
    """The variables that signoff would give a command bench, built for a make target."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    vdd, temp = header(corner, directory / "header.spice")
    cells(names, directory / "cells.spice")
    return {
        "SIGNOFF_CORNER": corner,
        "SIGNOFF_VDD": str(vdd),
        "SIGNOFF_TEMP": str(temp),
        "SIGNOFF_DIR": str(directory),
        "SIGNOFF_HEADER": str(directory / "header.spice"),
        "SIGNOFF_NETLIST": str(directory / "cells.spice"),
        "SIGNOFF_BAUD": str(BAUD),
    }
