# ==============================================================================
# dac.py  slicer trim range, steps, kickback and decision time
# ==============================================================================
"""One rx_phase, with its T/H, both slicers and the select mux, is clocked
by two clk_buf phases and driven at the common mode and output resistance
of the real rx_ctle, read from its operating point at the same corner. The
CTLE itself cannot carry the slicers through their range: its positive
output ends near +140 mV at tt, where the pad-side input device leaves
saturation. The differential therefore comes from a bench source behind
the CTLE's own output resistance, and thresholds are read from it at each
T/H hold edge.

Once the decisions of a finished search leave no doubt that a step between
neighbouring codes lies below the limit of the row that judges step_min_mv
in signoff/gisdq.limits.toml, the bench ends the session there, prints the
figures that later cycles cannot change and stops with exit 0, so that
signoff judges the failing step without the remaining searches being paid
for. The smallest step measured so far can only fall as codes are added.
"""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from deck import (DeckError, PipeSession, environment, header_lines,  # noqa: E402
                  printed_values, run_ngspice)
from measure import MeasureError, flow_reports, trim, waves  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure.flow_reports import FlowReportError  # noqa: E402

# ------------------------------------------------------------------------------
# Bench constants
# ------------------------------------------------------------------------------

LIMITS = ROOT / "signoff" / "gisdq.limits.toml"
MONOTONIC_FIGURE = "step_min_mv"

CLOCK_PERIOD = 250e-12
# Each cycle pauses this long after its ck0 source starts to rise, after the
# next precharge has begun, so the set-reset latches hold settled decisions.
# The hold edge is near 150 ps, so the new input has 90 ps, eighteen time
# constants of its edge, before the next hold.
PAUSE = 310e-12
MAX_CYCLES = 300
# Against a 2 ps step limit at tt, 3 ps and 4 ps moved the range by 0.7 %
# and 5 ps by 3 %, at 72 % and 60 % of the CPU time for 3 ps and 5 ps; no
# step moved by more than 0.4 mV.
MAX_STEP = 4e-12
SETTLE_LEAD = 15e-12
EDGE_RESISTANCE = 1e3        # with EDGE_CAPACITANCE, a 5 ps input edge
EDGE_CAPACITANCE = 5e-15

VREF_CODE = 16
SOURCE_RESISTANCE = 50.0
TERMINATION = 50.0
PROBE_CURRENT = 20e-6

REACH_MV = 420.0
# With 4.8 aF trim units, code 128 tripped 3.9 to 4.9 mV above a zero set
# level and code 0 234.5 to 239.0 mV below it at tt, ss and ff (signoff sim
# dac, schematic).
CENTRE_GUESS_MV = (-3.0, 13.0)
CODE_0_GUESS_MV = (-249.6, -224.0)
# Every other code starts from a bracket about its trip point as predicted
# from the codes found so far (trim.predicted_trip); the prediction only
# places the bracket, and a trip point outside it widens it.
WINDOW_MV = 1.6
WINDOW_SHARE = 0.005
RESOLUTION_MV = 0.4
GAP_LIMIT_MV = 1.0
PAIR_CYCLES = 48
OVERDRIVE_MV = 5.0
FAR_MV = 30.0

# Codes searched in pairs, one on each slicer, close enough that a cycle
# near one trip point is near the other. Codes 0 and 255 are not searched
# together, because a slicer whose previous cycle sat 500 mV away tripped
# 3 mV off at ss. Codes 127 and 128 come first: every prediction is made
# about them, and a misplaced capacitor of the high bits turns their step
# negative, which then ends the run after one pair. The ends follow, then
# the bits of the upper half, and the lower half mirrored from the upper.
PAIRS = [(127, 128), (0, 1), (254, 255), (129, 130), (132, 136), (144, 160), (191, 192),
         (223, 224), (95, 96), (63, 64), (31, 32)]

SLICERS = ("p", "n")
VECTORS = ["v(input_p)", "v(input_n)", "v(ck_0)", "v(xphase.slicer_ck)", "v(xphase.reset)",
           "v(xphase.qp)", "v(xphase.qn)", "v(xphase.hold_p)", "v(xphase.hold_n)"]
