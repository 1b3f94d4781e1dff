#!/usr/bin/env python3
"""Okeweave SNDR bench on the model"""

import os

# keep the linear algebra on one thread
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import argparse  # noqa: E402
import sys  # noqa: E402
import time  # noqa: E402
from pathlib import Path  # noqa: E402

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from okeweave import blocks, frame, model, sndr  # noqa: E402

SEED = 4099

class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def check_conversions(conversions):
    if len(conversions) != sndr.SAMPLES:
        raise BenchError(f"{len(conversions)} conversions, expected {sndr.SAMPLES}")
    for slot, conversion in enumerate(conversions):
        earliest, latest = frame.valid_window_fs(slot)
        if not earliest <= round(conversion.time * 1e15) < latest:
            raise BenchError(f"conversion {slot} came at {conversion.time * 1e9:.3f} ns, "
                             f"outside slot {slot}'s cycle 10")
        if conversion.signs not in (0, 1):
            raise BenchError(f"conversion {slot} has signs {conversion.signs:04b}, not an N = 1 word")


def main(argv):
    parser = argparse.ArgumentParser(description="SNDR of the model at N = 1")
    parser.add_argument("--params", type=Path,
                        help="run on this parameter file in place of the block benches")
    options = parser.parse_args(argv)

    folder = Path(environment("SIGNOFF_DIR"))
    started = time.process_time()

    # parameters of this corner
    try:
        params_path = blocks.bench_parameters(folder, options.params, "worst", "sndr")
    except blocks.BlockError as error:
        raise BenchError(f"block benches: {error}") from None

    # tone and model run
    source = folder / "tone.src"
    stop = sndr.write_tone_source(source)
    print(f"sndr: {sndr.SAMPLES} slots of {sndr.AMPLITUDE:.4f} V at {sndr.FREQUENCY / 1e6:.6f} MHz, "
          f"model seed {SEED}", flush=True)
    before = time.time()
    conversions = model.run(params_path, source, folder / "model", SEED, stop)
    print(f"sndr: model ran in {time.time() - before:.1f} s", flush=True)

    check_conversions(conversions)
    codes = np.array([conversion.code for conversion in conversions])
    signs = np.array([conversion.signs for conversion in conversions])
    figure = sndr.measure(codes, signs, expected_phase=sndr.PHASE)

    # keep the codes for the datasheet's spectrum
    with open(folder / "conversions.csv", "w") as table:
        table.write("slot,code,signs\n")
        for slot, conversion in enumerate(conversions):
            table.write(f"{slot},{conversion.code},{conversion.signs}\n")

    children = os.times()
    cpu = time.process_time() - started + children.children_user + children.children_system
    print(f"sndr: {cpu:.1f} s of CPU")
    print(f"sndr_db = {figure:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, model.ModelError, sndr.SndrError) as error:
        sys.exit(f"error: {error}")
