# ==============================================================================
# test_channel_post.py  tests of the channel pulse comparison
# ==============================================================================

import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "channel_post"
SCRIPT = ROOT / "benches" / "channel_post.py"

specification = importlib.util.spec_from_file_location("channel_post", SCRIPT)
channel_post = importlib.util.module_from_spec(specification)
specification.loader.exec_module(channel_post)

LOSSLESS = CASES / "lossless.sp"
LOSSLESS_DELAY = 150e-12
STEP = 0.2e-12
WIDTH = 10e-12
START = 100e-12


def gaussian(time, centre):
    return np.exp(-((time - centre) / WIDTH) ** 2)


def write_pulse(folder, time, source, near):
    folder.mkdir(parents=True, exist_ok=True)
    table = np.column_stack([time, source, near])
    np.savetxt(folder / "channel_pulse.txt", table, fmt="%.10e",
               header="time v(source) v(near)", comments="")
    return folder


def lossless_case(folder, near_of_time):
    time = np.arange(0, 1e-9, STEP)
    return write_pulse(folder, time, gaussian(time, START), near_of_time(time))


def run(folder, channel=LOSSLESS, capsys=None):
    status = channel_post.main([str(folder), "--channel", str(channel)])
    assert status == 0
    output = capsys.readouterr().out.strip()
    name, _, value = output.partition(" = ")
    assert name == "pulse_error_pct"
    return float(value)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_lossless_line_matches(tmp_path, capsys):
    folder = lossless_case(tmp_path, lambda t: 0.5 * gaussian(t, START + LOSSLESS_DELAY))
    assert run(folder, capsys=capsys) < 0.05


def test_double_amplitude_is_100_pct(tmp_path, capsys):
    folder = lossless_case(tmp_path, lambda t: 1.0 * gaussian(t, START + LOSSLESS_DELAY))
    assert run(folder, capsys=capsys) == pytest.approx(100, abs=0.5)


def test_inverted_pulse_is_200_pct(tmp_path, capsys):
    folder = lossless_case(tmp_path, lambda t: -0.5 * gaussian(t, START + LOSSLESS_DELAY))
    assert run(folder, capsys=capsys) == pytest.approx(200, abs=0.5)


def test_late_pulse_error(tmp_path, capsys):
    lag = 2e-12
    folder = lossless_case(tmp_path, lambda t: 0.5 * gaussian(t, START + LOSSLESS_DELAY + lag))

    fine = np.arange(0, 1e-9, 0.01e-12)
    expected = 100 * np.max(np.abs(gaussian(fine, lag) - gaussian(fine, 0)))
    assert run(folder, capsys=capsys) == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("first, second", [(0.015, 0.005), (0.005, 0.015)])
def test_worst_deviation_in_either_order(tmp_path, capsys, first, second):
    def near(time):
        clean = 0.5 * gaussian(time, START + LOSSLESS_DELAY)
        clean[(time > 500e-12) & (time < 520e-12)] += first
        clean[(time > 700e-12) & (time < 720e-12)] -= second
        return clean

    folder = lossless_case(tmp_path, near)
    assert run(folder, capsys=capsys) == pytest.approx(3.0, abs=0.05)


def test_skin_follows_square_root():
    constants = channel_post.read_constants()
    frequency = np.array([4e9, 16e9])
    impedance = channel_post.series_impedance(frequency, constants)
    skin = impedance - constants["r_dc"] - 2j * np.pi * frequency * constants["l_line"]

    # R and X both r_skin*sqrt(f/1 GHz) far above f_skin_low
    expected = constants["r_skin"] * np.sqrt(frequency / 1e9)
    assert skin.real == pytest.approx(expected, rel=0.02)
    assert skin.imag == pytest.approx(expected, rel=0.02)


def test_dielectric_follows_frequency():
    constants = channel_post.read_constants()
    frequency = np.array([1e9, 4e9, 16e9])
    admittance = channel_post.shunt_admittance(frequency, constants)

    # Real part of the wideband Debye form, written out
    band = (np.arctan(frequency / constants["f_diel_low"])
            - np.arctan(frequency / constants["f_diel_high"]))
    expected = constants["g_diel"] * frequency / 1e9 * 2 / np.pi * band
    assert admittance.real == pytest.approx(expected, rel=1e-6)
    assert admittance.real[:2] == pytest.approx(constants["g_diel"] * frequency[:2] / 1e9, rel=0.08)
    assert np.all(admittance.imag > 2 * np.pi * frequency * constants["c_line"])


def test_transfer_matches_fine_ladder():
    constants = channel_post.read_constants()
    frequency = np.array([1e9, 4e9, 8e9])
    impedance = channel_post.series_impedance(frequency, constants)
    admittance = channel_post.shunt_admittance(frequency, constants)

    # 4000 lumped sections of the same line, then the flight delay
    sections = 4000
    a, b, c, d = (np.ones(3, complex), np.zeros(3, complex),
                  np.zeros(3, complex), np.ones(3, complex))
    z, y = impedance / sections, admittance / sections
    for _ in range(sections):
        a, b, c, d = a + b * y, a * z + b * (1 + z * y), c + d * y, c * z + d * (1 + z * y)
    ladder = 50 / (a * 50 + b + c * 2500 + d * 50)
    ladder *= np.exp(-2j * np.pi * frequency * constants["flight"])

    distributed = channel_post.transfer(frequency, constants)
    assert np.abs(distributed / ladder - 1) == pytest.approx(0, abs=1e-3)


