# ==============================================================================
# test_datasheet.py  tests of the datasheet writer
# ==============================================================================

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "write_datasheet.py"

specification = importlib.util.spec_from_file_location("write_datasheet", SCRIPT)
datasheet = importlib.util.module_from_spec(specification)
specification.loader.exec_module(datasheet)

DatasheetError = datasheet.DatasheetError


@pytest.fixture
def sources(tmp_path):
    plots = tmp_path / "plots"
    plots.mkdir()
    for name, (_, needed, _) in datasheet.PLOTS.items():
        if needed:
            (plots / name).write_bytes(b"")
    run = tmp_path / "run"
    shutil.copytree(CASES / "datasheet_run", run)
    return datasheet.Sources(
        run=run,
        budget=CASES / "datasheet_budget.csv",
        configuration=CASES / "datasheet_configuration.toml",
        pending=CASES / "datasheet_pending",
        wireload=CASES / "datasheet_wireload.md",
        plots=plots,
        flow_page=tmp_path / "no_flow.md",
        budget_page=tmp_path / "no_budget.md",
        output=tmp_path / "doc" / "datasheet.md",
    )


def page(sources):
    return datasheet.Datasheet(sources).page()


def section(text, title):
    """Lines of one section, from its heading to the next heading."""
    lines = text.splitlines()
    start = lines.index(title)
    end = next((i for i in range(start + 1, len(lines)) if lines[i].startswith("#")),
               len(lines))
    return lines[start:end]


def table_row(lines, name):
    found = [line for line in lines if line.startswith(f"| `{name}` |")]
    assert len(found) == 1, f"{name} not found once"
    return [cell.strip() for cell in found[0].strip("|").split("|")]


def append(path, line):
    path.write_text(path.read_text() + line + "\n")


# ------------------------------------------------------------------------------
# Rows and tables
# ------------------------------------------------------------------------------

def test_error_row_lands_in_bit_table_with_kind_and_bits(sources):
    lines = section(page(sources), "### 5.1 Bit errors")
    cells = table_row(lines, "read_errors")
    assert cells[3:6] == ["0 in 144", "0 in 144", "1 in 140"]
    assert cells[6] == "schematic"
    assert cells[7] == "spec/lane"
    assert cells[8] == "missed"


def test_model_rows_land_in_model_table_with_their_kinds(sources):
    lines = section(page(sources), "### 5.6 Model and training")
    training = table_row(lines, "training_time")
    assert training[3:7] == ["6,987", "7,011", "6,990", "model"]
    margin = table_row(lines, "margin_1e12")
    assert margin[6] == "model estimate"
    assert margin[8] == "stretch met"
    assert margin[2] == "at least 0.25 UI (stretch)"


def test_flow_row_is_routed_layout_and_not_measured(sources):
    lines = section(page(sources), "## 8. Timing of the logic")
    cells = table_row(lines, "flow_setup_slack")
    assert cells[3] == ""
    assert cells[4] == "routed layout"
    assert cells[6] == "not measured"


def test_stretch_row_without_limit_is_reported(sources):
    cells = table_row(section(page(sources), "### 5.2 Read path"), "raw_offset")
    assert cells[2] == "reported, mV"
    assert cells[8] == "reported"


def test_unknown_row_fails(sources):
    append(sources.run / "spec" / "values.csv", "mystery_gain,tt,1.5,dB,schematic")
    with pytest.raises(DatasheetError, match="mystery_gain"):
        page(sources)


def test_configuration_row_without_a_table_fails(sources, tmp_path):
    configuration = tmp_path / "configuration.toml"
    configuration.write_text(sources.configuration.read_text() + """
[[spec]]
name   = "mystery_gain"
figure = "ctle.mystery_gain_db"
min    = 1
unit   = "dB"
about  = "A row that no table holds (schematic)"
""")
    sources.configuration = configuration
    with pytest.raises(DatasheetError, match="mystery_gain"):
        page(sources)


def test_about_without_kind_fails(sources, tmp_path):
    configuration = tmp_path / "configuration.toml"
    configuration.write_text(sources.configuration.read_text().replace(
        "resistors and capacitors crossed (schematic)", "resistors and capacitors crossed"))
    sources.configuration = configuration
    with pytest.raises(DatasheetError, match="no known kind"):
        page(sources)


