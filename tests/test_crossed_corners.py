"""Crossed-corner record."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import crossed_corners  # noqa: E402


def test_worst_in_both_orders():
    assert crossed_corners.worst([1.0, 3.0, 2.0], "max") == 3.0
    assert crossed_corners.worst([3.0, 1.0, 2.0], "min") == 1.0
    assert crossed_corners.worst([-4.0, 3.0], "absmax") == -4.0
    assert crossed_corners.worst([3.0, -4.0], "absmax") == -4.0
    with pytest.raises(ValueError):
        crossed_corners.worst([1.0], "median")


def test_bounds():
    assert crossed_corners.meets(0.79, "max", 0.8)
    assert not crossed_corners.meets(0.81, "max", 0.8)
    assert not crossed_corners.meets(-5.1, "absmax", 5.0)
    assert crossed_corners.meets(45.0, "min", 45.0)
    assert not crossed_corners.meets(0.0, "min", 0.0)
    assert crossed_corners.meets(1.0, "max", None) is None


def test_figures_and_missing_runs(tmp_path):
    good = tmp_path / "nominal" / "spec" / "weights" / "fs_1v62_0c_sample_1"
    good.mkdir(parents=True)
    (good / "post.log").write_text("weight_error_pct = 0.2\nnoise line = x\n")
    other = tmp_path / "nominal" / "spec" / "weights" / "fs_1v62_0c_sample_2"
    other.mkdir(parents=True)
    (other / "post.log").write_text("weight_error_pct = 0.9\n")
    text, misses = crossed_corners.table(tmp_path, ["fs_1v62_0c", "ss_rc_low"], ["weights"])
    assert "| 0.9 |" in text
    assert any("0.9 against 0.8" in miss for miss in misses)
    assert any("ss_rc_low: no figure" in miss for miss in misses)
