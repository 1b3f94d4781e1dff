"""Tests of the switch on-conductance summary."""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("plot_switch_on", ROOT / "scripts" / "plot_switch_on.py")
plot_switch_on = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plot_switch_on)


def sweep_block(name, points):
    return [f" v-sweep  {name}"] + [f" {v:.4f}  {g:.4f}" for v, g in points]


def join_block(name, points):
    return [f" time  tc  {name}"] + [f" {t:.3e}  {v:.4f}  {g:.4f}" for t, v, g in points]


def write_data(path, sample_points):
    lines = []
    lines += sweep_block("g_input", [(0.0, 900.0), (0.6, 300.0), (1.2, 700.0)])
    lines += sweep_block("g_sample", sample_points)
    for name, centre in [("g_vrefp", 1.2), ("g_vcm", 0.6), ("g_vrefn", 0.0), ("g_top", 0.6), ("g_tc_reset", 0.6)]:
        lines += sweep_block(name, [(centre - 0.05, 10.0), (centre, 20.0), (centre + 0.05, 40.0)])
    # a low point before the judged window must be ignored
    lines += join_block("g_join_p", [(5e-9, 0.6, 1.0), (10e-9, 0.03, 800.0), (40e-9, 1.17, 600.0)])
    lines += join_block("g_join_n", [(5e-9, 0.6, 1.0), (10e-9, 1.17, 500.0), (40e-9, 0.03, 900.0)])
    path.write_text("\n".join(lines) + "\n")


def test_known_answer(tmp_path):
    data = tmp_path / "switch_on.dat"
    write_data(data, [(0.0, 100.0), (0.8, 5.0), (1.2, 50.0)])
    rows = {row[0]: row for row in plot_switch_on.summarize(plot_switch_on.read_blocks(data))}
    assert rows["g_input"][3] == pytest.approx(300.0)
    assert rows["g_input"][4] == pytest.approx(0.6)
    assert rows["g_sample"][3] == pytest.approx(5.0)
    assert rows["g_vrefp"][3] == pytest.approx(20.0)
    assert rows["g_join_p"][3] == pytest.approx(600.0)
    assert rows["g_join_n"][3] == pytest.approx(500.0)
    assert rows["g_join_n"][4] == pytest.approx(1.17)


def test_worst_in_either_order(tmp_path):
    data = tmp_path / "switch_on.dat"
    write_data(data, [(0.0, 5.0), (0.8, 100.0), (1.2, 50.0)])
    rows = {row[0]: row for row in plot_switch_on.summarize(plot_switch_on.read_blocks(data))}
    assert rows["g_sample"][3] == pytest.approx(5.0)
    assert rows["g_sample"][4] == pytest.approx(0.0)


def test_writes_csv_and_png(tmp_path):
    data = tmp_path / "switch_on.dat"
    write_data(data, [(0.0, 100.0), (0.8, 5.0), (1.2, 50.0)])
    csv, png = tmp_path / "s.csv", tmp_path / "s.png"
    assert plot_switch_on.main([str(data), "--run", "test run", "--csv", str(csv), "--png", str(png)]) == 0
    text = csv.read_text().splitlines()
    assert text[0] == "# test run"
    assert "sample gate,0 to 1.2 V,5,0.800" in text
    assert png.stat().st_size > 0


def test_missing_curve_fails(tmp_path):
    data = tmp_path / "switch_on.dat"
    write_data(data, [(0.0, 100.0), (0.8, 5.0), (1.2, 50.0)])
    text = data.read_text().split(" v-sweep  g_vcm")[0]
    data.write_text(text)
    with pytest.raises(ValueError):
        plot_switch_on.read_blocks(data)


def test_garbled_line_fails(tmp_path):
    data = tmp_path / "switch_on.dat"
    write_data(data, [(0.0, 100.0), (0.8, 5.0), (1.2, 50.0)])
    data.write_text(data.read_text().replace(" 0.8000  5.0000", " 0.8000"))
    with pytest.raises(ValueError):
        plot_switch_on.read_blocks(data)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        plot_switch_on.read_blocks(tmp_path / "absent.dat")
