#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py  makes doc/plots/flow_layout.png, the routed logic
# ==============================================================================
# Run with $PYTHON_EXE, whose Python has the klayout module. It draws the
# flow's 6_final.gds of a run folder of flow/run_flow.sh (default build/flow)
# with the platform's layer properties.

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "doc" / "plots" / "flow_layout.png"
DESIGN_FOLDER = Path("results") / "asap7" / "gisdq_logic" / "base"
PIXELS = 640

# Routing metals M2 to M7 and the die area; the cells' own layers blur into
# one grey at this size
SHOWN_LAYERS = {(20, 0), (30, 0), (40, 0), (50, 0), (60, 0), (70, 0), (235, 5)}


class PlotError(Exception):
    pass


def plot(run, output):
    gds = run / DESIGN_FOLDER / "6_final.gds"
    if not gds.is_file():
        raise PlotError(f"{gds} is missing; run flow/run_flow.sh {run} first")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise PlotError("FLOW_HOME is not set")
    properties = Path(flow_home) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    if not properties.is_file():
        raise PlotError(f"{properties} is missing")

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()

    layout = view.cellview(0).layout()
    if layout.top_cell() is None or layout.top_cell().name != "gisdq_logic":
        raise PlotError(f"{gds} has no top cell gisdq_logic")
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN_LAYERS
        layers.next()

    view.zoom_fit()
    output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(output), PIXELS, PIXELS)
    box = layout.top_cell().dbbox()
    print(f"{output}: {box.width():.1f} x {box.height():.1f} um from {gds}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", type=Path, default=ROOT / "build" / "flow",
                        help="work folder of flow/run_flow.sh")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args()
    plot(arguments.run.resolve(), arguments.output)


if __name__ == "__main__":
    try:
        main()
    except (PlotError, RuntimeError) as error:
        print(f"plot_layout: {error}", file=sys.stderr)
        sys.exit(1)
