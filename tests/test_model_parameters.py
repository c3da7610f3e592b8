# ==============================================================================
# test_model_parameters.py  trim search and trip prediction of the characterisation
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model_parameters  # noqa: E402
from model_parameters import CharacteriseError, predicted_trip, trip_point  # noqa: E402


class Comparator:
    """Ideal slicer that trips above `trip` mV and counts its decisions."""

    def __init__(self, trip):
        self.trip = trip
        self.inputs = []

    def __call__(self, input_mv):
        self.inputs.append(input_mv)
        return input_mv > self.trip


# trip search

def test_bracket_that_holds_costs_log2_of_width_over_resolution():
    slicer = Comparator(-297.3)
    found = trip_point(slicer, -316.0, -284.0, 4.0)
    assert abs(found - -297.3) <= 2.0
    assert len(slicer.inputs) == 3


def test_fine_resolution_about_the_centre():
    slicer = Comparator(5.7)
    found = trip_point(slicer, -16.0, 16.0, 2.0)
    assert abs(found - 5.7) <= 1.0
    assert len(slicer.inputs) == 4


@pytest.mark.parametrize("trip", [151.0, 90.0])
def test_bracket_that_misses_is_widened_and_still_finds_the_trip(trip):
    slicer = Comparator(trip)
    found = trip_point(slicer, 104.0, 136.0, 4.0)
    assert abs(found - trip) <= 2.0
    assert len(slicer.inputs) > 3
    # the widened bracket keeps the resolution
    assert min(abs(value - trip) for value in slicer.inputs) <= 4.0


def test_miss_above_widens_upward_and_below_downward():
    above, below = Comparator(140.0), Comparator(100.0)
    trip_point(above, 104.0, 136.0, 4.0)
    trip_point(below, 104.0, 136.0, 4.0)
    assert max(above.inputs) > 136.0 and min(above.inputs) >= 104.0
    assert min(below.inputs) < 104.0 and max(below.inputs) <= 136.0


def test_trip_in_the_last_step_of_a_bracket_counts_as_a_miss():
    slicer = Comparator(135.0)
    found = trip_point(slicer, 104.0, 136.0, 4.0)
    assert abs(found - 135.0) <= 2.0
    assert max(slicer.inputs) > 136.0


@pytest.mark.parametrize("answer", [True, False])
def test_slicer_that_never_changes_its_answer_fails(answer):
    with pytest.raises(CharacteriseError, match="no trip point"):
        trip_point(lambda input_mv: answer, 104.0, 136.0, 4.0)


def test_undecided_slicer_fails_the_search():
    def undecided(input_mv):
        return model_parameters.q_decision("q_final = 0.3500\nqb_final = 0.3502\n")

    with pytest.raises(CharacteriseError, match="undecided"):
        trip_point(undecided, 104.0, 136.0, 4.0)


# whole trim search

class Phase:
    """Ideal rx_phase whose sp slicer trips `centre` mV plus a binary trim of
    `lsb` mV a step, its low bits at `low_share` of their binary weight."""

    def __init__(self, centre=5.0, lsb=1.95, low_share=1.0):
        self.centre, self.lsb, self.low_share = centre, lsb, low_share
        self.code = None
        self.decisions = 0

    def trip(self, code):
        low = (code & 31) * self.lsb * self.low_share
        high = ((code & 0x60) + (code & 128) - 128) * self.lsb
        return self.centre + low + high

    def set_code(self, code):
        self.code = code

    def decides_one(self, input_mv):
        self.decisions += 1
        return input_mv > self.trip(self.code)


def test_search_finds_every_code_within_its_resolution_in_twenty_decisions():
    phase = Phase()
    found = model_parameters.trim_thresholds(phase)
    assert sorted(found) == sorted(model_parameters.model_fit.trim_codes(5))
    assert abs(found[128] - phase.trip(128)) <= 1.0
    for code in (0, 255, 159, 160, 192):
        assert abs(found[code] - phase.trip(code)) <= 2.0
    assert phase.decisions == 20


@pytest.mark.parametrize("change", [{"centre": 30.0}, {"lsb": 1.5}, {"low_share": 0.6},
                                    {"low_share": 1.4}])
def test_search_widens_a_missed_bracket_and_keeps_its_resolution(change):
    phase = Phase(**change)
    found = model_parameters.trim_thresholds(phase)
    assert abs(found[128] - phase.trip(128)) <= 1.0
    for code in (0, 255, 159, 160, 192):
        assert abs(found[code] - phase.trip(code)) <= 2.0
    assert phase.decisions > 20


def test_code_0_above_code_128_fails():
    phase = Phase(lsb=-1.95)
    with pytest.raises(CharacteriseError):
        model_parameters.trim_thresholds(phase)


# predicted trip points

def measured_thresholds():
    """Trip points (mV) bisected by the model bench at tt with 4.8 aF trim units
    (signoff sim model, schematic), midpoints of its last brackets."""
    return {128: 5.0, 0: -245.0, 255: 251.05, 159: 59.06, 160: 62.8, 192: 120.64}


def test_code_255_mirrors_code_0_by_127_steps_of_128():
    thresholds = {128: 5.0, 0: -251.0}
    assert predicted_trip(255, thresholds) == pytest.approx(5.0 + 256.0 * 127 / 128)


def test_low_bits_take_their_share_of_code_255():
    thresholds = {128: 5.0, 0: -251.0, 255: 259.0}
    expected = 5.0 + model_parameters.LOW_BITS_SHARE * 254.0 * 31 / 127
    assert predicted_trip(159, thresholds) == pytest.approx(expected)


def test_each_higher_bit_weighs_the_bits_below_it():
    thresholds = {128: 5.0, 0: -251.0, 255: 259.0, 159: 67.0}
    assert predicted_trip(160, thresholds) == pytest.approx(5.0 + 62.0 * 32 / 31)
    thresholds[160] = 70.0
    assert predicted_trip(192, thresholds) == pytest.approx(5.0 + (62.0 + 65.0) * 64 / 63)


def test_prediction_of_a_negative_transfer_keeps_its_sign():
    thresholds = {128: -5.0, 0: 251.0, 255: -259.0, 159: -67.0}
    assert predicted_trip(255, thresholds) < -250.0
    assert predicted_trip(159, thresholds) < -5.0
    assert predicted_trip(160, thresholds) < predicted_trip(159, thresholds)


def test_predictions_hold_on_the_measured_transfer():
    thresholds = measured_thresholds()
    half = model_parameters.TRIM_BRACKET_MV / 2
    for code in (255, 159, 160, 192):
        assert abs(predicted_trip(code, thresholds) - thresholds[code]) < half - 4.0


@pytest.mark.parametrize("code", [129, 130, 200, 64])
def test_no_prediction_for_a_code_outside_the_search(code):
    with pytest.raises(CharacteriseError):
        predicted_trip(code, measured_thresholds())


@pytest.mark.parametrize("code, found", [(192, {128: 5.0, 0: -251.0, 255: 259.0, 159: 67.0}),
                                         (255, {128: 5.0}), (159, {0: -251.0, 255: 259.0})])
def test_prediction_before_the_codes_it_needs_fails(code, found):
    with pytest.raises(CharacteriseError, match="predicted before"):
        predicted_trip(code, found)
