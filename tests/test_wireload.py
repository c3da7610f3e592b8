# ==============================================================================
# test_wireload.py  tests of the wire-load report
# ==============================================================================

import importlib.util
import json
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "wireload.py"

specification = importlib.util.spec_from_file_location("wireload", SCRIPT)
wireload = importlib.util.module_from_spec(specification)
specification.loader.exec_module(wireload)

RL_DOUBLED = """\
rl ss cwire=3e-16: return_loss_db=10.41, return_loss_8ghz_db=10.41
rl ss cscale=0.9 cwire=3e-16 rscale=0.85: return_loss_db=12.8, return_loss_8ghz_db=12.8
rl ss cscale=1.1 cwire=3e-16 rscale=1.15: return_loss_db=9.95, return_loss_8ghz_db=9.95
rl ss cwire=3e-16 temp=0: return_loss_db=10.3, return_loss_8ghz_db=10.3
row return_loss, met on the schematic: 10.41 dB (at least 10) at ss cwire=3e-16
row return_loss_crossed_passives, missed on the schematic: 9.95 dB (at least 10) at ss \
cscale=1.1 cwire=3e-16 rscale=1.15
Not a sign-off. Schematic of rx_term; runs in build/x/spec
"""


def row_line(name, value, unit, bound, where, state=None):
    """A row line as signoff sim prints it; bound is ("at least", 10)."""
    if state is None:
        kind, limit = bound
        state = "met" if (value >= limit if kind == "at least" else value <= limit) else "missed"
    return (f"row {name}, {state} on the schematic: {value:g} {unit} "
            f"({bound[0]} {bound[1]:g}) at {where}")


def rl_text(wire, base, passives=(12.8, 11.0), temperature=10.9):
    lines = [f"rl ss cwire={wire}: return_loss_db={base}, return_loss_8ghz_db={base}"]
    lines += [f"rl ss cscale={c} cwire={wire} rscale={r}: return_loss_db={v}"
              for (c, r), v in zip([(0.9, 0.85), (1.1, 1.15)], passives)]
    lines.append(f"rl ss cwire={wire} temp=0: return_loss_db={temperature}")
    where = f"ss cwire={wire}"
    lines += [row_line("return_loss", base, "dB", ("at least", 10), where),
              row_line("return_loss_crossed_passives", min(passives), "dB", ("at least", 10),
                       where),
              row_line("return_loss_crossed_temperature", temperature, "dB", ("at least", 10),
                       where)]
    return "\n".join(lines) + "\n"


def ctle_text(corner, wire, figures):
    """Figure line and base rows of a ctle run with the given figures."""
    where = f"{corner} cwire={wire}"
    lines = [f"ctle {where}: " + ", ".join(f"{name}={value}" for name, value in figures.items())]
    if "ctle_cm_v" in figures:
        lines += [row_line("ctle_common_mode_low", figures["ctle_cm_v"], "V", ("at least", 0.4),
                           where),
                  row_line("ctle_common_mode_high", figures["ctle_cm_v"], "V", ("at most", 0.5),
                           where)]
    if "ctle_rout_ohm" in figures:
        lines.append(row_line("ctle_output_resistance", figures["ctle_rout_ohm"], "ohm",
                              ("at most", 200), where))
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def limits():
    specs, corners = wireload.read_configuration(ROOT / wireload.CONFIG)
    return wireload.limits_from(specs, corners)


# ------------------------------------------------------------------------------
# Figure lines
# ------------------------------------------------------------------------------

def test_figures_by_point():
    points = wireload.parse_figures(RL_DOUBLED, "rl", "ss", "0.3e-15")
    assert sorted(points) == ["", "cscale=0.9 rscale=0.85", "cscale=1.1 rscale=1.15", "temp=0"]
    assert points[""]["return_loss_db"] == pytest.approx(10.41)
    assert points["cscale=1.1 rscale=1.15"]["return_loss_db"] == pytest.approx(9.95)
    assert points["temp=0"]["return_loss_8ghz_db"] == pytest.approx(10.3)


def test_other_bench_lines_are_ignored():
    text = "ctle ss cwire=3e-16: ctle_rout_ohm=150\n" + RL_DOUBLED
    assert "ctle_rout_ohm" not in wireload.parse_figures(text, "rl", "ss", "3e-16")[""]


