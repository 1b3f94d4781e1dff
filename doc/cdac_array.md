# The drawn capacitor array (cdac_array)

cdac_array holds both sides' 256 capacitor units, a ring of 68 dummy units, and
the array's own switches: top[k] to VCM, the four joins a side and tc_reset.
One Magic Tcl script draws it from explicit boxes, and nothing else writes it.
The script is layout/cdac_array.tcl, and its schematic is cells/cdac_array.sch,
which scripts/draw_cdac_array.py writes.

![cdac_array](plots/cdac_array.png)

The picture has north at the top. The met1 channel of the bottom-plate nodes
is at the bottom, with the ports along the south edge. Above it are the dummy
ring and the 16 x 16 units with their met4 straps and VCM shields. North of the
ring are the top-plate buses, then the switch row and its met2 lines.
scripts/plot_cdac_array.py draws the picture from the built GDS
(`make plot-layout`).

## Building and checking

| Command | What it does | Time |
|---|---|---|
| `make layout` | writes build/layout/cdac_array.gds (part of `make all`; the GDS is never committed) | 2 s |
| `signoff extract signoff/cdac_array.toml cdac_array` | LVS match and capacitance extraction, written to build/extracted/cdac_array.spice | 3 s |
| `signoff run signoff/cdac_array.toml` | DRC (Magic's full rules and the kit's KLayout deck), LVS, pex, subset_weights at three corners with 20 samples each, and the fault | 2 min on 8 cores, 8.5 CPU-minutes |
| `signoff sim signoff/cdac_array.toml weights --corner slow` | the weights bench on the extraction alone | 50 s |
| `make unit-check` | extracts one unit with and without a strap (see below) | 2 s |
| `python3 scripts/coupling_bound.py` | the cross-slot coupling bound in LSB, from the extraction and the hand terms | 1 s |

signoff/cdac_array.toml is the array's configuration of kind analog. It
includes the locked signoff/cdac_array.limits.toml, lists cdac_array with its
layout and schematic, runs the weights bench, and plants the fault
strap_over_c. signoff/okeweave.toml gives cdac_array the same layout key, so
every whole-converter bench simulates the extracted array. spice/cdac.sp now
keeps only the wire loads outside the drawn array.

## Floor plan

All dimensions are in micrometres, with the origin at the lower-left corner of
the capm of unit (column 0, row 0).

| Region | Extent (y) | Content |
|---|---|---|
| Port edge and channel | -22.0 to -5.0 | one met1 bus for each of the 42 bottom-plate nodes, each port labelled on met2 at y = -22 |
| South ring row | -4.6 to -1.8 | dummy units on a met3 ring (VCM) |
| Units | 0 to 62 | 16 columns at 3.8 um and 16 rows at 4.0 um, with 2 x 2 um capm |
| North ring row | 63.8 to 66.6 | dummy units; the straps cross them beside the dummies' contacts |
| Top-plate buses | 67.6 to 76.2 | met3: TPC TPD TNC TND, then a VCM shield bus, then TPA TPB TNA TNB |
| Tap and switches | 76.2 to 82.5 | substrate tap to VSS, then 18 nfet_01v8 |
| Gate and TC lines | 83.0 to 89.9 | met2: VCM TCP VCM TCN VCM TOPG0..3 JOINP JOINN RSTG |

The cell is 67.8 x 111.9 um (7588 um²).

### Units and spacing

