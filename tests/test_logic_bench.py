# ==============================================================================
# test_logic_bench.py  tests of the logic bench's output parsing
# ==============================================================================

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "logic.py"

specification = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic = importlib.util.module_from_spec(specification)
specification.loader.exec_module(logic)

KNOWN_OUTPUT = """case_registers_failures = 0
case_r1_same_sign_failures = 2
case_r7_inverted_ctle_failures = 1
cases = 3
failures = 3
"""


def test_known_output_gives_its_figures():
    failures, cases, per_case = logic.bench_summary(logic.parse_figures(KNOWN_OUTPUT, "bench"))
    assert failures == 3
    assert cases == 3
    assert per_case == {"registers": 0, "r1_same_sign": 2, "r7_inverted_ctle": 1}


def test_reset_test_line():
    assert logic.parse_figures("unknown_outputs = 7\n", "reset") == {"unknown_outputs": 7}


@pytest.mark.parametrize("line", [
    "cases = three",
    "cases = 3.5",
    "cases=3 extra",
    "case r1_same_sign: failed: OFFSET0",
    "failures = ",
])
def test_garbled_line_fails(line):
    with pytest.raises(logic.BenchError):
        logic.parse_figures(KNOWN_OUTPUT + line + "\n", "bench")


def test_repeated_figure_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_figures(KNOWN_OUTPUT + "cases = 3\n", "bench")


@pytest.mark.parametrize("dropped", ["cases = 3\n", "failures = 3\n"])
def test_missing_summary_fails(dropped):
    figures = logic.parse_figures(KNOWN_OUTPUT.replace(dropped, ""), "bench")
    with pytest.raises(logic.BenchError):
        logic.bench_summary(figures)


@pytest.mark.parametrize("summary", ["cases = 4\nfailures = 3\n", "cases = 3\nfailures = 2\n"])
def test_summary_against_cases_fails(summary):
    text = KNOWN_OUTPUT.replace("cases = 3\nfailures = 3\n", summary)
    with pytest.raises(logic.BenchError):
        logic.bench_summary(logic.parse_figures(text, "bench"))


def test_missing_program_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="missing"):
        logic.run_program([tmp_path / "logic_bench"], tmp_path / "log.txt")


def test_crashing_program_fails(tmp_path):
    program = tmp_path / "crash"
    program.write_text("#!/bin/sh\necho 'cases = 1'\nkill -SEGV $$\n")
    program.chmod(0o755)
    with pytest.raises(logic.BenchError, match="exited"):
        logic.run_program([program], tmp_path / "log.txt")


def test_bench_exits_1_without_its_programs(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    script = tmp_path / "logic.py"
    script.write_text(SCRIPT.read_text().replace(
        'ROOT = Path(__file__).resolve().parent.parent', f'ROOT = Path({str(tmp_path)!r})'))
    for name in ("ibis/gisdq_rx_tt.params", "ibis/gisdq_rx_ss.params",
                 "tests/cases/logic_limit_eye.params"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("corner = tt\n")
    done = subprocess.run([sys.executable, str(script)], env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "missing" in done.stderr
    assert done.stdout == ""


# The Icarus reset test must find an unknown output where one is planted: a
# copy of rtl/ loses the reset of one register that drives an output.
RESET_REMOVALS = {
    "errors": ("register_block.sv",
               "    if (!rst_ni || write_errors || errors_clear_i) begin",
               "    if (write_errors || errors_clear_i) begin"),
    "stream": ("tx_gearbox.sv",
               "    if (!read_ready_q) begin\n      later_q  <= '0;\n      stream_q <= '0;\n    end else if",
               "    if"),
    "sequencer": ("bringup_sequencer.sv",
                  "    if (!rst_ni) begin\n      state_q    <= StateIdle;",
                  "    if (1'b0) begin\n      state_q    <= StateIdle;"),
}


def reset_test_unknowns(rtl):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "Icarus (iverilog, vvp) is not on PATH"
    package = rtl / "gisdq_logic_pkg.sv"
    sources = [package] + sorted(p for p in rtl.glob("*.sv") if p != package)
    program = rtl / "reset_test.vvp"
    subprocess.run([iverilog, "-g2012", "-o", program, *sources, rtl / "bench" / "reset_test.sv"],
                   check=True, capture_output=True)
    done = subprocess.run([vvp, "-n", program], check=True, capture_output=True, text=True)
    return logic.parse_figures(done.stdout, "reset_test")["unknown_outputs"]


def test_reset_test_passes_the_logic(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    assert reset_test_unknowns(tmp_path / "rtl") == 0


@pytest.mark.parametrize("name", sorted(RESET_REMOVALS))
def test_reset_test_finds_a_missing_reset(tmp_path, name):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    file, old, new = RESET_REMOVALS[name]
    text = (rtl / file).read_text()
    assert text.count(old) == 1, f"{file} no longer holds the reset that this test removes"
    (rtl / file).write_text(text.replace(old, new))
    assert reset_test_unknowns(rtl) > 0