def test_schematic_row_from_configured_netlist_fails(sources):
    values = sources.run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("residual_offset,tt,2.5,mV,schematic",
                                                 "residual_offset,tt,2.5,mV,configured"))
    with pytest.raises(DatasheetError, match="residual_offset"):
        page(sources)


def test_garbled_value_fails(sources):
    values = sources.run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("residual_offset,ss,3.25",
                                                 "residual_offset,ss,3.2x"))
    with pytest.raises(DatasheetError, match="not a number"):
        page(sources)


def test_short_value_line_fails(sources):
    append(sources.run / "spec" / "values.csv", "residual_offset,tt")
    with pytest.raises(DatasheetError, match="unparsed line"):
        page(sources)


def test_missing_values_file_fails(sources):
    (sources.run / "spec" / "values.csv").unlink()
    with pytest.raises(DatasheetError, match="values of the run not found"):
        page(sources)


def test_missing_report_fails(sources):
    (sources.run / "report.json").unlink()
    with pytest.raises(DatasheetError, match="report of the run not found"):
        page(sources)


def test_row_without_state_in_report_fails(sources):
    report = sources.run / "report.json"
    report.write_text(report.read_text().replace('"name": "residual_offset"',
                                                 '"name": "residual_offset_other"'))
    with pytest.raises(DatasheetError, match="no state for row residual_offset"):
        page(sources)


def test_missing_bit_count_fails(sources):
    log = sources.run / "spec" / "lane" / "ss" / "command.log"
    log.write_text(log.read_text().replace("read_bits = 144\n", ""))
    with pytest.raises(DatasheetError, match="no read_bits"):
        page(sources)


# ------------------------------------------------------------------------------
# Crossed rows
# ------------------------------------------------------------------------------

def test_crossed_row_gives_its_worst_point_at_each_corner(sources):
    cells = table_row(section(page(sources), "### 5.3 Input and CTLE"),
                      "return_loss_crossed_passives")
    assert cells[1].endswith("worst crossing")
    assert cells[3:6] == ["10.25", "10.75", ""]


@pytest.mark.parametrize("values", [(10.25, 12.5), (12.5, 10.25)])
def test_worst_against_minimum_is_least_in_both_orders(values):
    row = datasheet.Row("loss", "rl.loss_db", "Loss (schematic)", "schematic", "dB",
                        10, None, False)
    assert datasheet.worst_value(row, list(values)) == 10.25


@pytest.mark.parametrize("values", [(198.4, 146.5), (146.5, 198.4)])
def test_worst_against_maximum_is_greatest_in_both_orders(values):
    row = datasheet.Row("rout", "ctle.rout_ohm", "Rout (schematic)", "schematic", "ohm",
                        None, 200, False)
    assert datasheet.worst_value(row, list(values)) == 198.4


def test_worst_without_limit_fails():
    row = datasheet.Row("rout", "ctle.rout_ohm", "Rout (schematic)", "schematic", "ohm",
                        None, None, True)
    with pytest.raises(DatasheetError, match="no limit"):
        datasheet.worst_value(row, [1.0, 2.0])


# ------------------------------------------------------------------------------
# Model eye and bathtub
# ------------------------------------------------------------------------------

def test_bathtub_opening_known_answer():
    phases = [-0.5, -0.25, 0.0, 0.25, 0.5]
    levels = [-2.0, -10.0, -20.0, -6.0, -1.0]
    # left wall: -10 at -0.25 to -2 at -0.5; right wall: -20 at 0 to -6 at 0.25
    left = -0.25 + (-8.0 - -10.0) / (-2.0 - -10.0) * -0.25
    right = 0.0 + (-8.0 - -20.0) / (-6.0 - -20.0) * 0.25
    assert datasheet.bathtub_opening(phases, levels, -8) == pytest.approx(right - left, abs=1e-9)
    mirrored = [-level for level in reversed(phases)]
    assert datasheet.bathtub_opening(mirrored, list(reversed(levels)), -8) == pytest.approx(
        right - left, abs=1e-9)


