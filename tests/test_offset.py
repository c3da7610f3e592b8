# ==============================================================================
# test_offset.py  known-answer checks of the offset searches
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.offset import (CodeBracket, LevelSearch, checked_windows, hold_values, line_fit,
                            long_steps, mean_and_sigma, parse_values, quiet_windows,
                            shared_level, step_bound_module, worst)

STEP_MV = 2.0


def msb_first(offset_mv, step_mv=STEP_MV):
    """Code that the logic's MSB-first search reaches on a slicer whose
    threshold is offset + (code - 128) * step, with its input at zero."""
    code = 0
    for bit in range(7, -1, -1):
        trial = code | (1 << bit)
        if 0.0 > offset_mv + (trial - 128) * step_mv:
            code = trial
    return code


def calibrate(offset_mv, low, high, step_mv=STEP_MV):
    """Bracketed code search on the same slicer; returns it and its steps."""
    search = CodeBracket(low, high)
    steps = 0
    while not search.done:
        search.update(0.0 > offset_mv + (search.trial() - 128) * step_mv)
        steps += 1
        assert steps < 40
    return search, steps


def bisect(threshold, low, high, width, settle=1.0, start=0.0):
    """Level search on a slicer behind a stage that covers `settle` of each
    step from its last output toward the level asked for."""
    search = LevelSearch(low, high, width)
    outputs = {}
    step = 0
    output = start
    while not search.done:
        output += settle * (search.trial() - output)
        outputs[step] = output
        search.observe(output, output > threshold, step)
        step += 1
        assert step < 60
    return search, outputs


# ------------------------------------------------------------------------------
# Code search
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset_mv", [30.0, -41.0, 0.5, -0.5, 90.0])
def test_code_search_ends_where_the_logic_ends(offset_mv):
    predicted = 128 - round(offset_mv / STEP_MV)
    search, _ = calibrate(offset_mv, predicted - 4, predicted + 4)
    assert search.code == msb_first(offset_mv)
    assert abs(offset_mv + (search.code - 128) * STEP_MV) <= STEP_MV
    assert not search.pinned


def test_code_search_cancels_a_positive_offset():
    search, _ = calibrate(30.0, 100, 124)
    assert search.code in (112, 113)
    assert msb_first(30.0) == search.code


def test_good_bracket_takes_fewer_steps_than_the_logic():
    _, steps = calibrate(-41.0, 142, 154)
    assert steps <= 5


@pytest.mark.parametrize("low, high", [(60, 70), (180, 190), (0, 3), (250, 256)])
def test_code_search_widens_a_bracket_that_misses(low, high):
    search, _ = calibrate(-41.0, low, high)
    assert search.code == msb_first(-41.0) == 148


def test_code_search_pins_beyond_the_trim():
    for offset_mv, code in ((300.0, 0), (-300.0, 255)):
        search, _ = calibrate(offset_mv, 120, 136)
        assert search.code == code == msb_first(offset_mv)
        assert search.pinned


def test_code_search_takes_a_decision_outside_its_bracket():
    search = CodeBracket(100, 110)
    search.observe(128, False)
    assert (search.low, search.high) == (100, 110)
    search.observe(90, True)
    assert search.low == 100
    search.observe(105, True)
    assert search.low == 105


def test_code_search_rejects_decisions_against_the_code():
    search = CodeBracket(100, 110)
    search.observe(104, True)
    with pytest.raises(MeasureError):
        search.observe(102, False)
    search = CodeBracket(100, 110)
    search.observe(104, False)
    with pytest.raises(MeasureError):
        search.observe(106, True)


def test_finished_code_search_refuses_more_steps():
    search, _ = calibrate(5.0, 120, 130)
    with pytest.raises(MeasureError):
        search.trial()


def test_unfinished_code_search_has_no_code():
    with pytest.raises(MeasureError):
        CodeBracket(100, 110).code


# ------------------------------------------------------------------------------
# Level search
# ------------------------------------------------------------------------------

def test_level_search_finds_the_trip_output():
    search, outputs = bisect(3.2, -16.0, 16.0, 32.0 / 2**10)
    assert len(outputs) == 10
    trip, bracket = search.trip(outputs)
    assert bracket == pytest.approx(32.0 / 2**10)
    assert abs(trip - 3.2) <= bracket / 2


