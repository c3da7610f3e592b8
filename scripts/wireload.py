#!/usr/bin/env python3
# ==============================================================================
# wireload.py  margins at nominal and doubled wire load
# ==============================================================================
# Writes doc/wireload.md and doc/plots/wireload_ss.png. Each run is
#   signoff sim -j 1 signoff/gisdq.toml BENCH --corner C --at cwire=W
#       --out build/wireload/W/BENCH-C
# with its stdout, stderr and CPU time kept beside that folder, because
# signoff empties the folder itself before a run.

import argparse
import csv
import json
import math
import os
import re
import shlex
import signal
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/gisdq.toml"
OUT = "build/wireload"
DOC = "doc/wireload.md"
PLOT = "doc/plots/wireload_ss.png"

NOMINAL = "0.15e-15"
DOUBLED = "0.3e-15"
SCAN = ("0.225e-15", "0.45e-15")
SCAN_CORNER = "ss"
CORNERS = ("tt", "ss", "ff")
BENCHES = ("lane", "offset", "window", "model", "dac", "ctle", "rl")

# The return-loss bench takes seconds, so it joins the scan for its panel.
SCAN_BENCHES = ("lane", "window", "dac", "ctle", "rl")

# CPU minutes a run, for the longest-first order only
COST_MINUTES = {"lane": 22, "offset": 14, "window": 4, "model": 3, "dac": 3,
                "ctle": 0.3, "rl": 0.2}

# Figures of the margin table, in table order
FIGURES = (
    "lane.read_eye_height_mv", "lane.read_eye_width_ui", "lane.read_errors", "lane.read_bits",
    "lane.write_eye_height_mv", "lane.write_eye_width_ui", "lane.write_errors",
    "lane.write_bits",
    "lane.model_height_error_pct", "lane.model_width_error_pct",
    "lane.ami_height_error_pct", "lane.ami_width_error_pct",
    "lane.rx_energy_pj_bit", "lane.term_energy_pj_bit", "lane.tx_energy_pj_bit",
    "offset.residual_mv", "offset.raw_mv",
    "dac.range_pos_mv", "dac.range_neg_mv", "dac.step_max_mv", "dac.step_min_mv",
    "dac.kickback_mv", "dac.decision_time_code0_ps", "dac.decision_time_code255_ps",
    "rl.return_loss_db",
    "window.window_min_ps", "window.decision_errors",
    "model.train_word_clocks", "model.margin_1e12_ui",
    "ctle.ctle_cm_v", "ctle.ctle_rout_ohm", "ctle.ctle_peaking_db",
)

# Panels of the scan plot: title and figures
PANELS = (
    ("Read eye height", ("lane.read_eye_height_mv",)),
    ("Read eye width", ("lane.read_eye_width_ui",)),
    ("Write eye height", ("lane.write_eye_height_mv",)),
    ("Bit errors", ("lane.read_errors", "lane.write_errors", "window.decision_errors")),
    ("Decision window", ("window.window_min_ps",)),
    ("Trim range", ("dac.range_pos_mv", "dac.range_neg_mv")),
    ("Return loss", ("rl.return_loss_db",)),
    ("CTLE output resistance", ("ctle.ctle_rout_ohm",)),
)

# Units of figures that no row holds, by the suffix of their name
UNITS = (("_db", "dB"), ("_mv", "mV"), ("_ps", "ps"), ("_ui", "UI"), ("_ohm", "ohm"),
         ("_errors", "bits"), ("_bits", "bits"),
         ("_pct", "%"), ("_pj_bit", "pJ/bit"), ("_v", "V"))

FIGURE_LINE = re.compile(r"^(?P<bench>[A-Za-z_]\w*) (?P<corner>\w+)"
                         r"(?P<extra>(?: [\w.]+=\S+)*): (?P<figures>.*)$")
ROW_LINE = re.compile(r"^row (?P<name>\w+), (?P<state>not measured|met|missed|measured)\b"
                      r"(?:[^:]*: (?P<value>\S+) (?P<rest>.*))?")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
