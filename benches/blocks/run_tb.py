"""Run one block testbench at a corner, with the corner's models and every block's schematic."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from ring_corners import ALL_CORNERS, ROOT, cells, header

BLOCKS = sorted(path.stem for path in (ROOT / "blocks").glob("*.sp") if path.stem != "rx_slice")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("testbench", type=Path)
    parser.add_argument("--corner", default="tt", choices=sorted(ALL_CORNERS))
    parser.add_argument("--out", type=Path, default=None, help="run folder (default build/tb/NAME/CORNER)")
    args = parser.parse_args()

    name = args.testbench.stem
    folder = args.out or ROOT / "build" / "tb" / name / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    header(args.corner, folder / "header.spice")
    cells(BLOCKS, folder / "cells.spice")
    (folder / "rx_slice.spice").write_text((ROOT / "blocks" / "rx_slice.sp").read_text())

    # title line first, then the corner and the cells
    title, _, body = args.testbench.read_text().partition("\n")
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n.include {folder / 'header.spice'}\n.include {folder / 'cells.spice'}\n"
                    f".include {folder / 'rx_slice.spice'}\n{body}")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    figures = [line for line in log.splitlines() if re.match(r"^\s*\w+\s*=\s*[-+0-9.eE]+\s*$", line)]
    print("\n".join(figures))
    bad = [line for line in log.splitlines()
           if re.search(r"\berror\b|singular matrix|timestep too small|aborted", line, re.I)]
    if result.returncode != 0 or bad:
        print(f"{name} at {args.corner} failed: {'; '.join(bad[:3]) or 'exit ' + str(result.returncode)}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
