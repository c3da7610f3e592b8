# ==============================================================================
# offset.py  slicer offset before and after trim, 16 mismatch seeds
# ==============================================================================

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
from measure.mismatch import alter_lines  # noqa: E402
from measure.offset import (CodeSearch, PairSearch, hold_values, parse_values,  # noqa: E402
                            worst)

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
START_CYCLES = 2
SETTLE_CYCLES = 1
CODE_BITS = 8
# Pad swing around the Vref level searched for the trip, and the bracket at
# which a search ends, both at the pad. The raw span holds 6 sigma of the
# plan's raw offset estimate, since seed 3 draws about 122 mV at the CTLE
# output at tt; the residual span holds every residual up to the 8 mV limit
# at the lowest CTLE gain.
RAW_SPAN = 0.192
RAW_WIDTH = 0.002
RESIDUAL_SPAN = 0.011
RESIDUAL_WIDTH = 0.0004
SOURCE_RESISTANCE = 50.0
TERMINATION = 50.0
VREF_CODE = 16
TIME_STEP_LIMIT = 2e-12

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
SHARED_NETS = ("nbias", "vref", "ck", "ckb", "cal", "vdd", "vddq")


def reference_point(env, folder, centre, cal):
    """Node voltages of the offset deck at the start of its clock, from a DC
    run of one front end without mismatch, repeated for every copy."""
    middle = {(0, slicer): 128 for slicer in SLICERS}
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
        elif COPY_NET.match(node):
            front[node] = volts
    found = {**shared, **front}
    missing = [node for node in ("nbias", "vref", "ctlep0", "holdp0") if node not in found]
    if missing:
        raise OffsetError(f"reference point lacks {', '.join(missing)}; see {name}.log")
    # nets held by sources take no initial condition
    point = {node: volts for node, volts in shared.items() if node not in ("cal", "vdd", "vddq")}
    for s in range(len(SEEDS)):
        for node, volts in front.items():
            point[COPY_NET.sub(lambda match: f"{match.group(1)}{s}", node)] = volts
    return point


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
              "vddq vddq 0 {vddq}",
              f"vcal cal 0 dc {vdd if cal else 0:.4f}"]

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
        lines += [f"vpad{s} source{s} 0 dc {centre:.6f}",
                  f"rpad{s} source{s} pad{s} {SOURCE_RESISTANCE:g}",
                  f"xpad{s} pad{s} 0 rx_pad",
                  f"xterm{s} pad{s} vddq 0 rx_term",
                  f"xctle{s} pad{s} vref cal ctlep{s} ctlen{s} nbias vdd 0 rx_ctle"]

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

    # Gear at a 3 ps limit or more, and the trapezoidal rule at 5 ps, stall
    # at the first slicer clock edge once several front ends share the deck.
    lines += [".options klu",
              f".tran 1p {stop:.4e} 0 {TIME_STEP_LIMIT:.0e}",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=7"]
    lines += mismatch_lines(env)
    lines.append("save " + " ".join(saved_vectors()))
    lines += ["echo @ready", ".endc", ".end"]
    return "\n".join(lines) + "\n"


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
    """Codes and pad levels of the running deck, one clock cycle a call."""

    def __init__(self, session, env, codes):
        self.session = session
        self.vdd = float(env["SIGNOFF_VDD"])
        self.codes = dict(codes)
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
        self.session.send(*commands)

    def set_pad(self, s, level):
        self.session.send(f"alter vpad{s} dc = {level:.6f}")

    def undecided(self, level):
        return abs(level - self.vdd / 2) < 0.3 * self.vdd

    def stop_time(self, cycle):
        return CLOCK_DELAY + cycle * CLOCK_PERIOD + PAUSE_AFTER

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


def trip_searches(bench, centre, span, width):
    """Pair searches of every seed, all seeds stepping together."""
    searches = [PairSearch(centre - span, centre + span, width) for _ in SEEDS]
    limit = PairSearch.most_steps(centre - span, centre + span, width)
    for _ in range(limit):
        if all(search.done for search in searches):
            break
        for s, search in enumerate(searches):
            if not search.done:
                bench.set_pad(s, search.trial())
        cycle, decisions = bench.cycle()
        for s, search in enumerate(searches):
            if search.level is not None:
                search.update([decisions[(s, slicer)] for slicer in SLICERS], cycle)
    if not all(search.done for search in searches):
        raise OffsetError(f"trip searches still open after {limit} steps")
    return searches


def hold_outputs(data, vdd, s):
    """{cycle: differential CTLE output in mV just ahead of its hold edge}."""
    difference = (waves.vector(data, f"v(ctlep{s})") - waves.vector(data, f"v(ctlen{s})")) * 1e3
    try:
        return hold_values(data["time"], waves.vector(data, f"v(ck{s})"), difference, vdd / 2,
                           CLOCK_DELAY, CLOCK_PERIOD, HOLD_LEAD, HOLD_LAG_LIMIT)
    except MeasureError as error:
        raise MeasureError(f"seed {SEEDS[s]}: ck{s}: {error}") from None


def calibrate(env, folder, centre):
    """Offset calibration with cal high, as the logic runs it; returns the
    searches and each seed's CTLE output with both inputs at vref."""
    middle = {(s, slicer): 128 for s in range(len(SEEDS)) for slicer in SLICERS}
    point = reference_point(env, folder, centre, True)
    stop = CLOCK_DELAY + (START_CYCLES + CODE_BITS + 1) * CLOCK_PERIOD
    session = Session(folder, "offset_calibration",
                      deck_text(env, point, centre, stop, True, middle))
    bench = Bench(session, env, middle)
    for _ in range(START_CYCLES):
        bench.cycle()
    searches = {key: CodeSearch(CODE_BITS) for key in middle}
    cycles = []
    for _ in range(CODE_BITS):
        for key, search in searches.items():
            bench.set_code(key, search.trial())
        cycle, decisions = bench.cycle()
        cycles.append(cycle)
        for key, search in searches.items():
            search.update(decisions[key])
    data = session.finish(bench.stop_time(bench.cycles - 1))
    shorted = []
    for s in range(len(SEEDS)):
        outputs = hold_outputs(data, bench.vdd, s)
        shorted.append(float(np.mean([outputs[cycle] for cycle in cycles])))
    return searches, shorted


def trips(env, folder, centre, scale, calibrated):
    """Residual trips at the calibrated codes, then raw trips at code 128,
    in mV at the CTLE output with their brackets."""
    residual_steps = PairSearch.most_steps(-RESIDUAL_SPAN, RESIDUAL_SPAN, RESIDUAL_WIDTH)
    raw_steps = PairSearch.most_steps(-RAW_SPAN, RAW_SPAN, RAW_WIDTH)
    cycles = START_CYCLES + residual_steps + SETTLE_CYCLES + raw_steps + 1
    point = reference_point(env, folder, centre, False)
    stop = CLOCK_DELAY + cycles * CLOCK_PERIOD
    session = Session(folder, "offset_trips", deck_text(env, point, centre, stop, False, calibrated))
    bench = Bench(session, env, calibrated)
    for _ in range(START_CYCLES):
        bench.cycle()
    residual = trip_searches(bench, centre, RESIDUAL_SPAN * scale, RESIDUAL_WIDTH * scale)
    for key in calibrated:
        bench.set_code(key, 128)
    for s in range(len(SEEDS)):
        bench.set_pad(s, centre)
    for _ in range(SETTLE_CYCLES):
        bench.cycle()
    raw = trip_searches(bench, centre, RAW_SPAN * scale, RAW_WIDTH * scale)
    data = session.finish(bench.stop_time(bench.cycles - 1))

    found = {}
    for s in range(len(SEEDS)):
        outputs = hold_outputs(data, bench.vdd, s)
        for name, searches in (("residual", residual), ("raw", raw)):
            for slicer, search in zip(SLICERS, searches[s].searches):
                try:
                    found[(name, (s, slicer))] = search.trip(outputs)
                except MeasureError as error:
                    raise MeasureError(f"{name} trip of {slicer} at seed {SEEDS[s]}: {error}") from None
    return found, bench.cycles


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vddq = float(env["SIGNOFF_VDDQ"])
    rscale = float(env["SIGNOFF_RSCALE"])
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    centre = source_level((0.68 + 0.08 * VREF_CODE / 31) * vddq, vddq, rscale)
    # source step for a unit pad step against the termination
    scale = (SOURCE_RESISTANCE + TERMINATION * rscale) / (TERMINATION * rscale)

    searches, shorted = calibrate(env, folder, centre)
    calibrated = {key: search.code for key, search in searches.items()}
    found, trip_cycles = trips(env, folder, centre, scale, calibrated)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    # The CTLE's own offset shows at its output with both inputs at vref, so
    # each trip is taken against that output rather than against zero.
    keys = sorted(calibrated)
    offsets = {name: {key: found[(name, key)][0] - shorted[key[0]] for key in keys}
               for name in ("raw", "residual")}

    # per-slicer record
    with open(folder / "offset_slicers.txt", "w") as table:
        table.write("seed slicer shorted_mv raw_mv code residual_mv residual_bracket_mv\n")
        for key in keys:
            s, slicer = key
            table.write(f"{SEEDS[s]} {slicer} {shorted[s]:.3f} {offsets['raw'][key]:.3f} "
                        f"{calibrated[key]} {offsets['residual'][key]:.3f} "
                        f"{found[('residual', key)][1]:.3f}\n")

    worst_residual = worst(offsets["residual"][key] for key in keys)
    worst_raw = worst(offsets["raw"][key] for key in keys)
    figures = {
        "residual_mv": abs(worst_residual[1]),
        "residual_signed_mv": worst_residual[1],
        "residual_worst_seed": SEEDS[keys[worst_residual[0]][0]],
        "residual_bracket_max_mv": max(found[("residual", key)][1] for key in keys),
        "raw_mv": abs(worst_raw[1]),
        "raw_signed_mv": worst_raw[1],
        "raw_bracket_max_mv": max(found[("raw", key)][1] for key in keys),
        "pinned_codes": sum(search.pinned for search in searches.values()),
        "slicers": len(keys),
        "cycles": START_CYCLES + CODE_BITS + trip_cycles,
        "cpu_seconds": cpu,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OffsetError, MeasureError, OSError, KeyError, ValueError) as error:
        print(f"offset: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
