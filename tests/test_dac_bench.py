# ==============================================================================
# test_dac_bench.py  dac bench searches and readout on a model slicer pair
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dac  # noqa: E402
from measure import MeasureError, trim  # noqa: E402

VDD = 0.7


class ModelSession:
    """Stands in for the ngspice session: each slicer trips where a linear
    trim of `step` mV a code puts it, plus `offset` and any shift of its
    code in `shifts` (mV)."""

    def __init__(self, step=2.05, offset=3.0, exchanged=False, shifts=None):
        self.step = step
        self.offset = offset
        self.exchanged = exchanged
        self.shifts = shifts or {}
        self.codes = {kind: 0 for kind in dac.SLICERS}
        self.cycles = 0

    def trip(self, code):
        weights = [self.step * 2**b for b in range(8)]
        if self.exchanged:
            weights[6], weights[7] = weights[7] * 0.75, weights[6] * 1.5
        trip = sum(weights[b] for b in range(8) if (code >> b) & 1) - weights[7] + self.offset
        return trip + self.shifts.get(code, 0.0)

    def set_code(self, kind, code):
        self.codes[kind] = code

    def cycle(self, level):
        self.cycles += 1
        return {kind: int(level > self.trip(self.codes[kind])) for kind in dac.SLICERS}


def test_searches_find_every_code_of_a_linear_trim():
    session = ModelSession()
    record = dac.Record()
    found, checks, stop = dac.searches(session, record, 0.0)
    assert stop is None
    for code, level in found.items():
        assert level == pytest.approx(session.trip(code), abs=dac.RESOLUTION_MV)
    assert sorted(found) == sorted({code for pair in dac.PAIRS for code in pair})
    assert checks["decision_0"][0] == "p" and checks["decision_255"][0] == "n"
    assert len(checks["kickback"]) == 2
    assert session.cycles < dac.MAX_CYCLES


def test_decision_checks_cross_the_trip_point_both_ways():
    session = ModelSession()
    record = dac.Record()
    found, checks, _ = dac.searches(session, record, 0.0)
    for code in (0, 255):
        kind, cycles = checks[f"decision_{code}"]
        before = record.decisions[cycles[0] - 1][kind]
        first, second = (record.decisions[n][kind] for n in cycles)
        assert (before, first, second) == (0, 1, 0)
        assert record.levels[cycles[0]] - found[code] == pytest.approx(dac.OVERDRIVE_MV)


def test_searches_follow_a_trim_with_exchanged_capacitors():
    session = ModelSession(exchanged=True)
    record = dac.Record()
    found, _, _ = dac.searches(session, record, 0.0)
    assert found[128] - found[127] < -50
    assert found[128] == pytest.approx(session.trip(128), abs=dac.RESOLUTION_MV)


# ------------------------------------------------------------------------------
# Early stop on a step below its limit
# ------------------------------------------------------------------------------

def brackets_of(thresholds, width=dac.RESOLUTION_MV):
    return {code: (mv - width / 2, mv + width / 2) for code, mv in thresholds.items()}


def linear_table(codes=(0, 1, 127, 128, 129, 254, 255), step=2.0):
    return {code: (code - 128) * step for code in codes}


def test_certain_step_runs_on_while_every_step_is_positive():
    assert dac.certain_step(brackets_of(linear_table()), 0.0) is None


@pytest.mark.parametrize("code", [0, 127, 254])
def test_certain_step_stops_on_one_negative_step_wherever_it_lies(code):
    table = linear_table()
    for later in table:
        if later > code:
            table[later] -= 5.0
    found = dac.certain_step(brackets_of(table), 0.0)
    assert found[0] == code
    assert found[1] == pytest.approx(2.0 - 5.0 + dac.RESOLUTION_MV)


@pytest.mark.parametrize("first, second", [(0, 254), (254, 0)])
def test_certain_step_names_the_more_negative_of_two(first, second):
    table = linear_table()
    table[first + 1] -= 10.0
    table[second + 1] -= 30.0
    assert dac.certain_step(brackets_of(table), 0.0)[0] == second


def test_certain_step_ignores_midpoints_within_their_brackets():
    # midpoints 0.2 mV apart the wrong way, brackets 0.4 mV wide: not certain
    table = linear_table()
    table[128] = table[127] - 0.2
    assert dac.certain_step(brackets_of(table), 0.0) is None
    assert dac.certain_step(brackets_of(table, width=0.1), 0.0)[0] == 127


