# ==============================================================================
# lane.py  whole-lane transistor transient, read and write PRBS7
# ==============================================================================
"""Writes the transistor deck of the whole slice, runs it in ngspice and
prints the lane's figures as `name = number` lines.

Run by signoff as a command bench, once per corner, in $SIGNOFF_DIR. Every
failure (a missing variable, an ngspice error or abort, a waveform that stops
short, a measurement that cannot be made) ends with a message and exit 1.
"""

import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, energy, eye, prbs, waves  # noqa: E402

# ------------------------------------------------------------------------------
# Lane constants
# ------------------------------------------------------------------------------

UI = 62.5e-12
CLOCK_PERIOD = 4 * UI
WORD_PERIOD = 8 * UI
SIMULATED_UI = 200
READ_SEED = 0x7F
WRITE_SEED = 0x35
EDGE_0_100 = 25e-12          # PWL edge of the bench data, 15 ps at 20-80 %
RESET_RELEASE = 0.5e-9
MAX_STEP = 1e-12
CODES_FILE = ROOT / "bench" / "lane_codes.toml"

LEVELS = ["blocks/rx_phase.sp", "blocks/rx_top.sp", "blocks/tx_top.sp", "blocks/gisdq.sp"]
BENCH_PARTS = ["bench/channel.sp", "bench/pad.sp", "bench/dram_driver.sp",
               "bench/dram_input.sp", "bench/clock_source.sp"]

ERROR_PATTERN = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
    r"interrupted due to error|Timestep too small|no such command|"
    r"^Undefined parameter|Unable to open input file|"
    r"^Too (few|many) parameters for subcircuit", re.M)


class LaneError(Exception):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_VDDQ"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise LaneError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def corner_codes(corner):
    table = tomllib.loads(CODES_FILE.read_text())
    if corner not in table:
        raise LaneError(f"{CODES_FILE.name} has no codes for corner {corner}")
    codes = table[corner]
    for key in ("vref", "offset_sp", "offset_sn", "h1"):
        if key not in codes:
            raise LaneError(f"{CODES_FILE.name} [{corner}] lacks {key}")
    return codes


def slicer_codes(codes):
    """Applied code of each slicer: OFFSET + H1 for sp, OFFSET - H1 for sn."""
    applied = {}
    for k in range(4):
        sp = codes["offset_sp"][k] + codes["h1"]
        sn = codes["offset_sn"][k] - codes["h1"]
        if not (0 <= sp <= 255 and 0 <= sn <= 255):
            raise LaneError(f"phase {k}: applied codes {sp}, {sn} saturate")
        applied[f"p{k}"] = sp
        applied[f"n{k}"] = sn
    return applied


# Delay of the forwarded clock phases against the read data, set once so that
# the T/H sampling edge sits at the centre of the typical eye at the CTLE
# output, and kept at every corner as a forwarded clock would be.
CLOCK_DELAY = 21e-12