CUT = re.compile(r"^(?P<printed>.*) and (?P<more>\d+) more$")
LOG_FIGURE = re.compile(r"^\s*(?P<name>[A-Za-z_]\w*)\s*=\s*"
                        r"(?P<value>[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
PAIR = re.compile(r"^(?P<name>[A-Za-z_]\w*)=(?P<value>\S+)$")


class FigureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Figures and rows printed by signoff sim
# ------------------------------------------------------------------------------

def parse_figures(text, bench, corner, wire, folder=None, limits=()):
    """Figures of one run by point; the base point is "", crossed points are
    their parameters other than cwire, as "cscale=0.9 rscale=0.85". signoff
    sim cuts a line after 30 figures ("... and 6 more"), so a cut line is
    completed from its point's command.log under folder/spec/BENCH and
    checked against folder/spec/values.csv."""
    points = {}
    prefix = f"{bench} {corner}"
    for line in text.splitlines():
        if line.split(":", 1)[0].split(" ")[:2] != [bench, corner]:
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match or match["bench"] != bench or match["corner"] != corner:
            raise FigureError(f"unparsed line {line.strip()!r}")

        parameters = dict(word.split("=", 1) for word in match["extra"].split())
        if "cwire" not in parameters:
            raise FigureError(f"no cwire on {line.strip()!r}; the override was not applied")
        if not math.isclose(number(parameters.pop("cwire"), line), float(wire), rel_tol=1e-6):
            raise FigureError(f"cwire on {line.strip()!r} is not {wire}")
        label = " ".join(f"{name}={value}" for name, value in sorted(parameters.items()))

        printed = match["figures"]
        cut = CUT.match(printed)
        if cut:
            printed = cut["printed"]
        if not PAIR.match(printed.split(", ")[0].strip()):
            raise FigureError(f"no figures: {shorten(printed)}")
        figures = {}
        for pair in printed.split(", "):
            found = PAIR.match(pair.strip())
            if not found:
                raise FigureError(f"unparsed figure {pair.strip()!r} in {shorten(line.strip())!r}")
            figures[found["name"]] = number(found["value"], line)
        if cut:
            figures = completed(figures, int(cut["more"]), folder, bench,
                                corner + match["extra"], limits)
        if label in points:
            raise FigureError(f"point {prefix} {label} printed twice")
        points[label] = figures
    if not points:
        raise FigureError(f"no figure line for {prefix}")
    return points


def completed(printed, more, folder, bench, where, limits=()):
    """A cut figure line completed from the bench's own output, command.log,
    whose `name = number` lines must number exactly those of the line and
    agree with every figure it printed and with the rows' values in
    spec/values.csv at this point."""
    point = where.replace("=", "_").replace(" ", "_")
    if folder is None:
        raise FigureError(f"{bench} {point}: figure line cut and no run folder to complete it")
    log = Path(folder) / "spec" / bench / point / "command.log"
    if not log.is_file():
        raise FigureError(f"{bench} {point}: figure line cut and no {log} to complete it")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        found = LOG_FIGURE.match(line)
        if found:
            if found["name"] in figures:
                raise FigureError(f"{log}: {found['name']} printed twice")
            figures[found["name"]] = number(found["value"], line)
    if len(figures) != len(printed) + more:
        raise FigureError(f"{log}: {len(figures)} figures, the figure line "
                          f"{len(printed) + more}")
    for name, value in printed.items():
        if name not in figures or not agrees(figures[name], value):
            raise FigureError(f"{log}: {name} does not agree with the figure line")

    # rows' values at this point
    names = {limit.name: limit.figure.split(".", 1)[1] for limit in limits
             if limit.figure.startswith(bench + ".")}
    for row, values in read_values(folder).items():
        name = names.get(row)
        for place, value in values:
            if name is not None and place == where and not agrees(figures.get(name), value):
                raise FigureError(f"{log}: {name} does not agree with row {row} in "
                                  "spec/values.csv")
    return figures


def agrees(found, expected):
    return found is not None and math.isclose(found, expected, rel_tol=1e-4, abs_tol=1e-9)


def read_values(folder):
    """Values of spec/values.csv of a run folder, as row: [(where, value)]."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise FigureError(f"{path} not found")
    with open(path, newline="") as handle:
        table = list(csv.reader(handle))
    if not table or table[0] != VALUES_HEADER:
        raise FigureError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = {}
    for line_number, line in enumerate(table[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise FigureError(f"{path}:{line_number}: {len(line)} fields")
        values.setdefault(line[0], []).append((line[1], number(line[2], ",".join(line))))
    return values


@dataclass
class Row:
    state: str
    value: float | None = None
    text: str = ""


def row_states(text):
    """Each row line of a run, as "row NAME, missed on the schematic: 8 bits
    (at most 0) at ss cwire=4.5e-16"; a row line of another form fails."""
    rows = {}
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        found = ROW_LINE.match(line)
        if not found:
            raise FigureError(f"unparsed row line {shorten(line.strip())!r}")
        if found["name"] in rows:
            raise FigureError(f"row {found['name']} printed twice")
        row = Row(found["state"])
        if row.state != "not measured":
            if found["value"] is None:
                raise FigureError(f"no value on row line {shorten(line.strip())!r}")
            row.value = number(found["value"], line)
            row.text = f"{found['value']} {found['rest'].split(' (', 1)[0]}".strip()
        rows[found["name"]] = row
    return rows


def checked_rows(text, folder):
    """Row states from the run's output, which alone says met or missed.
    spec/values.csv holds no state and nothing of a row that was not
    measured, so it serves as a check that the row lines are complete: each
    measured row has values there, one of them the value of its line."""
    rows = row_states(text)
    values = read_values(folder)
    for name in values:
        if name not in rows:
            raise FigureError(f"row {name} is in spec/values.csv and has no row line")
    for name, row in rows.items():
        found = [value for _, value in values.get(name, [])]
        if row.state == "not measured":
            if found:
                raise FigureError(f"row {name} is not measured and has values in "
                                  "spec/values.csv")
        elif not any(agrees(row.value, value) for value in found):
            raise FigureError(f"row {name}: {row.value:g} on its line is not in "
                              "spec/values.csv")
    return rows


def shorten(text, length=160):
    return text if len(text) <= length else text[:length - 3] + "..."


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise FigureError(f"{text!r} is not a number in {line.strip()!r}") from None
    if not math.isfinite(value):
        raise FigureError(f"{text} is not finite in {line.strip()!r}")
    return value


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

@dataclass
class Limit:
    name: str
    figure: str
    minimum: float | None = None
    maximum: float | None = None
    stretch: bool = False
    unit: str = ""
    corners: tuple = ()
    at: tuple = ()


def read_configuration(path):
    """Spec rows and corner names of a configuration and the files it includes."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: configuration not found")
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    includes = table.get("include", [])
    specs, corners = list(table.get("spec", [])), [c["name"] for c in table.get("corner", [])]
    for include in [includes] if isinstance(includes, str) else includes:
        more_specs, more_corners = read_configuration(ROOT / include)
        specs += more_specs
        corners += more_corners
    return specs, corners


def limits_from(specs, corners):
    limits = []
    for row in specs:
        for key in ("name", "figure"):
            if key not in row:
                raise FigureError(f"spec row without {key}: {row}")
        limits.append(Limit(row["name"], row["figure"], row.get("min"), row.get("max"),
                            bool(row.get("stretch", False)), row.get("unit", ""),
                            tuple(row.get("corners", corners)), tuple(sorted(row.get("at", {})))))
    return limits


def limits_for(limits, figure, corner, at=()):
    return [limit for limit in limits
            if limit.figure == figure and corner in limit.corners and limit.at == tuple(at)]


def crossings(limits, figure, corner):
    """Parameter sets of the crossed rows held at this figure and corner."""
    return sorted({limit.at for limit in limits
                   if limit.figure == figure and corner in limit.corners and limit.at})


def limit_text(limits):
    parts = []
    for limit in limits:
        bounds = []
        if limit.minimum is not None:
            bounds.append(f"at least {limit.minimum:g}")
        if limit.maximum is not None:
            bounds.append(f"at most {limit.maximum:g}")
        text = " and ".join(bounds) if bounds else "reported"
        parts.append(f"stretch {text}" if limit.stretch else text)
    return ", ".join(parts) if parts else "none"


def holds(value, limit):
    return ((limit.minimum is None or value >= limit.minimum)
            and (limit.maximum is None or value <= limit.maximum))


def bounded(limit):
    return limit.minimum is not None or limit.maximum is not None


def state(value, limits, rows=None):
    """met or missed against the binding rows, stretch rows said apart. With
    `rows`, the run's row lines, each state is signoff's own, which must
    agree with the value against the row's bounds."""
    if value is None:
        return "no figure"
    binding = [limit for limit in limits if not limit.stretch and bounded(limit)]
    stretch = [limit for limit in limits if limit.stretch and bounded(limit)]
    words = []
    for prefix, held in (("", binding), ("stretch ", stretch)):
        if not held:
            continue
        found = [holds(value, limit) for limit in held]
        if rows is not None:
            printed = []
            for limit, met in zip(held, found):
                row = rows.get(limit.name)
                if row is None:
                    raise FigureError(f"row {limit.name} has no row line")
                if row.state in ("met", "missed") and (row.state == "met") != met:
                    raise FigureError(f"row {limit.name} is {row.state} by its row line and "
                                      f"{value:g} against {limit_text([limit])}")
                printed.append(row.state)
            word = next((name for name in ("not measured", "missed") if name in printed),
                        "met")
        else:
            word = "met" if all(found) else "missed"
        words.append(prefix + word)
    return ", ".join(words) if words else "reported"


def worst(values, limits):
    """The value nearest to failing its bound: least against a minimum, greatest
    against a maximum. A point without its figure leaves no worst, and a
    figure held both ways has no single worst."""
    if not values or any(value is None for value in values):
        return None
    low = any(limit.minimum is not None for limit in limits)
    high = any(limit.maximum is not None for limit in limits)
    if low and high:
        raise FigureError("a crossed figure held both ways has no single worst")
    return max(values) if high else min(values)


def move(nominal, doubled):
    """Absolute and relative move from nominal to doubled wire load."""
    if nominal is None or doubled is None:
        return None, None
    change = doubled - nominal
    return change, (100 * change / abs(nominal) if nominal != 0 else None)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclass
class Run:
    bench: str
    corner: str
    wire: str
    returncode: int | None = None
    cpu_seconds: float | None = None
    wall_seconds: float | None = None
    points: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)
    unexplained: bool = False

    @property
    def key(self):
        return (self.bench, self.corner, self.wire)

    @property
    def failed(self):
        return self.returncode is None or self.unexplained or not self.points

    @property
    def missed(self):
        """Rows missed or not measured, with their values."""
        return [(name, row) for name, row in self.rows.items()
                if row.state in ("missed", "not measured")]

    @property
    def condition(self):
        if self.failed:
            return "failed"
        if self.problems:
            return "incomplete"
        return "rows missed" if self.missed else "done"

    def value(self, name, point=""):
        return self.points.get(point, {}).get(name)


