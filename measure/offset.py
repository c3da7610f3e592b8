# ==============================================================================
# offset.py  slicer trim search and trip-level extraction
# ==============================================================================

import math
import re

import numpy as np

from measure import MeasureError
from measure.window import crossings

CODE_BITS = 8


class CodeBracket:
    """Trim code search of one slicer that ends at the code the logic's
    MSB-first binary search reaches, started from a predicted bracket.

    A decision of 1 says the input lies above the threshold. With decisions
    monotonic in the code, the MSB-first search ends at the highest code
    decided 1, or at 0 when every code it tries decides 0, so a search that
    has seen code c decided 1 and code c + 1 decided 0 has its result. low is
    the highest code decided 1 and high the lowest decided 0; until a
    decision confirms one of them it is the predicted end. An end that the
    bisection closes on unconfirmed is tried before the search ends, and a
    decision beyond it moves it out by the bracket's span, doubled each time."""

    def __init__(self, low, high, bits=CODE_BITS):
        if bits < 1:
            raise MeasureError(f"a code search needs at least one bit, got {bits}")
        self.top = (1 << bits) - 1
        self.low_guess = min(max(int(low), 0), self.top)
        self.high_guess = min(max(int(high), self.low_guess + 1), self.top + 1)
        self.span = max(2, self.high_guess - self.low_guess)
        self.decided = {}

    @property
    def low(self):
        return max([code for code, decision in self.decided.items() if decision]
                   + [self.low_guess])

    @property
    def high(self):
        return min([code for code, decision in self.decided.items() if not decision]
                   + [self.high_guess])

    def _low_known(self):
        # code 0 is the result when every code tried decides 0, untried
        return self.low == 0 or self.decided.get(self.low) is True

    def _high_known(self):
        return self.high == self.top + 1 or self.decided.get(self.high) is False

    @property
    def done(self):
        return self.high - self.low == 1 and self._low_known() and self._high_known()

    @property
    def code(self):
        if not self.done:
            raise MeasureError("code search not finished")
        return self.low

    @property
    def pinned(self):
        """True when the search ended at an end code, so the offset may lie beyond the trim."""
        return self.done and self.low in (0, self.top)

    def trial(self):
        if self.done:
            raise MeasureError("code search already finished")
        if self.high - self.low >= 2:
            return (self.low + self.high) // 2
        return self.low if not self._low_known() else self.high

    def observe(self, code, decision):
        """Takes the decision at `code`, inside the bracket or not."""
        code = int(code)
        if not 0 <= code <= self.top:
            raise MeasureError(f"code {code} outside 0..{self.top}")
        if decision and self.decided.get(self.high) is False and code >= self.high:
            raise MeasureError(f"code {code} decided 1 above code {self.high} decided 0")
        if not decision and self.decided.get(self.low) is True and code <= self.low:
            raise MeasureError(f"code {code} decided 0 below code {self.low} decided 1")
        self.decided[code] = bool(decision)
        if decision and code >= self.high_guess:
            self.high_guess = min(self.top + 1, code + self.span)
            self.span *= 2
        if not decision and code <= self.low_guess:
            self.low_guess = max(0, code - self.span)
            self.span *= 2

    def update(self, decision):
        self.observe(self.trial(), decision)


