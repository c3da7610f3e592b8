# ==============================================================================
# model_parameters.py  block simulations behind the C++ model's parameters
# ==============================================================================
"""Characterises one corner for the C++ receiver model and writes its
parameter file, one `name = value` line each.

characterise(environment, folder) runs the decks in `folder` through the
signoff header and netlist and returns the parameters as a dict, where
`environment` maps SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER,
SIGNOFF_VDD and SIGNOFF_VDDQ to their values;
write_parameters(path, parameters) writes them. Run as a script under
signoff (or with the SIGNOFF_* variables set) it writes model.params in
$SIGNOFF_DIR, or in the folder given as its one argument.

Parameter names, units and meaning:

    corner                  corner name
    vdd, vddq               core and I/O supply (V)
    unit_interval_s         one UI (s)
    pulse_step_s            grid step of pulse_response_mv and dip_response (s)
    pulse_response_mv       differential CTLE output for one UI of a 1 among 0s,
                            linear part, from the bit's launch at the DRAM driver
                            (mV, one value a grid step)
    pulse_baseline_mv       fitted CTLE output with every bit 0 (mV)
    pulse_fit_residual_mv   largest misfit of the linear fit over the PRBS run (mV)
    pad_pulse_response_mv   pad voltage for one UI of a 1 among 0s, linear part,
                            fitted on the same run and grid as pulse_response_mv (mV)
    pad_pulse_baseline_mv   fitted pad voltage with every bit 0 (mV)
    pad_pulse_fit_residual_mv  largest misfit of the pad fit (mV)
    ctle_gain               DC gain of the CTLE transfer, pad to differential output
    ctle_zero_hz            zero of the CTLE transfer (Hz)
    ctle_pole1_hz, ctle_pole2_hz  poles of the CTLE transfer, lower first (Hz)
    ctle_delay_s            delay of the CTLE transfer (s)
    ctle_fit_residual_mv    largest misfit of the CTLE transfer that maps the pad
                            pulse onto pulse_response_mv (mV)
    ctle_fit_residual_late_mv  the same after the first two UIs, at most
                            CTLE_LATE_MISFIT_MV (mV)
    level_low_mv            settled CTLE output with the DRAM driving 0 (mV)
    level_high_mv           settled CTLE output with the DRAM driving 1 (mV)
    ctle_common_mode_v      CTLE output common mode with the DRAM driving 1 (V)
    vref_code_reference     rx_vref code of the pulse and level runs
    vref_low_v              rx_vref output at code 0 (V)
    vref_step_mv            mean rx_vref step a code (mV)
    vref_output_mv_per_code shift of the CTLE output mid-level a Vref code, DC gain
                            from pad to output times the Vref step (mV)
    dip_start_s             time of the first dip_response sample from the
                            sampling edge (s, negative: before it)
    dip_response            dip of the CTLE output a reconnecting T/H causes, as
                            a fraction of the output at the sampling edge
    dip_fraction            largest value of dip_response
    dip_time_constant_s     recovery of the dip from its largest value to 1/e (s)
    trim_bit_mv_0..7        threshold shift of each trim bit at the CTLE output (mV);
                            bits 0-4 share their measured sum in binary ratio, and
                            bits 0-6 are scaled together to add up to code 255
    trim_code_0_mv          threshold at code 0 against code 128 (mV)
    trim_code_255_mv        threshold at code 255 against code 128 (mV)
    trim_centre_mv          threshold at code 128, T/H and slicer together (mV)
    trim_decisions          slicer decisions simulated for the trim transfer
    slicer_offset_mv_0..7   lumped input-referred offset of each slicer (mV)
    noise_mv_rms            random noise at the sample (mV rms)
    jitter_ui_rms           random jitter of the sampling instant (UI rms)
    sst_pullup_ohm          tx_sst pull-up resistance with the pad at vddq/2
    sst_pulldown_ohm        tx_sst pull-down resistance with the pad at vddq/2
    cpu_seconds_<step>      CPU time of each step (s)
    cpu_seconds             CPU time of the characterisation (s)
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

from deck import (ERROR_PATTERN, DeckError, header_lines, printed_values,  # noqa: E402
                  pwl_bits, run_ngspice, run_transient)
from measure import MeasureError, model_fit, prbs  # noqa: E402

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

UI = 62.5e-12
GRID_POINTS = 64
EDGE_0_100 = 25e-12
PRBS_SEED = 0x7F
PRBS_BITS = 128
PRBS_START = 100e-12
FIT_AFTER = 1.0e-9
CURSORS = 40
VREF_REFERENCE = 16
NOISE_MV_RMS = 2.0
JITTER_UI_RMS = 0.01
SLICERS = 8

# The PRBS run takes a 3 ps step limit: against 2 ps it moved the fitted pulse
# response by 0.7 mV at most and the model eye by 0.1 mV and 0.014 UI at tt,
# for two thirds of the CPU time.
MAX_STEP_FRONT_END = 3e-12

# The CTLE's own delay, pad to output, is a few picoseconds; one UI bounds the fit.
CTLE_MAX_DELAY = UI

# Refuse a CTLE transfer that misses the output pulse by more than 10 mV
# after its first two UIs: that is about 4 % of the smallest transistor read
# eye (240 mV, lane at ff), well inside the model's 20 % row. The sets in
# ibis/ leave 3.3 to 3.8 mV.
CTLE_LATE_MISFIT_MV = 10.0

MAX_STEP_DIP = 0.5e-12
HOLD_LOADS = 20e-12

BENCH_PARTS = ["benches/parts/channel.sp", "benches/parts/pad.sp", "benches/parts/dram_driver.sp"]

ENVIRONMENT_NAMES = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
                     "SIGNOFF_VDD", "SIGNOFF_VDDQ"]


class CharacteriseError(Exception):
    pass


def signoff_environment():
    missing = [name for name in ENVIRONMENT_NAMES if not os.environ.get(name)]
    if missing:
        raise CharacteriseError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in ENVIRONMENT_NAMES}


# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

def read_front_end():
    """DRAM driver, read channel, pad, termination, rx_vref, rx_bias and rx_ctle."""
    return ["xdriver data dram_pad vddq 0 dram_driver",
            "xchannel dram_pad pad 0 channel",
            "xpad pad 0 rx_pad",
            "xterm pad vddq 0 rx_term",
            "xvref vref vddq 0 v0 v1 v2 v3 v4 rx_vref",
            "xbias nbias vdd 0 rx_bias",
            "xctle pad vref 0 ctlep ctlen nbias vdd 0 rx_ctle"]


def deck_start(env, title):
    lines = header_lines(env, f"gisdq model {title}", BENCH_PARTS)
    return lines + ["vdd  vdd  0 {vdd}",
                    "vddq vddq 0 {vddq}"]


def vref_code_sources(code):
    return [f"vcode{b} v{b} 0 {{{'vddq' if (code >> b) & 1 else 0}}}" for b in range(5)]


def front_end(env, hold=None):
    """Read channel into termination, rx_vref, rx_bias, rx_ctle and four T/H
    loads. T/H 0 and 1 track. T/H 2 and 3 track at the operating point and,
    when `hold` is a time, hold from then on through clocks with real edges.

    A T/H that holds at the operating point leaves its hold pair to leakage
    alone, which costs thousands of Newton iterations and settles the CTLE
    output several millivolts off, so every T/H tracks there."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = read_front_end() + ["xth0 ctlep ctlen vdd 0 0 holdp0 holdn0 vdd 0 rx_th",
                                "xth1 ctlep ctlen vdd 0 0 holdp1 holdn1 vdd 0 rx_th"]
    if hold is None:
        lines += ["xth2 ctlep ctlen vdd 0 0 holdp2 holdn2 vdd 0 rx_th",
                  "xth3 ctlep ctlen vdd 0 0 holdp3 holdn3 vdd 0 rx_th"]
        return lines
    lines += [f"vhold_clk hold_clk_source 0 pwl({clock_pwl([hold], True, vdd)})",
              f"rhold_clk hold_clk_source hold_clk {CLOCK_SOURCE_OHM}",
              f"vhold_clkb hold_clkb_source 0 pwl({clock_pwl([hold], False, vdd)})",
              f"rhold_clkb hold_clkb_source hold_clkb {CLOCK_SOURCE_OHM}",
              "xth2 ctlep ctlen hold_clk hold_clkb 0 holdp2 holdn2 vdd 0 rx_th",
              "xth3 ctlep ctlen hold_clk hold_clkb 0 holdp3 holdn3 vdd 0 rx_th"]
    return lines


