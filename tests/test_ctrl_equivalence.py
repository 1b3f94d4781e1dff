"""The controller's ports against its reference structure, cycle for cycle."""

import re
import subprocess
from pathlib import Path

import pytest

from okeweave import logic

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    image = tmp_path_factory.mktemp("equivalence") / "ctrl_equivalence_tb.vvp"
    print(f"compiling {image}")
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", "ctrl_equivalence_tb",
                           str(ROOT / "rtl" / "okeweave_ctrl.sv"), str(ROOT / "tests" / "ctrl_reference.sv"),
                           str(ROOT / "tests" / "ctrl_equivalence_tb.sv")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "warning" not in done.stderr.lower(), done.stderr
    return image


def run(image, *args):
    done = subprocess.run(["vvp", "-n", str(image), *args], capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", done.stdout, re.M)}
    assert {"checks", "mismatches"} <= figures.keys(), done.stdout
    return figures, done.stdout


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_ports_match_the_reference(testbench, seed):
    print(f"running seed {seed}")
    figures, log = run(testbench, f"+seed={seed}")
    print(f"checks {figures['checks']}, mismatches {figures['mismatches']}")
    assert figures["checks"] > 50000
    assert figures["mismatches"] == 0, log


def test_a_changed_port_is_seen(testbench, tmp_path):
    print("releasing group 0 late")
    source = (ROOT / "rtl" / "okeweave_ctrl.sv").read_text()
    changed = source.replace("        up_live           <= 7'd0;", "        up_live           <= 7'd1;")
    assert changed != source
    (tmp_path / "ctrl.sv").write_text(changed)
    image = tmp_path / "changed.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "ctrl_equivalence_tb", str(tmp_path / "ctrl.sv"),
                    str(ROOT / "tests" / "ctrl_reference.sv"), str(ROOT / "tests" / "ctrl_equivalence_tb.sv")],
                   check=True)
    figures, _ = run(image, "+slots=40", "+irregular=0")
    print(f"mismatches {figures['mismatches']}")
    assert figures["mismatches"] > 0


def test_kit_cells_match_the_reference(tmp_path):
    print("compiling the controller with its kit cells")
    image = tmp_path / "cells.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-DOKEWEAVE_CELLS", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", str(image),
                           "-s", "ctrl_equivalence_tb", *map(str, logic.cell_models()),
                           str(ROOT / "rtl" / "okeweave_ctrl.sv"), str(ROOT / "tests" / "ctrl_reference.sv"),
                           str(ROOT / "tests" / "ctrl_equivalence_tb.sv")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures, log = run(image, "+seed=4", "+slots=200", "+irregular=200")
    print(f"checks {figures['checks']}, mismatches {figures['mismatches']}")
    assert figures["checks"] > 20000
    assert figures["mismatches"] == 0, log
