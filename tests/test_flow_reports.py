# ==============================================================================
# test_flow_reports.py  tests of the flow report readers
# ==============================================================================

from pathlib import Path

import pytest

from measure import flow_reports
from measure.flow_reports import FlowReportError

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = ("slow", "fast")


def sections(name):
    text = (CASES / name).read_text()
    return flow_reports.split_sections(text, name)


def swap_corners(text):
    return (text.replace(" slow\n", " corner_a\n").replace(" fast\n", " slow\n")
                .replace(" corner_a\n", " fast\n"))


# ------------------------------------------------------------------------------
# Slacks
# ------------------------------------------------------------------------------

def test_known_slacks():
    timing = sections("flow_final_timing.rpt")
    assert flow_reports.worst_slack(timing, "setup", CORNERS, "case") == pytest.approx(12.50)
    assert flow_reports.worst_slack(timing, "hold", CORNERS, "case") == pytest.approx(8.75)


def test_worst_slack_in_either_corner():
    # Setup is worst at slow and hold at fast in the case; swapped, the same
    # values must come from the other corner.
    text = swap_corners((CASES / "flow_final_timing.rpt").read_text())
    timing = flow_reports.split_sections(text, "swapped")
    assert "setup fast" in timing and "hold slow" in timing
    assert flow_reports.worst_slack(timing, "setup", CORNERS, "case") == pytest.approx(12.50)
    assert flow_reports.worst_slack(timing, "hold", CORNERS, "case") == pytest.approx(8.75)
    assert flow_reports.worst_slack(timing, "setup", ("slow",), "case") == pytest.approx(231.90)


def test_negative_slack_is_kept():
    text = (CASES / "flow_final_timing.rpt").read_text().replace("12.50", "-1250.00")
    timing = flow_reports.split_sections(text, "negative")
    assert flow_reports.worst_slack(timing, "setup", CORNERS, "case") == pytest.approx(-1250.0)


def test_missing_corner_fails():
    text = (CASES / "flow_final_timing.rpt").read_text().replace("== hold fast", "== hold typical")
    timing = flow_reports.split_sections(text, "case")
    with pytest.raises(FlowReportError):
        flow_reports.worst_slack(timing, "hold", CORNERS, "case")


@pytest.mark.parametrize("old, new", [
    ("rx_clk2                                 96.15", "rx_clk2                                 n/a"),
    ("rx_word_clk                             12.50", "rx_word_clk"),
    ("Group                                  Slack\n", ""),
    ("tx_word_clk                            402.77", "rx_clk2                                 402.77"),
])
def test_garbled_slack_table_fails(old, new):
    text = (CASES / "flow_final_timing.rpt").read_text().replace(old, new, 1)
    timing = flow_reports.split_sections(text, "case")
    with pytest.raises(FlowReportError):
        flow_reports.worst_slack(timing, "setup", CORNERS, "case")


def test_empty_slack_table_fails():
    with pytest.raises(FlowReportError):
        flow_reports.parse_slack_table(["Group   Slack", "-----", ""], "case")


def test_text_before_heading_fails():
    with pytest.raises(FlowReportError):
        flow_reports.split_sections("worst slack 10\n== setup slow\n", "case")


def test_repeated_heading_fails():
    with pytest.raises(FlowReportError):
        flow_reports.split_sections("== cells 10\n== cells 10\n", "case")


# ------------------------------------------------------------------------------
# Clocks and cells
# ------------------------------------------------------------------------------

def test_clock_frequencies():
    clocks = flow_reports.parse_clocks(sections("flow_final_timing.rpt")["clocks"], "case")
    assert clocks == {"rx_clk2": 500.0, "tx_clk2": 500.0,
                      "rx_word_clk": 1000.0, "tx_word_clk": 1000.0}
    assert flow_reports.slowest_clock_ghz(clocks, ("rx_clk2", "tx_clk2"), "case") == 2.0
    assert flow_reports.slowest_clock_ghz(clocks, ("rx_word_clk", "tx_word_clk"), "case") == 1.0


@pytest.mark.parametrize("order", [("rx_clk2", "tx_clk2"), ("tx_clk2", "rx_clk2")])
def test_slowest_clock_in_either_order(order):
    clocks = {"rx_clk2": 500.0, "tx_clk2": 625.0}
    assert flow_reports.slowest_clock_ghz(clocks, order, "case") == pytest.approx(1.6)


