# ==============================================================================
# interface.py  valid and required windows at the logic boundary
# ==============================================================================

from typing import NamedTuple

import numpy as np

from measure import MeasureError
from measure.edges import checked_waveform, crossings

# Data edge directions: to high, to low
DIRECTIONS = (1, 0)

# Planned offsets closer than this are the same
PLANNED_TOLERANCE = 1e-15


class ChangeWindow(NamedTuple):
    """Changes of a group of streams against the clock that launches them.

    change_* count from the falling edge before each change, delay_* from
    the rising edge before that falling edge, and setup_min is the shortest
    time from a change to the next rising edge. Times in seconds."""
    change_min: float
    change_max: float
    delay_min: float
    delay_max: float
    setup_min: float
    earliest: str
    latest: str
    changes: int


class ClockTiming(NamedTuple):
    period: float
    high: float
    rising: np.ndarray
    falling: np.ndarray


class Search(NamedTuple):
    """Last passing and first failing offset of a walk, the index of the
    last pass in walk order, and the trials walked."""
    last_pass: float
    first_fail: float
    index: int
    trials: int


class Trials(NamedTuple):
    """Trials of one clocked input: trial n moves it from old[n] to new[n]
    at offsets[n] after its capture edge, planned for planned[n], and
    captured[n] is what came out (-1 for a level that is neither)."""
    offsets: np.ndarray
    captured: np.ndarray
    old: np.ndarray
    new: np.ndarray
    planned: np.ndarray

    def take(self, index):
        return Trials(*(np.atleast_1d(np.asarray(values)[index]) for values in self))


def joined(*parts):
    """Trials of several parts, one after the other."""
    return Trials(*(np.concatenate(values) for values in zip(*parts)))


class Aperture(NamedTuple):
    """Setup and hold that one input needs against its capture edge."""
    setup: float
    hold: float


class Bracket(NamedTuple):
    """Planned offsets of the last setup pass, whose failure follows one
    coarse step later, and of the last hold pass, one step after its failure."""
    setup: float
    hold: float


class Worst(NamedTuple):
    value: float
    name: str


# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

def clock_timing(time, clock, threshold, after=-np.inf):
    """Rising and falling edges later than `after`, mean period and high time."""
    time, clock = checked_waveform(time, clock)
    rising = crossings(time, clock, threshold, 1)
    falling = crossings(time, clock, threshold, -1)
    rising, falling = rising[rising > after], falling[falling > after]
    if rising.size < 2 or falling.size < 2:
        raise MeasureError(f"clock has {rising.size} rising and {falling.size} falling edges "
                           f"after {after:.6g} s, at least two of each needed")
    period = float(np.mean(np.diff(rising)))
    following = falling[falling > rising[0]]
    pairs = min(following.size, rising.size)
    high = float(np.mean(following[:pairs] - rising[:pairs]))
    if not 0 < high < period:
        raise MeasureError(f"clock high time {high:.6g} s outside its period {period:.6g} s")
    return ClockTiming(period, high, rising, falling)


# ------------------------------------------------------------------------------
# Valid window of launched streams
# ------------------------------------------------------------------------------

def change_window(time, clock, streams, threshold, after, before):
    """Window in which the `streams` (name to values) change, each change
    taken against the last falling edge of `clock` at or before it.

    Only changes between `after` and `before` count. Each must have a rising
    edge ahead of its falling edge and one after it, and every stream must
    rise and fall at least once, since a stream that never moves shows no
    window.
    """
    time, clock = checked_waveform(time, clock)
    if not streams:
        raise MeasureError("no streams given")
    rising = crossings(time, clock, threshold, 1)
    falling = crossings(time, clock, threshold, -1)

    change_after, delay, setup, names = [], [], [], []
    for name, values in streams.items():
        _, values = checked_waveform(time, values)
        up = crossings(time, values, threshold, 1)
        down = crossings(time, values, threshold, -1)
        up = up[(up > after) & (up < before)]
        down = down[(down > after) & (down < before)]
        if up.size == 0 or down.size == 0:
            raise MeasureError(f"{name}: {up.size} rising and {down.size} falling changes "
                               f"between {after:.6g} and {before:.6g} s, one of each needed")
        for change in np.concatenate((up, down)):
            fall = falling[falling <= change]
            if fall.size == 0:
                raise MeasureError(f"{name}: change at {change:.6g} s has no falling clock "
                                   "edge before it")
            fall = fall[-1]
            earlier = rising[rising < fall]
            later = rising[rising > fall]
            if earlier.size == 0 or later.size == 0:
                raise MeasureError(f"{name}: change at {change:.6g} s lacks a rising clock "
                                   "edge before or after its falling edge")
            change_after.append(change - fall)
            delay.append(change - earlier[-1])
            setup.append(later[0] - change)
            names.append(name)

    change_after = np.array(change_after)
    first, last = int(np.argmin(change_after)), int(np.argmax(change_after))
    return ChangeWindow(float(change_after[first]), float(change_after[last]),
                        float(np.min(delay)), float(np.max(delay)), float(np.min(setup)),
                        names[first], names[last], int(change_after.size))


