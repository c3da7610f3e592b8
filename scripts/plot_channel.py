#!/usr/bin/env python3
# ==============================================================================
# plot_channel.py  makes doc/plots/channel_loss.png, the channel loss plot
# ==============================================================================
# With a run folder of the channel bench on the command line, the script reads
# its channel_loss.txt. Without one, it runs the bench itself by
# `signoff sim signoff/gisdq.toml channel --corner tt` and reads that run.

import argparse
import importlib.util
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "doc" / "plots" / "channel_loss.png"
CONFIG = "signoff/gisdq.toml"
SIGNOFF_RUN = ROOT / "build" / "signoff" / "gisdq.sim.channel" / "spec" / "channel" / "tt"

specification = importlib.util.spec_from_file_location(
    "channel_post", ROOT / "benches" / "channel_post.py")
channel_post = importlib.util.module_from_spec(specification)
specification.loader.exec_module(channel_post)


def read_loss(path):
    if not path.is_file():
        raise channel_post.InputError(f"{path}: ladder loss not found (did the channel bench run?)")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["frequency", "loss_db"]:
        raise channel_post.InputError(f"{path}: expected columns frequency loss_db")
    try:
        table = np.array([[float(word) for word in line.split()]
                          for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise channel_post.InputError(f"{path}: not a table of numbers ({error})") from None
    if table.ndim != 2 or table.shape[1] != 2 or len(table) < 10 or not np.all(np.isfinite(table)):
        raise channel_post.InputError(f"{path}: expected at least 10 rows of 2 numbers")
    return table[:, 0], table[:, 1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the channel's insertion loss.")
    parser.add_argument("run_folder", nargs="?",
                        help="run folder of the channel bench (default: run it at tt)")
    parser.add_argument("--output", default=OUTPUT, type=Path)
    arguments = parser.parse_args(argv)

    if arguments.run_folder is None:
        simulation = subprocess.run(["signoff", "sim", CONFIG, "channel", "--corner", "tt"],
                                    cwd=ROOT)
        if simulation.returncode != 0:
            print("plot_channel: the channel bench failed", file=sys.stderr)
            return 1
        arguments.run_folder = SIGNOFF_RUN

    try:
        frequency, ladder = read_loss(Path(arguments.run_folder) / "channel_loss.txt")
        constants = channel_post.read_constants()
    except channel_post.InputError as problem:
        print(f"plot_channel: {problem}", file=sys.stderr)
        return 1
    distributed = channel_post.insertion_loss_db(frequency, constants)
    loss_8ghz = np.interp(8e9, frequency, ladder)

    # Loss against frequency
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.plot(frequency / 1e9, ladder, label="ladder (ngspice .ac)", linewidth=1.6)
    axes.plot(frequency / 1e9, distributed, "--", label="distributed line (closed form)",
              linewidth=1.2)
    axes.plot([8], [loss_8ghz], "o", color="black", markersize=4)
    axes.annotate(f"{loss_8ghz:.2f} dB at 8 GHz", (8, loss_8ghz), xytext=(9.5, loss_8ghz - 3),
                  fontsize=8)
    axes.set_xlim(0, 20)
    axes.set_ylim(0, None)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Insertion loss (dB)")
    axes.set_title("Channel insertion loss between 50 ohm, pads apart\n(channel bench at tt, schematic)", fontsize=9)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()

    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
