"""Stock OpenROAD flow runs of the controller."""

import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "okeweave_ctrl"
PLATFORM = "sky130hd"


class FlowError(RuntimeError):
    pass


def flow_home():
    home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (home / "Makefile").is_file():
        raise FlowError(f"no OpenROAD flow Makefile in {home} (set FLOW_HOME)")
    return home


def results_dir(work):
    return Path(work) / "results" / PLATFORM / DESIGN / "base"


def logs_dir(work):
    return Path(work) / "logs" / PLATFORM / DESIGN / "base"


def reports_dir(work):
    return Path(work) / "reports" / PLATFORM / DESIGN / "base"


def environment():
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env["OKEWEAVE_ROOT"] = str(ROOT)
    return env


def make(work, targets, log):
    """Run the flow's Makefile on the controller in a fresh work folder; return its CPU seconds."""
    work = Path(work).resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = ["make", "-C", str(flow_home()), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               *[str(target) for target in targets]]
    before = os.times()
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment())
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    if done.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-40:]
        raise FlowError(f"flow make {' '.join(map(str, targets))} failed ({done.returncode}), "
                        f"log {log}:\n" + "\n".join(tail))
    return cpu


def synthesise(work, log):
    """The flow's own synthesis step alone; return the netlist path and CPU seconds."""
    cpu = make(work, ["synth"], log)
    netlist = results_dir(work) / "1_2_yosys.v"
    if not netlist.is_file() or netlist.stat().st_size == 0:
        raise FlowError(f"synthesis wrote no {netlist}")
    return netlist, cpu
