"""Tests of the block benches' measurements, without ngspice."""

import math
from pathlib import Path

import numpy as np
import pytest

from okeweave import blocks
from okeweave.blocks import BlockError

ROOT = Path(__file__).resolve().parent.parent
TRACK_TABLE = ROOT / "tests" / "cases" / "track_tt.txt"

# The fitted pedestal must reproduce each bench point within 0.2 mV
PEDESTAL_TOLERANCE = 0.2e-3


def test_table_holds_the_tracking_bench_points():
    rows = blocks.read_track_table(TRACK_TABLE)
    params = blocks.track_parameters(rows)
    pedestal = (params["pedestal0"], params["pedestal1"], params["pedestal2"])
    levels = [params[f"track_level{index}"] for index in range(len(blocks.TRACK_LEVELS))]
    print(f"{len(rows)} points from {levels[0]} to {levels[-1]} V")
    assert levels == list(blocks.TRACK_LEVELS)
    worst_pedestal = 0.0
    for side, level, bench_tau, bench_pedestal in rows:
        index = levels.index(round(level, 4))
        assert params[f"track_tau_{side}{index}"] == bench_tau
        fitted_pedestal = blocks.quadratic(pedestal, level)
        worst_pedestal = max(worst_pedestal, abs(fitted_pedestal - bench_pedestal))
    print(f"worst pedestal misfit {worst_pedestal * 1e3:.3f} mV")
    assert worst_pedestal <= PEDESTAL_TOLERANCE


def test_table_needs_every_point():
    rows = blocks.read_track_table(TRACK_TABLE)
    with pytest.raises(BlockError, match="0 points for side N"):
        blocks.track_parameters([row for row in rows if not (row[0] == "n" and row[1] == 0.3)])
    with pytest.raises(BlockError, match="2 points for side P"):
        blocks.track_parameters(rows + [rows[0]])


def test_quadratic_fit_recovers_its_coefficients():
    levels = np.linspace(0, 1.2, 9)
    values = [blocks.quadratic((2e-10, -3e-10, 5e-10), level) for level in levels]
    assert blocks.fit_quadratic(levels, values) == pytest.approx((2e-10, -3e-10, 5e-10), rel=1e-9)


@pytest.mark.parametrize("levels, values, message", [
    ([0.1, 0.2], [1, 2], "three points"),
    ([0.1, 0.1, 0.2, 0.2], [1, 2, 3, 4], "distinct"),
    ([0.1, 0.2, 0.3], [1, float("nan"), 3], "finite"),
])
def test_quadratic_fit_refuses_too_little(levels, values, message):
    with pytest.raises(BlockError, match=message):
        blocks.fit_quadratic(levels, values)


def test_a_tracking_constant_below_zero_fails():
    rows = [(side, level, 1e-10 - 1e-9 * (level - 0.6) ** 2, 0.0)
            for side in "pn" for level in blocks.TRACK_LEVELS]
    with pytest.raises(BlockError, match="tracking constant of"):
        blocks.track_parameters(rows)


def synthetic_plates(tau, pedestal, start, level, gain=0.8, vcm=0.6):
    """Bottom and top plate waveforms of one side: a single pole, then the hold and the step."""
    times = np.linspace(0, blocks.T_END, 52001)
    source = blocks.source_wave(times, start, level)
    bottom = np.full_like(times, start)
    for index in range(1, times.size):
        dt = times[index] - times[index - 1]
        bottom[index] = source[index] + (bottom[index - 1] - source[index]) * math.exp(-dt / tau)
    top = np.full_like(times, vcm)
    held = times >= blocks.T_CM
    stored = level + pedestal
    top[held] = vcm + gain * (vcm - stored)
    bottom[held] = vcm
    stepped = times >= blocks.T_REFERENCE
    bottom[stepped] = vcm + 0.6
    top[stepped] = vcm + gain * (vcm - stored) + gain * 0.6
    return times, bottom, top


@pytest.mark.parametrize("tau, pedestal, start, level", [
    (0.4e-9, 9.6e-3, 0.05, 0.0), (0.9e-9, -2e-3, 1.15, 1.2), (0.5e-9, 0.0, 0.55, 0.6)])
def test_side_point_reads_a_single_pole_and_its_pedestal(tau, pedestal, start, level):
    times, bottom, top = synthetic_plates(tau, pedestal, start, level)
    measured_tau, measured_pedestal = blocks.side_point(times, bottom, top, start, level)
    assert measured_tau == pytest.approx(tau, rel=0.02)
    assert measured_pedestal == pytest.approx(pedestal, abs=1e-6)