# ------------------------------------------------------------------------------
# Levels and Vref transfer
# ------------------------------------------------------------------------------

def levels(env, folder):
    """Settled CTLE output at both data levels, and the rx_vref transfer.

    Two spare rx_vref at codes 0 and 31 sit beside the front end, so one
    operating point gives both ends of the transfer. A Vref code moves the
    CTLE output mid-level by the DC gain from pad to output times the step."""
    vddq = float(env["SIGNOFF_VDDQ"])
    lines = deck_start(env, "levels")
    lines += vref_code_sources(VREF_REFERENCE)
    lines.append(f"vdata data 0 {vddq}")
    lines += front_end(env)
    lines += ["xvref_low vref_low vddq 0 0 0 0 0 0 rx_vref",
              "xvref_high vref_high vddq 0 vddq vddq vddq vddq vddq rx_vref",
              ".control",
              "op",
              "let level_high = (v(ctlep) - v(ctlen)) * 1000",
              "let pad_high = v(pad) * 1000",
              "let common_mode = (v(ctlep) + v(ctlen)) / 2",
              "let vref_low = v(vref_low)",
              "let vref_high = v(vref_high)",
              "print level_high pad_high common_mode vref_low vref_high",
              "alter vdata dc=0",
              "op",
              "let level_low = (v(ctlep) - v(ctlen)) * 1000",
              "let pad_low = v(pad) * 1000",
              "print level_low pad_low",
              "quit",
              ".endc",
              ".end"]
    output, cpu = run_ngspice(folder, "model_levels", "\n".join(lines) + "\n")
    found = printed_values(output, ["level_high", "pad_high", "common_mode", "vref_low",
                                    "vref_high", "level_low", "pad_low"], "model_levels")
    swing = found["level_high"] - found["level_low"]
    pad_swing = found["pad_high"] - found["pad_low"]
    # A CTLE with its outputs exchanged swings negative; that is a valid
    # measurement and is kept, so only a dead swing is refused.
    if not (abs(swing) > 1.0 and pad_swing > 0):
        raise CharacteriseError(f"model_levels: CTLE output swing {swing:.4g} mV for a pad swing "
                                f"of {pad_swing:.4g} mV")
    step_mv = (found["vref_high"] - found["vref_low"]) / 31 * 1e3
    return {"level_low_mv": found["level_low"],
            "level_high_mv": found["level_high"],
            "ctle_common_mode_v": found["common_mode"],
            "vref_code_reference": VREF_REFERENCE,
            "vref_low_v": found["vref_low"],
            "vref_step_mv": step_mv,
            "vref_output_mv_per_code": -swing / pad_swing * step_mv}, cpu


