# ==============================================================================
# offset.py  slicer offset before and after trim, 16 mismatch seeds
# ==============================================================================

import math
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

from deck import PipeSession  # noqa: E402
from measure import MeasureError, waves  # noqa: E402
from measure.mismatch import alter_lines, delvtrand, device_paths  # noqa: E402
from measure.offset import (CodeBracket, LevelSearch, hold_values, line_fit,  # noqa: E402
                            long_steps, mean_and_sigma, parse_values, quiet_windows,
                            shared_level, step_bound_module, worst)

# ------------------------------------------------------------------------------
# Bench constants
# ------------------------------------------------------------------------------

SEEDS = tuple(range(1, 17))
SLICERS = ("sp", "sn")
CLOCK_PERIOD = 250e-12
CLOCK_DELAY = 100e-12
# Each cycle pauses 140 ps after its ck source starts to fall. The slicers
# have decided by then at every corner, and a pad level set there has 130 ps
# to settle through the CTLE's slow tail before the next hold edge.
PAUSE_AFTER = 140e-12
# A slicer whose input lies within a few hundred microvolts of its trip can
# still be regenerating at the pause, at ss with doubled wire loads. Its
# output is then read once more this much later, when the set-reset latch
# has settled as the mux latch would see it, and only then called undecided.
# The next pad level and codes then go out this much later too, so in a
# cycle that reads twice the pad has about 90 ps, not 130 ps, to settle. The
# residual figures were measured with this timing.
RESOLVE_AFTER = 40e-12
# The hold edge feeds the clock through to the CTLE output, so the output is
# read this far ahead of the edge.
HOLD_LEAD = 10e-12
HOLD_LAG_LIMIT = 60e-12
CODE_BITS = 8
MIDDLE_CODE = 128
# Bracket widths at which a trip search ends, at the pad, as in the earlier
# searches from fixed spans.
RESIDUAL_WIDTH = 0.0004
RAW_WIDTH = 0.002
# The calibration leaves each slicer's threshold below the shorted level by
# less than one code step, at most 2.9 mV at the CTLE output with the 4.8 aF
# trim's steps, and the residual bracket starts there. It reaches 1.3 mV above the
# shorted level, since the CTLE output with the pad at Vref moves by some
# tenths of a millivolt as the copies leave calibration and load the shared
# Vref differently.
RESIDUAL_BELOW = 3.8e-3
RESIDUAL_ABOVE = 1.3e-3
SOURCE_RESISTANCE = 50.0
TERMINATION = 50.0
VREF_CODE = 16
TIME_STEP_LIMIT = 2e-12
MAX_CYCLES = 48
# Steps longer than TIME_STEP_LIMIT are taken only in the quiet part of each
# cycle, from QUIET_SETTLE after the latest pad step to QUIET_LEAD ahead of
# the next hold edge, where the pad level settles through the CTLE and the
# T/H tracks it; an error there reaches the slicers and the output read at
# the hold edge alike. Ending each window 6 ps early leaves two steps at the
# 2 ps limit before the clock source's corner, so that every step from there
# to the slicers' reset is the one the 2 ps run takes. The slicers' reset stalled the run at 8 ps,
# and 8 ps in the quiet part moved the levels by about a microvolt, enough
# to flip a decision at ss (doc/notes/frontend-offset-time-step.md).
QUIET_STEP_LIMIT = 4e-12
QUIET_SETTLE = 10e-12
QUIET_LEAD = 6e-12
STEP_BOUND = "offset_step_bound"

# Start points. The raw threshold of a slicer at code 128, at the CTLE
# output, follows the drawn threshold shifts of its input pair at -1.0 and
# of its latch pull-down pair at -0.53, on top of a shared part; those
# weights took the raw thresholds of the 32 slicers of the sixteen-seed run
# at tt to within 1.4 mV rms. With 4.8 aF trim units the fit of the codes
# found put the shared part at 5.7 to 6.3 mV and the code step at 2.46 to
# 2.52 mV over tt, ss and ff. The code searches start from that estimate,
# with 6.0 mV for the shared part, a code step of 2.1 to 2.9 mV and a
# further THRESHOLD_SPREAD either way, from the CTLE output that the copy's
# transfer gives with the pad at Vref, so that the first cycle already runs
# a trial code; the raw searches start from the same estimate once the
# shared part and the code step have been fitted to the codes found. A start
# point only sets where a search begins: a bracket that misses is widened,
# and every figure comes from the decisions.
START_WEIGHTS = {"ninput_p": -1.0, "ninput_n": 1.0, "nlatch_p_down": -0.53, "nlatch_n_down": 0.53}
START_SHARED = 6.0e-3
STEP_LOW = 2.1e-3
STEP_HIGH = 2.9e-3
THRESHOLD_SPREAD = 5e-3
RAW_SPREAD_FLOOR = 3e-3
# The brackets at the CTLE output become brackets at the pad through each
# copy's DC transfer with its mismatch, from operating points at these pad
# steps. Without mismatch the gain falls from 0.88 near Vref to 0.7 at 160 mV
# above it at tt, and the output peaks at 133 mV near 280 mV above it (115 mV
# near 240 mV at ss); a copy's tail mismatch moves that peak. Each pad step
# is then taken GAIN_SPREAD either way for a step that has not fully settled
# at the hold edge. At 2 % every trip of the runs at tt, ss and ff lay at
# least 2 mV (raw) and 0.8 mV (residual) at the pad inside its first bracket.
TRANSFER_PADS = (-0.32, -0.24, -0.16, -0.08, -0.04, 0.0, 0.04, 0.08, 0.12, 0.16, 0.2, 0.24,
                 0.28, 0.32)
