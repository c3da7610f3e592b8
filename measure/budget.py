# ==============================================================================
# budget.py  energy and margin budget from bench runs
# ==============================================================================
"""Readers of bench run folders and the arithmetic of the slice's budget.

A run root holds bench runs in either of two layouts, both as signoff
writes them:

    ROOT/spec/BENCH/CORNER/command.log               signoff run, or sim --out ROOT
    ROOT/BENCH-CORNER/spec/BENCH/CORNER/command.log  make wireload, make budget

CORNER may carry a suffix of overridden parameters (tt_cwire_1.5e-16).
command.log holds the bench's printed `name = number` lines.
"""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from measure import MeasureError, eye

# One-sided Gaussian tail of 1e-12: 0.5 erfc(Q / sqrt 2) = 1e-12
Q_1E12 = 7.034

# The block sum and the lane differ in run length, codes and mismatch; over
# the energy bench's 64-bit window the lane's own termination current gives
# 7 % less than over its 152 bits, so 10 % holds each total.
ENERGY_TOLERANCE_PCT = 10.0

# What no block draws, at the energy bench's supply pins, is the static code
# and Vref lines.
CLOSURE_TOLERANCE_PCT = 1.0

# Blocks of the energy bench by path, in table order, with their labels
ENERGY_BLOCKS = {
    "rx": [("rx_ctle", "rx_ctle"),
           ("rx_bias", "rx_bias"),
           ("rx_vref", "rx_vref (VDDQ)"),
           ("rx_clk_buf", "clk_buf x4"),
           ("rx_th", "rx_th x4, T/H switches"),
           ("rx_phase_local", "rx_phase clock inverters and hold reset x4"),
           ("rx_slicer", "rx_slicer x8 with trim"),
           ("rx_dfe_mux", "rx_dfe_mux x4"),
           ("rx_retime", "rx_retime"),
           ("rx_demux", "rx_demux"),
           ("rx_clk_div2", "clk_div2")],
    "tx": [("tx_clk_buf", "clk_buf x4"),
           ("tx_clk_div2", "clk_div2"),
           ("tx_mux84", "tx_mux84"),
           ("tx_ser41", "tx_ser41"),
           ("tx_sst", "tx_sst (VDD and VDDQ)")],
    "term": [("rx_term", "rx_term (VTERM)")],
}
PATH_LABELS = {"rx": "receiver", "tx": "transmitter", "term": "termination"}
LANE_TOTALS = {"rx": "rx_energy_pj_bit", "tx": "tx_energy_pj_bit", "term": "term_energy_pj_bit"}
OTHER = {"rx": "rx_other_pj_bit", "tx": "tx_other_pj_bit", "term": "term_other_pj_bit"}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BudgetError(MeasureError):
    """A run that is missing or unreadable, or a budget that misses."""


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_figures(path):
    """{name: value} of a bench's command.log; every line must be `name = number`."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BudgetError(f"{path}: cannot read ({error.strerror})") from None
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise BudgetError(f"{path}:{number}: not a 'name = number' line: {line.strip()[:60]}")
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise BudgetError(f"{path}:{number}: {name} = {word} is not a number") from None
        if not math.isfinite(value):
            raise BudgetError(f"{path}:{number}: {name} = {word} is not finite")
        if name in figures:
            raise BudgetError(f"{path}:{number}: {name} printed twice")
        figures[name] = value
    if not figures:
        raise BudgetError(f"{path}: no figures")
    return figures


def run_candidates(root, bench, corner):
    """Folders under `root` that may hold one bench run at one corner."""
    root = Path(root)
    if (root / "command.log").is_file():
        return [root] if root.name == corner or root.name.startswith(corner + "_") else []
    found = []
    for base in (root / "spec" / bench, root / f"{bench}-{corner}" / "spec" / bench):
        if base.is_dir():
            found += [folder for folder in sorted(base.iterdir()) if folder.is_dir()
                      and (folder.name == corner or folder.name.startswith(corner + "_"))]
    return found


def run_folder(root, bench, corner):
    """Folder of one bench run at one corner under `root`, in either layout.

    A folder that holds command.log itself is taken when its name is the corner."""
    root = Path(root)
    found = run_candidates(root, bench, corner)
    if (root / "command.log").is_file() and not found:
        raise BudgetError(f"{root} is a run at {root.name}, not at {corner}")
    if not found:
        raise BudgetError(f"no {bench} run at {corner} under {root} (looked for "
                          f"spec/{bench}/{corner} and {bench}-{corner}/spec/{bench}/{corner})")
    if len(found) > 1:
        raise BudgetError(f"{len(found)} {bench} runs at {corner} under {root}: "
                          + ", ".join(str(folder) for folder in found))
    if not (found[0] / "command.log").is_file():
        raise BudgetError(f"{found[0]}: no command.log, so the run did not finish")
    return found[0]


def bench_figures(root, bench, corner, names):
    """(folder, {name: value}) of the named figures of one bench run."""
    folder = run_folder(root, bench, corner)
    figures = read_figures(folder / "command.log")
    missing = [name for name in names if name not in figures]
    if missing:
        raise BudgetError(f"{folder / 'command.log'}: {', '.join(missing)} not printed")
    return folder, {name: figures[name] for name in names}


# ------------------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------------------

@dataclass
class EnergyBudget:
    """Energy per bit of each block, the sums of each path, what no block of
    the path draws, and the lane's totals (pJ/bit)."""
    blocks: dict
    sums: dict
    other: dict
    lane: dict

    def difference_pct(self, path):
        return (self.sums[path] - self.lane[path]) / self.lane[path] * 100

    def closure_pct(self, path):
        return self.other[path] / self.sums[path] * 100


