#!/usr/bin/env python3
"""Okeweave echo recovery bench on the model"""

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

from okeweave import blocks, frame, model, ncc  # noqa: E402

TRACE_SEED = 2024
MODEL_SEED = 4111


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def check_conversions(conversions, windows):
    if len(conversions) != windows:
        raise BenchError(f"{len(conversions)} conversions, expected {windows}")
    for m, conversion in enumerate(conversions):
        earliest, latest = frame.valid_window_fs(ncc.WINDOW * m + ncc.WINDOW - 1)
        if not earliest <= round(conversion.time * 1e15) < latest:
            raise BenchError(f"window {m} converted at {conversion.time * 1e9:.3f} ns, "
                             "outside its last slot's cycle 10")


def main(argv):
    parser = argparse.ArgumentParser(description="Echo recovery through the model at N = 2")
    parser.add_argument("--params", type=Path,
                        help="run on this parameter file in place of the block benches")
    options = parser.parse_args(argv)

    folder = Path(environment("SIGNOFF_DIR"))
    started = time.process_time()

    # parameters of this corner
    try:
        params_path = blocks.bench_parameters(folder, options.params, "nominal", "ncc")
    except blocks.BlockError as error:
        raise BenchError(f"block benches: {error}") from None

    # echo traces and model run
    traces = ncc.make_traces(TRACE_SEED)
    source = folder / "echoes.src"
    stop = ncc.write_source(source, traces, model.tctrl_from_environment())
    windows = len(traces) * ncc.TRACE_SLOTS // ncc.WINDOW
    print(f"ncc: {len(traces)} traces of {ncc.TRACE_SLOTS} samples, {windows} windows at N = 2, "
          f"model seed {MODEL_SEED}", flush=True)
    before = time.time()
    conversions = model.run(params_path, source, folder / "model", MODEL_SEED, stop)
    print(f"ncc: model ran in {time.time() - before:.1f} s", flush=True)
    check_conversions(conversions, windows)

    # recovery of each trace from its own codes and signs
    per_trace = ncc.TRACE_SLOTS // ncc.WINDOW
    figures = []
    for index, trace in enumerate(traces):
        part = conversions[index * per_trace:(index + 1) * per_trace]
        recovered = ncc.recover([c.code for c in part], [c.signs for c in part])
        figures.append(ncc.ncc(recovered, trace.samples()))
        print(f"  trace {index:2d}: {len(trace.positions)} reflectors, ncc {figures[-1]:.4f}")

    children = os.times()
    cpu = time.process_time() - started + children.children_user + children.children_system
    print(f"ncc: lowest {min(figures):.4f}, {cpu:.1f} s of CPU")
    print(f"median_ncc = {np.median(figures):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, model.ModelError, ncc.RecoveryError) as error:
        sys.exit(f"error: {error}")
