# ==============================================================================
# flow.py  logic through the asap7 flow, routed slacks and violations
# ==============================================================================
"""Runs flow/run_flow.sh in the bench's own folder one stage at a time and
prints the routed logic's figures: worst setup and hold slack over the slow
and fast corners with the SDC's derates, detailed-route violations, the
derate and the clocks as the flow read them, the cell count, the serial
clock trees' insertion delays and the flow's CPU time.

Each figure is read after the stage that makes it final: the clocks and the
derate after synthesis (no later stage changes the constraints), the
violations after routing, the slacks and cells after the final report. When
a final figure fails its row in signoff/gisdq.limits.toml, the bench prints
the figures read so far and stops there with exit 0, so that signoff judges
the failing figure without the later stages being paid for.

Run by signoff as a command bench with no corners. A flow that stops, a
missing report or a line that cannot be read ends with a message and exit 1.
"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import flow_reports  # noqa: E402
from measure.flow_reports import FlowReportError  # noqa: E402

RUN_FLOW = ROOT / "flow" / "run_flow.sh"
LIMITS = ROOT / "signoff" / "gisdq.limits.toml"

# As set in flow/config.mk and flow/gisdq_logic.sdc
CORNERS = ("slow", "fast")
SERIAL_CLOCKS = ("rx_clk2", "tx_clk2")
WORD_CLOCKS = ("rx_word_clk", "tx_word_clk")
DESIGN_FOLDER = Path("asap7") / "gisdq_logic" / "base"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")


class BenchError(Exception):
    pass


def run_stage(work, stage):
    log = work / "flow.log"
    with log.open("a") as output:
        try:
            done = subprocess.run([str(RUN_FLOW), str(work), stage], stdout=output,
                                  stderr=subprocess.STDOUT)
        except OSError as error:
            raise BenchError(f"run_flow.sh did not start: {error}") from None
    if done.returncode != 0:
        tail = [line for line in log.read_text().splitlines() if line.strip()][-3:]
        raise BenchError(f"run_flow.sh stopped in {stage} with exit {done.returncode}: "
                         + " | ".join(tail))


def folders(work):
    return (work / "reports" / DESIGN_FOLDER, work / "logs" / DESIGN_FOLDER,
            work / "results" / DESIGN_FOLDER)


def constraint_figures(clock_text, sdc_text, clock_source, sdc_source):
    """Derate and slowest serial and word clocks, in the bench's figure names."""
    sections = flow_reports.split_sections(clock_text, clock_source)
    if "clocks" not in sections:
        raise FlowReportError(f"{clock_source}: no 'clocks' section")
    clocks = flow_reports.parse_clocks(sections["clocks"], clock_source)
    return {
        "derate_pct": flow_reports.derate_percent(sdc_text, sdc_source),
        "serial_clock_ghz": flow_reports.slowest_clock_ghz(clocks, SERIAL_CLOCKS, clock_source),
        "word_clock_ghz": flow_reports.slowest_clock_ghz(clocks, WORD_CLOCKS, clock_source),
    }


def synth_figures(work):
    reports, _, results = folders(work)
    clock_path = reports / "synth_clocks.rpt"
    sdc_path = results / "1_synth.sdc"
    return constraint_figures(flow_reports.read_report(clock_path),
                              flow_reports.read_report(sdc_path), clock_path.name, sdc_path.name)


def route_figures(work):
    reports, logs, _ = folders(work)
    route_log = logs / "5_2_route.log"
    drc_report = reports / "5_route_drc.rpt"
    violations = flow_reports.route_violations(
        flow_reports.read_report(route_log),
        drc_report.read_text() if drc_report.is_file() else "", route_log.name)
    return {"route_violations": violations}


def finish_figures(work, early):
    reports, _, results = folders(work)
    timing_path = reports / "final_timing.rpt"
    timing_text = flow_reports.read_report(timing_path)
    timing = flow_reports.split_sections(timing_text, timing_path.name)
    final_sdc = results / "6_final.sdc"

    # The constraints judged after synthesis must be those of the routed design
    constraints = constraint_figures(timing_text, flow_reports.read_report(final_sdc),
                                     timing_path.name, final_sdc.name)
    for name, value in constraints.items():
        if value != early[name]:
            raise FlowReportError(f"{name} was {early[name]:.4g} after synthesis but "
                                  f"{value:.4g} in the final report")

    values = {
        "setup_slack_ps": flow_reports.worst_slack(timing, "setup", CORNERS, timing_path.name),
        "hold_slack_ps": flow_reports.worst_slack(timing, "hold", CORNERS, timing_path.name),
        "cell_count": flow_reports.parse_cells(timing, timing_path.name),
    }
    latency_path = reports / "clock_latency.rpt"
    latency = flow_reports.clock_latencies(
        flow_reports.split_sections(flow_reports.read_report(latency_path), latency_path.name),
        SERIAL_CLOCKS, CORNERS, latency_path.name)
    for (clock, corner), (low, high) in latency.items():
        values[f"{clock}_latency_{corner}_min_ps"] = low
        values[f"{clock}_latency_{corner}_max_ps"] = high
    return values


def cpu_figures(work, stages):
    values = {}
    total = 0.0
    for stage in stages:
        path = work / f"cpu_{stage}.txt"
        seconds = flow_reports.cpu_seconds(flow_reports.read_report(path), path.name)
        values[f"{stage}_cpu_minutes"] = seconds / 60.0
        total += seconds
    values["flow_cpu_minutes"] = total / 60.0
    return values


def print_figures(values):
    for name, value in values.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4g}")


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("not run by signoff: SIGNOFF_DIR unset")
    work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    work.mkdir(parents=True, exist_ok=True)
    (work / "flow.log").write_text("")
    limits = flow_reports.spec_limits(flow_reports.read_report(LIMITS), "flow", LIMITS.name)

    # Figures final after each stage
    readers = {"synth": synth_figures, "route": route_figures}
    values = {}
    done = []
    for stage in STAGES:
        run_stage(work, stage)
        done.append(stage)
        if stage == "finish":
            values.update(finish_figures(work, values))
        elif stage in readers:
            values.update(readers[stage](work))
        failures = flow_reports.failing_rows(values, limits)
        if failures and stage != STAGES[-1]:
            print(f"flow: stopped after {stage}, since " + "; ".join(failures), file=sys.stderr)
            break
    print_figures(values)
    print_figures(cpu_figures(work, done))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FlowReportError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
