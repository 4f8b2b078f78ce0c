"""Shared plumbing of the command benches: the corner's environment, decks and ngspice runs."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


class BenchError(Exception):
    """A simulation or an input of the bench failed; the bench must exit non-zero."""


def corner():
    """The corner's settings from signoff's environment. Every one is required."""
    names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER",
             "SIGNOFF_NETLIST", "SIGNOFF_BAUD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}")
    return {
        "name": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "baud": float(os.environ["SIGNOFF_BAUD"]),
    }


def bits(value, width):
    """MSB-first list of 0/1 for an unsigned or two's-complement value."""
    value = int(value) & ((1 << width) - 1)
    return [(value >> index) & 1 for index in range(width - 1, -1, -1)]


def rails(value, width):
    """A bus value as the supply nets that hold its bits."""
    return " ".join("vdd" if bit else "0" for bit in bits(value, width))


def run(deck_text, name, env, log):
    """Write and run one ngspice deck in the bench folder; raise on any failure."""
    deck = env["dir"] / f"{name}.sp"
    deck.write_text(deck_text)
    output = env["dir"] / f"{name}.log"
    with open(output, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=env["dir"], stdout=handle,
                                   stderr=subprocess.STDOUT, text=True)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = output.read_text()
    bad = [line for line in text.splitlines()
           if re.search(r"\berror\b|singular matrix|timestep too small|aborted", line, re.I)
           and "warning" not in line.lower()]
    seconds = usage.ru_utime + usage.ru_stime
    log(f"ran {name}: exit {process.returncode}, {seconds:.0f} CPU s")
    if process.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {name}: {'; '.join(bad[:3]) or 'exit ' + str(process.returncode)}")
    return seconds


def logger(env, name):
    path = env["dir"] / f"{name}.txt"
    handle = open(path, "a")

    def log(text):
        handle.write(text + "\n")
        handle.flush()
    return log
