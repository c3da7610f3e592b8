# ==============================================================================
# test_offset.py  known-answer checks of the offset searches
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.offset import (CodeSearch, LevelSearch, PairSearch, hold_values, parse_values,
                            worst)

STEP_MV = 2.0


def calibrate(offset_mv, step_mv=STEP_MV):
    """Code search on a slicer whose threshold is offset + (code - 128) * step,
    with its input at zero as under cal."""
    search = CodeSearch()
    while not search.done:
        threshold = offset_mv + (search.trial() - 128) * step_mv
        search.update(0.0 > threshold)
    return search


def bisect(threshold, low, high, width, gain=1.0, shift=0.0):
    """Level search on a slicer behind a linear stage, output = gain * level + shift."""
    search = LevelSearch(low, high, width)
    outputs = {}
    step = 0
    while not search.done:
        level = search.trial()
        outputs[step] = gain * level + shift
        search.observe(level, outputs[step] > threshold, step)
        step += 1
    return search, outputs


# ------------------------------------------------------------------------------
# Code search
# ------------------------------------------------------------------------------

def test_code_search_cancels_a_positive_offset():
    search = calibrate(30.0)
    assert search.code in (112, 113)
    assert abs(30.0 + (search.code - 128) * STEP_MV) <= STEP_MV
    assert not search.pinned


def test_code_search_cancels_a_negative_offset():
    search = calibrate(-41.0)
    assert search.code in (148, 149)
    assert abs(-41.0 + (search.code - 128) * STEP_MV) <= STEP_MV


def test_code_search_tries_the_msb_first():
    search = CodeSearch()
    assert search.trial() == 128
    search.update(True)
    assert search.trial() == 192
    search.update(False)
    assert search.trial() == 160


def test_code_search_pins_beyond_the_trim():
    assert calibrate(300.0).code == 0
    assert calibrate(300.0).pinned
    assert calibrate(-300.0).code == 255
    assert calibrate(-300.0).pinned


def test_finished_code_search_refuses_more_steps():
    search = calibrate(5.0)
    with pytest.raises(MeasureError):
        search.trial()


# ------------------------------------------------------------------------------
# Level search
# ------------------------------------------------------------------------------

def test_level_search_finds_the_trip_output():
    search, outputs = bisect(3.2, -16.0, 16.0, 32.0 / 2**10)
    assert len(outputs) == 10
    trip, bracket = search.trip(outputs)
    assert bracket == pytest.approx(32.0 / 2**10)
    assert abs(trip - 3.2) <= bracket / 2


def test_level_search_reports_the_output_not_the_level():
    # A stage with gain 0.9 and 31.8 mV of its own offset: the trip is where
    # the output crosses the threshold, whatever level that takes.
    search, outputs = bisect(25.0, -50.0, 50.0, 0.05, gain=0.9, shift=31.8)
    trip, bracket = search.trip(outputs)
    assert abs(trip - 25.0) <= bracket / 2
    assert bracket < 0.05


def test_level_search_of_a_negative_trip():
    search, outputs = bisect(-7.5, -16.0, 16.0, 0.125)
    trip, bracket = search.trip(outputs)
    assert abs(trip + 7.5) <= bracket / 2


def test_level_outside_the_bracket_is_not_kept():
    search = LevelSearch(-16.0, 16.0, 1.0)
    search.observe(0.0, True, 0)
    search.observe(5.0, False, 1)
    assert (search.low, search.high) == (-16.0, 0.0)
    assert len(search.records) == 1


def test_trip_outside_the_range_fails():
    for threshold in (20.0, -20.0):
        search, outputs = bisect(threshold, -16.0, 16.0, 0.5)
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
# Pair search
# ------------------------------------------------------------------------------

def pair_run(thresholds, low=-64.0, high=64.0, width=0.5):
    pair = PairSearch(low, high, width, count=len(thresholds))
    outputs = {}
    step = 0
    while not pair.done:
        level = pair.trial()
        outputs[step] = level
        pair.update([level > threshold for threshold in thresholds], step)
        step += 1
    return pair, outputs, step


@pytest.mark.parametrize("thresholds", [(12.3, -20.7), (-20.7, 12.3)])
def test_pair_search_finds_both_trips_in_either_order(thresholds):
    pair, outputs, steps = pair_run(thresholds)
    for search, threshold in zip(pair.searches, thresholds):
        trip, bracket = search.trip(outputs)
        assert abs(trip - threshold) <= bracket / 2
        assert bracket <= 0.5
    assert steps <= PairSearch.most_steps(-64.0, 64.0, 0.5)


def test_pair_search_shares_steps_of_close_trips():
    _, _, steps = pair_run((3.1, 3.3))
    assert steps < PairSearch.most_steps(-64.0, 64.0, 0.5)


def test_pair_search_needs_one_decision_a_slicer():
    pair = PairSearch(-1.0, 1.0, 0.1)
    pair.trial()
    with pytest.raises(MeasureError):
        pair.update([True], 0)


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