@pytest.mark.parametrize("line, words", [
    ("rl ss cwire=3e-16: return_loss_db=abc", "not a number"),
    ("rl ss cwire=3e-16: return_loss_db", "no figures"),
    ("rl ss cwire=3e-16: return_loss_db=10.4, return_loss_8ghz_db", "unparsed figure"),
    ("rl ss cwire=3e-16: return_loss_db=nan", "not finite"),
    ("rl ss cwire=3e-16 failed", "unparsed line"),
    ("rl ss cwire=3e-16: the command of bench rl exited with 1: rl: DeckError",
     "no figures: the command of bench rl exited with 1"),
    ("rl ss: return_loss_db=10.4", "override was not applied"),
    ("rl ss cwire=1.5e-16: return_loss_db=10.4", "is not 3e-16"),
])
def test_garbled_line_fails(line, words):
    with pytest.raises(wireload.FigureError, match=words):
        wireload.parse_figures(line + "\n", "rl", "ss", "3e-16")


def test_no_figure_line_fails():
    with pytest.raises(wireload.FigureError, match="no figure line"):
        wireload.parse_figures("row return_loss, met\nNot a sign-off.\n", "rl", "ss", "3e-16")


def test_point_printed_twice_fails():
    with pytest.raises(wireload.FigureError, match="twice"):
        wireload.parse_figures(RL_DOUBLED + RL_DOUBLED, "rl", "ss", "3e-16")


def test_row_states():
    rows = wireload.row_states(RL_DOUBLED)
    assert {name: row.state for name, row in rows.items()} == {
        "return_loss": "met", "return_loss_crossed_passives": "missed"}
    assert rows["return_loss_crossed_passives"].value == pytest.approx(9.95)
    assert rows["return_loss_crossed_passives"].text == "9.95 dB"


def test_row_states_not_measured_and_reported():
    text = ("row dac_step, not measured: 1 of 1 runs gave no value: at ss cwire=4.5e-16, "
            "the command of bench dac exited with 1\n"
            "row raw_offset, measured on the schematic: 105.73 mV (no limit) at ss\n")
    rows = wireload.row_states(text)
    assert (rows["dac_step"].state, rows["dac_step"].value) == ("not measured", None)
    assert (rows["raw_offset"].state, rows["raw_offset"].value) == ("measured", 105.73)


@pytest.mark.parametrize("line, words", [
    ("row return_loss, passed on the schematic: 10.4 dB", "unparsed row line"),
    ("row return_loss met: 10.4 dB", "unparsed row line"),
    ("row return_loss, met on the schematic", "no value"),
    ("row return_loss, met on the schematic: x dB (at least 10)", "not a number"),
])
def test_garbled_row_line_fails(line, words):
    with pytest.raises(wireload.FigureError, match=words):
        wireload.row_states(line + "\n")


def test_row_printed_twice_fails():
    line = row_line("return_loss", 10.4, "dB", ("at least", 10), "ss cwire=3e-16")
    with pytest.raises(wireload.FigureError, match="twice"):
        wireload.row_states(f"{line}\n{line}\n")


# ------------------------------------------------------------------------------
# Limits, states and moves
# ------------------------------------------------------------------------------

def test_limit_lookup(limits):
    height_ss = wireload.limits_for(limits, "lane.read_eye_height_mv", "ss")
    assert [(limit.name, limit.minimum) for limit in height_ss] == [("read_eye_height", 40)]
    assert wireload.limits_for(limits, "lane.read_eye_height_mv", "tt") == []

    window_tt = wireload.limits_for(limits, "window.window_min_ps", "tt")
    assert window_tt == []
    assert wireload.limit_text(wireload.limits_for(limits, "window.window_min_ps", "ff")) \
        == "at least 120"

    crossed = wireload.crossings(limits, "rl.return_loss_db", "ss")
    assert crossed == [("cscale", "rscale"), ("temp",)]
    assert [limit.name for limit in wireload.limits_for(limits, "rl.return_loss_db", "ss")] \
        == ["return_loss"]


