# ==============================================================================
# energy.py  energy of each block on the lane deck
# ==============================================================================
"""Runs the lane's transistor read and write deck for a short PRBS7 stretch
with every block instance fed from a supply source of its own, and prints the
energy per bit of each block, and of what is left at the lane's supply pins,
as `name = number` lines.

The level netlists rx_top, rx_phase and tx_top are copied into $SIGNOFF_DIR
and rewritten there: the supply node of each block instance is renamed to a
net of its own, fed by a source at the parent supply's level. An expected
instance that is missing, or an instance on a supply that is not expected,
stops the bench. The deck carries the lane's mismatch draw and runs on
fixed codes (offset 128, H1 0, Vref code 15), so no training is needed.
"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import deck  # noqa: E402
import lane  # noqa: E402
from deck import UI, WORD_PERIOD, DeckError  # noqa: E402
from measure import MeasureError, energy, prbs  # noqa: E402

# ------------------------------------------------------------------------------
# Bench constants
# ------------------------------------------------------------------------------

# 96 UI leave 64 bits (eight word clocks) after the lane's settling time
SIMULATED_UI = 96
VREF_CODE = 15
OFFSET_CODE = 128
H1_CODE = 0

SUPPLIES = ("vdd", "vddq", "vterm")

# Parameter of each supply's level
SUPPLY_PARAMETERS = {"vdd": "vdd", "vddq": "vddq", "vterm": "vddq"}

# Each block source ties its net to ground at the parameter, as the lane's
# supply pins are, rather than in series from the parent's net: 0 V sources
# in series took the deck past three times the lane's CPU by 3 ns at tt
# (doc/notes/budget-series-ammeters.md). The pins must therefore be ideal
# sources at the same parameters.
PIN_SOURCES = {"vdd_rx": "vdd", "vddq_rx": "vddq", "vterm": "vddq", "vdd_tx": "vdd",
               "vddq_tx": "vddq"}

# Subcircuit of each level and the block of each instance in it on a supply;
# None marks a level whose own copy is rewritten, so it stays on its parent's
# supply.
FEEDS = {
    "blocks/rx_top.sp": ("rx_top", {
        "xterm": "rx_term", "xvref": "rx_vref", "xbias": "rx_bias", "xctle": "rx_ctle",
        "xck0": "rx_clk_buf", "xck90": "rx_clk_buf", "xck180": "rx_clk_buf",
        "xck270": "rx_clk_buf", "xretime": "rx_retime", "xdivide": "rx_clk_div2",
        "xdemux": "rx_demux", "xphase0": None, "xphase1": None, "xphase2": None,
        "xphase3": None,
    }),
    "blocks/rx_phase.sp": ("rx_phase", {
        "xth": "rx_th", "xsp": "rx_slicer", "xsn": "rx_slicer", "xmux": "rx_dfe_mux",
        "xslicer_ck_b": "rx_phase_local", "xslicer_ck": "rx_phase_local",
        "xmux_ck_b": "rx_phase_local", "xmux_ck": "rx_phase_local",
        "xdelay1": "rx_phase_local", "xdelay2": "rx_phase_local",
        "xlate_b": "rx_phase_local", "nreset_ck_p": "rx_phase_local",
        "nreset_late_p": "rx_phase_local",
    }),
    "blocks/tx_top.sp": ("tx_top", {
        "xck0": "tx_clk_buf", "xck90": "tx_clk_buf", "xck180": "tx_clk_buf",
        "xck270": "tx_clk_buf", "xdivide": "tx_clk_div2", "xmux": "tx_mux84",
        "xser": "tx_ser41", "xdrive": "tx_sst",
    }),
}

# The clock inverters, delay chain and reset gates of rx_phase are not
# blocks; they share one source in each phase.
SHARED = {"rx_phase_local": "local"}

# Instance paths of each level in the lane deck
PATHS = {
    "blocks/rx_top.sp": ["xdut.xrx"],
    "blocks/rx_phase.sp": [f"xdut.xrx.xphase{k}" for k in range(4)],
    "blocks/tx_top.sp": ["xdut.xtx"],
}

# Supply pins of the lane deck by path, for what no block draws
PINS = {"rx_other_pj_bit": ["vdd_rx", "vddq_rx"],
        "term_other_pj_bit": ["vterm"],
        "tx_other_pj_bit": ["vdd_tx", "vddq_tx"]}


# ------------------------------------------------------------------------------
# Level rewrite
# ------------------------------------------------------------------------------

def logical_lines(text):
    """Netlist lines with continuations joined and $ comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line)
    return lines