def run_list(benches, corners, nominal, doubled, scan):
    runs = [(bench, corner, wire) for wire in (nominal, doubled)
            for bench in benches for corner in corners]
    if SCAN_CORNER in corners:
        runs += [(bench, SCAN_CORNER, wire) for wire in scan
                 for bench in benches if bench in SCAN_BENCHES]
    return sorted(runs, key=lambda r: (-COST_MINUTES.get(r[0], 0), CORNERS.index(r[1])
                                       if r[1] in CORNERS else len(CORNERS), r[2]))


def run_paths(out, bench, corner, wire):
    folder = Path(out) / wire
    stem = f"{bench}-{corner}"
    return folder / stem, folder / f"{stem}.log", folder / f"{stem}.err", folder / f"{stem}.json"


def command_for(bench, corner, wire, out):
    folder = run_paths(out, bench, corner, wire)[0]
    return ["signoff", "sim", "-j", "1", CONFIG, bench, "--corner", corner,
            "--at", f"cwire={wire}", "--out", str(folder)]


def simulate(bench, corner, wire, out, running):
    folder, log, err, record = run_paths(out, bench, corner, wire)
    folder.parent.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with open(log, "w") as stdout, open(err, "w") as stderr:
        try:
            process = subprocess.Popen(command_for(bench, corner, wire, out), cwd=ROOT,
                                       stdout=stdout, stderr=stderr, start_new_session=True)
        except OSError as problem:
            stderr.write(f"wireload: signoff sim did not start: {problem}\n")
            result = {"returncode": 127, "cpu_seconds": 0.0, "wall_seconds": 0.0}
            record.write_text(json.dumps(result) + "\n")
            return result
        running[process.pid] = process

        # wait4 rather than Popen.wait, so the CPU time of the run and of
        # every simulator it waited for is known
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        running.pop(process.pid, None)
    result = {"returncode": process.returncode,
              "cpu_seconds": usage.ru_utime + usage.ru_stime,
              "wall_seconds": time.monotonic() - start}
    record.write_text(json.dumps(result) + "\n")
    return result


