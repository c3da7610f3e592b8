# ==============================================================================
# test_ami.py  known-answer and bad-input checks of the AMI library
# ==============================================================================

import ctypes
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, ami  # noqa: E402

IBIS = ROOT / "ibis"
LIBRARY = IBIS / "gisdq_rx.so"
UI = 62.5e-12
POINTS = 64
STEP = UI / POINTS
MAIN_MV = 200.0
CODE = {"h1_source": '"code"'}


# ------------------------------------------------------------------------------
# Library and parameter files
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def library():
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY.relative_to(ROOT)} is not built (make model-build)")
    handle = ctypes.CDLL(str(LIBRARY))
    handle.AMI_Init.restype = ctypes.c_long
    handle.AMI_Init.argtypes = [ctypes.POINTER(ctypes.c_double), ctypes.c_long, ctypes.c_long,
                                ctypes.c_double, ctypes.c_double, ctypes.c_char_p,
                                ctypes.POINTER(ctypes.c_char_p), ctypes.POINTER(ctypes.c_void_p),
                                ctypes.POINTER(ctypes.c_char_p)]
    handle.AMI_GetWave.restype = ctypes.c_long
    handle.AMI_GetWave.argtypes = [ctypes.POINTER(ctypes.c_double), ctypes.c_long,
                                   ctypes.POINTER(ctypes.c_double),
                                   ctypes.POINTER(ctypes.c_char_p), ctypes.c_void_p]
    handle.AMI_Close.restype = ctypes.c_long
    handle.AMI_Close.argtypes = [ctypes.c_void_p]
    return handle


def parameter_file(folder, extra=""):
    """A parameter set with a near-transparent CTLE, no dip, zero mid-level
    at Vref code 16 and a trim of 2 mV a code step."""
    pulse = np.zeros(4 * POINTS)
    pulse[POINTS:2 * POINTS] = MAIN_MV
    lines = ["corner = test", f"unit_interval_s = {UI!r}", f"pulse_step_s = {STEP!r}",
             "pulse_response_mv = " + " ".join(f"{value:g}" for value in pulse),
             f"pulse_baseline_mv = {-MAIN_MV / 2}", "vref_code_reference = 16",
             "vref_output_mv_per_code = -1.5", "dip_start_s = -15.625e-12",
             "dip_response = 0 0 0 0", "ctle_gain = 1", "ctle_zero_hz = 1e12",
             "ctle_pole1_hz = 1e12", "ctle_pole2_hz = 1e14", "ctle_delay_s = 0"]
    lines += [f"trim_bit_mv_{b} = {2.0 * (1 << b)}" for b in range(8)]
    lines += [f"slicer_offset_mv_{i} = 0" for i in range(8)]
    text = "\n".join(lines) + "\n" + extra
    path = Path(folder) / "ami_test.params"
    path.write_text(text)
    return path


def replaced(path, name, value):
    """The parameter file with one line replaced."""
    lines = [f"{name} = {value}" if line.split("=")[0].strip() == name else line
             for line in Path(path).read_text().splitlines()]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def parameter_string(path=None, **values):
    values = {"parameter_file": f'"{path}"' if path else '""', **values}
    return "(gisdq_rx " + " ".join(f"({name} {value})" for name, value in values.items()) + ")"


def triangle_pulse(peak_ui=3.0, cursors=8, height=MAIN_MV):
    """A triangle one UI each side of its peak: no ISI at the peak (mV)."""
    phases = np.arange(cursors * POINTS) / POINTS
    return np.clip(height * (1 - np.abs(phases - peak_ui)), 0, None)