def test_certain_step_takes_the_bound_it_is_given():
    table = linear_table(step=0.5)
    assert dac.certain_step(brackets_of(table, width=0.1), 0.0) is None
    assert dac.certain_step(brackets_of(table, width=0.1), 1.0)[1] == pytest.approx(0.6)


def test_certain_step_needs_neighbouring_codes():
    table = {0: 0.0, 2: -10.0, 128: 5.0, 130: -5.0}
    assert dac.certain_step(brackets_of(table), 0.0) is None


def codes_searched(record):
    return sorted(code for _, code in record.searched)


def test_searches_stop_after_the_pair_with_exchanged_capacitors():
    session = ModelSession(exchanged=True)
    record = dac.Record()
    found, checks, stop = dac.searches(session, record, 0.0)
    assert codes_searched(record) == [127, 128]
    assert stop[0] == 127 and stop[1] < -50
    assert checks == {}
    # the session ends with the last cycle of that pair's search
    assert len(record.levels) == max(max(c) for c in record.searched.values()) + 1


def test_searches_stop_on_a_negative_first_step_before_its_checks():
    session = ModelSession(shifts={128: -4.0})
    record = dac.Record()
    found, checks, stop = dac.searches(session, record, 0.0)
    assert codes_searched(record) == [127, 128]
    assert stop[0] == 127 and stop[1] < 0
    assert checks == {}


def test_searches_stop_on_a_negative_end_step_after_the_kickback():
    session = ModelSession(shifts={1: -4.0})
    record = dac.Record()
    found, checks, stop = dac.searches(session, record, 0.0)
    assert codes_searched(record) == [0, 1, 127, 128]
    assert stop[0] == 0 and stop[1] < 0
    assert sorted(checks) == ["kickback"]


def test_run_opens_at_the_low_end_of_the_centre_bracket():
    session = ModelSession()
    record = dac.Record()
    dac.searches(session, record, 0.0)
    assert record.codes[0] == {"p": 127, "n": 128}
    assert record.levels[0] == dac.CENTRE_GUESS_MV[0]
    assert record.decisions[0] == {"p": 0, "n": 0}


def test_pair_decisions_count_for_both_slicers_inside_their_brackets():
    session = ModelSession()
    record = dac.Record()
    session.set_code("p", 127)
    session.set_code("n", 128)
    result = dac.search_pair(session, record, {"p": (0.0, 6.4), "n": (0.0, 6.4)})
    alone = 0
    for kind in dac.SLICERS:
        trip = session.trip(session.codes[kind])
        assert result[kind].low < trip < result[kind].high
        assert result[kind].high - result[kind].low <= dac.RESOLUTION_MV
        search = trim.Search(0.0, 6.4, dac.RESOLUTION_MV, dac.REACH_MV)
        while not search.done:
            level = search.trial()
            search.update(level, int(level > trip))
            alone += 1
    assert (session.cycles, alone) == (8, 10)


@pytest.mark.parametrize("model", [{"step": 1.85, "offset": 4.0}, {"step": 1.8, "offset": 0.0},
                                   {"step": 1.9, "offset": 8.0}])
def test_searches_of_a_linear_trim_stay_within_their_cycle_count(model):
    session = ModelSession(**model)
    dac.searches(session, dac.Record(), 0.0)
    assert session.cycles <= 110


def test_guess_before_the_centre_fails():
    with pytest.raises(dac.BenchError, match="127"):
        dac.guess(129, {0: -260.0, 255: 260.0})


def test_searches_run_on_to_the_end_on_a_negative_last_step():
    session = ModelSession(shifts={32: -4.0})
    record = dac.Record()
    found, checks, stop = dac.searches(session, record, 0.0)
    assert stop is None
    assert codes_searched(record) == sorted(code for pair in dac.PAIRS for code in pair)
    assert sorted(checks) == ["decision_0", "decision_255", "kickback"]
    assert found[32] < found[31]


def test_searches_stop_at_the_bound_of_the_row():
    # a linear trim of 2.05 mV steps fails a 3 mV minimum on its first pair
    session = ModelSession()
    record = dac.Record()
    _, _, stop = dac.searches(session, record, 3.0)
    assert stop[0] == 127
    assert codes_searched(record) == [127, 128]


def test_step_figures_so_far_keep_only_final_figures():
    table = {0: -262.0, 1: -259.0, 254: 258.0, 255: 261.0, 127: 62.0, 128: 2.0}
    figures = dac.step_figures_so_far(table)
    assert figures["step_min_mv"] == pytest.approx(-60.0)
    assert figures["step_127_128_mv"] == pytest.approx(-60.0)
    assert figures["step_0_1_mv"] == pytest.approx(3.0)
    assert figures["range_pos_mv"] == pytest.approx(259.0)
    assert figures["range_neg_mv"] == pytest.approx(264.0)
    assert figures["weight_7_mv"] == pytest.approx(264.0)
    assert figures["trim_mv_per_code"] == pytest.approx(523.0 / 255)
    assert figures["threshold_128_mv"] == pytest.approx(2.0)
    for name in ("step_max_mv", "weight_0_mv", "codes_measured", "threshold_gap_max_mv"):
        assert name not in figures


