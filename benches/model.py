# ==============================================================================
# model.py  corner characterisation, training and eye on the model
# ==============================================================================
"""Characterises the corner for the C++ model, trains the logic on it with
build/logic/train, and prints the model's read eye and 1e-12 margin from
build/model/eye.

train_word_clocks is printed only when training ends done, with no fail,
no time-out and no errors at the trained codes. Every failure (a missing
program or variable, a failed simulation, an output that cannot be parsed)
ends with a message and exit 1.
"""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from deck import DeckError  # noqa: E402
from measure import MeasureError  # noqa: E402
from model_parameters import (CharacteriseError, characterise, signoff_environment,  # noqa: E402
                              write_parameters)

TRAINER = ROOT / "build" / "logic" / "train"
EYE = ROOT / "build" / "model" / "eye"
TRAINER_SEED = 1
SLICERS = 8

TRAINER_FIGURES = (["status_done", "status_fail", "status_timeout", "word_clocks",
                    "errors_at_trained", "vref_code", "clip"]
                   + [f"offset_{i}" for i in range(SLICERS)]
                   + [f"h1_{i}" for i in range(SLICERS)])
EYE_FIGURES = ["eye_height_mv", "eye_width_ui", "unconditioned_height_mv",
               "unconditioned_width_ui", "margin_1e12_ui", "noise_mv_rms", "jitter_ui_rms"]

LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$")


class BenchError(Exception):
    pass


def figures_of(output, names, program):
    """`name = number` lines of a program's output; every name must be there."""
    found = {}
    for line in output.splitlines():
        match = LINE.match(line.strip())
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise BenchError(f"{program}: '{line.strip()}' is not a finite number")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{program}: no {', '.join(missing)} in its output")
    return found


def run_program(arguments, folder, name):
    program = Path(arguments[0])
    if not program.is_file() or not os.access(program, os.X_OK):
        raise BenchError(f"{program.relative_to(ROOT)} is missing; build it with make build")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    done = subprocess.run([str(argument) for argument in arguments], cwd=folder,
                          capture_output=True, text=True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        message = (done.stderr or done.stdout).strip().splitlines()[-1:] or ["no message"]
        raise BenchError(f"{program.name} exited {done.returncode}: {message[0]}")
    return done.stdout, cpu


def train(folder, parameter_file, trace):
    arguments = [TRAINER, f"+params={parameter_file}", f"+seed={TRAINER_SEED}"]
    if trace:
        arguments.append(f"+trace={trace}")
    output, cpu = run_program(arguments, folder, "train")
    return figures_of(output, TRAINER_FIGURES, "train"), cpu


def eye(folder, parameter_file, bathtub):
    output, cpu = run_program([EYE, parameter_file, f"--bathtub={bathtub}"], folder, "eye")
    return figures_of(output, EYE_FIGURES, "eye"), cpu


def training_figures(trained):
    """train_word_clocks only for a training that ended done, with no fail, no
    time-out and no errors at the trained codes. The trainer's own figures go
    out with a trainer_ prefix, so a failed training still shows its status
    and codes."""
    figures = {}
    good = (trained["status_done"] == 1 and trained["status_fail"] == 0
            and trained["status_timeout"] == 0 and trained["errors_at_trained"] == 0)
    if good:
        figures["train_word_clocks"] = trained["word_clocks"]
    for name in TRAINER_FIGURES:
        figures[f"trainer_{name}"] = trained[name]
    return figures


def main():
    environment = signoff_environment()
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("not run by signoff: SIGNOFF_DIR unset")
    folder = Path(os.environ["SIGNOFF_DIR"])
    parameters = characterise(environment, folder)
    parameter_file = folder / "model.params"
    write_parameters(parameter_file, parameters)

    # The training trace and the bathtub stay in the run folder for plots.
    trained, train_cpu = train(folder, parameter_file, folder / "training_trace.txt")
    opened, eye_cpu = eye(folder, parameter_file, folder / "bathtub.txt")

    figures = training_figures(trained)
    if "train_word_clocks" not in figures:
        print("model: training did not end done with no errors; train_word_clocks withheld",
              file=sys.stderr)
    figures["margin_1e12_ui"] = opened["margin_1e12_ui"]
    for name in ("eye_height_mv", "eye_width_ui", "unconditioned_height_mv",
                 "unconditioned_width_ui", "noise_mv_rms", "jitter_ui_rms"):
        figures[f"model_{name}"] = opened[name]
    figures["pulse_fit_residual_mv"] = parameters["pulse_fit_residual_mv"]
    figures["dip_fraction"] = parameters["dip_fraction"]
    figures["dip_time_constant_ps"] = parameters["dip_time_constant_s"] * 1e12
    for b in range(8):
        figures[f"trim_bit_mv_{b}"] = parameters[f"trim_bit_mv_{b}"]
    figures["trim_code_0_mv"] = parameters["trim_code_0_mv"]
    figures["trim_code_255_mv"] = parameters["trim_code_255_mv"]
    figures["vref_output_mv_per_code"] = parameters["vref_output_mv_per_code"]
    figures["sst_pullup_ohm"] = parameters["sst_pullup_ohm"]
    figures["sst_pulldown_ohm"] = parameters["sst_pulldown_ohm"]
    figures["characterise_cpu_seconds"] = parameters["cpu_seconds"]
    figures["cpu_seconds"] = parameters["cpu_seconds"] + train_cpu + eye_cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, CharacteriseError, DeckError, MeasureError, OSError, ValueError) as error:
        print(f"model: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