OUTPUTS = {"p": "v(xphase.qp)", "n": "v(xphase.qn)"}


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Limit of the smallest step
# ------------------------------------------------------------------------------

def step_bound(text, source):
    """Name and lower limit of the row that judges the smallest step."""
    try:
        limits = flow_reports.spec_limits(text, "dac", source)
    except FlowReportError as error:
        raise BenchError(str(error)) from None
    if MONOTONIC_FIGURE not in limits:
        raise BenchError(f"{source}: no row judges dac.{MONOTONIC_FIGURE}")
    row, low, _ = limits[MONOTONIC_FIGURE]
    if isinstance(low, bool) or not isinstance(low, (int, float)) or not math.isfinite(low):
        raise BenchError(f"{source}: row {row} gives dac.{MONOTONIC_FIGURE} the minimum "
                         f"{low!r}, not a number")
    return row, float(low)


def read_step_bound(path=LIMITS):
    try:
        text = flow_reports.read_report(path)
    except FlowReportError as error:
        raise BenchError(str(error)) from None
    return step_bound(text, Path(path).name)


def certain_step(brackets, bound):
    """The step that the decisions put furthest below `bound`, as (code, mV),
    or None. `brackets` holds, for each code searched, a level at which its
    slicer decided 0 and a higher one at which it decided 1, so the step from
    a code to the next is below the next code's 1 level less the code's 0
    level."""
    worst = None
    for code in sorted(brackets):
        if code + 1 not in brackets:
            continue
        above = brackets[code + 1][1] - brackets[code][0]
        if above < bound and (worst is None or above < worst[1]):
            worst = (code, above)
    return worst


# ------------------------------------------------------------------------------
# CTLE output operating point
# ------------------------------------------------------------------------------

def ctle_output(env, folder):
    """Common mode and single-ended output resistance of rx_ctle with its pad
    at the Vref level, from two operating points."""
    vddq = float(env["SIGNOFF_VDDQ"])
    rscale = float(env["SIGNOFF_RSCALE"])
    vref = (0.68 + 0.08 * VREF_CODE / 31) * vddq
    termination = TERMINATION * rscale
    source = (vref * (SOURCE_RESISTANCE + termination) - vddq * SOURCE_RESISTANCE) / termination
    code = " ".join("vddq" if (VREF_CODE >> b) & 1 else "0" for b in range(5))
    lines = header_lines(env, "gisdq dac CTLE output")
    lines += ["vdd  vdd  0 {vdd}",
              "vddq vddq 0 {vddq}",
              f"vpad source 0 {source:.6f}",
              f"rpad source pad {SOURCE_RESISTANCE:g}",
              "xterm pad vddq 0 rx_term",
              f"xvref vref vddq 0 {code} rx_vref",
              "xbias nbias vdd 0 rx_bias",
              "xctle pad vref 0 outp outn nbias vdd 0 rx_ctle",
              "iprobe 0 outp dc 0",
              ".control",
              "set num_threads=1",
              "op",
              "let dac_common_v = (v(outp) + v(outn)) / 2",
              "let dac_rest_v = v(outp)",
              "print dac_common_v dac_rest_v",
              f"alter iprobe dc = {PROBE_CURRENT:.3e}",
              "op",
              "let dac_probe_v = v(outp)",
              "print dac_probe_v",
              "quit",
              ".endc",
              ".end"]
    text, cpu = run_ngspice(folder, "dac_ctle", "\n".join(lines) + "\n")
    values = printed_values(text, ["dac_common_v", "dac_rest_v", "dac_probe_v"], "dac_ctle")
    common = values["dac_common_v"]
    resistance = (values["dac_probe_v"] - values["dac_rest_v"]) / PROBE_CURRENT
    if not 0.2 < common < float(env["SIGNOFF_VDD"]):
        raise BenchError(f"CTLE output common mode {common:.4g} V is implausible")
    if not 20 < resistance < 2000:
        raise BenchError(f"CTLE output resistance {resistance:.4g} ohm is implausible")
    return common, resistance, cpu


# ------------------------------------------------------------------------------
# Transient deck
# ------------------------------------------------------------------------------

