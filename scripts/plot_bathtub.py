#!/usr/bin/env python3
# ==============================================================================
# plot_bathtub.py  model bathtub at the CTLE output from a run
# ==============================================================================
"""Writes doc/plots/bathtub_tt.png from the bathtub that build/model/eye
wrote in a model bench run. The run folder defaults to the one that
`make train CORNER=tt` leaves; another can be given as the first argument.
"""

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_RUN = ROOT / "build" / "train-tt" / "spec" / "model" / "tt"
OUTPUT = ROOT / "doc" / "plots" / "bathtub_tt.png"
TARGET = -12


def eye_figures(path):
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", path.read_text(), re.M))
    needed = ["margin_1e12_ui", "noise_mv_rms", "jitter_ui_rms", "eye_height_mv"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise SystemExit(f"{path}: no {', '.join(missing)}")
    return {name: float(figures[name]) for name in needed}


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else DEFAULT_RUN
    try:
        rows = np.loadtxt(run / "bathtub.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"{run / 'bathtub.txt'}: {error}") from None
    if rows.shape[1] != 2 or rows.shape[0] < 3:
        raise SystemExit(f"{run / 'bathtub.txt'}: expected phase and log10 rate columns")
    figures = eye_figures(run / "eye.log")

    figure, axes = plt.subplots(figsize=(4.6, 3.0), dpi=90)
    axes.plot(rows[:, 0], np.maximum(rows[:, 1], -20), color="black", linewidth=1.0)
    axes.axhline(TARGET, color="tab:red", linewidth=0.6, linestyle=":")
    axes.set_ylim(-20, 0)
    axes.set_xlim(-0.5, 0.5)
    axes.set_xlabel("phase from the model sampling instant (UI)")
    axes.set_ylabel("log10 bit error rate")
    axes.set_title(f"Model bathtub at tt: {figures['margin_1e12_ui']:.2f} UI at 1e-12 "
                   f"({figures['noise_mv_rms']:g} mV, {figures['jitter_ui_rms']:g} UI rms)",
                   fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)
    print(f"plot_bathtub: wrote {OUTPUT.relative_to(ROOT)} from {run}")


if __name__ == "__main__":
    main()
