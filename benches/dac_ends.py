# ==============================================================================
# dac_ends.py  slicer trim steps at the end codes, partner held
# ==============================================================================
"""The deck is the dac bench's: one rx_phase behind the CTLE's operating
point. Every step here is taken on sp alone, between two neighbouring codes
with sn held at one code for both, so that it carries neither a difference
between two slicers nor a change of the partner's kick. sn is held at code
128, and at the mirror 256 - k of the end code k of the step (255 for the
steps from code 0, 1 for those to code 255), where it sits in use when the
two slicers carry offset + h1 and offset - h1.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from dac import (REACH_MV, BenchError, cycle_edges, run_searches,  # noqa: E402
                 settled_decisions, single_times)
from deck import DeckError, environment  # noqa: E402
from measure import MeasureError, trim  # noqa: E402

# ------------------------------------------------------------------------------
# Bench constants
# ------------------------------------------------------------------------------

MAX_CYCLES = 200
SEARCH_CYCLES = 24
GAP_LIMIT_MV = 0.5

# A search ends within 0.2 mV of where a slicer dithering about its trip
# point settles. The trip point also moves by up to about 0.5 mV with the
# levels of the cycles before it (doc/notes/sampler-trim-end-step.md), so the
# searches run in one order at every corner and each step carries that much.
RESOLUTION_MV = 0.2

# Steps as (lower code, upper code, partner code)
STEPS = [(0, 1, 128), (1, 2, 128), (0, 1, 255), (1, 2, 255),
         (253, 254, 128), (254, 255, 128), (253, 254, 1), (254, 255, 1)]

# Searches in the order run, as (sp code, sn code). Each end is finished
# before the other is begun, because a slicer whose previous cycle sat at the
# other end trips several millivolts off.
ORDER = [(0, 128), (1, 128), (2, 128), (2, 255), (1, 255), (0, 255),
         (255, 128), (254, 128), (253, 128), (253, 1), (254, 1), (255, 1)]

# With the partner at code 128, code 0 tripped 227 to 278 mV below a zero
# set level and code 255 as far above, and each end step was 2.1 to 3.3 mV,
# at tt, ss and ff and at the cold rows' settings (signoff sim dac_ends,
# schematic). The partner at the mirrored code moved code 2 3.7 to 6.7 mV
# further from the middle. A trip point outside its bracket widens it.
END_GUESS_MV = (-262.0, -226.0)
STEP_GUESS_MV = 2.6
PARTNER_SHIFT_MV = 5.0
PARTNER_WINDOW_MV = 3.0
WINDOW_MV = 1.6
FAR_MV = 30.0


def searched_codes():
    """Every (sp code, sn code) that STEPS needs, each once."""
    needed = set()
    for lower, upper, partner in STEPS:
        needed |= {(lower, partner), (upper, partner)}
    return needed


# ------------------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------------------

def guess(code, partner, found):
    """Starting bracket of sp at `code` with sn at `partner`, from the trip
    points found so far at the same end: the same code at the other partner,
    moved as far as the partner moved another code, or a neighbouring code
    at the same partner, one step away."""
    side = -1 if code < trim.CODE_MIDDLE else 1
    here = {key: level for key, level in found.items()
            if (key[0] < trim.CODE_MIDDLE) == (side < 0)}
    others = [level for (c, p), level in here.items() if c == code and p != partner]
    if others:
        shifts = [here[(c, partner)] - level for (c, p), level in here.items()
                  if p != partner and (c, partner) in here]
        if shifts:
            return others[-1] + shifts[-1] - WINDOW_MV, others[-1] + shifts[-1] + WINDOW_MV
        centre = others[-1] + side * PARTNER_SHIFT_MV
        return centre - PARTNER_WINDOW_MV, centre + PARTNER_WINDOW_MV
    neighbours = sorted((c, level) for (c, p), level in here.items() if p == partner)
    if neighbours:
        steps = [b - a for (c, a), (d, b) in zip(neighbours, neighbours[1:]) if d == c + 1]
        nearest, level = min(neighbours, key=lambda item: abs(item[0] - code))
        step = steps[-1] if steps else STEP_GUESS_MV
        window = WINDOW_MV if steps else 2 * WINDOW_MV
        centre = level + (code - nearest) * step
        return centre - window, centre + window
    low, high = END_GUESS_MV
    return (low, high) if side < 0 else (-high, -low)


def search(session, record, bracket):
    """Bisects sp at its current code from `bracket`, sn's decisions unused."""
    run = trim.Search(*bracket, RESOLUTION_MV, REACH_MV)
    first = session.cycles
    for _ in range(SEARCH_CYCLES):
        if run.done:
            return run, range(first, session.cycles)
        level = run.trial()
        decisions = session.cycle(level)
        record.add(level, session.codes, decisions)
        if session.cycles > MAX_CYCLES:
            raise BenchError(f"more than {MAX_CYCLES} cycles")
        run.update(level, decisions["p"])
    raise BenchError(f"search of sp code {session.codes['p']} with sn at "
                     f"{session.codes['n']} unfinished after {SEARCH_CYCLES} cycles")


