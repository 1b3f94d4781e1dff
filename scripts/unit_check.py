#!/usr/bin/env python3
"""Print one unit's extraction with and without a strap against the kit.

Reads the three netlists that layout/unit_check.tcl writes (make unit-check)
and the kit's value of one 2 x 2 um cap_mim_m3_1 unit, 9.30 fF at every
process corner (ngspice AC on the kit model).
"""

import re
import sys
from pathlib import Path

KIT_FF = 9.30


def caps(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0][:1] in "Cc" and len(fields) >= 4:
            a, b = sorted(fields[1:3])
            m = re.fullmatch(r"([-+0-9.eE]+)f", fields[3])
            found[(a, b)] = found.get((a, b), 0.0) + float(m.group(1))
    return found


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else "build/layout/unit")
    print(f"kit value of one unit: {KIT_FF:.2f} fF (the extracted device carries it)")
    for variant, what in (("pad", "contact pad only"), ("strap", "under its own strap"),
                          ("cross", "pad, and a strap of net X over its free half")):
        c = caps(folder / f"unit_{variant}.spice")
        own = c.get(("BOT", "TOP"), 0.0)
        line = f"unit_{variant:5s} {what:45s} TOP-BOT wiring {own:.3f} fF, unit {KIT_FF + own:.2f} fF ({100 * own / KIT_FF:+.1f} %)"
        if ("BOT", "X") in c:
            line += f"; X-BOT {c[('BOT', 'X')]:.3f} fF, X-TOP {c.get(('TOP', 'X'), 0.0):.3f} fF"
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
