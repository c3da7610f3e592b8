# ==============================================================================
# test_datasheet.py  tests of the datasheet table writer
# ==============================================================================

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "write_datasheet.py"
PAGE = ROOT / "doc" / "datasheet.md"

specification = importlib.util.spec_from_file_location("write_datasheet", SCRIPT)
datasheet = importlib.util.module_from_spec(specification)
specification.loader.exec_module(datasheet)

DatasheetError = datasheet.DatasheetError


@pytest.fixture
def sources(tmp_path):
    shutil.copytree(CASES / "datasheet_run", tmp_path / "run")
    for name in ("datasheet_budget.csv", "datasheet_wireload.md", "datasheet_pending"):
        shutil.copy(CASES / name, tmp_path / name)
    shutil.copy(PAGE, tmp_path / "datasheet.md")
    return datasheet.Sources(
        run=tmp_path / "run",
        budget=tmp_path / "datasheet_budget.csv",
        configuration=CASES / "datasheet_configuration.toml",
        pending=tmp_path / "datasheet_pending",
        wireload=tmp_path / "datasheet_wireload.md",
        page=tmp_path / "datasheet.md",
    )


def filled(sources, page=None):
    text = page if page is not None else Path(sources.page).read_text()
    return datasheet.fill(text, datasheet.Tables(sources).all())


def cells(text, first):
    found = [line for line in text.splitlines() if line.startswith(f"| {first} |")]
    assert len(found) == 1, f"{first} not found once"
    return [cell.strip() for cell in found[0].strip("|").split("|")]


def outside_markers(text):
    kept, inside = [], False
    for line in text.splitlines():
        if line.startswith("<!-- table "):
            inside = True
        elif line.startswith("<!-- end table "):
            inside = False
        elif not inside:
            kept.append(line)
    return kept


def replace(path, old, new):
    text = Path(path).read_text()
    assert old in text
    Path(path).write_text(text.replace(old, new))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_rows_carry_values_bits_kind_and_state(sources):
    text = filled(sources)
    assert cells(text, "`read_errors`")[3:] == ["0 in 144", "0 in 144", "1 in 140",
                                                "schematic", "spec/lane", "missed"]
    assert cells(text, "`training_time`")[3:7] == ["6,987", "7,011", "6,990", "model"]
    margin = cells(text, "`margin_1e12`")
    assert margin[2] == "at least 0.25 UI (stretch)"
    assert margin[6:] == ["model estimate", "spec/model", "stretch met"]
    assert cells(text, "`raw_offset`")[2::6] == ["reported, mV", "reported"]
    assert cells(text, "`flow_setup_slack`")[3:] == ["", "routed layout", "spec/flow",
                                                     "not measured"]


def test_crossed_row_shows_worst_point_in_either_order(sources):
    row = cells(filled(sources), "`return_loss_crossed_passives`")
    assert row[1].endswith(", worst crossing")
    assert row[3:6] == ["10.25", "10.75", ""]


def test_model_eye_is_an_estimate_with_noise_and_jitter(sources):
    text = filled(sources)
    assert cells(text, "Margin at 1e-12 (UI)")[1:] == ["0.3333"] * 3 + ["model estimate"]
    assert cells(text, "Noise assumed (mV rms)")[1:] == ["2", "2", "2", "model estimate"]
    assert cells(text, "Jitter assumed (UI rms)")[1:4] == ["0.01"] * 3


def test_budget_wireload_pending_and_run(sources):
    text = filled(sources)
    assert cells(text, "clk_buf")[1:] == ["pJ/bit", "0.08", "0.06", "schematic",
                                          "build/energy-CORNER"]
    assert cells(text, "offset.residual_mv")[2:5] == ["ss", "3.25", "6.5"]
    assert cells(text, "rl.return_loss_db")[2:7] == ["tt, cscale and rscale crossed",
                                                     "10.25", "9.75", "at least 10", "missed"]
    assert "offset.raw_mv" not in text
    assert cells(text, "`target_budget`")[1] == "the block-by-block budget is not run yet"
    assert "| SIGNOFF OPEN |" in text and "| 1 of 1 |" in text


def test_wireload_run_without_a_figure_is_the_tightest(sources):
    replace(sources.wireload, "| offset.residual_mv | mV | tt | 2.5 | 3 | +0.5 | +20.0 | at most 8 | "
            "met | met |", "| offset.residual_mv | mV | tt | 2.5 |  |  |  | at most 8 | met | failed |")
    text = filled(sources)
    assert cells(text, "offset.residual_mv")[2:7] == ["tt", "2.5", "", "at most 8", "failed"]