# ------------------------------------------------------------------------------
# Required window of captured inputs
# ------------------------------------------------------------------------------

def fixed_step_search(offsets, passes, step, limit):
    """Walks trials in the order given, a fixed step apart, and stops at the
    first that fails.

    The first trial must pass, so that the walk starts on the safe side, and
    a failure must come within `limit` trials. Consecutive offsets must move
    by `step` (within half a step), in the direction of the walk.
    """
    offsets = np.asarray(offsets, dtype=float)
    passes = np.asarray(passes, dtype=bool)
    if offsets.ndim != 1 or offsets.shape != passes.shape or offsets.size < 2:
        raise MeasureError(f"{offsets.size} offsets and {passes.size} results, "
                           "two or more of each needed")
    if not np.isfinite(offsets).all():
        raise MeasureError("NaN or infinite offset")
    if not step > 0 or limit < 2:
        raise MeasureError(f"step {step:.6g} s and limit {limit} make no search")
    moves = np.abs(np.diff(offsets))
    direction = np.sign(np.diff(offsets))
    if np.any(direction != direction[0]) or np.any(np.abs(moves - step) > step / 2):
        raise MeasureError(f"offsets do not move by a fixed {step:.6g} s step")
    if not passes[0]:
        raise MeasureError(f"first trial at {offsets[0]:.6g} s already fails")

    for trial in range(1, min(limit, offsets.size)):
        if not passes[trial]:
            return Search(float(offsets[trial - 1]), float(offsets[trial]), trial - 1,
                          trial + 1)
    raise MeasureError(f"no failure within {min(limit, offsets.size)} trials "
                       f"({offsets[0]:.6g} to {offsets[min(limit, offsets.size) - 1]:.6g} s)")


def checked_trials(trials):
    trials = Trials(*(np.asarray(values) for values in trials))
    if len({values.shape for values in trials}) != 1:
        raise MeasureError("offsets, captured, old, new and planned values differ in length")
    if np.any(trials.old == trials.new):
        raise MeasureError("a trial whose input does not change tests nothing")
    return trials


def setup_search(trials, step, limit):
    """Walk in the order given, from early offsets, needing the new value."""
    trials = checked_trials(trials)
    return fixed_step_search(trials.offsets, trials.captured == trials.new, step, limit)


def hold_search(trials, step, limit):
    """Walk in the order given, from late offsets, needing the old value."""
    trials = checked_trials(trials)
    return fixed_step_search(trials.offsets, trials.captured == trials.old, step, limit)


def direction_walk(trials, direction):
    """Trials whose input moves to `direction`, in rising order of planned offset."""
    trials = checked_trials(trials)
    chosen = trials.take(np.flatnonzero(trials.new == direction))
    return chosen.take(np.argsort(chosen.planned, kind="stable"))


def brackets(trials, step):
    """Setup and hold bracket of each direction of the data edge, from a
    sweep a fixed step apart in each direction."""
    found = {}
    for direction in DIRECTIONS:
        up = direction_walk(trials, direction)
        down = up.take(slice(None, None, -1))
        setup = setup_search(up, step, up.offsets.size)
        hold = hold_search(down, step, down.offsets.size)
        found[direction] = Bracket(float(up.planned[setup.index]), float(down.planned[hold.index]))
    return found


def fine_offsets(found, coarse_step, fine_step):
    """Planned offsets strictly inside every bracket, a fine step apart."""
    inner = fine_step * np.arange(1, int(round(coarse_step / fine_step)))
    points = np.concatenate([np.concatenate((bracket.setup + inner, bracket.hold - inner))
                             for bracket in found.values()])
    return np.unique(np.round(points / PLANNED_TOLERANCE)) * PLANNED_TOLERANCE


