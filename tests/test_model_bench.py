# ==============================================================================
# test_model_bench.py  parsing in the model bench and its parameter module
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import model_parameters  # noqa: E402
from model_parameters import CharacteriseError  # noqa: E402


# program output

def test_figures_of_reads_every_name():
    output = "status_done = 1\nnoise = text\nword_clocks = 6987\nclip = 0\n"
    found = model.figures_of(output, ["status_done", "word_clocks", "clip"], "train")
    assert found == {"status_done": 1.0, "word_clocks": 6987.0, "clip": 0.0}


def test_figures_of_refuses_a_missing_name():
    with pytest.raises(model.BenchError, match="word_clocks"):
        model.figures_of("status_done = 1\n", ["status_done", "word_clocks"], "train")


@pytest.mark.parametrize("value", ["6e3e2", "nan", "inf"])
def test_figures_of_refuses_a_garbled_number(value):
    with pytest.raises(model.BenchError):
        model.figures_of(f"word_clocks = {value}\n", ["word_clocks"], "train")


def test_missing_program_is_reported(tmp_path):
    with pytest.raises(model.BenchError, match="missing"):
        model.run_program([ROOT / "build" / "no_such_program"], tmp_path, "absent")


# slicer decision

def test_decision_follows_q_against_qb():
    assert model_parameters.q_decision("q_final = 0.699\nqb_final = 1e-5\n")
    assert not model_parameters.q_decision("q_final = 2e-5\nqb_final = 0.7\n")


@pytest.mark.parametrize("output", ["q_final = 0.35\nqb_final = 0.3502\n", "q_final = 0.7\n",
                                    "nothing printed\n"])
def test_decision_refuses_an_undecided_or_missing_output(output):
    with pytest.raises(CharacteriseError):
        model_parameters.q_decision(output)


# parameter file

def test_parameters_round_trip(tmp_path):
    written = {"corner": "ss", "vdd": 0.665, "vref_code_reference": 16,
               "pulse_response_mv": np.array([0.0, 1.5, -2.25])}
    path = tmp_path / "model.params"
    model_parameters.write_parameters(path, written)
    found = model_parameters.read_parameters(path)
    assert found["corner"] == "ss" and found["vdd"] == pytest.approx(0.665)
    assert found["vref_code_reference"] == 16
    assert found["pulse_response_mv"] == pytest.approx([0.0, 1.5, -2.25])


@pytest.mark.parametrize("text", ["vdd 0.7\n", "vdd =\n", "pulse = 1 x 3\n"])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "bad.params"
    path.write_text(text)
    with pytest.raises(CharacteriseError):
        model_parameters.read_parameters(path)


def test_pwl_bits_edges_sit_on_the_bit_boundaries():
    points = model_parameters.pwl_bits([0, 1, 1, 0], 100e-12, 62.5e-12, 0.7, 0.0).split()
    times = [float(value) for value in points[0::2]]
    levels = [float(value) for value in points[1::2]]
    assert levels[:3] == [0.0, 0.0, 0.7]
    assert times[1] == pytest.approx(162.5e-12 - 12.5e-12)
    assert times[4] == pytest.approx(287.5e-12 + 12.5e-12)


# training result

def trainer_output(**changes):
    trained = {name: 0.0 for name in model.TRAINER_FIGURES}
    trained.update(status_done=1.0, word_clocks=6987.0)
    trained.update(changes)
    return trained


def test_word_clocks_of_a_clean_training():
    figures = model.training_figures(trainer_output())
    assert figures["train_word_clocks"] == 6987
    assert figures["trainer_word_clocks"] == 6987


@pytest.mark.parametrize("changes", [{"status_done": 0.0}, {"status_fail": 1.0},
                                     {"status_timeout": 1.0}, {"errors_at_trained": 3.0}])
def test_word_clocks_withheld_from_a_failed_training(changes):
    figures = model.training_figures(trainer_output(**changes))
    assert "train_word_clocks" not in figures
    assert figures["trainer_word_clocks"] == 6987