Each unit is a 2 x 2 um capm on its own met3 plate. The plate reaches 0.2 um
past the capm on three sides and 0.45 um on the north side, where a via2 sits
0.1 um outside the capm (capm.8). The via2 drops to the unit's node track on
met2. Magic's capm.11 keeps capm 1.34 um from met3 that does not enclose it.
The pitch therefore gives 1.6 um (x) and 1.55 um (y) from a capm to the next
plate, and 1.4 and 1.35 um between plates (KLayout's capm.2b asks 1.2 um).
No met3 runs between units.

### Columns: sides, subsets and halves

Columns 0 to 7 are drawn and mirrored into columns 15 to 8. Each column holds
16 units of one subset of one side:

| Column | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Side | P | N | N | P | P | N | N | P | P | N | N | P | P | N | N | P |
| Subset | A | A | B | B | C | C | D | D | D | D | C | C | B | B | A | A |
| Contact half | R | L | R | L | R | L | R | L | R | L | R | L | R | L | R | L |

- P and N alternate as P N N P. Each side therefore has one column in each
  mirrored pair, and each side's columns have the grid's centre as their mean
  position. A gradient moves both sides alike.
- Every subset of every side has one column in each half, mirrored about the
  middle (A at 0 and 15, B at 3 and 12, and so on). Every row pattern (below) is
  symmetric about the middle row, so all eight subsets have the grid's centre
  as their centroid.
- Rows 0 to 15 of a left column hold the nodes 16 8 16 4 16 8 16 2 1 16 8 16 4
  16 8 16. A right column reads the same list upside down. The 16, 8 and 4
  nodes are thus symmetric about the middle row in every column. Each
  2-unit node has one unit at (c, 7) and one at (15 − c, 8), and so does each
  pair of single units. Their centroids coincide with the subset's. Subset D's
  two single units are BPD1 at (7, 8) and BPDX at (8, 7), 0.7 pitch from the
  centre, because one unit cannot be at the centre of an even grid.

Each unit has its capm contact (mimcc, 0.7 x 1.6 um) on one half, and the
column's met4 strap runs over that half only. The contact half alternates R L
R L. A column's strap therefore faces the strap of the other side of the same
subset (A-P with A-N and so on), and its free half faces the free half of the
next column. A VCM met4 shield covers each pair of facing free halves, and half
a shield covers the free half of each edge column. The shields land by a via3
on the ring's met3 in the south row. The B and C columns of each half meet at
columns 3|4 and 11|12, and B and C sample in different slots at N = 2. They
meet free half to free half, under a shield. Every column thus has the same
surroundings, and the extraction adds the same strap capacitance to every
subset (11.45 fF a subset and side).

### Top plates

A strap is 0.71 um wide and covers only its own column's contacts, so it
crosses no unit of another subset. North of row 15 it narrows to 0.6 um, passes
over the north dummy unit beside that unit's contact, and lands by via3 on its
met3 bus. The buses of C and D (columns 4 to 11) lie nearest the array. A VCM
bus follows, then the buses of A and B. The A and B straps rise from the outer
columns and cross no C or D bus. Only the four C and D risers cross the A and
B buses, and the buses are 0.3 um wide there. Each bus rises to its top[k] and
join pair on a 0.4 um met4 riser that ends in a via stack down to met1.

### Switches

Each top plate has one slice: top[k] (W = 4, VCM | TOPGk | T) and its join
(W = 2, T | JOINs | TCs) share a met1 bar on T. tc_reset (W = 0.5,
VCM | RSTG | TCs) has one slice a side. Every device is nfet_01v8 with
L = 0.15. The slices sit in the gaps between columns: A and B at the outer
gaps 0, 1, 13 and 14, C and D at gaps 4 to 7, and tc_reset at gaps 8 and 9.
Their risers are then not in line with any strap. TCP and TCN each run
between two VCM lines, and every gate strip crosses both of them, so a gate
edge reaches TCP and TCN alike.

### Ports

Every port is a label on metal in the top cell. The 42 bottom-plate nodes
(BPA16 to BNDX) are on met2 at the south edge, each at its left column's
track. TPA to TND are on met3 at the west end of their buses, and VCM, TCP,
TCN, TOPG0 to TOPG3, JOINP, JOINN and RSTG on met2 at the west end of their
lines. VSS is on the met1 of the substrate tap. The dummies are shorted units
on VCM, which signoff's LVS drops, so the schematic does not list them.

## Extraction

| Figure | Value |
|---|---|
| Magic DRC, full rules | 0 |
| KLayout DRC, kit deck | 0 |
| LVS | match, unique |
| Wiring capacitance (pex, cdac_array.wiring_fF) | 1436 fF |
| of which each subset's strap over its own plates (an artefact, see below) | 11.45 fF a subset and side, 91.6 fF in all |
| extracted bottom plate of one subset to the top plate of another, wrong slot | 0.004 fF (BPC16 to TPB) |
| top plate to top plate or to TC, wrong slot | 1.29 fF on side P, 1.09 fF on side N (list from scripts/coupling_bound.py) |

Most of the wiring capacitance lies between nodes that are driven. The
bottom-plate tracks couple to each other and to the substrate (up to 16 fF
between the two tracks of a subset's single and 2-unit nodes, which run side
by side), and the ring is VCM.

### One unit against the kit

Magic extracts cap_mim_m3_1 as the kit device, which carries the kit's value,
and adds wiring capacitance around it. Its technology file has no entries for
the capm plate (its plane comes after metal5), so met4 over a unit counts as
met4 over that unit's met3 bottom plate. In silicon the capm lies between them
and shields that plate. `make unit-check` extracts one unit as drawn in the
array:

| Unit | TOP to BOT wiring | Unit in the netlist | Against the kit (9.30 fF) |
|---|---|---|---|
| contact pad only | 0.266 fF | 9.57 fF | +2.9 % |
| under its own strap (as in the array) | 0.416 fF | 9.72 fF | +4.5 % |
| pad, with a strap of another net X over its free half | 0.226 fF; X to BOT 0.409 fF, X to TOP 0.156 fF | 9.53 fF | +2.4 % |

The kit's value is 9.30 fF at every corner (ngspice AC on the kit model,
W = L = 2). The strap term is a top plate over its own capm, so it is not in
silicon. It is the same on every unit, so it moves no ratio between nodes or
subsets. It makes the extracted units 4.5 % larger, which the model should not
copy. The crossing strap shows the artefact that finding 15 describes. Magic
reports X over a unit of another subset as 0.41 fF to that unit's bottom plate.
In silicon the capm takes that field, so it is mostly coupling to the unit's
top plate. At N = 2 that is just as harmful when the two subsets sample in
different slots (see below).