@pytest.mark.parametrize("value, expected", [(0.45, "met"), (0.39, "missed"), (0.51, "missed")])
def test_common_mode_held_both_ways(limits, value, expected):
    held = wireload.limits_for(limits, "ctle.ctle_cm_v", "ff")
    assert wireload.limit_text(held) == "at least 0.4, at most 0.5"
    assert wireload.state(value, held) == expected


@pytest.mark.parametrize("value, expected", [(0.25, "met, stretch met"),
                                             (0.35, "met, stretch missed"),
                                             (0.50, "missed, stretch missed")])
def test_stretch_said_apart(limits, value, expected):
    held = wireload.limits_for(limits, "lane.rx_energy_pj_bit", "tt")
    assert wireload.limit_text(held) == "at most 0.45, stretch at most 0.3"
    assert wireload.state(value, held) == expected


def test_reported_and_missing(limits):
    raw = wireload.limits_for(limits, "offset.raw_mv", "tt")
    assert wireload.limit_text(raw) == "stretch reported"
    assert wireload.state(20.0, raw) == "reported"
    assert wireload.state(20.0, []) == "reported"
    assert wireload.state(None, raw) == "no figure"


@pytest.mark.parametrize("values", [[12.0, 10.0, 11.0], [10.0, 12.0, 11.0],
                                    [11.0, 12.0, 10.0]])
def test_worst_in_any_order(limits, values):
    at_least = wireload.limits_for(limits, "rl.return_loss_db", "ss", ("temp",))
    at_most = wireload.limits_for(limits, "ctle.ctle_rout_ohm", "ss", ("temp",))
    assert wireload.worst(values, at_least) == 10.0
    assert wireload.worst(values, at_most) == 12.0


def test_worst_of_nothing_and_both_ways(limits):
    assert wireload.worst([None, None], []) is None
    assert wireload.worst([], []) is None
    with pytest.raises(wireload.FigureError):
        wireload.worst([1.0, 2.0], wireload.limits_for(limits, "ctle.ctle_cm_v", "tt"))


@pytest.mark.parametrize("values", [[11.0, None, 10.0, 12.0], [None, 12.0, 10.0]])
def test_worst_with_a_point_left_out_is_none(limits, values):
    at_least = wireload.limits_for(limits, "rl.return_loss_db", "ss", ("temp",))
    assert wireload.worst(values, at_least) is None


def test_state_from_row_lines(limits):
    held = wireload.limits_for(limits, "rl.return_loss_db", "ss")
    met = wireload.row_states(row_line("return_loss", 10.4, "dB", ("at least", 10), "ss"))
    missed = wireload.row_states(row_line("return_loss", 9.6, "dB", ("at least", 10), "ss"))
    assert wireload.state(10.4, held, met) == "met"
    assert wireload.state(9.6, held, missed) == "missed"
    with pytest.raises(wireload.FigureError, match="is met by its row line and 9.6"):
        wireload.state(9.6, held, met)
    with pytest.raises(wireload.FigureError, match="is missed by its row line and 10.4"):
        wireload.state(10.4, held, missed)
    with pytest.raises(wireload.FigureError, match="return_loss has no row line"):
        wireload.state(10.4, held, {})


@pytest.mark.parametrize("nominal, doubled, change, percent", [
    (10.0, 12.0, 2.0, 20.0), (12.0, 10.0, -2.0, -16.667), (-5.0, -6.0, -1.0, -20.0)])
def test_move(nominal, doubled, change, percent):
    found = wireload.move(nominal, doubled)
    assert found == pytest.approx((change, percent), rel=1e-4)


def test_move_without_a_value():
    assert wireload.move(None, 3.0) == (None, None)
    assert wireload.move(0.0, 3.0) == (3.0, None)


# ------------------------------------------------------------------------------
# Runs and table
# ------------------------------------------------------------------------------

ROW_VALUE = re.compile(r"^row (\w+), (?:met|missed|measured) [^:]*: (\S+) .* at (.*)$")


