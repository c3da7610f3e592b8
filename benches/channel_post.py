#!/usr/bin/env python3
# ==============================================================================
# channel_post.py  ladder pulse response against the scikit-rf line
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np
import skrf
from skrf.media import DistributedCircuit
from skrf.network import a2s

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.waves import read_wrdata  # noqa: E402

CHANNEL_FILE = ROOT / "benches" / "parts" / "channel.sp"
PULSE_FILE = "channel_pulse.txt"
PULSE_COLUMNS = ("time", "v(source)", "v(near)")
TOUCHSTONE_FILE = "gisdq_channel.s2p"

TERMINATION = 50.0
REFERENCE_FREQUENCY = 1e9
TIME_STEP = 0.1e-12
PERIOD_MINIMUM = 100e-9
TOUCHSTONE_STEP = 10e6
TOUCHSTONE_POINTS = 4000

CONSTANTS = ("r_dc", "r_skin", "f_skin_low", "g_diel", "f_diel_low",
             "f_diel_high", "l_line", "c_line", "flight")

class InputError(Exception):
    pass


# ------------------------------------------------------------------------------
# Line constants
# ------------------------------------------------------------------------------

def plain_number(text):
    """A .param value written as a plain number, else None (expressions and
    unit suffixes are not read, so the constants must be written plainly)."""
    try:
        value = float(text.strip())
    except ValueError:
        return None
    return value if np.isfinite(value) else None


def read_constants(path=CHANNEL_FILE):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: channel netlist not found")

    # Plain-number .param lines of the channel subcircuit only
    constants = {}
    inside = False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                break
            inside = len(words) > 1 and words[1].lower() == "channel"
            continue
        if keyword == ".ends" and inside:
            break
        if inside and keyword == ".param":
            name, _, value = line.split(None, 1)[1].partition("=")
            number = plain_number(value)
            if number is not None:
                constants[name.strip().lower()] = number

    missing = [name for name in CONSTANTS if name not in constants]
    if missing:
        raise InputError(f"{path}: channel constants missing: {', '.join(missing)}")
    for name in CONSTANTS:
        if constants[name] < 0 or not np.isfinite(constants[name]):
            raise InputError(f"{path}: channel constant {name} is not a non-negative number")
    if constants["f_skin_low"] <= 0:
        raise InputError(f"{path}: f_skin_low must be positive")
    if not 0 < constants["f_diel_low"] < constants["f_diel_high"]:
        raise InputError(f"{path}: dielectric band f_diel_low..f_diel_high is empty")
    if constants["l_line"] <= 0 or constants["c_line"] <= 0:
        raise InputError(f"{path}: l_line and c_line must be positive")
    return constants


# ------------------------------------------------------------------------------
# Distributed line
# ------------------------------------------------------------------------------

def series_impedance(frequency, constants):
    # The closed forms are singular at DC, so 1 Hz stands in for it.
    s = 2j * np.pi * np.maximum(frequency, 1.0)
    root = np.sqrt(s)
    omega_low = 2 * np.pi * constants["f_skin_low"]

    # Skin: R and X both r_skin*sqrt(f/1 GHz) well above f_skin_low
    onset = np.arctan(np.sqrt(s / omega_low))
    skin = (np.pi * constants["r_skin"] * root
            / (2 * np.sqrt(np.pi * REFERENCE_FREQUENCY) * onset))
    return constants["r_dc"] + skin + s * constants["l_line"]


def shunt_admittance(frequency, constants):
    s = 2j * np.pi * np.maximum(frequency, 1.0)
    omega_low = 2 * np.pi * constants["f_diel_low"]
    omega_high = 2 * np.pi * constants["f_diel_high"]

    # Dielectric: G is g_diel*f/1 GHz inside the band (wideband Debye form)
    dielectric = (2 * constants["g_diel"] / (np.pi * 2 * np.pi * REFERENCE_FREQUENCY)
                  * s * np.log((omega_high + s) / (omega_low + s)))
    return s * constants["c_line"] + dielectric