def test_missing_clock_fails():
    clocks = {"rx_clk2": 500.0}
    with pytest.raises(FlowReportError):
        flow_reports.slowest_clock_ghz(clocks, ("rx_clk2", "tx_clk2"), "case")


def test_garbled_clock_line_fails():
    lines = sections("flow_final_timing.rpt")["clocks"] + ["tx_word_clk   unknown"]
    with pytest.raises(FlowReportError):
        flow_reports.parse_clocks(lines, "case")


def test_cell_count():
    assert flow_reports.parse_cells(sections("flow_final_timing.rpt"), "case") == 7412


@pytest.mark.parametrize("text", ["== setup slow\n", "== cells many\n",
                                  "== cells 3\n== cells 4\n"])
def test_bad_cell_count_fails(text):
    with pytest.raises(FlowReportError):
        flow_reports.parse_cells(flow_reports.split_sections(text, "case"), "case")


# ------------------------------------------------------------------------------
# Clock tree latency
# ------------------------------------------------------------------------------

def test_known_latencies():
    latency = flow_reports.clock_latencies(sections("flow_clock_latency.rpt"),
                                           ("rx_clk2", "tx_clk2"), CORNERS, "case")
    assert latency[("rx_clk2", "slow")] == pytest.approx((58.10, 71.85))
    assert latency[("rx_clk2", "fast")] == pytest.approx((28.40, 34.77))
    assert latency[("tx_clk2", "slow")] == pytest.approx((55.00, 60.25))
    assert latency[("tx_clk2", "fast")] == pytest.approx((26.50, 29.90))


def test_missing_latency_section_fails():
    text = (CASES / "flow_clock_latency.rpt").read_text().replace("latency tx_clk2 fast",
                                                                  "latency tx_clk2 typical")
    with pytest.raises(FlowReportError):
        flow_reports.clock_latencies(flow_reports.split_sections(text, "case"),
                                     ("rx_clk2", "tx_clk2"), CORNERS, "case")


def test_latency_without_figures_fails():
    with pytest.raises(FlowReportError):
        flow_reports.parse_latency(["Clock rx_clk2", "rise -> rise", "No paths found."], "case")


def test_inverted_latency_fails():
    with pytest.raises(FlowReportError):
        flow_reports.parse_latency(["rise -> rise", "  71.85   62.40 latency"], "case")


# ------------------------------------------------------------------------------
# Routing, derates and run time
# ------------------------------------------------------------------------------

def test_route_violations_counted():
    log = (CASES / "flow_route.log").read_text()
    drc = (CASES / "flow_route_drc.rpt").read_text()
    assert flow_reports.route_violations(log, drc, "case") == 3


def test_clean_route():
    log = (CASES / "flow_route.log").read_text() + "[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow_reports.route_violations(log, "", "case") == 0


def test_route_log_and_report_disagree():
    log = (CASES / "flow_route.log").read_text()
    with pytest.raises(FlowReportError):
        flow_reports.route_violations(log, "", "case")


def test_route_log_without_count_fails():
    with pytest.raises(FlowReportError):
        flow_reports.route_violations("[INFO DRT-0195] Start detail routing.\n", "", "case")


def test_known_derate():
    sdc = (CASES / "flow_final.sdc").read_text()
    assert flow_reports.derate_percent(sdc, "case") == pytest.approx(5.0)


@pytest.mark.parametrize("early, late, percent", [("0.9500", "1.0800", 5.0),
                                                  ("0.9200", "1.0500", 5.0),
                                                  ("0.9800", "1.0500", 2.0),
                                                  ("0.9500", "1.0300", 3.0)])
def test_smaller_derate_wins(early, late, percent):
    sdc = f"set_timing_derate -early {early}\nset_timing_derate -late {late}\n"
    assert flow_reports.derate_percent(sdc, "case") == pytest.approx(percent)


