"""Bathtub of the model at one corner, from its committed parameter file and a front-end run."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from sim import ROOT  # noqa: E402
from model_blocks import margin  # noqa: E402
from model_blocks.runs import front_at  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = ROOT / "build" / "model"
    folder.mkdir(parents=True, exist_ok=True)
    handle = open(folder / f"bathtub_{args.corner}.txt", "a")

    def log(text):
        handle.write(text + "\n")

    front, ui = front_at(args.corner, log)
    figures = margin.model_figures(ROOT / "model" / "params" / f"{args.corner}.txt", front, ui, log)
    chosen = figures["chosen"]
    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    for eye, name in zip(chosen["tubs"], ("lower", "middle", "upper")):
        rates = np.maximum(chosen["tubs"][eye], 1e-30)
        axes.semilogy(margin.OFFSETS_UI, rates, label=f"{name} eye", linewidth=1)
    axes.axhline(margin.TARGET_BER, color="grey", linestyle="--", linewidth=0.8)
    axes.axvline(0.0, color="black", linewidth=0.6)
    axes.set_ylim(1e-18, 1)
    axes.set_xlim(-0.8, 0.8)
    axes.set_xlabel("shift of the recovered sampling instants (UI)")
    axes.set_ylabel("error rate (estimate)")
    axes.set_title(f"model, {args.corner}, sel {figures['sel']} fine {figures['fine']}: "
                   f"margin {figures['margin_ui']:.2f} UI at 1e-12", fontsize=9)
    axes.legend(fontsize=7, loc="lower left")
    axes.grid(alpha=0.3, which="both", linewidth=0.4)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"margin_ui = {figures['margin_ui']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
