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

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import deck  # noqa: E402
from deck import CLOCK_PERIOD, EDGE_0_100, UI, DeckError  # noqa: E402
from measure import MeasureError, edges, prbs, waves, window  # noqa: E402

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
BENCH_PARTS = ["benches/parts/clock_source.sp", "benches/parts/pad.sp"]

# Vref code 16 puts vref at 0.7213 vddq, next to the POD mid-level.
VREF_CODE = 16
VREF_RATIO = 0.68 + 0.08 * VREF_CODE / 31

# h1 in trim codes. The dac bench measures about 1.8 mV a code near code 128
# at tt (schematic), so 22 codes put sp and sn about 40 mV either side of the
# slicer's own offset.
H1_CODES = 22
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

# Edge window of the fast corner, from each ck0 source start: at ff rx_clk2
# crosses half swing 46 to 48 ps in, and the capture flops draw their
# current from 36 to 138 ps in, on either edge of rx_clk2. The step is held
# at 1.5 ps there and takes 3 ps in the rest of the cycle
# (doc/notes/lane-fast-corner-step.md).
EDGES = deck.EdgeWindows(0.0, CLOCK_PERIOD, ((30e-12, 140e-12),))
KIT_CLOCKS = ["v(rx_clk2)"]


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


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck_text(env, bias, source, stop, max_step):
    lines = deck.header_lines(env, "gisdq rx_top decision window", LEVELS + BENCH_PARTS)

    # supplies
    lines += ["vdd_rx    vdd_rx    0 {vdd}",
              "vddq_rx   vddq_rx   0 {vddq}",
              "vterm     vterm     0 {vddq}",
              "vdd_bench vdd_bench 0 {vdd}"]

    lines += deck.clock_lines(0.0)
    lines += deck.reset_lines(RESET_RELEASE)

    # static codes
    lines += deck.code_lines({f"{kind}{k}": code for k in range(4)
                              for kind, code in (("p", SP_CODE), ("n", SN_CODE))})
    lines += deck.vref_lines(VREF_CODE)
    lines.append("rcal cal 0 1")

    # pad source and pad capacitance
    lines.append(f"vdata data 0 pwl({deck.pwl_levels(source, DATA_START, UI, level_digits=5)})")
    lines.append(f"rdata data rx_pad {SOURCE_RESISTANCE:g}")
    lines.append("xrx_pad rx_pad 0 rx_pad")

    # capture flops on the demux outputs
    for i in range(8):
        lines.append(f"xcapture_{i} 0 vdd_bench rx_clk2 q{i} qn_{i} DFFHQNx1_ASAP7_75t_R")

    # device under test
    ports = ["rx_pad"] + deck.PHASES + ["rstb", "cal"]
    ports += [f"v{b}" for b in range(5)] + deck.slicer_nets()
    ports += [f"q{i}" for i in range(8)] + ["rx_clk2", "vdd_rx", "vddq_rx", "vterm", "0"]
    lines.append("xdut " + " ".join(ports) + " rx_top")
    lines.append(f".ic v(xdut.nbias)={bias['nbias']:.6f} v(xdut.vref)={bias['vref']:.6f}")

    probes = ["v(xdut.ctlep)", "v(xdut.ctlen)", "v(xdut.vref)", "v(xdut.nbias)", "v(rx_pad)"]
    probes += [f"v(xdut.ck_{k})" for k in range(4)]
    probes += [f"v(xdut.d{k})" for k in range(4)] + KIT_CLOCKS
    lines.append(".save " + " ".join(probes))
    lines += deck.transient_lines(stop, max_step)
    lines += [".control"] + deck.control_lines(max_step)
    lines += ["set wr_singlescale",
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
# Figures
# ------------------------------------------------------------------------------

def measure(env, data, bits):
    vdd = float(env["SIGNOFF_VDD"])
    time = data["time"]
    end = time[-1]
    figures = {}

    # hold and capture edges
    falling = [edges.falling_edges(time, waves.vector(data, f"v(xdut.ck_{k})"), vdd / 2)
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
    env = deck.environment()
    folder = Path(env["SIGNOFF_DIR"])
    stop = SIMULATED_UI * UI
    bits = prbs.prbs7(SIMULATED_UI + 8, seed=SEED)
    vddq = float(env["SIGNOFF_VDDQ"])
    pad = pad_levels(bits, VREF_RATIO * vddq)
    source = source_levels(pad, vddq, float(env["SIGNOFF_RSCALE"]))
    bias, cpu_bias = deck.bias_point(env, folder, VREF_CODE)
    data, cpu_transient, step = deck.run_transient_steps(
        folder, "window", lambda max_step: deck_text(env, bias, source, stop, max_step), stop,
        deck.whole_deck_steps(env, EDGES))
    deck.check_clock_edges(data, KIT_CLOCKS, float(env["SIGNOFF_VDD"]) / 2, step, "window")
    figures = measure(env, data, bits)
    figures["simulated_ui"] = SIMULATED_UI
    figures["deck_step_ps"] = step.limit * 1e12
    figures["deck_edge_step_ps"] = step.finest * 1e12
    figures["cpu_seconds"] = cpu_bias + cpu_transient
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (DeckError, MeasureError, OSError, KeyError, ValueError) as error:
        print(f"window: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
