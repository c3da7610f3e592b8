# ==============================================================================
# test_ami_file.py  ibis/gisdq_rx.ami through pyibis-ami's own parser
# ==============================================================================

import re
import subprocess
from pathlib import Path

import pytest
from pyibisami.ami.configurator import AMIParamConfigurator
from pyibisami.ami.parser import parse_ami_file_contents

ROOT = Path(__file__).resolve().parents[1]
AMI_FILE = ROOT / "ibis" / "gisdq_rx.ami"
DECLARATIONS = ROOT / "model" / "ami_parameters.inc"
PRINTER = ROOT / "build" / "ami" / "ami_file"


def declared(kind):
    """(name, fields) of each GISDQ_AMI_<kind> line of the declaration file."""
    pattern = re.compile(rf"^GISDQ_AMI_{kind}\((\w+),\s*(.*)\)\s*$")
    found = [pattern.match(line) for line in DECLARATIONS.read_text().splitlines()]
    return [(match[1], [field.strip() for field in match[2].split(",")]) for match in found if match]


@pytest.fixture(scope="module")
def parsed():
    errors, warnings, root, description, reserved, specific = parse_ami_file_contents(
        AMI_FILE.read_text())
    return {"errors": errors, "warnings": warnings, "root": root, "description": description,
            "reserved": reserved, "specific": specific}


def test_file_parses_without_errors_or_warnings(parsed):
    assert parsed["errors"] == []
    assert parsed["warnings"] == []
    assert parsed["root"] == "gisdq_rx"
    assert "unrolled one-tap DFE" in parsed["description"]


def test_every_reserved_parameter_is_found(parsed):
    reserved = declared("RESERVED")
    assert {"AMI_Version", "Init_Returns_Impulse", "GetWave_Exists"} <= {name for name, _ in reserved}
    assert set(parsed["reserved"]) == {name for name, _ in reserved}
    assert parsed["reserved"]["Init_Returns_Impulse"].pvalue is True
    assert parsed["reserved"]["GetWave_Exists"].pvalue is True
    assert parsed["reserved"]["AMI_Version"].pvalue == "7.0"


def test_every_model_parameter_is_found_as_declared(parsed):
    declarations = declared("PARAMETER")
    assert len(declarations) >= 5
    assert set(parsed["specific"]) == {name for name, _ in declarations}
    for name, (usage, kind, form, default, minimum, maximum, *_) in declarations:
        parameter = parsed["specific"][name]
        assert (parameter.pusage, parameter.ptype, parameter.pformat) == (usage, kind, form), name
        if form == "Range":
            assert parameter.pmin == float(minimum) and parameter.pmax == float(maximum), name
        if usage == "In" and form != "Value":
            assert str(parameter.pdefault) == default.replace('\\"', "").strip('"'), name


def test_defaults_reach_the_model_parameter_string():
    configurator = AMIParamConfigurator(AMI_FILE.read_text())
    assert configurator.input_ami_params == {"root_name": "gisdq_rx", "corner": "tt",
                                             "vref_code": 16, "h1_source": "impulse",
                                             "h1_code": 0,
                                             "ctle_setting": 0, "parameter_file": ""}


def test_file_is_the_printer_output():
    if not PRINTER.is_file():
        pytest.fail(f"{PRINTER.relative_to(ROOT)} is not built (make model-build)")
    printed = subprocess.run([str(PRINTER)], capture_output=True, text=True, check=True).stdout
    assert printed == AMI_FILE.read_text()
