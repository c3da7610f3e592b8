# ==============================================================================
# test_budget.py  energy and margin budget on typed run files
# ==============================================================================

import csv
import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import budget
from measure.budget import BudgetError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

SCRIPT = ROOT / "scripts" / "budget.py"
specification = importlib.util.spec_from_file_location("budget_script", SCRIPT)
budget_script = importlib.util.module_from_spec(specification)
specification.loader.exec_module(budget_script)

PHASES = np.linspace(-0.5, 0.5, 65)


def triangle(height=200.0, left=0.5, right=0.5):
    """Opening falling linearly from `height` at phase 0 to zero at -left and +right."""
    slope = np.where(PHASES < 0, height / left, height / right)
    return np.maximum(height - slope * np.abs(PHASES), -height)


def place(root, layout, bench, corner, case, folder_corner=None):
    """Copies a case file as the command.log of a run in either layout."""
    name = folder_corner or corner
    if layout == "signoff":
        folder = root / "spec" / bench / name
    else:
        folder = root / f"{bench}-{corner}" / "spec" / bench / name
    folder.mkdir(parents=True)
    shutil.copy(CASES / case, folder / "command.log")
    return folder


# Readers

def test_figures_are_read_with_their_values():
    figures = budget.read_figures(CASES / "budget_offset.log")
    assert figures == {"residual_mv": 3.0, "residual_signed_mv": -3.0, "raw_mv": 120.0}


def test_a_garbled_line_fails_with_its_line_number():
    with pytest.raises(BudgetError, match="budget_garbled.log:2"):
        budget.read_figures(CASES / "budget_garbled.log")


@pytest.mark.parametrize("text, message", [
    ("", "no figures"),
    ("kickback_mv = 1.5\nkickback_mv = 1.6\n", "printed twice"),
    ("kickback_mv = nan\n", "not finite"),
    ("kickback_mv = 1.5mV\n", "not a number"),
])
def test_empty_repeated_or_unreadable_figures_fail(tmp_path, text, message):
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(BudgetError, match=message):
        budget.read_figures(path)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(BudgetError, match="cannot read"):
        budget.read_figures(tmp_path / "command.log")


@pytest.mark.parametrize("layout", ["signoff", "wireload"])
def test_both_layouts_and_a_parameter_suffix_are_found(tmp_path, layout):
    folder = place(tmp_path, layout, "dac", "ss", "budget_dac.log", "ss_cwire_1.5e-16")
    place(tmp_path, layout, "dac", "tt", "budget_dac.log")
    assert budget.run_folder(tmp_path, "dac", "ss") == folder
    assert budget.run_folder(folder, "dac", "ss") == folder


def test_a_missing_ambiguous_or_unfinished_run_fails(tmp_path):
    with pytest.raises(BudgetError, match="no dac run at tt"):
        budget.run_folder(tmp_path, "dac", "tt")
    place(tmp_path, "signoff", "dac", "tt", "budget_dac.log")
    place(tmp_path, "signoff", "dac", "tt", "budget_dac.log", "tt_cwire_3e-16")
    with pytest.raises(BudgetError, match="2 dac runs"):
        budget.run_folder(tmp_path, "dac", "tt")
    (tmp_path / "spec" / "lane" / "ff").mkdir(parents=True)
    with pytest.raises(BudgetError, match="did not finish"):
        budget.run_folder(tmp_path, "lane", "ff")
    folder = place(tmp_path, "signoff", "offset", "ss", "budget_offset.log")
    with pytest.raises(BudgetError, match="not at tt"):
        budget.run_folder(folder, "offset", "tt")


def test_a_figure_that_was_not_printed_fails(tmp_path):
    place(tmp_path, "signoff", "dac", "tt", "budget_offset.log")
    with pytest.raises(BudgetError, match="kickback_mv not printed"):
        budget.bench_figures(tmp_path, "dac", "tt", ["kickback_mv"])


# Energy

def energy_case(lane_case="budget_lane.log"):
    return (budget.read_figures(CASES / "budget_energy.log"),
            budget.read_figures(CASES / lane_case))


