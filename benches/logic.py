#!/usr/bin/env python3
"""Okeweave controller logic bench and reset test on the RTL and the synthesised netlist"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from okeweave import logic, model, orfs  # noqa: E402


def main():
    out = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    out.mkdir(parents=True, exist_ok=True)
    start = os.times()

    # Write the ideal core's parameters
    params = out / "ideal_params.txt"
    model.write_params(params, model.ideal_params(),
                       "Ideal core for the controller's logic bench, written by benches/logic.py:\n"
                       "equal units, no parasitic, offset, noise, memory, residue or pedestal, instant tracking")

    # Run both benches on the RTL
    print("logic: RTL", flush=True)
    rtl = [logic.RTL]
    rtl_bench = logic.logic_bench(rtl, params, out / "rtl")
    rtl_reset = logic.reset_test(rtl, out / "rtl")
    print(f"logic: RTL {rtl_bench['checks']} checks over {rtl_bench['windows']} windows, "
          f"{rtl_bench['failures']} failed; {rtl_reset['unknown_outputs']} unknown of "
          f"{rtl_reset['output_bits']} output bits", flush=True)

    # Synthesise with the flow's own configuration, then run both on the netlist
    print(f"logic: synthesis in {out / 'synth'}", flush=True)
    netlist, _ = orfs.synthesise(out / "synth", out / "synth.log")
    gates = [netlist]
    gate_bench = logic.logic_bench(gates, params, out / "netlist", netlist=True)
    gate_reset = logic.reset_test(gates, out / "netlist", netlist=True)
    print(f"logic: netlist {gate_bench['checks']} checks over {gate_bench['windows']} windows, "
          f"{gate_bench['failures']} failed; {gate_reset['unknown_outputs']} unknown of "
          f"{gate_reset['output_bits']} output bits", flush=True)

    end = os.times()
    cpu = (end.user - start.user) + (end.system - start.system) + \
        (end.children_user - start.children_user) + (end.children_system - start.children_system)

    print(f"failures_rtl = {rtl_bench['failures']}")
    print(f"failures_netlist = {gate_bench['failures']}")
    print(f"checks_rtl = {rtl_bench['checks']}")
    print(f"checks_netlist = {gate_bench['checks']}")
    print(f"unknown_outputs_rtl = {rtl_reset['unknown_outputs']}")
    print(f"unknown_outputs_netlist = {gate_reset['unknown_outputs']}")
    print(f"failures = {max(rtl_bench['failures'], gate_bench['failures'])}")
    print(f"unknown_outputs = {max(rtl_reset['unknown_outputs'], gate_reset['unknown_outputs'])}")
    print(f"cpu_minutes = {cpu / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (logic.LogicError, orfs.FlowError, model.ModelError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
