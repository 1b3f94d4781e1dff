"""Tests of the Okeweave bench post scripts."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from helpers import conversion_changes, ideal_conversions, printed_figures, vcd_text
from okeweave.cases import read_case

ROOT = Path(__file__).resolve().parent.parent
MODES = ROOT / "tests" / "cases" / "modes.csv"


def run_post(run_folder, *args):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if run_folder is not None:
        env["SIGNOFF_DIR"] = str(run_folder)
    done = subprocess.run([sys.executable, "-m", "okeweave.post", *map(str, args)],
                          cwd=ROOT, env=env, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    return done.returncode, printed_figures(done.stdout)


def write_run(folder, conversions, name="okeweave.vcd"):
    (folder / name).write_text(vcd_text(conversion_changes(conversions)))


def test_codes_ideal_run(tmp_path):
    planned = ideal_conversions(read_case(MODES))
    assert len(planned) == 7
    write_run(tmp_path, planned)
    code, figures = run_post(tmp_path, "codes", MODES)
    assert code == 0
    assert figures["conversions"] == 7
    assert figures["planned"] == 7
    assert figures["sign_errors"] == 0
    assert 0 <= figures["code_error_lsb"] <= 0.5


def test_codes_error_and_signs(tmp_path):
    planned = ideal_conversions(read_case(MODES))
    slot, value, signs = planned[4]
    planned[4] = (slot, value + 3, signs ^ 0b11)
    write_run(tmp_path, planned)
    code, figures = run_post(tmp_path, "codes", MODES)
    assert code == 0
    assert figures["sign_errors"] == 1
    assert 2.5 <= figures["code_error_lsb"] <= 3.5


@pytest.mark.parametrize("change", ["fewer", "more", "late"])
def test_codes_count_and_timing_fail(tmp_path, change):
    planned = ideal_conversions(read_case(MODES))
    if change == "fewer":
        planned = planned[:-1]
    elif change == "more":
        planned.append((planned[-1][0] + 1, 128, 1))
    else:
        planned[3] = (planned[3][0] + 1,) + planned[3][1:]
    write_run(tmp_path, planned)
    code, _ = run_post(tmp_path, "codes", MODES)
    assert code != 0


def test_codes_missing_or_garbled_input_fails(tmp_path):
    assert run_post(tmp_path, "codes", MODES)[0] != 0
    assert run_post(None, "codes", MODES)[0] != 0
    (tmp_path / "okeweave.vcd").write_text("$timescale 1 fs $end\nnonsense\n")
    assert run_post(tmp_path, "codes", MODES)[0] != 0
    write_run(tmp_path, ideal_conversions(read_case(MODES)))
    assert run_post(tmp_path, "codes", tmp_path / "absent.csv")[0] != 0


def test_ripple_shift_both_orders(tmp_path):
    case = ROOT / "tests" / "cases" / "ripple.csv"
    planned = ideal_conversions(read_case(case))
    assert {value for _, value, _ in planned} <= {224, 31}
    shifted = list(planned)
    shifted[2] = (shifted[2][0], shifted[2][1] + 1, shifted[2][2])
    shifted[3] = (shifted[3][0], shifted[3][1] - 2, shifted[3][2])
    for quiet, rippled in ((planned, shifted), (shifted, planned)):
        write_run(tmp_path, quiet)
        write_run(tmp_path, rippled, "okeweave_ripple.vcd")
        code, figures = run_post(tmp_path, "ripple", case)
        assert code == 0
        assert figures["code_shift_lsb"] == 2


def test_ripple_needs_both_runs(tmp_path):
    case = ROOT / "tests" / "cases" / "ripple.csv"
    write_run(tmp_path, ideal_conversions(read_case(case)))
    assert run_post(tmp_path, "ripple", case)[0] != 0


def test_weights_file(tmp_path):
    path = tmp_path / "weights.txt"
    path.write_text("# joined top-plate step\nA 0.100\nB 0.100\nC 0.102\nD 0.098\n")
    code, figures = run_post(tmp_path, "weights", path)
    assert code == 0
    assert figures["weight_error_pct"] == pytest.approx(2.0)


@pytest.mark.parametrize("text", [
    "A 0.1\nB 0.1\nC 0.1\n",
    "A 0.1\nB 0.1\nC 0.1\nC 0.1\n",
    "A 0.1\nB 0.1\nC 0.1\nE 0.1\n",
    "A 0.1\nB 0.1\nC 0.1\nD zero\n",
    "A 0.1\nB 0.1\nC 0.1\nD 0.1 0.2\n",
    "",
])
def test_weights_garbled_fails(tmp_path, text):
    path = tmp_path / "weights.txt"
    path.write_text(text)
    assert run_post(tmp_path, "weights", path)[0] != 0


def test_power_file(tmp_path):
    path = tmp_path / "power.txt"
    path.write_text("VDDA 1.8 5e-5\nVREFP 1.2 1e-5\nVCM 0.6 0\nVREFN 0 3e-6\n")
    code, figures = run_post(tmp_path, "power", path)
    assert code == 0
    assert figures["analog_power_uw"] == pytest.approx(90 + 12)


@pytest.mark.parametrize("text", ["", "VDDA 1.8\n", "VDDA 1.8 x\n", "VDDA 1.8 1e-5\nVDDA 1.8 1e-5\n"])
def test_power_garbled_fails(tmp_path, text):
    path = tmp_path / "power.txt"
    path.write_text(text)
    assert run_post(tmp_path, "power", path)[0] != 0
    assert run_post(tmp_path, "power", tmp_path / "absent.txt")[0] != 0