## Cross-subset coupling: the hand bound

At N = 2, A and B sample in slot 1 and C and D in slot 2. A coupling puts a
term of the wrong slot's sample into y when one end moves while the other end
floats or is held at VCM and later let go. There are three such cases:

1. A bottom plate of C or D couples to a top plate of A or B, which floats
   from slot 1 on.
2. A top plate of A or B couples to a top plate of C or D. A's top plate moves
   when its bottom plates return to VCM in cycle 1. C's top plate is still held
   at VCM and keeps the charge when it opens.
3. A top plate of A or B couples to TC, which tc_reset holds until the
   converting slot.

Each femtofarad on one side moves that side's joined node by at most
0.6 V × 1 fF / 1.30 pF = 0.46 mV, which is 0.049 LSB. The two sides add in the
worst case, so a coupling drawn alike on both sides costs about 0.1 LSB per
femtofarad, as the architecture (section "Drawn array") says.

Terms that the extraction cannot show, from the layout's dimensions:

- Straps over units of another subset: none. Every strap covers only its own
  column's contact half, and the narrow runs north cross only dummy units,
  whose plates are both on VCM. 0 fF.
- Capm edges across the B|C boundaries. This is the only boundary where two
  subsets of different slots meet, at columns 3|4 and 11|12 on side P. There
  the edge of one column's capm faces the other column's met3 plate across
  s = 1.6 um, over 16 units × 2 um = 32 um of edge at each boundary. Without
  shielding, coplanar strips of about 2 um at that gap couple by
  ε_ox·K(k′)/K(k) ≈ 0.059 fF/um (k = s/(s + 2w)). That gives 1.9 fF a boundary
  and 3.8 fF a side, as an upper bound. The VCM shield lies 0.39 um above the
  met3 over the whole gap, and the capm's own plate reaches 0.2 um beyond it
  below. Above a ground plane at height h, coplanar conductors at gap s ≫ h
  couple by about (ε/π)·(2h/s)² = 0.0021 fF/um. Both boundaries then give
  0.13 fF, or 0.15 fF a side rounded up, and it is counted for both sides. For
  comparison, Magic reports the same shield cutting a met4 strap's coupling to
  the neighbouring met3 from 0.37 fF to 0.004 fF.