def test_side_point_fails_when_the_reference_step_is_missing():
    times, bottom, top = synthetic_plates(0.4e-9, 0.0, 0.05, 0.0)
    bottom[times >= blocks.T_REFERENCE] = 0.6
    with pytest.raises(BlockError, match="stepped by only"):
        blocks.side_point(times, bottom, top, 0.05, 0.0)


def test_noise_integrates_a_white_density_over_its_window():
    frequency = np.logspace(3, 12, 2000)
    density = np.full_like(frequency, 7e-9)
    totals = {"": 1.0, ".m.xminp.msky130": 0.7, ".m.xminm.msky130": 0.7, ".m.xmtail.msky130": 0.1}
    rms = blocks.noise_figure(frequency, density, totals, ["xminp", "xminm"], 100e-12)
    assert rms == pytest.approx(7e-9 * math.sqrt(1 / (2 * 100e-12)), rel=0.01)
    doubled = blocks.noise_figure(frequency, density, totals, ["xminp", "xminm"], 50e-12)
    assert doubled == pytest.approx(rms * math.sqrt(2), rel=0.01)


@pytest.mark.parametrize("totals, message", [
    ({"": 1.0, ".m.xminp.m": 0.7, ".m.xminm.m": 0.7, ".m.xmtail.m.id": -1e-9}, "negative"),
    ({"": 1.0, ".m.xminp.m": 0.7, ".m.xminm.m": float("nan")}, "undefined"),
    ({"": 1.0, ".m.xminp.m": 0.7, ".m.xmtail.m": 0.7}, "xminm makes no noise"),
    ({"": 1.0, ".m.xminp.m": 0.3, ".m.xminm.m": 0.3, ".m.xmtail.m": 0.9}, "only"),
    ({".m.xminp.m": 0.7, ".m.xminm.m": 0.7}, "no onoise_total"),
])
def test_noise_refuses_a_bad_device_breakdown(totals, message):
    frequency = np.logspace(3, 12, 100)
    with pytest.raises(BlockError, match=message):
        blocks.noise_figure(frequency, np.full_like(frequency, 7e-9), totals, ["xminp", "xminm"],
                            100e-12)


def test_integration_window_runs_from_the_drains_to_the_outputs():
    times = np.linspace(0, 3e-9, 3001)
    clock = np.where(times > 1e-9, 1.8, 0.0)
    drains = np.clip((times - 1.2e-9) / 0.2e-9, 0, 1) * 1.0
    outputs = np.clip((times - 1.3e-9) / 0.1e-9, 0, 1) * 1.8
    begin, end, hold = blocks.integration_window(times, clock, drains, drains, outputs, outputs, 1.8)
    assert begin == pytest.approx(1.21e-9, abs=2e-12)
    assert end == pytest.approx(1.3056e-9, abs=2e-12)
    assert hold == pytest.approx((0.05 + 0.528) / 2, abs=0.01)


def test_integration_window_fails_without_a_clock():
    times = np.linspace(0, 3e-9, 301)
    flat = np.zeros_like(times)
    with pytest.raises(BlockError, match="never rises"):
        blocks.integration_window(times, flat, flat, flat, flat, flat, 1.8)


def settle_wave(residue, delay=2.6e-9, step=0.5):
    """Group 6 steps at cycle 1 and the next comparison fires a delay after its request."""
    times = np.linspace(0, blocks.T_SETTLED, 30001)
    start = blocks.T_UP6 + 1.8e-9
    fire = blocks.T_NEXT + delay
    clock = np.where((times > blocks.T_UP6 + 1e-9) & (times < blocks.T_UP6 + 4e-9) | (times > fire), 1.8, 0.0)
    moving = times > start
    tau = (fire - start) / -math.log(residue)
    difference = np.where(moving, step * (1 - np.exp(-(times - start) / tau)), 0.0)
    return times, difference / 2, -difference / 2, clock


@pytest.mark.parametrize("residue", [0.0025, 0.03])
def test_settle_reads_the_residue_at_the_next_comparison(residue):
    assert blocks.settle_figure(settle_wave(residue), 1.8) == pytest.approx(residue, rel=0.02)


def test_settle_fails_when_the_clock_never_fires():
    times, positive, negative, _ = settle_wave(0.01)
    with pytest.raises(BlockError, match="never fired"):
        blocks.settle_figure((times, positive, negative, np.zeros_like(times)), 1.8)


def test_core_ports_map_to_bench_nets():
    assert blocks.core_net("ARM7") == "arm7"
    assert blocks.core_net("DEC0") == "dec0"
    assert blocks.core_net("SIGN2") == "high"
    assert blocks.core_net("RELEASE") == "release"
    with pytest.raises(BlockError, match="UP6"):
        blocks.core_net("UP6")


