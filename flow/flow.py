#!/usr/bin/env python3
"""Okeweave controller through the stock OpenROAD flow"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from okeweave import logic, orfs  # noqa: E402

TIMED = ("slow", "slow_hot", "fast")
KINDS = ("setup", "hold", "output", "dec", "slot_input", "internal", "violations")


def route_violations(work):
    """Violations left by the detailed router, from its metrics and its own report."""
    metrics = orfs.logs_dir(work) / "5_2_route.json"
    if not metrics.is_file():
        raise orfs.FlowError(f"no router metrics {metrics}")
    count = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if count is None:
        raise orfs.FlowError(f"{metrics} holds no detailedroute__route__drc_errors")
    report = orfs.reports_dir(work) / "5_route_drc.rpt"
    if report.is_file():
        count = max(count, sum(1 for line in report.read_text().splitlines() if line.startswith("violation type")))
    return int(count)


def activity(work, out):
    """Switching activity of the routed netlist over the reset test's slots, as a VCD."""
    netlist = orfs.results_dir(work) / "6_final.v"
    if not netlist.is_file():
        raise orfs.FlowError(f"the flow wrote no {netlist}")
    sources = [*logic.cell_models(), logic.escaped_netlist(netlist, out / "activity"), logic.CLOCKS,
               logic.RESET_BENCH]
    image = logic.compile_bench("reset_tb", sources, out / "activity" / "reset_tb.vvp", netlist=True)
    vcd = out / "activity" / "routed.vcd"
    result = logic.run_bench(image, [f"+vcd={vcd}"], out / "activity" / "reset_tb.log",
                             ("samples", "output_bits", "unknown_outputs"))
    if result["unknown_outputs"] or not vcd.is_file():
        raise orfs.FlowError(f"the routed netlist's activity run failed, log {out / 'activity'}")
    return vcd


def report_corner(work, corner, log, vcd):
    """Figures of one corner's session on the routed database, and its CPU seconds."""
    results = orfs.results_dir(work)
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise orfs.FlowError(f"the flow wrote no {results / name}")
    env = orfs.environment()
    env["OKEWEAVE_RESULTS"] = str(results)
    env["OKEWEAVE_CORNER"] = corner
    env["OKEWEAVE_VCD"] = str(vcd)
    before = os.times()
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit",
                           str(ROOT / "flow" / "report.tcl")],
                          capture_output=True, text=True, env=env)
    after = os.times()
    Path(log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise orfs.FlowError(f"report at {corner} failed ({done.returncode}), log {log}:\n" + done.stderr[-2000:])
    figures = read_figures(done.stdout, corner)
    for line in done.stdout.splitlines():
        if line.startswith("violation "):
            print(f"flow: {line}", flush=True)
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    return figures, cpu


def read_figures(text, corner):
    """The 'okeweave: NAME = VALUE' lines of one corner's report, every expected name once."""
    names = ["logic_power_uw"] if corner == "typical" else [f"{corner}_{kind}" + ("" if kind == "violations" else "_ns")
                                                             for kind in KINDS]
    figures = {}
    for match in re.finditer(r"^okeweave: (\w+) = (\S+)$", text, re.M):
        if match.group(1) in figures:
            raise orfs.FlowError(f"report at {corner} printed {match.group(1)} twice")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise orfs.FlowError(f"report at {corner}: {match.group(1)} = {match.group(2)} is not a number") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise orfs.FlowError(f"report at {corner} printed no {', '.join(missing)}")
    return {name: figures[name] for name in names}


def main():
    out = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    out.mkdir(parents=True, exist_ok=True)
    work = out / "orfs"

    # Run the flow through routing and its final report
    print(f"flow: {orfs.DESIGN} on {orfs.PLATFORM} in {work}", flush=True)
    target = orfs.logs_dir(work) / "6_report.log"
    flow_cpu = orfs.make(work, [target], out / "flow.log")
    print(f"flow: routed in {flow_cpu / 60:.2f} CPU-minutes", flush=True)

    # Judge the routed database one corner at a time
    violations = route_violations(work)
    vcd = activity(work, out)
    figures, report_cpu = {}, 0.0
    for corner in (*TIMED, "typical"):
        found, cpu = report_corner(work, corner, out / f"report_{corner}.log", vcd)
        figures.update(found)
        report_cpu += cpu
        if corner != "typical":
            print(f"flow: {corner} setup {found[f'{corner}_setup_ns']:.3f} ns "
                  f"(outputs {found[f'{corner}_output_ns']:.3f}, dec {found[f'{corner}_dec_ns']:.3f}, "
                  f"slot inputs {found[f'{corner}_slot_input_ns']:.3f}, "
                  f"internal {found[f'{corner}_internal_ns']:.3f}), hold {found[f'{corner}_hold_ns']:.3f} ns, "
                  f"{found[f'{corner}_violations']:.0f} violating endpoints", flush=True)

    for name, value in figures.items():
        if name.endswith("_violations"):
            print(f"{name} = {value:.0f}")
        elif name != "logic_power_uw":
            print(f"{name} = {value:.4f}")
    print(f"setup_slack_ns = {min(figures[f'{corner}_setup_ns'] for corner in TIMED):.4f}")
    print(f"hold_slack_ns = {min(figures[f'{corner}_hold_ns'] for corner in TIMED):.4f}")
    print(f"route_violations = {violations}")
    print(f"logic_power_uw = {figures['logic_power_uw']:.2f}")
    print(f"cpu_minutes = {(flow_cpu + report_cpu) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (orfs.FlowError, logic.LogicError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
