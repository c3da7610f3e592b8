# ==============================================================================
# test_mismatch.py  device paths and draws of the mismatch module
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.mismatch import alter_lines, delvtrand, device_paths

CASES = Path(__file__).parent / "cases"
NETLIST = CASES / "mismatch_netlist.sp"


def test_paths_follow_the_hierarchy_in_netlist_order():
    assert device_paths([NETLIST], "buffer") == [
        "xfirst.npull", "xfirst.npush", "xsecond.npull", "xsecond.npush"]
    assert device_paths([NETLIST], "INVERTER") == ["npull", "npush"]


def test_draw_is_fixed_by_seed_and_key():
    first = delvtrand(3, 0.012, "xrx.xphase0.xsp.ninputp")
    assert first == delvtrand(3, 0.012, "XRX.xphase0.xsp.NINPUTP")
    assert first != delvtrand(4, 0.012, "xrx.xphase0.xsp.ninputp")
    assert first != delvtrand(3, 0.012, "xrx.xphase0.xsn.ninputp")
    assert delvtrand(3, 0.024, "xrx.xphase0.xsp.ninputp") == pytest.approx(2 * first)


def test_draws_have_the_asked_sigma_and_no_bias():
    values = np.array([delvtrand(11, 0.012, f"device{n}") for n in range(4000)])
    assert values.std() == pytest.approx(0.012, rel=0.05)
    assert abs(values.mean()) < 0.012 * 4 / math.sqrt(values.size)
    assert np.mean(np.abs(values) > 2 * 0.012) == pytest.approx(0.0455, abs=0.012)


def test_alter_lines_name_ngspice_paths_and_keep_the_key():
    lines = alter_lines("xdut.xbuf", "buffer", [NETLIST], 5, 0.012, key_prefix="xbuf.")
    assert len(lines) == 4
    assert lines[0].startswith("alter @n.xdut.xbuf.xfirst.npull[delvtrand]=")
    value = float(lines[2].split("=")[1])
    assert value == pytest.approx(delvtrand(5, 0.012, "xbuf.xsecond.npull"), rel=1e-5)


def test_reduced_deck_reaches_the_same_values():
    whole = alter_lines("xdut", "buffer", [NETLIST], 9, 0.012)
    part = alter_lines("xfirst", "inverter", [NETLIST], 9, 0.012, key_prefix="xfirst.")
    assert [line.split("=")[1] for line in whole[:2]] == [line.split("=")[1] for line in part]


def test_undefined_subcircuit_fails(tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text(".subckt top a\nxone a missing\n.ends top\n")
    with pytest.raises(MeasureError, match="missing is not defined"):
        device_paths([broken], "top")


def test_garbled_netlists_fail(tmp_path):
    unclosed = tmp_path / "unclosed.sp"
    unclosed.write_text(".subckt top a\nNone a a a a nmos_lvt\n")
    with pytest.raises(MeasureError, match="no .ends"):
        device_paths([unclosed], "top")
    twice = tmp_path / "twice.sp"
    twice.write_text(".subckt top a\n.ends\n.subckt top a\n.ends\n")
    with pytest.raises(MeasureError, match="defined twice"):
        device_paths([twice], "top")
    with pytest.raises(MeasureError, match="cannot read"):
        device_paths([tmp_path / "absent.sp"], "top")
    with pytest.raises(MeasureError, match="negative"):
        delvtrand(1, -0.01, "n1")
