"""Lock trace: the ring's phase after the pulse grid through each trial of a lock bench run."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.wave import crossings, read_wrdata  # noqa: E402

TRIAL = re.compile(r"lock_(\d+)_([+-]\d+p\d+)_(\d+)\.txt$")


def unit_interval(pulses):
    """The data UI from pulse_p's rising edges, which fall on whole UIs of the data grid."""
    intervals = np.diff(pulses)
    if len(intervals) < 10:
        raise MeasureError(f"{len(pulses)} pulses, too few for a grid")
    shortest = np.percentile(intervals, 5)
    return float(np.median(intervals[intervals < 1.5 * shortest]))


def trace(wave, vdd):
    """(time in UI, phase in UI from -0.5 to 0.5) of every ring crossing after the latest pulse."""
    record = read_wrdata(wave, ["ph0p", "ph0n", "pulse_p"])
    t, positive = record["ph0p"]
    ring = crossings(t, positive - np.interp(t, *record["ph0n"]), 0.0, "rise")
    pulses = crossings(*record["pulse_p"], vdd / 2, "rise")
    ui = unit_interval(pulses)
    ring = ring[ring > pulses[0]]
    before = pulses[np.searchsorted(pulses, ring) - 1]
    phase = np.mod((ring - before) / ui + 0.5, 1.0) - 0.5
    return (ring - ring[0]) / ui, phase


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="a lock bench run folder")
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", default="")
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args()
    waves = sorted(path for path in args.folder.glob("lock_*.txt") if TRIAL.search(path.name))
    if not waves:
        print(f"no lock trial waves in {args.folder}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=120)
    for wave in waves:
        offset = TRIAL.search(wave.name).group(2).replace("p", ".")
        time, phase = trace(wave, args.vdd)
        axes.plot(time, phase, ".", markersize=2, label=f"{float(offset):+.2f}% data offset")
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("ring phase after pulse_p (UI)")
    axes.set_title(args.title, fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(args.output)
    pyplot.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main())
