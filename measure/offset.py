# ==============================================================================
# offset.py  slicer trim search and trip-level extraction
# ==============================================================================

import math

import numpy as np

from measure import MeasureError
from measure.window import crossings

CODE_BITS = 8


class CodeSearch:
    """Binary search of one slicer's trim code from the MSB, in the order of
    the logic's offset calibration.

    A decision of 1 says the input lies above the threshold, so the bit under
    test is kept and the threshold rises with the code."""

    def __init__(self, bits=CODE_BITS):
        if bits < 1:
            raise MeasureError(f"a code search needs at least one bit, got {bits}")
        self.bits = bits
        self.code = 0
        self.bit = bits - 1

    @property
    def done(self):
        return self.bit < 0

    def trial(self):
        if self.done:
            raise MeasureError("code search already finished")
        return self.code | (1 << self.bit)

    def update(self, decision):
        trial = self.trial()
        if decision:
            self.code = trial
        self.bit -= 1

    @property
    def pinned(self):
        """True when the search ended at an end code, so the offset may lie beyond the trim."""
        return self.done and self.code in (0, (1 << self.bits) - 1)


class LevelSearch:
    """Bisection of a stimulus level for the point where one slicer trips.

    A decision of 1 says the slicer input lies above its threshold, so the
    bracket's upper end comes down to that level. Decisions taken at levels
    inside the bracket are kept with a tag (the clock cycle), so that the
    output each level gave, read from the waveforms after the run, can be
    handed to trip()."""

    def __init__(self, low, high, width):
        if not (math.isfinite(low) and math.isfinite(high) and high > low):
            raise MeasureError(f"level range {low}..{high} is empty")
        if not width > 0:
            raise MeasureError(f"a level search needs a positive final width, got {width}")
        self.low = low
        self.high = high
        self.width = width
        self.records = []

    @property
    def done(self):
        # a relative slack keeps a range of width * 2**n from taking a step more
        return self.high - self.low <= self.width * (1 + 1e-9)

    def trial(self):
        return 0.5 * (self.low + self.high)

    def observe(self, level, decision, tag):
        """Narrows the bracket by one decision at `level`; a level outside the
        bracket carries nothing new and is not kept."""
        if not self.low < level < self.high:
            return
        self.records.append((tag, bool(decision)))
        if decision:
            self.high = level
        else:
            self.low = level

    def trip(self, outputs):
        """(trip output, bracket width) from {tag: output}: the midpoint
        between the lowest output decided 1 and the highest decided 0, and
        their distance."""
        above, below = [], []
        for tag, decision in self.records:
            if tag not in outputs:
                raise MeasureError(f"no output given for step {tag}")
            output = outputs[tag]
            if not math.isfinite(output):
                raise MeasureError(f"output {output} of step {tag} is not a number")
            (above if decision else below).append(output)
        if not above or not below:
            side = "above" if above else "below"
            raise MeasureError(
                f"every one of {len(self.records)} steps decided the output {side} the "
                f"threshold; the trip lies outside the levels searched")
        lowest_above = min(above)
        highest_below = max(below)
        if highest_below >= lowest_above:
            raise MeasureError(
                f"decisions are not monotonic in the output: 0 at {highest_below:.4g}, "
                f"1 at {lowest_above:.4g}")
        return 0.5 * (lowest_above + highest_below), lowest_above - highest_below


class PairSearch:
    """Trip searches of slicers that share one stimulus level, such as the
    sp and sn slicers behind one T/H. The searches are closed one after the
    other, so that the level moves by halving steps with a single jump
    between slicers, and every slicer's decision narrows its own bracket
    wherever the level lies inside it."""

    def __init__(self, low, high, width, count=2):
        self.searches = [LevelSearch(low, high, width) for _ in range(count)]
        self.level = None

    @property
    def done(self):
        return all(search.done for search in self.searches)

    def trial(self):
        if self.done:
            raise MeasureError("pair search already finished")
        first_open = next(search for search in self.searches if not search.done)
        self.level = first_open.trial()
        return self.level

    def update(self, decisions, tag):
        if self.level is None:
            raise MeasureError("pair search updated before a level was applied")
        if len(decisions) != len(self.searches):
            raise MeasureError(f"{len(decisions)} decisions for {len(self.searches)} slicers")
        for search, decision in zip(self.searches, decisions):
            search.observe(self.level, decision, tag)
        self.level = None

    @staticmethod
    def most_steps(low, high, width, count=2):
        """Steps that a pair search can take at most."""
        return count * max(1, math.ceil(math.log2((high - low) / width)))


def hold_values(time, clock, signal, threshold, delay, period, lead, lag_limit):
    """{cycle: signal `lead` seconds ahead of the falling clock edge of that
    cycle}, where cycle n of the clock source starts at delay + n * period and
    its edge must follow within lag_limit."""
    edges = crossings(time, clock, threshold, -1)
    cycles = np.floor((edges - delay) / period).astype(int)
    lag = edges - delay - cycles * period
    if edges.size == 0 or np.any(cycles < 0) or np.any(lag > lag_limit) \
            or np.unique(cycles).size != cycles.size:
        raise MeasureError("falling clock edges do not follow the clock source, one a cycle")
    values = np.interp(edges - lead, time, signal)
    return dict(zip(cycles.tolist(), values.tolist()))


def worst(values):
    """(index, value) of the value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise MeasureError("no values to take the worst of")
    for value in values:
        if not math.isfinite(value):
            raise MeasureError(f"value {value} is not a number")
    index = max(range(len(values)), key=lambda i: abs(values[i]))
    return index, values[index]


def parse_values(line, tag, count):
    """Numbers of one `@tag v1 v2 ...` line that the bench echoes from ngspice."""
    words = line.split()
    if not words or words[0] != "@" + tag:
        raise MeasureError(f"expected a line starting @{tag}, got {line.strip()[:80]!r}")
    if len(words) - 1 != count:
        raise MeasureError(f"@{tag} line holds {len(words) - 1} values, expected {count}")
    try:
        values = [float(word) for word in words[1:]]
    except ValueError:
        raise MeasureError(f"@{tag} line is not numeric: {line.strip()[:80]!r}") from None
    for value in values:
        if not math.isfinite(value):
            raise MeasureError(f"@{tag} line holds {value}")
    return values