def test_level_search_takes_the_level_reached():
    # A stage that covers 90 % of each step from zero: no output lands where
    # it was asked, but the bracket closes on the trip from the outputs.
    search, outputs = bisect(25.0, 20.0, 30.0, 0.05, settle=0.9)
    trip, bracket = search.trip(outputs)
    assert abs(trip - 25.0) <= bracket / 2
    assert bracket <= 0.05


def test_level_search_of_a_negative_trip():
    search, outputs = bisect(-7.5, -16.0, 16.0, 0.125)
    trip, bracket = search.trip(outputs)
    assert abs(trip + 7.5) <= bracket / 2


@pytest.mark.parametrize("threshold", [40.0, -40.0, 2.95, -2.95])
def test_level_search_widens_a_bracket_that_misses(threshold):
    search, outputs = bisect(threshold, -3.0, 3.0, 0.25)
    trip, bracket = search.trip(outputs)
    assert abs(trip - threshold) <= bracket / 2
    assert bracket <= 0.25


def test_level_search_confirms_an_end_it_closes_on():
    # every step decides 1 down to the low end; the end itself is then tried
    search, outputs = bisect(-2.99, -3.0, 3.0, 0.5)
    assert min(outputs.values()) == -3.0
    assert search.low_known


def test_level_search_counts_its_steps():
    search = LevelSearch(-4.0, 4.0, 0.5)
    assert search.steps() == 4 + 2
    search.observe(-3.9, False, 0)
    search.observe(3.9, True, 1)
    assert search.steps() == 4


def test_level_beyond_a_confirmed_end_is_not_kept():
    search = LevelSearch(-16.0, 16.0, 1.0)
    assert search.observe(0.0, True, 0)
    assert not search.observe(5.0, False, 1)
    assert not search.observe(0.0, False, 2)
    assert search.observe(-30.0, True, 3)
    assert (search.low, search.high, search.above) == (-30.0 - 32.0, -30.0, -30.0)
    assert [tag for tag, _ in search.records] == [0, 3]


def test_trip_outside_the_levels_fails():
    search = LevelSearch(-16.0, 16.0, 0.5)
    outputs = {}
    for step, level in enumerate((0.0, -8.0, -12.0)):
        outputs[step] = level
        search.observe(level, True, step)
    with pytest.raises(MeasureError, match="outside"):
        search.trip(outputs)


def test_trip_needs_every_output():
    search, outputs = bisect(1.0, -16.0, 16.0, 0.5)
    del outputs[max(outputs)]
    with pytest.raises(MeasureError):
        search.trip(outputs)


def test_trip_rejects_decisions_against_the_outputs():
    search, outputs = bisect(1.0, -16.0, 16.0, 0.5)
    swapped = {step: -output for step, output in outputs.items()}
    with pytest.raises(MeasureError, match="monotonic"):
        search.trip(swapped)


def test_trip_rejects_a_missing_output():
    search, outputs = bisect(1.0, -16.0, 16.0, 0.5)
    outputs[2] = math.nan
    with pytest.raises(MeasureError):
        search.trip(outputs)


def test_empty_level_range_fails():
    with pytest.raises(MeasureError):
        LevelSearch(1.0, 1.0, 0.5)


# ------------------------------------------------------------------------------
# Shared level
# ------------------------------------------------------------------------------

def shared_run(thresholds, low, high, width=0.35):
    searches = [LevelSearch(low, high, width) for _ in thresholds]
    outputs = {}
    step = 0
    while not all(search.done for search in searches):
        level = shared_level(searches)
        outputs[step] = level
        for search, threshold in zip(searches, thresholds):
            if not search.done:
                search.observe(level, level > threshold, step)
        step += 1
        assert step < 60
    return searches, outputs, step


@pytest.mark.parametrize("thresholds", [(12.3, -20.7), (-20.7, 12.3)])
def test_shared_level_finds_both_trips_in_either_order(thresholds):
    searches, outputs, _ = shared_run(thresholds, -64.0, 64.0, 0.5)
    for search, threshold in zip(searches, thresholds):
        trip, bracket = search.trip(outputs)
        assert abs(trip - threshold) <= bracket / 2
        assert bracket <= 0.5


def test_shared_level_serves_close_trips_together():
    _, _, together = shared_run((-1.1, -1.3), -3.6, 0.3)
    _, _, apart = shared_run((-0.6, -3.0), -3.6, 0.3)
    assert together < apart <= 8


def test_shared_level_needs_an_open_search():
    search, _ = bisect(1.0, -4.0, 4.0, 0.5)
    with pytest.raises(MeasureError):
        shared_level([search])