def test_block_sums_against_the_lane():
    energies = budget.energy_budget(*energy_case())
    assert energies.sums["rx"] == pytest.approx(0.170)
    assert energies.sums["tx"] == pytest.approx(0.020)
    assert energies.sums["term"] == pytest.approx(0.160)
    assert energies.difference_pct("rx") == pytest.approx(-2.857, abs=1e-3)
    assert energies.difference_pct("term") == pytest.approx(6.667, abs=1e-3)
    assert energies.closure_pct("rx") == pytest.approx(0.294, abs=1e-3)
    assert energies.closure_pct("tx") == pytest.approx(0.5)
    assert budget.energy_breaches(energies) == []


def test_a_sum_beyond_the_tolerance_is_a_breach():
    energies = budget.energy_budget(*energy_case("budget_lane_breach.log"))
    breaches = budget.energy_breaches(energies)
    assert len(breaches) == 1
    assert "receiver" in breaches[0] and "-12.8 %" in breaches[0] and "10 %" in breaches[0]


def test_energy_outside_the_blocks_beyond_its_share_is_a_breach():
    bench, lane = energy_case()
    bench["tx_other_pj_bit"] = 0.0003
    breaches = budget.energy_breaches(budget.energy_budget(bench, lane))
    assert len(breaches) == 1 and "transmitter" in breaches[0] and "+1.50 %" in breaches[0]


def test_a_block_of_negative_energy_or_a_missing_block_fails():
    bench, lane = energy_case()
    bench["rx_slicer_pj_bit"] = -0.03
    with pytest.raises(BudgetError, match="rx_slicer.*sign"):
        budget.energy_budget(bench, lane)
    bench, lane = energy_case()
    del bench["tx_mux84_pj_bit"]
    with pytest.raises(BudgetError, match="tx_mux84_pj_bit missing"):
        budget.energy_budget(bench, lane)
    bench, lane = energy_case()
    del bench["rx_other_pj_bit"]
    with pytest.raises(BudgetError, match="rx_other_pj_bit missing"):
        budget.energy_budget(bench, lane)
    bench, lane = energy_case()
    del lane["term_energy_pj_bit"]
    with pytest.raises(BudgetError, match="lane: term_energy_pj_bit missing"):
        budget.energy_budget(bench, lane)


# Margin

def test_q_gives_1e12():
    from math import erfc, sqrt
    assert 0.5 * erfc(budget.Q_1E12 / sqrt(2)) == pytest.approx(1e-12, rel=0.01)


def test_margin_of_a_triangular_eye():
    margin = budget.margin_budget(200.0, 3.0, 1.5, 0.05, 2.0, 0.01, (PHASES, triangle(), 0.0))
    values = {term.item: term.value_mv for term in margin.terms}
    q = budget.Q_1E12
    assert margin.half_eye_mv == 100.0
    assert values["residual_offset"] == 3.0 and values["kickback"] == 1.5
    assert values["reconnect_dip"] == pytest.approx(5.0)
    assert values["noise"] == pytest.approx(2 * q)
    assert values["jitter"] == pytest.approx(200 * q * 0.01, rel=1e-6)
    assert margin.remainder_mv == pytest.approx(100 - 3 - 1.5 - 5 - 4 * q, rel=1e-6)
    vertical = 3 + 1.5 + 5 + 2 * q
    assert margin.width_ui == pytest.approx(2 * 0.5 * (1 - vertical / 100) - 0.02 * q, rel=1e-6)


@pytest.mark.parametrize("left, right", [(0.25, 0.5), (0.5, 0.25)])
def test_jitter_takes_the_steeper_side_in_either_order(left, right):
    loss = budget.jitter_loss_mv(PHASES, triangle(200, left, right), 0.0, 0.01)
    assert loss == pytest.approx(200 / 0.25 * budget.Q_1E12 * 0.01 / 2, rel=1e-6)


def test_width_is_zero_when_the_terms_close_the_eye():
    assert budget.span_ui(PHASES, triangle(), 0.0, 100.5) == 0.0
    assert budget.span_ui(PHASES, triangle(), 0.0, 50.0) == pytest.approx(0.5)