# ------------------------------------------------------------------------------
# Pulse response
# ------------------------------------------------------------------------------

def pulse_response(env, folder):
    """Linear pulse response fitted to a PRBS7 run through the read channel."""
    vddq = float(env["SIGNOFF_VDDQ"])
    bits = prbs.prbs7(PRBS_BITS, seed=PRBS_SEED)
    stop = PRBS_START + PRBS_BITS * UI
    lines = deck_start(env, "pulse response")
    lines += vref_code_sources(VREF_REFERENCE)
    lines.append(f"vdata data 0 pwl({pwl_bits(bits, PRBS_START, UI, vddq, 0.0, digits=5)})")
    lines += front_end(env, hold=HOLD_LOADS)
    lines += [f".tran 0.5p {stop:.5e} 0 {MAX_STEP_FRONT_END:.1e}",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=7",
              "run",
              "wrdata model_pulse.txt v(ctlep) v(ctlen) v(pad)",
              "quit",
              ".endc",
              ".end"]
    data, cpu = run_transient(folder, "model_pulse", "\n".join(lines) + "\n", stop)
    differential = (data["v(ctlep)"] - data["v(ctlen)"]) * 1e3
    first_bit = int(np.ceil((FIT_AFTER - PRBS_START) / UI))
    pulse, baseline, residual = model_fit.fit_pulse_response(
        data["time"], differential, bits, PRBS_START, UI, first_bit, CURSORS, GRID_POINTS)

    # pad pulse and the CTLE transfer between the two
    pad_pulse, pad_baseline, pad_residual = model_fit.fit_pulse_response(
        data["time"], data["v(pad)"] * 1e3, bits, PRBS_START, UI, first_bit, CURSORS, GRID_POINTS)
    ctle = model_fit.fit_ctle_transfer(pad_pulse, pulse, UI / GRID_POINTS, CTLE_MAX_DELAY, UI,
                                       CTLE_LATE_MISFIT_MV)
    return {"pulse_response_mv": pulse,
            "pulse_baseline_mv": float(np.mean(baseline)),
            "pulse_fit_residual_mv": residual,
            "pad_pulse_response_mv": pad_pulse,
            "pad_pulse_baseline_mv": float(np.mean(pad_baseline)),
            "pad_pulse_fit_residual_mv": pad_residual,
            "ctle_gain": ctle["gain"],
            "ctle_zero_hz": ctle["zero_hz"],
            "ctle_pole1_hz": ctle["pole1_hz"],
            "ctle_pole2_hz": ctle["pole2_hz"],
            "ctle_delay_s": ctle["delay_s"],
            "ctle_fit_residual_mv": ctle["residual"],
            "ctle_fit_residual_late_mv": ctle["residual_late"]}, cpu