def timing_waves(request_delay, decision, slope, residues=blocks.RESIDUES, swap=False, supply=1.8):
    """Request, comparator clock and rails of the timing bench with exact delays."""
    times = np.arange(0, blocks.T_FIRST_REQUEST + len(residues) * blocks.T_BIT, 1e-12)
    request, clock, rail_a, rail_b = (np.zeros_like(times) for _ in range(4))
    for index, residue in enumerate(residues):
        start = blocks.T_FIRST_REQUEST + index * blocks.T_BIT
        fire = start + request_delay
        end = start + blocks.T_BIT / 2
        request[(times >= start) & (times < end)] = supply
        clock[(times >= fire) & (times < end + request_delay)] = supply
        wait = decision + slope * math.log(1e-3 / abs(residue))
        winner = rail_a if (residue > 0) != swap else rail_b
        winner[(times >= fire + wait) & (times < end + request_delay)] = supply
    return times, request, clock, rail_a, rail_b


@pytest.mark.parametrize("request_delay, decision, slope", [(1.0e-9, 0.6e-9, 0.12e-9), (0.4e-9, 1.1e-9, 0.3e-9)])
def test_timing_reads_the_chain_and_the_decision(request_delay, decision, slope):
    found = blocks.timing_figures(*timing_waves(request_delay, decision, slope), 1.8)
    print(f"chain {found[0] * 1e9:.3f} ns, decision {found[1] * 1e9:.3f} ns, slope {found[2] * 1e9:.3f} ns")
    assert found == pytest.approx((request_delay, decision, slope), abs=3e-12)


def test_timing_fails_on_swapped_rails():
    with pytest.raises(BlockError, match="own rail"):
        blocks.timing_figures(*timing_waves(1e-9, 0.6e-9, 0.1e-9, swap=True), 1.8)


def test_timing_fails_without_the_clock():
    times, request, clock, rail_a, rail_b = timing_waves(1e-9, 0.6e-9, 0.1e-9)
    with pytest.raises(BlockError, match="no request or no clock"):
        blocks.timing_figures(times, request, np.zeros_like(clock), rail_a, rail_b, 1.8)


HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /kit/models.spice
.option seed=1 reltol=1e-3 klu
.temp 27
.param vdd=1.8
.param vddd=1.8
"""


def test_sample_header_changes_only_mismatch_seed_supply_and_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    sample = blocks.sample_header(header, tmp_path, 7, 1.62, 0.0).read_text().splitlines()
    original = HEADER.splitlines()
    changed = {index: line for index, line in enumerate(sample) if line != original[index]}
    assert changed == {1: ".param MC_MM_SWITCH=1", 4: ".option seed=7 reltol=1e-3 klu",
                       5: ".temp 0", 6: ".param vdd=1.62"}


@pytest.mark.parametrize("drop", [".temp 27", ".param vdd=1.8", ".option seed=1 reltol=1e-3 klu",
                                  ".param MC_MM_SWITCH=0"])
def test_sample_header_fails_on_a_missing_line(tmp_path, drop):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.replace(drop + "\n", ""))
    with pytest.raises(BlockError, match="expected one line each"):
        blocks.sample_header(header, tmp_path, 7, 1.62, 0.0)


def test_noise_header_drops_klu(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    text = blocks.noise_header(header, tmp_path).read_text()
    assert ".option seed=1 reltol=1e-3\n" in text
    assert "klu" not in text.lower()


def test_printed_values_need_every_name():
    text = "c_bpa16 = 1.5e-13\n total_tcp = 1.9e-12\n"
    assert blocks.printed(text, ["c_bpa16"], "test") == {"c_bpa16": 1.5e-13}
    with pytest.raises(BlockError, match="printed no total_tcn"):
        blocks.printed(text, ["total_tcn"], "test")
    with pytest.raises(BlockError, match="not a number"):
        blocks.printed("c_x = nan(ind)\n", ["c_x"], "test")


NETLIST = """* cells
.subckt comparator INP INM CLK OUT VDDA VSS
XMTAIL TAIL CLKB VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=4
XMINP XA INP TAIL VDDA sky130_fd_pr__pfet_01v8_lvt L=0.7
+ W=16
XMINM XB INM TAIL VDDA sky130_fd_pr__pfet_01v8_lvt L=0.7 W=16
XMLN OA OB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends
"""


def test_input_stage_takes_the_pair_and_its_tail(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    stage, pair = blocks.input_stage(netlist)
    assert pair == ["xminp", "xminm"]
    assert stage == ["XMINP hold_a inp tail vdda sky130_fd_pr__pfet_01v8_lvt L=0.7 W=16",
                     "XMINM hold_b inm tail vdda sky130_fd_pr__pfet_01v8_lvt L=0.7 W=16",
                     "XMTAIL tail 0 vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=4"]


def test_input_stage_fails_without_the_comparator(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.replace("comparator", "other"))
    with pytest.raises(BlockError, match="no complete .subckt comparator"):
        blocks.input_stage(netlist)


def test_measure_refuses_an_unknown_offset_mode(tmp_path):
    with pytest.raises(BlockError, match="offset mode"):
        blocks.measure(tmp_path, tmp_path / "h", tmp_path / "n", "typical")


def test_measure_needs_the_corner(tmp_path, monkeypatch):
    for name in blocks.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    (tmp_path / "h").write_text("* header\n")
    (tmp_path / "n").write_text("* netlist\n")
    with pytest.raises(BlockError, match="SIGNOFF_CORNER"):
        blocks.measure(tmp_path, tmp_path / "h", tmp_path / "n", "nominal")


def test_parameter_names_match_the_model():
    from okeweave import model
    assert blocks.PARAMETERS == model.PARAMETERS


@pytest.mark.parametrize("text, message", [
    ("side,level_v,tau_s,pedestal_v\n", "no rows"),
    ("side,level,tau,pedestal\np,0.1,1e-10,0\n", "header"),
    ("side,level_v,tau_s,pedestal_v\nq,0.1,1e-10,0\n", "malformed"),
    ("side,level_v,tau_s,pedestal_v\np,0.1,fast,0\n", "not numeric"),
    ("side,level_v,tau_s,pedestal_v\np,0.1,inf,0\n", "not finite"),
])
def test_track_table_refuses_malformed_input(tmp_path, text, message):
    path = tmp_path / "track.csv"
    path.write_text("# test table\n" + text)
    with pytest.raises(BlockError, match=message):
        blocks.read_track_table(path)


def test_track_table_reads_back(tmp_path):
    rows = [("p", 0.0, 3.4e-10, 9.6e-3), ("n", 1.2, 8.8e-10, 9.7e-3)]
    blocks.write_track_table(tmp_path / "track.csv", rows, "test table")
    assert blocks.read_track_table(tmp_path / "track.csv") == rows


def test_sampling_delay_reads_the_gate_edge():
    times = np.linspace(0, 10e-9, 10001)
    gate = np.where(times < blocks.T_TOP_PIN + 0.65e-9, 1.8, 0.0)
    wave = (times, gate, gate, gate, gate)
    assert blocks.sampling_delay(wave, 1.8) == pytest.approx(0.6e-9, abs=2e-12)
    with pytest.raises(BlockError, match="never falls"):
        blocks.sampling_delay((times, gate, gate, gate, np.full_like(times, 1.8)), 1.8)


class MemoryComparator:
    """Comparator stand-in whose trip point moves by the memory after a high decision."""

    def __init__(self, offset, memory, residue=0.0):
        self.offset, self.memory, self.residue = offset, memory, residue

    def decide_after(self, code, previous, level):
        first = int(previous > self.offset)
        seen = level + self.residue * (previous - level)
        return first, int(seen > self.offset + (self.memory if first else -self.memory))


@pytest.mark.parametrize("offset, memory", [(0.4e-3, 0.3e-3), (-1.2e-3, 0.05e-3), (2e-3, -0.2e-3)])
def test_trip_after_each_decision(offset, memory):
    comparator = MemoryComparator(offset, memory)
    high = blocks.trip_after(comparator, offset + 2e-3, 1, offset)
    low = blocks.trip_after(comparator, offset - 2e-3, 0, offset)
    assert high == pytest.approx(offset + memory, abs=blocks.MEMORY_RESOLUTION)
    assert low == pytest.approx(offset - memory, abs=blocks.MEMORY_RESOLUTION)


def test_trip_after_fails_outside_its_span():
    with pytest.raises(BlockError, match="outside"):
        blocks.trip_after(MemoryComparator(3e-3, 0.0), -2e-3, 0)
    with pytest.raises(BlockError, match="forcing frame"):
        blocks.trip_after(MemoryComparator(3e-3, 0.0), 2e-3, 1)


def test_cross_coupling_shares_the_bound_over_pairs_and_sides(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt other A B\nC9 TPA BPC16 5f\n.ends\n"
                       ".subckt cdac_array TCP TCN TPA TPB TPC TPD BPC16\n"
                       "C1 TPA BPC16 1f\nC2 TPA BPA16 3f\n.ends cdac_array\n")
    # 1 fF of wrong-slot coupling and the 0.3 fF of hand terms, over 4 pairs and 2 sides
    assert blocks.cross_coupling(tmp_path / "coupling", netlist) == pytest.approx(1.3e-15 / 8)


def test_cross_coupling_needs_the_array(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt other A B\n.ends\n")
    with pytest.raises(BlockError, match="cdac_array"):
        blocks.cross_coupling(tmp_path / "coupling", netlist)