@pytest.mark.parametrize("arguments, message", [
    ((200.0, -3.0, 1.5, 0.05), "residual_mv"),
    ((200.0, 3.0, -1.5, 0.05), "kickback_mv"),
    ((200.0, 3.0, 1.5, -0.05), "dip_fraction"),
    ((-20.0, 3.0, 1.5, 0.05), "closed"),
])
def test_a_swapped_sign_of_a_term_fails(arguments, message):
    with pytest.raises(BudgetError, match=message):
        budget.margin_budget(*arguments, 2.0, 0.01, (PHASES, triangle(), 0.0))


def test_a_profile_short_of_the_jitter_span_fails():
    with pytest.raises(BudgetError, match="does not cover"):
        budget.jitter_loss_mv(PHASES, triangle(), 0.46, 0.01)


# Script

def script_layout(root, lane_case="budget_lane.log", dac_case="budget_dac.log"):
    place(root / "energy", "wireload", "energy", "tt", "budget_energy.log")
    place(root / "lane", "signoff", "lane", "tt", lane_case, "tt_cwire_1.5e-16")
    place(root / "runs", "wireload", "offset", "tt", "budget_offset.log")
    place(root / "runs", "wireload", "dac", "tt", dac_case)
    place(root / "runs", "wireload", "model", "tt", "budget_model.log")
    return ["--corners", "tt", "--energy-root", str(root / "energy"),
            "--lane-root", str(root / "lane"), "--runs-root", str(root / "runs"),
            "--out", str(root / "out")]


@pytest.fixture
def triangle_lane(monkeypatch):
    monkeypatch.setattr(budget_script, "lane_profile",
                        lambda folder, height, bits: (PHASES, triangle(height), 0.0))


def test_script_writes_the_table_and_its_rows(tmp_path, triangle_lane, capsys):
    assert budget_script.main(script_layout(tmp_path)) == 0
    with open(tmp_path / "out" / "budget.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert list(rows[0]) == ["corner", "section", "item", "value", "unit", "kind", "run"]
    found = {row["item"]: row for row in rows}
    assert float(found["rx_blocks_sum"]["value"]) == pytest.approx(0.170)
    assert found["rx_lane"]["run"].endswith("spec/lane/tt_cwire_1.5e-16")
    assert found["kickback"]["run"].endswith("dac-tt/spec/dac/tt")
    assert found["noise"]["kind"] == "model" and found["residual_offset"]["kind"] == "schematic"
    assert {row["section"] for row in rows} == {"energy", "margin"}
    assert "## 1. Energy" in (tmp_path / "out" / "budget.md").read_text()
    assert "remainder at 1e-12" in capsys.readouterr().out


def test_script_fails_on_a_breach_after_writing_the_table(tmp_path, triangle_lane, capsys):
    assert budget_script.main(script_layout(tmp_path, lane_case="budget_lane_breach.log")) == 1
    assert (tmp_path / "out" / "budget.csv").is_file()
    assert "beyond the 10 % tolerance" in capsys.readouterr().err


def test_script_fails_on_a_swapped_or_missing_input(tmp_path, triangle_lane, capsys):
    assert budget_script.main(script_layout(tmp_path, dac_case="budget_dac_swapped.log")) == 1
    assert "swapped sign" in capsys.readouterr().err
    shutil.rmtree(tmp_path / "runs" / "model-tt")
    assert budget_script.main(script_layout(tmp_path / "second")) == 0
    arguments = script_layout(tmp_path / "third")
    shutil.rmtree(tmp_path / "third" / "runs" / "model-tt")
    assert budget_script.main(arguments) == 1
    assert "no model run at tt" in capsys.readouterr().err


def test_script_rejects_an_unknown_corner(capsys):
    assert budget_script.main(["--corners", "nokit"]) == 2
    assert "tt ss ff" in capsys.readouterr().err


def test_missing_runs_are_listed_for_make(tmp_path, capsys):
    arguments = script_layout(tmp_path)
    shutil.rmtree(tmp_path / "runs" / "dac-tt")
    (tmp_path / "runs" / "model-tt" / "spec" / "model" / "tt" / "command.log").unlink()
    assert budget_script.main(arguments + ["--missing"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [f"dac tt {tmp_path / 'runs'}", f"model tt {tmp_path / 'runs'}"]