# ------------------------------------------------------------------------------
# Reconnect dip
# ------------------------------------------------------------------------------

# Cycle of the dip run: the T/H that reconnects tracks, holds, has its hold
# pair shorted and reconnects at RECONNECT, while the T/H that samples then
# holds from the same edge. One more tracks and one holds throughout, as in
# the four-phase receiver at that instant.
DIP_TRACK_END = 40e-12
DIP_RESET_START = 80e-12
RECONNECT = 150e-12
DIP_STOP = RECONNECT + 2.25 * UI
CLOCK_SOURCE_OHM = 50


def clock_pwl(edges, start_high, vdd):
    """PWL of a clock with 0-100 % ramps of EDGE_0_100 centred on `edges`."""
    level = vdd if start_high else 0.0
    points = [(0.0, level)]
    for edge in edges:
        target = 0.0 if level else vdd
        points.append((edge - EDGE_0_100 / 2, level))
        points.append((edge + EDGE_0_100 / 2, target))
        level = target
    return " ".join(f"{t:.5e} {v:.4f}" for t, v in points)


def reconnect_dip(env, folder):
    vdd = float(env["SIGNOFF_VDD"])
    vddq = float(env["SIGNOFF_VDDQ"])
    lines = deck_start(env, "reconnect dip")
    lines += vref_code_sources(VREF_REFERENCE)
    lines.append(f"vdata data 0 {vddq}")
    lines += read_front_end()
    lines += ["xtrack ctlep ctlen vdd 0 0 trackp trackn vdd 0 rx_th",
              "xhold ctlep ctlen hold_clk hold_clkb 0 holdp holdn vdd 0 rx_th"]

    # sampling and reconnecting T/H with their clocks and hold reset
    signals = {
        "hold_clk": clock_pwl([HOLD_LOADS], True, vdd),
        "hold_clkb": clock_pwl([HOLD_LOADS], False, vdd),
        "sample_clk": clock_pwl([RECONNECT], True, vdd),
        "sample_clkb": clock_pwl([RECONNECT], False, vdd),
        "reconnect_clk": clock_pwl([DIP_TRACK_END, RECONNECT], True, vdd),
        "reconnect_clkb": clock_pwl([DIP_TRACK_END, RECONNECT], False, vdd),
        "reconnect_rst": clock_pwl([DIP_RESET_START, RECONNECT], False, vdd),
    }
    for net, pwl in signals.items():
        lines.append(f"v{net} {net}_source 0 pwl({pwl})")
        lines.append(f"r{net} {net}_source {net} {CLOCK_SOURCE_OHM}")
    lines += ["xsample ctlep ctlen sample_clk sample_clkb 0 samplep samplen vdd 0 rx_th",
              "xreconnect ctlep ctlen reconnect_clk reconnect_clkb reconnect_rst "
              "reconnectp reconnectn vdd 0 rx_th",
              f".tran 0.25p {DIP_STOP:.5e} 0 {MAX_STEP_DIP:.1e}",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=7",
              "run",
              "wrdata model_dip.txt v(ctlep) v(ctlen) v(samplep) v(samplen)",
              "quit",
              ".endc",
              ".end"]
    data, cpu = run_transient(folder, "model_dip", "\n".join(lines) + "\n", DIP_STOP)
    differential = data["v(ctlep)"] - data["v(ctlen)"]
    before = 0.25
    shape, fraction, time_constant = model_fit.reconnect_dip(
        data["time"], differential, RECONNECT, UI, before=before, after=2.0, points=GRID_POINTS)
    return {"dip_start_s": -before * UI,
            "dip_response": shape,
            "dip_fraction": fraction,
            "dip_time_constant_s": time_constant}, cpu