class LevelSearch:
    """Search for the output level at which one slicer trips, started from a
    predicted bracket of output levels.

    Each step is taken at the output level that the stimulus actually
    reached, so a level that misses its target or has not fully settled
    narrows the bracket less but does not bias it. A decision of 1 says the
    slicer input lies above its threshold. Until a decision confirms an end
    of the bracket, that end is the prediction; the search tries it once the
    bracket has closed on it, and a decision beyond it moves it out by the
    bracket's span, doubled each time. The decisions are kept with a tag (the
    clock cycle), so that the output each step gave, read from the waveforms
    after the run, can be handed to trip()."""

    def __init__(self, low, high, width):
        if not (math.isfinite(low) and math.isfinite(high) and high > low):
            raise MeasureError(f"level range {low}..{high} is empty")
        if not width > 0:
            raise MeasureError(f"a level search needs a positive final width, got {width}")
        self.low_guess = low
        self.high_guess = high
        self.width = width
        self.span = high - low
        self.records = []
        self.below = None
        self.above = None

    @property
    def low_known(self):
        return self.below is not None and self.below >= self.low_guess

    @property
    def high_known(self):
        return self.above is not None and self.above <= self.high_guess

    @property
    def low(self):
        return self.below if self.low_known else self.low_guess

    @property
    def high(self):
        return self.above if self.high_known else self.high_guess

    @property
    def done(self):
        # a relative slack keeps a range of width * 2**n from taking a step more
        return (self.below is not None and self.above is not None
                and self.above - self.below <= self.width * (1 + 1e-9))

    def trial(self):
        if self.done:
            raise MeasureError("level search already finished")
        if self.high - self.low <= 2 * self.width:
            if not self.low_known:
                return self.low
            if not self.high_known:
                return self.high
        return 0.5 * (self.low + self.high)

    def steps(self):
        """Steps left at most if every end holds: bisection and the tries of
        unconfirmed ends."""
        if self.done:
            return 0
        gap = max(self.high - self.low, self.width)
        count = max(0, math.ceil(math.log2(gap / self.width) - 1e-9))
        return count + (not self.low_known) + (not self.high_known)

    def observe(self, level, decision, tag):
        """Narrows the bracket by one decision taken at output `level`. A
        level at or beyond an end that a decision has confirmed carries
        nothing new and is not kept: a slicer decides a level within a
        fraction of a millivolt of its trip differently from cycle to cycle
        with its partner's decision and the pad's history, and such a level
        is one that the search itself would not have chosen."""
        if not math.isfinite(level):
            raise MeasureError(f"level {level} is not a number")
        if (self.above is not None and level >= self.above) or \
                (self.below is not None and level <= self.below):
            return False
        self.records.append((tag, bool(decision)))
        if decision:
            self.above = level
            if not self.low_known and level <= self.low_guess:
                self.low_guess = level - self.span
                self.span *= 2
        else:
            self.below = level
            if not self.high_known and level >= self.high_guess:
                self.high_guess = level + self.span
                self.span *= 2
        return True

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


def shared_level(searches):
    """Level for slicers that share one stimulus: among the open searches'
    own trials and the middle of their common range, the one that leaves the
    fewest steps in all if every decision goes the worse way."""
    open_searches = [search for search in searches if not search.done]
    if not open_searches:
        raise MeasureError("no open search to choose a level for")
    candidates = [search.trial() for search in open_searches]
    low = max(search.low for search in open_searches)
    high = min(search.high for search in open_searches)
    # the middle of the common range only while it leaves room to bisect, so
    # that a search closing on an unconfirmed end still tries that end
    if len(open_searches) > 1 and high - low > 2 * max(search.width for search in open_searches):
        candidates.append(0.5 * (low + high))

    def worst_case(level):
        total = 0
        for search in open_searches:
            if not search.low < level < search.high and search.trial() != level:
                total += search.steps()
                continue
            outcomes = []
            for decision in (False, True):
                trial = LevelSearch(search.low_guess, search.high_guess, search.width)
                trial.below, trial.above, trial.span = search.below, search.above, search.span
                trial.observe(level, decision, None)
                outcomes.append(trial.steps())
            total += max(outcomes)
        return total

    return min(candidates, key=worst_case)


