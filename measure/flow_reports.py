# ==============================================================================
# flow_reports.py  figures from the logic's OpenROAD flow reports
# ==============================================================================
"""Readers of the reports that flow/run_flow.sh leaves in its work folder.

final_timing.rpt is written by flow/final_timing.tcl after the routed
design is extracted: `== setup CORNER` and `== hold CORNER` headings, each
over OpenSTA's slack_only table, `== clocks` over report_clock_properties,
and `== cells N`. clock_latency.rpt holds `== latency CLOCK CORNER` headings
over report_clock_latency. synth_clocks.rpt, written by flow/synth_clocks.tcl
after synthesis, holds a `== clocks` heading in the same form. Times are in
ps, as in the asap7 Liberty files.
"""

import re
import tomllib
from pathlib import Path

from measure import MeasureError


class FlowReportError(MeasureError):
    """A flow report that is missing, incomplete or not in the expected form."""


NUMBER = r"-?[0-9]+(?:\.[0-9]+)?"

HEADING = re.compile(r"^== (.+)$")
GROUP_HEADER = re.compile(r"^Group\s+Slack$")
GROUP_ROW = re.compile(rf"^(\S+)\s+({NUMBER})$")
CLOCK_HEADER = re.compile(r"^Clock\s+Period\s+Waveform$")
CLOCK_ROW = re.compile(rf"^(\S+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})(?:\s+\(generated\))?$")
RULE = re.compile(r"^-+$")
LATENCY_ROW = re.compile(rf"^({NUMBER})\s+({NUMBER})\s+latency$")
EDGE_LINE = re.compile(r"^(rise|fall) -> (rise|fall)$")
VIOLATIONS = re.compile(r"Number of violations = ([0-9]+)")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.IGNORECASE)
DERATE = re.compile(r"^set_timing_derate\s+(.*)$")
CPU_LINE = re.compile(rf"^flow_cpu_seconds = ({NUMBER}) ({NUMBER})$")


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path} is missing")
    text = path.read_text()
    if not text.strip():
        raise FlowReportError(f"{path} is empty")
    return text


def split_sections(text, source):
    """Lines under each `== heading`, in order; text before the first heading fails."""
    sections = {}
    heading = None
    for number, line in enumerate(text.splitlines(), 1):
        match = HEADING.match(line)
        if match:
            heading = match.group(1).strip()
            if heading in sections:
                raise FlowReportError(f"{source}: heading '{heading}' appears twice")
            sections[heading] = []
        elif heading is None:
            if line.strip():
                raise FlowReportError(f"{source}: line {number} comes before any heading")
        else:
            sections[heading].append(line)
    return sections


# ------------------------------------------------------------------------------
# Slack tables
# ------------------------------------------------------------------------------

def parse_slack_table(lines, source):
    """Worst slack of each path group from one slack_only table."""
    rows = [line.strip() for line in lines if line.strip()]
    if len(rows) < 3 or not GROUP_HEADER.match(rows[0]) or not RULE.match(rows[1]):
        raise FlowReportError(f"{source}: no slack table")
    groups = {}
    for row in rows[2:]:
        match = GROUP_ROW.match(row)
        if not match:
            raise FlowReportError(f"{source}: unreadable slack line {row!r}")
        if match.group(1) in groups:
            raise FlowReportError(f"{source}: group {match.group(1)} listed twice")
        groups[match.group(1)] = float(match.group(2))
    return groups


def worst_slack(sections, check, corners, source):
    """Worst slack of `check` (setup or hold) over every group at every corner."""
    worst = None
    for corner in corners:
        heading = f"{check} {corner}"
        if heading not in sections:
            raise FlowReportError(f"{source}: no '{heading}' section")
        groups = parse_slack_table(sections[heading], f"{source} ({heading})")
        lowest = min(groups.values())
        worst = lowest if worst is None else min(worst, lowest)
    return worst


# ------------------------------------------------------------------------------
# Clocks and cells
# ------------------------------------------------------------------------------

def parse_clocks(lines, source):
    """Period in ps of each clock in report_clock_properties."""
    rows = [line.strip() for line in lines if line.strip()]
    if len(rows) < 3 or not CLOCK_HEADER.match(rows[0]) or not RULE.match(rows[1]):
        raise FlowReportError(f"{source}: no clock table")
    clocks = {}
    for row in rows[2:]:
        match = CLOCK_ROW.match(row)
        if not match:
            raise FlowReportError(f"{source}: unreadable clock line {row!r}")
        period = float(match.group(2))
        if period <= 0:
            raise FlowReportError(f"{source}: clock {match.group(1)} has period {period}")
        clocks[match.group(1)] = period
    return clocks