def test_bathtub_closed_at_level_gives_zero():
    assert datasheet.bathtub_opening([-0.5, 0.0, 0.5], [-1.0, -5.0, -1.0], -6) == 0.0


def test_bathtub_without_a_wall_fails():
    with pytest.raises(DatasheetError, match="does not rise"):
        datasheet.bathtub_opening([-0.5, 0.0, 0.5], [-8.0, -20.0, -1.0], -6)


def test_model_table_reads_eye_and_bathtub(sources):
    lines = section(page(sources), "### 5.6 Model and training")
    opening_6 = next(line for line in lines if line.startswith("| Bathtub opening at 1e-6"))
    opening_9 = next(line for line in lines if line.startswith("| Bathtub opening at 1e-9"))
    assert opening_6.split("|")[2].strip() == "0.625"
    assert opening_9.split("|")[2].strip() == "0.4583"


def test_bathtub_from_another_run_fails(sources):
    eye = sources.run / "spec" / "model" / "ss" / "eye.log"
    eye.write_text(eye.read_text().replace("margin_1e12_ui = 0.333333", "margin_1e12_ui = 0.6"))
    with pytest.raises(DatasheetError, match="1e-12"):
        page(sources)


def test_noise_and_jitter_come_from_the_run(sources):
    for corner in ("tt", "ss", "ff"):
        folder = sources.run / "spec" / "model" / corner
        for name in ("eye.log", "model.params"):
            path = folder / name
            path.write_text(path.read_text().replace("noise_mv_rms = 2", "noise_mv_rms = 3")
                            .replace("jitter_ui_rms = 0.01", "jitter_ui_rms = 0.02"))
    text = page(sources)
    assert "assumes 3 mV rms noise and 0.02 UI rms random jitter" in text


def test_noise_differing_from_parameters_fails(sources):
    parameters = sources.run / "spec" / "model" / "tt" / "model.params"
    parameters.write_text(parameters.read_text().replace("noise_mv_rms = 2", "noise_mv_rms = 4"))
    with pytest.raises(DatasheetError, match="noise_mv_rms"):
        page(sources)


def test_garbled_eye_log_fails(sources):
    append(sources.run / "spec" / "model" / "ff" / "eye.log", "eye closed")
    with pytest.raises(DatasheetError, match="unparsed line"):
        page(sources)


# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------

def test_missing_budget_fails(sources, tmp_path):
    sources.budget = tmp_path / "budget.csv"
    with pytest.raises(DatasheetError, match="budget not found"):
        page(sources)


def test_budget_lands_in_its_tables(sources):
    lines = section(page(sources), "## 6. Energy and margin budget")
    assert "| clk_buf | pJ/bit | 0.08 | 0.06 | schematic | build/energy-CORNER |" in lines
    assert "| noise at 1e-12 | mV | -14 |  | model | build/model-CORNER |" in lines


@pytest.mark.parametrize("line, message", [
    ("tt,energy,clk_div2,0.0x,pJ/bit,schematic,build/energy-tt", "not a number"),
    ("tt,power,clk_div2,0.02,pJ/bit,schematic,build/energy-tt", "not energy or margin"),
    ("tt,energy,clk_div2,0.02,pJ/bit,layout,build/energy-tt", "not schematic or model"),
    ("tt,energy,clk_buf,0.08,pJ/bit,schematic,build/energy-tt", "given twice"),
    ("tt,energy,clk_div2", "unparsed line"),
])
def test_garbled_budget_fails(sources, tmp_path, line, message):
    budget = tmp_path / "budget.csv"
    budget.write_text(sources.budget.read_text() + line + "\n")
    sources.budget = budget
    with pytest.raises(DatasheetError, match=message):
        page(sources)


# ------------------------------------------------------------------------------
# Wire loads
# ------------------------------------------------------------------------------