# ------------------------------------------------------------------------------
# Line fit, mean and sigma
# ------------------------------------------------------------------------------

def test_line_fit_recovers_a_known_line():
    x = np.arange(-20.0, 21.0, 4.0)
    intercept, slope, misfit = line_fit(x, 5.2 + 2.8 * x)
    assert (intercept, slope) == pytest.approx((5.2, 2.8))
    assert misfit == pytest.approx(0.0, abs=1e-9)
    _, _, misfit = line_fit(x, 5.2 + 2.8 * x + np.where(np.arange(x.size) % 2, 1.0, -1.0))
    assert 0.9 < misfit < 1.0


@pytest.mark.parametrize("x, y", [([1.0, 2.0], [1.0, 2.0]), ([1.0, 1.0, 1.0], [1.0, 2.0, 3.0]),
                                  ([1.0, 2.0, 3.0], [1.0, math.nan, 3.0]),
                                  ([1.0, 2.0, 3.0], [1.0, 2.0])])
def test_line_fit_rejects_a_bad_set(x, y):
    with pytest.raises(MeasureError):
        line_fit(x, y)


def test_mean_and_sigma_of_a_known_set():
    mean, sigma = mean_and_sigma([30.0, 40.0, 20.0, 50.0, 10.0])
    assert mean == pytest.approx(30.0)
    assert sigma == pytest.approx(math.sqrt(250.0))
    assert mean_and_sigma([-5.0, 5.0]) == pytest.approx((0.0, math.sqrt(50.0)))


def test_mean_and_sigma_reject_too_few_or_nan():
    with pytest.raises(MeasureError):
        mean_and_sigma([4.0])
    with pytest.raises(MeasureError):
        mean_and_sigma([4.0, math.nan, 1.0])


# ------------------------------------------------------------------------------
# Worst value and echoed lines
# ------------------------------------------------------------------------------

def test_worst_keeps_the_sign_in_both_orders():
    assert worst([4.0, -4.5]) == (1, -4.5)
    assert worst([-4.5, 4.0]) == (0, -4.5)
    assert worst([-3.0, 6.5, 1.0]) == (1, 6.5)
    assert worst([1.0, 6.5, -3.0]) == (1, 6.5)


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([1.0, math.nan])


def test_parse_values_reads_an_echoed_line():
    assert parse_values("@decision 0.699895 1.2e-05\n", "decision", 2) == [0.699895, 1.2e-05]


@pytest.mark.parametrize("line", [
    "@decision 0.7\n",
    "@sample 0.7 0.0\n",
    "@decision 0.7 abc\n",
    "@decision 0.7 nan\n",
    "\n",
])
def test_parse_values_rejects_a_garbled_line(line):
    with pytest.raises(MeasureError):
        parse_values(line, "decision", 2)


# ------------------------------------------------------------------------------
# Values ahead of the hold edges
# ------------------------------------------------------------------------------

PS = 1e-12


def clock_and_staircase(edges, stop):
    """A clock falling at `edges` and rising 125 ps later, and a signal that
    steps to 10 * n mV 100 ps before edge n."""
    time = np.arange(0.0, stop, 0.5 * PS)
    clock = np.ones(time.size)
    for edge in edges:
        clock[(time >= edge) & (time < edge + 125 * PS)] = 0.0
    signal = np.zeros(time.size)
    for n, edge in enumerate(edges):
        signal[time >= edge - 100 * PS] = 10.0 * n
    return time, clock, signal


def test_hold_values_read_ahead_of_each_edge():
    edges = 100 * PS + 250 * PS * np.arange(6) + 20 * PS
    time, clock, signal = clock_and_staircase(edges, 1700 * PS)
    values = hold_values(time, clock, signal, 0.5, 100 * PS, 250 * PS, 10 * PS, 60 * PS)
    assert sorted(values) == list(range(6))
    assert [values[n] for n in range(6)] == pytest.approx([0, 10, 20, 30, 40, 50], abs=1e-9)


def test_hold_values_reject_an_edge_out_of_its_cycle():
    edges = 100 * PS + 250 * PS * np.arange(4) + 20 * PS
    edges[2] += 80 * PS
    time, clock, signal = clock_and_staircase(edges, 1300 * PS)
    with pytest.raises(MeasureError):
        hold_values(time, clock, signal, 0.5, 100 * PS, 250 * PS, 10 * PS, 60 * PS)


