# ==============================================================================
# ami.py  read eye through the IBIS-AMI library with pyibis-ami
# ==============================================================================
"""The channel at the receiver pad is a pad pulse response from the model
characterisation (pad_pulse_response_mv), one UI of a 1 among 0s on a grid
of sample_interval from the bit's launch. AMI_Init takes its impulse, and
AMI_GetWave the pad waveform of a PRBS7 stream, both for symbols of +-0.5
about the pad mid-level. AMI_GetWave returns the CTLE output less the
threshold that the previous decision selects, so the plain eye of its
output about the sampling instants is the eye at the decision, the unrolled
DFE included. For a DFE with the right h1 it equals the eye at the CTLE
output conditioned on the previous bit (measure/eye.py read_eye), which the
lane compares with it.
"""

import ctypes
import re
from dataclasses import dataclass, field

import numpy as np
from pyibisami.ami.model import AMIModel, AMIModelInitializer

from measure import MeasureError, eye, prbs

ROOT_NAME = "gisdq_rx"
PRBS_SEED = 0x7F
PERIODS = 3
OUTPUT_NAMES = ("sample_delay_s", "h1_mv")


@dataclass
class AmiEye:
    """AMI read eye at the decision, with the run it came from.

    `read` is the eye of the AMI_GetWave output; its plain (unconditioned)
    eye is the eye at the decision, and its conditioned eye is kept as an
    extra figure. `outputs` holds the model's output parameters after
    AMI_Init, `parameters_out` their string, `clock_times` the clock times
    of AMI_GetWave (s), `output` its waveform on `time`, where bit n of
    `bits` is sampled at first_centre + n UI; the first `preamble_ui` bits
    are left out. `bits_compared` decisions matched the bits sent.
    """
    read: eye.ReadEye
    outputs: dict
    parameters_out: str
    first_centre: float
    preamble_ui: int
    bits_compared: int
    clock_times: np.ndarray = field(repr=False)
    time: np.ndarray = field(repr=False)
    output: np.ndarray = field(repr=False)
    bits: np.ndarray = field(repr=False)

    @property
    def height_mv(self):
        return self.read.unconditioned.height_mv

    @property
    def width_ui(self):
        return self.read.unconditioned.width_ui

    @property
    def centre_ui(self):
        return self.read.unconditioned.centre_ui

    @property
    def conditioned_height_mv(self):
        return self.read.conditioned.height_mv

    @property
    def conditioned_width_ui(self):
        return self.read.conditioned.width_ui

    @property
    def h1_mv(self):
        return self.outputs["h1_mv"]


def _pulse(pulse, ui, sample_interval):
    pulse = np.asarray(pulse, dtype=float)
    if pulse.ndim != 1 or pulse.size == 0 or not np.isfinite(pulse).all():
        raise MeasureError("pad pulse must be a flat, finite, non-empty sequence")
    if not (sample_interval > 0 and ui > 0):
        raise MeasureError(f"sample interval {sample_interval} and UI {ui} must be positive")
    samples = ui / sample_interval
    if abs(samples - round(samples)) > 1e-6 * samples or round(samples) < 8:
        raise MeasureError(f"UI of {samples:.6g} samples; it must be a whole number, 8 or more")
    if pulse.size < 2 * round(samples):
        raise MeasureError(f"pad pulse of {pulse.size} samples is shorter than two UIs")
    return pulse, int(round(samples))


def pulse_to_impulse(pulse, ui, sample_interval):
    """Impulse response (per second) whose response to one UI of a unit step is `pulse`.

    The step response is the running sum of the pulse repeated every UI, and
    the impulse is its difference over one sample interval, divided by it.
    """
    pulse, samples = _pulse(pulse, ui, sample_interval)
    step = pulse.copy()
    for i in range(samples, step.size):
        step[i] += step[i - samples]
    return np.diff(step, prepend=0.0) / sample_interval


def pad_waveform(pulse, ui, sample_interval, bits):
    """Pad waveform of `bits`, each launched one UI after the last from time
    zero, as symbols of +-0.5, in the units of `pulse`."""
    pulse, samples = _pulse(pulse, ui, sample_interval)
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not ((bits == 0) | (bits == 1)).all():
        raise MeasureError("bits must be a flat, non-empty sequence of 0 and 1")
    symbols = np.zeros(bits.size * samples)
    symbols[::samples] = bits - 0.5
    return np.convolve(symbols, pulse)[:symbols.size]