@pytest.mark.parametrize("sdc", [
    "set_timing_derate -early 0.9500\n",
    "set_timing_derate -late 1.0500\n",
    "create_clock -name rx_clk2 -period 500 [get_ports clk_rx_serial_i]\n",
    "set_timing_derate -early 0.9500\nset_timing_derate -late high\n",
    "set_timing_derate -early 0.9500\nset_timing_derate -late 1.05\nset_timing_derate 1.1\n",
])
def test_missing_or_garbled_derate_fails(sdc):
    with pytest.raises(FlowReportError):
        flow_reports.derate_percent(sdc, "case")


def test_cpu_seconds():
    text = "Command exited with non-zero status 2\nflow_cpu_seconds = 412.50 37.25\n"
    assert flow_reports.cpu_seconds(text, "case") == pytest.approx(449.75)
    with pytest.raises(FlowReportError):
        flow_reports.cpu_seconds("elapsed 3:00\n", "case")


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowReportError):
        flow_reports.read_report(tmp_path / "final_timing.rpt")
    (tmp_path / "empty.rpt").write_text("\n")
    with pytest.raises(FlowReportError):
        flow_reports.read_report(tmp_path / "empty.rpt")


# ------------------------------------------------------------------------------
# Limits of the flow rows
# ------------------------------------------------------------------------------

LIMITS = """
kind = "models"

[[spec]]
name   = "flow_violations"
figure = "flow.route_violations"
max    = 0

[[spec]]
name   = "flow_serial_clock"
figure = "flow.serial_clock_ghz"
min    = 2.0

[[spec]]
name   = "flow_derate"
figure = "flow.derate_pct"
min    = 5

[[spec]]
name   = "decision_window"
figure = "window.window_min_ps"
min    = 120
"""


def test_known_limits():
    limits = flow_reports.spec_limits(LIMITS, "flow", "case")
    assert limits == {"route_violations": ("flow_violations", None, 0),
                      "serial_clock_ghz": ("flow_serial_clock", 2.0, None),
                      "derate_pct": ("flow_derate", 5, None)}


@pytest.mark.parametrize("text", [
    LIMITS.replace('figure = "flow.', 'figure = "other.'),
    LIMITS.replace("max    = 0", ""),
    LIMITS.replace("flow.derate_pct", "flow.serial_clock_ghz"),
    LIMITS.replace("min    = 2.0", "min    = 2.0.0"),
])
def test_missing_or_garbled_limits_fail(text):
    with pytest.raises(FlowReportError):
        flow_reports.spec_limits(text, "flow", "case")


def test_failing_rows():
    limits = flow_reports.spec_limits(LIMITS, "flow", "case")
    passing = {"route_violations": 0, "serial_clock_ghz": 2.0, "derate_pct": 5.0,
               "cell_count": 9042}
    assert flow_reports.failing_rows(passing, limits) == []
    # A clock period typed ten times too long, and one violation left
    failing = {"serial_clock_ghz": 0.2, "route_violations": 1, "derate_pct": 5.0}
    failures = flow_reports.failing_rows(failing, limits)
    assert len(failures) == 2
    assert "flow_serial_clock" in failures[0] and "0.2" in failures[0]
    assert "flow_violations" in failures[1]
    assert flow_reports.failing_rows({"derate_pct": 4.999}, limits) != []
    assert flow_reports.failing_rows({"serial_clock_ghz": 20.0}, limits) == []


def test_synth_clock_report():
    # synth_clocks.rpt as flow/synth_clocks.tcl writes it, with the receive
    # serial period typed ten times too long
    text = ("== clocks\n"
            "Clock                   Period          Waveform\n"
            "----------------------------------------------------\n"
            "rx_clk2                5000.00        0.00   2500.00\n"
            "tx_clk2                 500.00        0.00    250.00\n"
            "rx_word_clk           10000.00        0.00   5000.00 (generated)\n"
            "tx_word_clk            1000.00        0.00    500.00 (generated)\n")
    clocks = flow_reports.parse_clocks(flow_reports.split_sections(text, "case")["clocks"], "case")
    serial = ("rx_clk2", "tx_clk2")
    word = ("rx_word_clk", "tx_word_clk")
    assert flow_reports.slowest_clock_ghz(clocks, serial, "case") == pytest.approx(0.2)
    assert flow_reports.slowest_clock_ghz(clocks, word, "case") == pytest.approx(0.1)
    assert flow_reports.slowest_clock_ghz(clocks, serial[::-1], "case") == pytest.approx(0.2)