def test_hold_values_need_a_clock():
    time = np.arange(0.0, 1000 * PS, 0.5 * PS)
    with pytest.raises(MeasureError):
        hold_values(time, np.ones(time.size), np.zeros(time.size), 0.5, 100 * PS, 250 * PS,
                    10 * PS, 60 * PS)


# ------------------------------------------------------------------------------
# Quiet windows and the step bound
# ------------------------------------------------------------------------------

def test_quiet_window_follows_the_cycle_timing():
    assert quiet_windows(250 * PS, 140 * PS, 40 * PS, 10 * PS, 6 * PS) == [
        pytest.approx((190 * PS, 244 * PS), abs=1e-18)]
    assert quiet_windows(250 * PS, 100 * PS, 0.0, 20 * PS, 30 * PS) == [
        pytest.approx((120 * PS, 220 * PS), abs=1e-18)]


@pytest.mark.parametrize("timing", [
    (250 * PS, 140 * PS, None, 10 * PS, 6 * PS),
    (None, 140 * PS, 40 * PS, 10 * PS, 6 * PS),
    (250 * PS, math.nan, 40 * PS, 10 * PS, 6 * PS),
    (250 * PS, 140 * PS, 40 * PS, -10 * PS, 6 * PS),
    (250 * PS, 200 * PS, 40 * PS, 10 * PS, 6 * PS),
])
def test_quiet_window_needs_the_whole_cycle_timing(timing):
    with pytest.raises(MeasureError):
        quiet_windows(*timing)


@pytest.mark.parametrize("windows", [
    [(60 * PS, 40 * PS)],
    [(100 * PS, 150 * PS), (20 * PS, 60 * PS)],
    [(20 * PS, 100 * PS), (80 * PS, 150 * PS)],
    [(200 * PS, 260 * PS)],
    [],
])
def test_windows_swapped_overlapping_or_outside_fail(windows):
    with pytest.raises(MeasureError):
        checked_windows(windows, 250 * PS)
    with pytest.raises(MeasureError):
        step_bound_module("bound", 100 * PS, 250 * PS, windows, 2 * PS, 8 * PS)


def step_bound(text, time):
    """Evaluates the module's bound at `time` by its own expressions."""
    body = text.split("analog begin")[1]
    phase_expression = body.split("phase = ")[1].split(";")[0]
    condition = body.split("if (")[1].split(")\n")[0]
    bounds = [float(part.split(")")[0]) for part in body.split("$bound_step(")[1:]]
    phase = eval(phase_expression.replace("$abstime", repr(time)), {"floor": math.floor})
    test = condition.replace("$abstime", repr(time)).replace("&&", " and ").replace(
        "||", " or ")
    return bounds[0] if eval(test, {"phase": phase}) else bounds[1]


def test_step_bound_is_coarse_only_inside_each_window():
    windows = [(30 * PS, 60 * PS), (190 * PS, 244 * PS)]
    text = step_bound_module("bound", 100 * PS, 250 * PS, windows, 2 * PS, 4 * PS)
    assert "module bound(p);" in text
    for cycle in range(3):
        start = 100 * PS + cycle * 250 * PS
        for phase, bound in ((0, 2), (29, 2), (31, 4), (59, 4), (61, 2), (150, 2), (189, 2),
                             (191, 4), (243, 4), (245, 2), (249, 2)):
            assert step_bound(text, start + phase * PS) == pytest.approx(bound * PS), \
                (cycle, phase)
    # before the first cycle the phase falls in a window, yet the bound stays fine
    assert step_bound(text, 100 * PS - 50 * PS) == pytest.approx(2 * PS)


def test_step_bound_refuses_bad_bounds_and_names():
    windows = [(190 * PS, 244 * PS)]
    for fine, coarse in ((8 * PS, 2 * PS), (0.0, 8 * PS), (2 * PS, 2 * PS)):
        with pytest.raises(MeasureError):
            step_bound_module("bound", 100 * PS, 250 * PS, windows, fine, coarse)
    with pytest.raises(MeasureError):
        step_bound_module("bound; module x", 100 * PS, 250 * PS, windows, 2 * PS, 8 * PS)
    with pytest.raises(MeasureError):
        step_bound_module("bound", None, 250 * PS, windows, 2 * PS, 8 * PS)
    with pytest.raises(MeasureError):
        step_bound_module("bound", 100 * PS, math.nan, windows, 2 * PS, 8 * PS)


