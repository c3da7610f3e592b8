# ==============================================================================
# test_ibis_writer.py  gisdq.ibs assembly from made-up corner runs
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest
from pyibisami.ibis.parser import parse_ibis_file

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import ibis as bench  # noqa: E402
import write_ibis  # noqa: E402
from measure import ibis_tables  # noqa: E402

# Corner runs of linear parts: termination and driver resistances, supply
CORNERS = {"tt": (50.0, 40.0, 0.70, 25),
           "ss": (57.5, 46.0, 0.665, 105),
           "ff": (42.5, 34.0, 0.735, 0)}
RAMP = {"tt": (0.21, 10.0), "ss": (0.18, 13.0), "ff": (0.24, 8.0)}


def make_run(runs, corner):
    termination, driver, vddq, temperature = CORNERS[corner]
    folder = write_ibis.run_folder(runs, corner)
    folder.mkdir(parents=True)
    rows = ibis_tables.grid()
    # gates to Vref conducting 5 kohm beyond either rail
    clamp = (np.minimum(rows, 0) + np.maximum(rows - vddq, 0)) / 5000
    tables = {"rx_gnd_clamp": clamp, "rx_power_clamp": -rows / termination,
              "tx_pulldown": rows / driver, "tx_pullup": -rows / driver}
    for name, current in tables.items():
        ibis_tables.write_columns(folder / f"{name}.txt", {"voltage": rows, "current": current})

    time = bench.RECORD_STEP * np.arange(int(round(bench.RECORD / bench.RECORD_STEP)) + 1)
    step = 1 / (1 + np.exp(-(time - 80e-12) / 4e-12))
    for edge, fixture in write_ibis.WAVEFORMS:
        low, high = (0.0, vddq / 2) if fixture == "gnd" else (vddq / 2, vddq)
        values = low + (high - low) * (step if edge == "rising" else 1 - step)
        ibis_tables.write_columns(folder / f"tx_{edge}_{fixture}.txt",
                                  {"time": time, "voltage": values})

    dv, dt = RAMP[corner]
    figures = {"rx_c_comp_ff": 200.0 * vddq / 0.7, "rx_vref_v": 0.7213 * vddq,
               "rx_termination_ohm": termination,
               "rx_ctle_current_max_ua": np.max(np.abs(clamp)) * 1e6,
               "tx_c_comp_ff": 190.0, "tx_pullup_ohm": driver, "tx_pulldown_ohm": driver,
               "tx_ramp_rise_dv_v": dv, "tx_ramp_rise_dt_ps": dt,
               "tx_ramp_fall_dv_v": dv, "tx_ramp_fall_dt_ps": dt * 1.2}
    (folder / bench.FIGURES_FILE).write_text(
        "".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    values = {"corner": corner, "process": corner, "vdd": vddq, "vddq": vddq,
              "temperature": float(temperature), "rscale": 1.0, "cscale": 1.0}
    (folder / bench.CORNER_FILE).write_text(
        "".join(f"{name} = {value}\n" for name, value in values.items()))
    return folder


@pytest.fixture
def runs(tmp_path):
    for corner in CORNERS:
        make_run(tmp_path / "runs", corner)
    return tmp_path / "runs"


def test_written_file_gives_back_the_resistances_and_ramps(runs, tmp_path):
    output = tmp_path / "gisdq.ibs"
    write_ibis.write(runs, output)
    message, parsed = parse_ibis_file(output.read_text())
    assert message == "Success!" and parsed["warnings"] == []
    receiver, driver = parsed["models"]["gisdq_rx"], parsed["models"]["gisdq_tx"]

    # termination and driver slopes at every corner
    for corner, column in (("tt", "typ"), ("ss", "min"), ("ff", "max")):
        termination, resistance, _, _ = CORNERS[corner]
        impedance = receiver.iv_data.impedance("power_clamp", 0.5, column)
        assert impedance == pytest.approx(termination, rel=1e-3)
        for side in ("pulldown", "pullup"):
            impedance = driver.iv_data.impedance(side, 0.35, column)
            assert impedance == pytest.approx(resistance, rel=1e-3)

    # IBIS currents flow into the pin: the pull-up sources from a grounded pin
    pulldown = driver.iv_data.curves["pulldown"]
    assert np.interp(0.7, pulldown.v, pulldown.i_typ) == pytest.approx(0.7 / 40, rel=1e-3)
    pullup = driver.iv_data.curves["pullup"]
    assert np.interp(0.7, pullup.v, pullup.i_typ) == pytest.approx(-0.7 / 40, rel=1e-3)

    # ramp of the typical column, average of rise and fall, in V/ns
    dv, dt = RAMP["tt"]
    assert driver.slew == pytest.approx((dv / dt + dv / (dt * 1.2)) / 2 * 1e3, rel=1e-3)
    assert receiver.ccomp == pytest.approx([200e-15, 190e-15, 210e-15], rel=1e-3)
    assert receiver.trange == [25.0, 105.0, 0.0]


def test_columns_follow_the_corners_not_their_order(runs, tmp_path):
    output = tmp_path / "gisdq.ibs"
    write_ibis.write(runs, output)
    text = output.read_text()
    assert "[Voltage Range]      0.700    0.665    0.735" in text
    assert "dV/dt_r         0.2100/10.000p  0.1800/13.000p  0.2400/8.000p" in text


def test_missing_corner_table_is_refused(runs, tmp_path):
    (write_ibis.run_folder(runs, "ss") / "tx_pullup.txt").unlink()
    with pytest.raises(write_ibis.WriterError, match="tx_pullup.txt: cannot read"):
        write_ibis.write(runs, tmp_path / "gisdq.ibs")
    assert not (tmp_path / "gisdq.ibs").exists()


def test_missing_corner_run_is_refused(runs, tmp_path):
    folder = write_ibis.run_folder(runs, "ff")
    for path in folder.iterdir():
        path.unlink()
    folder.rmdir()
    with pytest.raises(write_ibis.WriterError, match="no ibis run at ff"):
        write_ibis.write(runs, tmp_path / "gisdq.ibs")


@pytest.mark.parametrize("name, old, new, message", [
    ("rx_power_clamp.txt", "e-03\n", "e-03 1\n", "columns"),
    ("tx_pulldown.txt", "1.000000e+00", "1.0.0", "non-numeric"),
    ("tx_pullup.txt", "voltage", "volts", "no column voltage"),
    ("rx_gnd_clamp.txt", "-7.500000e-01", "-7.000000e-01", "table grid"),
    (bench.FIGURES_FILE, "tx_pullup_ohm = 46", "tx_pullup_ohm = nan", "not finite"),
    (bench.FIGURES_FILE, "rx_c_comp_ff", "rx_c_comp", "no value for rx_c_comp_ff"),
    (bench.CORNER_FILE, "corner = ss", "corner = tt", "corner tt, ss expected"),
    (bench.FIGURES_FILE, "rx_ctle_current_max_ua", "rx_ctle_current",
     "no value for rx_ctle_current_max_ua"),
    (bench.FIGURES_FILE, "rx_ctle_current_max_ua = 1", "rx_ctle_current_max_ua = 2",
     "rx_ctle_current_max_ua is 2"),
])
def test_garbled_corner_files_are_refused(runs, tmp_path, name, old, new, message):
    path = write_ibis.run_folder(runs, "ss") / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(write_ibis.WriterError, match=message):
        write_ibis.write(runs, tmp_path / "gisdq.ibs")


def test_table_that_is_not_monotonic_is_refused(runs, tmp_path):
    path = write_ibis.run_folder(runs, "tt") / "tx_pulldown.txt"
    columns = ibis_tables.read_columns(path, ["voltage", "current"])
    columns["current"][50] = columns["current"][48]
    ibis_tables.write_columns(path, columns)
    with pytest.raises(write_ibis.WriterError, match="not monotonic"):
        write_ibis.write(runs, tmp_path / "gisdq.ibs")


def test_waveform_of_the_wrong_direction_is_refused(runs, tmp_path):
    folder = write_ibis.run_folder(runs, "ff")
    rising = folder / "tx_rising_gnd.txt"
    falling = folder / "tx_falling_gnd.txt"
    rising_text = rising.read_text()
    rising.write_text(falling.read_text())
    falling.write_text(rising_text)
    with pytest.raises(write_ibis.WriterError, match="a rising waveform runs from"):
        write_ibis.write(runs, tmp_path / "gisdq.ibs")


def replace_ground_clamp(runs, corner, clamp):
    path = write_ibis.run_folder(runs, corner) / "rx_gnd_clamp.txt"
    ibis_tables.write_columns(path, {"voltage": ibis_tables.grid(), "current": clamp})


def test_ground_clamp_of_zeros_is_refused(runs, tmp_path):
    replace_ground_clamp(runs, "tt", np.zeros_like(ibis_tables.grid()))
    with pytest.raises(write_ibis.WriterError, match="0 uA at -vddq"):
        write_ibis.write(runs, tmp_path / "gisdq.ibs")


def test_ground_clamp_that_conducts_above_vddq_only_is_refused(runs, tmp_path):
    rows = ibis_tables.grid()
    replace_ground_clamp(runs, "ff", np.maximum(rows - 0.735, 0) / 5000)
    with pytest.raises(write_ibis.WriterError, match="must draw more than 1 uA"):
        write_ibis.write(runs, tmp_path / "gisdq.ibs")


def test_ground_clamp_under_a_microampere_is_refused(runs, tmp_path):
    rows = ibis_tables.grid()
    clamp = (np.minimum(rows, 0) + np.maximum(rows - 0.665, 0)) * 1e-6
    replace_ground_clamp(runs, "ss", clamp)
    with pytest.raises(write_ibis.WriterError, match="-0.665 uA at -vddq"):
        write_ibis.write(runs, tmp_path / "gisdq.ibs")
