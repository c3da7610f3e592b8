# ==============================================================================
# write_interface_sdc.py  flow I/O delays from the interface bench
# ==============================================================================
"""Reads the figures of the interface bench at ss and ff, as `make
interface` leaves them, and writes flow/interface_timing.sdc.

Both delays count from the rising edge of clk2 at the logic's port. q0..q7
are launched on the falling edge, so their input delay holds the measured
high time of rx_clk2 as well as the demux delay. The output delay of t0..t7
spans the window that tx_mux84 needs around the rising edge of tx_clk2,
which takes in the falling-edge flops of t0..t3 half a period earlier.
Every max is the larger of the two corners and every min the smaller.
"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CORNERS = ("ss", "ff")
FIGURES_FILE = "interface_figures.txt"
RUNS = Path("build")
OUTPUT = Path("flow") / "interface_timing.sdc"
LOGIC_SDC = Path("flow") / "gisdq_logic.sdc"
LOGIC_TOP = Path("rtl") / "gisdq_logic.sv"

CLOCK_PORTS = {"rx": "clk_rx_serial_i", "tx": "clk_tx_serial_i"}
DEFAULT_CLOCKS = {"rx": "rx_clk2", "tx": "tx_clk2"}
INPUT_PORT = "rx_stream_i"
OUTPUT_PORT = "tx_stream_o"
CLK2_PERIOD_PS = 500.0
PERIOD_TOLERANCE_PS = 1.0

FIGURES = ("rx_clk2_period_ps", "tx_clk2_period_ps", "q_delay_min_ps", "q_delay_max_ps",
           "q_change_min_ps", "q_change_max_ps", "t_required_before_rise_ps",
           "t_required_after_rise_ps")

LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
CREATE_CLOCK = re.compile(r"^\s*create_clock\b(.*)$", re.M)
CLOCK_NAME = re.compile(r"-name\s+\{?([\w\[\]]+)\}?")
CLOCK_PORT = re.compile(r"\[\s*get_ports\s+\{?\s*(\w+)\s*\}?\s*\]")


class WriterError(Exception):
    pass


def run_folder(runs, corner):
    return Path(runs) / f"interface-{corner}" / "spec" / "interface" / corner


def read_figures(path, corner):
    """Figures of one run; every line must be `name = value` and the run's
    corner must be `corner`."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WriterError(f"{path}: cannot read ({error.strerror}); run make interface") from None
    values, found_corner = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.match(line)
        if not match:
            raise WriterError(f"{path}:{number}: not a `name = value` line: {line!r}")
        name, value = match.groups()
        if name == "corner":
            found_corner = value
            continue
        try:
            values[name] = float(value)
        except ValueError:
            raise WriterError(f"{path}:{number}: {name} is not a number: {value!r}") from None
    if found_corner != corner:
        raise WriterError(f"{path}: run of corner {found_corner}, {corner} expected")
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise WriterError(f"{path}: no {', '.join(missing)}")
    for side in ("rx", "tx"):
        period = values[f"{side}_clk2_period_ps"]
        if abs(period - CLK2_PERIOD_PS) > PERIOD_TOLERANCE_PS:
            raise WriterError(f"{path}: {side}_clk2 period {period:g} ps, "
                              f"{CLK2_PERIOD_PS:g} ps expected")
    return values


def clock_names(logic_sdc):
    """Clock names on the serial clock ports of the logic's SDC, or the
    default names when that file does not exist yet."""
    path = Path(logic_sdc)
    if not path.is_file():
        return dict(DEFAULT_CLOCKS), False
    text = path.read_text()
    names = {}
    for options in CREATE_CLOCK.findall(text):
        name, port = CLOCK_NAME.search(options), CLOCK_PORT.search(options)
        if name and port:
            for side, clock_port in CLOCK_PORTS.items():
                if port.group(1) == clock_port:
                    names[side] = name.group(1)
    missing = [CLOCK_PORTS[side] for side in CLOCK_PORTS if side not in names]
    if missing:
        raise WriterError(f"{path}: no create_clock -name on port {', '.join(missing)}")
    return names, True