def node_span(words):
    """Index range of the nodes of an element line."""
    head = words[0][0].lower()
    if head == "x":
        names = [i for i, word in enumerate(words) if "=" not in word and word.lower() != "params:"]
        return 1, names[-1]
    if head in "mn":
        return 1, 5
    return 1, 3


def feed_blocks(text, subckt, feeds, source="netlist"):
    """Copy of a level netlist with each block instance of `subckt` on its
    own supply net.

    Returns (text, meters), meters a list of (source, supply, block). The
    subcircuit and each instance of `feeds` must be found once, and every
    other element of the subcircuit must keep off the supplies."""
    body, meters, found = [], [], set()
    inside, seen = False, 0
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and words[1].lower() == subckt:
            inside, added = True, []
            seen += 1
            body.append(line)
            continue
        if not inside or not words or head.startswith("*"):
            body.append(line)
            continue
        if head == ".ends":
            body += [f"{meter} {supply}_{tag} 0 {{{SUPPLY_PARAMETERS[supply]}}}"
                     for meter, supply, tag in added]
            body.append(line)
            inside = False
            continue
        if head.startswith("."):
            body.append(line)
            continue

        first, last = node_span(words)
        supplies = [i for i in range(first, last) if words[i].lower() in SUPPLIES]
        if head not in feeds:
            if supplies:
                raise DeckError(f"{source}: {words[0]} in {subckt} is on "
                                f"{words[supplies[0]]} but not listed")
            body.append(line)
            continue
        if head in found:
            raise DeckError(f"{source}: {words[0]} found twice in {subckt}")
        found.add(head)
        block = feeds[head]
        if block is None:
            body.append(line)
            continue
        if not supplies:
            raise DeckError(f"{source}: {words[0]} in {subckt} has no supply node")

        # own net and source for each supply of the instance
        tag = SHARED.get(block, head[1:])
        for i in supplies:
            supply = words[i].lower()
            words[i] = f"{supply}_{tag}"
            meter = f"vmeter_{supply}_{tag}"
            if meter not in [entry[0] for entry in added]:
                added.append((meter, supply, tag))
                meters.append((meter, supply, block))
        body.append(" ".join(words))

    if seen != 1:
        raise DeckError(f"{source}: subcircuit {subckt} found {seen} times, once expected")
    missing = sorted(set(feeds) - found)
    if missing:
        raise DeckError(f"{source}: expected instance(s) {', '.join(missing)} "
                        f"not found in {subckt}")
    return "\n".join(body) + "\n", meters


def fed_levels(folder):
    """Rewritten copies of the levels in `folder`; returns the probes as
    {current vector: (block, supply)}."""
    probes = {}
    for level, (subckt, feeds) in FEEDS.items():
        source = ROOT / level
        text, meters = feed_blocks(source.read_text(), subckt, feeds, source.name)
        (Path(folder) / source.name).write_text(text)
        for path in PATHS[level]:
            for meter, supply, block in meters:
                probes[f"i(v.{path}.{meter})"] = (block, supply)
    return probes


