# ==============================================================================
# test_ibis_bench.py  edge timing and deck of the ibis bench
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import deck  # noqa: E402
import ibis as bench  # noqa: E402

PS = 1e-12
STEP = 1 * PS


def pad_wave(steps, start=0.0, stop=3.3e-9):
    """A pad from `start` with a 10 ps linear edge to each (centre, level)."""
    time = np.arange(0.0, stop, STEP)
    pad = np.full(time.size, start)
    level = start
    for centre, target in steps:
        pad += (target - level) * np.clip((time - centre) / (10 * PS) + 0.5, 0.0, 1.0)
        level = target
    return time, pad


# ------------------------------------------------------------------------------
# Edge timing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("crossing, cycle", [
    (bench.launch_time(5) + 70 * PS, 5),
    (bench.launch_time(5), 5),
    (bench.launch_time(5) - 1 * PS, 4),
    (bench.launch_time(7) + deck.CLOCK_PERIOD - 1 * PS, 7),
])
def test_launch_before_a_crossing(crossing, cycle):
    assert bench.launch_before(crossing) == pytest.approx(bench.launch_time(cycle))


def test_launch_time_is_the_ck90_edge():
    assert bench.launch_time(0) == pytest.approx(bench.CLOCK_DELAY + deck.UI)
    assert bench.launch_time(3) - bench.launch_time(2) == pytest.approx(deck.CLOCK_PERIOD)


def test_edge_starts_rising_then_falling():
    rise, fall = bench.launch_time(8) + 75 * PS, bench.launch_time(10) + 70 * PS
    time, pad = pad_wave([(rise, 0.35), (fall, 0.0)])
    starts = bench.edge_starts(time, pad)
    assert starts["rising"] == pytest.approx(bench.launch_time(8))
    assert starts["falling"] == pytest.approx(bench.launch_time(10))


def test_edge_starts_falling_then_rising():
    fall, rise = bench.launch_time(8) + 75 * PS, bench.launch_time(10) + 70 * PS
    time, pad = pad_wave([(fall, 0.35), (rise, 0.7)], start=0.7)
    starts = bench.edge_starts(time, pad)
    assert starts["falling"] == pytest.approx(bench.launch_time(8))
    assert starts["rising"] == pytest.approx(bench.launch_time(10))


def test_start_up_edges_are_not_sought():
    early = bench.EDGES_AFTER - 200 * PS
    rise, fall = bench.launch_time(8) + 75 * PS, bench.launch_time(10) + 70 * PS
    time, pad = pad_wave([(early, 0.35), (early + 100 * PS, 0.0), (rise, 0.35), (fall, 0.0)])
    assert bench.edge_starts(time, pad)["rising"] == pytest.approx(bench.launch_time(8))


@pytest.mark.parametrize("steps, words", [
    ([(2.2e-9, 0.35)], "0 falling pad edges"),
    ([(2.2e-9, 0.35), (2.5e-9, 0.0), (2.8e-9, 0.35), (3.0e-9, 0.0)], "2 rising pad edges"),
])
def test_edge_starts_need_one_edge_each_way(steps, words):
    time, pad = pad_wave(steps)
    with pytest.raises(bench.BenchError, match=words):
        bench.edge_starts(time, pad)


# ------------------------------------------------------------------------------
# Edge deck
# ------------------------------------------------------------------------------

ENVIRONMENT = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "header.spice",
               "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "0.7"}


def test_edge_deck_drives_tx_top_from_launch_flops():
    text = bench.edge_deck(ENVIRONMENT, "gnd", "0", 3.26e-9)
    lines = text.splitlines()
    top = [line for line in lines if line.startswith("xtx ")]
    assert top == ["xtx t0 t1 t1 t1 t1 t1 t1 t1 ck0 ck90 ck180 ck270 rstb clk2 pad vdd vddq 0 "
                   "tx_top"]
    assert any(line.endswith("blocks/tx_top.sp") for line in lines if line.startswith(".include"))
    launches = [line.split() for line in lines if line.startswith("xlaunch_")]
    assert [words[3] for words in launches] == ["clk2", "clk2"]
    assert not any(line.startswith(("vs", "rs", "xser ")) for line in lines)
    assert "uic" in next(line for line in lines if line.startswith(".tran"))


def test_words_send_one_rising_and_one_falling_edge_in_window_one():
    stream = [bit for word in bench.WORDS for bit in word]
    changes = [n for n in range(1, len(stream)) if stream[n] != stream[n - 1]]
    assert [stream[n] for n in changes] == [1, 0]
    assert all(n % 4 == 1 for n in changes)
