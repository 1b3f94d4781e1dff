"""Tests of the cross-slot coupling bound of the drawn array."""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("coupling_bound", ROOT / "scripts" / "coupling_bound.py")
coupling_bound = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(coupling_bound)


@pytest.mark.parametrize("a, b, side", [
    ("BPC16", "TPB", "P"),   # later bottom plate onto an earlier floating top plate
    ("BNDX", "TPA", "P"),
    ("BPA16", "TPC", None),  # earlier bottom plate, later top still held: no term
    ("BPB8", "TPA", None),   # same slot
    ("TPA", "TPC", "P"),     # the later top plate keeps the charge
    ("TNB", "TPD", "P"),
    ("TPC", "TPD", None),
    ("TCN", "TNA", "N"),     # TC held until the converting slot
    ("TCP", "TPC", None),
    ("BPA16", "BPC16", None),
])
def test_wrong_slot(a, b, side):
    x, y = sorted((a, b))
    assert coupling_bound.wrong_slot(x, y) == side


@pytest.mark.parametrize("a, b, side", [
    ("TPA", "TPB", "P"),     # every subset in its own slot at N = 4
    ("TNA", "TPB", "P"),
    ("TNC", "TND", "N"),
    ("TNA", "TPA", None),    # one subset, one instant
    ("TCP", "TPC", "P"),     # C moves before the converting slot
    ("TCP", "TPD", None),
])
def test_wrong_slot_n4(a, b, side):
    x, y = sorted((a, b))
    assert coupling_bound.wrong_slot(x, y, 4) == side


def test_signed_bound_n4(tmp_path, capsys):
    netlist = tmp_path / "cdac_array.spice"
    netlist.write_text(
        ".subckt cdac_array TPA TPB TNA TNB\n"
        "C0 TPA TPB 3f\n"
        "C1 TNA TPB 2f\n"
        "C2 TNA TNB 1f\n"
        ".ends\n")
    assert coupling_bound.main(["x", str(netlist)]) == 0
    out = capsys.readouterr().out
    # A moves: 3 fF and 1 fF onto its own sides, 2 fF onto the other side
    assert "moving subset A: +2.00 fF net over both sides" in out
    per_ff = 0.6e-15 / 1.3e-12 / 9.375e-3
    assert f"with the sides' signs: 2.60 fF, {2.6 * per_ff:.3f} LSB at N = 4" in out


def test_values_and_bound(tmp_path, capsys):
    netlist = tmp_path / "cdac_array.spice"
    netlist.write_text(
        ".subckt cdac_array TPA TPC\n"
        "X0 TPA BPA16 sky130_fd_pr__cap_mim_m3_1 l=2 w=2\n"
        "C0 TPA TPC 1f\n"
        "C1 TPC TPA 500a\n"
        "C2 BPC16 TPB 0.5f\n"
        "C3 TPA VSS 9f\n"
        ".ends\n")
    assert coupling_bound.value("500a") == pytest.approx(0.5e-15)
    assert coupling_bound.main(["x", str(netlist)]) == 0
    out = capsys.readouterr().out
    assert "side P: 2.00 fF extracted" in out
    # 2.0 fF extracted and 0.15 fF a side by hand, at 0.6 V / 1.3 pF / 9.375 mV
    total = 2.0 + 0.3
    assert f"bound at N = 2: {total * 0.6e-15 / 1.3e-12 / 9.375e-3:.3f} LSB" in out
