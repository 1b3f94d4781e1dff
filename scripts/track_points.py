#!/usr/bin/env python3
"""Write the tracking bench's points for the fit test."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from okeweave import blocks  # noqa: E402

USAGE = "usage: python3 scripts/track_points.py HEADER NETLIST OUT.txt [FOLDER]"


def supply_of(header):
    match = re.search(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", Path(header).read_text(),
                      re.MULTILINE | re.IGNORECASE)
    if not match:
        raise blocks.BlockError(f"{header} sets no .param vdd")
    return float(match.group(1))


def main(argv):
    if len(argv) not in (3, 4):
        print(USAGE)
        return 2
    header, netlist, out = (Path(arg).resolve() for arg in argv[:3])
    folder = Path(argv[3]) if len(argv) == 4 else Path("build") / "track_points"
    for path in (header, netlist):
        if not path.is_file():
            raise blocks.BlockError(f"{path}: no such file")
    title = Path(header).read_text().splitlines()[0].lstrip("* ").strip()
    ledger = blocks.Ledger()
    rows = blocks.track(folder.resolve(), header, netlist, supply_of(header), ledger)
    blocks.write_track_table(out, rows, f"written by scripts/track_points.py: tracking bench "
                             f"points of subset A at {title}, extracted array")
    print(f"wrote {len(rows)} points to {out} ({ledger.total():.1f} s of ngspice CPU)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except blocks.BlockError as error:
        sys.exit(f"error: {error}")