def fake_run(out, bench, corner, wire, text, returncode=0, record=True, values=None):
    """Log, error file, run record and spec/values.csv of one run; the values
    default to those of the text's row lines."""
    folder, log, err, json_path = wireload.run_paths(out, bench, corner, wire)
    log.parent.mkdir(parents=True, exist_ok=True)
    if text is not None:
        log.write_text(text)
        if values is None:
            values = [ROW_VALUE.match(line).group(1, 3, 2) for line in text.splitlines()
                      if ROW_VALUE.match(line)]
    if values is not None:
        (folder / "spec").mkdir(parents=True, exist_ok=True)
        (folder / "spec" / "values.csv").write_text(
            "row,where,value,unit,netlist\n"
            + "".join(f"{row},{where},{value},,schematic\n" for row, where, value in values))
    err.write_text("ngspice: timestep too small\n" if returncode else "")
    if record:
        json_path.write_text(json.dumps({"returncode": returncode, "cpu_seconds": 12.0,
                                         "wall_seconds": 13.0}))


def collected(out, keys, limits=()):
    return {key: wireload.collect(*key, out, limits) for key in keys}


def test_collect_good_run(tmp_path):
    fake_run(tmp_path, "rl", "ss", "0.3e-15", rl_text("3e-16", 10.41), returncode=0)
    run = wireload.collect("rl", "ss", "0.3e-15", tmp_path)
    assert not run.failed and run.problems == [] and run.condition == "done"
    assert run.cpu_seconds == 12.0
    assert run.value("return_loss_db") == pytest.approx(10.41)
    assert run.rows["return_loss"].state == "met"


def test_collect_run_with_a_missed_row(tmp_path):
    fake_run(tmp_path, "rl", "ss", "0.3e-15", RL_DOUBLED, returncode=1)
    run = wireload.collect("rl", "ss", "0.3e-15", tmp_path)
    assert not run.failed and run.problems == []
    assert run.condition == "rows missed"
    assert [(name, row.text) for name, row in run.missed] == [
        ("return_loss_crossed_passives", "9.95 dB")]


@pytest.mark.parametrize("text, returncode, record, words", [
    (None, 0, True, "no output"),
    ("", 1, True, "no figure line"),
    (RL_DOUBLED.replace("10.41,", "x,", 1), 0, True, "not a number"),
    (RL_DOUBLED.replace("row return_loss_crossed_passives, missed", "row x, met"), 1, True,
     "no row missed"),
    (RL_DOUBLED, 0, True, "exited 0 with row return_loss_crossed_passives missed"),
    (RL_DOUBLED.replace(", missed on", ", passed on"), 1, True, "unparsed row line"),
    (RL_DOUBLED, 0, False, "no run record"),
])
def test_collect_failed_run(tmp_path, text, returncode, record, words):
    fake_run(tmp_path, "rl", "ss", "0.3e-15", text, returncode, record)
    run = wireload.collect("rl", "ss", "0.3e-15", tmp_path)
    assert run.failed and run.condition == "failed"
    assert any(words in problem for problem in run.problems)


@pytest.mark.parametrize("values, words", [
    ([("return_loss", "ss cwire=3e-16", 10.41)], "return_loss_crossed_passives: 9.95 on its "
                                                 "line is not in spec/values.csv"),
    ([("return_loss", "ss cwire=3e-16", 10.9),
      ("return_loss_crossed_passives", "ss cwire=3e-16", 9.95)], "return_loss: 10.41"),
    ([("return_loss", "ss cwire=3e-16", 10.41),
      ("return_loss_crossed_passives", "ss cwire=3e-16", 9.95),
      ("return_loss_crossed_temperature", "ss cwire=3e-16 temp=0", 10.3)],
     "return_loss_crossed_temperature is in spec/values.csv and has no row line"),
])
def test_row_lines_checked_against_values(tmp_path, values, words):
    fake_run(tmp_path, "rl", "ss", "0.3e-15", RL_DOUBLED, returncode=1, values=values)
    run = wireload.collect("rl", "ss", "0.3e-15", tmp_path)
    assert run.failed
    assert any(words in problem for problem in run.problems)


def test_collect_without_values_fails(tmp_path):
    fake_run(tmp_path, "rl", "ss", "0.3e-15", RL_DOUBLED, returncode=1)
    (wireload.run_paths(tmp_path, "rl", "ss", "0.3e-15")[0] / "spec" / "values.csv").unlink()
    run = wireload.collect("rl", "ss", "0.3e-15", tmp_path)
    assert run.failed
    assert any("values.csv not found" in problem for problem in run.problems)