def energy_names():
    names = [f"{block}_pj_bit" for blocks in ENERGY_BLOCKS.values() for block, _ in blocks]
    return names + list(OTHER.values())


def energy_budget(bench, lane):
    """Sums of the energy bench's blocks, `bench` and `lane` being the
    figures of the energy bench and of the lane at one corner."""
    blocks, sums, other, totals = {}, {}, {}, {}
    for path, entries in ENERGY_BLOCKS.items():
        for block, _ in entries:
            name = f"{block}_pj_bit"
            if name not in bench:
                raise BudgetError(f"energy bench: {name} missing")
            if bench[name] < 0:
                raise BudgetError(f"energy bench: {block} gives {bench[name]:g} pJ/bit; a block "
                                  "draws energy, so its sign is wrong")
            blocks[block] = bench[name]
        sums[path] = sum(blocks[block] for block, _ in entries)
        if not sums[path] > 0:
            raise BudgetError(f"energy bench: the {PATH_LABELS[path]} blocks draw nothing")
        if OTHER[path] not in bench:
            raise BudgetError(f"energy bench: {OTHER[path]} missing")
        other[path] = bench[OTHER[path]]
        figure = LANE_TOTALS[path]
        if figure not in lane:
            raise BudgetError(f"lane: {figure} missing")
        if not lane[figure] > 0:
            raise BudgetError(f"lane: {figure} = {lane[figure]:g} is not positive")
        totals[path] = lane[figure]
    return EnergyBudget(blocks, sums, other, totals)


def energy_breaches(budget, tolerance_pct=ENERGY_TOLERANCE_PCT,
                    closure_pct=CLOSURE_TOLERANCE_PCT):
    """Plain messages for each path whose block sum misses the lane, or whose
    energy outside the blocks is not small."""
    messages = []
    for path in ENERGY_BLOCKS:
        difference = budget.difference_pct(path)
        if abs(difference) > tolerance_pct:
            messages.append(f"{PATH_LABELS[path]} energy: the blocks add to "
                            f"{budget.sums[path]:.4f} pJ/bit against the lane's "
                            f"{budget.lane[path]:.4f} pJ/bit ({difference:+.1f} %), beyond "
                            f"the {tolerance_pct:g} % tolerance")
        closure = budget.closure_pct(path)
        if abs(closure) > closure_pct:
            messages.append(f"{PATH_LABELS[path]} energy: {budget.other[path]:.4f} pJ/bit "
                            f"is drawn outside the blocks ({closure:+.2f} % of their "
                            f"{budget.sums[path]:.4f} pJ/bit), beyond {closure_pct:g} %")
    return messages


# ------------------------------------------------------------------------------
# Margin
# ------------------------------------------------------------------------------

@dataclass
class MarginTerm:
    item: str
    label: str
    value_mv: float
    kind: str
    source: str


@dataclass
class MarginBudget:
    """Half the conditioned eye at the CTLE output less each term (mV), and
    the phase span at 1e-12 that the same terms leave (UI)."""
    half_eye_mv: float
    terms: list = field(default_factory=list)
    remainder_mv: float = 0.0
    width_ui: float = 0.0


