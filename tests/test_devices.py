"""Device voltage measurement."""

import numpy as np
import pytest

from okeweave import devices

NETLIST = """* small deck
.subckt pair a b g vdd
xn a g mid 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1
+ nf=1 ad='int((nf+1)/2) * W/nf * 0.29' pd={2 * W}
xp mid g b vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
.ends
x1 out in gate vdd pair
.control
tran 1n 10n
.endc
"""


def write_raw(path, names, columns):
    points = len(columns[0])
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{i}\t{name}\t{'time' if i == 0 else 'voltage'}" for i, name in enumerate(names)]
    data = np.array(columns, dtype="<f8").T.tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)


def test_terminals_follow_the_hierarchy(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(NETLIST)
    found = devices.mosfets(devices.read_netlist(deck))
    assert [(d.name, d.nodes) for d in found] == [
        ("x1.xn", ("out", "gate", "x1.mid", "0")),
        ("x1.xp", ("x1.mid", "gate", "in", "vdd")),
    ]


def test_known_stress(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(NETLIST)
    raw = tmp_path / "run.raw"
    # drain 0.2 then 1.5 V, gate 2.4 V, source 0.1 V: vgs 2.3, vgd 2.2 then 0.9
    write_raw(raw, ["time", "v(out)", "v(gate)", "v(x1.mid)", "v(in)", "v(vdd)"],
              [[0, 1e-9], [0.2, 1.5], [2.4, 2.4], [0.1, 0.1], [1.0, 1.0], [1.8, 1.8]])
    rows = devices.stress(devices.mosfets(devices.read_netlist(deck)), devices.read_raw(raw))
    nmos = rows[0]
    assert nmos["gs"] == pytest.approx(2.3)
    assert nmos["gd"] == pytest.approx(2.2)
    assert nmos["ds"] == pytest.approx(1.4)
    assert nmos["db"] == pytest.approx(1.5)
    assert nmos["sb"] == pytest.approx(0.1)
    pmos = rows[1]
    assert pmos["gs"] == pytest.approx(1.4)
    assert pmos["gd"] == pytest.approx(2.3)
    assert pmos["sb"] == pytest.approx(0.8)
    assert devices.report(rows) == 2


def test_missing_node_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(NETLIST)
    raw = tmp_path / "run.raw"
    write_raw(raw, ["time", "v(out)"], [[0, 1e-9], [0.2, 1.5]])
    with pytest.raises(devices.DeviceError, match="not in the raw file"):
        devices.stress(devices.mosfets(devices.read_netlist(deck)), devices.read_raw(raw))


def test_garbled_and_missing_inputs_fail(tmp_path):
    raw = tmp_path / "run.raw"
    raw.write_text("Title: nothing here\n")
    with pytest.raises(devices.DeviceError, match="not a binary raw file"):
        devices.read_raw(raw)
    with pytest.raises(devices.DeviceError, match="missing"):
        devices.read_raw(tmp_path / "absent.raw")
    with pytest.raises(devices.DeviceError, match="missing"):
        devices.read_netlist(tmp_path / "absent.sp")
    truncated = tmp_path / "short.raw"
    write_raw(truncated, ["time", "v(a)"], [[0, 1e-9], [1, 2]])
    truncated.write_bytes(truncated.read_bytes()[:-8])
    with pytest.raises(devices.DeviceError, match="values for"):
        devices.read_raw(truncated)
