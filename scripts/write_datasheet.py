#!/usr/bin/env python3
# ==============================================================================
# write_datasheet.py  doc/datasheet.md from a whole sign-off run
# ==============================================================================
"""Writes doc/datasheet.md from the folder of a whole `signoff run`, the
budget of `make budget` and the project's own pages and tops. A row, port,
register or plot that the page has no place for stops it, so nothing new is
dropped silently.
"""

import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

DEFAULT_RUN = "build/signoff/gisdq"
DEFAULT_BUDGET = "build/budget/budget.csv"


class DatasheetError(Exception):
    pass


@dataclass
class Sources:
    run: Path
    budget: Path
    configuration: Path = ROOT / "signoff" / "gisdq.toml"
    pending: Path = ROOT / "signoff" / "pending"
    wireload: Path = ROOT / "doc" / "wireload.md"
    spice_top: Path = ROOT / "blocks" / "gisdq.sp"
    logic_top: Path = ROOT / "rtl" / "gisdq_logic.sv"
    logic_package: Path = ROOT / "rtl" / "gisdq_logic_pkg.sv"
    plots: Path = ROOT / "doc" / "plots"
    flow_page: Path = ROOT / "doc" / "flow.md"
    budget_page: Path = ROOT / "doc" / "budget.md"
    output: Path = ROOT / "doc" / "datasheet.md"


# ------------------------------------------------------------------------------
# Kinds, tables and plots
# ------------------------------------------------------------------------------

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

# Result tables: number, title, the sentence that introduces it, rows
RESULT_TABLES = (
    ("5.1", "Bit errors",
     "The read and write PRBS7 streams of the transistor lane are compared with the bits "
     "sent, and each error count is given with the bits compared at its corner.",
     ("read_errors_tt", "read_bits_tt", "write_errors_tt", "write_bits_tt",
      "read_errors", "read_bits", "write_errors", "write_bits")),
    ("5.2", "Read path",
     "The read eye, the slicer trim and offset, and the decision window are listed below.",
     ("read_eye_height", "read_eye_width", "residual_offset", "raw_offset",
      "dac_range_positive", "dac_range_negative", "trim_range_positive", "trim_range_negative",
      "dac_step", "dac_monotonic", "decision_time_code_0", "decision_time_code_255",
      "slicer_kickback", "decision_window", "decision_window_errors")),
    ("5.3", "Input and CTLE",
     "The input return loss and the CTLE operating point are listed below, with the rows "
     "held at crossed corners.",
     ("return_loss", "return_loss_crossed_passives", "return_loss_crossed_temperature",
      "ctle_common_mode_low", "ctle_common_mode_high", "ctle_output_resistance",
      "ctle_output_resistance_crossed_passives", "ctle_output_resistance_crossed_temperature")),
    ("5.4", "Write path",
     "The write eye at the DRAM input is reported without a limit, because the write errors "
     "of section 5.1 judge the write path.",
     ("write_eye_height", "write_eye_width")),
    ("5.5", "Energy",
     "The energies of the lane are given per bit, with the termination reported apart.",
     ("rx_energy", "rx_energy_stretch", "termination_energy", "tx_energy")),
    ("5.6", "Model and training",
     "The model's agreement with the transistors, the training time and the model's margin "
     "at 1e-12 are listed below.",
     ("training_time", "model_eye_height", "model_eye_width", "ami_eye_height",
      "ami_eye_width", "margin_1e12")),
    ("5.7", "Channel",
     "The channel is the project's own model of package and board, and no compliance with a "
     "standard is claimed.",
     ("channel_loss", "channel_pulse")),
    ("5.8", "Logic bench",
     "The logic's bench closes its loops around the model, and the reset test runs in Icarus.",
     ("logic_failures", "logic_cases", "reset_unknowns")),
)

FLOW_ROWS = ("flow_setup_slack", "flow_hold_slack", "flow_violations", "flow_derate",
             "flow_serial_clock", "flow_word_clock")

# Bit count printed beside an error figure, by the bench log's name
BIT_COUNTS = {
    "lane.read_errors": "read_bits",
    "lane.write_errors": "write_bits",
    "window.decision_errors": "decisions_compared",
}

# Plots of doc/plots: section, whether the page needs it, and its sentence
PLOTS = {
    "read_eye_tt.png": ("5.2", True,
                        "The read eye at the CTLE output at tt is plotted in {link} by "
                        "scripts/plot_eye.py from a lane run at tt (schematic)."),
    "training_tt.png": ("5.6", True,
                        "The training sweeps on the model at tt are plotted in {link} by "
                        "scripts/plot_training.py from a `make train CORNER=tt` run (model)."),
    "bathtub_tt.png": ("5.6", True,
                       "The model's bathtub at tt is plotted in {link} by "
                       "scripts/plot_bathtub.py from the same run (model estimate)."),
    "ami_eye_tt.png": ("5.6", True,
                       "The AMI eye beside the transistor eye at tt is plotted in {link} by "
                       "scripts/plot_ami_eye.py from a lane run at tt (model and schematic)."),
    "channel_loss.png": ("5.7", True,
                         "The channel loss is plotted in {link} by scripts/plot_channel.py "
                         "from a channel bench run at tt (bench model)."),
    "wireload_ss.png": ("7", True,
                        "The margins at ss against wire load are plotted in {link} by "
                        "scripts/wireload.py from the same wire-load run (schematic)."),
    "flow_layout.png": ("8", False,
                        "The routed logic is drawn in {link} by scripts/plot_layout.py from "
                        "a `make flow` run (routed layout)."),
}

DIAGRAM = """\
 read    DRAM -- channel -- rx_pad --+-- rx_term, 50 ohm to VDDQ
                                     +-- rx_ctle -- rx_th x4 -- rx_slicer x8 -- rx_dfe_mux x4
                                         (rx_bias, rx_vref)                             |
         q0..q7 <-- rx_demux <-- rx_retime <--------------------------------------------+

 clocks  ck0..ck270 -- clk_buf x4 --+-- track-and-holds, slicers, muxes and latches
                                    +-- clk_div2 -- rx_clk2

 write   t0..t7 -- tx_mux84 -- tx_ser41 -- tx_sst -- tx_pad -- channel -- DRAM
         ck0..ck270 -- clk_buf x4 and clk_div2 of the write path -- tx_clk2"""