def collect(bench, corner, wire, out, limits=()):
    """A run as its files left it; any gap is recorded, never passed over."""
    folder, log, err, record = run_paths(out, bench, corner, wire)
    run = Run(bench, corner, wire)
    if record.is_file():
        try:
            result = json.loads(record.read_text())
            run.returncode = int(result["returncode"])
            run.cpu_seconds = float(result["cpu_seconds"])
            run.wall_seconds = float(result["wall_seconds"])
        except (ValueError, KeyError, TypeError):
            run.problems.append(f"{record.name} unreadable")
    else:
        run.problems.append("no run record")
    if not log.is_file():
        run.problems.append("no output")
        return run
    text = log.read_text()
    try:
        run.points = parse_figures(text, bench, corner, wire, folder, limits)
    except FigureError as problem:
        run.problems.append(str(problem))
    try:
        run.rows = checked_rows(text, folder)
    except FigureError as problem:
        run.problems.append(str(problem))
        run.unexplained = True

    # signoff sim exits 1 on a missed row, and only then
    if run.returncode not in (0, None) and not run.missed and not run.unexplained:
        run.problems.append(f"signoff sim exited {run.returncode} with no row missed")
        run.unexplained = True
        if err.is_file():
            run.problems += [line.strip() for line in err.read_text().splitlines()
                             if line.strip()][-2:]
    if run.returncode == 0 and run.missed:
        run.problems.append(f"signoff sim exited 0 with row {run.missed[0][0]} missed")
        run.unexplained = True
    if run.points:
        printed = run.points.get("", {})
        for figure in FIGURES:
            name = figure.split(".", 1)[1]
            if figure.startswith(bench + ".") and name not in printed:
                run.problems.append(f"{name} not printed")
    return run


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def value_text(value):
    return "" if value is None else f"{value:.4g}"