def line_fit(x, y):
    """(intercept, slope, rms of the misfit) of a least-squares line."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size != y.size or x.size < 3:
        raise MeasureError(f"a line fit needs at least three pairs, got {x.size} and {y.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("a line fit met a value that is not a number")
    if np.ptp(x) == 0:
        raise MeasureError("a line fit needs more than one abscissa")
    slope, intercept = np.polyfit(x, y, 1)
    misfit = y - (intercept + slope * x)
    return float(intercept), float(slope), float(np.sqrt(np.mean(misfit**2)))


def mean_and_sigma(values):
    """Mean and sample standard deviation of a set of offsets."""
    values = np.asarray(list(values), dtype=float)
    if values.size < 2:
        raise MeasureError(f"a mean and sigma need at least two values, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value of the set is not a number")
    return float(values.mean()), float(values.std(ddof=1))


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


def quiet_windows(period, pause, resolve, settle, lead):
    """[(start, end)] of the part of each clock cycle, measured from the
    clock source's falling edge, in which no clock edge, decision, slicer
    reset or pad step falls: from `settle` after the latest pad step, which
    follows the pause and a second read `resolve` later, to `lead` ahead of
    the next falling edge."""
    timing = {"period": period, "pause": pause, "resolve": resolve, "settle": settle,
              "lead": lead}
    for name, value in timing.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise MeasureError(f"cycle timing {name} is {value}, not a time")
    start = pause + resolve + settle
    end = period - lead
    if not 0 < start < end <= period:
        raise MeasureError(f"no quiet window between {start * 1e12:.1f} and "
                           f"{end * 1e12:.1f} ps of a {period * 1e12:.1f} ps cycle")
    return [(start, end)]


def checked_windows(windows, period):
    """The windows as floats, each inside the cycle, in order and apart."""
    if not windows:
        raise MeasureError("no windows given")
    checked = []
    for start, end in windows:
        if not (math.isfinite(start) and math.isfinite(end)):
            raise MeasureError(f"window {start}..{end} is not finite")
        if not 0 <= start < end <= period:
            raise MeasureError(f"window {start * 1e12:.1f}..{end * 1e12:.1f} ps is empty or "
                               f"outside the {period * 1e12:.1f} ps cycle")
        if checked and start < checked[-1][1]:
            raise MeasureError(f"window {start * 1e12:.1f}..{end * 1e12:.1f} ps overlaps or "
                               f"precedes the one before")
        checked.append((float(start), float(end)))
    return checked


def step_bound_module(name, delay, period, windows, fine, coarse):
    """Verilog-A text of a device that draws no current and bounds the
    simulator's time step to `coarse` inside the windows of each cycle, which
    starts at delay + n * period, and to `fine` everywhere else, before the
    first cycle too."""
    if not re.fullmatch(r"[a-z][a-z_]*", name):
        raise MeasureError(f"module name {name!r} is not a plain identifier")
    for value in (delay, period, fine, coarse):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise MeasureError(f"cycle timing or step bound {value} is not a time")
    if not period > 0:
        raise MeasureError(f"cycle period {period} is not positive")
    if not 0 < fine < coarse:
        raise MeasureError(f"step bounds {fine} and {coarse} are not 0 < fine < coarse")
    tests = " || ".join(f"(phase >= {start:.9g} && phase < {end:.9g})"
                        for start, end in checked_windows(windows, period))
    cycle = f"($abstime - {delay:.9g})"
    return "\n".join([
        '`include "disciplines.vams"',
        f"module {name}(p);",
        "inout p;",
        "electrical p;",
        "real phase;",
        "analog begin",
        f"    phase = {cycle} - {period:.9g} * floor({cycle} / {period:.9g});",
        f"    if ($abstime >= {delay:.9g} && ({tests}))",
        f"        $bound_step({coarse:.9g});",
        "    else",
        f"        $bound_step({fine:.9g});",
        "    I(p) <+ 0;",
        "end",
        "endmodule",
        ""])


def long_steps(time, delay, period, windows, fine):
    """Start times of the steps longer than `fine` that start outside the
    windows of their cycle, or before the first cycle."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)):
        raise MeasureError("a step check needs at least two finite time points")
    steps = np.diff(time)
    if np.any(steps <= 0):
        raise MeasureError("time points do not rise")
    windows = checked_windows(windows, period)
    starts = time[:-1]
    phase = np.mod(starts - delay, period)
    inside = np.zeros(starts.size, dtype=bool)
    for start, end in windows:
        inside |= (phase >= start * (1 - 1e-9)) & (phase < end)
    inside &= starts >= delay
    return starts[(steps > fine * (1 + 1e-6)) & ~inside].tolist()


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