def channel_network(frequency, constants):
    """Two-port of the channel at 50 ohm, port 1 at near and port 2 at far."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    grid = skrf.Frequency.from_f(np.maximum(frequency, 1.0), unit="hz")
    omega = grid.w

    # Lossy section, with the totals as constants of a 1 m line
    impedance = series_impedance(grid.f, constants)
    admittance = shunt_admittance(grid.f, constants)
    lossy = DistributedCircuit(grid, R=impedance.real, L=impedance.imag / omega,
                               G=admittance.real, C=admittance.imag / omega).line(1, unit="m")

    # Lossless flight delay behind it
    flight = DistributedCircuit(grid, L=TERMINATION * constants["flight"],
                                C=constants["flight"] / TERMINATION).line(1, unit="m")

    # Both lines stay at their own characteristic impedance and are cascaded
    # as ABCD matrices, because renormalising the lossy line to 50 ohm on the
    # million-point pulse grid costs skrf 20 s against 5 s this way.
    chain = lossy.a @ flight.a
    return skrf.Network(frequency=grid, s=a2s(chain, TERMINATION), z0=TERMINATION,
                        name="gisdq_channel")


def transfer(frequency, constants):
    """Receiving-end voltage over source voltage, 50 ohm at both ends."""
    return channel_network(frequency, constants).s[:, 0, 1] / 2


def insertion_loss_db(frequency, constants):
    return -20 * np.log10(2 * np.abs(transfer(frequency, constants)))


def write_touchstone(path, constants):
    network = channel_network(TOUCHSTONE_STEP * np.arange(1, TOUCHSTONE_POINTS + 1), constants)
    network.comments = ("gisdq channel, package and board trace as a distributed RLGC line\n"
                        "port 1 controller pad (near), port 2 DRAM pad (far), pads apart\n"
                        "constants of benches/parts/channel.sp")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    network.write_touchstone(path.stem, dir=path.parent, skrf_comment=False)
    return path


# ------------------------------------------------------------------------------
# Simulated pulse
# ------------------------------------------------------------------------------

def read_pulse(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: pulse response not found (did the deck run?)")

    try:
        columns = read_wrdata(path, PULSE_COLUMNS)
    except MeasureError as error:
        raise InputError(str(error)) from None
    if sorted(columns) != sorted(PULSE_COLUMNS):
        raise InputError(f"{path}: expected columns {' '.join(PULSE_COLUMNS)}, "
                         f"found {' '.join(columns)}")
    if len(columns["time"]) < 100:
        raise InputError(f"{path}: expected at least 100 rows of 3 numbers")

    time, source, near = (columns[name] for name in PULSE_COLUMNS)
    if time[0] != 0 or np.any(np.diff(time) < 0):
        raise InputError(f"{path}: time must start at 0 and never fall")
    peak = np.max(np.abs(source))
    if peak == 0:
        raise InputError(f"{path}: the source never moves")
    if abs(source[-1]) > 1e-6 * peak:
        raise InputError(f"{path}: the source pulse has not ended by the last time point")
    return time, source, near


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def reference_response(time, source, constants):
    """Receiving-end voltage of the distributed line, source on a uniform grid."""
    step = time[1] - time[0]
    count = 1 << int(np.ceil(np.log2(max(PERIOD_MINIMUM / step, 4 * len(time)))))
    spectrum = np.fft.rfft(source, count)
    frequency = np.fft.rfftfreq(count, step)
    return np.fft.irfft(spectrum * transfer(frequency, constants), count)[:len(time)]


def pulse_error_pct(time, source, near, constants):
    uniform = np.arange(0.0, time[-1], TIME_STEP)
    source_uniform = np.interp(uniform, time, source)
    near_uniform = np.interp(uniform, time, near)
    reference = reference_response(uniform, source_uniform, constants)
    return 100 * np.max(np.abs(near_uniform - reference)) / np.max(np.abs(reference))


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Compare the ladder's pulse response with the distributed line.")
    parser.add_argument("run_folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder holding channel_pulse.txt (default: $SIGNOFF_DIR)")
    parser.add_argument("--channel", default=CHANNEL_FILE,
                        help="netlist holding the channel constants")
    parser.add_argument("--touchstone",
                        help=f"S-parameter file of the line, 50 ohm, {TOUCHSTONE_STEP / 1e6:g} MHz "
                             f"to {TOUCHSTONE_STEP * TOUCHSTONE_POINTS / 1e9:g} GHz "
                             f"(default: {TOUCHSTONE_FILE} in the run folder)")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.run_folder:
            raise InputError("no run folder given and SIGNOFF_DIR is not set")
        folder = Path(arguments.run_folder)
        constants = read_constants(arguments.channel)
        time, source, near = read_pulse(folder / PULSE_FILE)
        error = pulse_error_pct(time, source, near, constants)
        write_touchstone(arguments.touchstone or folder / TOUCHSTONE_FILE, constants)
    except InputError as problem:
        print(f"channel_post: {problem}", file=sys.stderr)
        return 1

    print(f"pulse_error_pct = {error:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
