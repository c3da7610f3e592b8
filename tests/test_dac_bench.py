# ==============================================================================
# test_dac_bench.py  dac bench searches and readout on a model slicer pair
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dac  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 0.7


class ModelSession:
    """Stands in for the ngspice session: each slicer trips where a linear
    trim of `step` mV a code puts it, plus `offset`."""

    def __init__(self, step=2.05, offset=3.0, exchanged=False):
        self.step = step
        self.offset = offset
        self.exchanged = exchanged
        self.codes = {kind: 0 for kind in dac.SLICERS}
        self.cycles = 0

    def trip(self, code):
        weights = [self.step * 2**b for b in range(8)]
        if self.exchanged:
            weights[6], weights[7] = weights[7] * 0.75, weights[6] * 1.5
        return sum(weights[b] for b in range(8) if (code >> b) & 1) - weights[7] + self.offset

    def set_code(self, kind, code):
        self.codes[kind] = code

    def cycle(self, level):
        self.cycles += 1
        return {kind: int(level > self.trip(self.codes[kind])) for kind in dac.SLICERS}


def test_searches_find_every_code_of_a_linear_trim():
    session = ModelSession()
    record = dac.Record()
    found, checks = dac.searches(session, record)
    for code, level in found.items():
        assert level == pytest.approx(session.trip(code), abs=dac.RESOLUTION_MV)
    assert sorted(found) == sorted({code for pair in dac.PAIRS for code in pair})
    assert checks["decision_0"][0] == "p" and checks["decision_255"][0] == "n"
    assert len(checks["kickback"]) == 2
    assert session.cycles < dac.MAX_CYCLES


def test_decision_checks_cross_the_trip_point_both_ways():
    session = ModelSession()
    record = dac.Record()
    found, checks = dac.searches(session, record)
    for code in (0, 255):
        kind, cycles = checks[f"decision_{code}"]
        before = record.decisions[cycles[0] - 1][kind]
        first, second = (record.decisions[n][kind] for n in cycles)
        assert (before, first, second) == (0, 1, 0)
        assert record.levels[cycles[0]] - found[code] == pytest.approx(dac.OVERDRIVE_MV)


def test_searches_follow_a_trim_with_exchanged_capacitors():
    session = ModelSession(exchanged=True)
    record = dac.Record()
    found, _ = dac.searches(session, record)
    assert found[128] - found[127] < -50
    assert found[128] == pytest.approx(session.trip(128), abs=dac.RESOLUTION_MV)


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
