# ==============================================================================
# test_rl.py  known loads through the return-loss measurement of rl.sp
# ==============================================================================

import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "rl.sp"
VDDQ = 0.7
REFERENCE = 50.0
FIGURE = re.compile(r"^(return_loss_db|return_loss_8ghz_db)\s*=\s*(\S+)", re.M)


def control_block():
    text = BENCH.read_text()
    start = text.index(".control")
    stop = text.index(".endc") + len(".endc")
    return text[start:stop]


def run_bench(folder, load_lines, pad="pad"):
    """Runs the bench's own .control block on an ideal load at the node `pad`."""
    deck = "\n".join([
        "* rl measurement on a known load",
        f"Vdd vdd 0 {VDDQ}",
        f"Vddq vddq 0 {VDDQ}",
        f"Vlevel source 0 dc {0.4444 * VDDQ} ac 1",
        f"Rchannel source {pad} {REFERENCE}",
        *load_lines,
        control_block(),
        ".end"]) + "\n"
    path = folder / "rl_case.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                          text=True, timeout=60)
    return done.stdout + done.stderr, {name: float(value) for name, value in FIGURE.findall(done.stdout)}


def loss_db(admittance):
    """Return loss in dB of a load admittance against the 50 ohm reference."""
    reflection = (1 - REFERENCE * admittance) / (1 + REFERENCE * admittance)
    return -20 * math.log10(abs(reflection))


def test_resistor_gives_its_reflection(tmp_path):
    _, figures = run_bench(tmp_path, ["Rload pad 0 75"])
    assert figures["return_loss_db"] == pytest.approx(loss_db(1 / 75), abs=1e-3)
    assert figures["return_loss_8ghz_db"] == pytest.approx(13.979, abs=1e-3)


def test_capacitance_sets_the_worst_at_8ghz(tmp_path):
    _, figures = run_bench(tmp_path, ["Rload pad 0 57.5", "Cload pad 0 230f"])
    expected = loss_db(1 / 57.5 + 2j * math.pi * 8e9 * 230e-15)
    assert figures["return_loss_db"] == pytest.approx(expected, abs=1e-3)
    assert figures["return_loss_8ghz_db"] == pytest.approx(expected, abs=1e-3)
    assert 10.0 < expected < 11.0


# Loads whose conductance follows their DC level, matched at one POD level
# and far from 50 ohm at another: the first is worst at the high level, the
# second at the low level.
LEVEL_LOADS = {
    "high": ("Bload pad 0 i = 0.02*v(pad) + 0.05*v(pad)*v(pad)",
             lambda volts: 0.02 * volts + 0.05 * volts ** 2),
    "low": ("Bload pad 0 i = 0.02*(v(pad)-0.7) - 0.05*(0.7-v(pad))*(0.7-v(pad))",
            lambda volts: 0.02 * (volts - 0.7) - 0.05 * (0.7 - volts) ** 2),
}


def level_load_loss(source, current):
    """Return loss of a load drawing current(v) behind 50 ohm from `source`."""
    low, high = -1.0, 1.5
    for _ in range(200):
        middle = 0.5 * (low + high)
        if (source - middle) / REFERENCE - current(middle) > 0:
            low = middle
        else:
            high = middle
    volts = 0.5 * (low + high)
    conductance = (current(volts + 1e-6) - current(volts - 1e-6)) / 2e-6
    return loss_db(conductance)


@pytest.mark.parametrize("worst_level", ["high", "low"])
def test_worst_level_in_both_orders(tmp_path, worst_level):
    line, current = LEVEL_LOADS[worst_level]
    _, figures = run_bench(tmp_path, [line])
    levels = {"mid": 0.4444 * VDDQ, "low": -0.1111 * VDDQ, "high": VDDQ}
    losses = {name: level_load_loss(level, current) for name, level in levels.items()}
    assert min(losses, key=losses.get) == worst_level
    assert figures["return_loss_db"] == pytest.approx(losses[worst_level], abs=2e-3)
    assert figures["return_loss_8ghz_db"] == pytest.approx(losses[worst_level], abs=2e-3)


def test_missing_pad_gives_no_figure(tmp_path):
    log, figures = run_bench(tmp_path, ["Rload input 0 50"], pad="input")
    assert not figures
    assert re.search(r"error", log, re.I)
