# ==============================================================================
# trim.py  slicer trim thresholds, steps, kickback and decision time
# ==============================================================================

from typing import NamedTuple

import numpy as np

from measure import MeasureError
from measure.edges import checked_waveform, crossings

CODE_BITS = 8
CODE_MIDDLE = 128
CODE_TOP = 255


class Threshold(NamedTuple):
    """Trip point of a slicer, with the gap between the samples that bound it
    and the count of decisions on the wrong side of it."""
    mv: float
    gap_mv: float
    disagreements: int


def threshold(samples, decisions):
    """Input at which a slicer trips, from its samples (mV) and decisions.

    The sorted samples are split where the fewest decisions disagree with 0
    below and 1 above, and the trip point is the middle of the two samples
    either side of that split. A decision that disagrees is kept in the count
    rather than dropped, since hysteresis can flip one near the trip point.
    """
    samples = np.asarray(samples, dtype=float)
    decisions = np.asarray(decisions)
    if samples.ndim != 1 or decisions.shape != samples.shape:
        raise MeasureError(f"samples {samples.shape} and decisions {decisions.shape} do not match")
    if not np.isfinite(samples).all():
        raise MeasureError("NaN or infinite sample")
    if not np.isin(decisions, (0, 1)).all():
        raise MeasureError(f"decisions must be 0 or 1, got {sorted(set(decisions.tolist()))}")
    if decisions.min() == decisions.max():
        raise MeasureError(f"all {decisions.size} decisions are {int(decisions[0])}, "
                           "so the trip point lies outside the samples")

    order = np.argsort(samples, kind="stable")
    ordered, said = samples[order], decisions[order].astype(int)
    ones_below = np.concatenate(([0], np.cumsum(said)))
    zeros_above = np.concatenate((np.cumsum((1 - said)[::-1])[::-1], [0]))
    wrong = (ones_below + zeros_above)[1:-1]
    split = int(np.argmin(wrong)) + 1
    if wrong[split - 1] > max(2, samples.size // 10):
        raise MeasureError(f"{int(wrong[split - 1])} of {samples.size} decisions disagree with "
                           "any single trip point (inverted or unsettled slicer?)")
    low, high = ordered[split - 1], ordered[split]
    return Threshold((low + high) / 2, high - low, int(wrong[split - 1]))


class Search:
    """Bisection of one slicer's trip point over the bench input (mV).

    The bracket starts from a guess. An end not yet seen to give its
    decision is tried once bisection has shrunk the bracket to a quarter
    towards it; where the slicer decides the other way there, that end moves
    outward by four times the last span, up to +-limit, where a decision
    still on the same side ends the search.
    """

    def __init__(self, low, high, resolution, limit):
        if not (high > low and resolution > 0 and limit > 0):
            raise MeasureError(f"bad search: bracket {low}..{high}, resolution {resolution}, "
                               f"limit {limit}")
        self.low, self.high = float(low), float(high)
        self.low_seen = self.high_seen = False
        self.span = high - low
        self.resolution = resolution
        self.limit = limit

    @property
    def done(self):
        return self.low_seen and self.high_seen and self.high - self.low <= self.resolution

    def trial(self):
        if self.done:
            raise MeasureError("search already done")
        narrow = self.high - self.low <= max(self.span / 4, self.resolution)
        if narrow and not self.low_seen:
            level = self.low
        elif narrow and not self.high_seen:
            level = self.high
        else:
            level = (self.low + self.high) / 2
        return level

    def covers(self, level):
        return self.low <= level <= self.high

    def information(self, level):
        """Bits that a decision at `level` gives this search: one for an end
        not yet seen, the binary entropy of the split for a level inside the
        bracket, and none for a level outside it or once the search is done."""
        if self.done or not self.covers(level):
            return 0.0
        if (level == self.low and not self.low_seen) or (level == self.high and not self.high_seen):
            return 1.0
        share = (level - self.low) / (self.high - self.low)
        if share <= 0 or share >= 1:
            return 0.0
        return float(-share * np.log2(share) - (1 - share) * np.log2(1 - share))

    def update(self, level, decision):
        if decision not in (0, 1):
            raise MeasureError(f"decision is {decision!r}, not 0 or 1")
        if decision:
            if level <= self.low:
                self._beyond(level, -1)
                self.span *= 4
                self.low, self.low_seen = max(level - self.span, -self.limit), False
            self.high, self.high_seen = level, True
        else:
            if level >= self.high:
                self._beyond(level, 1)
                self.span *= 4
                self.high, self.high_seen = min(level + self.span, self.limit), False
            self.low, self.low_seen = level, True

    def _beyond(self, level, side):
        if side * level >= self.limit:
            raise MeasureError(f"trip point beyond the bench reach of +-{self.limit:g} mV "
                               f"(still one side at {level:.4g} mV)")


def shared_trial(searches):
    """Input level (mV) for the next cycle of searches that share one input,
    each on its own slicer: the own trial of an open search or the middle of
    the overlap of the open brackets, whichever tells the open searches the
    most bits together. Ties go to the trial of the widest bracket."""
    waiting = sorted((search for search in searches if not search.done),
                     key=lambda search: search.low - search.high)
    if not waiting:
        raise MeasureError("every search is already done")
    levels = [search.trial() for search in waiting]
    low = max(search.low for search in waiting)
    high = min(search.high for search in waiting)
    if len(waiting) > 1 and high > low:
        levels.append((low + high) / 2)
    return max(levels, key=lambda level: sum(search.information(level) for search in waiting))


def predicted_trip(code, found):
    """Expected trip point (mV) of `code` from the trip points in `found`,
    which must hold codes 127 and 128.

    A code whose mirror 255 - code was found mirrors it about the middle of
    codes 127 and 128, since the trim is built symmetric. Codes 129 to 160
    with one bit set take the weight of the bits below them found so far,
    times 2**b / (2**j - 1) for the j lowest bits, or 2**b code steps of the
    mean step from codes 0 and 255 before any bit is found. Other codes of
    the upper half lie on a cubic in the code through the upper half's trip
    points found so far, since the transfer steepens towards the end codes;
    other codes of the lower half mirror that prediction of their mirror.
    """
    if not 0 <= code <= CODE_TOP:
        raise MeasureError(f"code {code} outside 0..{CODE_TOP}")
    missing = [needed for needed in (CODE_MIDDLE - 1, CODE_MIDDLE) if needed not in found]
    if missing:
        raise MeasureError(f"code {code} predicted before codes {missing}")
    centre = found[CODE_MIDDLE]
    middle = (found[CODE_MIDDLE - 1] + centre) / 2
    mirror = CODE_TOP - code
    if mirror in found:
        return 2 * middle - found[mirror]
    if code < CODE_MIDDLE:
        return 2 * middle - predicted_trip(mirror, found)

    shift = code - CODE_MIDDLE
    bit = shift.bit_length() - 1
    if shift == 1 << bit and bit < CODE_BITS - 2:
        low_bits = 0
        while CODE_MIDDLE + (1 << low_bits) in found and low_bits < bit:
            low_bits += 1
        if low_bits:
            below = sum(found[CODE_MIDDLE + (1 << b)] - centre for b in range(low_bits))
            return centre + below * (1 << bit) / ((1 << low_bits) - 1)
        if 0 not in found or CODE_TOP not in found:
            raise MeasureError(f"code {code} predicted before codes 0 and {CODE_TOP}")
        return centre + (found[CODE_TOP] - found[0]) * shift / CODE_TOP

    upper = sorted(found_code for found_code in found if found_code >= CODE_MIDDLE - 1)
    if len(upper) < 5:
        raise MeasureError(f"code {code} predicted from {len(upper)} codes of the upper half, "
                           "fewer than 5")
    offsets = np.array(upper, dtype=float) - (CODE_MIDDLE - 0.5)
    cubic = np.polyfit(offsets, [found[found_code] for found_code in upper], 3)
    return float(np.polyval(cubic, code - (CODE_MIDDLE - 0.5)))


def carry_steps(weights):
    """Threshold step into each bit k from the code with bits 0..k-1 set,
    weights[k] less the sum of the weights below it, from the weight of
    each bit alone."""
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (CODE_BITS,) or not np.isfinite(weights).all():
        raise MeasureError(f"{CODE_BITS} finite bit weights needed, got {weights}")
    below = np.concatenate(([0.0], np.cumsum(weights)[:-1]))
    return weights - below


def measured_steps(thresholds):
    """Step from each code to the next, {code: mV}, wherever both were measured."""
    measured = {code: thresholds[code + 1] - thresholds[code]
                for code in sorted(thresholds) if code + 1 in thresholds}
    if not measured:
        raise MeasureError("no pair of neighbouring codes measured")
    for code, step in measured.items():
        if not np.isfinite(step):
            raise MeasureError(f"step from code {code} is {step}")
    return measured


def partner_steps(thresholds, steps):
    """Step of each (lower, upper, partner) in `steps`, the trip point of the
    upper code less that of the lower code, both with the partner slicer at
    the same code. `thresholds` maps (code, partner code) to trip points (mV)."""
    measured = {}
    for lower, upper, partner in steps:
        if upper != lower + 1:
            raise MeasureError(f"codes {lower} and {upper} are not neighbours")
        missing = [code for code in (lower, upper) if (code, partner) not in thresholds]
        if missing:
            raise MeasureError(f"no threshold for codes {missing} with the partner at {partner}")
        step = thresholds[(upper, partner)] - thresholds[(lower, partner)]
        if not np.isfinite(step):
            raise MeasureError(f"step from code {lower} with the partner at {partner} is {step}")
        measured[(lower, upper, partner)] = float(step)
    if not measured:
        raise MeasureError("no step asked for")
    return measured


def step_figures(thresholds, low_bits=5):
    """Range, mean step, bit weights and the largest and smallest step.

    `thresholds` maps codes to trip points (mV). The weights of bits 0..6
    are taken against code 128 and that of bit 7 against code 0. The steps
    are every measured step between neighbouring codes, and the carry steps
    into bits 0..low_bits-1 predicted from the weights of the bits below.
    The carries into higher bits are left to the measured steps, because
    the transfer steepens towards the end codes, so that weights taken from
    different codes do not add up across half the range.
    """
    needed = [0, CODE_MIDDLE, CODE_TOP] + [CODE_MIDDLE + (1 << b) for b in range(CODE_BITS - 1)]
    missing = [code for code in needed if code not in thresholds]
    if missing:
        raise MeasureError(f"no threshold for codes {missing}")
    for code, value in thresholds.items():
        if not 0 <= code <= CODE_TOP:
            raise MeasureError(f"code {code} outside 0..255")
        if not np.isfinite(value):
            raise MeasureError(f"threshold of code {code} is {value}")
    if not 1 <= low_bits <= CODE_BITS:
        raise MeasureError(f"low_bits {low_bits} outside 1..{CODE_BITS}")

    centre = thresholds[CODE_MIDDLE]
    weights = [thresholds[CODE_MIDDLE + (1 << b)] - centre for b in range(CODE_BITS - 1)]
    weights.append(centre - thresholds[0])
    measured = measured_steps(thresholds)
    steps = np.concatenate((list(measured.values()), carry_steps(weights)[:low_bits]))
    return {"range_pos_mv": thresholds[CODE_TOP] - centre,
            "range_neg_mv": centre - thresholds[0],
            "trim_mv_per_code": (thresholds[CODE_TOP] - thresholds[0]) / CODE_TOP,
            "step_max_mv": float(np.max(steps)),
            "step_min_mv": float(np.min(steps)),
            "weights_mv": weights,
            "measured_steps_mv": measured}


def kickback(time, held, evaluate, release):
    """Largest excursion of the held difference from its value at each
    evaluate edge, up to the release edge that follows it."""
    time, held = checked_waveform(time, held)
    evaluate = np.asarray(evaluate, dtype=float)
    release = np.sort(np.asarray(release, dtype=float))
    if evaluate.size == 0:
        raise MeasureError("no evaluate edge given")
    worst = 0.0
    for edge in evaluate:
        after = release[release > edge]
        if after.size == 0:
            raise MeasureError(f"no release after the evaluate edge at {edge:.6g} s")
        if edge < time[0] or after[0] > time[-1]:
            raise MeasureError(f"window {edge:.6g}..{after[0]:.6g} s outside the record")
        inside = (time > edge) & (time < after[0])
        start = np.interp(edge, time, held)
        if inside.any():
            worst = max(worst, float(np.max(np.abs(held[inside] - start))))
    return worst


def decision_time(time, clock, output, level, after):
    """Delay from the first rising clock edge after `after` to the next
    crossing of `level` by the output, in either direction."""
    time, clock = checked_waveform(time, clock)
    _, output = checked_waveform(time, output)
    edges = crossings(time, clock, level, 1)
    edges = edges[edges > after]
    if edges.size == 0:
        raise MeasureError(f"no clock edge after {after:.6g} s")
    moves = crossings(time, output, level)
    moves = moves[moves > edges[0]]
    if edges.size > 1:
        moves = moves[moves < edges[1]]
    if moves.size == 0:
        raise MeasureError(f"output did not cross {level:.4g} V after the clock edge at "
                           f"{edges[0]:.6g} s")
    return float(moves[0] - edges[0])
