#!/usr/bin/env python3
# ==============================================================================
# plot_ami_eye.py  AMI read eye beside the transistor eye of a lane run
# ==============================================================================
"""Writes doc/plots/ami_eye_tt.png: the transistor read eye at the CTLE
output of a lane run at tt, and the eye at the decision of the AMI library
(its output, the selected threshold taken off) on the same run's channel
and parameters. The run folder defaults to the one that `make lane
CORNER=tt` leaves; another can be given as the first argument. A run at
another corner is refused, because the file and its title name tt. Traces
are folded on the UI about each eye's centre and coloured by the previous
bit.
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import ami_check  # noqa: E402
import plot_eye  # noqa: E402

DEFAULT_RUN = ROOT / "build" / "lane-tt" / "spec" / "lane" / "tt"
OUTPUT = ROOT / "doc" / "plots" / f"ami_eye_{plot_eye.CORNER}.png"
UI = ami_check.lane.UI


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else DEFAULT_RUN
    corner = plot_eye.run_corner(run)
    transistors, trace = ami_check.transistor_eye(run)
    through_ami, _ = ami_check.ami_read_eye(run)

    figure, (left, right) = plt.subplots(1, 2, figsize=(8.4, 3.4), dpi=90, sharey=True)
    plot_eye.fold(left, trace.time, trace.values, trace.bits,
                  trace.first_centre + transistors.centre_ui * UI, trace.preamble)
    left.set_title(f"Transistors (schematic): {transistors.height_mv:.0f} mV, "
                   f"{transistors.width_ui:.2f} UI conditioned", fontsize=8)
    plot_eye.fold(right, through_ami.time, through_ami.output, through_ami.bits,
                  through_ami.first_centre + through_ami.centre_ui * UI, through_ami.preamble_ui)
    right.set_title(f"AMI library (model): {through_ami.height_mv:.0f} mV, "
                    f"{through_ami.width_ui:.2f} UI at the decision", fontsize=8)
    left.set_ylabel("CTLE output, outp - outn (mV)")
    right.set_ylabel("AMI output, CTLE less threshold (mV)")
    plot_eye.legend(left)
    shown = run.resolve().relative_to(ROOT) if run.resolve().is_relative_to(ROOT) else run
    figure.suptitle(f"Read eye at {corner}, lane run {shown}", fontsize=8)
    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)
    print(f"plot_ami_eye: wrote {OUTPUT.relative_to(ROOT)} from {run}")


if __name__ == "__main__":
    main()