def searches(session, record):
    """Runs ORDER and returns the cycles of each (sp code, sn code)."""
    if set(ORDER) != searched_codes() or len(ORDER) != len(searched_codes()):
        raise BenchError("the search order does not hold every code the steps need once")
    found, cycles = {}, {}
    previous = None
    for code, partner in ORDER:
        session.set_code("p", code)
        session.set_code("n", partner)
        bracket = guess(code, partner, found)

        # the first cycle at each end stays off the trip point
        if previous is None or (previous < trim.CODE_MIDDLE) != (code < trim.CODE_MIDDLE):
            settle = bracket[0] - FAR_MV if code < trim.CODE_MIDDLE else bracket[1] + FAR_MV
            record.add(settle, session.codes, session.cycle(settle))
        previous = code

        run, taken = search(session, record, bracket)
        found[(code, partner)] = (run.low + run.high) / 2
        cycles[(code, partner)] = list(taken)
    return cycles


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def step_figures(thresholds):
    """Largest and smallest of STEPS, each step and each trip point, from
    the trip points (mV) keyed by (sp code, sn code)."""
    steps = trim.partner_steps(thresholds, STEPS)
    figures = {"step_max_mv": max(steps.values()), "step_min_mv": min(steps.values())}
    for (lower, upper, partner), step in steps.items():
        figures[f"step_{lower}_{upper}_partner_{partner}_mv"] = step
    for (code, partner), level in sorted(thresholds.items()):
        figures[f"threshold_{code}_partner_{partner}_mv"] = level
    return figures


def figures_of(env, data, record, cycles):
    vdd = float(env["SIGNOFF_VDD"])
    data = single_times(data)
    time = data["time"]
    holds, _, _ = cycle_edges(data, vdd, len(record.levels))
    difference = (data["v(input_p)"] - data["v(input_n)"]) * 1e3
    samples = np.interp(holds, time, difference)
    decisions = settled_decisions(data, vdd, holds)["p"]

    thresholds, gaps = {}, []
    for key, taken in sorted(cycles.items()):
        found = trim.threshold(samples[taken], decisions[taken])
        thresholds[key] = found.mv
        gaps.append(found.gap_mv)
    if max(gaps) > GAP_LIMIT_MV:
        raise MeasureError(f"a trip point lies in a gap of {max(gaps):.3g} mV between its "
                           f"samples, more than {GAP_LIMIT_MV:g} mV")

    figures = step_figures(thresholds)
    figures["threshold_gap_max_mv"] = max(gaps)
    figures["cycles"] = len(record.levels)
    return figures


def main():
    env = environment()
    cycles, record, data, operating, cpu = run_searches(env, "dac_ends", MAX_CYCLES, searches)
    figures = figures_of(env, data, record, cycles)
    figures.update(operating)
    figures["cpu_seconds"] = cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, DeckError, MeasureError, OSError, KeyError, ValueError) as error:
        print(f"dac_ends: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