def table_rows(runs, limits, corners, nominal, doubled):
    """One row a figure and corner, and one a crossed spec row, nominal beside doubled."""
    rows = []
    for figure in FIGURES:
        bench, name = figure.split(".", 1)
        for corner in corners:
            low, high = runs.get((bench, corner, nominal)), runs.get((bench, corner, doubled))
            if low is None and high is None:
                continue
            points = [("", corner, limits_for(limits, figure, corner), None)]
            points += [(at, f"{corner}, {' and '.join(at)} crossed",
                        limits_for(limits, figure, corner, at), at)
                       for at in crossings(limits, figure, corner)]
            for _, label, held, at in points:
                values, states = [], []
                for run in (low, high):
                    if run is None:
                        value = None
                    elif at is None:
                        value = run.value(name)
                    else:
                        crossed = [figures.get(name) for point, figures in run.points.items()
                                   if point and point_keys(point) == at]
                        value = worst(crossed, held)
                    values.append(value)
                    if run is None or run.failed or value is None:
                        states.append(absence(run))
                    else:
                        states.append(state(value, held, run.rows))
                change, percent = move(*values)
                unit = next((limit.unit for limit in held if limit.unit), unit_of(name))
                rows.append({"figure": figure, "unit": unit, "corner": label,
                             "nominal": values[0], "doubled": values[1],
                             "move": change, "move_pct": percent,
                             "limit": limit_text(held),
                             "nominal_state": states[0], "doubled_state": states[1]})
    return rows


def point_keys(point):
    return tuple(sorted(pair.split("=")[0] for pair in point.split()))


def absence(run):
    if run is None:
        return "not run"
    return "failed" if run.failed else "missing"