class Model:
    """One AMI_Init through ctypes, closed at the end."""

    def __init__(self, library, impulse, parameters, step=STEP, ui=UI):
        self.library = library
        self.impulse = (ctypes.c_double * max(len(impulse), 1))(*impulse)
        self.handle = ctypes.c_void_p()
        self.message = ctypes.c_char_p()
        self.out = ctypes.c_char_p()
        text = parameters.encode() if parameters is not None else None
        self.done = library.AMI_Init(self.impulse, len(impulse), 0, step, ui, text,
                                     ctypes.byref(self.out), ctypes.byref(self.handle),
                                     ctypes.byref(self.message))
        self.text = self.message.value.decode() if self.message.value else ""

    def equalised(self):
        return np.array(self.impulse[:])

    def get_wave(self, wave):
        buffer = (ctypes.c_double * len(wave))(*wave)
        clocks = (ctypes.c_double * (len(wave) // POINTS + 8))()
        done = self.library.AMI_GetWave(buffer, len(wave), clocks, ctypes.byref(self.out),
                                        self.handle)
        times = []
        for value in clocks:
            if value < 0:
                break
            times.append(value)
        return done, np.array(buffer[:]), np.array(times)

    def close(self):
        self.library.AMI_Close(self.handle)


def dfe_channel(post_mv):
    pulse = triangle_pulse()
    pulse[4 * POINTS - 32:4 * POINTS + 32] += post_mv
    return pulse * 1e-3


def outputs(model):
    """Out parameters of an initialised model as numbers."""
    text = model.out.value.decode()
    assert text.startswith("(gisdq_rx (") and text.endswith("))"), text
    return {name: float(value) for name, value in
            (part.split() for part in text[len("(gisdq_rx ("):-2].split(") ("))}


def pulse_of(impulse, step=STEP, points=POINTS):
    """Response to one UI of a unit step, from an impulse per second."""
    running = np.cumsum(impulse) * step
    return running - np.concatenate((np.zeros(points), running[:-points]))


# ------------------------------------------------------------------------------
# Impulse and waveform scaling
# ------------------------------------------------------------------------------

def test_impulse_of_a_one_ui_pulse_is_a_single_sample():
    pulse = np.zeros(4 * POINTS)
    pulse[POINTS:2 * POINTS] = 0.2
    impulse = ami.pulse_to_impulse(pulse, UI, STEP)
    assert impulse[POINTS] == pytest.approx(0.2 / STEP)
    assert np.count_nonzero(np.abs(impulse) > 1e-6) == 1


def test_impulse_gives_back_its_pulse():
    pulse = triangle_pulse() * 1e-3
    assert np.allclose(pulse_of(ami.pulse_to_impulse(pulse, UI, STEP)), pulse, atol=1e-12)


def test_pad_waveform_takes_half_a_pulse_a_symbol():
    pulse = np.zeros(3 * POINTS)
    pulse[POINTS:2 * POINTS] = 0.4
    wave = ami.pad_waveform(pulse, UI, STEP, [1, 0, 0, 1])
    assert wave[POINTS + 5] == pytest.approx(0.2)
    assert wave[2 * POINTS + 5] == pytest.approx(-0.2)
    assert wave[4 * POINTS - 1] == pytest.approx(-0.2)
    assert wave[5] == 0.0


@pytest.mark.parametrize("pulse, step", [(np.ones(POINTS), STEP), (np.ones(4 * POINTS), UI / 6.5),
                                         (np.full(4 * POINTS, np.nan), STEP)])
def test_scaling_refuses_a_short_pulse_or_a_bad_grid(pulse, step):
    with pytest.raises(MeasureError):
        ami.pulse_to_impulse(pulse, UI, step)


# ------------------------------------------------------------------------------
# AMI_Init
# ------------------------------------------------------------------------------

def test_init_finds_the_peak_of_a_clean_pulse_and_keeps_it(library, tmp_path):
    path = parameter_file(tmp_path)
    impulse = ami.pulse_to_impulse(triangle_pulse() * 1e-3, UI, STEP)
    model = Model(library, impulse, parameter_string(path, **CODE, h1_code=0))
    assert model.done == 1, model.text
    assert "sample_delay_s 1.875e-10" in model.out.value.decode()
    pulse = pulse_of(model.equalised())
    assert pulse[3 * POINTS] == pytest.approx(MAIN_MV * 1e-3, rel=0.01)
    model.close()


def test_init_follows_the_ctle_delay(library, tmp_path):
    path = replaced(parameter_file(tmp_path), "ctle_delay_s", 10 * STEP)
    impulse = ami.pulse_to_impulse(triangle_pulse() * 1e-3, UI, STEP)
    model = Model(library, impulse, parameter_string(path, **CODE, h1_code=0))
    assert model.done == 1, model.text
    assert np.argmax(pulse_of(model.equalised())) == 3 * POINTS + 10
    model.close()


def test_init_applies_the_ctle_as_the_characterisation_fits_it(library, tmp_path):
    from measure.model_fit import ctle_transfer
    path = parameter_file(tmp_path)
    for name, value in (("ctle_gain", 0.83), ("ctle_zero_hz", 1.7e9), ("ctle_pole1_hz", 5.2e9),
                        ("ctle_pole2_hz", 3.2e10), ("ctle_delay_s", 6e-12)):
        replaced(path, name, value)
    impulse = ami.pulse_to_impulse(triangle_pulse() * 1e-3, UI, STEP)
    model = Model(library, impulse, parameter_string(path, **CODE, h1_code=0))
    assert model.done == 1, model.text
    expected = ctle_transfer(impulse, STEP, 0.83, 1.7e9, 5.2e9, 3.2e10, 6e-12)
    assert np.allclose(model.equalised(), expected, rtol=1e-9, atol=1e-6 * np.abs(expected).max())
    model.close()


@pytest.mark.parametrize("post_mv", [60.0, -40.0])
def test_init_takes_h1_from_the_impulse_and_removes_it(library, tmp_path, post_mv):
    path = parameter_file(tmp_path)
    pulse = triangle_pulse()
    pulse[4 * POINTS - 32:4 * POINTS + 32] += post_mv
    impulse = ami.pulse_to_impulse(pulse * 1e-3, UI, STEP)
    model = Model(library, impulse, parameter_string(path))
    assert model.done == 1, model.text
    assert outputs(model)["h1_mv"] == pytest.approx(post_mv / 2, rel=0.02)
    equalised = pulse_of(model.equalised())
    assert equalised[3 * POINTS] == pytest.approx(MAIN_MV * 1e-3, rel=0.01)
    assert abs(equalised[4 * POINTS]) < 0.01 * abs(post_mv) * 1e-3
    model.close()


def test_init_takes_explicit_h1_codes_through_the_trim(library, tmp_path):
    path = parameter_file(tmp_path)
    impulse = ami.pulse_to_impulse(triangle_pulse() * 1e-3, UI, STEP)
    model = Model(library, impulse, parameter_string(path, **CODE, h1_code=-10))
    assert model.done == 1, model.text
    assert "h1_mv -20" in model.out.value.decode()
    assert pulse_of(model.equalised())[4 * POINTS] == pytest.approx(0.040, rel=0.01)
    model.close()


@pytest.mark.parametrize("code, h1_mv", [(127, 254.0), (-128, -255.0)])
def test_init_holds_the_end_codes_as_the_logic_does(library, tmp_path, code, h1_mv):
    # sp at 128 + code and sn at 128 - code, 2 mV a code step; code -128
    # puts sn at 256, held at 255
    path = parameter_file(tmp_path)
    impulse = ami.pulse_to_impulse(triangle_pulse() * 1e-3, UI, STEP)
    model = Model(library, impulse, parameter_string(path, **CODE, h1_code=code))
    assert model.done == 1, model.text
    assert outputs(model)["h1_mv"] == pytest.approx(h1_mv, abs=1e-6)
    model.close()


def test_init_ignores_h1_code_while_h1_comes_from_the_impulse(library, tmp_path):
    path = parameter_file(tmp_path)
    impulse = ami.pulse_to_impulse(dfe_channel(60.0), UI, STEP)
    found = []
    for code in (0, 50):
        model = Model(library, impulse, parameter_string(path, h1_code=code))
        assert model.done == 1, model.text
        found.append(outputs(model))
        model.close()
    assert found[0] == found[1]
    assert found[0]["h1_mv"] == pytest.approx(30.0, rel=0.02)


@pytest.mark.parametrize("cursors, done", [(4, 0), (5, 1)])
def test_init_refuses_an_impulse_too_short_for_h1(library, tmp_path, cursors, done):
    # The peak at 3 UI is the sampling instant; h1 needs the impulse to
    # reach past 4 UI.
    path = parameter_file(tmp_path)
    impulse = ami.pulse_to_impulse(triangle_pulse(cursors=cursors) * 1e-3, UI, STEP)
    model = Model(library, impulse, parameter_string(path))
    assert model.done == done, model.text
    if not done:
        assert "ends before one UI after the sampling instant" in model.text
    model.close()
    coded = Model(library, impulse, parameter_string(path, **CODE, h1_code=0))
    assert coded.done == 1, coded.text
    coded.close()


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_init_embeds_the_parameter_file_of_each_corner(library, corner):
    impulse = ami.pulse_to_impulse(dfe_channel(30.0), UI, STEP)
    results = []
    path = IBIS / f"gisdq_rx_{corner}.params"
    for chosen in (f'(corner "{corner}")', f'(parameter_file "{path}")'):
        model = Model(library, impulse, f"(gisdq_rx {chosen})")
        assert model.done == 1, model.text
        results.append((model.equalised(), model.out.value.decode()))
        model.close()
    assert np.array_equal(results[0][0], results[1][0])
    assert results[0][1] == results[1][1]


def test_init_uses_a_different_set_at_each_corner(library):
    impulse = ami.pulse_to_impulse(triangle_pulse() * 1e-3, UI, STEP)
    peaks = {}
    for corner in ("tt", "ss", "ff"):
        model = Model(library, impulse, f'(gisdq_rx (corner "{corner}") (h1_source "code"))')
        assert model.done == 1, model.text
        peaks[corner] = pulse_of(model.equalised()).max()
        model.close()
    assert len(set(peaks.values())) == 3


def test_init_dips_the_pulse_at_each_sampling_edge(library, tmp_path):
    # The dip rises from 0 at -16 samples to 0.2 at the edge and falls to 0
    # at +32 samples; the edge at 3 UI holds the 200 mV peak and no other
    # edge holds anything.
    dip = np.concatenate((np.linspace(0, 0.2, 17), np.linspace(0.2, 0, 33)[1:]))
    path = replaced(parameter_file(tmp_path), "dip_response", " ".join(f"{d:.17g}" for d in dip))
    impulse = ami.pulse_to_impulse(triangle_pulse() * 1e-3, UI, STEP)
    model = Model(library, impulse, parameter_string(path, **CODE, h1_code=0))
    assert model.done == 1, model.text
    pulse = pulse_of(model.equalised()) * 1e3
    expected = {3 * POINTS - 8: 175 - 20, 3 * POINTS: 200 - 40, 3 * POINTS + 8: 175 - 30,
                3 * POINTS + 16: 150 - 20, 3 * POINTS + 40: 75.0, 2 * POINTS + 40: 125.0}
    for index, value in expected.items():
        assert pulse[index] == pytest.approx(value, abs=0.5), index
    model.close()


def test_init_impulse_is_the_get_wave_response_to_a_lone_bit(library, tmp_path):
    dip = np.concatenate((np.linspace(0, 0.2, 17), np.linspace(0.2, 0, 97)[1:]))
    path = replaced(parameter_file(tmp_path), "dip_response", " ".join(f"{d:.17g}" for d in dip))
    pulse = dfe_channel(60.0)
    model = Model(library, ami.pulse_to_impulse(pulse, UI, STEP), parameter_string(path))
    assert model.done == 1, model.text
    expected = pulse_of(model.equalised())
    model.close()

    # lone 1 at bit 20 against all 0s, one UI of output latency
    launch = 20
    outputs = []
    for bits in (np.zeros(40, dtype=np.uint8), np.eye(1, 40, launch, dtype=np.uint8)[0]):
        model = Model(library, ami.pulse_to_impulse(pulse, UI, STEP), parameter_string(path))
        done, output, _ = model.get_wave(ami.pad_waveform(pulse, UI, STEP, bits))
        assert done == 1
        outputs.append(output)
        model.close()
    start = (launch + 1) * POINTS
    response = (outputs[1] - outputs[0])[start:start + expected.size]
    assert np.abs(expected).max() > 0.15
    assert np.allclose(response, expected, atol=1e-6)


# ------------------------------------------------------------------------------
# AMI_GetWave
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("post_mv", [60.0, -40.0])
def test_get_wave_decides_with_the_unrolled_dfe(library, tmp_path, post_mv):
    path = parameter_file(tmp_path)
    pulse = dfe_channel(post_mv)
    model = Model(library, ami.pulse_to_impulse(pulse, UI, STEP), parameter_string(path))
    assert model.done == 1, model.text
    bits = ami.prbs.prbs7(127)
    done, output, clocks = model.get_wave(ami.pad_waveform(pulse, UI, STEP, bits))
    assert done == 1
    instants = np.round((clocks + UI / 2) / STEP).astype(int)
    assert np.allclose(np.diff(instants), POINTS)

    # one UI late, then +-main / 2 with the post-cursor taken off
    values = output[instants[5:]]
    sent = bits[instants[5:] // POINTS - 3 - 1]
    assert np.allclose(values, (sent - 0.5) * MAIN_MV * 1e-3, atol=1e-3)
    model.close()


def test_get_wave_adds_the_vref_shift(library, tmp_path):
    path = parameter_file(tmp_path)
    pulse = triangle_pulse() * 1e-3
    levels = []
    for code in (16, 20):
        model = Model(library, ami.pulse_to_impulse(pulse, UI, STEP),
                      parameter_string(path, **CODE, h1_code=0, vref_code=code))
        _, output, clocks = model.get_wave(ami.pad_waveform(pulse, UI, STEP, ami.prbs.prbs7(64)))
        levels.append(output[np.round((clocks[10:] + UI / 2) / STEP).astype(int)].mean())
        model.close()
    assert levels[1] - levels[0] == pytest.approx(4 * -1.5e-3, rel=0.01)


def test_get_wave_keeps_its_state_across_calls(library):
    pulse = dfe_channel(30.0)
    wave = ami.pad_waveform(pulse, UI, STEP, ami.prbs.prbs7(200))
    whole = Model(library, ami.pulse_to_impulse(pulse, UI, STEP), '(gisdq_rx (corner "ss"))')
    _, expected, expected_clocks = whole.get_wave(wave)
    parts = Model(library, ami.pulse_to_impulse(pulse, UI, STEP), '(gisdq_rx (corner "ss"))')
    pieces, clocks = [], []
    for start, stop in ((0, 700), (700, 701), (701, 5000), (5000, wave.size)):
        done, output, times = parts.get_wave(wave[start:stop])
        assert done == 1
        pieces.append(output)
        clocks.append(times)
    assert np.array_equal(np.concatenate(pieces), expected)
    assert np.array_equal(np.concatenate(clocks), expected_clocks)
    whole.close()
    parts.close()


def test_ami_eye_of_a_clean_pulse(tmp_path):
    path = parameter_file(tmp_path)
    found = ami.ami_eye(LIBRARY, triangle_pulse(), STEP, UI,
                        {"corner": "tt", "vref_code": 16, "h1_source": "impulse", "ctle_setting": 0,
                         "parameter_file": str(path)})
    assert found.height_mv == pytest.approx(MAIN_MV, rel=0.01)
    assert found.width_ui == pytest.approx(1.0, abs=0.03)
    assert "sample_delay_s" in found.parameters_out


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("parameters, words", [
    (None, "no parameter string"),
    ("", "empty parameter string"),
    ("(gisdq_rx (vref_code 16)", "not (gisdq_rx"),
    ("(other_rx (vref_code 16))", "not (gisdq_rx"),
    ("(gisdq_rx (vref_code))", "not (gisdq_rx"),
    ('(gisdq_rx (corner "nokit"))', "nokit"),
    ("(gisdq_rx (vref_code 32))", "outside"),
    ("(gisdq_rx (vref_code 1.5))", "not an integer"),
    ("(gisdq_rx (h1_code -129))", "outside"),
    ("(gisdq_rx (h1_code 128))", "outside"),
    ('(gisdq_rx (h1_source "auto"))', "not one of impulse, code"),
    ("(gisdq_rx (ctle_setting 1))", "ctle_setting"),
    ("(gisdq_rx (gain 3))", "unknown parameter gain"),
    ("(gisdq_rx (h1_mv 3))", "not an input"),
    ("(gisdq_rx (vref_code 15) (vref_code 16))", "twice"),
    ('(gisdq_rx (parameter_file "/nonexistent/gisdq.params"))', "cannot open"),
])
def test_init_refuses_a_bad_parameter_string(library, parameters, words):
    impulse = ami.pulse_to_impulse(triangle_pulse() * 1e-3, UI, STEP)
    model = Model(library, impulse, parameters)
    assert model.done == 0
    assert words in model.text
    done, _, _ = model.get_wave(np.zeros(4 * POINTS))
    assert done == 0
    model.close()


def test_init_refuses_a_garbled_parameter_file(library, tmp_path):
    path = replaced(parameter_file(tmp_path), "ctle_pole1_hz", "fast")
    model = Model(library, ami.pulse_to_impulse(triangle_pulse() * 1e-3, UI, STEP),
                  parameter_string(path))
    assert model.done == 0 and "ctle_pole1_hz" in model.text
    model.close()


@pytest.mark.parametrize("impulse, step, ui, words", [
    ([], STEP, UI, "impulse response of 0 samples"),
    ([1.0] * 40, STEP, UI, "shorter than two UIs"),
    ([np.inf] * 400, STEP, UI, "not finite"),
    ([0.0] * 400, 0.0, UI, "sample interval"),
    ([0.0] * 400, -STEP, UI, "sample interval"),
    ([0.0] * 400, UI / 6.5, UI, "whole samples"),
    ([0.0] * 400, UI / 4, UI, "whole samples"),
    ([0.0] * 400, STEP, 100e-12, "bit time 100 ps"),
    ([0.0] * 400, STEP, 0.0, "bit time"),
])
def test_init_refuses_a_bad_impulse_or_grid(library, impulse, step, ui, words):
    model = Model(library, impulse, '(gisdq_rx (corner "tt"))', step=step, ui=ui)
    assert model.done == 0
    assert words in model.text
    model.close()


def test_get_wave_refuses_a_bad_block_and_a_missing_model(library):
    impulse = ami.pulse_to_impulse(triangle_pulse() * 1e-3, UI, STEP)
    model = Model(library, impulse, '(gisdq_rx (corner "tt"))')
    assert model.done == 1, model.text
    done, _, _ = model.get_wave([0.0, np.nan, 0.0])
    assert done == 0
    clocks = (ctypes.c_double * 8)()
    assert library.AMI_GetWave((ctypes.c_double * 4)(), 4, clocks, None, None) == 0
    assert library.AMI_Close(None) == 1
    model.close()


def test_ami_eye_reports_the_library_message():
    with pytest.raises(MeasureError, match="outside"):
        ami.ami_eye(LIBRARY, triangle_pulse(), STEP, UI, {"corner": "tt", "vref_code": 40})
    with pytest.raises(MeasureError, match="cannot load"):
        ami.ami_eye(ROOT / "ibis" / "missing.so", triangle_pulse(), STEP, UI, {"corner": "tt"})