# Ports of the analog top: pattern, shown name, direction, description
SPICE_PORTS = (
    (r"rx_pad", "rx_pad", "input", "read data from the DRAM, terminated by 50 ohm to VDDQ"),
    (r"tx_pad", "tx_pad", "output", "write data to the DRAM, SST driver"),
    (r"ck(0|90|180|270)", "ck0, ck90, ck180, ck270", "input",
     "forwarded 4 GHz clock in four phases"),
    (r"rst_b", "rst_b", "input", "reset of both clk_div2, active low"),
    (r"cal", "cal", "input", "ties both CTLE inputs to Vref for offset calibration"),
    (r"v[0-4]", "v0..v4", "input", "rx_vref code, v0 the least significant bit, at VDDQ levels"),
    (r"p[0-3]_[0-7]", "p0_0..p3_7", "input",
     "trim code bit b of the sp slicer of phase k (pk_b), threshold +h1"),
    (r"n[0-3]_[0-7]", "n0_0..n3_7", "input",
     "trim code bit b of the sn slicer of phase k (nk_b), threshold -h1"),
    (r"q[0-7]", "q0..q7", "output", "eight 2 Gb/s read streams, q0 the earliest bit"),
    (r"rx_clk2", "rx_clk2", "output", "2 GHz clock of the read streams"),
    (r"t[0-7]", "t0..t7", "input", "eight 2 Gb/s write streams, t0 sent first"),
    (r"tx_clk2", "tx_clk2", "output", "2 GHz clock of the write streams"),
    (r"vdd_rx", "vdd_rx", "supply", "core supply of the read path"),
    (r"vddq_rx", "vddq_rx", "supply", "I/O supply of the read path"),
    (r"vterm", "vterm", "supply", "I/O supply of the termination alone"),
    (r"vdd_tx", "vdd_tx", "supply", "core supply of the write path"),
    (r"vddq_tx", "vddq_tx", "supply", "I/O supply of the SST driver"),
    (r"vss", "vss", "ground", "ground"),
)

# Ports of the logic top by name
LOGIC_PORTS = {
    "clk_rx_serial_i": "2 GHz read clock, from rx_clk2",
    "clk_tx_serial_i": "2 GHz write clock, from tx_clk2",
    "rst_ni": "reset, active low, synchronised into each clock domain",
    "rx_stream_i": "read streams q0..q7, bit 0 the earliest",
    "tx_stream_o": "write streams t0..t7, bit 0 sent first",
    "trim_code_o": "applied trim code of each slicer, slicer 2k the sp and 2k+1 the sn of "
                   "phase k",
    "cal_o": "offset calibration, to cal",
    "vref_code_o": "rx_vref code, to v0..v4",
    "clk_word_o": "1 GHz word clock, divided from the read clock",
    "rx_word_o": "received 16-bit word",
    "tx_word_i": "word to send while the PRBS generator is off",
    "register_address_i": "register word address",
    "register_write_i": "register write, one access a word clock",
    "register_write_data_i": "register write data",
    "register_read_data_o": "register read data",
}

# Registers by the package's address constant: name, bits, reset constant, access, meaning
REGISTERS = (
    ("AddressControl", "CTRL", "3:0", None, "read/write",
     "enable (0), start training (1, a strobe that reads 0), PRBS enable (2), force codes (3)"),
    ("AddressStatus", "STATUS", "7:0", None, "read only",
     "busy (0), done (1), fail (2), time-out (3), failing slicer (6:4), checker locked (7)"),
    ("AddressClip", "CLIP", "7:0", None, "read only",
     "one bit a slicer, set when its final applied code saturated"),
    ("AddressVref", "VREF", "4:0", "VrefReset", "read/write", "trained code of rx_vref"),
    ("AddressTimeout", "TIMEOUT", "15:0", "TimeoutReset", "read/write",
     "word clocks allowed for training"),
    ("AddressErrors", "ERRORS", "15:0", None, "read, write clears",
     "checker error count, saturating"),
    ("AddressOffset", "OFFSET0..{last}", "7:0", "OffsetReset", "read/write",
     "trim code of each slicer after calibration, slicer 2k the sp and 2k+1 the sn of phase k"),
    ("AddressH1", "H1_0..H1_{last}", "7:0", None, "read/write",
     "trained h1 of each slicer in trim codes, signed"),
)
ARRAY_REGISTERS = ("AddressOffset", "AddressH1")

VERDICTS = {
    "PASS": "every check passed or had nothing to judge",
    "OPEN": "everything that failed stands in the pending list",
    "PARTIAL": "some checks were left out of the run",
    "FAIL": "a check failed that the pending list does not hold",
    "ERROR": "the configuration could not be read",
}

BATHTUB_LEVELS = (-6, -9)

# The eye program interpolates its 1e-12 margin as this script does, so a
# larger gap means the bathtub and the eye log are from different runs.
BATHTUB_AGREEMENT_UI = 0.005
BUDGET_COLUMNS = ["corner", "section", "item", "value", "unit", "kind", "run"]
BUDGET_SECTIONS = ("energy", "margin")
BUDGET_KINDS = ("schematic", "model")
WIRELOAD_COLUMNS = ["Figure", "Unit", "Corner", "Nominal", "Doubled", "Move", "Move %",
                    "Limit", "At nominal", "At doubled"]
WIRELOAD_STATES = ("met", "missed", "reported", "stretch met", "stretch missed", "no figure")

