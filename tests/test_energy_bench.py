# ==============================================================================
# test_energy_bench.py  ammeter rewrite and block energies of the energy bench
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import energy  # noqa: E402
from deck import UI, DeckError  # noqa: E402

LEVEL = """\
* two blocks, a level and a local device
.subckt top in out vdd vddq vss
xfirst in mid vdd vss first_block
xsecond mid out vddq
+ vdd vss second_block
xlevel mid vdd vss level  $ rewritten in its own copy
Nlocal out in vdd vdd pmos_lvt l=20n nfin=2
Cw_mid mid vss {cwire*cscale}
.ends top

.subckt other a vdd vss
xfirst a vdd vss first_block
.ends other
"""

FEEDS = {"xfirst": "first_block", "xsecond": "second_block", "xlevel": None,
         "nlocal": "rx_phase_local"}


def test_each_block_gets_its_own_net_and_ammeter():
    text, meters = energy.feed_blocks(LEVEL, "top", FEEDS)
    lines = text.splitlines()
    assert "xfirst in mid vdd_first vss first_block" in lines
    assert "xsecond mid out vddq_second vdd_second vss second_block" in lines
    assert "xlevel mid vdd vss level" in lines
    assert "Nlocal out in vdd_local vdd_local pmos_lvt l=20n nfin=2" in lines
    assert "vmeter_vdd_first vdd_first 0 {vdd}" in lines
    assert "vmeter_vddq_second vddq_second 0 {vddq}" in lines
    assert meters == [("vmeter_vdd_first", "vdd", "first_block"),
                      ("vmeter_vddq_second", "vddq", "second_block"),
                      ("vmeter_vdd_second", "vdd", "second_block"),
                      ("vmeter_vdd_local", "vdd", "rx_phase_local")]
    # ammeters close the subcircuit they belong to, and the other is left alone
    assert lines.index("vmeter_vdd_local vdd_local 0 {vdd}") < lines.index(".ends top")
    assert "xfirst a vdd vss first_block" in lines


def test_a_missing_instance_fails():
    with pytest.raises(DeckError, match="xthird not found"):
        energy.feed_blocks(LEVEL, "top", {**FEEDS, "xthird": "third_block"})


def test_an_unlisted_instance_on_a_supply_fails():
    feeds = {name: block for name, block in FEEDS.items() if name != "nlocal"}
    with pytest.raises(DeckError, match="Nlocal in top is on vdd but not listed"):
        energy.feed_blocks(LEVEL, "top", feeds)


def test_an_instance_off_the_supplies_or_a_missing_subckt_fails():
    with pytest.raises(DeckError, match="Cw_mid in top has no supply node"):
        energy.feed_blocks(LEVEL, "top", {**FEEDS, "cw_mid": "wire"})
    with pytest.raises(DeckError, match="subcircuit nokit found 0 times"):
        energy.feed_blocks(LEVEL, "nokit", FEEDS)


def test_the_product_levels_give_forty_ammeters(tmp_path):
    probes = energy.fed_levels(tmp_path)
    assert len(probes) == 40
    blocks = [block for block, _ in probes.values()]
    assert blocks.count("rx_slicer") == 8 and blocks.count("rx_th") == 4
    assert blocks.count("rx_clk_buf") == 4 and blocks.count("tx_clk_buf") == 4
    assert probes["i(v.xdut.xtx.vmeter_vddq_drive)"] == ("tx_sst", "vddq")
    assert probes["i(v.xdut.xrx.vmeter_vterm_term)"] == ("rx_term", "vterm")
    for name in ("rx_top.sp", "rx_phase.sp", "tx_top.sp"):
        assert (tmp_path / name).is_file()


def test_block_energies_add_instances_with_the_source_sign():
    time = np.linspace(0.0, 64 * UI, 257)
    data = {"time": time,
            "i(v.a.vmeter_vdd_one)": np.full(time.size, -1e-3),
            "i(v.b.vmeter_vdd_one)": np.full(time.size, -2e-3),
            "i(v.a.vmeter_vddq_two)": np.full(time.size, -4e-3)}
    probes = {"i(v.a.vmeter_vdd_one)": ("one", "vdd"), "i(v.b.vmeter_vdd_one)": ("one", "vdd"),
              "i(v.a.vmeter_vddq_two)": ("two", "vddq")}
    blocks = energy.block_energies(data, probes, {"vdd": 0.7, "vddq": 0.5}, 0.0, 64 * UI)
    assert blocks["one"] == pytest.approx(3e-3 * 0.7 * UI * 1e12)
    assert blocks["two"] == pytest.approx(4e-3 * 0.5 * UI * 1e12)


def test_pin_energies_take_the_source_sign():
    time = np.linspace(0.0, 8 * UI, 33)
    level = {pin: -1e-3 for pins in energy.PINS.values() for pin in pins}
    data = {f"i({pin})": np.full(time.size, value) for pin, value in level.items()}
    data["time"] = time
    totals = energy.pin_energies(data, {pin: 0.7 for pin in level}, 0.0, 8 * UI)
    assert totals["rx_other_pj_bit"] == pytest.approx(2 * 1e-3 * 0.7 * UI * 1e12)
    assert totals["term_other_pj_bit"] == pytest.approx(1e-3 * 0.7 * UI * 1e12)


def test_a_lane_deck_without_its_levels_or_ideal_pins_fails(tmp_path):
    with pytest.raises(DeckError, match="once expected"):
        energy.energy_deck("* empty deck\n.end\n", tmp_path, ["i(v.a.vmeter_vdd_one)"])
    includes = "".join(f".include {energy.ROOT / level}\n" for level in energy.FEEDS)
    pins = "".join(f"{pin} {pin} 0 {{{level}}}\n" for pin, level in energy.PIN_SOURCES.items())
    body = "\n.save v(a)\n.control\nwrdata lane.txt v(a)\n.endc\n"
    text = energy.energy_deck(includes + pins + body, tmp_path, ["i(v.a.vmeter_vdd_one)"])
    assert f".include {tmp_path / 'rx_top.sp'}" in text
    assert "wrdata energy.txt i(v.a.vmeter_vdd_one) v(a)" in text
    with pytest.raises(DeckError, match="vterm is not an ideal source at {vddq}"):
        energy.energy_deck(includes + pins.replace("vterm vterm 0 {vddq}", "vterm vterm 0 0.7")
                           + body, tmp_path, [])
