"""Okeweave real-number model in Icarus."""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "rtl" / "okeweave_ctrl.sv", ROOT / "model" / "okeweave_model.sv",
           ROOT / "model" / "okeweave_macro.sv", ROOT / "model" / "bench_clocks.sv",
           ROOT / "model" / "model_tb.sv")

NODES = tuple(f"b{side}{subset}{size}"
              for side in "pn"
              for subset, sizes in (("a", "16 8 4 2 1"), ("b", "16 8 4 2 1"),
                                    ("c", "16 8 4 2 1"), ("d", "16 8 4 2 1 x"))
              for size in sizes.split())
TRACK_LEVELS = 9
TRACK_TABLE = tuple(f"track_{kind}{index}" for kind in ("level", "tau_p", "tau_n")
                    for index in range(TRACK_LEVELS))
PARAMETERS = tuple(f"c_{node}" for node in NODES) + (
    "c_tcp", "c_tcn", "c_cross") + TRACK_TABLE + (
    "pedestal0", "pedestal1", "pedestal2",
    "offset", "memory", "noise_rms", "settle_residue",
    "request_delay", "decision_time", "decision_slope")

# Units on each bottom-plate node of a side (the 1 nodes of A, B and C hold both single units)
UNITS = {"a16": 16, "a8": 8, "a4": 4, "a2": 2, "a1": 2,
         "b16": 16, "b8": 8, "b4": 4, "b2": 2, "b1": 2,
         "c16": 16, "c8": 8, "c4": 4, "c2": 2, "c1": 2,
         "d16": 16, "d8": 8, "d4": 4, "d2": 2, "d1": 1, "dx": 1}

# a value as the model's %g reads it, with nothing after it
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")

DEFAULT_TCTRL = 0.7e-9
GRID = 0.25e-9


class ModelError(RuntimeError):
    pass


@dataclass(frozen=True)
class Conversion:
    code: int
    signs: int
    time: float


SYMBOLS = {**{name: "V" if "level" in name else "s" for name in TRACK_TABLE},
           "pedestal0": "V", "pedestal1": "", "pedestal2": "1/V",
           "offset": "V", "memory": "V", "noise_rms": "V", "settle_residue": "",
           "request_delay": "s", "decision_time": "s", "decision_slope": "s"}


def describe(params):
    """One line a parameter, with its unit, in the model's order."""
    return [f"  {name:<16} {params[name]:>12.5g} {SYMBOLS.get(name, 'F')}".rstrip()
            for name in PARAMETERS]


# ideal comparator timing: the request chain and a fast decision
IDEAL_REQUEST_DELAY = 1.0e-9
IDEAL_DECISION_TIME = 0.3e-9


def ideal_params(unit=9.3e-15):
    """Equal units, no parasitic, no offset, noise, memory or residue, instant tracking."""
    params = {f"c_{node}": UNITS[node[2:]] * unit for node in NODES}
    params.update({name: 0.0 for name in PARAMETERS if not name.startswith("c_b")})
    params.update({f"track_level{index}": 0.15 * index for index in range(TRACK_LEVELS)})
    params.update({"request_delay": IDEAL_REQUEST_DELAY, "decision_time": IDEAL_DECISION_TIME})
    return params


def read_params(path):
    """Parameters from a 'name = value' file, with the checks that the model makes."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    params, lines = {}, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, equals, value = (part.strip() for part in text.partition("="))
        if not equals or not name or not value or re.search(r"\s", name):
            raise ModelError(f"{path}:{number}: expected 'name = value', got '{text}'")
        if name not in PARAMETERS:
            raise ModelError(f"{path}:{number}: unknown parameter '{name}'")
        if name in params:
            raise ModelError(f"{path}:{number}: parameter '{name}' given twice "
                             f"(first on line {lines[name]})")
        if not NUMBER.fullmatch(value):
            raise ModelError(f"{path}:{number}: malformed value '{value}' for {name}")
        params[name] = float(value)
        lines[name] = number
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise ModelError(f"{path}: parameter '{missing[0]}' is missing"
                         + (f" (and {len(missing) - 1} more)" if len(missing) > 1 else ""))
    return params


def write_params(path, params, comment):
    """Write every parameter in the model's order under a comment."""
    unknown = sorted(set(params) - set(PARAMETERS))
    if unknown:
        raise ModelError(f"unknown parameter '{unknown[0]}'")
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise ModelError(f"parameter '{missing[0]}' is missing")
    lines = [f"# {line}" for line in comment.splitlines()]
    lines += [f"{name} = {float(params[name])!r}" for name in PARAMETERS]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def compile_model(folder):
    """Compile the controller, the model and its testbench into folder."""
    if shutil.which("iverilog") is None:
        raise ModelError("iverilog is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "model_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", "model_tb",
                           *map(str, SOURCES)], capture_output=True, text=True)
    if done.returncode != 0 or "warning" in done.stderr.lower():
        raise ModelError(f"iverilog failed:\n{done.stderr.strip()}")
    return image


def tctrl_from_environment():
    value = os.environ.get("SIGNOFF_TCTRL") or os.environ.get("SIGNOFF_tctrl")
    return float(value) if value else DEFAULT_TCTRL


def run(params_path, source_path, folder, seed, stop_time, tctrl=None, grid=GRID):
    """Run the controller and the model on a filesource table; returns the conversions."""
    params_path, source_path, folder = Path(params_path), Path(source_path), Path(folder)
    read_params(params_path)
    if not source_path.is_file():
        raise ModelError(f"{source_path}: no such stimulus file")
    if tctrl is None:
        tctrl = tctrl_from_environment()
    image = compile_model(folder)

    command = ["vvp", "-n", str(image), f"+model_params={params_path.resolve()}",
               f"+model_seed={int(seed)}", f"+source={source_path.resolve()}",
               f"+stop_ps={round(stop_time * 1e12)}", f"+tctrl_ps={round(tctrl * 1e12)}",
               f"+grid_ps={round(grid * 1e12)}"]
    log_path = folder / "model.log"
    # The run ends at +stop_ps in simulated time, so it takes no wall-clock limit, which a
    # loaded host would trip.
    done = subprocess.run(command, capture_output=True, text=True)
    log_path.write_text(done.stdout + done.stderr)

    lines = done.stdout.splitlines()
    fatal = [line for line in lines + done.stderr.splitlines() if "FATAL" in line or "error" in line.lower()]
    if done.returncode != 0 or fatal or "DONE" not in lines:
        reason = fatal[0] if fatal else f"exit {done.returncode}"
        raise ModelError(f"model run in {folder} failed: {reason} (log {log_path})")

    conversions = []
    for line in lines:
        if line.startswith("CONV "):
            time_ps, code, signs = (int(field) for field in line.split()[1:])
            conversions.append(Conversion(code, signs, time_ps * 1e-12))
    return conversions


def used_params(folder):
    """The 'model: NAME = VALUE' lines of the last run in folder."""
    log = Path(folder) / "model.log"
    return [line for line in log.read_text().splitlines() if line.startswith("model: ")]
