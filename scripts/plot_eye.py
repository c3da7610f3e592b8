#!/usr/bin/env python3
# ==============================================================================
# plot_eye.py  read eye plot at the CTLE output from a lane run
# ==============================================================================
"""Writes doc/plots/read_eye_tt.png from the waveforms of a lane run.

The run folder defaults to the one that `make lane CORNER=tt` leaves; another
can be given as the first argument (for example the lane folder of a whole
signoff run). Traces are folded on the UI and coloured by the previous bit,
which is the condition the speculating slicers see.
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from measure import eye, prbs, waves  # noqa: E402

DEFAULT_RUN = ROOT / "build" / "signoff" / "gisdq.sim.lane" / "spec" / "lane" / "tt"
OUTPUT = ROOT / "doc" / "plots" / "read_eye_tt.png"


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else DEFAULT_RUN
    data = waves.read_wrdata(run / "lane.txt")
    timing = lane.lane_timing()
    bits = prbs.prbs7(lane.SIMULATED_UI, seed=lane.READ_SEED)
    time = data["time"]
    differential = data["v(xdut.xrx.ctlep)"] - data["v(xdut.xrx.ctlen)"]
    stop = time[-1]
    _, _, first_centre = lane.best_phase(time, differential, 0.0, bits, timing["read_eye_after"], stop)
    covered = bits[:int((stop - first_centre) / lane.UI - 0.5)]
    preamble = int((timing["read_eye_after"] - first_centre) / lane.UI) + 1
    measured = eye.read_eye(time, differential, covered, first_centre, lane.UI, preamble_ui=preamble)
    centre = first_centre + measured.centre_ui * lane.UI

    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=90)
    phases = np.linspace(-1.0, 1.0, 161)
    for n in range(preamble, len(covered)):
        instants = centre + (n + phases) * lane.UI
        trace = np.interp(instants, time, differential) * 1e3
        colour = "tab:red" if covered[n - 1] else "tab:blue"
        axes.plot(phases, trace, color=colour, linewidth=0.5, alpha=0.4, antialiased=False)
    axes.plot([], [], color="tab:red", label="previous bit 1")
    axes.plot([], [], color="tab:blue", label="previous bit 0")
    axes.axvline(0.0, color="black", linewidth=0.6, linestyle=":")
    axes.set_xlabel("time from eye centre (UI)")
    axes.set_ylabel("CTLE output, outp - outn (mV)")
    axes.set_title(f"Read eye at the CTLE output, tt (schematic): "
                   f"{measured.height_mv:.0f} mV, {measured.width_ui:.2f} UI conditioned", fontsize=8)
    axes.legend(fontsize=7, loc="upper right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)
    print(f"plot_eye: wrote {OUTPUT.relative_to(ROOT)} from {run}")


if __name__ == "__main__":
    main()