# ------------------------------------------------------------------------------
# Slicer trim transfer
# ------------------------------------------------------------------------------

# One decision: rx_phase starts from zero under uic, tracks until TRIM_HOLD,
# its own clock chain starts the slicers, and the sp slicer's q is read at
# TRIM_STOP. The trim kick rides on the slicer clock edge, so the search runs
# on the whole phase rather than on a slicer clocked from the bench. An
# operating point of rx_phase needs gmin stepping for its latches, took half
# of each decision and left the trip points 9-21 mV below those found from
# zero, which agree within 1 mV with the dac bench's running rx_phase at codes
# 0 and 128 at tt. Bisection stops at a resolution that grows with the shift
# searched, and the five low bits are measured together.
TRIM_HOLD = 80e-12
TRIM_STOP = 200e-12
TRIM_MAX_STEP = 2e-12
LOW_BITS = 5
TRIM_LEVELS = ["blocks/rx_phase.sp"]

# Codes 128 and 0 have nothing to be predicted from, so each starts from a
# fixed bracket of four decisions: code 128 trips near 5 mV and code 0 242 to
# 250 mV below it at tt, ss and ff.
TRIM_CENTRE_MV = 16.0
TRIM_CODE_0_MV = (-280.0, -216.0)

# Every code after code 0 starts from a bracket of TRIM_BRACKET_MV about its
# trip point as predicted from those already found and the drawn binary
# weights, which costs three decisions at 4 mV when it holds. The prediction
# only places the bracket; the trip point still comes from decisions. The low
# bits start at their binary share of code 255. With 4.8 aF trim units they
# shifted 54 mV against that share's 60 mV at tt, inside the bracket, and
# every code took its three decisions at tt, ss and ff.
TRIM_BRACKET_MV = 32.0
LOW_BITS_SHARE = 1.0
TRIM_WIDENINGS = 3


def trim_resolution(shift_mv):
    """Bisection resolution (mV) for a trip point expected `shift_mv` from code 128."""
    return 2.0 if abs(shift_mv) < 50 else 4.0


