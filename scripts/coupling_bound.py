#!/usr/bin/env python3
"""Cross-slot coupling of the drawn array, in LSB of code error at N = 2 and 4.

Reads the extraction (build/extracted/cdac_array.spice, from `signoff extract
signoff/cdac_array.toml cdac_array`) and adds the hand terms that Magic cannot
see, which doc/cdac_array.md derives from the layout's dimensions.

At N = 2 subsets A and B sample in the first slot and C and D in the second.
At N = 4 each subset samples in its own slot, A first. A coupling carries a
term of another slot's sample into y when one of its ends moves while the
other end is a floating top plate, or a node that is held at VCM and later let
go (a later subset's top plate, or TC before tc_reset opens). Those are:
  - a later subset's bottom plate to an earlier subset's top plate,
  - an earlier subset's top plate to a later subset's top plate or to TC (a
    top plate moves when its bottom plates return to VCM after sampling).
Each femtofarad on one side moves that side's joined node by at most
0.6 V x 1 fF / C_side; the two sides' terms add in the worst case.
"""

import re
import sys
from collections import Counter

LSB = 9.375e-3          # V, 1.2 V differential full scale over 128 codes a side
SWING = 0.6             # V, largest move of a bottom or top plate from VCM
C_SIDE = 1.30e-12       # F, joined node of one side: 128 x 9.30 fF, straps, TC
# hand terms in fF on sides P and N, from doc/cdac_array.md
HAND_FF = {
    2: {"capm edges across the B|C boundaries (Magic has no capm entries)": (0.15, 0.15),
        "straps over units of another subset (none drawn)": (0.0, 0.0)},
    4: {"capm edges across every boundary of two subsets (Magic has no capm entries)": (0.3, 0.3),
        "straps over units of another subset (none drawn)": (0.0, 0.0)},
}
SLOTS = {2: {"A": 1, "B": 1, "C": 2, "D": 2}, 4: {"A": 1, "B": 2, "C": 3, "D": 4}}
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


def wrong_slot(a, b, n=2):
    """The side whose joined node takes a wrong-slot term, or None."""
    slot = SLOTS[n]
    for x, y in ((a, b), (b, a)):
        if top(x) and bottom(y) and slot[x[2]] < slot[y[2]]:
            return x[1]
        if top(x) and top(y) and slot[x[2]] < slot[y[2]]:
            return y[1]
        if top(x) and y in ("TCP", "TCN") and slot[x[2]] < n:
            return y[2]
    return None


def mover(a, b, n=2):
    """The earlier top plate of a top-to-top or top-to-TC term, or None."""
    slot = SLOTS[n]
    for x, y in ((a, b), (b, a)):
        if top(x) and top(y) and slot[x[2]] < slot[y[2]]:
            return x
        if top(x) and y in ("TCP", "TCN"):
            return x
    return None


def bound(pairs, n, path):
    side_ff = Counter()
    rows = []
    for (a, b), c in sorted(pairs.items(), key=lambda item: -item[1]):
        side = wrong_slot(a, b, n)
        if side:
            side_ff[side] += c * 1e15
            rows.append((a, b, c * 1e15, side))
    print(f"N = {n}: extracted wrong-slot couplings from {path}:")
    for a, b, ff, side in rows:
        print(f"  {a:5s} {b:6s} {ff:7.3f} fF  (lands on side {side})")
    for side in "PN":
        print(f"side {side}: {side_ff[side]:.2f} fF extracted")
    hand = 0.0
    for what, (p_ff, n_ff) in HAND_FF[n].items():
        print(f"hand: {p_ff:.2f} fF on P, {n_ff:.2f} fF on N  {what}")
        hand += p_ff + n_ff
    per_ff = SWING * 1e-15 / C_SIDE / LSB
    total = side_ff["P"] + side_ff["N"] + hand
    print(f"{per_ff:.3f} LSB per fF on one side; both sides {total:.2f} fF")
    print(f"cross-subset coupling bound at N = {n}: {total * per_ff:.3f} LSB")

    # Take the signs into account: a top plate of side N moves against the
    # same subset's top plate of side P, so a coupling to the other side's
    # plate takes charge off the difference. Only the sign of each subset's
    # sample is free, so the terms of one moving subset add with their signs.
    net = Counter()
    rest = hand
    for a, b, ff, side in rows:
        source = mover(a, b, n)
        if source is None:
            rest += ff
        else:
            net[source[2]] += ff if source[1] == side else -ff
    signed = sum(abs(v) for v in net.values()) + rest
    for subset in sorted(net):
        print(f"  moving subset {subset}: {net[subset]:+.2f} fF net over both sides")
    print(f"with the sides' signs: {signed:.2f} fF, {signed * per_ff:.3f} LSB at N = {n}")


def main(argv):
    path = argv[1] if len(argv) > 1 else "build/extracted/cdac_array.spice"
    pairs = couplings(path)
    for n in (2, 4):
        bound(pairs, n, path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