def test_not_measured_rows_of_a_failed_run(tmp_path):
    text = ("dac ss cwire=4.5e-16: the command of bench dac exited with 1: dac: MeasureError\n"
            "row dac_step, not measured: 1 of 1 runs gave no value: at ss cwire=4.5e-16\n")
    fake_run(tmp_path, "dac", "ss", "0.45e-15", text, returncode=1)
    run = wireload.collect("dac", "ss", "0.45e-15", tmp_path)
    assert run.condition == "failed"
    assert [name for name, _ in run.missed] == ["dac_step"]
    assert not any("no row missed" in problem for problem in run.problems)


def test_collect_missing_figure(tmp_path):
    fake_run(tmp_path, "ctle", "ss", "0.3e-15", ctle_text("ss", "3e-16", {"ctle_cm_v": 0.45}))
    run = wireload.collect("ctle", "ss", "0.3e-15", tmp_path)
    assert not run.failed
    assert "ctle_rout_ohm not printed" in run.problems


def test_table_rows(tmp_path, limits):
    fake_run(tmp_path, "rl", "ss", "0.15e-15", rl_text("1.5e-16", 10.47, (12.9, 10.6)))
    fake_run(tmp_path, "rl", "ss", "0.3e-15", rl_text("3e-16", 10.41, (10.2, 12.8)))
    runs = collected(tmp_path, [("rl", "ss", "0.15e-15"), ("rl", "ss", "0.3e-15")])
    rows = {row["corner"]: row for row in wireload.table_rows(runs, limits, ["ss"],
                                                              "0.15e-15", "0.3e-15")
            if row["figure"] == "rl.return_loss_db"}
    assert sorted(rows) == ["ss", "ss, cscale and rscale crossed", "ss, temp crossed"]

    base = rows["ss"]
    assert (base["nominal"], base["doubled"]) == (10.47, 10.41)
    assert base["move"] == pytest.approx(-0.06)
    assert base["move_pct"] == pytest.approx(-0.573, abs=1e-3)
    assert base["limit"] == "at least 10"
    assert base["unit"] == "dB"

    # worst crossed point in either order
    crossed = rows["ss, cscale and rscale crossed"]
    assert (crossed["nominal"], crossed["doubled"]) == (10.6, 10.2)


def test_table_takes_missed_from_the_row_lines(tmp_path, limits):
    fake_run(tmp_path, "rl", "ss", "0.15e-15", rl_text("1.5e-16", 10.47, (12.9, 10.6)))
    fake_run(tmp_path, "rl", "ss", "0.3e-15", rl_text("3e-16", 10.41, (9.7, 12.8)),
             returncode=1)
    runs = collected(tmp_path, [("rl", "ss", "0.15e-15"), ("rl", "ss", "0.3e-15")])
    rows = {row["corner"]: row for row in wireload.table_rows(runs, limits, ["ss"],
                                                              "0.15e-15", "0.3e-15")}
    crossed = rows["ss, cscale and rscale crossed"]
    assert (crossed["nominal_state"], crossed["doubled_state"]) == ("met", "missed")
    assert rows["ss"]["doubled_state"] == "met"


def test_table_refuses_a_row_line_against_its_value(tmp_path, limits):
    text = rl_text("3e-16", 10.41).replace("row return_loss, met", "row return_loss, missed")
    fake_run(tmp_path, "rl", "ss", "0.3e-15", text, returncode=1)
    runs = collected(tmp_path, [("rl", "ss", "0.3e-15")])
    with pytest.raises(wireload.FigureError, match="return_loss is missed by its row line"):
        wireload.table_rows(runs, limits, ["ss"], "0.15e-15", "0.3e-15")


def test_crossed_point_without_its_figure_is_missing(tmp_path, limits):
    text = rl_text("3e-16", 10.41).replace("temp=0: return_loss_db=", "temp=0: other_db=")
    fake_run(tmp_path, "rl", "ss", "0.3e-15", text)
    runs = collected(tmp_path, [("rl", "ss", "0.3e-15")])
    rows = {row["corner"]: row for row in wireload.table_rows(runs, limits, ["ss"],
                                                              "0.15e-15", "0.3e-15")}
    temperature = rows["ss, temp crossed"]
    assert temperature["doubled"] is None and temperature["doubled_state"] == "missing"
    assert rows["ss, cscale and rscale crossed"]["doubled_state"] == "met"


