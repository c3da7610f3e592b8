#!/usr/bin/env python3
# ==============================================================================
# write_datasheet.py  tables of doc/datasheet.md from a sign-off run
# ==============================================================================
"""Fills the tables of doc/datasheet.md, each between an opening marker

    <!-- table NAME: written by scripts/write_datasheet.py from SOURCE -->

and the closing marker <!-- end table NAME -->, from a whole `signoff run`,
the budget of `make budget`, the wire-load page and signoff/pending. The
prose around the tables is written by hand and left as it is. A missing
marker, input or figure, a garbled line or a row with no table stops it.
"""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = "scripts/write_datasheet.py"


class DatasheetError(Exception):
    pass


@dataclass
class Sources:
    run: Path
    budget: Path = ROOT / "build" / "budget" / "budget.csv"
    configuration: Path = ROOT / "signoff" / "gisdq.toml"
    pending: Path = ROOT / "signoff" / "pending"
    wireload: Path = ROOT / "doc" / "wireload.md"
    page: Path = ROOT / "doc" / "datasheet.md"


# Kind of a row by the last parenthesis of its about text
KINDS = {
    "schematic": "schematic",
    "model": "model",
    "model and schematic": "model against schematic",
    "model estimate": "model estimate",
    "flow": "routed layout",
    "bench": "bench model",
    "RTL": "RTL",
}

# Rows of each result table of the page
RESULT_TABLES = {
    "bits": ("read_errors_tt", "read_bits_tt", "write_errors_tt", "write_bits_tt",
             "read_errors", "read_bits", "write_errors", "write_bits"),
    "read": ("read_eye_height", "read_eye_width", "residual_offset", "raw_offset",
             "dac_range_positive", "dac_range_negative", "trim_range_positive",
             "trim_range_negative", "dac_step", "dac_monotonic", "trim_end_step",
             "trim_end_monotonic", "trim_end_step_cold_low_supply",
             "trim_end_step_cold_high_supply", "decision_time_code_0",
             "decision_time_code_255", "slicer_kickback", "decision_window",
             "decision_window_errors"),
    "input": ("return_loss", "return_loss_crossed_passives", "return_loss_crossed_temperature",
              "ctle_common_mode_low", "ctle_common_mode_high", "ctle_output_resistance",
              "ctle_output_resistance_crossed_passives",
              "ctle_output_resistance_crossed_temperature"),
    "write": ("write_eye_height", "write_eye_width"),
    "energy": ("rx_energy", "rx_energy_stretch", "termination_energy", "tx_energy"),
    "model": ("training_time", "model_eye_height", "model_eye_width", "ami_eye_height",
              "ami_eye_width", "margin_1e12"),
    "channel": ("channel_loss", "channel_pulse"),
    "logic": ("logic_failures", "logic_cases", "reset_unknowns"),
}
FLOW_ROWS = ("flow_setup_slack", "flow_hold_slack", "flow_violations", "flow_derate",
             "flow_serial_clock", "flow_word_clock")

# Bits compared beside an error figure: the figure's name in the bench log
BIT_COUNTS = {
    "lane.read_errors": "read_bits",
    "lane.write_errors": "write_bits",
    "window.decision_errors": "decisions_compared",
}

# Figures of the model bench's eye.log: text, name, kind
MODEL_FIGURES = (
    ("Read eye height, conditioned (mV)", "eye_height_mv", "model"),
    ("Read eye width, conditioned (UI)", "eye_width_ui", "model"),
    ("Read eye height, unconditioned (mV)", "unconditioned_height_mv", "model"),
    ("Read eye width, unconditioned (UI)", "unconditioned_width_ui", "model"),
    ("Margin at 1e-12 (UI)", "margin_1e12_ui", "model estimate"),
    ("Noise assumed (mV rms)", "noise_mv_rms", "model estimate"),
    ("Jitter assumed (UI rms)", "jitter_ui_rms", "model estimate"),
)

VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL", "ERROR")
STRETCH_NOTE = re.compile(r"^stretch row (?P<name>\w+), (?P<state>met|missed|measured|not met)\b")
STATES = {"pass": "met", "stretch met": "stretch met", "stretch measured": "reported",
          "stretch missed": "stretch missed", "stretch not met": "stretch missed"}
BUDGET_COLUMNS = ["corner", "section", "item", "value", "unit", "kind", "run"]
WIRELOAD_COLUMNS = ["Figure", "Unit", "Corner", "Nominal", "Doubled", "Move", "Move %",
                    "Limit", "At nominal", "At doubled"]
# States of the wire-load page's margin table: missing, failed and not run
# mark a figure that a run left out, a run that printed no figures and a run
# that was not made
WIRELOAD_STATES = ("met", "missed", "reported", "stretch met", "stretch missed", "no figure",
                   "missing", "failed", "not run")
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
OPENING = re.compile(r"^<!-- table (?P<name>[\w-]+): written by (?P<script>\S+) from .+ -->$")
CLOSING = re.compile(r"^<!-- end table (?P<name>[\w-]+) -->$")
IMAGE = re.compile(r"\]\((?P<link>[^)\s]+\.png)\)")


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def label(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def text_of(path, what):
    if not Path(path).is_file():
        raise DatasheetError(f"{what} not found: {label(path)}")
    return Path(path).read_text()


def number(text, where):
    text = text.strip()
    if not NUMBER.match(text) or not math.isfinite(float(text)):
        raise DatasheetError(f"{where}: {text!r} is not a number")
    return float(text)


@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str
    minimum: float | None
    maximum: float | None
    stretch: bool
    kind: str

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def description(self):
        return re.sub(r"\s*\([^()]*\)\s*$", "", self.about)


def read_toml(path):
    try:
        return tomllib.loads(text_of(path, "configuration"))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{label(path)}: {error}") from None


def read_configuration(path):
    """Corners, rows and faults of a configuration and of the files it includes."""
    tables = [read_toml(path)]
    includes = tables[0].get("include", [])
    tables += [read_toml(ROOT / name) for name in ([includes] if isinstance(includes, str)
                                                   else includes)]
    corners, rows, faults = [], {}, []
    for content in tables:
        corners += [corner["name"] for corner in content.get("corner", [])]
        faults += content.get("fault", [])
        for spec in content.get("spec", []):
            name, about = spec.get("name"), spec.get("about", "")
            kind = re.search(r"\(([^()]+)\)\s*$", about)
            if not kind or kind[1] not in KINDS or "figure" not in spec:
                raise DatasheetError(f"{label(path)}: row {name} has no figure or its about "
                                     f"text {about!r} ends with no known kind")
            if name in rows:
                raise DatasheetError(f"{label(path)}: row {name} is given twice")
            rows[name] = Row(name, spec["figure"], about, spec.get("unit", ""), spec.get("min"),
                             spec.get("max"), bool(spec.get("stretch", False)), KINDS[kind[1]])
    if not corners:
        raise DatasheetError(f"{label(path)}: no corners")
    return corners, rows, faults


def read_values(path):
    """Values of the run as (row, corner, point, value, netlist)."""
    lines = text_of(path, "values of the run").splitlines()
    if not lines or lines[0].strip() != "row,where,value,unit,netlist":
        raise DatasheetError(f"{label(path)}: header is not row,where,value,unit,netlist")
    values, seen = [], set()
    for line_number, fields in enumerate(csv.reader(lines[1:]), start=2):
        where = f"{label(path)} line {line_number}"
        if len(fields) != 5 or not fields[0] or not fields[1]:
            raise DatasheetError(f"{where}: unparsed line {','.join(fields)!r}")
        row, place, value, _, netlist = fields
        corner, _, point = place.partition(" ")
        if (row, corner, point) in seen:
            raise DatasheetError(f"{where}: {row} is given twice at {place}")
        seen.add((row, corner, point))
        values.append((row, corner, point, number(value, where), netlist))
    return values


def read_report(path):
    """Verdict, check states, row states and fault states of report.json."""
    try:
        report = json.loads(text_of(path, "report of the run"))
        verdict, checks = report["verdict"], report["checks"]
        spec = checks["spec"]
        states = {item["name"]: item["status"] for item in spec["items"]}
        faults = {item["name"]: item["status"]
                  for item in checks.get("faults", {}).get("items", [])}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{label(path)}: unreadable report ({error})") from None
    if verdict not in VERDICTS:
        raise DatasheetError(f"{label(path)}: unknown verdict {verdict!r}")
    for note in spec.get("notes", []):
        if note.startswith("stretch row"):
            match = STRETCH_NOTE.match(note)
            if not match:
                raise DatasheetError(f"{label(path)}: unparsed note {note!r}")
            states[match["name"]] = "stretch " + match["state"]
    return verdict, {name: check.get("status") for name, check in checks.items()}, states, faults


def read_figures(path, what):
    """name = value lines of a bench output; other lines are left alone."""
    figures = {}
    for line in text_of(path, what).splitlines():
        match = re.match(r"^(\w+)\s*=\s*(\S+)", line)
        if match:
            figures[match[1]] = match[2]
    return figures


def read_pending(path):
    items = []
    for line_number, line in enumerate(text_of(path, "pending list").splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = re.match(r"^(\S+)\s+(\S.*?)\s*$", line)
        if not match:
            raise DatasheetError(f"{label(path)} line {line_number}: no reason in {line!r}")
        items.append((match[1], match[2]))
    return items


def read_budget(path):
    lines = text_of(path, "budget (make budget writes it)").splitlines()
    if not lines or lines[0].strip().split(",") != BUDGET_COLUMNS:
        raise DatasheetError(f"{label(path)}: header is not {','.join(BUDGET_COLUMNS)}")
    entries = []
    for line_number, fields in enumerate(csv.reader(lines[1:]), start=2):
        where = f"{label(path)} line {line_number}"
        if (len(fields) != len(BUDGET_COLUMNS) or not all(fields[:3])
                or fields[1] not in ("energy", "margin")
                or fields[5] not in ("schematic", "model")):
            raise DatasheetError(f"{where}: unparsed line {','.join(fields)!r}")
        corner, section, item, value, unit, kind, run = fields
        entries.append((corner, section, item, number(value, where), unit, kind, run))
    if not entries:
        raise DatasheetError(f"{label(path)}: no entries")
    return entries


def limit_bounds(text, where):
    """Binding bounds of a wire-load limit as (sense, value); stretch and
    reported parts bind nothing."""
    bounds = []
    for part in ([] if text == "none" else text.split(", ")):
        if part.startswith("stretch ") or part == "reported":
            continue
        for clause in part.split(" and "):
            match = re.match(r"^at (least|most) (\S+)$", clause)
            if not match:
                raise DatasheetError(f"{where}: unparsed limit {text!r}")
            bounds.append((match[1], number(match[2], where)))
    return bounds


def read_wireload(path):
    """Rows of the wire-load page's margin table as dictionaries."""
    lines = text_of(path, "wire-load page").splitlines()
    header = "| " + " | ".join(WIRELOAD_COLUMNS) + " |"
    if header not in lines:
        raise DatasheetError(f"{label(path)}: no margin table with the columns "
                             f"{', '.join(WIRELOAD_COLUMNS)}")
    start = lines.index(header) + 2
    rows = []
    for line_number, line in enumerate(lines[start:], start=start + 1):
        if not line.strip():
            break
        where = f"{label(path)} line {line_number}"
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(WIRELOAD_COLUMNS):
            raise DatasheetError(f"{where}: unparsed line {line!r}")
        row = dict(zip(WIRELOAD_COLUMNS, cells))
        if any(word not in WIRELOAD_STATES for word in row["At doubled"].split(", ")):
            raise DatasheetError(f"{where}: unknown state {row['At doubled']!r}")
        for column in ("Nominal", "Doubled"):
            row[column] = number(row[column], where) if row[column] else None
        row["bounds"] = limit_bounds(row["Limit"], where)
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{label(path)}: the margin table is empty")
    return rows


def margin(value, bounds):
    """Distance to the nearest binding bound, negative outside; no value is the worst."""
    if value is None:
        return -math.inf
    return min(value - bound if sense == "least" else bound - value for sense, bound in bounds)


def tightest(rows):
    """For each figure with a binding limit, its row nearest the limit at doubled load."""
    chosen = {}
    for row in rows:
        best = chosen.get(row["Figure"])
        if row["bounds"] and (best is None or margin(row["Doubled"], row["bounds"])
                              < margin(best["Doubled"], best["bounds"])):
            chosen[row["Figure"]] = row
    return list(chosen.values())


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def number_text(value):
    if value == round(value) and abs(value) < 1e15:
        return f"{round(value):,}"
    text = f"{value:.4g}"
    return text if "e" not in text else f"{value:.3e}"


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    parts = [f"at {sense} {number_text(bound)}{unit}"
             for sense, bound in (("least", row.minimum), ("most", row.maximum))
             if bound is not None]
    if not parts:
        return f"reported, {row.unit}" if row.unit else "reported"
    return " and ".join(parts) + (" (stretch)" if row.stretch else "")


def table(header, rows):
    return ["| " + " | ".join(header) + " |", "|" + "---|" * len(header),
            *("| " + " | ".join(str(cell).replace("|", "/") for cell in row) + " |"
              for row in rows)]


class Tables:
    def __init__(self, sources):
        self.sources = sources
        self.run = Path(sources.run)
        if not self.run.is_dir():
            raise DatasheetError(f"run folder not found: {label(self.run)}")
        self.corners, self.rows, self.faults = read_configuration(sources.configuration)
        self.values = read_values(self.run / "spec" / "values.csv")
        self.verdict, self.checks, self.states, self.fault_states = \
            read_report(self.run / "report.json")
        self.pending = read_pending(sources.pending)
        self.budget = read_budget(sources.budget)
        self.wireload = read_wireload(sources.wireload)
        self.logs = {}

        placed = [name for names in RESULT_TABLES.values() for name in names] + list(FLOW_ROWS)
        for name in self.rows:
            if name not in placed:
                raise DatasheetError(f"row {name} of the configuration has no table")
        for row, corner, _, _, netlist in self.values:
            if row not in self.rows:
                raise DatasheetError(f"values.csv row {row} is not in the configuration")
            if corner not in self.corners:
                raise DatasheetError(f"values.csv row {row}: unknown corner {corner!r}")
            if netlist not in ("schematic", "configured") or (
                    self.rows[row].kind == "schematic" and netlist != "schematic"):
                raise DatasheetError(f"values.csv row {row} is {self.rows[row].kind} but "
                                     f"came from a {netlist!r} netlist")

    def bench_figure(self, bench, corner, name, what):
        path = self.run / "spec" / bench / corner / what
        if path not in self.logs:
            self.logs[path] = read_figures(path, f"{what} of bench {bench} at {corner}")
        if name not in self.logs[path]:
            raise DatasheetError(f"{label(path)}: no {name}")
        return number(self.logs[path][name], f"{label(path)} {name}")

    def state(self, name):
        state = self.states.get(name)
        if state is None:
            raise DatasheetError(f"report.json gives no state for row {name}")
        if state == "fail":
            measured = any(value[0] == name for value in self.values)
            return "missed" if measured else "not measured"
        if state not in STATES:
            raise DatasheetError(f"report.json: row {name} has state {state!r}")
        return STATES[state]

    def cell(self, row, corner):
        """Value at a corner, the worst point of a crossed row, with bits compared."""
        values = [value for name, place, _, value, _ in self.values
                  if name == row.name and place == corner]
        if not values:
            return ""
        if len(values) > 1 and (row.minimum is None) == (row.maximum is None):
            raise DatasheetError(f"row {row.name} has several points at {corner} and no one "
                                 "limit to pick the worst by")
        shown = number_text(values[0] if len(values) == 1 else
                            min(values) if row.minimum is not None else max(values))
        if row.figure in BIT_COUNTS:
            bits = self.bench_figure(row.bench, corner, BIT_COUNTS[row.figure], "command.log")
            shown += f" in {number_text(bits)}"
        return shown

    def result_table(self, names):
        lines = []
        for name in (name for name in names if name in self.rows):
            row = self.rows[name]
            crossed = any(value[0] == name and value[2] for value in self.values)
            lines.append([f"`{name}`", row.description + (", worst crossing" if crossed else ""),
                          limit_text(row), *(self.cell(row, corner) for corner in self.corners),
                          row.kind, f"spec/{row.bench}", self.state(name)])
        return table(["Row", "Figure", "Limit", *self.corners, "Kind", "Run", "State"], lines)

    def run_table(self):
        states = [state for name, state in self.states.items() if name in self.rows]
        met = sum(state in ("pass", "stretch met", "stretch measured") for state in states)
        caught = sum(state == "pass" for state in self.fault_states.values())
        return table(["Run", "Verdict", "Rows met or reported", "Faults caught"],
                     [[label(self.run), f"SIGNOFF {self.verdict}", f"{met} of {len(states)}",
                       f"{caught} of {len(self.faults)}"]])

    def model_table(self):
        rows = [[text, *(number_text(self.bench_figure("model", corner, name, "eye.log"))
                         for corner in self.corners), kind]
                for text, name, kind in MODEL_FIGURES]
        return table(["Model figure", *self.corners, "Kind"], rows)

    def flow_table(self):
        rows = []
        for name in (name for name in FLOW_ROWS if name in self.rows):
            row = self.rows[name]
            values = [value for row_name, _, _, value, _ in self.values if row_name == name]
            if len(values) > 1:
                raise DatasheetError(f"flow row {name} has {len(values)} values")
            rows.append([f"`{name}`", row.description, limit_text(row),
                         number_text(values[0]) if values else "", row.kind,
                         f"spec/{row.bench}", self.state(name)])
        return table(["Row", "Figure", "Limit", "Value", "Kind", "Run", "State"], rows)

    def fault_table(self):
        rows = []
        for fault in self.faults:
            status = self.fault_states.get(fault["name"])
            if status not in ("pass", "fail", None):
                raise DatasheetError(f"report.json: fault {fault['name']} has status {status!r}")
            rows.append([fault["name"], fault.get("patch", ""), fault.get("fails", ""),
                         {"pass": "caught", "fail": "not caught", None: "not run"}[status]])
        return table(["Fault", "Patch", "Row", "State"], rows)

    def budget_table(self, section):
        corners = [corner for corner in self.corners if any(e[0] == corner for e in self.budget)]
        items = {}
        for corner, entry_section, item, value, unit, kind, run in self.budget:
            if corner not in self.corners:
                raise DatasheetError(f"budget: unknown corner {corner!r}")
            if entry_section == section:
                entry = items.setdefault((item, unit), {"kinds": [], "runs": []})
                if corner in entry:
                    raise DatasheetError(f"budget: {section} {item} at {corner} is given twice")
                entry[corner] = number_text(value)
                run = re.sub(rf"(?<![A-Za-z0-9]){corner}(?![A-Za-z0-9])", "CORNER", run)
                for key, text in (("kinds", kind), ("runs", run)):
                    if text not in entry[key]:
                        entry[key].append(text)
        if not items:
            raise DatasheetError(f"budget: no {section} entries")
        return table(["Item", "Unit", *corners, "Kind", "Run"],
                     [[item, unit, *(entry.get(corner, "") for corner in corners),
                       ", ".join(entry["kinds"]), ", ".join(entry["runs"])]
                      for (item, unit), entry in items.items()])

    def wireload_table(self):
        kinds = {row.figure: row.kind for row in self.rows.values()}
        rows = []
        for entry in tightest(self.wireload):
            if entry["Figure"] not in kinds:
                raise DatasheetError(f"wire-load figure {entry['Figure']} is held by no row")
            rows.append([entry["Figure"], entry["Unit"], entry["Corner"],
                         *("" if entry[column] is None else number_text(entry[column])
                           for column in ("Nominal", "Doubled")),
                         entry["Limit"], entry["At doubled"], kinds[entry["Figure"]]])
        return table(["Figure", "Unit", "Corner", "Nominal", "Doubled", "Limit", "At doubled",
                      "Kind"], rows)

    def all(self):
        """Every table of the page by name, with the source its marker names."""
        run = label(self.run)
        tables = {name: (run, self.result_table(names)) for name, names in RESULT_TABLES.items()}
        tables.update({
            "run": (run, self.run_table()),
            "model-eye": (run, self.model_table()),
            "faults": (run, self.fault_table()),
            "flow": (run, self.flow_table()),
            "checks": (run, table(["Check", "Status"], self.checks.items())),
            "budget-energy": (label(self.sources.budget), self.budget_table("energy")),
            "budget-margin": (label(self.sources.budget), self.budget_table("margin")),
            "wireload": (label(self.sources.wireload), self.wireload_table()),
            "pending": (label(self.sources.pending),
                        table(["Item", "Reason"],
                              [[f"`{key}`", reason] for key, reason in self.pending])),
        })
        return tables


# ------------------------------------------------------------------------------
# Page
# ------------------------------------------------------------------------------

def fill(text, tables):
    """The page with the lines between each of this script's marker pairs
    replaced by its table."""
    lines, filled, inside = [], set(), None
    for line_number, line in enumerate(text.splitlines(), start=1):
        opening, closing = OPENING.match(line), CLOSING.match(line)
        if inside is None and opening and opening["script"] == SCRIPT:
            inside = opening["name"]
            if inside not in tables:
                raise DatasheetError(f"line {line_number}: no table is named {inside}")
            if inside in filled:
                raise DatasheetError(f"line {line_number}: table {inside} is marked twice")
            source, rows = tables[inside]
            lines += [f"<!-- table {inside}: written by {SCRIPT} from {source} -->", *rows]
        elif inside is not None and closing and closing["name"] == inside:
            filled.add(inside)
            inside = None
            lines.append(line)
        elif inside is not None and (opening or closing):
            raise DatasheetError(f"line {line_number}: table {inside} has no closing marker")
        elif closing and closing["name"] in tables:
            raise DatasheetError(f"line {line_number}: table {closing['name']} closes unopened")
        elif inside is None:
            lines.append(line)
    if inside is not None:
        raise DatasheetError(f"table {inside} has no closing marker")
    missing = [name for name in tables if name not in filled]
    if missing:
        raise DatasheetError(f"no marker for the tables {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def check_images(text, page):
    for match in IMAGE.finditer(text):
        if not (Path(page).parent / match["link"]).is_file():
            raise DatasheetError(f"{label(page)}: plot {match['link']} not found")


def main(argv=None):
    parser = argparse.ArgumentParser(description="tables of doc/datasheet.md from a run")
    parser.add_argument("--run", default="build/signoff/gisdq",
                        help="folder of a whole signoff run (default %(default)s)")
    parser.add_argument("--budget", default="build/budget/budget.csv")
    parser.add_argument("--page", default="doc/datasheet.md")
    arguments = parser.parse_args(argv)
    sources = Sources(run=ROOT / arguments.run, budget=ROOT / arguments.budget,
                      page=ROOT / arguments.page)
    try:
        text = fill(text_of(sources.page, "datasheet"), Tables(sources).all())
        check_images(text, sources.page)
    except DatasheetError as error:
        print(f"write_datasheet: {error}", file=sys.stderr)
        return 1
    Path(sources.page).write_text(text)
    print(f"write_datasheet: filled the tables of {label(sources.page)} from {label(sources.run)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
