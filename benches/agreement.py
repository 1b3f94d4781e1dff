#!/usr/bin/env python3
"""Okeweave model against transistors"""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from okeweave import blocks, deck, frame, ideal, measure, model  # noqa: E402
from okeweave.cases import CaseError, read_case  # noqa: E402
from okeweave.measure import MeasureError  # noqa: E402
from okeweave.vcd import VcdError  # noqa: E402

DECK = ROOT / "benches" / "agreement.sp"
CASE = ROOT / "tests" / "cases" / "agreement.csv"
SOURCE = ROOT / "build" / "stimulus" / "agreement.src"
MODEL_SEED = 1


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return Path(value)


def stop_time():
    match = re.search(r"^tran\s+\S+\s+(\S+)n\s*$", DECK.read_text(), re.MULTILINE)
    if not match:
        raise BenchError(f"{DECK} holds no 'tran STEP STOPn' line")
    return float(match.group(1)) * 1e-9


def cpu():
    used = os.times()
    return used.children_user + used.children_system


def transistors(folder, header, netlist):
    """Conversions of the whole converter with the extracted array, one ngspice run."""
    print(f"transistors: ngspice in {folder}", flush=True)
    vcd = deck.run_converter(DECK, folder, header, netlist, ROOT)
    print("transistors: ngspice finished", flush=True)
    return measure.read_conversions(vcd)


def check_count(label, conversions, windows):
    if len(conversions) != len(windows):
        raise BenchError(f"{label}: {len(conversions)} conversions, {len(windows)} planned")


def check_slots(label, times_fs, windows):
    for window, time_fs in zip(windows, times_fs):
        earliest, latest = frame.valid_window_fs(window.converting_slot)
        if not earliest <= time_fs < latest:
            raise BenchError(f"{label}: window {window.index} converted at {time_fs} fs, outside "
                             f"its converting slot {window.converting_slot}")


def rms_difference(first, second):
    """Root mean square of the code differences of two runs, conversion by conversion."""
    if len(first) != len(second) or not first:
        raise BenchError(f"cannot compare {len(first)} codes with {len(second)}")
    return math.sqrt(sum((a - b) ** 2 for a, b in zip(first, second)) / len(first))


def main():
    folder = environment("SIGNOFF_DIR").resolve()
    header = environment("SIGNOFF_HEADER").resolve()
    netlist = environment("SIGNOFF_NETLIST").resolve()
    case = read_case(CASE)
    windows = case.windows()
    if not SOURCE.is_file():
        raise BenchError(f"{SOURCE} is missing: run make stimulus")
    stop = stop_time()

    # Run the transistors (extracted array, no mismatch, trim code 0) and the block benches
    # side by side. Each is one ngspice process at a time on one thread.
    start = cpu()
    with ThreadPoolExecutor(max_workers=2) as pool:
        circuit_job = pool.submit(transistors, folder / "transistors", header, netlist)
        params_job = pool.submit(blocks.measure, folder / "blocks", header, netlist, "nominal")
        circuit = circuit_job.result()
        params = params_job.result()
    simulation_cpu = cpu() - start
    check_count("transistors", circuit, windows)
    check_slots("transistors", [conversion.time_fs for conversion in circuit], windows)

    # the model on the same stimulus
    params_path = folder / "model.params"
    model.write_params(params_path, params, "written by benches/agreement.py from the block "
                       f"benches at {os.environ.get('SIGNOFF_CORNER')}, nominal offset")
    start = cpu()
    modelled = model.run(params_path, SOURCE, folder / "model", MODEL_SEED, stop)
    model_cpu = cpu() - start
    print("\n".join(model.used_params(folder / "model")), flush=True)
    check_count("model", modelled, windows)
    check_slots("model", [round(conversion.time / frame.FS) for conversion in modelled], windows)

    # codes side by side
    slot_signs = ideal.signs(case.last_slot + 1)
    print(f"{'window':>6} {'slots':>6} {'on':>5} {'y/V':>9} {'ideal':>5} {'circuit':>7} "
          f"{'model':>5} {'diff':>5}")
    for window, ours, theirs in zip(windows, circuit, modelled):
        signs = ideal.signs_word(ideal.window_signs(window, slot_signs))
        if ours.signs != signs or theirs.signs != signs:
            raise BenchError(f"window {window.index}: signs {ours.signs:04b} on transistors and "
                             f"{theirs.signs:04b} on the model, {signs:04b} planned")
        y = ideal.window_value(window, case.x, slot_signs)
        on = "sine" if case.sine and all(case.sine.holds(slot) for slot in window.slots) else "held"
        print(f"{window.index:>6} {window.first_slot:>3}-{window.converting_slot:<2} {on:>5} "
              f"{y:>9.5f} {ideal.ideal_code(y):>5} {ours.code:>7} {theirs.code:>5} "
              f"{theirs.code - ours.code:>+5d}")
    rms = rms_difference([c.code for c in circuit], [c.code for c in modelled])
    print(f"cpu: transistors and block benches {simulation_cpu:.1f} s, model {model_cpu:.1f} s",
          flush=True)
    print(f"conversions = {len(circuit)}")
    print(f"rms_lsb = {rms:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, blocks.BlockError, deck.DeckError, model.ModelError, CaseError,
            MeasureError, VcdError) as error:
        sys.exit(f"error: {error}")