def slowest_clock_ghz(clocks, names, source):
    """Frequency in GHz of the slowest of the named clocks; each must be there."""
    missing = [name for name in names if name not in clocks]
    if missing:
        raise FlowReportError(f"{source}: clock {', '.join(missing)} not constrained")
    return min(1000.0 / clocks[name] for name in names)


def parse_cells(sections, source):
    counts = [heading for heading in sections if heading.startswith("cells ")]
    if len(counts) != 1:
        raise FlowReportError(f"{source}: expected one 'cells N' heading, found {len(counts)}")
    value = counts[0].split(" ", 1)[1]
    if not value.isdigit():
        raise FlowReportError(f"{source}: unreadable cell count {value!r}")
    return int(value)


# ------------------------------------------------------------------------------
# Clock tree latency
# ------------------------------------------------------------------------------

def parse_latency(lines, source):
    """(min, max) latency in ps over the rise and fall edges of one clock."""
    low = high = None
    edges = 0
    for line in (line.strip() for line in lines):
        if EDGE_LINE.match(line):
            edges += 1
        match = LATENCY_ROW.match(line)
        if match:
            minimum, maximum = float(match.group(1)), float(match.group(2))
            if minimum > maximum:
                raise FlowReportError(f"{source}: minimum latency above maximum in {line!r}")
            low = minimum if low is None else min(low, minimum)
            high = maximum if high is None else max(high, maximum)
    if low is None or edges == 0:
        raise FlowReportError(f"{source}: no latency lines")
    return low, high


def clock_latencies(sections, clocks, corners, source):
    latencies = {}
    for clock in clocks:
        for corner in corners:
            heading = f"latency {clock} {corner}"
            if heading not in sections:
                raise FlowReportError(f"{source}: no '{heading}' section")
            latencies[(clock, corner)] = parse_latency(sections[heading],
                                                       f"{source} ({heading})")
    return latencies


# ------------------------------------------------------------------------------
# Routing, derates and run time
# ------------------------------------------------------------------------------

def route_violations(log_text, drc_text, source):
    """Violations after the detailed router's last iteration.

    The log's last count must agree with the entries of the DRC report.
    """
    counts = VIOLATIONS.findall(log_text)
    if not counts:
        raise FlowReportError(f"{source}: the route log has no violation count")
    count = int(counts[-1])
    entries = sum(1 for line in drc_text.splitlines() if DRC_ENTRY.match(line))
    if entries != count:
        raise FlowReportError(f"{source}: the route log counts {count} violations but the "
                              f"DRC report lists {entries}")
    return count


def derate_percent(sdc_text, source):
    """Smallest of the early and late derates in the SDC, in percent."""
    early = []
    late = []
    for line in sdc_text.splitlines():
        match = DERATE.match(line.strip())
        if not match:
            continue
        words = match.group(1).split()
        try:
            factor = float(words[-1])
        except (ValueError, IndexError):
            raise FlowReportError(f"{source}: unreadable derate {line.strip()!r}") from None
        if "-early" in words:
            early.append(factor)
        elif "-late" in words:
            late.append(factor)
        else:
            raise FlowReportError(f"{source}: derate with neither -early nor -late: "
                                  f"{line.strip()!r}")
    if not early or not late:
        raise FlowReportError(f"{source}: the SDC lacks an early or a late derate")
    margin = min(min(1.0 - factor for factor in early), min(factor - 1.0 for factor in late))
    return round(100.0 * margin, 6)


def cpu_seconds(text, source):
    for line in text.splitlines():
        match = CPU_LINE.match(line.strip())
        if match:
            return float(match.group(1)) + float(match.group(2))
    raise FlowReportError(f"{source}: no flow_cpu_seconds line")


# ------------------------------------------------------------------------------
# Limits of the flow rows
# ------------------------------------------------------------------------------

def spec_limits(text, bench, source):
    """Limits of the rows judged on a bench's figures: {figure: (row, min, max)}."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise FlowReportError(f"{source}: {error}") from None
    limits = {}
    for row in data.get("spec", []):
        owner, _, figure = str(row.get("figure", "")).partition(".")
        if owner != bench:
            continue
        low, high = row.get("min"), row.get("max")
        if low is None and high is None:
            raise FlowReportError(f"{source}: row {row.get('name')} has no limit")
        if figure in limits:
            raise FlowReportError(f"{source}: {bench}.{figure} is judged by two rows")
        limits[figure] = (str(row.get("name")), low, high)
    if not limits:
        raise FlowReportError(f"{source}: no row judges a figure of {bench}")
    return limits


def failing_rows(values, limits):
    """One line for each figure in values that is outside its row's limit."""
    failures = []
    for figure, value in values.items():
        if figure not in limits:
            continue
        row, low, high = limits[figure]
        if low is not None and value < low:
            failures.append(f"{figure} = {value:.4g} is below {low} ({row})")
        if high is not None and value > high:
            failures.append(f"{figure} = {value:.4g} is above {high} ({row})")
    return failures
