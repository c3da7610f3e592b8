#!/usr/bin/env python3
# ==============================================================================
# plot_eye.py  read eye plot at the CTLE output from a lane run
# ==============================================================================
"""Writes doc/plots/read_eye_tt.png from the waveforms of a lane run at tt.

The run folder defaults to the one that `make lane CORNER=tt` leaves; another
can be given as the first argument (for example the lane folder of a whole
signoff run). A run at another corner is refused, because the file and its
title name tt. Traces are folded on the UI and coloured by the previous bit,
which is the condition the speculating slicers see.
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import ami_check  # noqa: E402
import lane  # noqa: E402
import model_parameters  # noqa: E402

DEFAULT_RUN = ROOT / "build" / "signoff" / "gisdq.sim.lane" / "spec" / "lane" / "tt"
CORNER = "tt"
OUTPUT = ROOT / "doc" / "plots" / f"read_eye_{CORNER}.png"


def run_corner(run):
    """Corner of a lane run from its parameter file; anything but tt is refused."""
    corner = ami_check.corner_of(run, model_parameters.read_parameters(run / "lane.params"))
    if corner != CORNER:
        raise SystemExit(f"{run} is a lane run at {corner}; this plot is made at {CORNER} only")
    return corner


def fold(axes, time, values, bits, centre, first):
    """Bits from `first` on, bit n centred at centre + n UI, drawn over
    +-1 UI and coloured by the previous bit. Traces that run past the end
    of the waveform are left out."""
    phases = np.linspace(-1.0, 1.0, 161)
    for n in range(first, len(bits)):
        instants = centre + (n + phases) * lane.UI
        if instants[-1] > time[-1]:
            break
        trace = np.interp(instants, time, values) * 1e3
        axes.plot(phases, trace, color="tab:red" if bits[n - 1] else "tab:blue",
                  linewidth=0.5, alpha=0.4, antialiased=False)
    axes.axvline(0.0, color="black", linewidth=0.6, linestyle=":")
    axes.set_xlabel("time from eye centre (UI)")
    axes.grid(alpha=0.3)


def legend(axes):
    axes.plot([], [], color="tab:red", label="previous bit 1")
    axes.plot([], [], color="tab:blue", label="previous bit 0")
    axes.legend(fontsize=7, loc="upper right")


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else DEFAULT_RUN
    corner = run_corner(run)
    measured, trace = ami_check.transistor_eye(run)

    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=90)
    fold(axes, trace.time, trace.values, trace.bits,
         trace.first_centre + measured.centre_ui * lane.UI, trace.preamble)
    legend(axes)
    axes.set_ylabel("CTLE output, outp - outn (mV)")
    axes.set_title(f"Read eye at the CTLE output, {corner} (schematic): "
                   f"{measured.height_mv:.0f} mV, {measured.width_ui:.2f} UI conditioned", fontsize=8)
    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)
    print(f"plot_eye: wrote {OUTPUT.relative_to(ROOT)} from {run}")


if __name__ == "__main__":
    main()