def _profile(phases_ui, opening_mv):
    phases = np.asarray(phases_ui, dtype=float)
    opening = np.asarray(opening_mv, dtype=float)
    if phases.ndim != 1 or phases.shape != opening.shape or phases.size < 3:
        raise BudgetError("eye profile: phases and openings must be matching rows of 3 or more")
    if np.isnan(phases).any() or np.isnan(opening).any():
        raise BudgetError("eye profile: NaN")
    if np.any(np.diff(phases) <= 0):
        raise BudgetError("eye profile: phases must rise")
    return phases, opening


def jitter_loss_mv(phases_ui, opening_mv, centre_ui, jitter_ui, q=Q_1E12):
    """Loss of half the opening when the sampling phase moves q sigma of
    jitter to either side of the centre; the worse side counts."""
    phases, opening = _profile(phases_ui, opening_mv)
    shift = q * jitter_ui
    if centre_ui - shift < phases[0] or centre_ui + shift > phases[-1]:
        raise BudgetError(f"eye profile {phases[0]:g}..{phases[-1]:g} UI does not cover "
                          f"{centre_ui:g} +- {shift:.3g} UI")
    centre = np.interp(centre_ui, phases, opening)
    worst = min(np.interp(centre_ui - shift, phases, opening),
                np.interp(centre_ui + shift, phases, opening))
    return float(max(centre - worst, 0.0) / 2)


def span_ui(phases_ui, opening_mv, centre_ui, level_mv):
    """Width of the phase span about the centre where half the opening
    exceeds `level_mv`, crossings interpolated; zero if it does not there."""
    phases, opening = _profile(phases_ui, opening_mv)
    margin = opening / 2 - level_mv
    centre = int(np.argmin(np.abs(phases - centre_ui)))
    return eye.positive_span(phases, margin, centre)


def magnitude(value, name):
    if not value >= 0:
        raise BudgetError(f"{name} = {value:g}: a magnitude is expected, so a negative value "
                          "means a swapped sign")
    return value


def margin_budget(height_mv, residual_mv, kickback_mv, dip_fraction, noise_mv, jitter_ui,
                  profile, q=Q_1E12):
    """Vertical margin of the slicer threshold at 1e-12 and the width it leaves.

    `profile` is (phases_ui, opening_mv, centre_ui) of the conditioned eye
    whose height is `height_mv`. Each term is a magnitude taken from half the
    eye: the residual offset and the kickback as measured, the reconnect dip
    as its largest fraction of the held level, noise as q sigma, and jitter
    as the opening lost q sigma from the centre. The width is the span where
    half the opening exceeds the vertical terms, less q sigma of jitter each
    side."""
    if not height_mv > 0:
        raise BudgetError(f"read eye height {height_mv:g} mV: the eye is closed")
    magnitude(residual_mv, "residual_mv")
    magnitude(kickback_mv, "kickback_mv")
    if not 0 <= dip_fraction < 1:
        raise BudgetError(f"dip_fraction = {dip_fraction:g}: a fraction in 0..1 is expected, "
                          "so a negative value means a swapped sign")
    magnitude(noise_mv, "noise_mv_rms")
    magnitude(jitter_ui, "jitter_ui_rms")
    phases, opening, centre = profile

    half = height_mv / 2
    terms = [
        MarginTerm("residual_offset", "residual offset after trim", residual_mv,
                   "schematic", "offset"),
        MarginTerm("kickback", "slicer kickback on the hold node", kickback_mv,
                   "schematic", "dac"),
        MarginTerm("reconnect_dip", "T/H reconnect dip, largest fraction of half the eye",
                   dip_fraction * half, "schematic", "model"),
        MarginTerm("noise", f"noise {noise_mv:g} mV rms at Q = {q:g}", q * noise_mv,
                   "model", "model"),
        MarginTerm("jitter", f"jitter {jitter_ui:g} UI rms at Q = {q:g}, on the lane's eye",
                   jitter_loss_mv(phases, opening, centre, jitter_ui, q), "model", "model"),
    ]
    vertical = sum(term.value_mv for term in terms if term.item != "jitter")
    width = max(span_ui(phases, opening, centre, vertical) - 2 * q * jitter_ui, 0.0)
    return MarginBudget(half, terms, half - sum(term.value_mv for term in terms), width)
