"""Trim bench tests in ngspice: one mismatch sample across processes and points."""

import os
import re
from pathlib import Path

import pytest

from okeweave import trim
from okeweave import trim_bench as bench

ROOT = Path(__file__).resolve().parent.parent
CELLS = [ROOT / "build" / "netlists" / f"{cell}.spice"
         for cell in ("comparator", "cdac_array", "join_driver", "join_bootstrap")]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
MODELS = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
          "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
          "continuous/models_fet.spice", "continuous/models_bjt.spice",
          "continuous/models_diodes.spice", "continuous/models_resistors.spice",
          "continuous/models_capacitors.spice", "corners/tt.spice",
          "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
          "rescap/res_typical__cap_typical__lin.spice"]


def header(folder, seed, supply, temperature):
    """Typical models with mismatch on, one seed, one supply and temperature."""
    lines = [".param MC_MM_SWITCH=1", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {PDK / 'libs.tech' / 'combined' / model}" for model in MODELS]
    lines += [f".option seed={seed} klu", f".temp {temperature}", f".param vdd={supply}"]
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def cells(folder):
    """The trim bench's cells in one netlist, as signoff gives them, with the array's schematic."""
    for path in CELLS:
        assert path.is_file(), f"{path} is missing: run make netlists"
    netlist = folder / "cells.spice"
    netlist.write_text("".join(path.read_text() for path in CELLS))
    return netlist


def trip_mv(folder, seed, load_point, point):
    """Trip point at code 0 of one sample, from a process loaded at one point and measured at another."""
    folder.mkdir()
    deck = folder / "trim.sp"
    bench.write_deck(deck, header(folder, seed, *load_point), cells(folder))
    print(f"seed {seed}, loaded at {load_point}, measured at {point}: ngspice in {folder}")
    with open(folder / "ngspice.log", "w") as log:
        session = bench.Session(deck, folder, log)
        try:
            comparator = bench.Comparator(session, folder)
            comparator.set_point(*point)
            return comparator.trip(0, -10e-3, 10e-3).volts * 1e3
        finally:
            session.close()


@pytest.fixture(scope="module", autouse=True)
def kit_init(tmp_path_factory):
    """The kit's ngspice initialisation, as the sign-off runs have it."""
    folder = tmp_path_factory.mktemp("spiceinit")
    spinit = PDK / "libs.tech" / "ngspice" / "spinit"
    (folder / ".spiceinit").write_text(spinit.read_text() + "set num_threads=1\n")
    saved = os.environ.get("SPICE_USERINIT_DIR")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    yield
    if saved is None:
        del os.environ["SPICE_USERINIT_DIR"]
    else:
        os.environ["SPICE_USERINIT_DIR"] = saved


@pytest.fixture(scope="module")
def first(tmp_path_factory):
    return trip_mv(tmp_path_factory.mktemp("trim") / "first", 5, (1.8, 27), (1.8, 27))


def test_two_processes_with_one_seed_draw_one_sample(first, tmp_path):
    second = trip_mv(tmp_path / "second", 5, (1.8, 27), (1.8, 27))
    print(f"trip points {first:.4f} and {second:.4f} mV")
    assert second == first


def test_another_seed_draws_another_sample(first, tmp_path):
    other = trip_mv(tmp_path / "other", 6, (1.8, 27), (1.8, 27))
    print(f"trip points {first:.4f} and {other:.4f} mV")
    assert abs(other - first) > 0.5


def test_a_point_reached_in_process_matches_a_fresh_load(tmp_path):
    fresh = trip_mv(tmp_path / "fresh", 5, (1.62, 0), (1.62, 0))
    moved = trip_mv(tmp_path / "moved", 5, (1.8, 27), (1.62, 0))
    print(f"trip points {fresh:.4f} mV loaded at 1.62 V and 0 C, {moved:.4f} mV moved there")
    assert moved == pytest.approx(fresh, abs=0.13)


def test_a_failed_simulation_stops_the_bench(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no comparator here\n")
    deck = tmp_path / "trim.sp"
    bench.write_deck(deck, header(tmp_path, 5, 1.8, 27), empty)
    with open(tmp_path / "ngspice.log", "w") as log:
        with pytest.raises(bench.BenchError) as caught:
            bench.Session(deck, tmp_path, log)
    print(caught.value)


def test_the_bench_refuses_ngspice_without_the_kit_mode(tmp_path, monkeypatch):
    plain = tmp_path / "plain"
    plain.mkdir()
    (plain / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(plain))
    deck = tmp_path / "trim.sp"
    bench.write_deck(deck, header(tmp_path, 5, 1.8, 27), cells(tmp_path))
    with open(tmp_path / "ngspice.log", "w") as log:
        with pytest.raises(bench.BenchError, match="compatibility"):
            bench.Session(deck, tmp_path, log)


class ModelComparator(bench.Comparator):
    """Comparator model in place of ngspice: offset falling 3.2 mV a code, and a decision
    after a high one needing the input memory volts higher."""

    def __init__(self, offset_mv, memory_mv=0.0):
        super().__init__(session=None, folder=None)
        self.offset = offset_mv * 1e-3
        self.memory = memory_mv * 1e-3
        self.supply = 1.8

    def trip_of(self, code):
        return self.offset - code * 3.2e-3

    def _transient(self, code, levels):
        decided, previous = [], 0
        for level in levels:
            previous = int(level > self.trip_of(code) + previous * self.memory)
            decided.append(previous)
        self.transients += 1
        self.frames += len(levels)
        return decided


@pytest.mark.parametrize("offset_mv, code", [(7.3, 2), (8.3, 3), (-20.0, -6), (0.4, 0), (-1.3, 0)])
def test_search_picks_the_nearest_code(offset_mv, code):
    model = ModelComparator(offset_mv)
    chosen, residual, inside = bench.search(model)
    assert (chosen, inside) == (code, True)
    assert residual == pytest.approx(model.trip_of(code), abs=0.26e-3)


@pytest.mark.parametrize("offset_mv, code", [(60.0, 15), (-55.0, -15)])
def test_an_offset_outside_the_range_keeps_the_end_code_and_its_residual(offset_mv, code):
    model = ModelComparator(offset_mv)
    chosen, residual, inside = bench.search(model)
    assert (chosen, residual, inside) == (code, None, False)
    offsets = bench.measure(model, chosen, residual)
    assert offsets[code] == pytest.approx(model.trip_of(code), abs=0.13e-3)
    assert abs(offsets[code]) > 6e-3


def test_measure_finds_every_trip_point_through_a_band_of_mixed_decisions():
    model = ModelComparator(12.0, memory_mv=0.7)
    code, residual, inside = bench.search(model)
    offsets = bench.measure(model, code, residual)
    for key in (code, 0, 15, -15):
        assert offsets[key] == pytest.approx(model.trip_of(key) + 0.35e-3, abs=0.6e-3)
    assert trim.trim_range(offsets[0], offsets[15], offsets[-15]) == pytest.approx(48e-3, abs=1e-3)


class StickyComparator(ModelComparator):
    """Comparator model whose low decision raises the next trip point, while a fresh
    transient starts without memory."""

    def _transient(self, code, levels):
        decided, previous = [], None
        for level in levels:
            trip = self.trip_of(code) + (self.memory if previous == 0 else 0.0)
            previous = int(level > trip)
            decided.append(previous)
        self.transients += 1
        self.frames += len(levels)
        return decided


def test_ramps_that_miss_on_opposite_sides_are_joined():
    print("trip point that moves with the previous decision, between two overlapping ramps")
    model = StickyComparator(1.4, memory_mv=0.5)
    result = model.trip(0, -1.229e-3, 1.771e-3)
    assert 1.4e-3 <= result.volts <= 2.2e-3
    assert model.transients <= 4


def test_a_comparator_that_never_changes_fails():
    model = ModelComparator(0.0)
    model._transient = lambda code, levels: [1] * len(levels)
    with pytest.raises(bench.BenchError, match="never changes"):
        model.trip(0, -1e-3, 1e-3)


def test_stepped_levels_hold_through_each_refresh():
    points = bench.stepped_points([1e-3, -2e-3, 3e-3])
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))

    def level_at(time):
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= time <= t1:
                return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
        raise AssertionError(f"no level at {time}")

    # each frame's level holds from the previous release to its own hold, and past its decision
    for frame, level in enumerate([1e-3, -2e-3, 3e-3]):
        begin = bench.LEAD + frame * bench.FRAME
        start = begin + bench.RELEASE - bench.FRAME if frame else 0.0
        for time in (start, begin + bench.HOLD, begin + bench.SAMPLE):
            assert level_at(time) == pytest.approx(level)