FIGURE_LINE = re.compile(r"^(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>\S.*?)\s*$")
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def label(path):
    """A path as the page names it: from the project's root when inside it."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def text_of(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{what} not found: {label(path)}")
    return path.read_text()


def number(text, where):
    text = text.strip()
    if not NUMBER.match(text):
        raise DatasheetError(f"{where}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not finite")
    return value


@dataclass
class Row:
    name: str
    figure: str
    about: str
    kind: str
    unit: str
    minimum: float | None
    maximum: float | None
    stretch: bool

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def description(self):
        return re.sub(r"\s*\([^()]*\)\s*$", "", self.about)


@dataclass
class Configuration:
    corners: list
    rows: dict
    faults: list


def kind_of(about, name):
    match = re.search(r"\(([^()]+)\)\s*$", about)
    if not match or match[1] not in KINDS:
        raise DatasheetError(f"row {name}: about text {about!r} ends with no known kind "
                             f"({', '.join(f'({kind})' for kind in KINDS)})")
    return KINDS[match[1]]


def read_toml(path):
    text = text_of(path, "configuration")
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{label(path)}: {error}") from None


def read_configuration(path):
    """Corners, spec rows and faults of a configuration and the files it includes,
    which are named from the project's root."""
    tables = [read_toml(path)]
    includes = tables[0].get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        tables.append(read_toml(ROOT / include))

    corners, rows, faults = [], {}, []
    for content in tables:
        corners += content.get("corner", [])
        faults += content.get("fault", [])
        for spec in content.get("spec", []):
            for key in ("name", "figure", "about"):
                if key not in spec:
                    raise DatasheetError(f"{label(path)}: a spec row has no {key}: {spec}")
            name = spec["name"]
            if name in rows:
                raise DatasheetError(f"{label(path)}: row {name} is given twice")
            rows[name] = Row(name, spec["figure"], spec["about"], kind_of(spec["about"], name),
                             spec.get("unit", ""), spec.get("min"), spec.get("max"),
                             bool(spec.get("stretch", False)))
    if not corners:
        raise DatasheetError(f"{label(path)}: no corners")
    for corner in corners:
        if "name" not in corner:
            raise DatasheetError(f"{label(path)}: a corner has no name")
    return Configuration(corners, rows, faults)


@dataclass
class Value:
    row: str
    corner: str
    point: str
    value: float
    unit: str
    netlist: str


def read_values(path):
    text = text_of(path, "values of the run")
    lines = text.splitlines()
    if not lines or lines[0].strip() != "row,where,value,unit,netlist":
        raise DatasheetError(f"{label(path)}: header is not row,where,value,unit,netlist")
    values = []
    for number_of_line, fields in enumerate(csv.reader(lines[1:]), start=2):
        where = f"{label(path)} line {number_of_line}"
        if not fields:
            continue
        if len(fields) != 5 or not fields[0] or not fields[1]:
            raise DatasheetError(f"{where}: unparsed line {','.join(fields)!r}")
        row, place, value, unit, netlist = fields
        corner, _, point = place.partition(" ")
        values.append(Value(row, corner, point, number(value, where), unit, netlist))
    return values


@dataclass
class Report:
    verdict: str
    checks: dict
    states: dict
    faults: dict
    not_run: list


STRETCH_NOTE = re.compile(r"^stretch row (?P<name>\w+), (?P<state>met|missed|measured|not met)\b")


def read_report(path):
    text = text_of(path, "report of the run")
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{label(path)}: {error}") from None
    for key in ("verdict", "checks"):
        if key not in report:
            raise DatasheetError(f"{label(path)}: no {key}")
    if report["verdict"] not in VERDICTS:
        raise DatasheetError(f"{label(path)}: unknown verdict {report['verdict']!r}")
    checks = {name: check.get("status") for name, check in report["checks"].items()}
    if "spec" not in report["checks"]:
        raise DatasheetError(f"{label(path)}: no spec check")

    spec = report["checks"]["spec"]
    states = {}
    for item in spec.get("items", []):
        if item.get("status") not in ("pass", "fail"):
            raise DatasheetError(f"{label(path)}: row {item.get('name')} has status "
                                 f"{item.get('status')!r}")
        states[item["name"]] = item["status"]
    for note in spec.get("notes", []):
        if note.startswith("stretch row"):
            match = STRETCH_NOTE.match(note)
            if not match:
                raise DatasheetError(f"{label(path)}: unparsed note {note!r}")
            states[match["name"]] = "stretch " + match["state"]

    faults = {item["name"]: item.get("status")
              for item in report["checks"].get("faults", {}).get("items", [])}
    not_run = report.get("not_run", [])
    if not isinstance(not_run, list):
        raise DatasheetError(f"{label(path)}: not_run is not a list")
    return Report(report["verdict"], checks, states, faults, [str(item) for item in not_run])