def test_bench_window_follows_its_cycle_timing(tmp_path):
    offset, _ = offset_bench(ReadSession())
    (start, end), = offset.quiet_step_windows()
    assert start == pytest.approx(offset.PAUSE_AFTER + offset.RESOLVE_AFTER + offset.QUIET_SETTLE)
    assert end == pytest.approx(offset.CLOCK_PERIOD - offset.QUIET_LEAD)
    assert offset.QUIET_LEAD >= 2 * offset.TIME_STEP_LIMIT
    offset.quiet_step_bound(tmp_path)
    assert (tmp_path / f"{offset.STEP_BOUND}.osdi").stat().st_size > 0


def stepped_time(cycles, coarse_from, coarse_to, fine=2 * PS, coarse=8 * PS):
    """Time points at the fine step, with coarse steps from coarse_from to
    coarse_to of each cycle."""
    points, t = [0.0], 0.0
    stop = 100 * PS + cycles * 250 * PS
    while t < stop:
        phase = (t - 100 * PS) % (250 * PS)
        step = coarse if t >= 100 * PS and coarse_from <= phase < coarse_to - coarse else fine
        t += step
        points.append(t)
    return np.array(points)


def test_long_steps_inside_the_windows_pass():
    time = stepped_time(4, 190 * PS, 244 * PS)
    assert np.diff(time).max() == pytest.approx(8 * PS)
    assert long_steps(time, 100 * PS, 250 * PS, [(190 * PS, 244 * PS)], 2 * PS) == []


def test_long_steps_outside_the_windows_are_found():
    time = stepped_time(4, 150 * PS, 244 * PS)
    found = long_steps(time, 100 * PS, 250 * PS, [(190 * PS, 244 * PS)], 2 * PS)
    assert found
    phases = np.mod(np.array(found) - 100 * PS, 250 * PS)
    assert np.all((phases >= 150 * PS - 1e-15) & (phases < 190 * PS))
    # a window placed after the long steps does not cover them either
    assert long_steps(time, 100 * PS, 250 * PS, [(200 * PS, 244 * PS)], 2 * PS)


def test_long_step_before_the_first_cycle_is_found():
    time = np.concatenate([[0.0, 8 * PS], 8 * PS + 2 * PS * np.arange(1, 100)])
    assert long_steps(time, 100 * PS, 250 * PS, [(0.0, 244 * PS)],
                      2 * PS) == [0.0]


@pytest.mark.parametrize("time", [[0.0], [0.0, 2 * PS, 2 * PS, 4 * PS], [0.0, math.nan, 4 * PS],
                                  [4 * PS, 2 * PS]])
def test_long_steps_need_rising_time_points(time):
    with pytest.raises(MeasureError):
        long_steps(time, 100 * PS, 250 * PS, [(190 * PS, 244 * PS)], 2 * PS)


# ------------------------------------------------------------------------------
# Bench cycle
# ------------------------------------------------------------------------------

class ReadSession:
    """Stands in for the ngspice session: each read returns the next set of
    slicer output levels."""

    def __init__(self, *reads):
        self.reads = list(reads)
        self.stops = []

    def advance(self, stop):
        self.stops.append(stop)

    def values(self, name, expressions):
        assert len(expressions) == 2
        return self.reads.pop(0)


def offset_bench(session):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import offset
    env = {"SIGNOFF_VDD": "0.7"}
    return offset, offset.Bench(session, env, {(0, "sp"): 128, (0, "sn"): 128})


def test_cycle_reads_once_when_decided():
    session = ReadSession([0.69, 0.01])
    offset, bench = offset_bench(session)
    assert bench.cycle() == (0, {(0, "sn"): 1, (0, "sp"): 0})
    assert session.stops == [pytest.approx(offset.CLOCK_DELAY + offset.PAUSE_AFTER)]


def test_cycle_accepts_a_late_decision():
    session = ReadSession([0.69, 0.35], [0.69, 0.68])
    offset, bench = offset_bench(session)
    bench.cycles = 3
    assert bench.cycle() == (3, {(0, "sn"): 1, (0, "sp"): 1})
    stop = offset.CLOCK_DELAY + 3 * offset.CLOCK_PERIOD + offset.PAUSE_AFTER
    assert session.stops == [pytest.approx(stop), pytest.approx(stop + offset.RESOLVE_AFTER)]
    assert bench.cycles == 4


def test_cycle_undecided_twice_fails():
    session = ReadSession([0.35, 0.02], [0.33, 0.02])
    offset, bench = offset_bench(session)
    with pytest.raises(offset.OffsetError, match="slicer sn of seed 1 output at 0.330 V"):
        bench.cycle()


