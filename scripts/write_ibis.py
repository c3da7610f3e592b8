#!/usr/bin/env python3
# ==============================================================================
# write_ibis.py  ibis/gisdq.ibs from the ibis bench at three corners
# ==============================================================================
"""Runs `signoff sim signoff/gisdq.toml ibis` at tt, ss and ff, three at once,
and assembles ibis/gisdq.ibs from the tables and figures that each run left
in its folder. Usage: write_ibis.py [--jobs N] [--runs-only | --no-sim]

--no-sim assembles from the runs already in build/ibis; --runs-only stops
after the simulations.
"""

import argparse
import math
import subprocess
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ibis as bench  # noqa: E402
from measure import MeasureError, ibis_tables  # noqa: E402

CONFIG = "signoff/gisdq.toml"
RUNS = Path("build") / "ibis"
OUTPUT = ROOT / "ibis" / "gisdq.ibs"

# IBIS columns and the corners that fill them
COLUMNS = (("typ", "tt"), ("min", "ss"), ("max", "ff"))

# Vinl and Vinh lie this far either side of Vref at code 16, half the
# specification's 40 mV read eye height.
THRESHOLD_MARGIN = 0.020

FIGURES = ("rx_c_comp_ff", "rx_vref_v", "rx_termination_ohm", "rx_ctle_current_max_ua",
           "tx_c_comp_ff", "tx_pullup_ohm", "tx_pulldown_ohm", "tx_ramp_rise_dv_v",
           "tx_ramp_rise_dt_ps", "tx_ramp_fall_dv_v", "tx_ramp_fall_dt_ps")
CORNER_VALUES = ("vdd", "vddq", "temperature", "rscale", "cscale")
WAVEFORMS = (("rising", "gnd"), ("rising", "vddq"), ("falling", "gnd"), ("falling", "vddq"))

# Direction in which each table's current must run with its voltage column
MONOTONIC = {"rx_gnd_clamp": 1, "rx_power_clamp": -1, "tx_pulldown": 1, "tx_pullup": -1}

# The CTLE input conducts through its gates to Vref beyond the rails, so a GND
# clamp drawing less than this out of the pin at -vddq is a sweep that missed it.
CLAMP_CURRENT_MIN = 1e-6


class WriterError(Exception):
    pass


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_folder(runs, corner):
    return Path(runs) / corner / "spec" / "ibis" / corner


