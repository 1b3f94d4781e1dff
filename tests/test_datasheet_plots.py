"""Datasheet plot script: its readers of the run folders."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def script():
    spec = importlib.util.spec_from_file_location("datasheet_plots",
                                                  ROOT / "scripts" / "datasheet_plots.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


POST_LOG = """convert_n4: reading okeweave.vcd
window  N   slots   signs       y/V ideal  code  error
     0  4     0-3    +---  -0.18630   108   107  0.628
     1  4     4-7    -+++   1.19409   255   255  0.130
conversions = 2
code_error_lsb = 0.628
"""


def test_window_table(tmp_path):
    path = tmp_path / "post.log"
    path.write_text(POST_LOG)
    assert script().windows(path) == [(-0.18630, 0.628), (1.19409, 0.130)]


def test_figures_of_a_log(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("window_power_uw = 147.366\nNote: done\ntrim_code = -4\n")
    assert script().figures(path) == {"window_power_uw": 147.366, "trim_code": -4.0}


def test_missing_and_empty_inputs_fail(tmp_path):
    module = script()
    with pytest.raises(module.PlotError, match="missing"):
        module.windows(tmp_path / "post.log")
    (tmp_path / "post.log").write_text("conversions = 0\n")
    with pytest.raises(module.PlotError, match="no window table"):
        module.windows(tmp_path / "post.log")