def deck_text(env, common, resistance, stop):
    lines = header_lines(env, "gisdq dac", ["blocks/rx_phase.sp", "benches/parts/clock_source.sp"])

    # supplies and clocks
    lines += ["vdd       vdd       0 {vdd}",
              "vdd_bench vdd_bench 0 {vdd}",
              "xsource_ck0   ck0   vdd_bench 0 clock_source delay=0 inverted=0",
              "xsource_ck180 ck180 vdd_bench 0 clock_source delay=0 inverted=1",
              "xbuffer_ck0   ck0   ck_0 vdd 0 clk_buf",
              "xbuffer_ck180 ck180 ck_2 vdd 0 clk_buf"]

    # input at the CTLE output's common mode and resistance
    lines += ["vlevel level 0 dc 0",
              f"rlevel level level_edge {EDGE_RESISTANCE:g}",
              f"clevel level_edge 0 {EDGE_CAPACITANCE:g}",
              f"vcommon common 0 {common:.6f}",
              "esource_p source_p common level_edge 0 0.5",
              "esource_n source_n common level_edge 0 -0.5",
              f"rsource_p source_p input_p {resistance:.4f}",
              f"rsource_n source_n input_n {resistance:.4f}",
              "cw_input_p input_p 0 {cwire*cscale}",
              "cw_input_n input_n 0 {cwire*cscale}"]

    # codes and select
    for kind in SLICERS:
        lines += [f"vcode_{kind}{b} {kind}{b} 0 dc 0" for b in range(8)]
    lines.append("vsel sel 0 dc 0")

    codes = " ".join(f"{kind}{b}" for kind in SLICERS for b in range(8))
    lines.append(f"xphase input_p input_n ck_0 ck_2 sel {codes} d db vdd 0 rx_phase")

    lines += [".save " + " ".join(VECTORS),
              ".options klu",
              f".tran 0.5p {stop:.4e} 0 {MAX_STEP:.1e} uic",
              ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# ngspice session
# ------------------------------------------------------------------------------

class Session(PipeSession):
    """ngspice in pipe mode, paused after every clock cycle."""

    failure = BenchError

    def __init__(self, folder, name, text, vdd):
        self.vdd = vdd
        self.codes = {kind: 0 for kind in SLICERS}
        self.cycles = 0
        super().__init__(folder, name, text, ["set num_threads=1", "echo @ready"])

    def set_code(self, kind, code):
        if not 0 <= code <= 255:
            raise BenchError(f"code {code} outside 0..255")
        commands = [f"alter vcode_{kind}{b} dc = {self.vdd * ((code >> b) & 1):.4f}"
                    for b in range(8) if ((code ^ self.codes[kind]) >> b) & 1]
        self.codes[kind] = code
        self.send(*commands)

    def cycle(self, level_mv):
        """Sets the input, runs one clock cycle and returns both decisions."""
        self.send(f"alter vlevel dc = {level_mv * 1e-3:.7f}",
                  "delete all",
                  f"stop when time = {self.cycles * CLOCK_PERIOD + PAUSE:.6e}",
                  "run" if self.cycles == 0 else "resume",
                  "let last = length(time) - 1",
                  "let output_p = v(xphase.qp)[last]",
                  "let output_n = v(xphase.qn)[last]",
                  "echo @decision $&output_p $&output_n")
        self.cycles += 1
        line = self.wait("decision")
        try:
            levels = [float(field) for field in line.split()[1:3]]
        except ValueError:
            raise BenchError(f"unreadable decision line: {line.strip()}") from None
        if len(levels) != 2:
            raise BenchError(f"unreadable decision line: {line.strip()}")
        decisions = {}
        for kind, level in zip(SLICERS, levels):
            if abs(level - self.vdd / 2) < 0.3 * self.vdd:
                raise BenchError(f"slicer s{kind} output at {level:.3f} V in cycle "
                                 f"{self.cycles - 1}, not a logic level")
            decisions[kind] = int(level > self.vdd / 2)
        return decisions

    def finish(self):
        output = self.write(VECTORS, ["set wr_singlescale", "set wr_vecnames", "option numdgt=7"])
        cpu = self.close()
        return waves.read_wrdata(output, VECTORS), cpu


# ------------------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------------------

class Record:
    """Set level, codes and decisions of every cycle, in order."""

    def __init__(self):
        self.levels, self.codes, self.decisions = [], [], []
        self.searched = {}

    def add(self, level, codes, decisions):
        self.levels.append(level)
        self.codes.append(dict(codes))
        self.decisions.append(dict(decisions))

    def mark(self, kind, code, cycles):
        self.searched.setdefault((kind, code), []).extend(cycles)


def run_cycle(session, record, level):
    decisions = session.cycle(level)
    record.add(level, session.codes, decisions)
    if session.cycles > MAX_CYCLES:
        raise BenchError(f"more than {MAX_CYCLES} cycles")
    return decisions


def search_pair(session, record, guesses, opening=None):
    """Searches both slicers at their current codes; `guesses` holds the
    starting bracket of each. Each cycle takes the level of
    trim.shared_trial, and a slicer's decision counts wherever the level
    falls inside its own bracket. An `opening` level, if given, is tried
    first."""
    searches = {kind: trim.Search(*guesses[kind], RESOLUTION_MV, REACH_MV) for kind in SLICERS}
    for _ in range(PAIR_CYCLES):
        open_searches = [searches[kind] for kind in SLICERS if not searches[kind].done]
        if not open_searches:
            return searches
        if opening is None:
            level = trim.shared_trial(open_searches)
        else:
            level, opening = opening, None
        decisions = run_cycle(session, record, level)
        for kind in SLICERS:
            if not searches[kind].done and searches[kind].covers(level):
                searches[kind].update(level, decisions[kind])
    codes = ", ".join(f"s{kind} {session.codes[kind]}" for kind in SLICERS)
    raise BenchError(f"search of codes {codes} unfinished after {PAIR_CYCLES} cycles")


def guess(code, found):
    """Starting bracket of `code` from the codes found so far."""
    if code in (trim.CODE_MIDDLE - 1, trim.CODE_MIDDLE):
        return CENTRE_GUESS_MV
    if code in (0, 1) and not {0, 1} & set(found):
        return CODE_0_GUESS_MV
    try:
        centre = trim.predicted_trip(code, found)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    half = WINDOW_MV + WINDOW_SHARE * abs(centre - found[trim.CODE_MIDDLE])
    return (centre - half, centre + half)


def searches(session, record, bound):
    """Runs the pair searches and the decision-time and kickback cycles.
    Returns the set level found for each code, the cycles of the
    decision-time and kickback checks, and the step that stopped the
    searches early, as (code, mV) from certain_step, or None."""
    found = {}
    brackets = {}
    checks = {}
    stop = None
    # The first search cycle starts the transient and the last one ends it,
    # with no preamble or settle cycle: neither moved a figure at any corner.
    for pair in PAIRS:
        for kind, code in zip(SLICERS, pair):
            session.set_code(kind, code)
        guesses = {kind: guess(code, found) for kind, code in zip(SLICERS, pair)}
        # the run's first cycle, after the uic start, stays off the trip points
        opening = min(low for low, _ in guesses.values()) if session.cycles == 0 else None
        first = session.cycles
        result = search_pair(session, record, guesses, opening)
        for kind, code in zip(SLICERS, pair):
            search = result[kind]
            found[code] = (search.low + search.high) / 2
            brackets[code] = (search.low, search.high)
            record.mark(kind, code, range(first, session.cycles))

        # a step certainly below its limit ends the searches, unless none are left
        step = certain_step(brackets, bound)
        if step is not None and pair != PAIRS[-1]:
            stop = step
            break

        # decision time at an end code, each direction from a settled output
        for kind, code in zip(SLICERS, pair):
            if code in (0, 255):
                level = found[code]
                first = session.cycles
                for trial in (level - FAR_MV, level + OVERDRIVE_MV, level - OVERDRIVE_MV):
                    run_cycle(session, record, trial)
                checks[f"decision_{code}"] = (kind, [first + 1, first + 2])

        # kickback on the code-128 slicer with its partner at either end code
        if pair == (127, 128):
            first = session.cycles
            for partner in (0, 255):
                session.set_code("p", partner)
                run_cycle(session, record, found[128])
            checks["kickback"] = list(range(first, session.cycles))
    return found, checks, stop


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def cycle_edges(data, vdd, count):
    """Hold edge, slicer clock edge and reset edge of each cycle."""
    time = data["time"]
    holds = crossings(time, data["v(ck_0)"], vdd / 2, -1)
    evaluates = crossings(time, data["v(xphase.slicer_ck)"], vdd / 2, 1)
    resets = crossings(time, data["v(xphase.reset)"], vdd / 2, 1)
    if holds.size < count:
        raise MeasureError(f"{holds.size} hold edges for {count} cycles")
    starts = np.arange(count) * CLOCK_PERIOD
    holds = holds[:count]
    if np.any(holds < starts) or np.any(holds > starts + CLOCK_PERIOD):
        raise MeasureError("a hold edge falls outside its cycle")
    return holds, evaluates, resets


def settled_decisions(data, vdd, holds):
    """Decision of each slicer in each cycle, read just before the next hold
    edge, or at the end of the record for the last cycle."""
    time = data["time"]
    reads = np.minimum(holds + CLOCK_PERIOD - SETTLE_LEAD, time[-1])
    decisions = {}
    for kind in SLICERS:
        levels = np.interp(reads, time, data[OUTPUTS[kind]])
        unsettled = np.flatnonzero(np.abs(levels - vdd / 2) < 0.3 * vdd)
        if unsettled.size:
            n = unsettled[0]
            raise MeasureError(f"slicer s{kind} output at {levels[n]:.3f} V in cycle {n}, "
                               "not a logic level")
        decisions[kind] = (levels > vdd / 2).astype(int)
    return decisions


def single_times(data):
    """The waves with each repeated time point kept once, the last copy.
    ngspice writes the point at which a run stopped twice, once before and
    once after the resume."""
    time = data["time"]
    keep = np.append(np.diff(time) > 0, True)
    if np.any(np.diff(time) < 0):
        raise MeasureError("waveform time runs backwards")
    return {name: values[keep] for name, values in data.items()}


def step_figures_so_far(thresholds):
    """Step figures of the codes found before an early stop that no later
    code can change: ranges, weights and measured steps, and the smallest
    of those steps, never below the figure that all the codes would give.
    The largest step and the carry steps are left out."""
    figures = {}
    centre = thresholds.get(trim.CODE_MIDDLE)
    bottom, top = thresholds.get(0), thresholds.get(trim.CODE_TOP)
    if centre is not None and top is not None:
        figures["range_pos_mv"] = top - centre
    if centre is not None and bottom is not None:
        figures["range_neg_mv"] = centre - bottom
    measured = trim.measured_steps(thresholds)
    figures["step_min_mv"] = min(measured.values())
    if bottom is not None and top is not None:
        figures["trim_mv_per_code"] = (top - bottom) / trim.CODE_TOP
    if centre is not None:
        for b in range(trim.CODE_BITS - 1):
            code = trim.CODE_MIDDLE + (1 << b)
            if code in thresholds:
                figures[f"weight_{b}_mv"] = thresholds[code] - centre
        if bottom is not None:
            figures[f"weight_{trim.CODE_BITS - 1}_mv"] = centre - bottom
    for code, step in measured.items():
        figures[f"step_{code}_{code + 1}_mv"] = step
    if centre is not None:
        figures["threshold_128_mv"] = centre
    return figures


def measure(env, data, record, checks, complete=True):
    """Figures of the whole run, or with `complete` false those of a run
    stopped early that its later cycles could not have changed."""
    vdd = float(env["SIGNOFF_VDD"])
    data = single_times(data)
    time = data["time"]
    count = len(record.levels)
    holds, evaluates, resets = cycle_edges(data, vdd, count)
    difference = (data["v(input_p)"] - data["v(input_n)"]) * 1e3
    samples = np.interp(holds, time, difference)
    decisions = settled_decisions(data, vdd, holds)
    figures = {}

    # thresholds of every searched code
    thresholds = {}
    gaps = []
    disagreements = 0
    for (kind, code), cycles in sorted(record.searched.items()):
        found = trim.threshold(samples[cycles], decisions[kind][cycles])
        thresholds[code] = found.mv
        gaps.append(found.gap_mv)
        disagreements += found.disagreements
    if max(gaps) > GAP_LIMIT_MV:
        raise MeasureError(f"a trip point lies in a gap of {max(gaps):.3g} mV between its "
                           f"samples, more than {GAP_LIMIT_MV:g} mV")
    if complete:
        steps = trim.step_figures(thresholds)
        for name in ("range_pos_mv", "range_neg_mv", "step_max_mv", "step_min_mv",
                     "trim_mv_per_code"):
            figures[name] = steps[name]
        for b, weight in enumerate(steps["weights_mv"]):
            figures[f"weight_{b}_mv"] = weight
        for code, step in steps["measured_steps_mv"].items():
            figures[f"step_{code}_{code + 1}_mv"] = step
        figures["threshold_128_mv"] = thresholds[128]
        figures["threshold_gap_max_mv"] = max(gaps)
        figures["threshold_disagreements"] = disagreements
        figures["codes_measured"] = len(thresholds)
    else:
        figures.update(step_figures_so_far(thresholds))

    # decision time at the end codes
    for code in (0, 255):
        if not complete and f"decision_{code}" not in checks:
            continue
        kind, cycles = checks[f"decision_{code}"]
        delays, overdrives = [], []
        for n in cycles:
            delays.append(trim.decision_time(time, data["v(xphase.slicer_ck)"],
                                             data[OUTPUTS[kind]], vdd / 2, holds[n]))
            overdrives.append(abs(samples[n] - thresholds[code]))
        if not OVERDRIVE_MV - 0.5 < min(overdrives) <= max(overdrives) < OVERDRIVE_MV + 1:
            raise MeasureError(f"code {code}: decision-time samples lie "
                               f"{min(overdrives):.3g}..{max(overdrives):.3g} mV from the "
                               f"trip point, not {OVERDRIVE_MV:g} mV")
        figures[f"decision_time_code{code}_ps"] = max(delays) * 1e12
        figures[f"decision_overdrive_code{code}_mv"] = min(overdrives)

    # kickback on the held sample
    if complete or "kickback" in checks:
        held = (data["v(xphase.hold_p)"] - data["v(xphase.hold_n)"]) * 1e3
        kick_edges = [evaluates[evaluates > holds[n]][0] for n in checks["kickback"]]
        figures["kickback_mv"] = trim.kickback(time, held, kick_edges, resets)
    figures["cycles"] = count
    return figures


def stop_message(stop, bound, row, record, figures):
    code, above = stop
    measured = figures[MONOTONIC_FIGURE]
    if not measured < bound:
        raise BenchError(f"the decisions put step_{code}_{code + 1}_mv below {above:.4g} mV, "
                         f"but the waves measure {MONOTONIC_FIGURE} = {measured:.4g} mV, not "
                         f"below the {bound:g} mV of {row}")
    return (f"dac: stopped after {len(record.levels)} cycles, since the decisions put "
            f"step_{code}_{code + 1}_mv below {above:.4g} mV, under the {bound:g} mV of "
            f"{row}; {MONOTONIC_FIGURE} = {measured:.4g} mV")


def run_searches(env, name, max_cycles, search):
    """CTLE operating point, then `search(session, record)` on the trim deck
    of `max_cycles` cycles. Returns the search's result, the record, the
    deck's data, the operating-point figures and the CPU seconds of both."""
    folder = Path(env["SIGNOFF_DIR"])
    common, resistance, cpu_point = ctle_output(env, folder)
    stop = (max_cycles + 1) * CLOCK_PERIOD
    session = Session(folder, name, deck_text(env, common, resistance, stop),
                      float(env["SIGNOFF_VDD"]))
    record = Record()
    try:
        result = search(session, record)
    except BaseException:
        session.send("quit")
        raise
    data, cpu_transient = session.finish()
    operating = {"ctle_common_v": common, "ctle_rout_ohm": resistance}
    return result, record, data, operating, cpu_point + cpu_transient


def main():
    env = environment()
    row, bound = read_step_bound()
    (found, checks, failing), record, data, operating, cpu = run_searches(
        env, "dac", MAX_CYCLES, lambda session, record: searches(session, record, bound))
    figures = measure(env, data, record, checks, complete=failing is None)
    figures.update(operating)
    figures["cpu_seconds"] = cpu
    message = None if failing is None else stop_message(failing, bound, row, record, figures)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if message:
        print(message, file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, DeckError, MeasureError, OSError, KeyError, ValueError) as error:
        print(f"dac: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