def predicted_trip(code, thresholds, low_bits=LOW_BITS):
    """Expected trip point (mV) of `code`, one of model_fit.trim_codes after
    code 0, from the trip points in `thresholds` found before it.

    Code 255 mirrors code 0 about code 128 by 127 steps against 128, the low
    bits take LOW_BITS_SHARE of their binary share of code 255, and each
    higher bit weighs the bits below it, found so far, times 2**b / (2**b - 1).
    """
    low_code = 128 + (1 << low_bits) - 1
    bit = (code - 128).bit_length() - 1
    if code == 255:
        needed = [0]
    elif code == low_code:
        needed = [255]
    elif low_bits <= bit < 7 and code == 128 + (1 << bit):
        needed = [low_code] + [128 + (1 << b) for b in range(low_bits, bit)]
    else:
        raise CharacteriseError(f"model_trim: no prediction for code {code}")
    missing = [found for found in [128] + needed if found not in thresholds]
    if missing:
        raise CharacteriseError(f"model_trim: code {code} predicted before codes {missing}")

    centre = thresholds[128]
    if code == 255:
        return centre + (centre - thresholds[0]) * 127 / 128
    if code == low_code:
        return centre + LOW_BITS_SHARE * (thresholds[255] - centre) * ((1 << low_bits) - 1) / 127
    below = sum(thresholds[found] - centre for found in needed)
    return centre + below * (1 << bit) / ((1 << bit) - 1)


def trip_point(decides, low, high, resolution, widenings=TRIM_WIDENINGS):
    """Input (mV) at which `decides(input_mv)` turns true, bisected inside
    [low, high] until the bracket is no wider than `resolution`.

    The ends are not simulated. A search that never left one end means the
    trip point lies outside, and the search repeats on a bracket three times
    as wide about that end, at most `widenings` times."""
    for _ in range(widenings + 1):
        bottom, top = low, high
        while top - bottom > resolution:
            middle = (bottom + top) / 2
            if decides(middle):
                top = middle
            else:
                bottom = middle
        width = high - low
        if top == high:
            low, high = high - width, high + 2 * width
        elif bottom == low:
            low, high = low - 2 * width, low + width
        else:
            return (bottom + top) / 2
    raise CharacteriseError(f"model_trim: no trip point near {low:.4g}..{high:.4g} mV")


class Slicer:
    """One rx_phase in an interactive ngspice, driven at the CTLE output's
    common mode through the CTLE's load resistance. The sp slicer is
    searched; the sn slicer stays at code 128 as the T/H's other load."""

    MARK = "@@model-parameters-done"

    def __init__(self, env, folder, common_mode):
        vdd = float(env["SIGNOFF_VDD"])
        self.vdd = vdd
        lines = header_lines(env, "gisdq model slicer trim", TRIM_LEVELS)
        lines += ["vdd vdd 0 {vdd}",
                  f"vcommon common 0 {common_mode:.5f}",
                  "vinput input 0 0",
                  "einputp sourcep common input 0 0.5",
                  "einputn sourcen common input 0 -0.5",
                  "rsourcep sourcep inp {176*rscale}",
                  "rsourcen sourcen inn {176*rscale}",
                  "xphase inp inn clk clkb vdd c0 c1 c2 c3 c4 c5 c6 c7 "
                  "n0 n1 n2 n3 n4 n5 n6 n7 d db vdd 0 rx_phase"]
        lines += [f"vcode{b} c{b} 0 0" for b in range(8)]
        lines += [f"vcentre{b} n{b} 0 {vdd if (128 >> b) & 1 else 0}" for b in range(8)]
        clocks = {"clk": clock_pwl([TRIM_HOLD], True, vdd),
                  "clkb": clock_pwl([TRIM_HOLD], False, vdd)}
        for net, pwl in clocks.items():
            lines.append(f"v{net} {net}_source 0 pwl({pwl})")
            lines.append(f"r{net} {net}_source {net} {CLOCK_SOURCE_OHM}")
        lines.append(".end")
        self.path = folder / "model_trim.sp"
        self.path.write_text("\n".join(lines) + "\n")
        self.log = open(folder / "model_trim.log", "w")
        self.before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        self.process = subprocess.Popen(["ngspice", "-p", str(self.path)], cwd=folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True)
        self.command("set num_threads=1")
        self.decisions = 0

    def command(self, text):
        self.process.stdin.write(f"{text}\necho {self.MARK}\n")
        self.process.stdin.flush()
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise CharacteriseError(f"model_trim: ngspice ended during '{text}'; "
                                        f"see {self.log.name}")
            self.log.write(line)
            if line.strip() == self.MARK:
                break
            output.append(line)
        found = [line.strip() for line in output if ERROR_PATTERN.search(line)]
        if found:
            raise CharacteriseError(f"model_trim: ngspice failed on '{text}': {found[:2]}")
        return "".join(output)

    def set_code(self, code):
        for b in range(8):
            self.command(f"alter vcode{b} dc={self.vdd if (code >> b) & 1 else 0}")

    def decides_one(self, input_mv):
        self.command(f"alter vinput dc={input_mv * 1e-3:.6e}")
        self.command(f"tran 0.5p {TRIM_STOP:.4e} 0 {TRIM_MAX_STEP:.1e} uic")
        self.command("let q_final = v(xphase.qp)[length(v(xphase.qp)) - 1]")
        self.command("let qb_final = v(xphase.qp_b)[length(v(xphase.qp_b)) - 1]")
        output = self.command("print q_final qb_final")
        self.command("destroy all")
        self.decisions += 1
        return q_decision(output)

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=30)
        finally:
            self.log.close()
        return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - self.before


