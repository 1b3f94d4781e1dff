"""Deck text and whole-converter runs."""

import pytest

from okeweave import deck


def test_includes_are_inlined_and_root_filled(tmp_path):
    (tmp_path / "part.sp").write_text("r1 a b 1k")
    text = deck.expand("* title\n.include $ROOT/part.sp\n.end", tmp_path)
    assert text == "* title\nr1 a b 1k\n.end"


def test_missing_include_fails(tmp_path):
    with pytest.raises(deck.DeckError, match="is not a file"):
        deck.expand(".include $ROOT/absent.sp", tmp_path)


def test_run_without_vcd_fails(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text("* empty bench\nv1 a 0 1\nr1 a 0 1k\n.control\nset num_threads=1\nop\n.endc\n.end\n")
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "netlist.spice").write_text("* netlist\n")
    with pytest.raises(deck.DeckError, match="failed"):
        deck.run_converter(template, tmp_path / "run", tmp_path / "header.spice",
                           tmp_path / "netlist.spice", tmp_path)