def energy_deck(text, folder, currents):
    """Lane deck text on the rewritten levels, writing `currents` as well."""
    def replace_once(old, new):
        nonlocal text
        count = text.count(old)
        if count != 1:
            raise DeckError(f"lane deck holds '{old.strip()}' {count} times, once expected")
        text = text.replace(old, new)

    for level in FEEDS:
        name = Path(level).name
        replace_once(f".include {ROOT / level}\n", f".include {Path(folder) / name}\n")
    extra = " " + " ".join(currents)
    for pin, level in PIN_SOURCES.items():
        if not re.search(rf"^{pin}\s+{pin}\s+0\s+\{{{level}\}}\s*$", text, re.M):
            raise DeckError(f"lane deck: supply pin {pin} is not an ideal source at {{{level}}}")
    replace_once("\n.save ", "\n.save" + extra + " ")
    replace_once("\nwrdata lane.txt ", "\nwrdata energy.txt" + extra + " ")
    return text


# ------------------------------------------------------------------------------
# Energies
# ------------------------------------------------------------------------------

def block_energies(data, probes, levels, start, stop):
    """Energy per bit of each block, instances added, from the currents of
    their supply sources.

    `levels` maps a supply net name to its voltage."""
    blocks = {}
    for name, (block, supply) in probes.items():
        value = energy.energy_per_bit(data["time"], levels[supply], data[name], start, stop, UI)
        blocks[block] = blocks.get(block, 0.0) + value
    return blocks


def pin_energies(data, levels, start, stop):
    """Energy left at the lane's supply pins of each path, outside every block:
    the code and Vref lines."""
    other = {}
    for figure, pins in PINS.items():
        other[figure] = sum(
            energy.energy_per_bit(data["time"], levels[pin], data[f"i({pin})"], start, stop, UI)
            for pin in pins)
    return other


def main():
    env = deck.environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    vddq = float(env["SIGNOFF_VDDQ"])
    levels = {"vdd": vdd, "vddq": vddq, "vterm": vddq, "vdd_rx": vdd, "vddq_rx": vddq,
              "vdd_tx": vdd, "vddq_tx": vddq}

    probes = fed_levels(folder)
    codes = {"vref": VREF_CODE, "offset": [OFFSET_CODE] * lane.SLICERS,
             "h1": [H1_CODE] * lane.SLICERS}
    timing = lane.lane_timing()
    read_bits = prbs.prbs7(SIMULATED_UI, seed=lane.READ_SEED)
    write_bits = prbs.prbs7(SIMULATED_UI, seed=lane.WRITE_SEED)
    stop = timing["read_start"] + SIMULATED_UI * UI

    # the lane's mismatch draw, bias point included
    seed = lane.MISMATCH_SEED
    bias_alters = (deck.mismatch_lines(env, "xbias", "rx_bias", seed, key_prefix="xrx.xbias.")
                   + deck.mismatch_lines(env, "xvref", "rx_vref", seed, key_prefix="xrx.xvref."))
    bias, cpu_bias = deck.bias_point(env, folder, VREF_CODE, bias_alters)
    alters = lane.lane_mismatch(env)
    def text_at(max_step):
        text = lane.lane_deck(env, codes, timing, read_bits, write_bits, stop, bias, alters,
                              max_step)
        return energy_deck(text, folder, list(probes))

    data, cpu_deck, _ = deck.run_transient_steps(folder, "energy", text_at, stop,
                                                 deck.whole_deck_steps(env))

    # whole word clocks in steady state, as the lane
    start = timing["energy_after"]
    stop_energy = start + np.floor((data["time"][-1] - start) / WORD_PERIOD) * WORD_PERIOD
    blocks = block_energies(data, probes, levels, start, stop_energy)
    figures = {f"{block}_pj_bit": value for block, value in blocks.items()}
    figures.update(pin_energies(data, levels, start, stop_energy))
    figures["energy_bits"] = round((stop_energy - start) / UI)
    figures["simulated_bits"] = SIMULATED_UI
    figures["block_sources"] = len(probes)
    figures["cpu_seconds"] = cpu_deck + cpu_bias
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (DeckError, MeasureError, OSError, KeyError, ValueError) as error:
        print(f"energy: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
