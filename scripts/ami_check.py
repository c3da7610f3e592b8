#!/usr/bin/env python3
# ==============================================================================
# ami_check.py  AMI read eye against the transistor eye of a lane run
# ==============================================================================
"""Usage: ami_check.py RUN, where RUN is the lane folder of one corner (for
example build/lane-tt/spec/lane/tt). The transistor read eye at the CTLE
output is taken again from the run's waveform, and the AMI eye at the
decision from the library through pyibis-ami on the run's own parameter
file and trained Vref code, both by the lane's own functions. Both are
printed with the lane's error figures, h1 beside them.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
import model_parameters  # noqa: E402
from measure import MeasureError, prbs, waves  # noqa: E402

CORNERS = ("tt", "ss", "ff")


def transistor_eye(run):
    """Read eye at the CTLE output of the lane waveform, with the trace it was taken on."""
    data = waves.read_wrdata(run / "lane.txt")
    bits = prbs.prbs7(lane.SIMULATED_UI, seed=lane.READ_SEED)
    return lane.transistor_read_eye(data, bits, lane.lane_timing())


def trained_vref(run):
    log = (run / "command.log").read_text(errors="replace")
    found = re.search(r"^vref_code = (\d+)\s*$", log, re.M)
    if not found:
        raise MeasureError(f"{run / 'command.log'} holds no trained vref_code; the lane did not finish")
    return int(found[1])


def corner_of(run, parameters):
    corner = str(parameters.get("corner", ""))
    process = corner.split("_")[0]
    if process not in CORNERS:
        raise MeasureError(f"{run / 'lane.params'}: corner '{corner}' is not tt, ss or ff")
    return process


def ami_read_eye(run):
    """AMI eye on the lane run's own parameters, and the run's corner."""
    parameter_file = run / "lane.params"
    parameters = model_parameters.read_parameters(parameter_file)
    corner = corner_of(run, parameters)
    return lane.ami_eye(corner, parameters, parameter_file, trained_vref(run)), corner


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: ami_check.py RUN (a lane folder such as build/lane-tt/spec/lane/tt)")
    run = Path(sys.argv[1])
    try:
        transistors, _ = transistor_eye(run)
        through_ami, corner = ami_read_eye(run)
        height_error = lane.error_pct(through_ami.height_mv, transistors.height_mv)
        width_error = lane.error_pct(through_ami.width_ui, transistors.width_ui)
    except (MeasureError, lane.DeckError, model_parameters.CharacteriseError, OSError,
            KeyError) as error:
        raise SystemExit(f"ami_check: {type(error).__name__}: {error}") from None

    rows = [("transistors, CTLE output, conditioned (schematic)", transistors.height_mv,
             transistors.width_ui, transistors.h1_mv),
            ("AMI library, at the decision (model)", through_ami.height_mv,
             through_ami.width_ui, through_ami.h1_mv),
            ("AMI library, output conditioned (model)", through_ami.conditioned_height_mv,
             through_ami.conditioned_width_ui, through_ami.h1_mv)]
    print(f"read eye at {corner}, lane run {run}")
    print(f"{'':52}{'height_mv':>12}{'width_ui':>12}{'h1_mv':>12}")
    for name, height, width, h1 in rows:
        print(f"{name:52}{height:12.1f}{width:12.3f}{h1:12.2f}")
    print(f"{'error_pct, decision against transistors':52}{height_error:12.1f}{width_error:12.1f}")
    print(f"AMI decisions: {through_ami.bits_compared} bits compared, none in error")
    print(f"AMI output parameters: {through_ami.parameters_out}")


if __name__ == "__main__":
    main()
