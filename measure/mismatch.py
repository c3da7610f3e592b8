# ==============================================================================
# mismatch.py  threshold mismatch drawn by device instance path
# ==============================================================================

import hashlib
import math
from pathlib import Path

from measure import MeasureError

# BSIM-CMG devices of the kit are OSDI instances, whose names start with N.
DEVICE_LETTER = "n"
INSTANCE_LETTER = "x"


def _logical_lines(text):
    """SPICE lines with continuations joined and comments removed, lower-cased."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError(f"continuation line with nothing before it: {raw.strip()!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def read_subcircuits(files):
    """{name: [(kind, instance name, subcircuit or None)]} from SPICE files.

    kind is "device" for an N instance and "instance" for an X instance, whose
    subcircuit is its last positional word.
    """
    subcircuits = {}
    for path in files:
        path = Path(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise MeasureError(f"{path}: cannot read netlist ({error.strerror})") from None
        current = None
        for line in _logical_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                if len(words) < 2:
                    raise MeasureError(f"{path}: .subckt without a name")
                if current is not None:
                    raise MeasureError(f"{path}: .subckt {words[1]} inside .subckt {current}")
                current = words[1]
                if current in subcircuits:
                    raise MeasureError(f"{path}: subcircuit {current} defined twice")
                subcircuits[current] = []
            elif words[0] == ".ends":
                if current is None:
                    raise MeasureError(f"{path}: .ends outside a subcircuit")
                current = None
            elif current is not None and words[0][0] == DEVICE_LETTER:
                subcircuits[current].append(("device", words[0], None))
            elif current is not None and words[0][0] == INSTANCE_LETTER:
                positional = [word for word in words[1:] if "=" not in word]
                if not positional:
                    raise MeasureError(f"{path}: instance {words[0]} names no subcircuit")
                subcircuits[current].append(("instance", words[0], positional[-1]))
        if current is not None:
            raise MeasureError(f"{path}: subcircuit {current} has no .ends")
    return subcircuits


def device_paths(files, subckt):
    """Paths of every device inside one instance of `subckt`, such as
    "xphase0.xsp.ninputp", in netlist order."""
    subcircuits = read_subcircuits(files)
    paths = []

    def walk(name, prefix, stack):
        if name not in subcircuits:
            raise MeasureError(f"subcircuit {name} is not defined in the netlists given")
        if name in stack:
            raise MeasureError(f"subcircuit {name} instantiates itself")
        for kind, instance, child in subcircuits[name]:
            if kind == "device":
                paths.append(prefix + instance)
            else:
                walk(child, prefix + instance + ".", stack + (name,))

    walk(subckt.lower(), "", ())
    if not paths:
        raise MeasureError(f"subcircuit {subckt} holds no device")
    return paths


def delvtrand(seed, sigma, key):
    """Threshold shift in volts of the device named by `key`, a fixed function
    of (seed, key): a normal draw of standard deviation `sigma` by the
    Box-Muller transform of two uniforms hashed from the seed and the key."""
    if not sigma >= 0:
        raise MeasureError(f"mismatch sigma must not be negative, got {sigma}")
    digest = hashlib.blake2b(f"{int(seed)}:{key.lower()}".encode(), digest_size=16).digest()
    first = (int.from_bytes(digest[:8], "little") + 0.5) / 2.0**64
    second = int.from_bytes(digest[8:], "little") / 2.0**64
    return sigma * math.sqrt(-2.0 * math.log(first)) * math.cos(2.0 * math.pi * second)


def alter_lines(instance, subckt, files, seed, sigma, key_prefix=""):
    """ngspice control lines giving every device inside `instance` (a path of
    X instances from the top, such as "xdut" or "xdut.xrx") its delvtrand.

    The key of a device is key_prefix followed by its path inside the
    instance, so that a reduced deck reaches the values of a larger one."""
    lines = []
    for path in device_paths(files, subckt):
        value = delvtrand(seed, sigma, key_prefix + path)
        lines.append(f"alter @{DEVICE_LETTER}.{instance.lower()}.{path}[delvtrand]={value:.6e}")
    return lines
