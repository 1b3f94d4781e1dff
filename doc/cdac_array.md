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
| `signoff run signoff/cdac_array.toml` | DRC (Magic's full rules and the kit's KLayout deck), LVS, pex, subset_weights at three corners with 20 samples each, and the fault | 3.3 min with `-j 3`, 9.1 CPU-minutes |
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
| Top-plate buses | 67.6 to 78.2 | met3: TPD TND, VCM, TPC TNC, VCM, TPB TNB, VCM, TPA TNA |
| Tap and switches | 78.2 to 84.5 | substrate tap to VSS, then 18 nfet_01v8 |
| Gate and TC lines | 85.0 to 91.9 | met2: VCM TCP VCM TCN VCM TOPG0..3 JOINP JOINN RSTG |

The cell is 67.8 x 113.9 um (7724 um²).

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
met3 bus. The buses lie in pairs, the P and N bus of one subset side by side,
with a VCM bus between each pair and the next. At N = 4 every subset samples
in its own slot, so no bus may run beside a bus of another subset (see the
bound below). The P and N buses of one subset take their charge at the same
instant and may touch. From the array outwards the pairs are D, C, B and A.
The C and D buses span only columns 4 to 11, so the A and B straps rise
outside them, and with D nearest the array no C strap crosses a D bus. With
B south of A, only the A strap of column 14 crosses a B bus. The risers of D,
C and B still cross the buses north of them, and the buses are 0.3 um wide
there. Each bus rises to its top[k] and join pair on a 0.4 um met4 riser that
ends in a via stack down to met1.

### Switches