def test_table_marks_a_failed_run(tmp_path, limits):
    fake_run(tmp_path, "rl", "ss", "0.15e-15", rl_text("1.5e-16", 10.47))
    fake_run(tmp_path, "rl", "ss", "0.3e-15", "", returncode=1)
    runs = collected(tmp_path, [("rl", "ss", "0.15e-15"), ("rl", "ss", "0.3e-15")])
    row = wireload.table_rows(runs, limits, ["ss"], "0.15e-15", "0.3e-15")[0]
    assert row["doubled"] is None and row["move"] is None
    assert (row["nominal_state"], row["doubled_state"]) == ("met", "failed")


def test_table_marks_a_missing_figure(tmp_path, limits):
    fake_run(tmp_path, "ctle", "tt", "0.15e-15",
             ctle_text("tt", "1.5e-16", {"ctle_cm_v": 0.45, "ctle_peaking_db": 7.1}))
    fake_run(tmp_path, "ctle", "tt", "0.3e-15",
             ctle_text("tt", "3e-16", {"ctle_cm_v": 0.46, "ctle_rout_ohm": 150}))
    runs = collected(tmp_path, [("ctle", "tt", "0.15e-15"), ("ctle", "tt", "0.3e-15")])
    rows = {(row["figure"], row["corner"]): row
            for row in wireload.table_rows(runs, limits, ["tt"], "0.15e-15", "0.3e-15")}
    rout = rows[("ctle.ctle_rout_ohm", "tt")]
    assert (rout["nominal_state"], rout["doubled_state"]) == ("missing", "met")
    peaking = rows[("ctle.ctle_peaking_db", "tt")]
    assert (peaking["unit"], peaking["limit"]) == ("dB", "none")
    assert peaking["nominal_state"] == "reported"
    assert peaking["doubled_state"] == "missing"
    assert wireload.unit_of("window_min_ps") == "ps" and wireload.unit_of("ctle_cm_v") == "V"
    assert wireload.unit_of("decision_errors") == "bits"


def test_error_and_bit_counts_are_in_the_table():
    for figure in ("lane.read_errors", "lane.read_bits", "lane.write_errors", "lane.write_bits",
                   "window.decision_errors"):
        assert figure in wireload.FIGURES


def test_longest_first_and_scan_at_ss():
    planned = wireload.run_list(wireload.BENCHES, wireload.CORNERS, "0.15e-15", "0.3e-15",
                                wireload.SCAN)
    assert len(planned) == 2 * 7 * 3 + 2 * len(wireload.SCAN_BENCHES)
    assert planned[0][0] == "lane" and planned[-1][0] == "rl"
    assert ("lane", "ss", "0.45e-15") in planned and ("offset", "ss", "0.45e-15") not in planned
    assert len(wireload.run_list(["rl"], ["tt"], "0.15e-15", "0.3e-15", ())) == 2


def test_scan_series_marks_missed_and_failed(tmp_path, limits):
    fake_run(tmp_path, "rl", "ss", "0.15e-15", rl_text("1.5e-16", 10.47))
    fake_run(tmp_path, "rl", "ss", "0.3e-15", rl_text("3e-16", 9.8), returncode=1)
    fake_run(tmp_path, "rl", "ss", "0.45e-15", "", returncode=1)
    wires = ("0.45e-15", "0.3e-15", "0.15e-15")
    runs = collected(tmp_path, [("rl", "ss", wire) for wire in wires])
    series, absent = wireload.scan_series(runs, limits, "rl.return_loss_db", wires)
    assert series == [(0.15e-15, 10.47, False), (0.3e-15, 9.8, True)]
    assert absent == [0.45e-15]


