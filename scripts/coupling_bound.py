#!/usr/bin/env python3
"""Cross-slot coupling of the drawn array, in LSB of code error at N = 2.

Reads the extraction (build/extracted/cdac_array.spice, from `signoff extract
signoff/cdac_array.toml cdac_array`) and adds the hand terms that Magic cannot
see, which doc/cdac_array.md derives from the layout's dimensions.

At N = 2 subsets A and B sample in the first slot and C and D in the second.
A coupling carries a term of the wrong slot's sample into y when one of its
ends moves while the other end is a floating top plate, or a node that is held
at VCM and later let go (a later subset's top plate, or TC before tc_reset
opens). Those are:
  - a C or D bottom plate to an A or B top plate,
  - an A or B top plate to a C or D top plate or to TC (the A and B top plates
    move when their bottom plates return to VCM after sampling).
Each femtofarad on one side moves that side's joined node by at most
0.6 V x 1 fF / C_side; the two sides' terms add in the worst case.
"""

import re
import sys
from collections import Counter

LSB = 9.375e-3          # V, 1.2 V differential full scale over 128 codes a side
SWING = 0.6             # V, largest move of a bottom or top plate from VCM
C_SIDE = 1.30e-12       # F, joined node of one side: 128 x 9.30 fF, straps, TC
HAND_FF = {             # fF a side, from doc/cdac_array.md
    "capm edges across the B|C boundaries (Magic has no capm entries)": 0.15,
    "straps over units of another subset (none drawn)": 0.0,
}
SLOT = {"A": 1, "B": 1, "C": 2, "D": 2}
UNITS = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}


def value(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    number = float(m.group(1))
    return number * UNITS.get(m.group(2)[:1].lower(), 1.0)


def top(net):
    return re.fullmatch(r"T[PN][ABCD]", net) is not None


def bottom(net):
    return re.fullmatch(r"B[PN][ABCD](16|8|4|2|1|X)", net) is not None


def couplings(path):
    pairs = Counter()
    with open(path) as handle:
        for line in handle:
            if line[:1] in "Cc":
                fields = line.split()
                a, b = sorted(fields[1:3])
                pairs[(a, b)] += value(fields[3])
    return pairs


def wrong_slot(a, b):
    """The side whose joined node takes a wrong-slot term, or None."""
    for x, y in ((a, b), (b, a)):
        if top(x) and bottom(y) and SLOT[x[2]] == 1 and SLOT[y[2]] == 2:
            return x[1]
        if top(x) and top(y) and SLOT[x[2]] == 1 and SLOT[y[2]] == 2:
            return y[1]
        if top(x) and y in ("TCP", "TCN") and SLOT[x[2]] == 1:
            return y[2]
    return None


def main(argv):
    path = argv[1] if len(argv) > 1 else "build/extracted/cdac_array.spice"
    pairs = couplings(path)
    side_ff = Counter()
    rows = []
    for (a, b), c in sorted(pairs.items(), key=lambda item: -item[1]):
        side = wrong_slot(a, b)
        if side:
            side_ff[side] += c * 1e15
            rows.append((a, b, c * 1e15, side))
    print(f"extracted wrong-slot couplings from {path}:")
    for a, b, ff, side in rows:
        print(f"  {a:5s} {b:6s} {ff:7.3f} fF  (lands on side {side})")
    for side in "PN":
        print(f"side {side}: {side_ff[side]:.2f} fF extracted")
    hand = sum(HAND_FF.values())
    for what, ff in HAND_FF.items():
        print(f"hand, a side: {ff:.2f} fF  {what}")
    per_ff = SWING * 1e-15 / C_SIDE / LSB
    total = side_ff["P"] + side_ff["N"] + 2 * hand
    print(f"{per_ff:.3f} LSB per fF on one side; both sides {total:.2f} fF")
    print(f"cross-subset coupling bound at N = 2: {total * per_ff:.3f} LSB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