@pytest.mark.parametrize("first, second", [(-4.0, -9.0), (-9.0, -4.0)])
def test_step_figures_so_far_take_the_smallest_step(first, second):
    table = {0: -260.0, 1: -260.0 + first, 127: 0.0, 128: second}
    figures = dac.step_figures_so_far(table)
    assert figures["step_min_mv"] == pytest.approx(-9.0)
    assert "range_pos_mv" not in figures and "trim_mv_per_code" not in figures


def test_stop_message_refuses_waves_that_do_not_confirm_the_step():
    record = dac.Record()
    with pytest.raises(dac.BenchError, match="waves"):
        dac.stop_message((127, -50.0), 0.0, "dac_monotonic", record, {"step_min_mv": 0.4})
    line = dac.stop_message((127, -50.0), 0.0, "dac_monotonic", record,
                            {"step_min_mv": -120.0})
    assert "\n" not in line and "dac_monotonic" in line and "step_127_128_mv" in line


# ------------------------------------------------------------------------------
# Limit from the limits file
# ------------------------------------------------------------------------------

ROWS = """
[[spec]]
name   = "dac_step"
figure = "dac.step_max_mv"
max    = 4

[[spec]]
name   = "dac_monotonic"
figure = "dac.step_min_mv"
{bound}
"""


def test_step_bound_of_the_project_limits():
    assert dac.read_step_bound() == ("dac_monotonic", 0.0)


def test_step_bound_reads_the_row_minimum():
    assert dac.step_bound(ROWS.format(bound="min = -0.5"), "limits") == ("dac_monotonic", -0.5)


def test_step_bound_fails_without_the_row():
    text = ROWS.split("[[spec]]")[1]
    with pytest.raises(dac.BenchError, match="step_min_mv"):
        dac.step_bound("[[spec]]" + text, "limits")


@pytest.mark.parametrize("bound", ['min = "0"', "min = true", "min = nan", "max = 9",
                                   "min = [0]", "min = 0 0"])
def test_step_bound_fails_on_a_garbled_minimum(bound):
    with pytest.raises(dac.BenchError):
        dac.step_bound(ROWS.format(bound=bound), "limits")


def test_step_bound_fails_without_the_file(tmp_path):
    with pytest.raises(dac.BenchError, match="missing"):
        dac.read_step_bound(tmp_path / "gisdq.limits.toml")


def test_single_times_keeps_the_last_of_a_repeated_point():
    data = {"time": np.array([0.0, 1.0, 1.0, 2.0]), "v(a)": np.array([0.0, 1.0, 5.0, 2.0])}
    single = dac.single_times(data)
    assert single["time"].tolist() == [0.0, 1.0, 2.0]
    assert single["v(a)"].tolist() == [0.0, 5.0, 2.0]


def test_single_times_refuses_time_running_backwards():
    with pytest.raises(MeasureError):
        dac.single_times({"time": np.array([0.0, 2.0, 1.0]), "v(a)": np.zeros(3)})


def held_outputs(levels_p, levels_n, period=250e-12, step=1e-12):
    time = np.arange(0, period * len(levels_p), step)
    index = np.minimum((time // period).astype(int), len(levels_p) - 1)
    return {"time": time, "v(xphase.qp)": np.asarray(levels_p)[index],
            "v(xphase.qn)": np.asarray(levels_n)[index]}


def test_settled_decisions_read_before_the_next_hold():
    data = held_outputs([0.0, VDD, VDD, 0.0], [VDD, VDD, 0.0, 0.0])
    holds = np.arange(4) * 250e-12 + 20e-12
    decisions = dac.settled_decisions(data, VDD, holds)
    assert decisions["p"].tolist() == [1, 1, 0, 0]
    assert decisions["n"].tolist() == [1, 0, 0, 0]


def test_settled_decisions_refuse_an_output_between_levels():
    data = held_outputs([0.0, VDD / 2, VDD], [0.0, 0.0, 0.0])
    holds = np.arange(3) * 250e-12 + 20e-12
    with pytest.raises(MeasureError, match="not a logic level"):
        dac.settled_decisions(data, VDD, holds)
