# ==============================================================================
# flow.py  logic through the asap7 flow, routed slacks and violations
# ==============================================================================
"""Runs flow/run_flow.sh in the bench's own folder and prints the routed
logic's figures: worst setup and hold slack over the slow and fast corners
with the SDC's derates, detailed-route violations, the derate and the
clocks as the flow read them, the cell count, the serial clock trees'
insertion delays and the flow's CPU time.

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

# As set in flow/config.mk and flow/gisdq_logic.sdc
CORNERS = ("slow", "fast")
SERIAL_CLOCKS = ("rx_clk2", "tx_clk2")
WORD_CLOCKS = ("rx_word_clk", "tx_word_clk")
DESIGN_FOLDER = Path("asap7") / "gisdq_logic" / "base"


class BenchError(Exception):
    pass


def run_flow(work):
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    with log.open("w") as output:
        try:
            done = subprocess.run([str(RUN_FLOW), str(work)], stdout=output,
                                  stderr=subprocess.STDOUT)
        except OSError as error:
            raise BenchError(f"run_flow.sh did not start: {error}") from None
    if done.returncode != 0:
        tail = [line for line in log.read_text().splitlines() if line.strip()][-3:]
        raise BenchError(f"run_flow.sh exited {done.returncode}: " + " | ".join(tail))


def figures(work):
    reports = work / "reports" / DESIGN_FOLDER
    logs = work / "logs" / DESIGN_FOLDER
    results = work / "results" / DESIGN_FOLDER

    timing_path = reports / "final_timing.rpt"
    timing = flow_reports.split_sections(flow_reports.read_report(timing_path), timing_path.name)
    setup = flow_reports.worst_slack(timing, "setup", CORNERS, timing_path.name)
    hold = flow_reports.worst_slack(timing, "hold", CORNERS, timing_path.name)
    if "clocks" not in timing:
        raise FlowReportError(f"{timing_path.name}: no 'clocks' section")
    clocks = flow_reports.parse_clocks(timing["clocks"], timing_path.name)
    cells = flow_reports.parse_cells(timing, timing_path.name)

    route_log = logs / "5_2_route.log"
    drc_report = reports / "5_route_drc.rpt"
    violations = flow_reports.route_violations(
        flow_reports.read_report(route_log),
        drc_report.read_text() if drc_report.is_file() else "", route_log.name)

    final_sdc = results / "6_final.sdc"
    derate = flow_reports.derate_percent(flow_reports.read_report(final_sdc), final_sdc.name)

    latency_path = reports / "clock_latency.rpt"
    latency = flow_reports.clock_latencies(
        flow_reports.split_sections(flow_reports.read_report(latency_path), latency_path.name),
        SERIAL_CLOCKS, CORNERS, latency_path.name)

    cpu = flow_reports.cpu_seconds(flow_reports.read_report(work / "flow_time.txt"),
                                   "flow_time.txt")

    values = {
        "setup_slack_ps": setup,
        "hold_slack_ps": hold,
        "route_violations": violations,
        "derate_pct": derate,
        "serial_clock_ghz": flow_reports.slowest_clock_ghz(clocks, SERIAL_CLOCKS,
                                                           timing_path.name),
        "word_clock_ghz": flow_reports.slowest_clock_ghz(clocks, WORD_CLOCKS, timing_path.name),
        "cell_count": cells,
    }
    for (clock, corner), (low, high) in latency.items():
        values[f"{clock}_latency_{corner}_min_ps"] = low
        values[f"{clock}_latency_{corner}_max_ps"] = high
    values["flow_cpu_minutes"] = cpu / 60.0
    return values


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("not run by signoff: SIGNOFF_DIR unset")
    work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    run_flow(work)
    for name, value in figures(work).items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FlowReportError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
