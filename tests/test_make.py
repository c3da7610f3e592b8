# ==============================================================================
# test_make.py  bench targets set up their own environment
# ==============================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def fresh_tree(tmp_path_factory):
    tree = tmp_path_factory.mktemp("fresh") / "gisdq"
    shutil.copytree(ROOT, tree, ignore=lambda folder, names: [
        name for name in names if Path(folder) == ROOT and name in ("build", ".git")])
    assert not (tree / "build").exists()
    return tree


def make(tree, *arguments):
    result = subprocess.run(["make", "--no-print-directory", *arguments], cwd=tree,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def position(lines, text):
    found = [index for index, line in enumerate(lines) if text in line]
    assert found, f"no step with {text!r}"
    return found[0]


def test_lane_makes_environment_and_builds_before_the_bench(fresh_tree):
    # The Verilator step's sub-make runs even under -n, and its folder is not
    # made in a dry run, so MAKE stands in as true.
    lines = make(fresh_tree, "-n", "lane", "CORNER=tt", "MAKE=true")
    bench = position(lines, "signoff sim signoff/gisdq.toml lane --corner tt")
    steps = ["/usr/bin/python3 -m venv build/venv",
             "build/venv/bin/pip install -q -r requirements.txt",
             "touch build/venv/requirements.stamp",
             "-c model/receiver.cpp -o build/model/receiver.o",
             "-o ibis/gisdq_rx.so",
             "verilator --cc",
             "-o build/logic/train ",
             "-o build/logic/reset_test.vvp"]
    for step in steps:
        assert position(lines, step) < bench, step
    assert position(lines, "-m venv") < position(lines, "pip install")


def test_venv_is_first_on_path_of_every_recipe(fresh_tree):
    lines = make(fresh_tree, "--eval", "show-path: ; @echo $(PATH)", "show-path")
    assert lines[-1].split(":")[0] == str(fresh_tree / "build" / "venv" / "bin")


def test_made_environment_is_not_made_again(fresh_tree):
    stamp = fresh_tree / "build" / "venv" / "requirements.stamp"
    stamp.parent.mkdir(parents=True)
    stamp.touch()
    try:
        lines = make(fresh_tree, "-n", "venv")
    finally:
        shutil.rmtree(fresh_tree / "build")
    assert not any("pip install" in line for line in lines)