Terms that the extraction shows, with metal only and no capm between, so they
hold in silicon too (the largest first):

| Coupling | fF |
|---|---|
| TPB to TPC (bus ends and the 3\|4 boundary) | 0.256 |
| TCN to TNB, TCP to TPA and TPB, TCN to TNA (the join slices) | 0.22 each |
| TNB to TND, TPC, TNC, TPD (C and D risers over the TNB bus) | 0.11 each |
| other A or B top plates to C or D top plates (risers over buses) | 0.07 each, 12 pairs |

| Part of the bound | fF, both sides |
|---|---|
| extracted, side P | 1.29 |
| extracted, side N | 1.09 |
| hand: capm edges, 0.15 a side | 0.30 |
| hand: straps over other subsets | 0 |
| **total** | **2.68 fF, 0.13 LSB** |

The code-error budget holds 0.3 LSB for subset weights and cross-subset
coupling. The subset weights on the extraction take up to 0.047 %, so
ε·1.13 V = 0.06 LSB. The coupling bound adds 0.13 LSB, for 0.19 LSB in all.
The model should carry the coupling as a wrong-slot term of 0.13 LSB at full
scale at N = 2, and less at N = 4, where each term lands on one subset of
four. The benches cannot show this term. The weights bench opens all top
plates at once, so it sees only case 1, and the whole-converter benches see
the metal part only.

## Subset weights on the extraction

The weights bench (benches/weights.sp) samples one subset at a time on the
array alone and joins all four top plates. The joins are driven as the macro's
bootstrap drives them. While a join is closed, its gate sits 0.8·VDDA above its
own side's TC and follows it. 0.8 is the low end of the 1.31 to 1.44 V that the
switch_driver bench measures at slow and 1.62 V. The source impedance is
10 kΩ, which is the bootstrap's W = 1 PMOS (9 kΩ at slow) in series with the
NMOS that holds the capacitor under TC (1.8 kΩ), after a 0.3 ns edge, with
10 fF of gate line. The top gates and tc_reset keep their 100 Ω, 0.1 ns drives.

| Corner | Worst of 20 samples | Least |
|---|---|---|
| tt | 0.046 % | 0.006 % |
| slow | 0.045 % | 0.006 % |
| fast | 0.047 % | 0.006 % |

The limit is 0.8 %. On the schematic array the same bench gives 0.069 %
worst at slow. With VDD on the join gates, 7 of 60 schematic runs missed the
limit. One run takes 4.7 s of CPU on the extraction (ngspice, slow, one
sample). The 60 runs of the row took 54 s on 8 cores, and the whole
`signoff run signoff/cdac_array.toml` with the fault took 2 minutes
(8.5 CPU-minutes).

## The planted fault

tests/faults/strap_over_c.patch widens the B strap at the halves' boundary
over the free halves of the B and C columns, in place of the VCM shield, as a
designer might do to lower the strap's resistance. The patched script still
builds, passes DRC in both decks, and matches in LVS, because the strap is
only wire of TPB. The extraction then holds 14.3 fF from BPC to TPB, and
subset_weights reads 0.96 to 1.45 % in all 60 runs (limit 0.8 %). In silicon
the same strap would couple B's top plate to C's capm, a wrong-slot term of
about 0.7 LSB at N = 2.

## Known limits

- The extracted units are 4.5 % larger than the kit's. This is the
  strap-over-capm artefact above, and it is the same on every unit.
- The capm-edge term is a hand estimate. No field solver was run.
- Top plates couple by 4 to 6 fF between the two sides of the same subset,
  and by up to 5 fF between A and B or between C and D. Both pairs sample in
  the same slot. The first is a differential load on the joined nodes, and the
  second only moves charge between plates that are joined. Neither adds a
  wrong-slot term.
- The gate-line couplings of TCP and TCN differ by 0.19 fF (JOIN) and
  0.14 fF (RSTG). That is a fixed offset of well under 0.1 LSB, which the trim
  takes out.
