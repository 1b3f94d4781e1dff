#!/usr/bin/env python3
"""Okeweave comparator trim search"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from okeweave import trim  # noqa: E402
from okeweave.trim import TrimError  # noqa: E402
from okeweave.trim_bench import (SEARCH_TEMP, SEARCH_VDD, BenchError, Comparator,  # noqa: E402
                                 Session, measure, search, write_deck)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def mismatch_sample(header):
    """Whether signoff's header turns the kit's mismatch on for this run."""
    for line in header.read_text().splitlines():
        words = line.lower().replace(" ", "")
        if words.startswith(".parammc_mm_switch="):
            return words.split("=", 1)[1] not in ("0", "0.0")
    raise BenchError(f"{header} sets no MC_MM_SWITCH")


def main():
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    supply = float(environment("SIGNOFF_VDD"))
    temperature = float(environment("SIGNOFF_TEMP"))
    folder.mkdir(parents=True, exist_ok=True)

    # The trim range is judged without mismatch, so a mismatch sample skips its end codes
    sample = mismatch_sample(header)
    deck = folder / "trim.sp"
    write_deck(deck, header, netlist)

    print(f"trim search at {SEARCH_VDD} V, {SEARCH_TEMP:g} C; measurement at {supply} V, "
          f"{temperature:g} C; ngspice in {folder}", flush=True)
    with open(folder / "ngspice.log", "w") as log:
        session = Session(deck, folder, log)
        try:
            comparator = Comparator(session, folder)
            comparator.set_point(SEARCH_VDD, SEARCH_TEMP)
            code, residual, inside = search(comparator)
            comparator.set_point(supply, temperature)
            offsets = measure(comparator, code, residual, range_ends=not sample)
        finally:
            session.close()

    used = os.times()
    print(f"{comparator.transients} transients, {comparator.frames} frames, "
          f"{used.children_user + used.children_system:.1f} s of ngspice CPU", flush=True)
    if not inside:
        print(f"offset outside the trim range: code {code:+d} leaves "
              f"{offsets[code] * 1e3:.3f} mV", flush=True)
    print(f"trim_code = {code}")
    print(f"offset_untrimmed_mv = {offsets[0] * 1e3:.4g}")
    print(f"offset_trimmed_mv = {abs(offsets[code]) * 1e3:.4g}")
    print(f"offset_residual_mv = {offsets[code] * 1e3:.4g}")
    if not sample:
        print(f"trim_range_mv = {trim.trim_range(offsets[0], offsets[15], offsets[-15]) * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, TrimError) as error:
        sys.exit(f"error: {error}")