GAIN_SPREAD = 0.02

BENCH_PARTS = ["benches/parts/clock_source.sp", "benches/parts/pad.sp"]

# Mismatch keys are the lane's device paths below the gisdq top, so that a
# seed here draws the values that the same seed draws in the lane's phase 0.
CTLE_KEYS = "xrx.xctle."
PHASE_KEYS = "xrx.xphase0."

ERROR_PATTERN = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
    r"interrupted due to error|Timestep too small|no such command|no such vector|"
    r"^Undefined parameter|Unable to open input file|"
    r"^Too (few|many) parameters for subcircuit")


class OffsetError(Exception):
    pass


# ------------------------------------------------------------------------------
# Environment and levels
# ------------------------------------------------------------------------------

def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_VDDQ", "SIGNOFF_RSCALE", "SIGNOFF_VT_SIGMA"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise OffsetError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def source_level(pad, vddq, rscale):
    """Source voltage that puts the pad at `pad` against the termination."""
    termination = TERMINATION * rscale
    return (pad * (SOURCE_RESISTANCE + termination) - vddq * SOURCE_RESISTANCE) / termination


def run_batch(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    found = [line.strip() for line in text.splitlines() if ERROR_PATTERN.search(line)]
    if done.returncode != 0 or found:
        raise OffsetError(f"ngspice failed (exit {done.returncode}): {found[:3]}; see {log}")
    return text


# Nets of one front end, named with its copy number behind the stem
COPY_NET = re.compile(r"^(x?[a-z_]*?[a-z])0(?=$|[._])")
SHARED_NETS = ("nbias", "vref", "ck", "ckb", "vdd", "vddq")


def reference_point(env, folder, centre, cal):
    """Node voltages of the offset deck at the start of its clock, from a DC
    run of one front end without mismatch, repeated for every copy."""
    middle = {(0, slicer): MIDDLE_CODE for slicer in SLICERS}
    deck = deck_text(env, {}, centre, 0.0, cal, middle, copies=1, reference=True)
    name = "offset_reference_cal" if cal else "offset_reference"
    text = run_batch(folder, name, deck)
    shared, front = {}, {}
    for node, value in re.findall(r"^(\S+)\s*=\s*(\S+)$", text, re.M):
        node = node.lower()
        if "#" in node or node.startswith("@"):
            continue
        try:
            volts = float(value)
        except ValueError:
            continue
        if node in SHARED_NETS or node.startswith(("xbias.", "xvref.")):
            shared[node] = volts
        elif COPY_NET.match(node) and not node.startswith("cal"):
            front[node] = volts
    found = {**shared, **front}
    missing = [node for node in ("nbias", "vref", "ctlep0", "holdp0") if node not in found]
    if missing:
        raise OffsetError(f"reference point lacks {', '.join(missing)}; see {name}.log")
    # nets held by sources take no initial condition
    point = {node: volts for node, volts in shared.items() if node not in ("vdd", "vddq")}
    for s in range(len(SEEDS)):
        for node, volts in front.items():
            point[COPY_NET.sub(lambda match: f"{match.group(1)}{s}", node)] = volts
    return point


def ctle_transfers(env, folder, centre, scale):
    """{seed index: (pad steps from Vref, differential CTLE outputs)} in volts
    of every copy's CTLE with its mismatch in mission mode, from operating
    points at TRANSFER_PADS, each up to its highest output."""
    vref_code = " ".join("vddq" if (VREF_CODE >> b) & 1 else "0" for b in range(5))
    lines = [f"* gisdq CTLE transfers at {env['SIGNOFF_CORNER']}",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}"]
    lines += [f".include {ROOT / path}" for path in BENCH_PARTS]
    lines += ["vdd vdd 0 {vdd}", "vddq vddq 0 {vddq}", "vcal cal 0 dc 0",
              f"xvref vref vddq 0 {vref_code} rx_vref", "xbias nbias vdd 0 rx_bias"]
    for s in range(len(SEEDS)):
        lines += [f"vpad{s} source{s} 0 dc {centre:.6f}",
                  f"rpad{s} source{s} pad{s} {SOURCE_RESISTANCE:g}",
                  f"xpad{s} pad{s} 0 rx_pad",
                  f"xterm{s} pad{s} vddq 0 rx_term",
                  f"xctle{s} pad{s} vref cal ctlep{s} ctlen{s} nbias vdd 0 rx_ctle"]
    lines += [".options klu", ".control"]
    files = [env["SIGNOFF_NETLIST"]]
    sigma = float(env["SIGNOFF_VT_SIGMA"])
    for s, seed in enumerate(SEEDS):
        lines += alter_lines(f"xctle{s}", "rx_ctle", files, seed, sigma, CTLE_KEYS)
    for i, pad in enumerate(TRANSFER_PADS):
        lines += [f"alter vpad{s} dc = {centre + scale * pad:.6f}" for s in range(len(SEEDS))]
        lines += ["op"]
        lines += [f"let transfer{s} = v(ctlep{s}) - v(ctlen{s})" for s in range(len(SEEDS))]
        lines += [f"echo @transfer{i} " + " ".join(f"$&transfer{s}" for s in range(len(SEEDS)))]
    lines += ["quit", ".endc", ".end"]
    text = run_batch(folder, "offset_transfer", "\n".join(lines) + "\n")
    found = {}
    for i in range(len(TRANSFER_PADS)):
        echoed = [line for line in text.splitlines() if line.startswith(f"@transfer{i} ")]
        if len(echoed) != 1:
            raise OffsetError(f"transfer point {i} echoed {len(echoed)} times; "
                              f"see offset_transfer.log")
        try:
            found[i] = parse_values(echoed[0], f"transfer{i}", len(SEEDS))
        except MeasureError as error:
            raise OffsetError(f"{error}; see offset_transfer.log") from None
    transfers = {}
    for s in range(len(SEEDS)):
        outputs = np.array([found[i][s] for i in range(len(TRANSFER_PADS))])
        transfers[s] = rising_part(np.array(TRANSFER_PADS), outputs, SEEDS[s])
    return transfers


def rising_part(pads, outputs, seed):
    """The transfer up to its highest output. Far above Vref the input pair
    leaves saturation and the output falls again."""
    falling = np.flatnonzero(np.diff(outputs) <= 0)
    end = falling[0] + 1 if falling.size else outputs.size
    if end <= int(np.argmin(np.abs(pads))) + 1:
        raise OffsetError(f"CTLE outputs {np.round(outputs * 1e3, 2)} mV of seed {seed} do "
                          f"not rise with the pad around Vref")
    return pads[:end], outputs[:end]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck_text(env, point, centre, stop, cal, codes, copies=len(SEEDS), reference=False):
    vdd = float(env["SIGNOFF_VDD"])
    lines = [f"* gisdq slicer offset at {env['SIGNOFF_CORNER']}",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}"]
    lines += [f".include {ROOT / path}" for path in BENCH_PARTS]

    # supplies and controls
    lines += ["vdd vdd 0 {vdd}",
              "vddq vddq 0 {vddq}"]

    # shared references, Vref code 16
    vref_code = " ".join("vddq" if (VREF_CODE >> b) & 1 else "0" for b in range(5))
    lines += [f"xvref vref vddq 0 {vref_code} rx_vref",
              "xbias nbias vdd 0 rx_bias",
              "cwire_vref vref 0 {cwire*cscale}",
              "cwire_nbias nbias 0 {cwire*cscale}"]

    # Phase ck starts high so that every T/H tracks from the start.
    lines += [f"xsource_ck ck vdd 0 clock_source delay={CLOCK_DELAY:.4e} inverted=1",
              f"xsource_ckb ckb vdd 0 clock_source delay={CLOCK_DELAY:.4e} inverted=0"]

    for s in range(copies):
        # pad source, pad, termination and CTLE
        # Each copy has its own cal, so that it leaves calibration as soon as
        # its own code search ends.
        lines += [f"vcal{s} cal{s} 0 dc {vdd if cal else 0:.4f}",
                  f"vpad{s} source{s} 0 dc {centre:.6f}",
                  f"rpad{s} source{s} pad{s} {SOURCE_RESISTANCE:g}",
                  f"xpad{s} pad{s} 0 rx_pad",
                  f"xterm{s} pad{s} vddq 0 rx_term",
                  f"xctle{s} pad{s} vref cal{s} ctlep{s} ctlen{s} nbias vdd 0 rx_ctle"]

        # Phase clocks, and the slicer clock two inverters behind the T/H's
        # clkb as in rx_phase.
        lines += [f"xck{s} ck ck{s} vdd 0 clk_buf",
                  f"xckb{s} ckb ckb{s} vdd 0 clk_buf",
                  f"xslicerck{s} ckb{s} slicerck{s} vdd 0 clk_buf"]

        # T/H and the slicer pair; the hold reset is not used
        lines.append(f"xth{s} ctlep{s} ctlen{s} ck{s} ckb{s} 0 holdp{s} holdn{s} vdd 0 rx_th")
        for slicer in SLICERS:
            nets = []
            for b in range(CODE_BITS):
                net = f"{slicer}{s}_{b}"
                nets.append(net)
                level = vdd if (codes[(s, slicer)] >> b) & 1 else 0.0
                lines.append(f"v{net} {net} 0 dc {level:.4f}")
            lines.append(f"x{slicer}{s} holdp{s} holdn{s} slicerck{s} " + " ".join(nets)
                         + f" q{slicer}{s} qb{slicer}{s} vdd 0 rx_slicer")

        # wire loads of the nets between blocks
        for net in ("ctlep", "ctlen", "ck", "ckb", "slicerck", "holdp", "holdn"):
            lines.append(f"cwire_{net}{s} {net}{s} 0 {{cwire*cscale}}")

    # The operating point starts from the DC point of one front end without
    # mismatch, with the SR latches held set. A start under uic instead
    # kicked the shared vref 80 mV off its level for the whole search.
    for node, value in point.items():
        lines.append(f".nodeset v({node})={value:.6f}")
    for s in range(copies):
        for slicer in SLICERS:
            if f"q{slicer}{s}" not in point:
                lines.append(f".ic v(q{slicer}{s})=0 v(qb{slicer}{s})={vdd:.4f}")
    if reference:
        lines += [".options klu", ".control", "op", "print all", "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    # ngspice holds one step limit for a whole run, and a source corner
    # restarts the step at a tenth of the last, so the 2 ps limit outside the
    # quiet windows comes from a device on ground that draws no current and
    # bounds the step by time; see quiet_step_bound.
    # Gear at a 3 ps limit or more, and the trapezoidal rule at 5 ps, stall
    # at the first slicer clock edge once several front ends share the deck.
    lines += [f".model {STEP_BOUND} {STEP_BOUND}",
              f"n{STEP_BOUND} 0 {STEP_BOUND}",
              ".options klu",
              f".tran 1p {stop:.4e} 0 {QUIET_STEP_LIMIT:.0e}",
              ".control",
              f"pre_osdi {STEP_BOUND}.osdi",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=7"]
    lines += mismatch_lines(env)
    lines.append("save " + " ".join(saved_vectors()))
    lines += ["echo @ready", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def quiet_step_windows():
    return quiet_windows(CLOCK_PERIOD, PAUSE_AFTER, RESOLVE_AFTER, QUIET_SETTLE, QUIET_LEAD)


def quiet_step_bound(folder):
    """Compiles the step-bound device of the search deck into `folder`."""
    source = folder / f"{STEP_BOUND}.va"
    source.write_text(step_bound_module(STEP_BOUND, CLOCK_DELAY, CLOCK_PERIOD,
                                        quiet_step_windows(), TIME_STEP_LIMIT,
                                        QUIET_STEP_LIMIT))
    log = folder / f"{STEP_BOUND}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["openvaf", source.name, "-o", f"{STEP_BOUND}.osdi"], cwd=folder,
                              stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0 or not (folder / f"{STEP_BOUND}.osdi").is_file():
        raise OffsetError(f"openvaf failed on {source.name} (exit {done.returncode}); see {log}")


def saved_vectors():
    saved = []
    for s in range(len(SEEDS)):
        saved += [f"v(ctlep{s})", f"v(ctlen{s})", f"v(ck{s})"]
        saved += [f"v(q{slicer}{s})" for slicer in SLICERS]
    return saved


def mismatch_lines(env):
    files = [env["SIGNOFF_NETLIST"]]
    sigma = float(env["SIGNOFF_VT_SIGMA"])
    lines = []
    for s, seed in enumerate(SEEDS):
        lines += alter_lines(f"xctle{s}", "rx_ctle", files, seed, sigma, CTLE_KEYS)
        lines += alter_lines(f"xth{s}", "rx_th", files, seed, sigma, PHASE_KEYS + "xth.")
        for slicer in SLICERS:
            lines += alter_lines(f"x{slicer}{s}", "rx_slicer", files, seed, sigma,
                                 PHASE_KEYS + f"x{slicer}.")
    return lines


# ------------------------------------------------------------------------------
# ngspice session
# ------------------------------------------------------------------------------

class Session(PipeSession):
    """ngspice in pipe mode, paused once a clock cycle while the searches
    set the next codes and levels."""

    failure = OffsetError

    def __init__(self, folder, name, deck):
        self.started = False
        super().__init__(folder, name, deck)

    def advance(self, stop):
        self.send(f"stop when time = {stop:.6e}", "resume" if self.started else "run")
        self.started = True

    def values(self, tag, expressions):
        """Values of the expressions at the last time point."""
        commands = ["let last = length(time) - 1"]
        names = []
        for i, expression in enumerate(expressions):
            commands.append(f"let value{i} = {expression}")
            names.append(f"$&value{i}")
        commands.append(f"echo @{tag} " + " ".join(names))
        self.send(*commands)
        return parse_values(self.wait(tag), tag, len(expressions))

    def finish(self, stop):
        """Writes the saved vectors up to the last pause and returns them."""
        output = self.write(saved_vectors())
        self.close()
        data = waves.read_wrdata(output)
        if data["time"][-1] < stop * 0.999:
            raise OffsetError(f"transient stopped at {data['time'][-1]:.4g} s of {stop:.4g} s; "
                              f"see {self.log_path}")
        return data


# ------------------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------------------

class Bench:
    """Codes, cal levels and pad levels of the running deck, one clock cycle
    a call."""

    def __init__(self, session, env, codes):
        self.session = session
        self.vdd = float(env["SIGNOFF_VDD"])
        self.codes = dict(codes)
        self.pads = {}
        self.cycles = 0

    def set_code(self, key, code):
        s, slicer = key
        old = self.codes[key]
        commands = []
        for b in range(CODE_BITS):
            bit = (code >> b) & 1
            if bit != (old >> b) & 1:
                commands.append(f"alter v{slicer}{s}_{b} dc = {self.vdd * bit:.4f}")
        self.codes[key] = code
        if commands:
            self.session.send(*commands)

    def set_pad(self, s, level):
        self.session.send(f"alter vpad{s} dc = {level:.6f}")
        self.pads[s] = level

    def set_cal(self, s, on):
        self.session.send(f"alter vcal{s} dc = {self.vdd if on else 0.0:.4f}")

    def undecided(self, level):
        return abs(level - self.vdd / 2) < 0.3 * self.vdd

    def stop_time(self, cycle):
        return CLOCK_DELAY + cycle * CLOCK_PERIOD + PAUSE_AFTER

    def outputs_now(self, copies):
        """Differential CTLE outputs in volts at the last time point."""
        return self.session.values("output", [f"v(ctlep{s})[last] - v(ctlen{s})[last]"
                                              for s in range(copies)])

    def cycle(self):
        """Runs one clock cycle; returns its number and the decisions
        {(seed index, slicer): 0 or 1} of its hold."""
        stop = self.stop_time(self.cycles)
        self.session.advance(stop)
        self.cycles += 1
        keys = sorted(self.codes)
        expressions = [f"v(q{slicer}{s})[last]" for s, slicer in keys]
        levels = self.session.values("decision", expressions)
        if any(self.undecided(level) for level in levels):
            self.session.advance(stop + RESOLVE_AFTER)
            levels = self.session.values("decision", expressions)
        decisions = {}
        for key, level in zip(keys, levels):
            if self.undecided(level):
                raise OffsetError(f"slicer {key[1]} of seed {SEEDS[key[0]]} output at "
                                  f"{level:.3f} V, not a logic level")
            decisions[key] = int(level > self.vdd / 2)
        return self.cycles - 1, decisions


# ------------------------------------------------------------------------------
# Start points
# ------------------------------------------------------------------------------

def start_thresholds(env):
    """{(seed index, slicer): raw threshold estimate at code 128 in volts at
    the CTLE output, without the shared part}, from the drawn threshold
    shifts of the input and latch pull-down pairs."""
    sigma = float(env["SIGNOFF_VT_SIGMA"])
    known = set(device_paths([env["SIGNOFF_NETLIST"]], "rx_slicer"))
    missing = sorted(set(START_WEIGHTS) - known)
    if missing:
        raise OffsetError(f"rx_slicer has no device {', '.join(missing)} for the start points")
    return {(s, slicer): sum(weight * delvtrand(seed, sigma, PHASE_KEYS + f"x{slicer}." + name)
                             for name, weight in START_WEIGHTS.items())
            for s, seed in enumerate(SEEDS) for slicer in SLICERS}


def code_bracket(offset):
    """Predicted code bracket for a slicer whose threshold at code 128 lies
    `offset` volts above the shorted level."""
    codes = [MIDDLE_CODE - level / step
             for level in (offset - THRESHOLD_SPREAD, offset + THRESHOLD_SPREAD)
             for step in (STEP_LOW, STEP_HIGH)]
    return math.floor(min(codes)) - 1, math.ceil(max(codes)) + 1


def pad_range(low, high, centre, scale, transfer, shorted):
    """Source levels that hold the CTLE output range [low, high], given
    against `shorted`, the copy's output with cal high. Each end lies where
    the copy's transfer (pad steps, outputs) reaches shorted plus that end,
    less where it reaches shorted, so that the small difference between the
    operating points and the clocked deck drops out; each pad step is then
    taken GAIN_SPREAD either way."""
    pads, outputs = transfer
    # a range reaching past the transfer's peak is cut there
    ends = np.clip([shorted + low, shorted + high], outputs[0], outputs[-1])
    if not (outputs[0] <= shorted <= outputs[-1] and shorted + low <= outputs[-1]
            and shorted + high >= outputs[0]):
        raise OffsetError(f"output range {low * 1e3:.1f}..{high * 1e3:.1f} mV from "
                          f"{shorted * 1e3:.1f} mV lies beyond the CTLE transfer")
    steps = np.interp([shorted, *ends], outputs, pads)
    levels = [centre + scale * (step - steps[0]) * (1 + spread) for step in steps[1:]
              for spread in (-GAIN_SPREAD, GAIN_SPREAD)]
    return min(levels), max(levels)


# ------------------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------------------

class Copy:
    """Searches of one front end: the code searches with cal high, then a
    residual and a raw trip search for each slicer, one after the other,
    with both slicers on one pad level."""

    def __init__(self, s, centre, scale, transfer):
        self.s = s
        self.centre = centre
        self.scale = scale
        self.transfer = transfer
        self.codes = {}
        self.cal_cycles = []
        self.calibrating = True
        # CTLE output with cal high at the end of the first cycle, for the
        # start points
        self.shorted = None
        self.trips = {slicer: [] for slicer in SLICERS}
        self.settled = []
        self.settling = False

    def active(self):
        """({slicer: (code, search)} of the searches that take the next step,
        the search that sets its level or None to share it). The residual
        searches of both slicers run first, on shared levels a few millivolts
        apart. The raw searches then run one slicer after the other, so that
        the level moves by halving steps with one jump between them, since a
        level far from the last has not settled at the hold edge; the other
        slicer still takes each decision."""
        residual = {slicer: self.trips[slicer][0] for slicer in SLICERS
                    if not self.trips[slicer][0][1].done}
        if residual:
            return residual, None
        raw = {slicer: self.trips[slicer][1] for slicer in SLICERS
               if len(self.trips[slicer]) == 2 and not self.trips[slicer][1][1].done}
        return raw, next(iter(raw.values()))[1] if raw else None

    @property
    def finished(self):
        return not self.calibrating and all(
            len(self.trips[slicer]) == 2 and all(search.done for _, search in self.trips[slicer])
            for slicer in SLICERS)

    @property
    def coded(self):
        return all(search.done for search in self.codes.values()) and bool(self.cal_cycles)

    @property
    def residual_done(self):
        return not self.calibrating and all(self.trips[slicer][0][1].done for slicer in SLICERS)

    def leave_calibration(self, bench):
        bench.set_cal(self.s, False)
        self.calibrating = False
        low, high = pad_range(-RESIDUAL_BELOW, RESIDUAL_ABOVE, self.centre, self.scale,
                              self.transfer, self.shorted)
        for slicer in SLICERS:
            search = LevelSearch(low, high, RESIDUAL_WIDTH * self.scale)
            self.trips[slicer].append((self.codes[slicer].code, search))

    def add_raw(self, slicer, low, high):
        """Raw trip search from a bracket of CTLE outputs against the shorted level."""
        low, high = pad_range(low, high, self.centre, self.scale, self.transfer,
                              self.shorted)
        self.trips[slicer].append((MIDDLE_CODE, LevelSearch(low, high, RAW_WIDTH * self.scale)))

    def prepare(self, bench):
        """Sets the codes and the pad level of the next cycle."""
        s = self.s
        if self.calibrating:
            for slicer in SLICERS:
                if not self.codes[slicer].done:
                    bench.set_code((s, slicer), self.codes[slicer].trial())
            return
        active, leader = self.active()
        self.settling = False
        if not active:
            return
        if leader is None:
            level = shared_level([search for _, search in active.values()])
        else:
            level = leader.trial()
            # The first level of a raw search lies tens of millivolts from
            # the last, and the CTLE's peaking and slow tail leave its output
            # at the next hold edge off by a millivolt and more, depending on
            # where it came from. The level is held one cycle untaken first.
            if leader not in self.settled:
                self.settled.append(leader)
                self.settling = True
        for slicer, (code, _) in active.items():
            bench.set_code((s, slicer), code)
        bench.set_pad(s, level)

    def take(self, bench, cycle, decisions):
        """Takes the decisions of one cycle."""
        s = self.s
        if self.calibrating:
            for slicer in SLICERS:
                search = self.codes[slicer]
                if not search.done:
                    search.observe(bench.codes[(s, slicer)], decisions[(s, slicer)])
            if cycle > 0:
                self.cal_cycles.append(cycle)
            return
        active, _ = self.active()
        if not active or self.settling:
            return
        level = bench.pads[s]
        for slicer, (code, search) in active.items():
            if bench.codes[(s, slicer)] != code:
                raise OffsetError(f"slicer {slicer} of seed {SEEDS[s]} ran code "
                                  f"{bench.codes[(s, slicer)]}, not {code}")
            search.observe(level, decisions[(s, slicer)], cycle)


def raw_brackets(copies, starts):
    """{(seed index, slicer): (low, high)} of each raw offset at the CTLE
    output against the shorted level, and the fitted shared part and code
    step (None when the fit fails). The shared part and the code step of the
    start estimate are fitted to the codes found; a fit that gives no trim
    step or misses by more than THRESHOLD_SPREAD leaves the brackets to the
    codes alone, from each slicer's code and the range of code steps."""
    keys = [(copy.s, slicer) for copy in copies for slicer in SLICERS]
    steps = [copies[s].codes[slicer].code + 0.5 - MIDDLE_CODE for s, slicer in keys]
    misses = [copies[s].shorted - starts[(s, slicer)] for s, slicer in keys]
    shared, step, misfit = line_fit(steps, misses)
    if STEP_LOW / 2 < step < STEP_HIGH * 2 and misfit < THRESHOLD_SPREAD:
        spread = max(RAW_SPREAD_FLOOR, 3 * misfit)
        brackets = {}
        for s, slicer in keys:
            offset = starts[(s, slicer)] + shared - copies[s].shorted
            brackets[(s, slicer)] = (offset - spread, offset + spread)
        return brackets, shared, step
    brackets = {}
    for (s, slicer), offset in zip(keys, steps):
        levels = [-offset * size for size in (STEP_LOW, STEP_HIGH)]
        brackets[(s, slicer)] = (min(levels) - THRESHOLD_SPREAD, max(levels) + THRESHOLD_SPREAD)
    return brackets, None, None


def search_loop(bench, copies, starts):
    """Runs the deck cycle by cycle until every copy has its code, residual
    and raw trips; returns the start-point fit."""
    # first cycle at the first trial codes, read at its pause
    for copy in copies:
        estimate = float(np.interp(0.0, *copy.transfer))
        for slicer in SLICERS:
            offset = starts[(copy.s, slicer)] + START_SHARED - estimate
            copy.codes[slicer] = CodeBracket(*code_bracket(offset), CODE_BITS)
            bench.set_code((copy.s, slicer), copy.codes[slicer].trial())
    _, decisions = bench.cycle()
    shorted = bench.outputs_now(len(copies))
    for copy in copies:
        copy.shorted = shorted[copy.s]
        for slicer in SLICERS:
            copy.codes[slicer].observe(bench.codes[(copy.s, slicer)],
                                       decisions[(copy.s, slicer)])

    # The copies share Vref, and a pad step of one copy moves it for all in
    # mission mode, so every copy leaves calibration in the same cycle and no
    # raw search, with its steps of tens of millivolts, starts before every
    # residual search has ended.
    fit = None
    while not all(copy.finished for copy in copies):
        if bench.cycles >= MAX_CYCLES:
            raise OffsetError(f"searches still open after {MAX_CYCLES} cycles")
        if all(copy.calibrating and copy.coded for copy in copies):
            for copy in copies:
                copy.leave_calibration(bench)
        if fit is None and all(copy.residual_done for copy in copies):
            brackets, shared, step = raw_brackets(copies, starts)
            fit = {"shared": shared, "step": step}
            for copy in copies:
                for slicer in SLICERS:
                    copy.add_raw(slicer, *brackets[(copy.s, slicer)])
        for copy in copies:
            copy.prepare(bench)
        cycle, decisions = bench.cycle()
        for copy in copies:
            copy.take(bench, cycle, decisions)
    return fit


def run_searches(env, folder, centre, scale):
    """Calibration and trip searches of every copy on one deck; returns the
    copies, the bench, the saved waveforms and the start-point fit."""
    transfers = ctle_transfers(env, folder, centre, scale)
    copies = [Copy(s, centre, scale, transfers[s]) for s in range(len(SEEDS))]
    middle = {(s, slicer): MIDDLE_CODE for s in range(len(SEEDS)) for slicer in SLICERS}
    starts = start_thresholds(env)
    point = reference_point(env, folder, centre, True)
    stop = CLOCK_DELAY + MAX_CYCLES * CLOCK_PERIOD + PAUSE_AFTER + RESOLVE_AFTER
    quiet_step_bound(folder)
    session = Session(folder, "offset_searches", deck_text(env, point, centre, stop, True, middle))
    bench = Bench(session, env, middle)
    fit = search_loop(bench, copies, starts)
    data = session.finish(bench.stop_time(bench.cycles - 1))
    long = long_steps(data["time"], CLOCK_DELAY, CLOCK_PERIOD, quiet_step_windows(),
                      TIME_STEP_LIMIT)
    if long:
        raise OffsetError(f"{len(long)} steps longer than {TIME_STEP_LIMIT * 1e12:g} ps outside "
                          f"the quiet windows, the first at {long[0] * 1e12:.1f} ps; see "
                          f"{session.log_path}")
    return copies, bench, data, fit


def hold_outputs(data, vdd, s):
    """{cycle: differential CTLE output in mV just ahead of its hold edge}."""
    difference = (waves.vector(data, f"v(ctlep{s})") - waves.vector(data, f"v(ctlen{s})")) * 1e3
    try:
        return hold_values(data["time"], waves.vector(data, f"v(ck{s})"), difference, vdd / 2,
                           CLOCK_DELAY, CLOCK_PERIOD, HOLD_LEAD, HOLD_LAG_LIMIT)
    except MeasureError as error:
        raise MeasureError(f"seed {SEEDS[s]}: ck{s}: {error}") from None


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vddq = float(env["SIGNOFF_VDDQ"])
    vdd = float(env["SIGNOFF_VDD"])
    rscale = float(env["SIGNOFF_RSCALE"])
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    centre = source_level((0.68 + 0.08 * VREF_CODE / 31) * vddq, vddq, rscale)
    # source step for a unit pad step against the termination
    scale = (SOURCE_RESISTANCE + TERMINATION * rscale) / (TERMINATION * rscale)

    copies, bench, data, fit = run_searches(env, folder, centre, scale)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    # The CTLE's own offset shows at its output with both inputs at vref, so
    # each trip is taken against that output rather than against zero.
    keys, shorted, codes, offsets, brackets = [], {}, {}, {"raw": {}, "residual": {}}, {}
    for copy in copies:
        outputs = hold_outputs(data, vdd, copy.s)
        shorted[copy.s] = float(np.mean([outputs[cycle] for cycle in copy.cal_cycles]))
        for slicer in SLICERS:
            key = (copy.s, slicer)
            keys.append(key)
            codes[key] = copy.codes[slicer].code
            for name, (_, search) in zip(("residual", "raw"), copy.trips[slicer]):
                try:
                    trip, bracket = search.trip(outputs)
                except MeasureError as error:
                    raise MeasureError(f"{name} trip of {slicer} at seed {SEEDS[copy.s]}: "
                                       f"{error}") from None
                offsets[name][key] = trip - shorted[copy.s]
                brackets[(name, key)] = bracket

    # per-slicer record
    with open(folder / "offset_slicers.txt", "w") as table:
        table.write("seed slicer shorted_mv raw_mv raw_bracket_mv code residual_mv "
                    "residual_bracket_mv\n")
        for key in sorted(keys):
            s, slicer = key
            table.write(f"{SEEDS[s]} {slicer} {shorted[s]:.3f} {offsets['raw'][key]:.3f} "
                        f"{brackets[('raw', key)]:.3f} {codes[key]} "
                        f"{offsets['residual'][key]:.3f} {brackets[('residual', key)]:.3f}\n")

    keys = sorted(keys)
    worst_residual = worst(offsets["residual"][key] for key in keys)
    worst_raw = worst(offsets["raw"][key] for key in keys)
    raw_mean, raw_sigma = mean_and_sigma(offsets["raw"][key] for key in keys)
    figures = {
        "residual_mv": abs(worst_residual[1]),
        "residual_signed_mv": worst_residual[1],
        "residual_worst_seed": SEEDS[keys[worst_residual[0]][0]],
        "residual_bracket_max_mv": max(brackets[("residual", key)] for key in keys),
        "raw_mv": abs(worst_raw[1]),
        "raw_signed_mv": worst_raw[1],
        "raw_mean_mv": raw_mean,
        "raw_sigma_mv": raw_sigma,
        "raw_bracket_max_mv": max(brackets[("raw", key)] for key in keys),
        "shorted_mean_mv": float(np.mean(list(shorted.values()))),
        "start_fitted": int(fit["step"] is not None),
        "pinned_codes": sum(copy.codes[slicer].pinned for copy in copies for slicer in SLICERS),
        "slicers": len(keys),
        "cycles": bench.cycles,
        "cpu_seconds": cpu,
    }
    if fit["step"] is not None:
        figures["start_shared_mv"] = fit["shared"] * 1e3
        figures["start_step_mv"] = fit["step"] * 1e3
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OffsetError, MeasureError, OSError, KeyError, ValueError) as error:
        print(f"offset: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
