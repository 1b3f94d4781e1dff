"""The held decisions reach exactly one register, the code."""

import json
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "okeweave_ctrl.sv"
SEQUENTIAL = ("$dff", "$adff", "$aldff", "$dffe", "$adffe", "$aldffe", "$sdff", "$sdffe",
              "$dffsr", "$dffsre", "$dlatch", "$adlatch")


def elaborate(tmp_path, rtl=RTL):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH")
    netlist = tmp_path / "ctrl.json"
    subprocess.run(["yosys", "-q", "-p",
                    f"read_slang {rtl}; hierarchy -top okeweave_ctrl; proc; flatten; "
                    f"opt_clean; write_json {netlist}"],
                   check=True, cwd=tmp_path)
    return json.loads(netlist.read_text())["modules"]["okeweave_ctrl"]


def register_of(module, bit):
    for name, net in module["netnames"].items():
        if bit in net["bits"] and not name.startswith("$"):
            return name
    return None


def dec_cone(module):
    """Registers whose data dec reaches, and ports it reaches without one."""
    frontier = list(module["ports"]["dec"]["bits"])
    seen = set(frontier)
    registers, ports = set(), set()
    outputs = {bit: name for name, port in module["ports"].items()
               if port["direction"] == "output" for bit in port["bits"]}
    while frontier:
        bit = frontier.pop()
        if bit in outputs:
            ports.add(outputs[bit])
        for cell in module["cells"].values():
            directions = cell["port_directions"]
            inputs = [p for p, d in directions.items() if d == "input" and bit in cell["connections"][p]]
            if not inputs:
                continue
            if cell["type"] in SEQUENTIAL:
                for q in cell["connections"]["Q"]:
                    registers.add(register_of(module, q))
                continue
            for p, d in directions.items():
                if d == "output":
                    for out in cell["connections"][p]:
                        if isinstance(out, int) and out not in seen:
                            seen.add(out)
                            frontier.append(out)
    return registers, ports


def test_dec_reaches_only_the_code_register(tmp_path):
    print("elaborating the controller")
    module = elaborate(tmp_path)
    registers, ports = dec_cone(module)
    print(f"registers fed by dec: {sorted(registers)}")
    print(f"ports reached without a register: {sorted(ports)}")
    assert registers == {"code"}
    assert ports == set()


def test_a_second_reader_is_seen(tmp_path):
    print("elaborating a controller that also steers the request by dec[0]")
    source = RTL.read_text()
    changed = source.replace("converting_d && cycle_d <= 4'd7;", "converting_d && cycle_d <= 4'd7 && dec[0];")
    assert changed != source
    (tmp_path / "ctrl.sv").write_text(changed)
    registers, _ = dec_cone(elaborate(tmp_path, tmp_path / "ctrl.sv"))
    print(f"registers fed by dec: {sorted(registers)}")
    assert registers == {"code", "request_at_fall"}
