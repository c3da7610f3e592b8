# ==============================================================================
# window.py  rx_top transient, stable window of the DFE decisions
# ==============================================================================
"""Runs rx_top alone on a PRBS7 pad stimulus whose transition bits land
inside the +-h1 band, and prints the shortest stable window of the four DFE
decisions d0..d3 at the inputs of rx_retime (design-review R2).

Cycles are cut by the clocks at the clk_buf outputs inside rx_top. Cycle n of
phase k starts at the n-th falling edge of CK_k, the T/H hold edge that opens
the mux latch, and lasts one 250 ps clock period. rx_retime captures d_k on
the falling edge of CK_(k+3 mod 4) that follows, 187.5 ps into the cycle.
The stable window of the cycle runs from the last vdd/2 crossing of d_k at or
before that capture edge to the first crossing after it, searched over the
whole record and capped at 250 ps. Cycles whose capture edge comes before
FILL, or less than a period before the end, are left out.

Run by signoff as a command bench, once per corner, in $SIGNOFF_DIR. Every
failure (a missing variable, an ngspice error or abort, a waveform that stops
short, a figure that cannot be measured) ends with a message and exit 1.
"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from lane import (CLOCK_PERIOD, EDGE_0_100, ERROR_PATTERN, MAX_STEP, UI,  # noqa: E402
                  LaneError, environment)
from measure import MeasureError, prbs, waves, window  # noqa: E402

# ------------------------------------------------------------------------------
# Bench constants
# ------------------------------------------------------------------------------

SIMULATED_UI = 48
RESET_RELEASE = 0.5e-9
FILL = RESET_RELEASE + CLOCK_PERIOD
SEED = 0x2D
SOURCE_RESISTANCE = 50.0
TERMINATION = 50.0

LEVELS = ["blocks/rx_phase.sp", "blocks/rx_top.sp"]
BENCH_PARTS = ["bench/clock_source.sp", "bench/pad.sp"]

# Vref code 16 puts vref at 0.7213 vddq, next to the POD mid-level.
VREF_CODE = 16
VREF_RATIO = 0.68 + 0.08 * VREF_CODE / 31

# h1 in trim codes. Bisection on one slicer behind rx_th at codes 106, 128 and
# 150 gave 2.2-2.3 mV a code on average at tt (schematic), so 18 codes put
# sp and sn about 40 mV either side of the slicer's own offset.
H1_CODES = 18
SP_CODE = 128 + H1_CODES
SN_CODE = 128 - H1_CODES

# Pad level of bit n is vref + PAD_OFFSET + sum of PAD_TAPS[j] * s(n-j), with
# s = +-1. The taps stand for a lossy channel: they invert the CTLE's symbol
# response at tt (1.52, -0.60, -0.04, -0.04 V/V a UI, fitted on this bench's
# own samples) for a 72 mV main cursor and 50 mV of h1 at the CTLE output, so
# that a bit after a transition lands inside the +-h1 band and a repeated bit
# well outside it. PAD_OFFSET centres the transition samples on the slicer
# band, whose middle sits 5-10 mV above zero at tt, and makes up for vref
# sitting a few millivolts above its DC level after the start.
PAD_TAPS = (0.0474, 0.0516, 0.0215, 0.0110, 0.0055)
PAD_OFFSET = 0.015

# Start of bit 0 at the pad, which puts the T/H hold edges at the centre of
# the typical CTLE output eye.
DATA_START = 40e-12


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def pad_levels(bits, vref):
    symbols = 2.0 * np.asarray(bits, dtype=float) - 1
    levels = np.full(symbols.size, vref + PAD_OFFSET)
    for delay, tap in enumerate(PAD_TAPS):
        earlier = np.concatenate((np.full(delay, symbols[0]), symbols[:symbols.size - delay]))
        levels += tap * earlier
    return levels


def source_levels(pad, vterm, rscale):
    """Source voltages that give the wanted pad levels against the termination."""
    termination = TERMINATION * rscale
    return (pad * (SOURCE_RESISTANCE + termination) - vterm * SOURCE_RESISTANCE) / termination


def pwl_levels(levels, start, period, edge=EDGE_0_100):
    """PWL points of a multi-level stream whose level n starts at start + n * period."""
    points = [(0.0, levels[0])]
    level = levels[0]
    for n, target in enumerate(levels):
        if target != level:
            t = start + n * period
            points.append((t - edge / 2, level))
            points.append((t + edge / 2, target))
            level = target
    return " ".join(f"{t:.4e} {v:.5f}" for t, v in points)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck_text(env, point, source, stop):
    lines = [f"* gisdq rx_top decision window at {env['SIGNOFF_CORNER']}",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}"]
    lines += [f".include {ROOT / path}" for path in LEVELS + BENCH_PARTS]

    # supplies
    lines += ["vdd_rx    vdd_rx    0 {vdd}",
              "vddq_rx   vddq_rx   0 {vddq}",
              "vterm     vterm     0 {vddq}",
              "vdd_bench vdd_bench 0 {vdd}",
              "vvss_bench vss_bench 0 0"]

    # forwarded clock phases
    for k, name in enumerate(["ck0", "ck90", "ck180", "ck270"]):
        delay = (k % 2) * UI
        lines.append(f"xsource_{name} {name} vdd_bench 0 clock_source "
                     f"delay={delay:.4e} inverted={k // 2}")

    # reset through a kit buffer
    lines.append(f"vrstb rstb_in 0 pwl(0 0 {RESET_RELEASE:.4e} 0 "
                 f"{RESET_RELEASE + EDGE_0_100:.4e} {{vdd}})")
    lines.append("xrstb vss_bench vdd_bench rstb_in rstb BUFx2_ASAP7_75t_R")

    # static codes
    code_nets = []
    for k in range(4):
        for kind, value in (("p", SP_CODE), ("n", SN_CODE)):
            for b in range(8):
                net = f"{kind}{k}_{b}"
                code_nets.append(net)
                level = "vdd_rx" if (value >> b) & 1 else "0"
                lines.append(f"rcode_{net} {net} {level} 1")
    for b in range(5):
        level = "vddq_rx" if (VREF_CODE >> b) & 1 else "0"
        lines.append(f"rvref_{b} v{b} {level} 1")
    lines.append("rcal cal 0 1")

    # pad source and pad capacitance
    lines.append(f"vdata data 0 pwl({pwl_levels(source, DATA_START, UI)})")
    lines.append(f"rdata data rx_pad {SOURCE_RESISTANCE:g}")
    lines.append("xrx_pad rx_pad 0 rx_pad")

    # capture flops on the demux outputs
    for i in range(8):
        lines.append(f"xcapture_{i} 0 vdd_bench rx_clk2 q{i} qn_{i} DFFHQNx1_ASAP7_75t_R")

    # device under test
    ports = ["rx_pad", "ck0", "ck90", "ck180", "ck270", "rstb", "cal"]
    ports += [f"v{b}" for b in range(5)] + code_nets
    ports += [f"q{i}" for i in range(8)] + ["rx_clk2", "vdd_rx", "vddq_rx", "vterm", "0"]
    lines.append("xdut " + " ".join(ports) + " rx_top")

    # The Vref decap and the rx_bias loop take several nanoseconds to settle
    # from zero under uic, so both start at their DC operating point.
    for node, value in point.items():
        lines.append(f".ic v({node})={value:.6f}")

    probes = ["v(xdut.ctlep)", "v(xdut.ctlen)", "v(xdut.vref)", "v(xdut.nbias)", "v(rx_pad)"]
    probes += [f"v(xdut.ck_{k})" for k in range(4)]
    probes += [f"v(xdut.d{k})" for k in range(4)]
    # The kit flip-flops have no DC operating point, so the transient starts
    # from zero with uic; KLU and the looser vntol and abstol keep the kit
    # cells' parasitic nodes to about three Newton iterations a time point.
    lines += [".options klu vntol=1e-5 abstol=1e-10",
              f".tran 0.5p {stop:.4e} 0 {MAX_STEP:.0e} uic",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=7",
              "run",
              "wrdata window.txt " + " ".join(probes),
              "rusage all",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def run_ngspice(folder, name, deck):
    """Runs one deck in $SIGNOFF_DIR; returns its log text and CPU seconds."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    text = log.read_text(errors="replace")
    found = [line.strip() for line in text.splitlines() if ERROR_PATTERN.search(line)]
    if done.returncode != 0 or found:
        raise LaneError(f"ngspice failed (exit {done.returncode}): {found[:3]}; see {log}")
    return text, cpu