# ------------------------------------------------------------------------------
# Start points and pad map
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset_mv", [0.0, 45.0, -60.0, 120.0])
def test_code_bracket_holds_the_code_of_any_step_in_range(offset_mv):
    offset, _ = offset_bench(ReadSession())
    low, high = offset.code_bracket(offset_mv * 1e-3)
    for step in (offset.STEP_LOW, offset.STEP_HIGH):
        for spread in (-offset.THRESHOLD_SPREAD, offset.THRESHOLD_SPREAD):
            code = msb_first(offset_mv + spread * 1e3, step * 1e3)
            assert low < code < high


def test_code_bracket_follows_the_sign_of_the_offset():
    offset, _ = offset_bench(ReadSession())
    above = offset.code_bracket(0.05)
    below = offset.code_bracket(-0.05)
    assert above[1] < 128 < below[0]


def linear_transfer(gain):
    pads = np.array([-0.24, -0.08, 0.0, 0.08, 0.24])
    return pads, gain * pads


def test_pad_range_holds_the_output_range_within_the_gain_spread():
    offset, _ = offset_bench(ReadSession())
    low, high = offset.pad_range(-3.8e-3, 1.3e-3, 0.5, 2.0, linear_transfer(0.89), -0.03)
    for gain in (0.89 / (1 + offset.GAIN_SPREAD), 0.89, 0.89 / (1 - offset.GAIN_SPREAD)):
        assert low <= 0.5 - 2.0 * 3.8e-3 / gain + 1e-12
        assert 0.5 + 2.0 * 1.3e-3 / gain <= high + 1e-12
    assert low == pytest.approx(0.5 - 2.0 * 3.8e-3 / 0.89 * (1 + offset.GAIN_SPREAD))


def test_pad_range_follows_a_compressing_transfer():
    offset, _ = offset_bench(ReadSession())
    pads = np.array([-0.16, 0.0, 0.08, 0.16])
    transfer = (pads, np.array([-0.13, 0.0, 0.07, 0.12]))
    low, high = offset.pad_range(0.095, 0.105, 0.5, 2.0, transfer, 0.0)
    # 0.095 V lies at a pad step of 0.12 V and 0.105 V at 0.136 V
    assert low == pytest.approx(0.5 + 2.0 * 0.12 * (1 - offset.GAIN_SPREAD))
    assert high == pytest.approx(0.5 + 2.0 * 0.136 * (1 + offset.GAIN_SPREAD))
    # a copy 0.065 V low at Vref reaches 0.035 V at 0.08 V on the same curve
    low, high = offset.pad_range(0.1, 0.1, 0.5, 2.0, transfer, -0.065)
    assert low == pytest.approx(0.5 + 2.0 * 0.12 * (1 - offset.GAIN_SPREAD))


def test_pad_range_is_cut_at_the_end_of_the_transfer():
    offset, _ = offset_bench(ReadSession())
    low, high = offset.pad_range(0.1, 0.3, 0.5, 2.0, linear_transfer(0.89), 0.0)
    assert high == pytest.approx(0.5 + 2.0 * 0.24 * (1 + offset.GAIN_SPREAD))


def test_pad_range_beyond_the_transfer_fails():
    offset, _ = offset_bench(ReadSession())
    with pytest.raises(offset.OffsetError):
        offset.pad_range(0.25, 0.3, 0.5, 2.0, linear_transfer(0.89), 0.0)
    with pytest.raises(offset.OffsetError):
        offset.pad_range(-0.01, 0.01, 0.5, 2.0, linear_transfer(0.89), 0.3)


# ------------------------------------------------------------------------------
# Search loop on a model deck
# ------------------------------------------------------------------------------