def test_a_ramp_passes_each_level_at_its_hold_instant():
    levels = [-2e-3, -1.5e-3, -1e-3, -0.5e-3]
    (t0, v0), (t1, v1) = bench.ramp_points(levels)
    assert (t0, t1) == (0.0, pytest.approx(bench.LEAD + len(levels) * bench.FRAME))
    for frame, level in enumerate(levels):
        hold = bench.LEAD + frame * bench.FRAME + bench.HOLD
        assert v0 + (v1 - v0) * hold / t1 == pytest.approx(level, abs=1e-12)
    assert bench.ramp_points([3e-3]) == [(0.0, 3e-3), (pytest.approx(bench.LEAD + bench.FRAME), 3e-3)]


def test_a_block_bench_sample_trips_where_the_trim_bench_does(tmp_path):
    """The worst-offset bench searches once per sample and moves between points; its first
    point must give the trim bench's own figure for that sample."""
    from okeweave import blocks

    nominal = header(tmp_path, 1, 1.8, 27)
    nominal.write_text(nominal.read_text().replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0"))
    moved = tmp_path / "nominal.spice"
    nominal.rename(moved)
    netlist = cells(tmp_path)
    code, trips = blocks.sample_trips(tmp_path / "block", moved, netlist, 5, [(1.62, 0.0)])

    folder = tmp_path / "trim"
    folder.mkdir()
    deck = folder / "trim.sp"
    bench.write_deck(deck, header(folder, 5, 1.62, 0), netlist)
    with open(folder / "ngspice.log", "w") as log:
        session = bench.Session(deck, folder, log)
        try:
            comparator = bench.Comparator(session, folder)
            comparator.set_point(bench.SEARCH_VDD, bench.SEARCH_TEMP)
            trim_code, residual, _ = bench.search(comparator)
            comparator.set_point(1.62, 0.0)
            offsets = bench.measure(comparator, trim_code, residual)
        finally:
            session.close()
    print(f"block bench: code {code:+d}, {trips[(1.62, 0.0)] * 1e3:.4f} mV; trim bench: "
          f"code {trim_code:+d}, {offsets[trim_code] * 1e3:.4f} mV")
    assert code == trim_code
    assert trips[(1.62, 0.0)] == offsets[trim_code]


def load_trim_script():
    import importlib.util
    spec = importlib.util.spec_from_file_location("trim_script", ROOT / "benches" / "trim.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    return script


@pytest.mark.parametrize("line, sample", [(".param MC_MM_SWITCH=1", True),
                                          (".param MC_MM_SWITCH=0", False),
                                          (".param mc_mm_switch = 1", True)])
def test_mismatch_sample_read_from_the_header(tmp_path, line, sample):
    path = tmp_path / "header.spice"
    path.write_text(f"* run at tt\n{line}\n.option seed=3\n")
    assert load_trim_script().mismatch_sample(path) is sample


def test_header_without_mismatch_switch_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* run at tt\n.option seed=3\n")
    with pytest.raises(bench.BenchError, match="MC_MM_SWITCH"):
        load_trim_script().mismatch_sample(path)


def test_the_deck_loads_the_comparator_with_the_joined_array(tmp_path):
    print("trim deck: comparator inputs on the array in its conversion state")
    deck = tmp_path / "trim.sp"
    bench.write_deck(deck, tmp_path / "header.spice", tmp_path / "cells.spice")
    text = deck.read_text()
    array = re.search(r"^xarray inp inm (.*?)cdac_array$", text, re.MULTILINE | re.DOTALL)
    assert array, "no cdac_array instance on the comparator's inputs"
    ports = array.group(1).replace("\n+", " ").split()
    assert len(ports) == 59
    assert ports[-9:] == ["topg", "topg", "topg", "topg", "joinp", "joinm", "topg", "vcm", "0"]
    assert re.search(r"^vtopg topg 0 0$", text, re.MULTILINE)
    assert re.search(r"^xbootp join_b join_d inp joinp vdda 0 join_bootstrap$", text, re.MULTILINE)
    assert re.search(r"^xbootm join_b join_d inm joinm vdda 0 join_bootstrap$", text, re.MULTILINE)
    assert re.search(r"^cwtcp inp 0 \S+$", text, re.MULTILINE)
    assert re.search(r"^cwtcn inm 0 \S+$", text, re.MULTILINE)
    assert "cap_mim_m3_1" not in text


def test_the_deck_needs_the_tc_wire_loads(tmp_path, monkeypatch):
    cdac = tmp_path / "cdac.sp"
    cdac.write_text("* no wire loads here\n")
    monkeypatch.setattr(bench, "CDAC", cdac)
    with pytest.raises(bench.BenchError, match="TC wire loads"):
        bench.write_deck(tmp_path / "trim.sp", tmp_path / "header.spice", tmp_path / "cells.spice")
