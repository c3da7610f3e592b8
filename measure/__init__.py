# ==============================================================================
# __init__.py  lane bench measurements: waves, PRBS, eyes, energy
# ==============================================================================


class MeasureError(Exception):
    """A waveform or bit stream that cannot be measured as asked."""


from measure.waves import read_wrdata, resample, vector
from measure.prbs import prbs7, align, sample_bits
from measure.eye import Eye, ReadEye, read_eye, write_eye
from measure.energy import energy_per_bit

__all__ = [
    "MeasureError",
    "read_wrdata", "resample", "vector",
    "prbs7", "align", "sample_bits",
    "Eye", "ReadEye", "read_eye", "write_eye",
    "energy_per_bit",
]
