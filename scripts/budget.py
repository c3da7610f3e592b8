# ==============================================================================
# budget.py  energy and margin budget table of the slice
# ==============================================================================
"""Adds energy and margin block by block from bench runs at each corner,
prints the table and writes build/budget/budget.csv and budget.md.

Usage: budget.py [--corners "tt ss ff"] [--energy-root DIR] [--lane-root DIR]
                 [--runs-root DIR] [--out DIR] [--missing]

Each root holds runs in either layout that measure/budget.py reads: the
energy bench under --energy-root, the lane under --lane-root, and the
offset, dac and model benches under --runs-root. A missing run or figure,
an unreadable line, a lane waveform that does not give the lane's own eye,
or a block sum beyond the energy tolerance ends with a message and exit 1,
after the table has been written. With --missing it only lists the lane,
offset, dac and model runs that are not there, one "bench corner root" a
line, for make to run them.
"""

import argparse
import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from measure import MeasureError, budget, prbs, waves  # noqa: E402

CORNERS = ["tt", "ss", "ff"]
COLUMNS = ["corner", "section", "item", "value", "unit", "kind", "run"]

# The eye taken again from the lane's waveform must match its printed height.
EYE_AGREEMENT_PCT = 0.5

LANE_NAMES = list(budget.LANE_TOTALS.values()) + ["read_eye_height_mv", "simulated_bits"]
MODEL_NAMES = ["dip_fraction", "model_noise_mv_rms", "model_jitter_ui_rms", "margin_1e12_ui"]


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def lane_profile(folder, printed_height, simulated_bits):
    """(phases, opening, centre) of the lane's conditioned read eye, taken
    again from its waveform with the lane bench's own stimulus."""
    if int(simulated_bits) != lane.SIMULATED_UI:
        raise budget.BudgetError(f"{folder}: {int(simulated_bits)} bits simulated, the lane bench "
                                 f"now runs {lane.SIMULATED_UI}")
    data = waves.read_wrdata(folder / "lane.txt", ["v(xdut.xrx.ctlep)", "v(xdut.xrx.ctlen)"])
    read_bits = prbs.prbs7(lane.SIMULATED_UI, seed=lane.READ_SEED)
    read, _ = lane.transistor_read_eye(data, read_bits, lane.lane_timing())
    error = abs(read.height_mv - printed_height) / printed_height * 100
    if error > EYE_AGREEMENT_PCT:
        raise budget.BudgetError(f"{folder}: the waveform gives a {read.height_mv:.1f} mV eye "
                                 f"against the printed {printed_height:.1f} mV")
    eye = read.conditioned
    return eye.phases_ui, eye.profile_mv, eye.centre_ui


def corner_budget(corner, roots):
    """Rows of one corner and the energy tolerance breaches."""
    energy_folder = budget.run_folder(roots["energy"], "energy", corner)
    energy_figures = budget.read_figures(energy_folder / "command.log")
    if "energy_bits" not in energy_figures:
        raise budget.BudgetError(f"{energy_folder / 'command.log'}: energy_bits not printed")
    lane_folder, lane_figures = budget.bench_figures(roots["lane"], "lane", corner, LANE_NAMES)
    offset_folder, offset = budget.bench_figures(roots["runs"], "offset", corner, ["residual_mv"])
    dac_folder, dac = budget.bench_figures(roots["runs"], "dac", corner, ["kickback_mv"])
    model_folder, model = budget.bench_figures(roots["runs"], "model", corner, MODEL_NAMES)
    folders = {"energy": energy_folder, "lane": lane_folder, "offset": offset_folder,
               "dac": dac_folder, "model": model_folder}
    runs = {name: shown(folder) for name, folder in folders.items()}
    rows = []

    def row(section, item, value, unit, kind, run):
        rows.append({"corner": corner, "section": section, "item": item, "value": value,
                     "unit": unit, "kind": kind, "run": runs[run]})

    # energy
    energies = budget.energy_budget(energy_figures, lane_figures)
    for path, entries in budget.ENERGY_BLOCKS.items():
        for block, _ in entries:
            row("energy", block, energies.blocks[block], "pJ/bit", "schematic", "energy")
        row("energy", f"{path}_blocks_sum", energies.sums[path], "pJ/bit", "schematic", "energy")
        row("energy", f"{path}_other", energies.other[path], "pJ/bit", "schematic", "energy")
        row("energy", f"{path}_lane", energies.lane[path], "pJ/bit", "schematic", "lane")
        row("energy", f"{path}_difference", energies.difference_pct(path), "%", "schematic",
            "energy")
    row("energy", "energy_bits", energy_figures["energy_bits"], "bits", "schematic", "energy")

    # margin
    height = lane_figures["read_eye_height_mv"]
    profile = lane_profile(lane_folder, height, lane_figures["simulated_bits"])
    margin = budget.margin_budget(height, offset["residual_mv"], dac["kickback_mv"],
                                  model["dip_fraction"], model["model_noise_mv_rms"],
                                  model["model_jitter_ui_rms"], profile)
    row("margin", "read_eye_height", height, "mV", "schematic", "lane")
    row("margin", "half_eye", margin.half_eye_mv, "mV", "schematic", "lane")
    for term in margin.terms:
        row("margin", term.item, term.value_mv, "mV", term.kind, term.source)
    row("margin", "remainder_1e12", margin.remainder_mv, "mV", "model", "lane")
    row("margin", "width_1e12", margin.width_ui, "UI", "model", "lane")
    row("margin", "model_margin_1e12", model["margin_1e12_ui"], "UI", "model", "model")
    row("margin", "width_difference", margin.width_ui - model["margin_1e12_ui"], "UI", "model",
        "lane")
    return rows, budget.energy_breaches(energies), margin


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def value_of(rows, corner, item):
    for entry in rows:
        if entry["corner"] == corner and entry["item"] == item:
            return entry["value"]
    raise budget.BudgetError(f"no {item} at {corner}")


