# ==============================================================================
# test_dac_ends.py  end-code trim steps on a model slicer pair
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dac_ends  # noqa: E402
from measure import MeasureError, trim  # noqa: E402


class ModelSession:
    """Stands in for the ngspice session: sp trips where a trim of `step` mV
    a code and `end` extra mV a code towards either end puts it, moved by
    `partner_shift` mV away from the middle while sn sits at an end code,
    and by any (code, partner) shift in `shifts`."""

    def __init__(self, step=2.0, end=1.5, partner_shift=10.0, shifts=None):
        self.step = step
        self.end = end
        self.partner_shift = partner_shift
        self.shifts = shifts or {}
        self.codes = {"p": 0, "n": 0}
        self.cycles = 0

    def trip(self, code, partner):
        distance = code - 127.5
        level = self.step * distance + self.end * np.sign(distance) * max(0, abs(distance) - 124)
        if partner in (1, 255):
            level += np.sign(distance) * self.partner_shift
        return level + self.shifts.get((code, partner), 0.0)

    def set_code(self, kind, code):
        self.codes[kind] = code

    def cycle(self, level):
        self.cycles += 1
        return {"p": int(level > self.trip(self.codes["p"], self.codes["n"])), "n": 0}


class Record:
    def __init__(self):
        self.levels = []

    def add(self, level, codes, decisions):
        self.levels.append(level)


def search_all(session):
    record = Record()
    cycles = dac_ends.searches(session, record)
    found = {}
    for key, taken in cycles.items():
        levels = np.array(record.levels)[taken]
        decisions = [int(level > session.trip(*key)) for level in levels]
        found[key] = trim.threshold(levels, decisions).mv
    return found, record


def test_steps_of_a_known_trim():
    session = ModelSession(step=2.0, end=1.5)
    found, _ = search_all(session)
    figures = dac_ends.step_figures(found)
    assert figures["step_0_1_partner_128_mv"] == pytest.approx(3.5, abs=dac_ends.RESOLUTION_MV)
    assert figures["step_254_255_partner_1_mv"] == pytest.approx(3.5, abs=dac_ends.RESOLUTION_MV)
    assert figures["step_max_mv"] == pytest.approx(3.5, abs=dac_ends.RESOLUTION_MV)
    assert figures["threshold_0_partner_255_mv"] == pytest.approx(session.trip(0, 255),
                                                                  abs=dac_ends.RESOLUTION_MV)


@pytest.mark.parametrize("key, shift, name", [
    ((0, 255), -0.5, "step_0_1_partner_255_mv"),
    ((255, 1), 0.5, "step_254_255_partner_1_mv"),
])
def test_largest_step_found_at_either_end(key, shift, name):
    found, _ = search_all(ModelSession(shifts={key: shift}))
    figures = dac_ends.step_figures(found)
    assert figures["step_max_mv"] == pytest.approx(figures[name])
    assert figures[name] == pytest.approx(4.0, abs=dac_ends.RESOLUTION_MV)


def test_a_step_that_turns_back_is_the_smallest():
    session = ModelSession(shifts={(254, 128): 5.0})
    found, _ = search_all(session)
    figures = dac_ends.step_figures(found)
    assert figures["step_254_255_partner_128_mv"] < 0
    assert figures["step_min_mv"] == figures["step_254_255_partner_128_mv"]
    assert figures["step_253_254_partner_128_mv"] == pytest.approx(8.5,
                                                                   abs=dac_ends.RESOLUTION_MV)


def test_trip_points_far_outside_the_first_bracket_are_found():
    session = ModelSession(step=2.6, end=2.0, partner_shift=14.0)
    found, record = search_all(session)
    for key, level in found.items():
        assert level == pytest.approx(session.trip(*key), abs=dac_ends.RESOLUTION_MV)
    assert len(record.levels) <= dac_ends.MAX_CYCLES


def test_cycles_of_a_trim_near_its_guesses():
    _, record = search_all(ModelSession(step=1.8, end=0.8, partner_shift=5.0))
    assert len(record.levels) <= 80


def test_steps_need_every_trip_point():
    session = ModelSession()
    found, _ = search_all(session)
    del found[(253, 1)]
    with pytest.raises(MeasureError, match="253"):
        dac_ends.step_figures(found)


def test_partner_steps_refuse_codes_that_are_not_neighbours():
    with pytest.raises(MeasureError, match="neighbours"):
        trim.partner_steps({(0, 128): -300.0, (2, 128): -294.0}, [(0, 2, 128)])


def test_partner_steps_keep_the_partner_of_each_step():
    thresholds = {(0, 128): -300.0, (1, 128): -297.0, (0, 255): -310.0, (1, 255): -306.0}
    steps = trim.partner_steps(thresholds, [(0, 1, 128), (0, 1, 255)])
    assert steps == {(0, 1, 128): pytest.approx(3.0), (0, 1, 255): pytest.approx(4.0)}


def test_partner_steps_refuse_a_lost_threshold():
    with pytest.raises(MeasureError, match="nan"):
        trim.partner_steps({(0, 128): np.nan, (1, 128): -297.0}, [(0, 1, 128)])


def test_search_order_holds_every_code_once():
    assert sorted(dac_ends.ORDER) == sorted(dac_ends.searched_codes())