class ModelDeck:
    """Stands in for the offset deck: each copy's CTLE output moves to its
    shorted level plus gain times the pad step, `settle` of the way a cycle, and
    each slicer trips where the output crosses raw + (code - 128) * step.
    Decisions follow the output at the hold, as on the deck."""

    VDD = 0.7
    EDGE = 24.8e-12
    CENTRE = 0.5
    SCALE = 2.0

    def __init__(self, offset, shorted, raw, step=2.45e-3, gain=0.85, settle=1.0):
        self.offset, self.shorted, self.raw = offset, shorted, raw
        self.step, self.gain, self.settle = step, gain, settle
        self.copies = len(shorted)
        self.time = 0.0
        self.pad = {s: 0.0 for s in range(self.copies)}
        self.output = list(shorted)
        self.outputs = {}
        self.cycle = 0
        self.codes = {key: 128 for key in raw}
        self.cal = {s: True for s in range(self.copies)}
        self.decided = {}

    def send(self, *commands):
        for command in commands:
            words = command.split()
            if words[0] == "alter":
                name, value = words[1], float(words[-1])
                if name.startswith("vpad"):
                    self.pad[int(name[4:])] = value - self.CENTRE
                elif name.startswith("vcal"):
                    self.cal[int(name[4:])] = value > self.VDD / 2
                else:
                    slicer, rest = name[1:3], name[3:]
                    s, bit = (int(part) for part in rest.split("_"))
                    code = self.codes[(s, slicer)] & ~(1 << bit)
                    self.codes[(s, slicer)] = code | ((value > self.VDD / 2) << bit)

    def advance(self, stop):
        cycle = math.floor((stop - self.offset.CLOCK_DELAY) / self.offset.CLOCK_PERIOD)
        hold = (self.offset.CLOCK_DELAY + cycle * self.offset.CLOCK_PERIOD + self.EDGE
                - self.offset.HOLD_LEAD)
        if self.time < hold <= stop:
            for s in range(self.copies):
                step = 0.0 if self.cal[s] else self.gain * self.pad[s] / self.SCALE
                self.output[s] += self.settle * (self.shorted[s] + step - self.output[s])
            self.outputs[cycle] = list(self.output)
            for s in range(self.copies):
                for slicer in ("sp", "sn"):
                    key = (s, slicer)
                    trip = self.shorted[s] + self.raw[key] + (self.codes[key] - 128) * self.step
                    self.decided[key] = self.output[s] > trip
        self.time = stop

    def values(self, tag, expressions):
        found = []
        for expression in expressions:
            if expression == "holdedge":
                found.append(self.offset.CLOCK_DELAY + self.EDGE)
            elif expression == "time[last]":
                found.append(self.time)
            elif expression.startswith("v(ctlep"):
                found.append(self.output[int(expression[7:expression.index(")")])])
            else:
                slicer, s = expression[3:5], int(expression[5:expression.index(")")])
                found.append(self.VDD * self.decided[(s, slicer)])
        return found


def shifted_transfer(gain, shorted_mv):
    """Linear transfer of a copy whose output with the pad at Vref is shorted_mv."""
    pads, outputs = linear_transfer(gain)
    return pads, outputs + shorted_mv * 1e-3


def model_run(raw_mv, shorted_mv, starts_mv, settle=1.0):
    offset, _ = offset_bench(ReadSession())
    raw = {key: value * 1e-3 for key, value in raw_mv.items()}
    deck = ModelDeck(offset, [value * 1e-3 for value in shorted_mv], raw, settle=settle)
    copies = [offset.Copy(s, ModelDeck.CENTRE, ModelDeck.SCALE, shifted_transfer(0.87, shorted))
              for s, shorted in enumerate(shorted_mv)]
    bench = offset.Bench(deck, {"SIGNOFF_VDD": "0.7"}, deck.codes)
    starts = {key: value * 1e-3 for key, value in starts_mv.items()}
    fit = offset.search_loop(bench, copies, starts)
    return offset, deck, copies, bench, fit


def test_search_loop_finds_codes_and_trips_of_the_model():
    raw_mv = {(0, "sp"): 50.1, (0, "sn"): 19.2, (1, "sp"): -49.2, (1, "sn"): -10.8,
              (2, "sp"): 96.4, (2, "sn"): 126.9}
    shorted_mv = [-21.4, 30.4, -86.7]
    # start points off by a few millivolts and a shared part not known
    starts_mv = {key: value + shorted_mv[key[0]] - 5.2 + (2.5 if key[1] == "sp" else -1.5)
                 for key, value in raw_mv.items()}
    offset, deck, copies, bench, fit = model_run(raw_mv, shorted_mv, starts_mv)
    assert bench.cycles < 24
    assert fit["step"] == pytest.approx(2.45e-3, rel=0.1)
    for copy in copies:
        outputs = {cycle: values[copy.s] for cycle, values in deck.outputs.items()}
        shorted = shorted_mv[copy.s] * 1e-3
        for slicer in ("sp", "sn"):
            key = (copy.s, slicer)
            code = copy.codes[slicer].code
            assert code == msb_first(raw_mv[key], 2.45)
            (_, residual), (_, raw) = copy.trips[slicer]
            trip, bracket = residual.trip(outputs)
            expected = (raw_mv[key] + (code - 128) * 2.45) * 1e-3
            assert abs(trip - shorted - expected) <= bracket / 2 + 1e-9
            assert bracket <= offset.RESIDUAL_WIDTH * deck.gain * (1 + 1e-9)
            trip, bracket = raw.trip(outputs)
            assert abs(trip - shorted - raw_mv[key] * 1e-3) <= bracket / 2 + 1e-9
            assert bracket <= offset.RAW_WIDTH * deck.gain * (1 + 1e-9)