def unit_of(name):
    for suffix, unit in UNITS:
        if name.endswith(suffix):
            return unit
    return ""


def markdown_table(rows):
    lines = ["| Figure | Unit | Corner | Nominal | Doubled | Move | Move % | Limit "
             "| At nominal | At doubled |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        change = "" if row["move"] is None else f"{row['move']:+.3g}"
        percent = "" if row["move_pct"] is None else f"{row['move_pct']:+.1f}"
        lines.append(f"| {row['figure']} | {row['unit']} | {row['corner']} "
                     f"| {value_text(row['nominal'])} | {value_text(row['doubled'])} "
                     f"| {change} | {percent} | {row['limit']} "
                     f"| {row['nominal_state']} | {row['doubled_state']} |")
    return lines


def scan_series(runs, limits, figure, wires):
    """Points of one figure in the scan as (cwire, value, missed), and the
    cwire values whose run failed or left the figure out."""
    bench, name = figure.split(".", 1)
    held = [limit.name for limit in limits_for(limits, figure, SCAN_CORNER)
            if bounded(limit) and not limit.stretch]
    points, absent = [], []
    for wire in sorted(wires, key=float):
        run = runs.get((bench, SCAN_CORNER, wire))
        if run is None:
            continue
        value = None if run.failed else run.value(name)
        if value is None:
            absent.append(float(wire))
            continue
        missed = any(run.rows.get(row) is not None and run.rows[row].state == "missed"
                     for row in held)
        points.append((float(wire), value, missed))
    return points, absent


def scan_rows(runs, wires):
    """Rows missed or not measured by each run of the scan, by cwire."""
    lines = []
    for wire in sorted(wires, key=float):
        for bench in SCAN_BENCHES:
            run = runs.get((bench, SCAN_CORNER, wire))
            if run is None:
                continue
            met = sum(row.state == "met" for row in run.rows.values())
            missed = ", ".join(f"{name} {row.text}".strip() if row.state == "missed"
                               else f"{name} not measured" for name, row in run.missed)
            lines.append(f"| {float(wire) * 1e15:g} | {bench} | {run.condition} | {met} "
                         f"| {missed or 'none'} |")
    return lines


def write_plot(path, runs, limits, wires):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 4, figsize=(13, 5.8), dpi=100)
    for axis, (title, figures) in zip(axes.flat, PANELS):
        drawn = False
        missed, failed = [], set()
        for name in figures:
            series, absent = scan_series(runs, limits, name, wires)
            if series:
                axis.plot([w * 1e15 for w, _, _ in series], [v for _, v, _ in series], "o-",
                          label=name.split(".", 1)[1], markersize=4)
                drawn = True
            missed += [(w, v) for w, v, miss in series if miss]
            failed.update(absent)

        # missed rows and failed runs
        if missed:
            axis.plot([w * 1e15 for w, _ in missed], [v for _, v in missed], "s",
                      markersize=9, markerfacecolor="none", markeredgecolor="firebrick",
                      label="row missed")
        for count, wire in enumerate(sorted(failed)):
            axis.axvline(wire * 1e15, color="firebrick", linewidth=4, alpha=0.25,
                         label=None if count else "run failed")
        bounds = {}
        for limit in limits_for(limits, figures[0], SCAN_CORNER):
            for bound in (limit.minimum, limit.maximum):
                if bound is not None and not limit.stretch:
                    bounds[bound] = limit.name
        for bound, row in bounds.items():
            axis.axhline(bound, color="firebrick", linestyle="--", linewidth=1,
                         label=f"{row} {bound:g}")
        unit = next((limit.unit for limit in limits_for(limits, figures[0], SCAN_CORNER)
                     if limit.unit), "")
        for wire in (wires[0], wires[2]):
            axis.axvline(float(wire) * 1e15, color="grey", linestyle=":", linewidth=0.8)
        axis.set_xlim(0.1, 0.5)
        axis.set_title(title if drawn else f"{title} (no figure)", fontsize=9)
        axis.set_xlabel("cwire (fF), nominal and doubled dotted", fontsize=8)
        axis.set_ylabel(unit, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.4)
        if axis.get_legend_handles_labels()[0]:
            axis.legend(fontsize=6)
    figure.suptitle(f"Margins against wire load at {SCAN_CORNER} (schematic, "
                    "scripts/wireload.py)", fontsize=10)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def write_doc(path, command, runs, rows, nominal, doubled, scan, plotted):
    failed = [run for run in runs.values() if run.failed or run.problems]
    missed = [run for run in runs.values() if run.condition == "rows missed"]
    known = [run.cpu_seconds for run in runs.values() if run.cpu_seconds is not None]
    lines = [
        "<!-- Generated by scripts/wireload.py; rerun it rather than edit this page. -->",
        f"<!-- Run: {command} -->",
        f"<!-- cwire {nominal} F nominal, {doubled} F doubled"
        + (f", {', '.join(scan)} F in the {SCAN_CORNER} scan" if scan else "") + " -->",
        "",
        "# gisdq wire-load run",
        "",
        "## 1. Method",
        "",
        "No analog block of gisdq is drawn, so the wire-load run stands in for a layout check. "
        "Every local net of the schematics carries cwire·cscale, and the run doubles cwire "
        f"from {float(nominal) * 1e15:g} fF to {float(doubled) * 1e15:g} fF with the sign-off "
        "benches unchanged. Every figure below is schematic, except the training time and "
        "the 1e-12 margin, which come from the model characterised at the same wire load, "
        "and the model's errors against the transistor eye. "
        "This page is a report and gates nothing.",
        "",
        "## 2. Margins",
        "",
        "The table below sets each figure at doubled wire load beside its nominal value. "
        "Limits are the rows of signoff/gisdq.toml and its limits file held at that corner. "
        "A crossed row gives the worst value over its crossed points. Each state is the one "
        "that signoff sim printed for the row; missing marks a figure or a crossed point that "
        "the run did not print, and failed a run that printed no figures.",
        "",
        *markdown_table(rows),
        "",
        f"## 3. Scan at {SCAN_CORNER}",
        "",
    ]
    if plotted:
        lines += [f"The margins at {SCAN_CORNER} are plotted against cwire in "
                  "doc/plots/wireload_ss.png, with the binding limits drawn, a square round "
                  "each point whose row was missed and a band at each cwire whose run failed. "
                  "The rows of every scan run are counted below, with those missed or not "
                  "measured named.",
                  "",
                  "| cwire (fF) | Bench | State | Rows met | Rows missed |",
                  "|---|---|---|---|---|",
                  *scan_rows(runs, (nominal, doubled) + tuple(scan)),
                  ""]
    else:
        lines += [f"No scan was run, because {SCAN_CORNER} was not among the corners.", ""]
    lines += [
        "## 4. Runs",
        "",
        "The runs are listed below with their CPU time, which is that of signoff sim and "
        "every process it waited for, so a run that failed may show less than it used. "
        f"The total is {sum(known) / 60:.1f} "
        f"CPU minutes over {len(known)} of {len(runs)} runs. "
        + (f"{count_text(failed)} failed or left figures out" if failed
           else "Every run printed its figures")
        + (f", and {count_text(missed)} printed {'its' if len(missed) == 1 else 'their'} "
           "figures and missed a row." if missed else "."),
        "",
        "| Bench | Corner | cwire (F) | State | Rows missed | CPU (min) | Wall (min) "
        "| Problems |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for run in sorted(runs.values(), key=lambda r: (r.bench, r.corner, float(r.wire))):
        cpu = "" if run.cpu_seconds is None else f"{run.cpu_seconds / 60:.1f}"
        wall = "" if run.wall_seconds is None else f"{run.wall_seconds / 60:.1f}"
        problems = "; ".join(run.problems).replace(f"{ROOT}/", "").replace("|", "/")
        lines.append(f"| {run.bench} | {run.corner} | {run.wire} | {run.condition} "
                     f"| {len(run.missed)} | {cpu} | {wall} | {problems} |")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def count_text(runs):
    return f"{len(runs)} {'run' if len(runs) == 1 else 'runs'}"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def names(text, allowed, what):
    chosen = tuple(word for word in text.split(",") if word)
    unknown = [word for word in chosen if word not in allowed]
    if unknown or not chosen:
        raise argparse.ArgumentTypeError(f"unknown {what} {', '.join(unknown) or text!r}; "
                                         f"choose from {', '.join(allowed)}")
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Run the corner benches at nominal and doubled wire load and write "
                    f"{DOC} and {PLOT}. The whole run took 302 CPU minutes for 52 runs.")
    parser.add_argument("--jobs", type=int, default=6,
                        help="signoff sim runs at once, one core each (default 6)")
    parser.add_argument("--benches", default=",".join(BENCHES),
                        type=lambda text: names(text, BENCHES, "bench"),
                        help=f"benches, with commas (default {','.join(BENCHES)})")
    parser.add_argument("--corners", default=",".join(CORNERS),
                        type=lambda text: names(text, CORNERS, "corner"),
                        help=f"corners, with commas (default {','.join(CORNERS)}); "
                             f"the scan runs only with {SCAN_CORNER}")
    parser.add_argument("--out", default=OUT,
                        help=f"folder of the runs, one under it a cwire value (default {OUT})")
    parser.add_argument("--doc", default=DOC, help=f"page to write (default {DOC})")
    parser.add_argument("--plot", default=PLOT, help=f"scan plot to write (default {PLOT})")
    parser.add_argument("--collect", action="store_true",
                        help="simulate nothing; write the page from the runs already in --out")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        specs, corner_names = read_configuration(ROOT / CONFIG)
        limits = limits_from(specs, corner_names)
    except (FigureError, tomllib.TOMLDecodeError) as problem:
        print(f"wireload: {problem}", file=sys.stderr)
        return 1

    scan = SCAN if SCAN_CORNER in arguments.corners else ()
    planned = run_list(arguments.benches, arguments.corners, NOMINAL, DOUBLED, scan)
    out = ROOT / arguments.out

    # runs, longest first
    if not arguments.collect:
        running = {}
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = {key: pool.submit(simulate, *key, out, running) for key in planned}
            try:
                for key, future in futures.items():
                    try:
                        result = future.result()
                    except OSError as problem:
                        print(f"wireload: {' '.join(key)}: {problem}", file=sys.stderr)
                        continue
                    print(f"wireload: {' '.join(key)} exit {result['returncode']}, "
                          f"{result['cpu_seconds'] / 60:.1f} CPU min", flush=True)
            except KeyboardInterrupt:
                for future in futures.values():
                    future.cancel()
                for pid in list(running):
                    os.killpg(pid, signal.SIGTERM)
                raise

    runs = {key: collect(*key, out, limits) for key in planned}

    # page and plot
    try:
        rows = table_rows(runs, limits, arguments.corners, NOMINAL, DOUBLED)
    except FigureError as problem:
        print(f"wireload: {problem}", file=sys.stderr)
        return 1
    plotted = bool(scan)
    if plotted:
        write_plot(ROOT / arguments.plot, runs, limits, (NOMINAL, SCAN[0], DOUBLED, SCAN[1]))
    words = argv if argv is not None else sys.argv[1:]
    command = " ".join(["python3 scripts/wireload.py"] + [shlex.quote(word) for word in words])
    write_doc(ROOT / arguments.doc, command, runs, rows, NOMINAL, DOUBLED, scan, plotted)

    bad = [run for run in runs.values() if run.failed or run.problems]
    missed = [run for run in runs.values() if run.condition == "rows missed"]
    for run in bad:
        print(f"wireload: {run.bench} {run.corner} cwire={run.wire}: "
              f"{'; '.join(run.problems) or 'failed'}", file=sys.stderr)
    for run in missed:
        print(f"wireload: {run.bench} {run.corner} cwire={run.wire}: missed "
              f"{', '.join(name for name, _ in run.missed)}", file=sys.stderr)
    total = sum(run.cpu_seconds or 0 for run in runs.values())
    print(f"wireload: wrote {arguments.doc}" + (f" and {arguments.plot}" if plotted else "")
          + f"; {len(runs)} runs, {total / 60:.1f} CPU min, {len(bad)} failed or incomplete, "
          f"{len(missed)} with rows missed")
    return 1 if bad or missed else 0


if __name__ == "__main__":
    sys.exit(main())