def simulate(corner, runs=RUNS):
    out = Path(runs) / corner
    done = subprocess.run(["signoff", "sim", CONFIG, "ibis", "--corner", corner, "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / out / "signoff.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise WriterError(f"ibis bench at {corner} failed (exit {done.returncode}); "
                          f"see {out / 'signoff.out'}")
    return done.stdout


# ------------------------------------------------------------------------------
# Corner data
# ------------------------------------------------------------------------------

def read_values(path, names):
    """`name = number` lines of a bench file, one for each name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WriterError(f"{path}: cannot read ({error.strerror})") from None
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        if not equals:
            raise WriterError(f"{path}:{number}: not a `name = value` line: {line.strip()[:60]}")
        values[name.strip()] = value.strip()
    result = {}
    for name in names:
        if name not in values:
            raise WriterError(f"{path}: no value for {name}")
        try:
            result[name] = float(values[name])
        except ValueError:
            raise WriterError(f"{path}: {name} = {values[name]} is not a number") from None
        if not math.isfinite(result[name]):
            raise WriterError(f"{path}: {name} = {values[name]} is not finite")
    corner = values.get("corner")
    return result, corner


def read_table(folder, name):
    path = Path(folder) / f"{name}.txt"
    try:
        columns = ibis_tables.read_columns(path, ["voltage", "current"])
    except MeasureError as error:
        raise WriterError(str(error)) from None
    rows = ibis_tables.grid()
    if columns["voltage"].shape != rows.shape or np.max(np.abs(columns["voltage"] - rows)) > 1e-9:
        raise WriterError(f"{path}: voltage rows differ from the table grid "
                          f"{rows[0]:g}..{rows[-1]:g} V in {ibis_tables.GRID_STEP:g} V steps")
    steps = np.diff(columns["current"]) * MONOTONIC[name]
    if np.any(steps < 0):
        at = columns["voltage"][int(np.argmax(steps < 0))]
        raise WriterError(f"{path}: current is not monotonic near {at:g} V")
    return columns["current"]


def read_waveform(folder, edge, fixture):
    path = Path(folder) / f"tx_{edge}_{fixture}.txt"
    try:
        columns = ibis_tables.read_columns(path, ["time", "voltage"])
    except MeasureError as error:
        raise WriterError(str(error)) from None
    time = columns["time"]
    count = int(round(bench.RECORD / bench.RECORD_STEP)) + 1
    expected = bench.RECORD_STEP * np.arange(count)
    if time.shape != expected.shape or np.max(np.abs(time - expected)) > 1e-15:
        raise WriterError(f"{path}: time rows differ from 0..{bench.RECORD * 1e12:g} ps "
                          f"in {bench.RECORD_STEP * 1e12:g} ps steps")
    voltage = columns["voltage"]
    if (voltage[-1] > voltage[0]) != (edge == "rising"):
        raise WriterError(f"{path}: a {edge} waveform runs from {voltage[0]:.4g} to "
                          f"{voltage[-1]:.4g} V")
    return voltage


def check_ground_clamp(folder, current, vddq, largest_ua):
    """The GND clamp must draw current out of the pin below ground, and its
    largest current must be the bench's rx_ctle_current_max_ua."""
    path = Path(folder) / "rx_gnd_clamp.txt"
    below = np.interp(-vddq, ibis_tables.grid(), current)
    if not below < -CLAMP_CURRENT_MIN:
        raise WriterError(f"{path}: {below * 1e6:.4g} uA at -vddq ({-vddq:g} V), the clamp "
                          f"must draw more than {CLAMP_CURRENT_MIN * 1e6:g} uA out of the pin")
    largest = np.max(np.abs(current)) * 1e6
    if not math.isclose(largest, largest_ua, rel_tol=1e-4):
        raise WriterError(f"{path}: largest current {largest:.6g} uA, the bench's "
                          f"rx_ctle_current_max_ua is {largest_ua:g}")


def load_corner(folder, corner):
    """Figures, corner values, I-V tables and waveforms of one ibis run."""
    folder = Path(folder)
    if not folder.is_dir():
        raise WriterError(f"{folder}: no ibis run at {corner}")
    figures, _ = read_values(folder / bench.FIGURES_FILE, FIGURES)
    values, named = read_values(folder / bench.CORNER_FILE, CORNER_VALUES)
    if named != corner:
        raise WriterError(f"{folder / bench.CORNER_FILE}: corner {named}, {corner} expected")
    for name in FIGURES:
        if not figures[name] > 0:
            raise WriterError(f"{folder / bench.FIGURES_FILE}: {name} = {figures[name]:g}, "
                              "a positive value expected")
    tables = {name: read_table(folder, name) for name in bench.TABLES}
    check_ground_clamp(folder, tables["rx_gnd_clamp"], values["vddq"],
                       figures["rx_ctle_current_max_ua"])
    waveforms = {key: read_waveform(folder, *key) for key in WAVEFORMS}
    return {"figures": figures, "corner": values, "tables": tables, "waveforms": waveforms}


# ------------------------------------------------------------------------------
# IBIS text
# ------------------------------------------------------------------------------

def triple(data, pick, form):
    """typ, min and max of one value, formatted, in one line."""
    return " ".join(form(pick(data[corner])) for _, corner in COLUMNS)


def figure_line(data, label, pick, form):
    return f"{label:<16}" + triple(data, pick, form).rstrip()


def extent_line(data, label, pick, form):
    """typ, then the smallest and largest over the corners, as IBIS wants for C_comp."""
    values = [pick(data[corner]) for _, corner in COLUMNS]
    typical = pick(data["tt"])
    return f"{label:<16}" + " ".join(form(v) for v in (typical, min(values),
                                                         max(values))).rstrip()


def range_lines(data):
    return ["[Temperature Range]  " + triple(data, lambda d: d["corner"]["temperature"],
                                             lambda t: f"{t:<8g}"),
            "[Voltage Range]      " + triple(data, lambda d: d["corner"]["vddq"],
                                             lambda v: f"{v:<8.3f}")]


def table_lines(data, name, voltages):
    lines = ["| voltage      I(typ)        I(min)        I(max)"]
    for n, v in enumerate(voltages):
        lines.append(f"{v:<12.4f} " + "  ".join(f"{data[c]['tables'][name][n]:12.4e}"
                                               for _, c in COLUMNS))
    return lines


def waveform_lines(data, edge, fixture):
    keyword = "[Rising Waveform]" if edge == "rising" else "[Falling Waveform]"
    supplies = {c: (0.0 if fixture == "gnd" else data[c]["corner"]["vddq"]) for _, c in COLUMNS}
    lines = [keyword,
             f"R_fixture = {bench.FIXTURE_OHM:g}",
             f"V_fixture = {supplies['tt']:.3f}",
             f"V_fixture_min = {supplies['ss']:.3f}",
             f"V_fixture_max = {supplies['ff']:.3f}",
             "| time         V(typ)        V(min)        V(max)"]
    count = len(data["tt"]["waveforms"][(edge, fixture)])
    for n in range(count):
        time = n * bench.RECORD_STEP
        lines.append(f"{time * 1e12:.1f}p".ljust(13) + "  ".join(
            f"{data[c]['waveforms'][(edge, fixture)][n]:12.5e}" for _, c in COLUMNS))
    return lines


def notes(data):
    def corner_text(corner):
        values = data[corner]["corner"]
        spread = (f"resistors {100 * (values['rscale'] - 1):+.0f} %, "
                  f"capacitors {100 * (values['cscale'] - 1):+.0f} %")
        if values["rscale"] == 1 and values["cscale"] == 1:
            spread = "nominal resistors and capacitors"
        return f"{corner} ({values['vddq']:.3f} V, {values['temperature']:g} C, {spread})"

    paragraphs = [
        "Pre-layout model. The schematic netlists carry estimated wire loads on "
        "every local net and were simulated on ASAP7 predictive models. No layout "
        "was extracted and no silicon was measured. No compliance with any "
        "standard is claimed.",

        f"The typ column is corner {corner_text('tt')}, min is "
        f"{corner_text('ss')} and max is {corner_text('ff')}. C_comp is the "
        "exception: as IBIS asks, its min and max columns hold the smallest and "
        "largest value over the three corners.",

        "The package and board are the project's own channel model "
        "(benches/parts/channel.sp, an RLGC ladder with 9 dB of loss at 8 GHz), "
        "not a vendor package. The package values are therefore zero, so that "
        "the channel is not counted twice. The pad and ESD capacitance of "
        "benches/parts/pad.sp, 200 fF at tt, is die capacitance and is inside "
        "C_comp of both models.",

        "C_comp is the imaginary part of the pin admittance at 8 GHz over 2 pi f, "
        "not a fitted capacitance. gisdq_rx is read with the pin at Vref, with "
        "rx_term, the CTLE input with its bias and Vref, and four track-and-holds "
        "as the CTLE load. gisdq_tx is the mean of the driver held high and held "
        "low.",

        "gisdq_rx has its 50 ohm termination to vddq (rx_term) inside the clamp "
        "tables. The termination current tracks vddq, so it forms the POWER "
        "clamp table. The CTLE input current, which flows beyond the rails "
        "through the series and shunt gates to Vref, forms the GND clamp table. "
        "Both tables span -vddq to 2 vddq and share no current, so their sum is "
        "the pin current. Vinl and Vinh lie "
        f"{THRESHOLD_MARGIN * 1e3:g} mV either side of Vref at code 16, as "
        "measured at each corner, which is half the specification's read eye "
        "height.",

        "gisdq_tx is the SST driver tx_sst with its pre-driver, held through "
        "1 ohm on din and dinb for the I-V tables. vdd equals vddq at every "
        "corner, so the voltage range serves both supplies. The schematic has no "
        "clamp devices and the models have no junction diodes, so there are no "
        "clamp tables. The ramp is taken from the rising waveform into 50 ohm to "
        "ground and the falling waveform into 50 ohm to vddq. Waveforms start at "
        "the bench source of the ck90 clock edge that launches the bit through "
        "tx_top, whose clock buffers also drive its mux and divider as on the "
        "die, so they include that delay.",
    ]
    lines = ["[Notes]"]
    for n, paragraph in enumerate(paragraphs):
        if n:
            lines.append("")
        lines += textwrap.wrap(paragraph, 76)
    return lines


def assemble(data):
    tt = data["tt"]
    rows = ibis_tables.grid()
    lines = [
        "|==============================================================================",
        "| gisdq.ibs  IBIS model of the gisdq DQ slice",
        "|==============================================================================",
        "| Generated by scripts/write_ibis.py (make ibis) from the ibis bench of",
        f"| {CONFIG}: `signoff sim {CONFIG} ibis --corner C --out",
        f"| {RUNS.as_posix()}/C` at C = tt, ss and ff (schematic). Do not edit by hand.",
        "|",
        "[IBIS Ver]      5.1",
        "[File Name]     gisdq.ibs",
        "[File Rev]      1.0",
        "[Source]        Transistor-level simulations of the gisdq schematic netlists",
        "                (benches/ibis.py) on ASAP7 predictive models, ngspice.",
    ]
    lines += notes(data)
    lines += [
        "[Disclaimer]    This model comes from simulations of a pre-layout design on",
        "                predictive models. It has not been checked against silicon.",
        "|",
        "|==============================================================================",
        "[Component]     gisdq",
        "[Manufacturer]  gisdq project",
        "[Package]",
        "| variable      typ           min           max",
        "R_pkg           0.0           0.0           0.0",
        "L_pkg           0.0nH         0.0nH         0.0nH",
        "C_pkg           0.0pF         0.0pF         0.0pF",
        "|",
        "[Pin]  signal_name  model_name",
        "1      dq_rx        gisdq_rx",
        "2      dq_tx        gisdq_tx",
        "3      vddq         POWER",
        "4      vss          GND",
        "|",
    ]

    # receive model
    def vref(d):
        return d["figures"]["rx_vref_v"]

    def capacitance(c):
        return f"{c:.2f}fF".ljust(13)

    def threshold(v):
        return f"{v:<13.4f}"

    lines += [
        "|==============================================================================",
        "[Model]         gisdq_rx",
        "Model_type      Input",
        f"Vinl = {vref(tt) - THRESHOLD_MARGIN:.4f}",
        f"Vinh = {vref(tt) + THRESHOLD_MARGIN:.4f}",
        "| variable      typ           min           max",
        extent_line(data, "C_comp", lambda d: d["figures"]["rx_c_comp_ff"], capacitance),
        "|",
        "[Model Spec]",
        "| subparameter  typ           min           max",
        figure_line(data, "Vinh", lambda d: vref(d) + THRESHOLD_MARGIN, threshold),
        figure_line(data, "Vinl", lambda d: vref(d) - THRESHOLD_MARGIN, threshold),
        "|",
    ]
    lines += range_lines(data)
    lines.append("[GND Clamp]")
    lines += table_lines(data, "rx_gnd_clamp", rows)
    lines.append("[POWER Clamp]")
    lines += table_lines(data, "rx_power_clamp", rows)
    lines += ["[Algorithmic Model]",
              "Executable Linux_gcc_64 gisdq_rx.so gisdq_rx.ami",
              "[End Algorithmic Model]",
              "|"]

    # transmit model
    def ramp_line(label, short):
        return figure_line(data, label, lambda d: (d["figures"][f"tx_ramp_{short}_dv_v"],
                                                   d["figures"][f"tx_ramp_{short}_dt_ps"]),
                           lambda r: f"{r[0]:.4f}/{r[1]:.3f}p".ljust(15))

    lines += [
        "|==============================================================================",
        "[Model]         gisdq_tx",
        "Model_type      Output",
        "Polarity        Non-Inverting",
        "| variable      typ           min           max",
        extent_line(data, "C_comp", lambda d: d["figures"]["tx_c_comp_ff"], capacitance),
        "|",
    ]
    lines += range_lines(data)
    lines.append("[Pulldown]")
    lines += table_lines(data, "tx_pulldown", rows)
    lines.append("[Pullup]")
    lines += table_lines(data, "tx_pullup", rows)
    lines += ["[Ramp]",
              "| variable      typ             min             max",
              ramp_line("dV/dt_r", "rise"),
              ramp_line("dV/dt_f", "fall"),
              f"R_load = {bench.FIXTURE_OHM:g}",
              "|"]
    for edge, fixture in WAVEFORMS:
        lines += waveform_lines(data, edge, fixture)
        lines.append("|")
    lines.append("[End]")
    return "\n".join(line.rstrip() for line in lines) + "\n"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def write(runs, output):
    data = {corner: load_corner(run_folder(runs, corner), corner) for _, corner in COLUMNS}
    text = assemble(data)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(text)
    return data


def main():
    parser = argparse.ArgumentParser(description="Writes ibis/gisdq.ibs from the ibis bench.")
    parser.add_argument("--jobs", type=int, default=3, help="corners simulated at once")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--no-sim", action="store_true", help="assemble from the runs in build/ibis")
    mode.add_argument("--runs-only", action="store_true", help="simulate, write nothing")
    args = parser.parse_args()

    try:
        if not args.no_sim:
            corners = [corner for _, corner in COLUMNS]
            with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
                for corner, output in zip(corners, pool.map(simulate, corners)):
                    print(output.strip().splitlines()[0] if output.strip() else f"ibis {corner}")
        if args.runs_only:
            return
        data = write(ROOT / RUNS, OUTPUT)
    except WriterError as error:
        raise SystemExit(f"write_ibis: {error}") from None
    for _, corner in COLUMNS:
        figures = data[corner]["figures"]
        print(f"{corner}: rx C_comp {figures['rx_c_comp_ff']:.1f} fF, tx C_comp "
              f"{figures['tx_c_comp_ff']:.1f} fF, pull-up {figures['tx_pullup_ohm']:.1f} ohm, "
              f"pull-down {figures['tx_pulldown_ohm']:.1f} ohm")
    print(f"wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
