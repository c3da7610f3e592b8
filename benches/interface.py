# ==============================================================================
# interface.py  timing windows at the boundary with the routed logic
# ==============================================================================
"""Window in which q0..q7 change against rx_clk2 and window in which
tx_mux84 needs t0..t7 stable against tx_clk2, both clocks at the logic's ports.

The read deck holds the four clk_buf, rx_retime, clk_div2 and rx_demux with
the wire loads of rx_top between them. The phases' load on ck_0..ck_3 is
left out, because q0..q7 are timed by clk2 alone. In the write deck tx_top
drives the bench DRAM input. Each clk2 drives one kit buffer, the root of
the logic's clock tree, and the kit flip-flops of the logic load q0..q7.

A trial on the write side passes when the serialiser stream carries the bit
halfway through its slot, so a late capture fails as well as a wrong one.

Run by signoff as a command bench, once per corner, in $SIGNOFF_DIR. Every
failure (a missing variable, an ngspice error or abort, a waveform that
stops short, a window or a search that cannot be measured) ends with a
message and exit 1.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import deck  # noqa: E402
from deck import CLOCK_PERIOD, EDGE_0_100, UI, DeckError  # noqa: E402
from measure import MeasureError, edges, interface, waves, window  # noqa: E402

# ------------------------------------------------------------------------------
# Bench constants
# ------------------------------------------------------------------------------

KIT_FLOP = "DFFHQNx1_ASAP7_75t_R"
KIT_BUFFER = "BUFx2_ASAP7_75t_R"
CLK2_PERIOD = 2 * CLOCK_PERIOD
RESET_RELEASE = 0.5e-9
FILL = RESET_RELEASE + 2 * CLK2_PERIOD
BENCH_PARTS = ["benches/parts/clock_source.sp", "benches/parts/pad.sp",
               "benches/parts/dram_input.sp"]
FIGURES_FILE = "interface_figures.txt"

# Middle of the first falling edge of ck0 at its source (benches/parts/clock_source.sp)
CK0_FALL = 137.5e-12

# The lane keeps 1 ps at ff. These decks ran at 2 ps at ff with their clock
# edges and q changes within 0.2 ps of a 1 ps run, at about half the CPU.
MAX_STEP_FAST = 2e-12

# Read side. Each d_k holds two groups, so every q toggles once a clk2 period
# whichever group pairs into a word, and half of them rise while the others fall.
READ_PERIODS = 3
DECISION_DELAY = 90e-12
READ_STOP = FILL + (READ_PERIODS + 1) * CLK2_PERIOD

# Write side
COARSE_FIRST = -48e-12
COARSE_STEP = 8e-12
COARSE_OFFSETS = 9
FINE_STEP = 2e-12
PROBE_RISE = FILL + 100e-12
PROBE_FALL = FILL + 600e-12
CLOCK_STOP = FILL + 2 * CLK2_PERIOD
SAMPLE_MARGIN = 0.2


def decision_start(phase):
    """Source time at which d_<phase> first changes: DECISION_DELAY after ck_<phase> falls."""
    return (CK0_FALL + phase * UI) % CLOCK_PERIOD + DECISION_DELAY


# ------------------------------------------------------------------------------
# Read deck
# ------------------------------------------------------------------------------

def decision_bits(groups):
    """Bit of d_k in group g: ((g // 2) + k) mod 2."""
    return [((g // 2) + k) % 2 for g in range(groups) for k in range(4)]


def read_deck(env, bits):
    vdd = float(env["SIGNOFF_VDD"])
    lines = deck.header_lines(env, "gisdq logic boundary, read side", BENCH_PARTS)

    # supplies
    lines += ["vdd_rx    vdd_rx    0 {vdd}",
              "vdd_bench vdd_bench 0 {vdd}"]

    lines += deck.clock_lines(0.0)
    lines += deck.reset_lines(RESET_RELEASE)

    # decisions of the four phases
    for k in range(4):
        pwl = deck.pwl_bits(bits[k::4], decision_start(k), CLOCK_PERIOD, vdd, 0.0)
        lines.append(f"vdecision_{k} decision_{k} 0 pwl({pwl})")
        lines.append(f"xdecision_{k} 0 vdd_bench decision_{k} d{k} {KIT_BUFFER}")

    # retiming, divider and demux as in rx_top
    lines += [f"xck{90 * k} {deck.PHASES[k]} ck_{k} vdd_rx 0 clk_buf" for k in range(4)]
    lines.append("xretime d0 d1 d2 d3 ck_0 ck_1 ck_2 ck_3 r0 r1 r2 r3 vdd_rx 0 rx_retime")
    lines.append("xdivide ck_0 rstb rx_clk2 clk2_b vdd_rx 0 clk_div2")
    lines.append("xdemux r0 r1 r2 r3 rx_clk2 clk2_b "
                 + " ".join(f"q{i}" for i in range(8)) + " vdd_rx 0 rx_demux")
    wired = [f"ck_{k}" for k in range(4)] + [f"d{k}" for k in range(4)]
    wired += [f"r{k}" for k in range(4)] + ["clk2_b"]
    lines += [f"cw_{net} {net} 0 {{cwire*cscale}}" for net in wired]

    # capture flops of the logic behind the root of its clock tree
    lines.append(f"xclock_root 0 vdd_bench rx_clk2 capture_clock {KIT_BUFFER}")
    for i in range(8):
        lines.append(f"xcapture_{i} 0 vdd_bench capture_clock q{i} qn_{i} {KIT_FLOP}")

    probes = ["v(rx_clk2)"] + [f"v(q{i})" for i in range(8)]
    return finish(env, lines, probes, "read", READ_STOP)


def finish(env, lines, probes, name, stop):
    lines.append(".save " + " ".join(probes))
    fast = env["SIGNOFF_PROCESS"] == "ff"
    lines += deck.transient_lines(stop, MAX_STEP_FAST if fast else deck.MAX_STEP)
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=7",
              "run",
              f"wrdata {name}.txt " + " ".join(probes),
              "rusage all",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Write deck
# ------------------------------------------------------------------------------

def toggle_pwl(toggles, high):
    """PWL of a line that starts low and toggles at each source time in `toggles`."""
    points, level = [(0.0, 0.0)], 0.0
    for toggle in toggles:
        points += [(toggle - EDGE_0_100 / 2, level), (toggle + EDGE_0_100 / 2, high - level)]
        level = high - level
    return " ".join(f"{t:.5e} {v:.4f}" for t, v in points)


def write_deck(env, toggles, name, stop):
    """tx_top with line t<i> toggling at the source times toggles[i]."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = deck.header_lines(env, f"gisdq logic boundary, write side, {name}",
                              ["blocks/tx_top.sp"] + BENCH_PARTS)

    # supplies
    lines += ["vdd_tx    vdd_tx    0 {vdd}",
              "vddq_tx   vddq_tx   0 {vddq}",
              "vdd_bench vdd_bench 0 {vdd}",
              "vddq_dram vddq_dram 0 {vddq}"]

    lines += deck.clock_lines(0.0)
    lines += deck.reset_lines(RESET_RELEASE)

    # streams of the logic
    for i in range(8):
        lines.append(f"vstream_{i} stream_{i} 0 pwl({toggle_pwl(toggles[i], vdd)})")
        lines.append(f"xstream_{i} 0 vdd_bench stream_{i} t{i} {KIT_BUFFER}")

    # root of the logic's clock tree
    lines.append(f"xclock_root 0 vdd_bench tx_clk2 launch_clock {KIT_BUFFER}")

    # device under test and its pad
    lines.append("xdut " + " ".join(f"t{i}" for i in range(8))
                 + " ck0 ck90 ck180 ck270 rstb tx_clk2 tx_pad vdd_tx vddq_tx 0 tx_top")
    lines.append("xtx_pad tx_pad 0 rx_pad")
    lines.append("xdram_input tx_pad vddq_dram 0 dram_input")

    probes = ["v(tx_clk2)", "v(xdut.xmux.clk2_late)"] + [f"v(t{i})" for i in range(8)]
    probes += [f"v(xdut.ck_{k})" for k in range(4)] + [f"v(xdut.s{k})" for k in range(4)]
    return finish(env, lines, probes, name, stop)


# ------------------------------------------------------------------------------
# Read figures
# ------------------------------------------------------------------------------

def read_figures(env, data):
    vdd = float(env["SIGNOFF_VDD"])
    time = data["time"]
    clock = waves.vector(data, "v(rx_clk2)")
    timing = interface.clock_timing(time, clock, vdd / 2, FILL)
    streams = {f"q{i}": waves.vector(data, f"v(q{i})") for i in range(8)}
    found = interface.change_window(time, clock, streams, vdd / 2, FILL,
                                    time[-1] - CLK2_PERIOD / 2)
    return {"rx_clk2_period_ps": timing.period * 1e12,
            "rx_clk2_high_ps": timing.high * 1e12,
            "q_change_min_ps": found.change_min * 1e12,
            "q_change_max_ps": found.change_max * 1e12,
            "q_change_earliest_bit": int(found.earliest[1:]),
            "q_change_latest_bit": int(found.latest[1:]),
            "q_delay_min_ps": found.delay_min * 1e12,
            "q_delay_max_ps": found.delay_max * 1e12,
            "q_setup_min_ps": found.setup_min * 1e12,
            "q_changes": found.changes}


# ------------------------------------------------------------------------------
# Write sweep
# ------------------------------------------------------------------------------

def clock_run(env, folder):
    """tx_clk2 edges after the fill and the kit buffer delays, rising and falling."""
    vdd = float(env["SIGNOFF_VDD"])
    toggles = [[PROBE_RISE, PROBE_FALL] for _ in range(8)]
    data, cpu = deck.run_transient(folder, "clock", write_deck(env, toggles, "clock", CLOCK_STOP),
                                   CLOCK_STOP)
    time = data["time"]
    timing = interface.clock_timing(time, waves.vector(data, "v(tx_clk2)"), vdd / 2, FILL)
    rise, fall = [], []
    for i in range(8):
        line = waves.vector(data, f"v(t{i})")
        rise.append(edges.rising_edges(time, line, vdd / 2, FILL)[0] - PROBE_RISE)
        fall.append(edges.falling_edges(time, line, vdd / 2, PROBE_RISE)[0] - PROBE_FALL)
    return timing, np.array(rise), np.array(fall), cpu


def sweep_toggles(captures, offsets, rise_delay, fall_delay):
    """Source times of the toggles of every line, trial n moving t<i> at
    offsets[i][n] after its capture edge captures[i] + n tx_clk2 periods."""
    toggles = []
    for i in range(8):
        trial = np.arange(len(offsets[i]))
        delay = np.where(trial % 2 == 0, rise_delay[i], fall_delay[i])
        toggles.append(list(captures[i] + CLK2_PERIOD * trial + np.asarray(offsets[i]) - delay))
    return toggles


def sweep_run(env, folder, name, captures, offsets, delays):
    """Runs one sweep; returns the trials of t0..t7, tx_clk2 timing and CPU seconds."""
    vdd = float(env["SIGNOFF_VDD"])
    count = len(offsets[0])
    stop = max(captures) + (count + 1.5) * CLK2_PERIOD
    text = write_deck(env, sweep_toggles(captures, offsets, *delays), name, stop)
    data, cpu = deck.run_transient(folder, name, text, stop)

    time = data["time"]
    timing = interface.clock_timing(time, waves.vector(data, "v(tx_clk2)"), vdd / 2, FILL)
    late = waves.vector(data, "v(xdut.xmux.clk2_late)")
    selects = {"clk2": (timing.falling, timing.rising),
               "clk2_late": (edges.falling_edges(time, late, vdd / 2),
                             edges.rising_edges(time, late, vdd / 2))}
    new = (np.arange(count) % 2 == 0).astype(int)

    trials = []
    for i in range(8):
        k, second = i % 4, i >= 4
        edge = timing.rising if second else timing.falling
        edge = edge[edge > captures[i] - CLK2_PERIOD / 4][:count]
        expected = captures[i] + CLK2_PERIOD * np.arange(count)
        if edge.size < count or np.any(np.abs(edge - expected) > 5e-12):
            raise MeasureError(f"{name}: capture edges of t{i} stray from the clock run")
        offset = interface.trial_offsets(time, waves.vector(data, f"v(t{i})"), vdd / 2, edge)
        select = selects["clk2" if k < 2 else "clk2_late"][1 if second else 0]
        select = interface.first_at_or_after(edge, select)
        retime = window.next_edges(select, edges.falling_edges(
            time, waves.vector(data, f"v(xdut.ck_{k})"), vdd / 2))
        captured = interface.captured_levels(time, waves.vector(data, f"v(xdut.s{k})"),
                                             retime + CLOCK_PERIOD / 2, vdd / 2,
                                             SAMPLE_MARGIN * vdd)
        trials.append(interface.Trials(offset, captured, 1 - new, new, offsets[i]))
    return trials, timing, cpu


def write_figures(env, folder):
    """Setup and hold of t0..t7, worst of each half of the word, and the
    window around the rising edge of tx_clk2 that holds both halves."""
    timing, rise_delay, fall_delay, cpu = clock_run(env, folder)
    delays = (rise_delay, fall_delay)
    first_fall = timing.falling[0]
    first_rise = timing.rising[timing.rising > first_fall][0]
    captures = [first_fall] * 4 + [first_rise] * 4

    # coarse sweep, every offset with a rising and then a falling edge
    planned = np.repeat(COARSE_FIRST + COARSE_STEP * np.arange(COARSE_OFFSETS), 2)
    coarse, _, cpu_coarse = sweep_run(env, folder, "coarse", captures, [planned] * 8, delays)

    # fine steps inside every bracket
    points = np.unique(np.concatenate([
        interface.fine_offsets(interface.brackets(trials, COARSE_STEP), COARSE_STEP, FINE_STEP)
        for trials in coarse]))
    planned = np.repeat(points, 2)
    fine, timing, cpu_fine = sweep_run(env, folder, "fine", captures, [planned] * 8, delays)
    apertures = [interface.refined_aperture(rough, more, COARSE_STEP, FINE_STEP)
                 for rough, more in zip(coarse, fine)]

    figures = {"tx_clk2_period_ps": timing.period * 1e12, "tx_clk2_high_ps": timing.high * 1e12}
    worst = {}
    for group, bits in (("fall", range(4)), ("rise", range(4, 8))):
        setup = interface.worst({f"{i}": apertures[i].setup for i in bits})
        hold = interface.worst({f"{i}": apertures[i].hold for i in bits})
        worst[group] = interface.Aperture(setup.value, hold.value)
        figures[f"t_setup_{group}_ps"] = setup.value * 1e12
        figures[f"t_setup_{group}_bit"] = int(setup.name)
        figures[f"t_hold_{group}_ps"] = hold.value * 1e12
        figures[f"t_hold_{group}_bit"] = int(hold.name)
    before, after = interface.required_window(worst["fall"], worst["rise"],
                                              timing.period - timing.high)
    figures["t_required_before_rise_ps"] = before * 1e12
    figures["t_required_after_rise_ps"] = after * 1e12
    figures["t_step_ps"] = FINE_STEP * 1e12
    figures["t_trials"] = 2 * (COARSE_OFFSETS + points.size)
    return figures, cpu + cpu_coarse + cpu_fine


def main():
    env = deck.environment()
    folder = Path(env["SIGNOFF_DIR"])

    # read side
    bits = decision_bits(int(READ_STOP / CLOCK_PERIOD) + 2)
    data, cpu_read = deck.run_transient(folder, "read", read_deck(env, bits), READ_STOP)
    figures = read_figures(env, data)

    # write side
    write, cpu_write = write_figures(env, folder)
    figures.update(write)

    figures["cpu_seconds"] = cpu_read + cpu_write
    text = "".join(f"{name} = {value:.6g}\n" for name, value in figures.items())
    (folder / FIGURES_FILE).write_text(f"corner = {env['SIGNOFF_CORNER']}\n" + text)
    print(text, end="")


if __name__ == "__main__":
    try:
        main()
    except (DeckError, MeasureError, OSError, KeyError, ValueError) as error:
        print(f"interface: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