def q_decision(output):
    """Slicer decision from the printed final q and qb, which must differ.

    Near its trip point the slicer may still be resolving at the end of the
    run, so the sign of q - qb decides."""
    values = dict(re.findall(r"^(q_final|qb_final)\s*=\s*([-+0-9.eE]+)", output, re.M))
    if len(values) != 2:
        raise CharacteriseError(f"model_trim: q and qb not printed: {output.strip()[-200:]}")
    q, qb = float(values["q_final"]), float(values["qb_final"])
    if abs(q - qb) < 1e-3:
        raise CharacteriseError(f"model_trim: slicer undecided at the end (q {q:.4f} V, "
                                f"qb {qb:.4f} V)")
    return q > qb


def trim_thresholds(slicer):
    """Trip points (mV) of the codes of model_fit.trim_codes(LOW_BITS), found
    on `slicer` through its set_code(code) and decides_one(input_mv)."""
    def trip(code, low, high, resolution):
        slicer.set_code(code)
        return trip_point(slicer.decides_one, low, high, resolution)

    # centre and code 0; a trip point outside its bracket widens the bracket
    thresholds = {}
    centre = thresholds[128] = trip(128, -TRIM_CENTRE_MV, TRIM_CENTRE_MV, trim_resolution(0))
    thresholds[0] = trip(0, centre + TRIM_CODE_0_MV[0], centre + TRIM_CODE_0_MV[1],
                         trim_resolution(TRIM_CODE_0_MV[0]))
    if not thresholds[0] < centre:
        raise CharacteriseError(f"model_trim: code 0 trips at {thresholds[0]:.4g} mV, not "
                                f"below code 128 at {centre:.4g} mV")

    # code 255, the low bits together, and the higher bits alone
    for code in model_fit.trim_codes(LOW_BITS)[2:]:
        expected = predicted_trip(code, thresholds)
        thresholds[code] = trip(code, expected - TRIM_BRACKET_MV / 2,
                                expected + TRIM_BRACKET_MV / 2, trim_resolution(expected - centre))
    return thresholds


def trim_transfer(env, folder, common_mode):
    slicer = Slicer(env, folder, common_mode)
    try:
        thresholds = trim_thresholds(slicer)
    finally:
        cpu = slicer.close()

    weights, end_low, end_high = model_fit.trim_weights(thresholds, LOW_BITS)
    result = {f"trim_bit_mv_{b}": weights[b] for b in range(8)}
    result.update({"trim_code_0_mv": end_low,
                   "trim_code_255_mv": end_high,
                   "trim_centre_mv": thresholds[128],
                   "trim_decisions": slicer.decisions})
    return result, cpu


# ------------------------------------------------------------------------------
# SST driver
# ------------------------------------------------------------------------------

