"""Tests of the eprvcd reader."""

import pytest

from helpers import IDENTIFIERS, vcd_text
from okeweave.vcd import VcdError, read_vcd

NAMES = ["valid", "code0"]


def test_reads_changes(tmp_path):
    path = tmp_path / "a.vcd"
    path.write_text(vcd_text([(100, {"valid": 1}), (250, {"valid": 0, "code0": 1})], NAMES))
    changes = read_vcd(path, NAMES)
    assert changes["valid"] == [(0, 0), (100, 1), (250, 0)]
    assert changes["code0"] == [(0, 0), (250, 1)]


def test_missing_file_fails(tmp_path):
    with pytest.raises(VcdError, match="no such"):
        read_vcd(tmp_path / "absent.vcd", NAMES)


def test_missing_var_fails(tmp_path):
    path = tmp_path / "a.vcd"
    path.write_text(vcd_text([(100, {"valid": 1})], ["valid"]))
    with pytest.raises(VcdError, match="no var code0"):
        read_vcd(path, NAMES)


@pytest.mark.parametrize("line, message", [
    ("x" + IDENTIFIERS["valid"], "valid is x"),
    ("z" + IDENTIFIERS["code0"], "code0 is z"),
    ("1~", "unknown identifier"),
])
def test_bad_values_fail(tmp_path, line, message):
    text = vcd_text([(100, {"valid": 1})], NAMES) + f"#200\n{line}\n"
    path = tmp_path / "a.vcd"
    path.write_text(text)
    with pytest.raises(VcdError, match=message):
        read_vcd(path, NAMES)


@pytest.mark.parametrize("timescale, factor", [("1 fs", 1), ("1 ps", 1000), ("10 ps", 10000)])
def test_timescale_scales_to_fs(tmp_path, timescale, factor):
    path = tmp_path / "a.vcd"
    path.write_text(vcd_text([(100, {"valid": 1})], NAMES, timescale=timescale))
    assert read_vcd(path, NAMES)["valid"] == [(0, 0), (100 * factor, 1)]


@pytest.mark.parametrize("timescale", ["1 s", "3 ps", "ps", "1 furlong"])
def test_unknown_timescale_fails(tmp_path, timescale):
    path = tmp_path / "a.vcd"
    path.write_text(vcd_text([(100, {"valid": 1})], NAMES, timescale=timescale))
    with pytest.raises(VcdError, match="timescale"):
        read_vcd(path, NAMES)


def test_truncated_header_fails(tmp_path):
    path = tmp_path / "a.vcd"
    path.write_text("$timescale 1 fs $end\n$var wire 1 ! valid $end\n")
    with pytest.raises(VcdError):
        read_vcd(path, ["valid"])