def check_ports(logic_top):
    path = Path(logic_top)
    try:
        text = path.read_text()
    except OSError as error:
        raise WriterError(f"{path}: cannot read ({error.strerror})") from None
    for port in (INPUT_PORT, OUTPUT_PORT):
        if not re.search(rf"\b(input|output)\b[^;,]*\b{port}\b", text):
            raise WriterError(f"{path}: no port {port}")


def delays(runs):
    """Input and output delays in ps, each with the corner that set it."""
    figures = {corner: read_figures(run_folder(runs, corner) / FIGURES_FILE, corner)
               for corner in CORNERS}

    def pick(name, choose, sign=1.0):
        corner = choose(CORNERS, key=lambda c: sign * figures[c][name])
        return sign * figures[corner][name], corner

    return {"input_max": pick("q_delay_max_ps", max),
            "input_min": pick("q_delay_min_ps", min),
            "output_max": pick("t_required_before_rise_ps", max),
            "output_min": pick("t_required_after_rise_ps", min, -1.0),
            "figures": figures}


def sdc_text(values, clocks, runs):
    folders = " and ".join(str(Path(runs) / f"interface-{corner}") for corner in CORNERS)
    rx, tx = clocks["rx"], clocks["tx"]
    input_max, input_max_corner = values["input_max"]
    input_min, input_min_corner = values["input_min"]
    output_max, output_max_corner = values["output_max"]
    output_min, output_min_corner = values["output_min"]
    figures = values["figures"]
    changes = ", ".join(f"{figures[c]['q_change_min_ps']:.1f} to {figures[c]['q_change_max_ps']:.1f} "
                        f"ps at {c}" for c in CORNERS)
    if output_min > 0:
        window = f"from {output_max:.1f} ps until {output_min:.1f} ps before"
    else:
        window = f"from {output_max:.1f} ps before until {-output_min:.1f} ps after"
    lines = [
        "# " + "=" * 78,
        "# interface_timing.sdc  I/O delays of the slice's stream ports",
        "# " + "=" * 78,
        "# Generated by scripts/write_interface_sdc.py (make interface) from the",
        f"# interface bench runs {folders} (schematic",
        "# rx_demux and tx_mux84). Do not edit by hand.",
        "#",
        f"# Delays in ps against the rising edge of {rx} and {tx}. Both clocks are",
        "# defined at the logic's ports, so the propagated latency of the logic's",
        "# clock tree is timed against these delays. Each max is the larger of the",
        "# two runs and each min the smaller; the run is named after each line.",
        "",
        f"# q0..q7 change {changes} after {rx} falls",
        f"set_input_delay  -clock {rx} -max {input_max:6.1f} "
        f"[get_ports {{{INPUT_PORT}[*]}}]  ;# {input_max_corner}",
        f"set_input_delay  -clock {rx} -min {input_min:6.1f} "
        f"[get_ports {{{INPUT_PORT}[*]}}]  ;# {input_min_corner}",
        "",
        f"# tx_mux84 needs t0..t7 stable {window} the rising edge of {tx}",
        f"set_output_delay -clock {tx} -max {output_max:6.1f} "
        f"[get_ports {{{OUTPUT_PORT}[*]}}]  ;# {output_max_corner}",
        f"set_output_delay -clock {tx} -min {output_min:6.1f} "
        f"[get_ports {{{OUTPUT_PORT}[*]}}]  ;# {output_min_corner}",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", default=str(RUNS), help="folder holding interface-ss and -ff")
    parser.add_argument("--logic-sdc", default=str(ROOT / LOGIC_SDC))
    parser.add_argument("--logic-top", default=str(ROOT / LOGIC_TOP))
    parser.add_argument("--output", default=str(ROOT / OUTPUT))
    arguments = parser.parse_args(argv)

    check_ports(arguments.logic_top)
    clocks, from_logic = clock_names(arguments.logic_sdc)
    values = delays(arguments.runs)
    Path(arguments.output).write_text(sdc_text(values, clocks, arguments.runs))
    source = arguments.logic_sdc if from_logic else "defaults, no logic SDC yet"
    print(f"{arguments.output}: clocks {clocks['rx']} and {clocks['tx']} ({source})")
    for name in ("input_max", "input_min", "output_max", "output_min"):
        value, corner = values[name]
        print(f"  {name:10s} {value:8.1f} ps  ({corner})")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except WriterError as error:
        print(f"write_interface_sdc: {error}", file=sys.stderr)
        sys.exit(1)