Each top plate has one slice: top[k] (W = 4, VCM | TOPGk | T) and its join
(W = 1, T | JOINs | TCs) share a met1 bar on T. tc_reset (W = 0.5,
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
| Wiring capacitance (pex, cdac_array.wiring_fF) | 1449 fF |
| of which each subset's strap over its own plates (an artefact, see below) | 11.45 fF a subset and side, 91.6 fF in all |
| extracted bottom plate of one subset to the top plate of another, wrong slot | 0.004 fF (BPC16 to TPB) |
| top plate to top plate or to TC, wrong slot at N = 2 | 1.36 fF on side P, 1.09 fF on side N (list from scripts/coupling_bound.py) |
| the same at N = 4, where every subset has its own slot | 2.75 fF on side P, 2.78 fF on side N, none above 0.73 fF |
| top plate to top plate of the same subset, other side | 5.4 to 8.8 fF (TND-TPD to TNA-TPA), no term |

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

At N = 2, A and B sample in slot 1 and C and D in slot 2. At N = 4 each subset
samples in its own slot, A first. A coupling puts a term of another slot's
sample into y when one end moves while the other end floats or is held at VCM
and later let go. There are three such cases, for any two subsets of
different slots:

1. A bottom plate of the later subset couples to a top plate of the earlier
   one, which floats from its own slot on.
2. A top plate of the earlier subset couples to a top plate of the later one.
   The earlier top plate moves when its bottom plates return to VCM in
   cycle 1. The later one is still held at VCM and keeps the charge when it
   opens.
3. A top plate of a subset that samples before the converting slot couples to
   TC, which tc_reset holds until that slot.

A coupling between two plates of the same side gives the term the sign that
opposes the earlier sample, so at the ends of the range it reads as a gain
loss. Each femtofarad on one side moves that side's
joined node by at most 0.6 V × 1 fF / 1.30 pF = 0.46 mV, which is 0.049 LSB.
The worst case adds every term of both sides, so a coupling drawn alike on
both sides costs about 0.1 LSB per femtofarad, as the architecture (section
"Drawn array") says. The P and N top plates of one subset move in opposite
directions, so a coupling from one subset's P plate to another subset's N
plate subtracts. Only the sign of each subset's sample is free, and the bound
with the sides' signs adds the net of each moving subset's terms. A coupling
between the P and N top plates of one subset is taken at one instant and only
loads the difference, so it is no term at all. "Design failures", section
"Drawn array", gives the run that shows it.

Terms that the extraction cannot show, from the layout's dimensions:

- Straps over units of another subset: none. Every strap covers only its own
  column's contact half, and the narrow runs north cross only dummy units,
  whose plates are both on VCM. 0 fF.
- Capm edges across the boundaries of two subsets. At N = 2 these are only
  the B|C boundaries at columns 3|4 and 11|12, on side P. At N = 4 every
  boundary of two subsets counts: 1|2, 3|4 and 5|6 and their mirrors, two on
  side P and four on side N. At such a boundary the edge of one column's capm
  faces the other column's met3 plate across s = 1.6 um, over
  16 units × 2 um = 32 um of edge. Without shielding, coplanar strips of about
  2 um at that gap couple by ε_ox·K(k′)/K(k) ≈ 0.059 fF/um
  (k = s/(s + 2w)), which gives 1.9 fF a boundary as an upper bound. The VCM
  shield lies 0.39 um above the met3 over the whole gap, and the capm's own
  plate reaches 0.2 um beyond it below. Above a ground plane at height h,
  coplanar conductors at gap s ≫ h couple by about (ε/π)·(2h/s)² =
  0.0021 fF/um, so 0.065 fF a boundary. The bound counts 0.15 fF a side at
  N = 2 and 0.3 fF a side at N = 4. For comparison, Magic reports the same
  shield cutting a met4 strap's coupling to the neighbouring met3 from
  0.37 fF to 0.004 fF.

Terms that the extraction shows, with metal only and no capm between, so they
hold in silicon too (the largest first, at N = 4):

| Coupling | fF | Where |
|---|---|---|
| TNA to TNB | 0.73 | the A strap of column 14 over the TNB bus, beside the TNB riser |
| TNC to TPD, TNC to TND, TPC to TPD | 0.47, 0.40, 0.28 | D risers over the C buses |
| TPB to TPC | 0.33 | bus ends and the 3\|4 boundary (also at N = 2) |
| TNA to TPB, TNB to TPA, TPA to TPB | 0.29, 0.26, 0.14 | B risers over the A buses |
| TCP and TCN to the top plates of their side | 0.22 each | the join slices |
| other pairs of subsets | 0.07 to 0.11 each | risers over buses |

`python3 scripts/coupling_bound.py` lists them all and sums them:

| Part of the bound | N = 2 | N = 4 |
|---|---|---|
| extracted, side P | 1.36 fF | 2.75 fF |
| extracted, side N | 1.09 fF | 2.78 fF |
| hand: capm edges, both sides | 0.30 fF | 0.60 fF |
| hand: straps over other subsets | 0 | 0 |
| **worst case, every term adding** | **2.75 fF, 0.135 LSB** | **6.12 fF, 0.302 LSB** |
| **with the sides' signs** | **1.40 fF, 0.069 LSB** | **2.59 fF, 0.128 LSB** |

The code-error budget holds 0.3 LSB for subset weights and cross-subset
coupling. The subset weights on the extraction take up to 0.044 %, so
ε·1.13 V = 0.05 LSB. With the sides' signs the coupling adds 0.07 LSB at
N = 2 and 0.13 LSB at N = 4, for at most 0.18 LSB in all. The worst case, which
ignores the signs, would be 0.35 LSB at N = 4. The model should carry the
coupling as a wrong-slot term of 0.07 LSB at full scale at N = 2 and 0.13 LSB
at N = 4. The weights bench cannot show this term, because it opens all top
plates at once and sees only case 1. The whole-converter benches see the
metal part. Their range-end windows at N = 4 lost 0.3 to 0.4 LSB to it before
the buses were separated.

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
| tt | 0.043 % | 0.007 % |
| slow | 0.043 % | 0.007 % |
| fast | 0.044 % | 0.008 % |

The limit is 0.8 %. On the schematic array the same bench gives 0.069 %
worst at slow. With VDD on the join gates, 7 of 60 schematic runs missed the
limit. One run takes 4.7 s of CPU on the extraction (ngspice, slow, one
sample). With `-j 3` the 60 runs of the row took 99 s, and the whole
`signoff run signoff/cdac_array.toml -j 3` with the fault took 3.3 minutes
(9.1 CPU-minutes).

## The planted fault

tests/faults/strap_over_c.patch widens the B strap at the halves' boundary
over the free halves of the B and C columns, in place of the VCM shield, as a
designer might do to lower the strap's resistance. The patched script still
builds, passes DRC in both decks, and matches in LVS, because the strap is
only wire of TPB. The extraction then holds 14.3 fF from BPC to TPB, and
subset_weights reads 0.94 to 1.46 % in all 60 runs (limit 0.8 %). In silicon
the same strap would couple B's top plate to C's capm, a wrong-slot term of
about 0.7 LSB at N = 2.

## Known limits

- The extracted units are 4.5 % larger than the kit's. This is the
  strap-over-capm artefact above, and it is the same on every unit.
- The capm-edge term is a hand estimate. No field solver was run.
- Top plates couple by 5.4 to 8.8 fF between the two sides of the same
  subset, whose buses lie side by side. That is a differential load on the
  joined nodes and adds no term.
- The gate-line couplings of TCP and TCN differ by 0.19 fF (JOIN) and
  0.14 fF (RSTG). That is a fixed offset of well under 0.1 LSB, which the trim
  takes out.