def test_lossless_line_is_delay_and_divider():
    constants = channel_post.read_constants(LOSSLESS)
    frequency = np.array([1e9, 5e9, 20e9])
    network = channel_post.channel_network(frequency, constants)
    delay = np.exp(-2j * np.pi * frequency * LOSSLESS_DELAY)

    # 2.5 nH and 1 pF make 50 ohm and 50 ps, ahead of the 100 ps flight
    assert network.s[:, 0, 1] == pytest.approx(delay, abs=1e-6)
    assert network.s[:, 1, 0] == pytest.approx(delay, abs=1e-6)
    assert np.abs(network.s[:, 0, 0]) == pytest.approx(0, abs=1e-6)
    assert channel_post.transfer(frequency, constants) == pytest.approx(delay / 2, abs=1e-6)


def test_direct_current_divider():
    constants = channel_post.read_constants(LOSSLESS)
    constants["r_dc"] = 10.0
    assert channel_post.transfer(np.array([0.0]), constants)[0].real == pytest.approx(50 / 110, rel=1e-6)
    assert channel_post.insertion_loss_db(np.array([0.0]), constants)[0] > 0


def test_committed_channel_loss_near_target():
    constants = channel_post.read_constants()
    loss = channel_post.insertion_loss_db(np.array([8e9]), constants)[0]
    assert 9.0 < loss < 9.7


def test_touchstone_written_at_50_ohm(tmp_path):
    constants = channel_post.read_constants()
    path = channel_post.write_touchstone(tmp_path / "line" / "channel.s2p", constants)
    network = skrf.Network(str(path))
    assert path.name == "channel.s2p"
    assert network.z0 == pytest.approx(50)
    assert network.f[-1] >= 32e9
    at_8ghz = np.argmin(np.abs(network.f - 8e9))
    assert network.f[at_8ghz] == pytest.approx(8e9)
    assert 9.0 < -network.s_db[at_8ghz, 1, 0] < 9.7
    assert network.s[:, 0, 1] == pytest.approx(network.s[:, 1, 0], abs=1e-9)


def test_run_folder_gets_touchstone(tmp_path, capsys):
    folder = lossless_case(tmp_path, lambda t: 0.5 * gaussian(t, START + LOSSLESS_DELAY))
    run(folder, capsys=capsys)
    network = skrf.Network(str(folder / "gisdq_channel.s2p"))
    at_8ghz = np.argmin(np.abs(network.f - 8e9))
    assert network.s[at_8ghz, 1, 0] == pytest.approx(
        np.exp(-2j * np.pi * 8e9 * LOSSLESS_DELAY), abs=1e-6)


# ------------------------------------------------------------------------------
# Channel constants
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [("1.89e-9", 1.89e-9), (" 340e-12 ", 340e-12),
                                         ("-3e3", -3e3), (".5", 0.5), ("16", 16.0)])
def test_plain_number(text, value):
    assert channel_post.plain_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["{r_skin*2}", "ohm", "1.2.3", "", "5x", "1.89n", "inf", "nan"])
def test_plain_number_rejects_what_is_not_a_plain_number(text):
    assert channel_post.plain_number(text) is None



def test_read_constants_known_values():
    constants = channel_post.read_constants(LOSSLESS)
    assert constants["f_skin_low"] == pytest.approx(1e6)
    assert constants["l_line"] == pytest.approx(2.5e-9)
    assert constants["flight"] == pytest.approx(100e-12)

    committed = channel_post.read_constants()
    assert committed["r_skin"] == pytest.approx(19.3)
    assert committed["g_diel"] == pytest.approx(2.73e-3)
    assert "h_skin" not in committed


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("folder, words", [
    ("garbled", "channel_pulse.txt:121: 4 columns, header names 3"),
    ("wrong_columns", "no vector 'v(source)'"),
    ("absent", "not found"),
])
def test_bad_pulse_file_fails(capsys, folder, words):
    assert channel_post.main([str(CASES / folder), "--channel", str(LOSSLESS)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("channel_post:") and words in error


@pytest.mark.parametrize("header, words", [
    ("time v(source) v(near) v(near)", "names repeated in header: v(near)"),
    ("time v(source) v(near) v(far)", "found time v(source) v(near) v(far)"),
    ("v(source) time v(near)", "not time"),
])
def test_pulse_file_with_a_wrong_header_fails(tmp_path, capsys, header, words):
    time = np.arange(0, 1e-9, STEP)
    table = np.column_stack([time, gaussian(time, START), gaussian(time, START + 150e-12)]
                            + ([time] if len(header.split()) == 4 else []))
    np.savetxt(tmp_path / "channel_pulse.txt", table, fmt="%.10e", header=header, comments="")
    assert channel_post.main([str(tmp_path), "--channel", str(LOSSLESS)]) == 1
    assert words in capsys.readouterr().err


def test_short_pulse_file_fails(tmp_path, capsys):
    time = STEP * np.arange(99)
    write_pulse(tmp_path, time, gaussian(time, 5e-12), np.zeros_like(time))
    assert channel_post.main([str(tmp_path), "--channel", str(LOSSLESS)]) == 1
    assert "at least 100 rows" in capsys.readouterr().err


def test_missing_constant_fails(tmp_path, capsys):
    folder = lossless_case(tmp_path, lambda t: 0.5 * gaussian(t, START + LOSSLESS_DELAY))
    assert channel_post.main([str(folder), "--channel", str(CASES / "missing_constant.sp")]) == 1
    assert "g_diel" in capsys.readouterr().err


def test_unfinished_source_fails(tmp_path, capsys):
    time = np.arange(0, 1e-9, STEP)
    folder = write_pulse(tmp_path, time, gaussian(time, 990e-12), np.zeros_like(time))
    assert channel_post.main([str(folder), "--channel", str(LOSSLESS)]) == 1
    assert "not ended" in capsys.readouterr().err


def test_script_exits_non_zero_without_run_folder(tmp_path):
    environment = {"PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