def read_pending(path):
    items = []
    for number_of_line, line in enumerate(text_of(path, "pending list").splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = re.match(r"^(\S+)\s+(\S.*?)\s*$", line)
        if not match:
            raise DatasheetError(f"{label(path)} line {number_of_line}: no reason in {line!r}")
        items.append((match[1], match[2]))
    return items


def read_figures(path, what, strict=True):
    """name = value lines of a bench output. A strict file holds nothing else."""
    figures = {}
    for number_of_line, line in enumerate(text_of(path, what).splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            if strict:
                raise DatasheetError(f"{label(path)} line {number_of_line}: unparsed line "
                                     f"{line!r}")
            continue
        figures[match["name"]] = match["value"]
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise DatasheetError(f"{label(path)}: no {name}")
    return number(figures[name].split()[0], f"{label(path)} {name}")


def read_bathtub(path):
    phases, levels = [], []
    for number_of_line, line in enumerate(text_of(path, "bathtub").splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        where = f"{label(path)} line {number_of_line}"
        if len(fields) != 2:
            raise DatasheetError(f"{where}: unparsed line {line!r}")
        phases.append(number(fields[0], where))
        levels.append(number(fields[1], where))
    if len(phases) < 3:
        raise DatasheetError(f"{label(path)}: fewer than three points")
    if any(later <= earlier for earlier, later in zip(phases, phases[1:])):
        raise DatasheetError(f"{label(path)}: phases do not rise")
    return phases, levels


def crossing(phases, levels, inside, outside, level):
    """Phase where the log error rate passes level between two points."""
    span = levels[outside] - levels[inside]
    return phases[inside] + (level - levels[inside]) / span * (phases[outside] - phases[inside])


def bathtub_opening(phases, levels, level):
    """Width in UI over which log10 of the error rate stays at or below level,
    about the bathtub's lowest point, interpolated at both walls. Zero when
    even the lowest point lies above the level."""
    lowest = min(range(len(levels)), key=lambda i: levels[i])
    if levels[lowest] > level:
        return 0.0
    left = lowest
    while left > 0 and levels[left - 1] <= level:
        left -= 1
    right = lowest
    while right < len(levels) - 1 and levels[right + 1] <= level:
        right += 1
    if left == 0 or right == len(levels) - 1:
        raise DatasheetError(f"the bathtub does not rise above 1e{level:g} at "
                             f"{'its first' if left == 0 else 'its last'} phase")
    return (crossing(phases, levels, right, right + 1, level)
            - crossing(phases, levels, left, left - 1, level))


@dataclass
class BudgetEntry:
    corner: str
    section: str
    item: str
    value: float
    unit: str
    kind: str
    run: str


def read_budget(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"budget not found: {label(path)}; `make budget` writes it")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip().split(",") != BUDGET_COLUMNS:
        raise DatasheetError(f"{label(path)}: header is not {','.join(BUDGET_COLUMNS)}")
    entries, seen = [], set()
    for number_of_line, fields in enumerate(csv.reader(lines[1:]), start=2):
        where = f"{label(path)} line {number_of_line}"
        if not fields:
            continue
        if len(fields) != len(BUDGET_COLUMNS) or not all(fields[:3]):
            raise DatasheetError(f"{where}: unparsed line {','.join(fields)!r}")
        corner, section, item, value, unit, kind, run = fields
        if section not in BUDGET_SECTIONS:
            raise DatasheetError(f"{where}: section {section!r} is not energy or margin")
        if kind not in BUDGET_KINDS:
            raise DatasheetError(f"{where}: kind {kind!r} is not schematic or model")
        if (corner, section, item) in seen:
            raise DatasheetError(f"{where}: {section} {item} at {corner} is given twice")
        seen.add((corner, section, item))
        entries.append(BudgetEntry(corner, section, item, number(value, where), unit, kind, run))
    if not entries:
        raise DatasheetError(f"{label(path)}: no entries")
    return entries


@dataclass
class WireloadRow:
    figure: str
    unit: str
    corner: str
    nominal: float | None
    doubled: float | None
    limit: str
    doubled_state: str
    bounds: list = field(default_factory=list)


def limit_bounds(text, where):
    """Binding bounds of a wire-load limit text as (sense, value); stretch and
    reported parts bind nothing."""
    bounds = []
    if text == "none":
        return bounds
    for part in text.split(", "):
        if part.startswith("stretch ") or part == "reported":
            continue
        for clause in part.split(" and "):
            match = re.match(r"^at (least|most) (\S+)$", clause)
            if not match:
                raise DatasheetError(f"{where}: unparsed limit {text!r}")
            bounds.append(("min" if match[1] == "least" else "max", number(match[2], where)))
    return bounds


def read_wireload(path):
    lines = text_of(path, "wire-load page").splitlines()
    header = "| " + " | ".join(WIRELOAD_COLUMNS) + " |"
    if header not in lines:
        raise DatasheetError(f"{label(path)}: no margin table with the columns "
                             f"{', '.join(WIRELOAD_COLUMNS)}")
    start = lines.index(header) + 2
    rows = []
    for number_of_line, line in enumerate(lines[start:], start=start + 1):
        if not line.strip():
            break
        where = f"{label(path)} line {number_of_line}"
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(WIRELOAD_COLUMNS):
            raise DatasheetError(f"{where}: unparsed line {line!r}")
        name, unit, corner, nominal, doubled, _, _, limit, _, state = cells
        for word in state.split(", "):
            if word not in WIRELOAD_STATES:
                raise DatasheetError(f"{where}: unknown state {state!r}")
        rows.append(WireloadRow(name, unit, corner,
                                number(nominal, where) if nominal else None,
                                number(doubled, where) if doubled else None,
                                limit, state, limit_bounds(limit, where)))
    if not rows:
        raise DatasheetError(f"{label(path)}: the margin table is empty")
    return rows


def margin(value, bounds):
    """Distance to the nearest binding bound, negative outside; a missing value
    counts as the worst."""
    if value is None:
        return -math.inf
    return min(value - bound if sense == "min" else bound - value for sense, bound in bounds)


def tightest(rows):
    """For each figure with a binding limit, the row with the least margin at
    doubled wire load, figures in table order."""
    chosen = {}
    for row in rows:
        if not row.bounds:
            continue
        best = chosen.get(row.figure)
        if best is None or margin(row.doubled, row.bounds) < margin(best.doubled, best.bounds):
            chosen[row.figure] = row
    return list(chosen.values())


def read_spice_ports(path, subcircuit):
    text = text_of(path, "top netlist")
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{subcircuit}\s+(.*)$", joined, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise DatasheetError(f"{label(path)}: no .subckt {subcircuit}")
    return match[1].split()


def read_logic_ports(path, module):
    text = text_of(path, "logic top")
    match = re.search(rf"^module\s+{module}\b.*?\((.*?)\);", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise DatasheetError(f"{label(path)}: no module {module}")
    ports = []
    for line in match[1].splitlines():
        line = line.split("//", 1)[0].strip().rstrip(",")
        if not line:
            continue
        port = re.match(r"^(input|output|inout)\s+logic\s*((?:\[[^\]]+\])*)\s*(\w+)$", line)
        if not port:
            raise DatasheetError(f"{label(path)}: unparsed port {line!r}")
        ports.append((port[3], port[1], port[2] or "1"))
    return ports


def read_package_constants(path):
    constants = {}
    pattern = re.compile(r"localparam\s+(?:int\s+unsigned|logic\s*\[[^\]]+\])\s+(\w+)\s*=\s*"
                         r"(?:(\d+)'([dhb]))?(\w+)\s*;")
    for match in pattern.finditer(text_of(path, "logic package")):
        base = {"d": 10, "h": 16, "b": 2, None: 10}[match[3]]
        try:
            constants[match[1]] = int(match[4], base)
        except ValueError:
            raise DatasheetError(f"{label(path)}: unparsed constant {match[0]!r}") from None
    return constants


# ------------------------------------------------------------------------------
# Text of figures
# ------------------------------------------------------------------------------

def number_text(value):
    if value == round(value) and abs(value) < 1e15:
        return f"{round(value):,}"
    text = f"{value:.4g}"
    return text if "e" not in text else f"{value:.3e}"


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    parts = []
    if row.minimum is not None:
        parts.append(f"at least {number_text(row.minimum)}{unit}")
    if row.maximum is not None:
        parts.append(f"at most {number_text(row.maximum)}{unit}")
    if not parts:
        return f"reported, {row.unit}" if row.unit else "reported"
    return " and ".join(parts) + (" (stretch)" if row.stretch else "")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", "/") for cell in row) + " |"
              for row in rows]
    return lines


def worst_value(row, values):
    """The value nearest to failing: least against a minimum, greatest against
    a maximum."""
    if row.minimum is not None and row.maximum is not None:
        raise DatasheetError(f"row {row.name} is held both ways and has no single worst")
    if row.minimum is None and row.maximum is None:
        raise DatasheetError(f"row {row.name} has several points at a corner and no limit "
                             f"to pick the worst by")
    return min(values) if row.minimum is not None else max(values)


# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

class Datasheet:
    def __init__(self, sources):
        self.sources = sources
        self.run = Path(sources.run)
        if not self.run.is_dir():
            raise DatasheetError(f"run folder not found: {label(self.run)}")

        self.configuration = read_configuration(sources.configuration)
        self.corners = [corner["name"] for corner in self.configuration.corners]
        self.values = read_values(self.run / "spec" / "values.csv")
        self.report = read_report(self.run / "report.json")
        self.pending = read_pending(sources.pending)
        self.budget = read_budget(sources.budget)
        self.wireload = read_wireload(sources.wireload)
        self.check_rows()

        self.by_row = {}
        for value in self.values:
            self.by_row.setdefault(value.row, []).append(value)
        self.logs = {}
        self.model = self.read_model()
        self.plots = self.find_plots()

    def check_rows(self):
        rows = self.configuration.rows
        placed = [name for *_, names in RESULT_TABLES for name in names] + list(FLOW_ROWS)
        for value in self.values:
            if value.row not in rows:
                raise DatasheetError(f"values.csv row {value.row} is not a row of "
                                     f"{label(self.sources.configuration)}")
            if value.row not in placed:
                raise DatasheetError(f"values.csv row {value.row} has no place in the "
                                     f"datasheet's tables")
            if value.corner not in self.corners:
                raise DatasheetError(f"values.csv row {value.row}: unknown corner "
                                     f"{value.corner!r}")
            if rows[value.row].kind == "schematic" and value.netlist != "schematic":
                raise DatasheetError(f"values.csv row {value.row} is schematic by its about "
                                     f"text but came from a {value.netlist!r} netlist")
            if value.netlist not in ("schematic", "configured"):
                raise DatasheetError(f"values.csv row {value.row}: netlist {value.netlist!r} "
                                     f"is neither schematic nor configured")
        for name in rows:
            if name not in placed:
                raise DatasheetError(f"row {name} of the configuration has no place in the "
                                     f"datasheet's tables")
        seen = set()
        for value in self.values:
            key = (value.row, value.corner, value.point)
            if key in seen:
                raise DatasheetError(f"values.csv row {value.row} has two values at "
                                     f"{value.corner} {value.point}".rstrip())
            seen.add(key)

    # Bench outputs

    def bench_log(self, bench, corner):
        key = (bench, corner)
        if key not in self.logs:
            path = self.run / "spec" / bench / corner / "command.log"
            self.logs[key] = (path, read_figures(path, f"log of bench {bench} at {corner}",
                                                 strict=False))
        return self.logs[key]

    def read_model(self):
        model = {}
        for corner in self.corners:
            folder = self.run / "spec" / "model" / corner
            eye_path = folder / "eye.log"
            eye = read_figures(eye_path, f"model eye at {corner}")
            parameters_path = folder / "model.params"
            parameters = read_figures(parameters_path, f"model parameters at {corner}")
            figures = {name: figure(eye, name, eye_path)
                       for name in ("eye_height_mv", "eye_width_ui", "unconditioned_height_mv",
                                    "unconditioned_width_ui", "margin_1e12_ui",
                                    "noise_mv_rms", "jitter_ui_rms")}
            for name in ("noise_mv_rms", "jitter_ui_rms"):
                assumed = figure(parameters, name, parameters_path)
                if not math.isclose(assumed, figures[name], rel_tol=1e-9):
                    raise DatasheetError(f"{label(eye_path)}: {name} {figures[name]:g} is not "
                                         f"the parameter file's {assumed:g}")
            bathtub_path = folder / "bathtub.txt"
            phases, levels = read_bathtub(bathtub_path)
            for level in BATHTUB_LEVELS:
                figures[f"opening_{-level}"] = bathtub_opening(phases, levels, level)

            opening = bathtub_opening(phases, levels, -12)
            if abs(opening - figures["margin_1e12_ui"]) > BATHTUB_AGREEMENT_UI:
                raise DatasheetError(f"{label(bathtub_path)} opens {opening:.4f} UI at 1e-12, "
                                     f"but {label(eye_path)} gives {figures['margin_1e12_ui']:g}")
            model[corner] = figures
        return model

    def find_plots(self):
        folder = Path(self.sources.plots)
        if not folder.is_dir():
            raise DatasheetError(f"plot folder not found: {label(folder)}")
        found = sorted(path.name for path in folder.glob("*.png"))
        for name in found:
            if name not in PLOTS:
                raise DatasheetError(f"plot {name} in {label(folder)} has no place in the "
                                     f"datasheet")
        for name, (_, needed, _) in PLOTS.items():
            if needed and name not in found:
                raise DatasheetError(f"plot {name} not found in {label(folder)}")
        return found

    # Cells

    def state(self, name):
        measured = bool(self.by_row.get(name))
        state = self.report.states.get(name)
        if state is None:
            raise DatasheetError(f"report.json gives no state for row {name}")
        if state == "pass":
            return "met"
        if state == "fail":
            return "missed" if measured else "not measured"
        return {"stretch met": "stretch met", "stretch measured": "reported",
                "stretch missed": "stretch missed", "stretch not met": "stretch missed"}[state]

    def cell(self, row, corner):
        values = [value for value in self.by_row.get(row.name, []) if value.corner == corner]
        if not values:
            return ""
        if len(values) == 1 and not values[0].point:
            shown = values[0].value
        else:
            shown = worst_value(row, [value.value for value in values])
        text = number_text(shown)
        if row.figure in BIT_COUNTS:
            path, figures = self.bench_log(row.bench, corner)
            bits = figure(figures, BIT_COUNTS[row.figure], path)
            text = f"{text} in {number_text(bits)}"
        return text

    def result_rows(self, names):
        lines = []
        for name in names:
            if name not in self.configuration.rows:
                continue
            row = self.configuration.rows[name]
            crossed = any(value.point for value in self.by_row.get(name, []))
            description = row.description + (", worst crossing" if crossed else "")
            lines.append([f"`{name}`", description, limit_text(row),
                          *(self.cell(row, corner) for corner in self.corners),
                          row.kind, f"spec/{row.bench}", self.state(name)])
        return lines

    def plot_sentences(self, section):
        page = Path(self.sources.output).parent
        sentences = []
        for name in self.plots:
            place, _, sentence = PLOTS[name]
            if place == section:
                link = os.path.relpath(Path(self.sources.plots) / name, page)
                sentences.append(sentence.format(link=f"[{link}]({link})"))
        return sentences

    # Sections

    def header(self):
        return [
            "<!-- Generated by scripts/write_datasheet.py (make datasheet); rerun it rather "
            "than edit this page. -->",
            f"<!-- Runs: sign-off run {label(self.run)} (report.json, spec/values.csv, "
            f"spec/BENCH/CORNER); budget {label(self.sources.budget)}; wire loads "
            f"{label(self.sources.wireload)} -->",
            "",
            "# gisdq datasheet",
            "",
        ]

    def description(self):
        return [
            "## 1. Description",
            "",
            "gisdq is the controller-side DQ slice of a GDDR6-style DRAM interface on ASAP7. "
            "One slice receives one read bit and sends one write bit at 16 Gb/s NRZ, "
            "single-ended, with a forwarded 4 GHz read clock. It is a pre-layout design on the "
            "kit's predictive models.",
            "",
            "The receiver runs at quarter rate. Four track-and-holds, one for each phase of the "
            "forwarded clock, each hold a sample for two unit intervals. Two StrongARM slicers "
            "behind each of them speculate on the previous bit, and a mux driven by the "
            "neighbouring phase's decision selects one, which forms a loop-unrolled one-tap "
            "DFE with no analog summer. Each slicer's switched-capacitor trim carries its "
            "offset correction and its h1 threshold. The write path serialises eight 2 Gb/s "
            "streams 8:4 and 4:1 into an SST driver. The logic trains the codes on a C++ model "
            "of the read path and forms 16-bit words at 1 GHz.",
            "",
            "The block diagram below shows the blocks of the analog top. DRAM and channel are "
            "bench parts and no part of the IP.",
            "",
            "```",
            *DIAGRAM.splitlines(),
            "```",
            "",
        ]

    def ports(self):
        names = read_spice_ports(self.sources.spice_top, "gisdq")
        groups = {}
        for port in names:
            for pattern, shown, direction, meaning in SPICE_PORTS:
                if re.fullmatch(pattern, port):
                    groups.setdefault(shown, [direction, meaning, 0])[2] += 1
                    break
            else:
                raise DatasheetError(f"port {port} of the top netlist has no description")
        for _, shown, _, _ in SPICE_PORTS:
            if shown not in groups:
                raise DatasheetError(f"port {shown} is described but not a port of the top "
                                     f"netlist")
        logic = read_logic_ports(self.sources.logic_top, "gisdq_logic")
        for name, _, _ in logic:
            if name not in LOGIC_PORTS:
                raise DatasheetError(f"port {name} of the logic top has no description")
        for name in LOGIC_PORTS:
            if name not in [port for port, _, _ in logic]:
                raise DatasheetError(f"port {name} is described but not a port of the logic "
                                     f"top")
        return [
            "## 2. Ports",
            "",
            f"The analog top is the subcircuit gisdq in {label(self.sources.spice_top)}. Its "
            f"{len(names)} ports are listed below in groups.",
            "",
            *table(["Port", "Count", "Direction", "Description"],
                   [[shown, count, direction, meaning]
                    for shown, (direction, meaning, count) in groups.items()]),
            "",
            f"The logic top is the module gisdq_logic in {label(self.sources.logic_top)}. Its "
            "ports are listed below.",
            "",
            *table(["Port", "Direction", "Width", "Description"],
                   [[name, direction, width, LOGIC_PORTS[name]]
                    for name, direction, width in logic]),
            "",
        ]

    def registers(self):
        constants = read_package_constants(self.sources.logic_package)
        addresses = {name: value for name, value in constants.items()
                     if name.startswith("Address")}
        known = [entry[0] for entry in REGISTERS]
        for name in addresses:
            if name not in known:
                raise DatasheetError(f"register address {name} of the logic package has no "
                                     f"description")
        slicers = constants.get("Slicers")
        if slicers is None:
            raise DatasheetError(f"{label(self.sources.logic_package)}: no Slicers")
        rows = []
        for constant, name, bits, reset, access, meaning in REGISTERS:
            if constant not in addresses:
                raise DatasheetError(f"register {name} is described but {constant} is not in "
                                     f"the logic package")
            if reset is not None and reset not in constants:
                raise DatasheetError(f"{label(self.sources.logic_package)}: no {reset}")
            address = addresses[constant]
            reset_text = number_text(constants[reset]) if reset else "0"
            if constant in ARRAY_REGISTERS:
                last = address + slicers - 1
                shown_address = f"0x{address:02X}-0x{last:02X}"
                shown_name = name.format(last=slicers - 1)
            else:
                shown_address = f"0x{address:02X}"
                shown_name = name
            if access == "read only":
                reset_text = ""
            rows.append([shown_address, shown_name, bits, reset_text, access, meaning])
        return [
            "## 3. Registers",
            "",
            "The register block runs on the receive word clock, with a 5-bit word address and "
            "16-bit data. Its registers are listed below, with addresses and reset values "
            f"from {label(self.sources.logic_package)}. Unlisted addresses read 0.",
            "",
            *table(["Address", "Register", "Bits", "Reset", "Access", "Meaning"], rows),
            "",
        ]

    def conditions(self):
        rows = []
        for corner in self.configuration.corners:
            parameters = corner.get("params", {})
            for key in ("vddq", "rscale", "cscale", "cwire", "vt_sigma"):
                if key not in parameters:
                    raise DatasheetError(f"corner {corner['name']} has no {key}")
            for key in ("process", "vdd", "temp"):
                if key not in corner:
                    raise DatasheetError(f"corner {corner['name']} has no {key}")
            rows.append([corner["name"], corner["process"], f"{corner['vdd']:.3f}",
                         f"{parameters['vddq']:.3f}", f"{corner['temp']:g}",
                         f"{parameters['rscale']:g}", f"{parameters['cscale']:g}",
                         f"{parameters['cwire'] * 1e15:g}",
                         f"{parameters['vt_sigma'] * 1e3:g}"])
        return [
            "## 4. Operating conditions",
            "",
            "The slice is specified from 0 to 105 °C with core and I/O supplies at 0.70 V "
            "±5 %. The sign-off corners below tie process, supply, temperature and the spread "
            "of the ideal resistors and capacitors together. Every local net carries the wire "
            "load given. Benches that draw mismatch give every device a threshold offset of the "
            "sigma given, from fixed seeds.",
            "",
            *table(["Corner", "Process", "VDD (V)", "VDDQ (V)", "Temperature (°C)",
                    "R scale", "C scale", "Wire load (fF)", "Mismatch sigma (mV)"], rows),
            "",
        ]

    def bit_range(self, figure_name):
        """Bits compared beside an error figure over the corners it was measured at."""
        corners = {value.corner for row in self.configuration.rows.values()
                   if row.figure == figure_name for value in self.by_row.get(row.name, [])}
        bench = figure_name.split(".", 1)[0]
        counts = []
        for corner in sorted(corners):
            path, figures = self.bench_log(bench, corner)
            counts.append(figure(figures, BIT_COUNTS[figure_name], path))
        if not counts:
            return None
        low, high = min(counts), max(counts)
        return number_text(low) if low == high else f"{number_text(low)} to {number_text(high)}"

    def assumed(self, name, unit):
        values = sorted({self.model[corner][name] for corner in self.corners})
        return " and ".join(f"{value:g}" for value in values) + f" {unit} rms"

    def results(self):
        lines = [
            "## 5. Results",
            "",
            f"Every figure below comes from the sign-off run in {label(self.run)}, which "
            f"ended SIGNOFF {self.report.verdict}. Each row of the configuration is given with "
            "its limit and its value at each corner where it is held, and an empty cell is a "
            "corner where it is not. The kind says where a figure comes from: schematic "
            "(transistor netlists with estimated wire loads, no layout), model (the C++ model "
            "with parameters simulated at the same corner), model against schematic (the "
            "model's error against the transistors), model estimate, bench model (the channel, "
            "no part of the IP), RTL, or routed layout (the logic through its flow). The run "
            "column names the bench's folder in the run, one folder a corner. A crossed row "
            "gives the worst of its crossed points at each corner.",
            "",
            self.error_rate_caveat(),
            "",
        ]
        header = ["Row", "Figure", "Limit", *self.corners, "Kind", "Run", "State"]
        for number_of_table, title, sentence, names in RESULT_TABLES:
            rows = self.result_rows(names)
            lines += [f"### {number_of_table} {title}", ""]
            if not rows:
                lines += ["The configuration holds no row of this area.", ""]
                continue
            lines += [sentence, "", *table(header, rows), ""]
            if number_of_table == "5.6":
                lines += self.model_eye()
            lines += [*self.plot_sentences(number_of_table), ""]
        lines += self.faults()
        return lines

    def error_rate_caveat(self):
        noise = self.assumed("noise_mv_rms", "mV")
        jitter = self.assumed("jitter_ui_rms", "UI")
        counts = [(self.bit_range(name), path) for name, path in
                  (("lane.read_errors", "read"), ("lane.write_errors", "write"))]
        counts = [f"{count} {path} bits" for count, path in counts if count]
        compared = ""
        if counts:
            compared = (f" The lane compares {' and '.join(counts)} at each corner, at one "
                        "fixed mismatch draw and on the codes that the logic trained on the "
                        "model.")
        return ("A short transient run proves no low error rate." + compared
                + f" The margin at 1e-12 is an estimate from the model, which assumes {noise} "
                f"noise and {jitter} random jitter.")

    def model_eye(self):
        entries = (
            ("Read eye height, conditioned (mV)", "eye_height_mv"),
            ("Read eye width, conditioned (UI)", "eye_width_ui"),
            ("Read eye height, unconditioned (mV)", "unconditioned_height_mv"),
            ("Read eye width, unconditioned (UI)", "unconditioned_width_ui"),
            *((f"Bathtub opening at 1e{level} (UI)", f"opening_{-level}")
              for level in BATHTUB_LEVELS),
            ("Margin at 1e-12 (UI)", "margin_1e12_ui"),
            ("Noise assumed (mV rms)", "noise_mv_rms"),
            ("Jitter assumed (UI rms)", "jitter_ui_rms"),
        )
        rows = [[text, *(f"{self.model[corner][name]:.4g}" for corner in self.corners)]
                for text, name in entries]
        return [
            "The model's read eye at the CTLE output and its bathtub are listed below from "
            "the model bench's eye.log and bathtub.txt in spec/model/CORNER (model). Error "
            "rates and the margin are estimates from the model with the noise and jitter "
            "listed, not measured rates. The bathtub openings are interpolated between its "
            "points.",
            "",
            *table(["Model figure", *self.corners], rows),
            "",
        ]

    def faults(self):
        rows = []
        for fault in self.configuration.faults:
            name = fault.get("name", "")
            status = self.report.faults.get(name)
            state = {"pass": "caught", "fail": "not caught", None: "not run"}.get(status)
            if state is None:
                raise DatasheetError(f"report.json: fault {name} has status {status!r}")
            rows.append([name, fault.get("patch", ""), fault.get("fails", ""), state])
        if not rows:
            return []
        return [
            "### 5.9 Planted faults",
            "",
            "Each planted fault is a patch applied to a copy of the project, which the row "
            "named must fail. Their states in the run are listed below.",
            "",
            *table(["Fault", "Patch", "Row", "State"], rows),
            "",
        ]

    def budget_section(self):
        corners = [corner for corner in self.corners
                   if any(entry.corner == corner for entry in self.budget)]
        for entry in self.budget:
            if entry.corner not in self.corners:
                raise DatasheetError(f"budget: unknown corner {entry.corner!r}")
        lines = [
            "## 6. Energy and margin budget",
            "",
            f"The budget adds energy and margin block by block ({label(self.sources.budget)}, "
            "written by `make budget`)."
            + (f" Its method is given in {label(self.sources.budget_page)}."
               if Path(self.sources.budget_page).is_file() else ""),
            "",
        ]
        for section, sentence in (("energy", "The energy of each block is listed below."),
                                  ("margin", "The margin terms are listed below.")):
            items = []
            for entry in self.budget:
                if entry.section == section and (entry.item, entry.unit) not in items:
                    items.append((entry.item, entry.unit))
            if not items:
                lines += [f"The budget holds no {section} entries.", ""]
                continue
            rows = []
            for item, unit in items:
                entries = {entry.corner: entry for entry in self.budget
                           if (entry.section, entry.item, entry.unit) == (section, item, unit)}
                kinds = sorted({entry.kind for entry in entries.values()})
                runs = []
                for corner, entry in entries.items():
                    run = re.sub(rf"(?<![A-Za-z0-9]){re.escape(corner)}(?![A-Za-z0-9])",
                                 "CORNER", entry.run)
                    if run not in runs:
                        runs.append(run)
                rows.append([item, unit,
                             *(number_text(entries[corner].value) if corner in entries else ""
                               for corner in corners),
                             ", ".join(kinds), ", ".join(runs)])
            lines += [sentence, "", *table(["Item", "Unit", *corners, "Kind", "Run"], rows), ""]
        return lines

    def wireload_section(self):
        kinds = {row.figure: row.kind for row in self.configuration.rows.values()}
        rows = []
        for entry in tightest(self.wireload):
            if entry.figure not in kinds:
                raise DatasheetError(f"wire-load figure {entry.figure} is held by no row of "
                                     f"the configuration")
            rows.append([entry.figure, entry.unit, entry.corner,
                         "" if entry.nominal is None else number_text(entry.nominal),
                         "" if entry.doubled is None else number_text(entry.doubled),
                         entry.limit, entry.doubled_state, kinds[entry.figure]])
        binding = [entry for entry in self.wireload if entry.bounds]
        holding = [entry for entry in binding if entry.doubled_state.startswith("met")]
        return [
            "## 7. Wire loads",
            "",
            "No analog block is drawn, so the wire-load run stands in for layout. It doubles "
            "the estimated load of every local net and reruns the corner benches. At doubled "
            f"load {len(holding)} of the {len(binding)} table rows with a binding limit hold. "
            "The table below gives, for each figure with a binding limit, the corner that "
            f"comes nearest to it at doubled load. {label(self.sources.wireload)} holds every "
            "figure, corner and run.",
            "",
            *table(["Figure", "Unit", "Corner", "Nominal", "Doubled", "Limit", "At doubled",
                    "Kind"], rows),
            "",
            *self.plot_sentences("7"),
            "",
        ]

    def flow_section(self):
        rows = []
        for name in FLOW_ROWS:
            if name not in self.configuration.rows:
                continue
            row = self.configuration.rows[name]
            values = self.by_row.get(name, [])
            if len(values) > 1:
                raise DatasheetError(f"flow row {name} has {len(values)} values")
            shown = number_text(values[0].value) if values else ""
            rows.append([f"`{name}`", row.description, limit_text(row), shown, row.kind,
                         f"spec/{row.bench}", self.state(name)])
        measured = any(self.by_row.get(name) for name in FLOW_ROWS)
        lines = ["## 8. Timing of the logic", ""]
        if not rows:
            return lines + ["The configuration holds no row of the logic's flow.", ""]
        lines += [
            "The logic goes through the kit's OpenROAD flow, which times it at its own slow "
            "and fast library corners with a 5 % derate. The flow's rows are listed below."
            + ("" if measured else " The run measured none of them, and they stand in the "
               "pending list (section 9).")
            + (f" The flow's settings and constraints are given in "
               f"{label(self.sources.flow_page)}." if Path(self.sources.flow_page).is_file()
               else ""),
            "",
            *table(["Row", "Figure", "Limit", "Value", "Kind", "Run", "State"], rows),
            "",
        ]
        plots = self.plot_sentences("8")
        return lines + ([*plots, ""] if plots else [])

    def open_items(self):
        checks = [[name, status] for name, status in self.report.checks.items()]
        return [
            "## 9. Open items",
            "",
            f"The run ended SIGNOFF {self.report.verdict}, so "
            f"{VERDICTS[self.report.verdict]}."
            + (f" It left out {', '.join(self.report.not_run)}." if self.report.not_run else "")
            + " Its checks ended as listed below.",
            "",
            *table(["Check", "Status"], checks),
            "",
            *self.pending_items(),
        ]

    def pending_items(self):
        if not self.pending:
            return [f"{label(self.sources.pending)} holds no open item.", ""]
        return [
            f"The items of {label(self.sources.pending)} are listed below with their reasons. "
            "No release is cut while one stands.",
            "",
            *table(["Item", "Reason"], [[f"`{key}`", reason] for key, reason in self.pending]),
            "",
        ]

    def page(self):
        lines = (self.header() + self.description() + self.ports() + self.registers()
                 + self.conditions() + self.results() + self.budget_section()
                 + self.wireload_section() + self.flow_section() + self.open_items())
        text = "\n".join(lines)
        text = re.sub(r"\n{3,}", "\n\n", text).rstrip("\n") + "\n"
        return text


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="doc/datasheet.md from a sign-off run")
    parser.add_argument("--run", default=DEFAULT_RUN,
                        help="folder of a whole signoff run (default %(default)s)")
    parser.add_argument("--budget", default=DEFAULT_BUDGET,
                        help="budget table of make budget (default %(default)s)")
    parser.add_argument("--output", default="doc/datasheet.md")
    arguments = parser.parse_args(argv)

    sources = Sources(run=ROOT / arguments.run, budget=ROOT / arguments.budget,
                      output=ROOT / arguments.output)
    try:
        text = Datasheet(sources).page()
    except DatasheetError as error:
        print(f"write_datasheet: {error}", file=sys.stderr)
        return 1
    Path(sources.output).write_text(text)
    print(f"write_datasheet: wrote {label(sources.output)} from {label(sources.run)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
