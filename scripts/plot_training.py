#!/usr/bin/env python3
# ==============================================================================
# plot_training.py  training sweeps on the model from a run
# ==============================================================================
"""Writes doc/plots/training_tt.png from the training trace of a model bench
run. The run folder defaults to the one that `make train CORNER=tt` leaves;
another can be given as the first argument. Each sweep of the trace (one
line a step: sweep, code, errors, then the errors of each slicer) gets its
own panel of checker errors against code.
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_RUN = ROOT / "build" / "train-tt" / "spec" / "model" / "tt"
OUTPUT = ROOT / "doc" / "plots" / "training_tt.png"


def read_trace(path):
    """Steps of each sweep in trace order: {sweep: [(code, errors, [per slicer])]}."""
    sweeps = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            code, errors = int(fields[1]), int(fields[2])
            per_slicer = [int(field) for field in fields[3:]]
        except (IndexError, ValueError):
            raise SystemExit(f"{path}:{number}: not a trace line: {line.strip()}") from None
        sweeps.setdefault(fields[0], []).append((code, errors, per_slicer))
    if not sweeps:
        raise SystemExit(f"{path}: no training steps")
    return sweeps


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else DEFAULT_RUN
    sweeps = read_trace(run / "training_trace.txt")

    figure, panels = plt.subplots(1, len(sweeps), figsize=(2.3 * len(sweeps), 2.6), dpi=90,
                                  squeeze=False)
    for axes, (sweep, steps) in zip(panels[0], sweeps.items()):
        codes = [step[0] for step in steps]
        axes.plot(codes, [step[1] for step in steps], "o-", color="black", markersize=2,
                  linewidth=0.8, label="all")
        slicers = len(steps[0][2])
        for i in range(slicers):
            axes.plot(codes, [step[2][i] for step in steps], linewidth=0.5, alpha=0.6)
        axes.set_yscale("symlog", linthresh=1)
        axes.set_ylim(-0.2, max(2.0, 1.5 * max(step[1] for step in steps)))
        axes.set_title(sweep, fontsize=8)
        axes.set_xlabel("code", fontsize=7)
        axes.tick_params(labelsize=6)
        axes.grid(alpha=0.3)
    panels[0][0].set_ylabel("checker errors a step", fontsize=7)
    figure.suptitle("Training on the model at tt (model, from block simulations)", fontsize=8)
    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)
    print(f"plot_training: wrote {OUTPUT.relative_to(ROOT)} from {run}")


if __name__ == "__main__":
    main()
