# ==============================================================================
# test_logic_bench.py  tests of the logic bench's output parsing
# ==============================================================================

import importlib.util
import os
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