class FirstCodes(ModelDeck):
    """Model deck that keeps the codes of its first cycle."""

    def advance(self, stop):
        if not hasattr(self, "first"):
            self.first = dict(self.codes)
        super().advance(stop)


def test_first_cycle_runs_trial_codes_from_the_transfer_at_vref():
    raw_mv = {(0, "sp"): 50.1, (0, "sn"): -10.8, (1, "sp"): 96.4, (1, "sn"): 126.9}
    shorted_mv = [-21.4, -86.7]
    offset, _ = offset_bench(ReadSession())
    starts_mv = {key: value + shorted_mv[key[0]] - offset.START_SHARED * 1e3
                 for key, value in raw_mv.items()}
    deck = FirstCodes(offset, [value * 1e-3 for value in shorted_mv],
                      {key: value * 1e-3 for key, value in raw_mv.items()})
    copies = [offset.Copy(s, ModelDeck.CENTRE, ModelDeck.SCALE, shifted_transfer(0.87, shorted))
              for s, shorted in enumerate(shorted_mv)]
    bench = offset.Bench(deck, {"SIGNOFF_VDD": "0.7"}, deck.codes)
    offset.search_loop(bench, copies,
                       {key: value * 1e-3 for key, value in starts_mv.items()})
    for (s, slicer), raw in raw_mv.items():
        code = copies[s].codes[slicer].code
        assert code == msb_first(raw, 2.45)
        assert deck.first[(s, slicer)] != 128
        assert abs(deck.first[(s, slicer)] - code) <= 3
        # the first decision counts towards the search
        assert deck.first[(s, slicer)] in copies[s].codes[slicer].decided


def test_search_loop_survives_start_points_far_off():
    raw_mv = {(0, "sp"): 60.0, (0, "sn"): -35.0, (1, "sp"): 5.0, (1, "sn"): 12.0,
              (2, "sp"): -20.0, (2, "sn"): 80.0}
    shorted_mv = [10.0, -40.0, 0.0]
    starts_mv = {key: -value for key, value in raw_mv.items()}
    _, deck, copies, _, fit = model_run(raw_mv, shorted_mv, starts_mv, settle=0.97)
    assert fit["step"] is None
    for copy in copies:
        outputs = {cycle: values[copy.s] for cycle, values in deck.outputs.items()}
        for slicer in ("sp", "sn"):
            key = (copy.s, slicer)
            assert copy.codes[slicer].code == msb_first(raw_mv[key], 2.45)
            trip, bracket = copy.trips[slicer][1][1].trip(outputs)
            assert abs(trip - shorted_mv[copy.s] * 1e-3 - raw_mv[key] * 1e-3) <= bracket / 2


def test_shared_level_tries_an_end_that_a_trip_lies_beyond():
    searches, outputs, steps = shared_run((0.9, -1.0), -3.6, 0.3)
    trip, bracket = searches[0].trip(outputs)
    assert abs(trip - 0.9) <= bracket / 2
    assert steps < 20


def test_transfer_ends_at_its_peak():
    offset, _ = offset_bench(ReadSession())
    pads = np.array([-0.16, -0.08, 0.0, 0.08, 0.16, 0.24])
    outputs = np.array([-0.15, -0.07, 0.0, 0.06, 0.08, 0.07])
    kept_pads, kept_outputs = offset.rising_part(pads, outputs, 3)
    assert list(kept_pads) == [-0.16, -0.08, 0.0, 0.08, 0.16]
    assert kept_outputs[-1] == 0.08


def test_transfer_that_falls_at_vref_fails():
    offset, _ = offset_bench(ReadSession())
    pads = np.array([-0.08, 0.0, 0.08])
    with pytest.raises(offset.OffsetError, match="seed 5"):
        offset.rising_part(pads, np.array([0.01, 0.0, 0.02]), 5)
