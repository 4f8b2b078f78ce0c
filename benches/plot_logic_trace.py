"""Training trace: sequencer state, ring code and threshold codes of the logic bench's bring-up."""

import argparse
import csv
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

STATES = ("RESET", "FREQ", "OFFSET", "LOCK", "PHASE", "TRAIN", "RUN", "FAIL")
SLICERS = ("eh", "em", "el", "oh", "om", "ol")


def run_trace(params, folder):
    """Rows of the bench's trace (one every 32 word clocks) through bring-up and 100 us of RUN."""
    folder.mkdir(parents=True, exist_ok=True)
    binary = logic.build(folder, folder / "logic.log")
    trace = folder / "trace.csv"
    result = subprocess.run(logic.case_command(binary, "bring_up", params, folder / "trace.log",
                                               ("--trace", str(trace))),
                            capture_output=True, text=True)
    if result.returncode != 0 or logic.parse_result(result.stdout, "bring_up") is None:
        raise logic.BenchError(f"the traced bring-up did not finish:\n{result.stdout}{result.stderr}")
    with open(trace) as stream:
        return list(csv.DictReader(stream))


def plot(rows, title, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    time = [float(row["time_us"]) for row in rows]
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 5.6),
                                gridspec_kw={"height_ratios": [1, 1, 1.6]})
    axes[0].step(time, [int(row["state"]) for row in rows], where="post", color="black")
    axes[0].set_yticks(range(len(STATES)), STATES, fontsize=7)
    axes[0].set_ylabel("state")
    axes[1].step(time, [int(row["ring"]) for row in rows], where="post", color="tab:red")
    axes[1].set_ylabel("ring code")
    axes[1].yaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    for slicer in SLICERS:
        style = "-" if slicer[0] == "e" else "--"
        axes[2].step(time, [int(row[slicer]) for row in rows], style, where="post", label=slicer)
    axes[2].set_ylabel("threshold code")
    axes[2].set_xlabel("time (us)")
    axes[2].legend(ncol=6, fontsize=7, loc="lower left")
    for axis in axes:
        axis.grid(alpha=0.3)
    axes[0].set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(logic.DEFAULT_PARAMS[0]))
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "training_trace_tt.png"))
    parser.add_argument("--folder", default=str(ROOT / "build" / "logic_trace"))
    args = parser.parse_args(argv)
    params = Path(args.params).resolve()
    rows = run_trace(params, Path(args.folder).resolve())
    name = params.relative_to(ROOT) if params.is_relative_to(ROOT) else params
    plot(rows, f"Logic bench bring-up, slice model (model), parameters {name}", args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