def test_collect_only_writes_page_and_plot(tmp_path):
    out = tmp_path / "runs"
    for wire, base in [("0.15e-15", 10.47), ("0.225e-15", 10.44), ("0.3e-15", 10.41),
                       ("0.45e-15", 10.35)]:
        fake_run(out, "rl", "ss", wire, rl_text(f"{float(wire):g}", base))
    doc, plot = tmp_path / "wireload.md", tmp_path / "wireload_ss.png"
    arguments = ["--collect", "--benches", "rl", "--corners", "ss", "--out", str(out),
                 "--doc", str(doc), "--plot", str(plot)]
    assert wireload.main(arguments) == 0
    text = doc.read_text()
    assert text.startswith("<!-- Generated by scripts/wireload.py")
    row = "| rl.return_loss_db | dB | ss | 10.47 | 10.41 | -0.06 | -0.6 | at least 10 | met | met |"
    assert row in text
    assert "| 0.45 | rl | done | 3 | none |" in text
    assert "| rl | ss | 0.45e-15 | done | 0 |" in text
    assert plot.stat().st_size > 10000

    # a missed row at one scan point
    fake_run(out, "rl", "ss", "0.225e-15", rl_text("2.25e-16", 9.9), returncode=1)
    assert wireload.main(arguments) == 1
    text = doc.read_text()
    assert "| 0.225 | rl | rows missed | 2 | return_loss 9.9 dB |" in text
    assert "| rl | ss | 0.225e-15 | rows missed | 1 |" in text
    assert "1 run printed its figures and missed a row" in text

    fake_run(out, "rl", "ss", "0.45e-15", "rl ss cwire=4.5e-16: return_loss_db=?\n")
    assert wireload.main(arguments) == 1
    assert "| rl | ss | 0.45e-15 | failed |" in doc.read_text()


# ------------------------------------------------------------------------------
# Figure lines cut by signoff sim
# ------------------------------------------------------------------------------

CUT_LINE = "dac tt cwire=3e-16: range_pos_mv=199.6, range_neg_mv=202.07 and 2 more\n"
DAC_LOG = ("range_pos_mv = 199.601\nrange_neg_mv = 202.072\nkickback_mv = 1.58508\n"
           "step_max_mv = 2.39\n")
DAC_VALUES = [("dac_range_positive", "tt cwire=3e-16", 199.601),
              ("dac_range_positive", "tt cscale=0.9 cwire=3e-16", 150.0),
              ("slicer_kickback", "tt cwire=3e-16", 1.58508)]


def write_command_log(folder, text, values=DAC_VALUES):
    logs = folder / "spec" / "dac" / "tt_cwire_3e-16"
    logs.mkdir(parents=True, exist_ok=True)
    (logs / "command.log").write_text(text)
    (folder / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        + "".join(f"{row},{where},{value},mV,schematic\n" for row, where, value in values))


def test_cut_line_completed_from_log(tmp_path, limits):
    write_command_log(tmp_path, "status: done\n" + DAC_LOG)
    points = wireload.parse_figures(CUT_LINE, "dac", "tt", "0.3e-15", tmp_path, limits)
    assert points[""]["kickback_mv"] == pytest.approx(1.58508)
    assert points[""]["range_pos_mv"] == pytest.approx(199.601)
    assert len(points[""]) == 4


@pytest.mark.parametrize("log, values, words", [
    (DAC_LOG + "cycles = 123\n", DAC_VALUES, "5 figures, the figure line 4"),
    (DAC_LOG.replace("step_max_mv = 2.39\n", ""), DAC_VALUES, "3 figures, the figure line 4"),
    (DAC_LOG.replace("199.601", "262.41"), DAC_VALUES,
     "range_pos_mv does not agree with the figure line"),
    (DAC_LOG + "kickback_mv = 1.6\n", DAC_VALUES, "kickback_mv printed twice"),
    (DAC_LOG, [("slicer_kickback", "tt cwire=3e-16", 2.1)],
     "kickback_mv does not agree with row slicer_kickback"),
    ("", DAC_VALUES, "0 figures"),
])
def test_cut_line_against_its_log_and_values(tmp_path, limits, log, values, words):
    write_command_log(tmp_path, log, values)
    with pytest.raises(wireload.FigureError, match=words):
        wireload.parse_figures(CUT_LINE, "dac", "tt", "0.3e-15", tmp_path, limits)


def test_cut_line_without_its_log_fails(tmp_path, limits):
    with pytest.raises(wireload.FigureError, match="no run folder"):
        wireload.parse_figures(CUT_LINE, "dac", "tt", "0.3e-15", None, limits)
    with pytest.raises(wireload.FigureError, match="command.log to complete it"):
        wireload.parse_figures(CUT_LINE, "dac", "tt", "0.3e-15", tmp_path, limits)