def test_wireload_state_of_no_kind_fails(sources):
    replace(sources.wireload, "at most 8 | met | met |", "at most 8 | met | lost |")
    with pytest.raises(DatasheetError, match="unknown state 'lost'"):
        filled(sources)


def test_prose_is_kept_and_a_second_fill_changes_nothing(sources):
    once = filled(sources)
    assert outside_markers(once) == outside_markers(Path(sources.page).read_text())
    assert filled(sources, once) == once
    assert f"from {datasheet.label(sources.run)} -->" in once


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("part", ["run/spec/values.csv", "run/report.json",
                                  "run/spec/model/ss/eye.log", "run/spec/lane/ff/command.log",
                                  "datasheet_budget.csv", "datasheet_wireload.md",
                                  "datasheet_pending"])
def test_missing_input_fails(sources, part):
    (Path(sources.page).parent / part).unlink()
    with pytest.raises(DatasheetError, match="not found"):
        filled(sources)


@pytest.mark.parametrize("part, old, new, message", [
    ("run/spec/values.csv", "residual_offset,ss,3.25", "residual_offset,ss,3.2x", "not a number"),
    ("run/spec/values.csv", "raw_offset,ff,130.0,mV,schematic", "raw_offset,ff", "unparsed"),
    ("run/spec/values.csv", "raw_offset,ff", "gain,ff", "gain"),
    ("run/report.json", '"verdict": "OPEN"', '"verdict": "GREEN"', "verdict"),
    ("run/spec/lane/ff/command.log", "read_bits = 140", "", "no read_bits"),
    ("run/spec/model/tt/eye.log", "noise_mv_rms = 2", "noise = 2", "no noise_mv_rms"),
    ("datasheet_budget.csv", "0.08,pJ/bit", "0.08 pJ,pJ/bit", "not a number"),
    ("datasheet_wireload.md", "at most 8 | met | met", "below 8 | met | met", "unparsed limit"),
    ("datasheet_pending", "target_budget                     the block-by-block budget is not "
     "run yet", "target_budget", "no reason"),
])
def test_garbled_input_fails(sources, part, old, new, message):
    replace(Path(sources.page).parent / part, old, new)
    with pytest.raises(DatasheetError, match=message):
        filled(sources)


def test_configuration_row_without_a_table_fails(sources, tmp_path):
    configuration = tmp_path / "configuration.toml"
    configuration.write_text(sources.configuration.read_text() + """
[[spec]]
name   = "mystery_gain"
figure = "ctle.mystery_gain_db"
min    = 1
about  = "A row that no table holds (schematic)"
""")
    sources.configuration = configuration
    with pytest.raises(DatasheetError, match="mystery_gain"):
        filled(sources)


# ------------------------------------------------------------------------------
# Markers
# ------------------------------------------------------------------------------

def test_page_marks_every_table_once(sources):
    text = PAGE.read_text()
    for name in datasheet.Tables(sources).all():
        assert text.count(f"<!-- table {name}: written by scripts/write_datasheet.py") == 1
        assert text.count(f"<!-- end table {name} -->") == 1


@pytest.mark.parametrize("old, new, message", [
    ("<!-- table pending: written by scripts/write_datasheet.py from signoff/pending -->\n", "",
     "table pending closes unopened"),
    ("<!-- end table wireload -->\n", "", "wireload has no closing marker"),
    ("<!-- end table pending -->\n", "", "pending has no closing marker"),
    ("<!-- table faults:", "<!-- table mistakes:", "no table is named mistakes"),
])
def test_broken_marker_fails(sources, old, new, message):
    replace(sources.page, old, new)
    with pytest.raises(DatasheetError, match=message):
        filled(sources)


def test_missing_marker_pair_fails(sources):
    text = Path(sources.page).read_text()
    start = text.index("<!-- table checks:")
    end = text.index("<!-- end table checks -->\n") + len("<!-- end table checks -->\n")
    with pytest.raises(DatasheetError, match="no marker for the tables checks"):
        filled(sources, text[:start] + text[end:])


def test_marker_of_another_script_is_left_alone(sources):
    other = ("<!-- table eye: written by scripts/plot_eye.py from a lane run -->\n| kept |\n"
             "<!-- end table eye -->\n")
    assert other in filled(sources, Path(sources.page).read_text() + other)


def test_failed_run_leaves_the_page_unwritten(tmp_path):
    page = tmp_path / "datasheet.md"
    shutil.copy(PAGE, page)
    assert datasheet.main(["--run", str(tmp_path / "no_run"), "--page", str(page)]) == 1
    assert page.read_text() == PAGE.read_text()