def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(line) + " |" for line in lines]
    return text


def markdown(rows, corners, margins):
    out = ["# gisdq budget", "",
           "Written by scripts/budget.py from the runs listed below (schematic unless marked "
           "model).", "",
           "## 1. Energy", "",
           "The energy of each block on the lane deck, from the energy bench, in pJ/bit.", ""]
    lines = []
    for path, entries in budget.ENERGY_BLOCKS.items():
        for block, label in entries:
            lines.append([budget.PATH_LABELS[path], label]
                         + [f"{value_of(rows, c, block):.4f}" for c in corners])
        lines.append([budget.PATH_LABELS[path], "**sum of blocks**"]
                     + [f"**{value_of(rows, c, f'{path}_blocks_sum'):.4f}**" for c in corners])
        lines.append([budget.PATH_LABELS[path], "outside the blocks"]
                     + [f"{value_of(rows, c, f'{path}_other'):.4f}" for c in corners])
        lines.append([budget.PATH_LABELS[path], "lane total"]
                     + [f"{value_of(rows, c, f'{path}_lane'):.4f}" for c in corners])
        lines.append([budget.PATH_LABELS[path], "sum against lane"]
                     + [f"{value_of(rows, c, f'{path}_difference'):+.1f} %" for c in corners])
    out += table(["Path", "Block", *corners], lines)
    out += ["", f"Tolerance of each sum against the lane: {budget.ENERGY_TOLERANCE_PCT:g} %; "
            f"energy outside the blocks: at most {budget.CLOSURE_TOLERANCE_PCT:g} % of the sum.",
            ""]

    out += ["## 2. Margin", "",
            "Half the conditioned read eye at the CTLE output less each term, at 1e-12 "
            f"(Q = {budget.Q_1E12:g}), in mV; the width is the phase span the vertical terms "
            "leave, less Q sigma of jitter each side.", ""]
    first = margins[corners[0]]
    lines = [["read eye height at the CTLE output", "schematic", "lane"]
             + [f"{value_of(rows, c, 'read_eye_height'):.1f}" for c in corners],
             ["half the eye", "schematic", "lane"]
             + [f"{margins[c].half_eye_mv:.1f}" for c in corners]]
    for index, term in enumerate(first.terms):
        lines.append([f"less {term.label}", term.kind, term.source]
                     + [f"{margins[c].terms[index].value_mv:.2f}" for c in corners])
    lines.append(["**remainder at 1e-12**", "model", "budget"]
                 + [f"**{margins[c].remainder_mv:.1f}**" for c in corners])
    lines.append(["width at 1e-12 from the budget (UI)", "model", "budget"]
                 + [f"{margins[c].width_ui:.3f}" for c in corners])
    lines.append(["model margin_1e12_ui (UI)", "model", "model"]
                 + [f"{value_of(rows, c, 'model_margin_1e12'):.3f}" for c in corners])
    out += table(["Item", "Kind", "Bench", *corners], lines)

    out += ["", "## 3. Runs", ""]
    lines = []
    for corner in corners:
        seen = []
        for entry in rows:
            if entry["corner"] == corner and entry["run"] not in seen:
                seen.append(entry["run"])
        for run in seen:
            lines.append([corner, run])
    out += table(["Corner", "Run folder"], lines)
    return "\n".join(out) + "\n"


def missing_runs(corners, roots):
    """(bench, corner, root) of each run that the budget reads and does not
    find finished; two runs of one bench and corner are left for the budget
    to reject."""
    missing = []
    for corner in corners:
        for bench, root in (("lane", roots["lane"]), ("offset", roots["runs"]),
                            ("dac", roots["runs"]), ("model", roots["runs"])):
            found = budget.run_candidates(root, bench, corner)
            if not found or (len(found) == 1 and not (found[0] / "command.log").is_file()):
                missing.append((bench, corner, root))
    return missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="energy and margin budget of the slice")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--energy-root", default="build/budget")
    parser.add_argument("--lane-root", default="build")
    parser.add_argument("--runs-root", default="build/budget")
    parser.add_argument("--out", default="build/budget")
    parser.add_argument("--missing", action="store_true")
    args = parser.parse_args(argv)
    corners = [corner for corner in re.split(r"[,\s]+", args.corners) if corner]
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown or not corners:
        print(f"budget: unknown corner(s) {', '.join(unknown) or '(none)'}; the corners are: "
              f"{' '.join(CORNERS)}", file=sys.stderr)
        return 2
    roots = {"energy": Path(args.energy_root), "lane": Path(args.lane_root),
             "runs": Path(args.runs_root)}
    if args.missing:
        for bench, corner, root in missing_runs(corners, roots):
            print(bench, corner, root)
        return 0

    rows, breaches, margins = [], [], {}
    try:
        for corner in corners:
            found, missed, margins[corner] = corner_budget(corner, roots)
            rows += found
            breaches += [f"{corner}: {message}" for message in missed]
        text = markdown(rows, corners, margins)
    except (MeasureError, OSError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    with open(out / "budget.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for entry in rows:
            writer.writerow({**entry, "value": f"{entry['value']:.6g}"})
    (out / "budget.md").write_text(text)
    print(text, end="")
    for message in breaches:
        print(f"budget: {message}", file=sys.stderr)
    return 1 if breaches else 0


if __name__ == "__main__":
    sys.exit(main())