def lane_timing():
    """Times of the stimulus and of the measurement windows, in seconds."""
    # A launch flop's D changes midway between the two ck0 rising edges that
    # can raise tx_clk2, so either divider parity leaves 125 ps each side.
    first_change = CLOCK_DELAY + 160e-12 + 2 * CLOCK_PERIOD * 3
    return {
        "clock_delay": CLOCK_DELAY,
        "read_start": 100e-12,
        "read_eye_after": 1.2e-9,
        "read_valid_after": RESET_RELEASE + 2.0e-9,
        "write_first_change": first_change,
        "write_valid_after": RESET_RELEASE + 2.5e-9,
        "energy_after": RESET_RELEASE + 1.5e-9,
    }


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def pwl_bits(bits, start, period, high, low, edge=EDGE_0_100):
    """PWL points of an NRZ stream whose bit n starts at start + n * period."""
    points = [(0.0, high if bits[0] else low)]
    level = points[0][1]
    for n, bit in enumerate(bits):
        target = high if bit else low
        if target != level:
            t = start + n * period
            points.append((t - edge / 2, level))
            points.append((t + edge / 2, target))
            level = target
    return " ".join(f"{t:.4e} {v:.4f}" for t, v in points)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck_text(env, codes, timing, read_bits, write_bits, stop, bias):
    vdd = float(env["SIGNOFF_VDD"])
    vddq = float(env["SIGNOFF_VDDQ"])
    applied = slicer_codes(codes)
    lines = [f"* gisdq lane at {env['SIGNOFF_CORNER']}",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}"]
    lines += [f".include {ROOT / path}" for path in LEVELS + BENCH_PARTS]

    # supplies
    lines += ["vdd_rx   vdd_rx   0 {vdd}",
              "vddq_rx  vddq_rx  0 {vddq}",
              "vterm    vterm    0 {vddq}",
              "vdd_tx   vdd_tx   0 {vdd}",
              "vddq_tx  vddq_tx  0 {vddq}",
              "vdd_bench vdd_bench 0 {vdd}",
              "vddq_dram vddq_dram 0 {vddq}"]

    # forwarded clock phases
    for k, name in enumerate(["ck0", "ck90", "ck180", "ck270"]):
        delay = timing["clock_delay"] + (k % 2) * UI
        lines.append(f"xsource_{name} {name} vdd_bench 0 clock_source "
                     f"delay={delay:.4e} inverted={k // 2}")

    # reset through a kit buffer
    lines.append(f"vrstb rstb_in 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + EDGE_0_100:.4e} {{vdd}})")
    lines.append("xrstb vss_bench vdd_bench rstb_in rstb BUFx2_ASAP7_75t_R")
    lines.append("vvss_bench vss_bench 0 0")

    # static codes
    code_nets = []
    for k in range(4):
        for kind in ("p", "n"):
            value = applied[f"{kind}{k}"]
            code_nets += [f"{kind}{k}_{b}" for b in range(8)]
            for b in range(8):
                level = "vdd_rx" if (value >> b) & 1 else "0"
                lines.append(f"rcode_{kind}{k}_{b} {kind}{k}_{b} {level} 1")
    for b in range(5):
        level = "vddq_rx" if (codes["vref"] >> b) & 1 else "0"
        lines.append(f"rvref_{b} v{b} {level} 1")
    lines.append("rcal cal 0 1")

    # read channel
    read_pwl = pwl_bits(read_bits, timing["read_start"], UI, vddq, 0.0)
    lines.append(f"vread read_data 0 pwl({read_pwl})")
    lines.append("xdriver read_data dram_pad vddq_dram 0 dram_driver")
    lines.append("xread_channel rx_pad dram_pad 0 channel")
    lines.append("xrx_pad rx_pad 0 rx_pad")

    # write channel
    lines.append("xtx_pad tx_pad 0 rx_pad")
    lines.append("xwrite_channel tx_pad dram_in 0 channel")
    lines.append("xdram_input dram_in vddq_dram 0 dram_input")

    # write launch flops
    words = len(write_bits) // 8
    for i in range(8):
        bits = [1 - write_bits[8 * w + i] for w in range(words)]
        pwl = pwl_bits(bits, timing["write_first_change"], WORD_PERIOD, vdd, 0.0)
        lines.append(f"vwrite_{i} wd_{i} 0 pwl({pwl})")
        lines.append(f"xlaunch_{i} 0 vdd_bench tx_clk2 wd_{i} wq_{i} DFFHQNx1_ASAP7_75t_R")
        lines.append(f"xbuffer_{i} 0 vdd_bench wq_{i} t{i} BUFx2_ASAP7_75t_R")

    # read capture flops
    for i in range(8):
        lines.append(f"xcapture_{i} 0 vdd_bench rx_clk2 q{i} qn_{i} DFFHQNx1_ASAP7_75t_R")

    # device under test
    ports = ["rx_pad", "tx_pad", "ck0", "ck90", "ck180", "ck270", "rstb", "cal"]
    ports += [f"v{b}" for b in range(5)] + code_nets
    ports += [f"q{i}" for i in range(8)] + ["rx_clk2"]
    ports += [f"t{i}" for i in range(8)] + ["tx_clk2"]
    ports += ["vdd_rx", "vddq_rx", "vterm", "vdd_tx", "vddq_tx", "0"]
    body = " ".join(ports)
    lines.append("xdut " + body + " gisdq")

    probes = ["v(xdut.xrx.ctlep)", "v(xdut.xrx.ctlen)", "v(rx_clk2)", "v(tx_clk2)",
              "v(dram_in)", "v(rx_pad)", "v(xdut.xrx.ck_0)"]
    probes += [f"v(qn_{i})" for i in range(8)]
    probes += ["i(vdd_rx)", "i(vddq_rx)", "i(vterm)", "i(vdd_tx)", "i(vddq_tx)"]
    # settled bias
    lines.append(f".ic v(xdut.xrx.nbias)={bias[0]:.5f} v(xdut.xrx.vref)={bias[1]:.5f}")

    # The kit flip-flops have no DC operating point, so the transient starts
    # from zero with uic. KLU is several times faster than Sparse here, and
    # vntol of 10 uV with abstol of 100 pA cut the Newton iterations from 11 to
    # 3 a time point on the kit cells' sub-femtofarad parasitic nodes.
    lines += [".options klu vntol=1e-5 abstol=1e-10",
              f".tran 0.5p {stop:.4e} 0 {MAX_STEP:.0e} uic",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=7",
              "run",
              "wrdata lane.txt " + " ".join(probes),
              "rusage all",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def bias_point(env, codes, folder):
    """DC levels of nbias and vref, so the lane starts with its bias settled.

    Under uic the replica bias loop and the 200 fF Vref decap take 6 ns and
    more to settle from zero, which shows as baseline wander at the CTLE
    output, so a separate operating point of rx_bias and rx_vref sets them."""
    vref_code = " ".join("vddq" if (codes["vref"] >> b) & 1 else "0" for b in range(5))
    deck = "\n".join([
        f"* gisdq lane bias point at {env['SIGNOFF_CORNER']}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        "vdd  vdd  0 {vdd}",
        "vddq vddq 0 {vddq}",
        "xbias nbias vdd 0 rx_bias",
        f"xvref vref vddq 0 {vref_code} rx_vref",
        ".control",
        "op",
        "let bias_nbias = v(nbias)",
        "let bias_vref = v(vref)",
        "print bias_nbias bias_vref",
        ".endc",
        ".end"]) + "\n"
    path = folder / "bias.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    found = [line for line in done.stdout.splitlines() if ERROR_PATTERN.search(line)]
    values = dict(re.findall(r"^(bias_\w+)\s*=\s*([-+0-9.eE]+)", done.stdout, re.M))
    if done.returncode != 0 or found or len(values) != 2:
        raise LaneError(f"bias point failed (exit {done.returncode}): {found[:2]}")
    return float(values["bias_nbias"]), float(values["bias_vref"])


def simulate(folder, deck, stop):
    path = folder / "lane.sp"
    path.write_text(deck)
    log = folder / "lane.log"
    output = folder / "lane.txt"
    output.unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    text = log.read_text(errors="replace")
    found = [line.strip() for line in text.splitlines() if ERROR_PATTERN.search(line)]
    if done.returncode != 0 or found:
        raise LaneError(f"ngspice failed (exit {done.returncode}): {found[:3]}; see {log}")
    # An abort can still exit 0, so the waveform must reach the stop time.
    data = waves.read_wrdata(output)
    if data["time"][-1] < stop * 0.999:
        raise LaneError(f"transient stopped at {data['time'][-1]:.4g} s of {stop:.4g} s; see {log}")
    return data, cpu


def rising_edges(time, value, threshold, after):
    above = value > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    crossing = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
    return crossing[crossing > after]


def best_phase(time, value, threshold, sent, start, stop):
    """Sampling phase in the middle of the widest error-free span, with its alignment."""
    phases = np.arange(0, UI, UI / 64)
    results = []
    for phase in phases:
        instants = np.arange(start + phase, stop - UI, UI)
        bits = prbs.sample_bits(time, value, instants, threshold)
        errors, compared, latency = prbs.align(sent, bits)
        results.append((errors, compared, latency, instants[0]))
    errors = np.array([r[0] for r in results])
    fewest = errors.min()
    # longest circular run at the fewest errors
    good = errors == fewest
    best_length, best_index = 0, int(np.argmin(errors))
    for i in range(len(phases)):
        length = 0
        while length < len(phases) and good[(i + length) % len(phases)]:
            length += 1
        if length > best_length:
            best_length, best_index = length, (i + length // 2) % len(phases)
    errors, compared, latency, first = results[best_index]
    # sent bit 0 sits where received index `latency` was sampled
    first_centre = first + latency * UI
    return errors, compared, first_centre


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def measure(env, data, timing, read_bits, write_bits, stop):
    vdd = float(env["SIGNOFF_VDD"])
    vddq = float(env["SIGNOFF_VDDQ"])
    time = data["time"]
    figures = {}

    # read stream through the capture flops
    edges = rising_edges(time, data["v(rx_clk2)"], vdd / 2, timing["read_valid_after"])
    edges = edges[edges + 0.5 * WORD_PERIOD < time[-1]]
    received = []
    for edge in edges:
        for i in range(8):
            level = np.interp(edge + 0.5 * WORD_PERIOD, time, data[f"v(qn_{i})"])
            received.append(0 if level > vdd / 2 else 1)
    errors, compared, _ = prbs.align(read_bits, received)
    figures["read_errors"] = errors
    figures["read_bits"] = compared

    # read eye at the CTLE output
    differential = data["v(xdut.xrx.ctlep)"] - data["v(xdut.xrx.ctlen)"]
    _, _, first_centre = best_phase(time, differential, 0.0, read_bits,
                                    timing["read_eye_after"], stop)
    covered = read_bits[:int((time[-1] - first_centre) / UI - 0.5)]
    read = eye.read_eye(time, differential, covered, first_centre, UI,
                        preamble_ui=int((timing["read_eye_after"] - first_centre) / UI) + 1)
    figures["read_eye_height_mv"] = read.height_mv
    figures["read_eye_width_ui"] = read.width_ui
    figures["read_eye_unconditioned_mv"] = read.unconditioned.height_mv
    figures["read_h1_mv"] = read.h1_mv

    # launch flop set-up and hold against tx_clk2
    launches = rising_edges(time, data["v(tx_clk2)"], vdd / 2, RESET_RELEASE)
    changes = timing["write_first_change"] + WORD_PERIOD * np.arange(len(write_bits) // 8)
    if launches.size == 0:
        raise LaneError("tx_clk2 never rises after reset")
    nearest = np.min(np.abs(launches[:, None] - changes[None, :]))
    if nearest < 60e-12:
        raise LaneError(f"write data changes {nearest * 1e12:.0f} ps from a tx_clk2 edge")
    figures["write_launch_margin_ps"] = nearest * 1e12

    # write stream at the DRAM input
    dram = data["v(dram_in)"]
    threshold = 0.5 * (np.percentile(dram[time > timing["write_valid_after"]], 95)
                       + np.percentile(dram[time > timing["write_valid_after"]], 5))
    errors, compared, first_centre = best_phase(time, dram, threshold, write_bits,
                                                timing["write_valid_after"], stop)
    figures["write_errors"] = errors
    figures["write_bits"] = compared
    covered = write_bits[:int((time[-1] - first_centre) / UI - 0.5)]
    written = eye.write_eye(time, dram, covered, first_centre, UI, threshold,
                            preamble_ui=int((timing["write_valid_after"] - first_centre) / UI) + 1)
    figures["write_eye_height_mv"] = written.height_mv
    figures["write_eye_width_ui"] = written.width_ui

    # energies over whole word clocks in steady state
    start = timing["energy_after"]
    stop_energy = start + np.floor((time[-1] - start) / WORD_PERIOD) * WORD_PERIOD
    def per_bit(source, volts):
        return energy.energy_per_bit(time, volts, data[f"i({source})"], start, stop_energy, UI)
    figures["rx_energy_pj_bit"] = per_bit("vdd_rx", vdd) + per_bit("vddq_rx", vddq)
    figures["term_energy_pj_bit"] = per_bit("vterm", vddq)
    figures["tx_energy_pj_bit"] = per_bit("vdd_tx", vdd) + per_bit("vddq_tx", vddq)
    return figures, read


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    corner = env["SIGNOFF_CORNER"]
    codes = corner_codes(corner)
    timing = lane_timing()
    read_bits = prbs.prbs7(SIMULATED_UI, seed=READ_SEED)
    write_bits = prbs.prbs7(SIMULATED_UI, seed=WRITE_SEED)
    stop = timing["read_start"] + SIMULATED_UI * UI
    bias = bias_point(env, codes, folder)
    deck = deck_text(env, codes, timing, read_bits, write_bits, stop, bias)
    data, cpu = simulate(folder, deck, stop)
    figures, read = measure(env, data, timing, read_bits, write_bits, stop)
    figures["simulated_bits"] = SIMULATED_UI
    figures["cpu_seconds"] = cpu
    figures["cpu_seconds_per_bit"] = cpu / SIMULATED_UI
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for (previous, current), mean in sorted(read.means_mv.items()):
        print(f"read_mean_p{previous}c{current}_mv = {mean:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (LaneError, MeasureError, OSError, KeyError, ValueError) as error:
        print(f"lane: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