def operating_point(folder, env):
    """Settled nbias and vref from a DC run of rx_bias and rx_vref alone."""
    codes = " ".join("vddq" if (VREF_CODE >> b) & 1 else "0" for b in range(5))
    lines = [f"* gisdq window front-end operating point at {env['SIGNOFF_CORNER']}",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             "vdd  vdd  0 {vdd}",
             "vddq vddq 0 {vddq}",
             "xbias nbias vdd 0 rx_bias",
             f"xvref vref vddq 0 {codes} rx_vref",
             ".control",
             "op",
             "print v(nbias) v(vref)",
             "quit",
             ".endc",
             ".end"]
    text, cpu = run_ngspice(folder, "window_op", "\n".join(lines) + "\n")
    point = {}
    for node in ("nbias", "vref"):
        match = re.search(rf"^v\({node}\)\s*=\s*(\S+)", text, re.M)
        if not match:
            raise LaneError(f"operating point lacks v({node}); see {folder / 'window_op.log'}")
        point[f"xdut.{node}"] = float(match.group(1))
    return point, cpu


def transient(folder, deck, stop):
    output = folder / "window.txt"
    output.unlink(missing_ok=True)
    _, cpu = run_ngspice(folder, "window", deck)
    # An abort can still exit 0, so the waveform must reach the stop time.
    data = waves.read_wrdata(output)
    if data["time"][-1] < stop * 0.999:
        raise LaneError(f"transient stopped at {data['time'][-1]:.4g} s of {stop:.4g} s; "
                        f"see {folder / 'window.log'}")
    return data, cpu


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def measure(env, data, bits):
    vdd = float(env["SIGNOFF_VDD"])
    time = data["time"]
    end = time[-1]
    figures = {}

    # hold and capture edges
    falling = [window.crossings(time, waves.vector(data, f"v(xdut.ck_{k})"), vdd / 2, -1)
               for k in range(4)]
    holds, captures = [], []
    for k in range(4):
        hold = falling[k][falling[k] < end - CLOCK_PERIOD]
        capture = window.next_edges(hold, falling[(k + 3) % 4])
        kept = (capture > FILL) & (capture + CLOCK_PERIOD <= end)
        holds.append(hold[kept])
        captures.append(capture[kept])

    # CTLE samples and decisions in time order
    differential = data["v(xdut.ctlep)"] - data["v(xdut.ctlen)"]
    order = np.argsort(np.concatenate(holds))
    hold_all = np.concatenate(holds)[order]
    phase_all = np.concatenate([np.full(h.size, k) for k, h in enumerate(holds)])[order]
    capture_all = np.concatenate(captures)[order]
    samples = np.interp(hold_all, time, differential)
    decisions = np.array([np.interp(c, time, waves.vector(data, f"v(xdut.d{k})")) > vdd / 2
                          for c, k in zip(capture_all, phase_all)], dtype=np.uint8)

    # bit alignment on the sign of the CTLE samples
    signs = (samples > 0).astype(np.uint8)
    _, _, latency = prbs.align(bits, signs, minimum=signs.size)
    index = np.arange(signs.size) - latency
    if index[0] < 1 or index[-1] >= len(bits):
        raise MeasureError(f"samples align at latency {latency}, outside the {len(bits)} bits sent")
    sent = np.asarray(bits)[index]
    previous = np.asarray(bits)[index - 1]
    figures["decision_errors"] = int(np.count_nonzero(decisions != sent))
    figures["decisions_compared"] = int(decisions.size)

    # CTLE output levels by previous bit
    transition = sent != previous
    if transition.all() or not transition.any():
        raise MeasureError("the measured bits hold no mix of transitions and repeats")
    level = np.where(sent == 1, samples, -samples) * 1e3
    figures["ctle_transition_max_mv"] = float(np.max(np.abs(samples[transition])) * 1e3)
    figures["ctle_transition_min_mv"] = float(np.min(level[transition]))
    figures["ctle_repeat_min_mv"] = float(np.min(level[~transition]))

    # stable windows of d0..d3
    windows = [window.stable_windows(time, waves.vector(data, f"v(xdut.d{k})"), captures[k],
                                     vdd / 2, CLOCK_PERIOD, margin=0.2 * vdd)
               for k in range(4)]
    shortest = window.shortest_window(windows)
    figures["window_min_ps"] = shortest.length * 1e12
    figures["window_min_phase"] = shortest.phase
    for k in range(4):
        figures[f"window_d{k}_min_ps"] = float(np.min(windows[k]) * 1e12)
    figures["window_cycles"] = min(w.size for w in windows)
    return figures


def main():
    env = environment()
    if not os.environ.get("SIGNOFF_RSCALE"):
        raise LaneError("not run by signoff: SIGNOFF_RSCALE unset")
    env["SIGNOFF_RSCALE"] = os.environ["SIGNOFF_RSCALE"]
    folder = Path(env["SIGNOFF_DIR"])
    stop = SIMULATED_UI * UI
    bits = prbs.prbs7(SIMULATED_UI + 8, seed=SEED)
    vddq = float(env["SIGNOFF_VDDQ"])
    pad = pad_levels(bits, VREF_RATIO * vddq)
    source = source_levels(pad, vddq, float(env["SIGNOFF_RSCALE"]))
    point, cpu_point = operating_point(folder, env)
    data, cpu_transient = transient(folder, deck_text(env, point, source, stop), stop)
    figures = measure(env, data, bits)
    figures["simulated_ui"] = SIMULATED_UI
    figures["cpu_seconds"] = cpu_point + cpu_transient
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (LaneError, MeasureError, OSError, KeyError, ValueError) as error:
        print(f"window: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
