#!/usr/bin/env python3
"""Okeweave ripple bench: the ripple deck quiet and rippled."""

import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from okeweave import deck, post  # noqa: E402

DECK = ROOT / "benches" / "ripple.sp"
RUNS = (("quiet", 0.0, "okeweave.vcd"), ("rippled", 0.025, "okeweave_ripple.vcd"))


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"error: {name} is not set")
    return Path(value)


def run(folder, header, netlist, amplitude):
    """One ngspice run of the deck with the given peak ripple; returns its VCD."""
    print(f"ripple {amplitude * 2e3:.0f} mVpp: ngspice in {folder}", flush=True)
    return deck.run_converter(DECK, folder, header, netlist, ROOT,
                              f".param ripple_amp={amplitude}\n")


def main():
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")

    # Run the quiet and the rippled transient side by side, each in its own ngspice process
    with ThreadPoolExecutor(max_workers=len(RUNS)) as pool:
        jobs = [(target, pool.submit(run, folder / name, header, netlist, amplitude))
                for name, amplitude, target in RUNS]
        for target, job in jobs:
            shutil.copyfile(job.result(), folder / target)
    return post.main(["ripple", str(ROOT / "tests" / "cases" / "ripple.csv")])


if __name__ == "__main__":
    try:
        sys.exit(main())
    except deck.DeckError as error:
        sys.exit(f"error: {error}")