def sst_resistance(env, folder):
    vddq = float(env["SIGNOFF_VDDQ"])
    lines = deck_start(env, "SST driver")
    lines += ["vdin din 0 {vdd}",
              "vdinb dinb 0 0",
              f"vpad pad 0 {vddq / 2:.5f}",
              "xsst din dinb pad vddq vdd 0 tx_sst",
              ".control",
              "op",
              "let sst_up_current = i(vpad)",
              "print sst_up_current",
              "alter vdin dc=0",
              f"alter vdinb dc={env['SIGNOFF_VDD']}",
              "op",
              "let sst_down_current = i(vpad)",
              "print sst_down_current",
              "quit",
              ".endc",
              ".end"]
    output, cpu = run_ngspice(folder, "model_sst", "\n".join(lines) + "\n")
    found = printed_values(output, ["sst_up_current", "sst_down_current"], "model_sst")
    # i(vpad) is the current into the source's positive node, out of the pad
    pad_current_up = found["sst_up_current"]
    pad_current_down = found["sst_down_current"]
    return {"sst_pullup_ohm": model_fit.driver_resistance(vddq, vddq / 2, -pad_current_up, "up"),
            "sst_pulldown_ohm": model_fit.driver_resistance(vddq, vddq / 2, -pad_current_down,
                                                           "down")}, cpu


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

def characterise(environment, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parameters = {"corner": environment["SIGNOFF_CORNER"],
                  "vdd": float(environment["SIGNOFF_VDD"]),
                  "vddq": float(environment["SIGNOFF_VDDQ"]),
                  "unit_interval_s": UI,
                  "pulse_step_s": UI / GRID_POINTS}
    steps = {}
    for step in (levels, pulse_response, reconnect_dip, sst_resistance):
        found, steps[step.__name__] = step(environment, folder)
        parameters.update(found)
    found, steps["trim_transfer"] = trim_transfer(environment, folder,
                                                  parameters["ctle_common_mode_v"])
    parameters.update(found)
    for i in range(SLICERS):
        parameters[f"slicer_offset_mv_{i}"] = 0.0
    parameters["noise_mv_rms"] = NOISE_MV_RMS
    parameters["jitter_ui_rms"] = JITTER_UI_RMS
    for name, seconds in steps.items():
        parameters[f"cpu_seconds_{name}"] = seconds
    parameters["cpu_seconds"] = sum(steps.values())
    return parameters


def format_value(value):
    if isinstance(value, str):
        return value
    if isinstance(value, (list, tuple, np.ndarray)):
        return " ".join(f"{float(item):.6g}" for item in value)
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{float(value):.10g}"


def write_parameters(path, parameters):
    path = Path(path)
    lines = [f"# gisdq model parameters at {parameters.get('corner', '?')}",
             "# Written by benches/model_parameters.py from block simulations (schematic).",
             "# Names and units are listed in benches/model_parameters.py and model/parameters.h."]
    for name, value in parameters.items():
        lines.append(f"{name} = {format_value(value)}")
    path.write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """Reads a parameter file into {name: float, list of floats or str}."""
    parameters = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        if "=" not in text:
            raise CharacteriseError(f"{path}:{number}: not a 'name = value' line")
        name, value = (part.strip() for part in text.split("=", 1))
        fields = value.split()
        if not name or not fields:
            raise CharacteriseError(f"{path}:{number}: empty name or value")
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            if len(fields) != 1:
                raise CharacteriseError(f"{path}:{number}: non-numeric list") from None
            parameters[name] = fields[0]
            continue
        parameters[name] = numbers if len(numbers) > 1 else numbers[0]
    return parameters


def main():
    environment = signoff_environment()
    if len(sys.argv) > 1:
        folder = Path(sys.argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        raise CharacteriseError("no folder given and SIGNOFF_DIR unset")
    parameters = characterise(environment, folder)
    write_parameters(folder / "model.params", parameters)
    print(f"cpu_seconds = {parameters['cpu_seconds']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (CharacteriseError, DeckError, MeasureError, OSError, ValueError) as error:
        print(f"model_parameters: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