def _walk_between(coarse, fine, low, high, inside):
    """Coarse trials planned at `low` and `high` and the fine trials between
    them, in rising order of planned offset."""
    ends = np.flatnonzero(np.isclose(coarse.planned, low, rtol=0, atol=PLANNED_TOLERANCE)
                          | np.isclose(coarse.planned, high, rtol=0, atol=PLANNED_TOLERANCE))
    between = np.flatnonzero((fine.planned > low + PLANNED_TOLERANCE)
                             & (fine.planned < high - PLANNED_TOLERANCE))
    if ends.size != 2 or between.size != inside:
        raise MeasureError(f"{ends.size} coarse and {between.size} fine trials between "
                           f"{low:.6g} and {high:.6g} s, 2 and {inside} expected")
    walk = joined(coarse.take(ends), fine.take(between))
    return walk.take(np.argsort(walk.planned, kind="stable"))


def refined_aperture(coarse, fine, coarse_step, fine_step):
    """Setup and hold of one input, worst of both data edge directions.

    The coarse sweep brackets each boundary, and the fine trials inside the
    bracket are walked a fine step at a time from its passing end."""
    inside = int(round(coarse_step / fine_step)) - 1
    setups, holds = [], []
    for direction, bracket in brackets(coarse, coarse_step).items():
        coarse_walk = direction_walk(coarse, direction)
        fine_walk = direction_walk(fine, direction)
        up = _walk_between(coarse_walk, fine_walk, bracket.setup, bracket.setup + coarse_step,
                           inside)
        down = _walk_between(coarse_walk, fine_walk, bracket.hold - coarse_step, bracket.hold,
                             inside).take(slice(None, None, -1))
        setups.append(-setup_search(up, fine_step, inside + 2).last_pass)
        holds.append(hold_search(down, fine_step, inside + 2).last_pass)
    return Aperture(max(setups), max(holds))


def worst(values):
    """Largest of a name-to-value mapping, with its name."""
    if not values:
        raise MeasureError("no values to pick a worst from")
    name = max(values, key=lambda key: values[key])
    return Worst(float(values[name]), name)


def required_window(fall, rise, low):
    """Window around the rising capture edge in which every input must be
    stable, for inputs taken on the falling edge (`fall`) and on the rising
    edge (`rise`), the falling edge coming `low` before the rising one.

    Returns (before, after): stable from `before` ahead of the rising edge
    to `after` past it."""
    if not low > 0:
        raise MeasureError(f"clock low time must be positive, got {low:.6g} s")
    before = max(rise.setup, low + fall.setup)
    after = max(rise.hold, fall.hold - low)
    return before, after


# ------------------------------------------------------------------------------
# Trials of a clocked input
# ------------------------------------------------------------------------------

def first_at_or_after(references, edges):
    """For each reference, the first edge at or after it."""
    references = np.asarray(references, dtype=float)
    edges = np.sort(np.asarray(edges, dtype=float))
    if edges.size == 0:
        raise MeasureError("no edges given")
    index = np.searchsorted(edges, references, side="left")
    if np.any(index >= edges.size):
        raise MeasureError(f"no edge at or after {references[index >= edges.size][0]:.6g} s")
    return edges[index]


def trial_offsets(time, values, threshold, capture_edges):
    """Offset of each input change from its capture edge, one change a trial.

    The input must change exactly once between the midpoints of consecutive
    capture edges."""
    capture_edges = np.asarray(capture_edges, dtype=float)
    if capture_edges.size < 2:
        raise MeasureError("at least two capture edges needed")
    changes = crossings(time, values, threshold)
    half = np.diff(capture_edges) / 2
    bounds = np.concatenate(([capture_edges[0] - half[0]], capture_edges[:-1] + half,
                             [capture_edges[-1] + half[-1]]))
    counts, _ = np.histogram(changes, bins=bounds)
    if np.any(counts != 1):
        bad = int(np.flatnonzero(counts != 1)[0])
        raise MeasureError(f"trial {bad}: input changes {counts[bad]} times, once expected")
    inside = changes[(changes >= bounds[0]) & (changes < bounds[-1])]
    return inside - capture_edges


def captured_levels(time, values, instants, threshold, margin):
    """1 or 0 for each instant, -1 where the level lies within `margin` of
    the threshold."""
    time, values = checked_waveform(time, values)
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0 or instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("sample instants missing or outside the waveform")
    levels = np.interp(instants, time, values)
    result = np.where(levels > threshold, 1, 0)
    result[np.abs(levels - threshold) < margin] = -1
    return result