def wireload_row(figure, corner, doubled, bounds):
    return datasheet.WireloadRow(figure, "mV", corner, doubled, doubled, "", "met", bounds)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_tightest_wireload_corner_in_both_orders(order):
    rows = [wireload_row("offset.residual_mv", "tt", 3.0, [("max", 8.0)]),
            wireload_row("offset.residual_mv", "ss", 6.5, [("max", 8.0)])]
    chosen = datasheet.tightest([rows[i] for i in order])
    assert [row.corner for row in chosen] == ["ss"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_tightest_against_minimum_in_both_orders(order):
    rows = [wireload_row("dac.range_pos_mv", "tt", 230.0, [("min", 200.0), ("min", 100.0)]),
            wireload_row("dac.range_pos_mv", "ss", 219.0, [("min", 200.0), ("min", 100.0)])]
    chosen = datasheet.tightest([rows[i] for i in order])
    assert [row.corner for row in chosen] == ["ss"]


def test_wireload_section_counts_rows_and_picks_worst(sources):
    lines = section(page(sources), "## 7. Wire loads")
    text = "\n".join(lines)
    assert "3 of the 5 table rows with a binding limit hold" not in text
    assert "4 of the 5 table rows with a binding limit hold" in text
    assert ("| rl.return_loss_db | dB | tt, cscale and rscale crossed | 10.25 | 9.75 | "
            "at least 10 | missed | schematic |") in lines
    assert "| offset.residual_mv | mV | ss | 3.25 | 6.5 | at most 8 | met | schematic |" in lines
    assert not any(line.startswith("| offset.raw_mv") for line in lines)


def test_garbled_wireload_line_fails(sources, tmp_path):
    wireload = tmp_path / "wireload.md"
    wireload.write_text(sources.wireload.read_text().replace(
        "| offset.raw_mv | mV | tt | 120 | 118 |", "| offset.raw_mv | mV | tt | 120 |"))
    sources.wireload = wireload
    with pytest.raises(DatasheetError, match="unparsed line"):
        page(sources)


def test_unknown_wireload_state_fails(sources, tmp_path):
    wireload = tmp_path / "wireload.md"
    wireload.write_text(sources.wireload.read_text().replace("| met | missed |", "| met | lost |"))
    sources.wireload = wireload
    with pytest.raises(DatasheetError, match="unknown state"):
        page(sources)


# ------------------------------------------------------------------------------
# Open items, ports, plots
# ------------------------------------------------------------------------------

def test_pending_items_appear_with_reasons(sources):
    lines = section(page(sources), "## 9. Open items")
    assert "| `gisdq:spec:flow_setup_slack` | no OpenROAD flow script yet |" in lines
    assert "| `gisdq:spec:read_errors` | one read error at ff in the typed run |" in lines
    assert "| `target_budget` | the block-by-block budget is not run yet |" in lines
    assert any("SIGNOFF OPEN" in line for line in lines)


def test_pending_line_without_reason_fails(sources, tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(sources.pending.read_text() + "target_lonely\n")
    sources.pending = pending
    with pytest.raises(DatasheetError, match="no reason"):
        page(sources)


def test_missing_pending_list_fails(sources, tmp_path):
    sources.pending = tmp_path / "pending"
    with pytest.raises(DatasheetError, match="pending list not found"):
        page(sources)


def test_port_without_description_fails(sources, tmp_path):
    top = tmp_path / "gisdq.sp"
    top.write_text(datasheet.Sources(run=tmp_path, budget=tmp_path).spice_top.read_text()
                   .replace("vdd_tx vddq_tx vss", "vdd_tx vddq_tx vss spare_in", 1))
    sources.spice_top = top
    with pytest.raises(DatasheetError, match="spare_in"):
        page(sources)


def test_ports_and_registers_from_the_tops(sources):
    text = page(sources)
    assert "| p0_0..p3_7 | 32 | input |" in text
    assert "| 0x08-0x0F | OFFSET0..7 | 7:0 | 128 | read/write |" in text
    assert "| 0x04 | TIMEOUT | 15:0 | 16,384 | read/write |" in text


def test_unknown_plot_fails(sources):
    (sources.plots / "mystery.png").write_bytes(b"")
    with pytest.raises(DatasheetError, match="mystery.png"):
        page(sources)


def test_plots_are_linked_from_the_page(sources):
    text = page(sources)
    assert "[../plots/read_eye_tt.png](../plots/read_eye_tt.png)" in text


def test_main_fails_plainly_on_missing_run(tmp_path, capsys):
    assert datasheet.main(["--run", str(tmp_path / "no_run"),
                           "--output", str(tmp_path / "datasheet.md")]) == 1
    assert "run folder not found" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()
