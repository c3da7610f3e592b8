# ==============================================================================
# ibis.py  I-V tables, C_comp and edges of the IBIS models
# ==============================================================================
"""The receive pin is the pad capacitance, rx_term to its own supply, and
the CTLE input with rx_bias, rx_vref at code 16 and four rx_th as its load,
as in benches/rl.sp. The transmit pin is tx_sst with the pad capacitance,
its inputs held by resistors for the DC decks. For the edges it is the whole
of tx_top, with its clock buffers, divider, mux and serialiser, fed with
words from kit flip-flops on clk2 as in the lane. Tables and figures go to
$SIGNOFF_DIR, where scripts/write_ibis.py reads them.
"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import deck  # noqa: E402
from deck import DeckError, environment, header_lines, printed_values, run_ngspice  # noqa: E402
from lane import KIT_BUFFER, KIT_FLOP  # noqa: E402
from measure import MeasureError, ibis_tables, waves  # noqa: E402
from measure.edges import crossings  # noqa: E402

# ------------------------------------------------------------------------------
# Bench constants
# ------------------------------------------------------------------------------

VREF_CODE = 16
VREF_RATIO = 0.68 + 0.08 * VREF_CODE / 31
AC_FREQUENCY = 8e9
SWEEP_STEP = 0.01
SWEEP_MARGIN = 0.05
FIXTURE_OHM = 50.0
RESISTANCE_SPAN = 0.05
SPLIT_TOLERANCE = 1e-6

# Edge timing. The clocks start at CLOCK_DELAY; window k of cycle m opens
# when ck_k rises, CLOCK_DELAY + m * CLOCK_PERIOD + k * UI at the sources.
# Reset is released midway between two ck0 rising edges. Word n reaches the
# launch flops at WORD_START + n * WORD_PERIOD, midway between the two ck0
# edges that can raise clk2, as in the lane, and word 0 holds from time zero.
# The words hold t0 apart from t1..t7, so each pad edge goes out in window 1
# and is launched by a ck90 edge as in mission mode. The record of an edge
# starts at the ck90 source edge before its crossing of the mid level.
CLOCK_DELAY = 100e-12
RESET_RELEASE = 0.2e-9
WORD_START = CLOCK_DELAY + 160e-12 + 2 * deck.CLOCK_PERIOD
RISING_WORD = (0, 1, 1, 1, 1, 1, 1, 1)
FALLING_WORD = (1, 0, 0, 0, 0, 0, 0, 0)
WORDS = ((0,) * 8, RISING_WORD, FALLING_WORD, (0,) * 8, (0,) * 8)
# A word reaches the pad a word period or more after its launch, and by then
# the start-up states under uic have left the mux, so edges are sought from
# here on.
EDGES_AFTER = WORD_START + 2 * deck.WORD_PERIOD
RECORD = 250e-12
RECORD_STEP = 2e-12
SETTLE_WINDOW = 30e-12
QUIET_LEAD = 120e-12
QUIET_AFTER = 30e-12
SETTLE_SHARE = 0.01
MAX_STEP = 1e-12

# fixture name and supply of the transient decks
FIXTURES = (("gnd", "0"), ("vddq", "{vddq}"))

TABLES = ("rx_gnd_clamp", "rx_power_clamp", "tx_pullup", "tx_pulldown")
FIGURES_FILE = "ibis_figures.txt"
CORNER_FILE = "ibis_corner.txt"


class BenchError(Exception):
    pass


def launch_time(cycle):
    """Source time of the ck90 edge that opens window 1 of `cycle`."""
    return CLOCK_DELAY + cycle * deck.CLOCK_PERIOD + deck.UI


def launch_before(crossing):
    """Source time of the last ck90 edge at or before `crossing`."""
    return launch_time(np.floor((crossing - launch_time(0)) / deck.CLOCK_PERIOD))


def sweep_range(vddq):
    """Pin voltages that cover the ground-relative and vddq-relative rows."""
    rows = ibis_tables.grid()
    low = min(rows[0], vddq - rows[-1]) - SWEEP_MARGIN
    high = max(rows[-1], vddq - rows[0]) + SWEEP_MARGIN
    return round(low, 2), round(high, 2)


# ------------------------------------------------------------------------------
# Receive pin: admittance at 8 GHz and DC sweep
# ------------------------------------------------------------------------------

def receiver_deck(env):
    vddq = float(env["SIGNOFF_VDDQ"])
    low, high = sweep_range(vddq)
    code = " ".join("vddq" if (VREF_CODE >> b) & 1 else "0" for b in range(5))
    lines = header_lines(env, "gisdq ibis receive pin")
    lines.append(f".include {ROOT / 'benches' / 'parts' / 'pad.sp'}")

    # supplies, the termination on its own
    lines += ["vdd   vdd   0 {vdd}",
              "vddq  vddq  0 {vddq}",
              "vterm vterm 0 {vddq}"]

    # pin at the Vref level
    lines += [f"vpin pad 0 dc {VREF_RATIO * vddq:.6f} ac 1",
              "xpad pad 0 rx_pad",
              "xterm pad vterm 0 rx_term",
              "vsense pad ctle_in 0",
              f"xvref vref vddq 0 {code} rx_vref",
              "xbias nbias vdd 0 rx_bias",
              "xctle ctle_in vref 0 outp outn nbias vdd 0 rx_ctle"]

    # routing and lane load, as in rl.sp
    lines += ["Cw_vref vref 0 {cwire*cscale}",
              "Cw_nbias nbias 0 {cwire*cscale}",
              "Cw_outp outp 0 {cwire*cscale}",
              "Cw_outn outn 0 {cwire*cscale}",
              "xth0 outp outn vdd 0 0 holdp0 holdn0 vdd 0 rx_th",
              "xth1 outp outn 0 vdd 0 holdp1 holdn1 vdd 0 rx_th",
              "xth2 outp outn 0 vdd 0 holdp2 holdn2 vdd 0 rx_th",
              "xth3 outp outn 0 vdd 0 holdp3 holdn3 vdd 0 rx_th"]

    # The holding T/H leave nodes set by leakage alone, as in rl.sp.
    lines.append(".options klu rshunt=1e12")
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=7",
              "op",
              "let rx_vref_v = v(vref)",
              "print rx_vref_v",
              f"ac lin 1 {AC_FREQUENCY:.4e} {AC_FREQUENCY:.4e}",
              "let rx_admittance_real = real(-i(vpin))",
              "let rx_admittance_imag = imag(-i(vpin))",
              "print rx_admittance_real rx_admittance_imag",
              f"dc vpin {low:.3f} {high:.3f} {SWEEP_STEP:g}",
              "let pin_current = -i(vpin)",
              "let term_current = i(vterm)",
              "let ctle_current = i(vsense)",
              "wrdata rx_sweep.txt v(pad) pin_current term_current ctle_current",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def receiver(env, folder):
    vddq = float(env["SIGNOFF_VDDQ"])
    text, cpu = run_ngspice(folder, "rx_pin", receiver_deck(env))
    values = printed_values(text, ["rx_vref_v", "rx_admittance_real", "rx_admittance_imag"],
                            "rx_pin")
    sweep = ibis_tables.read_columns(Path(folder) / "rx_sweep.txt",
                                     ["v(pad)", "pin_current", "term_current", "ctle_current"])
    pin = sweep["v(pad)"]
    rows = ibis_tables.grid()

    # The termination tracks vddq, so its current is the POWER clamp table
    # (vddq-relative). The CTLE input, whose series gates conduct into the
    # shunt gates to vref beyond the rails, is the GND clamp.
    power = ibis_tables.resample_table((vddq - pin)[::-1], sweep["term_current"][::-1], rows)
    ground = ibis_tables.resample_table(pin, sweep["ctle_current"], rows)
    unsplit = np.max(np.abs(sweep["pin_current"] - sweep["term_current"] - sweep["ctle_current"]))
    if unsplit > SPLIT_TOLERANCE:
        raise BenchError(f"{unsplit:.3g} A of the pin current passes neither the termination "
                         "nor the CTLE input")
    for name, current in (("rx_power_clamp", power), ("rx_gnd_clamp", ground)):
        ibis_tables.write_columns(Path(folder) / f"{name}.txt",
                                  {"voltage": rows, "current": current})

    # termination resistance as a check on the sign and the split
    termination = ibis_tables.slope_resistance(pin, sweep["term_current"], vddq, RESISTANCE_SPAN)
    if not 35 < termination < 70:
        raise BenchError(f"termination {termination:.4g} ohm from the sweep is implausible")
    high_current = np.interp(vddq + 0.3, pin, sweep["pin_current"])
    if not high_current > 0:
        raise BenchError(f"pin current {high_current:.4g} A at vddq + 0.3 V flows out of the pin")

    figures = {
        "rx_c_comp_ff": ibis_tables.capacitance(AC_FREQUENCY, values["rx_admittance_imag"]) * 1e15,
        "rx_conductance_8ghz_ms": values["rx_admittance_real"] * 1e3,
        "rx_termination_ohm": termination,
        "rx_vref_v": values["rx_vref_v"],
        "rx_ctle_current_max_ua": float(np.max(np.abs(ground)) * 1e6),
    }
    return figures, cpu


# ------------------------------------------------------------------------------
# Transmit pin: admittance at 8 GHz and DC sweep, output held
# ------------------------------------------------------------------------------

def driver_deck(env, high):
    vddq = float(env["SIGNOFF_VDDQ"])
    low_end, high_end = sweep_range(vddq)
    state = "high" if high else "low"
    lines = header_lines(env, f"gisdq ibis transmit pin held {state}")
    lines.append(f".include {ROOT / 'benches' / 'parts' / 'pad.sp'}")
    lines += ["vdd  vdd  0 {vdd}",
              "vddq vddq 0 {vddq}",
              f"rdin  din  {'vdd' if high else '0'} 1",
              f"rdinb dinb {'0' if high else 'vdd'} 1",
              "xdrive din dinb pad vddq vdd 0 tx_sst",
              "xpad pad 0 rx_pad",
              f"vpin pad 0 dc {'{vddq}' if high else '0'} ac 1",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=7",
              f"ac lin 1 {AC_FREQUENCY:.4e} {AC_FREQUENCY:.4e}",
              f"let tx_{state}_admittance_imag = imag(-i(vpin))",
              f"print tx_{state}_admittance_imag",
              f"dc vpin {low_end:.3f} {high_end:.3f} {SWEEP_STEP:g}",
              "let pin_current = -i(vpin)",
              f"wrdata tx_{state}_sweep.txt v(pad) pin_current",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def driver(env, folder):
    vddq = float(env["SIGNOFF_VDDQ"])
    rows = ibis_tables.grid()
    figures, cpu = {}, 0.0
    for high in (True, False):
        state = "high" if high else "low"
        text, seconds = run_ngspice(folder, f"tx_{state}", driver_deck(env, high))
        cpu += seconds
        name = f"tx_{state}_admittance_imag"
        imag = printed_values(text, [name], f"tx_{state}")[name]
        figures[f"tx_c_comp_{state}_ff"] = ibis_tables.capacitance(AC_FREQUENCY, imag) * 1e15
        sweep = ibis_tables.read_columns(Path(folder) / f"tx_{state}_sweep.txt",
                                         ["v(pad)", "pin_current"])
        pin, current = sweep["v(pad)"], sweep["pin_current"]

        # Pull-up rows are vddq - pin, pull-down rows the pin voltage.
        if high:
            table = ibis_tables.resample_table((vddq - pin)[::-1], current[::-1], rows)
            ibis_tables.write_columns(Path(folder) / "tx_pullup.txt",
                                      {"voltage": rows, "current": table})
            figures["tx_pullup_ohm"] = ibis_tables.chord_resistance(pin, current, vddq / 2, vddq)
            if not np.interp(0.0, pin, current) < 0:
                raise BenchError("pull-up draws no current out of a grounded pin")
        else:
            table = ibis_tables.resample_table(pin, current, rows)
            ibis_tables.write_columns(Path(folder) / "tx_pulldown.txt",
                                      {"voltage": rows, "current": table})
            figures["tx_pulldown_ohm"] = ibis_tables.chord_resistance(pin, current, vddq / 2, 0.0)
            if not np.interp(vddq, pin, current) > 0:
                raise BenchError("pull-down sinks no current from a pin at vddq")
        figures[f"tx_{'pullup' if high else 'pulldown'}_slope_ohm"] = \
            ibis_tables.slope_resistance(pin, current, vddq / 2, RESISTANCE_SPAN)
    figures["tx_c_comp_ff"] = (figures["tx_c_comp_high_ff"] + figures["tx_c_comp_low_ff"]) / 2
    return figures, cpu


# ------------------------------------------------------------------------------
# Transmit pin: edges into 50 ohm fixtures
# ------------------------------------------------------------------------------

def edge_deck(env, fixture, supply, stop):
    vdd = float(env["SIGNOFF_VDD"])
    lines = header_lines(env, f"gisdq ibis transmit edges, fixture to {fixture}",
                         ["blocks/tx_top.sp", "benches/parts/pad.sp",
                          "benches/parts/clock_source.sp"])

    # supplies, clocks and reset
    lines += ["vdd       vdd       0 {vdd}",
              "vddq      vddq      0 {vddq}",
              "vdd_bench vdd_bench 0 {vdd}"]
    lines += deck.clock_lines(CLOCK_DELAY)
    lines += deck.reset_lines(RESET_RELEASE)

    # Inputs that carry the same bit in every word share one launch flop and
    # buffer, which halves the time of the deck. QN inverts, so D carries the
    # complement.
    inputs = {}
    for i in range(8):
        bits = tuple(word[i] for word in WORDS)
        inputs.setdefault(bits, []).append(i)
    nets = [""] * 8
    for bits, group in inputs.items():
        name = group[0]
        pwl = deck.pwl_bits([1 - bit for bit in bits], WORD_START, deck.WORD_PERIOD, vdd, 0.0)
        lines += [f"vword_{name} word_{name} 0 pwl({pwl})",
                  f"xlaunch_{name} 0 vdd_bench clk2 word_{name} launch_{name} {KIT_FLOP}",
                  f"xbuffer_{name} 0 vdd_bench launch_{name} t{name} {KIT_BUFFER}"]
        for i in group:
            nets[i] = f"t{name}"

    # write path, pad and fixture
    lines += [f"xtx {' '.join(nets)} {' '.join(deck.PHASES)} rstb clk2 pad vdd vddq 0 tx_top",
              "xpad pad 0 rx_pad",
              f"rfixture pad fixture {FIXTURE_OHM:g}",
              f"vfixture fixture 0 {supply}"]

    lines += deck.transient_lines(stop, MAX_STEP)
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=7",
              "run",
              f"wrdata tx_edges_{fixture}.txt v(pad)",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def edge_starts(time, pad):
    """Record starts of the one rising and the one falling pad edge that the
    words send."""
    after = time >= EDGES_AFTER
    low, high = np.min(pad[after]), np.max(pad[after])
    found = {}
    for edge, direction in (("rising", 1), ("falling", -1)):
        times = crossings(time[after], pad[after], (low + high) / 2, direction)
        if times.size != 1:
            raise BenchError(f"{times.size} {edge} pad edges from {EDGES_AFTER * 1e9:.2f} ns, "
                             "one expected")
        found[edge] = launch_before(times[0])
    return found


def edges(env, folder):
    stop = WORD_START + len(WORDS) * deck.WORD_PERIOD
    figures, cpu = {}, 0.0
    for fixture, supply in FIXTURES:
        data, seconds = deck.run_transient(folder, f"tx_edges_{fixture}",
                                           edge_deck(env, fixture, supply, stop), stop)
        cpu += seconds
        starts = edge_starts(data["time"], data["v(pad)"])
        for edge, start in starts.items():
            if start + RECORD > stop:
                raise BenchError(f"{edge} edge into the {fixture} fixture goes out "
                                 f"{(start + RECORD - stop) * 1e12:.0f} ps too late to record")
            record = waves.resample(data, RECORD_STEP, start, start + RECORD)
            time = record["time"] - start
            pad = record["v(pad)"]
            swing = abs(pad[-1] - pad[0])
            if not ibis_tables.settled(time, pad, SETTLE_WINDOW, SETTLE_SHARE * swing):
                raise BenchError(f"{edge} edge into the {fixture} fixture has not settled "
                                 f"{RECORD * 1e12:.0f} ps after its clock edge")
            quiet = waves.resample(data, RECORD_STEP, start - QUIET_LEAD, start + QUIET_AFTER)
            if np.ptp(quiet["v(pad)"]) > SETTLE_SHARE * swing:
                raise BenchError(f"{edge} edge into the {fixture} fixture: the pad moves before "
                                 "its clock edge reaches the driver")
            ibis_tables.write_columns(Path(folder) / f"tx_{edge}_{fixture}.txt",
                                      {"time": np.round(time, 15), "voltage": pad})

            # [Ramp]: rising into the fixture to gnd, falling into the one to vddq
            if (edge, fixture) in (("rising", "gnd"), ("falling", "vddq")):
                dv, dt = ibis_tables.ramp(time, pad, edge == "rising")
                short = "rise" if edge == "rising" else "fall"
                figures[f"tx_ramp_{short}_dv_v"] = dv
                figures[f"tx_ramp_{short}_dt_ps"] = dt * 1e12
                figures[f"tx_ramp_{short}_v_per_ns"] = dv / dt * 1e-9
    return figures, cpu


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def corner_values(env):
    """Supplies and temperature of the corner, for the writer's [Notes] and ranges."""
    temperature = os.environ.get("SIGNOFF_TEMP")
    cscale = os.environ.get("SIGNOFF_CSCALE")
    if temperature is None or cscale is None:
        raise DeckError("not run by signoff: SIGNOFF_TEMP or SIGNOFF_CSCALE unset")
    return {"corner": env["SIGNOFF_CORNER"], "process": env["SIGNOFF_PROCESS"],
            "vdd": float(env["SIGNOFF_VDD"]), "vddq": float(env["SIGNOFF_VDDQ"]),
            "temperature": float(temperature), "rscale": float(env["SIGNOFF_RSCALE"]),
            "cscale": float(cscale)}


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    corner = corner_values(env)
    figures = {}
    cpu = 0.0
    for part in (receiver, driver, edges):
        found, seconds = part(env, folder)
        figures.update(found)
        cpu += seconds
    figures["cpu_seconds"] = cpu
    lines = [f"{name} = {value:.6g}" for name, value in figures.items()]
    (folder / FIGURES_FILE).write_text("\n".join(lines) + "\n")
    (folder / CORNER_FILE).write_text("".join(f"{name} = {value}\n"
                                              for name, value in corner.items()))
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (DeckError, MeasureError, BenchError) as error:
        print(f"ibis: {error}", file=sys.stderr)
        sys.exit(1)
