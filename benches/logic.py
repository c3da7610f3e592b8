# ==============================================================================
# logic.py  logic bench on the model and Icarus reset test
# ==============================================================================
"""Runs build/logic/logic_bench, the self-checking bench of the logic closed
around the C++ model, and the Icarus reset test build/logic/reset_test.vvp,
and prints their figures: failures and cases of the bench, one
case_<name>_failures line a case, and unknown_outputs of the reset test.

Run by signoff as a command bench with no corners. Every failure (a missing
program or parameter file, a crash, a line that is not `name = integer`, a
missing summary) ends with a message and exit 1.
"""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

LOGIC_BENCH = ROOT / "build" / "logic" / "logic_bench"
RESET_TEST = ROOT / "build" / "logic" / "reset_test.vvp"

# Model parameter sets of the typical and slow corners, and a channel whose
# read eye sits at the specification's limit
TYPICAL_PARAMETERS = ROOT / "ibis" / "gisdq_rx_tt.params"
SLOW_PARAMETERS = ROOT / "ibis" / "gisdq_rx_ss.params"
LIMIT_PARAMETERS = ROOT / "tests" / "cases" / "logic_limit_eye.params"

LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (-?[0-9]+)$")
CASE = re.compile(r"^case_([A-Za-z0-9_]+)_failures$")


class BenchError(Exception):
    pass


def parse_figures(text, program):
    """Every non-empty line must be `name = integer`; returns them in order."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise BenchError(f"{program}: line {number} is not 'name = integer': {line.strip()!r}")
        name = match.group(1)
        if name in figures:
            raise BenchError(f"{program}: {name} printed twice")
        figures[name] = int(match.group(2))
    return figures


def bench_summary(figures):
    """Checks the bench's summary against its case lines; returns (failures, cases, per case)."""
    for name in ("failures", "cases"):
        if name not in figures:
            raise BenchError(f"logic_bench: no {name} line in its output")
    per_case = {}
    for name, value in figures.items():
        match = CASE.match(name)
        if match:
            per_case[match.group(1)] = value
        elif name not in ("failures", "cases"):
            raise BenchError(f"logic_bench: unexpected figure {name}")
    if figures["cases"] != len(per_case):
        raise BenchError(f"logic_bench: cases = {figures['cases']} but "
                         f"{len(per_case)} case lines")
    if figures["failures"] != sum(per_case.values()):
        raise BenchError(f"logic_bench: failures = {figures['failures']} but the cases "
                         f"add up to {sum(per_case.values())}")
    if any(value < 0 for value in per_case.values()):
        raise BenchError("logic_bench: a negative failure count")
    return figures["failures"], figures["cases"], per_case


def run_program(arguments, log):
    """Runs a program; its output goes to `log`, and any trouble raises BenchError."""
    program = Path(arguments[0])
    if not program.is_file() or not os.access(program, os.X_OK):
        raise BenchError(f"{program} is missing; build it with make logic-build")
    try:
        done = subprocess.run([str(argument) for argument in arguments],
                              capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{program.name} did not start: {error}") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        message = (done.stderr or done.stdout).strip().splitlines()[-1:] or ["no message"]
        raise BenchError(f"{program.name} exited {done.returncode}: {message[0]}")
    return done.stdout


def reset_unknowns(folder):
    vvp = shutil.which("vvp")
    if vvp is None:
        raise BenchError("vvp (Icarus) is not on PATH")
    if not RESET_TEST.is_file():
        raise BenchError(f"{RESET_TEST} is missing; build it with make logic-build")
    figures = parse_figures(run_program([vvp, "-n", RESET_TEST], folder / "reset_test.log"),
                            "reset_test")
    if set(figures) != {"unknown_outputs"}:
        raise BenchError(f"reset_test: expected unknown_outputs alone, got {sorted(figures)}")
    return figures["unknown_outputs"]


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("not run by signoff: SIGNOFF_DIR unset")
    folder = Path(os.environ["SIGNOFF_DIR"])
    for parameters in (TYPICAL_PARAMETERS, SLOW_PARAMETERS, LIMIT_PARAMETERS):
        if not parameters.is_file():
            raise BenchError(f"model parameter file {parameters} is missing")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = run_program([LOGIC_BENCH, f"+typical={TYPICAL_PARAMETERS}",
                          f"+slow={SLOW_PARAMETERS}", f"+limit={LIMIT_PARAMETERS}"],
                         folder / "logic_bench.log")
    failures, cases, per_case = bench_summary(parse_figures(output, "logic_bench"))
    unknown = reset_unknowns(folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"unknown_outputs = {unknown}")
    for name, value in per_case.items():
        print(f"case_{name}_failures = {value}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"cpu_seconds = {cpu:.3g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