def output_parameters(text, required=OUTPUT_NAMES):
    """Numbers of an output parameter string such as
    (gisdq_rx (sample_delay_s 4.4e-10) (h1_mv -7.9)), by name."""
    if not isinstance(text, str):
        raise MeasureError(f"output parameters {text!r} are not a string")
    body = re.fullmatch(rf"\s*\(\s*{ROOT_NAME}((?:\s*\(\s*\w+\s+[^()\s]+\s*\))*)\s*\)\s*", text)
    if not body:
        raise MeasureError(f"output parameters {text!r} are not ({ROOT_NAME} (name value) ...)")
    values = {}
    for name, value in re.findall(r"\(\s*(\w+)\s+([^()\s]+)\s*\)", body[1]):
        if name in values:
            raise MeasureError(f"output parameter {name} is given twice in {text!r}")
        try:
            values[name] = float(value)
        except ValueError:
            raise MeasureError(f"output parameter {name} is {value!r}, not a number") from None
    missing = [name for name in required if name not in values]
    if missing:
        raise MeasureError(f"output parameters {text!r} lack {', '.join(missing)}")
    return values


def _checked(model, what):
    # AMIModel drops the return codes of the library, so each bound function
    # gets a check that raises on a return of 0, with the message of AMI_Init.
    def check(result, function, arguments):
        if result != 1:
            message = ""
            if what == "AMI_Init":
                message = ": " + (model.msg.decode(errors="replace") if model.msg else "no message")
            raise MeasureError(f"{what} returned {result}{message}")
        return result
    return check


def ami_eye(library, pad_pulse_mv, sample_interval, ui, parameters, periods=PERIODS,
            preamble_ui=None):
    """Read eye at the decision of the AMI library on a channel given by its
    pad pulse (mV).

    `parameters` are the model-specific In parameters (corner, vref_code,
    h1_source, h1_code, ctle_setting, parameter_file). PRBS7 runs from its
    fixed seed for `periods` periods; the first `preamble_ui` bits (by
    default the pulse length and two more) are left out of the eye. A
    decision of the library that differs from the bit sent, or a clock time
    missing from AMI_GetWave, is an error.
    """
    pulse = np.asarray(pad_pulse_mv, dtype=float) * 1e-3
    impulse = pulse_to_impulse(pulse, ui, sample_interval)
    samples = int(round(ui / sample_interval))
    bits = prbs.prbs7(periods * prbs.PERIOD, seed=PRBS_SEED)
    wave = pad_waveform(pulse, ui, sample_interval, bits)
    if preamble_ui is None:
        preamble_ui = int(np.ceil(pulse.size / samples)) + 2

    try:
        model = AMIModel(str(library))
    except OSError as error:
        raise MeasureError(f"{library}: cannot load the AMI library ({error})") from None
    for function, what in ((model._amiInit, "AMI_Init"), (model._amiGetWave, "AMI_GetWave")):
        function.restype = ctypes.c_long
        function.errcheck = _checked(model, what)

    initializer = AMIModelInitializer({"root_name": ROOT_NAME, **parameters})
    initializer.sample_interval = sample_interval
    initializer.bit_time = ui
    initializer.channel_response = impulse
    model.initialize(initializer)
    parameters_out = model.ami_params_out
    outputs = output_parameters(parameters_out)

    # One call for the whole stream, because AMIModel.getWave strings together
    # every call's whole clock buffer, padding and end marker included.
    output, clocks, _ = model.getWave(wave, bits_per_call=bits.size)

    # clock times up to the end marker, one a UI
    clocks = np.asarray(clocks, dtype=float)
    ended = np.flatnonzero(clocks < 0)
    clocks = clocks[:ended[0]] if ended.size else clocks
    if clocks.size < prbs.PERIOD:
        raise MeasureError(f"AMI_GetWave gave {clocks.size} clock times for {bits.size} bits")
    if np.max(np.abs(np.diff(clocks) - ui)) > 1e-3 * ui:
        raise MeasureError("AMI_GetWave clock times are not one UI apart")
    instants = clocks + ui / 2

    # bit alignment from the decisions at the sampling instants
    time = np.arange(output.size) * sample_interval
    instants = instants[instants <= time[-1]]
    decisions = (np.interp(instants, time, output) > 0).astype(np.uint8)
    errors, compared, latency = prbs.align(bits, decisions)
    if errors:
        raise MeasureError(f"the AMI output decides {errors} of {compared} bits wrongly")
    first_centre = instants[0] + latency * ui

    # The library gives a clock time for every UI of the input but the ones
    # its latency holds back, and that latency is how far bit 0's decision
    # lies after the sampling delay.
    held_ui = int(round((first_centre - outputs["sample_delay_s"]) / ui))
    expected = bits.size - held_ui
    if held_ui < 0 or abs(clocks.size - expected) > 1:
        raise MeasureError(f"AMI_GetWave gave {clocks.size} clock times for {bits.size} bits "
                           f"at a latency of {held_ui} UI, {expected} expected")

    # The output takes the next bit's threshold from the UI boundary on, so
    # the eye stops one phase short of +0.5 UI; there a wrong h1 would show
    # a spurious opening.
    covered = bits[:int((time[-1] - first_centre) / ui - 0.5)]
    read = eye.read_eye(time, output, covered, first_centre, ui, preamble_ui=preamble_ui,
                        end_phase=False)
    return AmiEye(read, outputs, parameters_out, first_centre, preamble_ui, compared, clocks,
                  time, output, covered)
