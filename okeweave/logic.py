"""Icarus runs of the controller's logic bench and reset test."""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "okeweave_ctrl.sv"
MODEL = ROOT / "model" / "okeweave_model.sv"
MACRO = ROOT / "model" / "okeweave_macro.sv"
CLOCKS = ROOT / "model" / "bench_clocks.sv"
LOGIC_BENCH = ROOT / "benches" / "logic_tb.sv"
RESET_BENCH = ROOT / "benches" / "reset_tb.sv"
TIMEOUT = 300


class LogicError(RuntimeError):
    pass


def cell_models():
    """The kit's functional Verilog of the sky130_fd_sc_hd cells."""
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    files = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for path in files:
        if not path.is_file():
            raise LogicError(f"no cell models {path} (check PDK_ROOT)")
    return files


def escaped_netlist(netlist, folder):
    """A copy of a gate netlist with the release port escaped.

    OpenROAD writes the port as a plain name, which is a keyword to Icarus."""
    text = Path(netlist).read_text()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / Path(netlist).name
    copy.write_text(re.sub(r"(?<![\\\w$])release(?![\w$])", r"\\release ", text))
    return copy


def compile_bench(top, sources, image, netlist=False):
    """Compile a testbench with iverilog; a warning fails it unless the kit's models are read."""
    if shutil.which("iverilog") is None:
        raise LogicError("iverilog is not on PATH")
    for path in sources:
        if not Path(path).is_file():
            raise LogicError(f"no source {path}")
    image = Path(image)
    image.parent.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-o", str(image), "-s", top]
    if netlist:
        # zero-delay functional cells, as the kit's models define them
        command += ["-DFUNCTIONAL", "-DUNIT_DELAY="]
    else:
        command += ["-Wall"]
    done = subprocess.run(command + [str(path) for path in sources], capture_output=True, text=True)
    if done.returncode != 0:
        raise LogicError(f"iverilog {top} failed:\n{done.stderr.strip()[-3000:]}")
    if not netlist and "warning" in done.stderr.lower():
        raise LogicError(f"iverilog {top} warned:\n{done.stderr.strip()[-3000:]}")
    return image


def figures(text, names):
    """The 'name = integer' lines of a run; every name must be there exactly once."""
    found = {}
    for match in re.finditer(r"^(\w+) = (-?\d+)\s*$", text, re.M):
        if match.group(1) in found:
            raise LogicError(f"{match.group(1)} printed twice")
        found[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"the run printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def run_bench(image, arguments, log, names):
    """Run a compiled testbench and return its figures."""
    try:
        done = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True,
                              timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{image} ran over {TIMEOUT} s") from None
    Path(log).write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise LogicError(f"{image} failed (exit {done.returncode}), log {log}")
    return figures(done.stdout, names)


def logic_bench(design, params, folder, netlist=False):
    """Failures and checks of the logic bench around the model on the given design sources."""
    folder = Path(folder)
    sources = ([*cell_models(), *design] if netlist else list(design))
    sources += [MODEL, MACRO, CLOCKS, LOGIC_BENCH]
    image = compile_bench("logic_tb", sources, folder / "logic_tb.vvp", netlist)
    result = run_bench(image, [f"+model_params={Path(params).resolve()}", "+model_seed=1"],
                       folder / "logic_tb.log", ("windows", "checks", "failures"))
    if result["checks"] <= 0 or result["windows"] <= 0:
        raise LogicError(f"the logic bench made no checks, log {folder / 'logic_tb.log'}")
    return result


def reset_test(design, folder, netlist=False):
    """Unknown output bits over the reset and the cycles after it."""
    folder = Path(folder)
    sources = ([*cell_models(), *design] if netlist else list(design))
    sources += [CLOCKS, RESET_BENCH]
    image = compile_bench("reset_tb", sources, folder / "reset_tb.vvp", netlist)
    result = run_bench(image, [], folder / "reset_tb.log", ("samples", "output_bits", "unknown_outputs"))
    if result["samples"] <= 0:
        raise LogicError(f"the reset test sampled nothing, log {folder / 'reset_tb.log'}")
    return result
