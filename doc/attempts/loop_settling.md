# First comparison at slow

The row loop_settling allows 0.15 LSB between the array's level at a comparator firing and the level that a slow reference conversion of the same sample sees. At slow, with the request early and every other controller output 1.5 ns late, the sample pin falls 4.6 ns after cycle 0, the join closes at the same moment, and the first firing comes 2.5 ns later. In that time the sample gates of subsets C and D must turn off, their bottom plates must move to VCM, and the top plates of A and B must share their charge with those of C and D through the 1 um joins.

## Cause

A copy of the loop deck that saves the bank's internal nodes, with the comparator request held low, gave the sequence below at slow (times after the sample pin falls).

| Event | Time (ns) |
|---|---|
| SGB above 1.3 V | 0.62 |
| SG below 0.25 V | 0.93 |
| CMS above 1.2 V | 1.28 |
| bottom plates of C within 0.1 V of VCM | 1.8 to 2.0 |
| join gates 1.41 V over TC | about 2.5 |

The top plates share their charge with a time constant near 0.7 ns, so they had less than 1 ns after the VCM move. The join gates follow TC, because the bootstrap's bottom plate is tied to TC through MIN, and they settle to their full boost only as the top plates finish sharing. The gate lags its capacitor's top plate by up to 0.1 V through the 1 um MGT.

## Attempts

The proxy figure is the error at the first firing instant in the copy of the deck described above, against the level 5.5 ns later. The loop figures are from `signoff sim -j 1 signoff/okeweave.toml loop --corner slow` on the extracted array.

| Attempt | Change | Proxy (LSB) | Loop, firing 0 and 1 (LSB) |
|---|---|---|---|
| before | | 0.914 | 0.972, 0.201 |
| A | subset decode: SAMPLE p device of the SGB NAND 2 to 4 um, SG pull-down 1.5 to 3 um, CMS p pair 6 to 8 um | 0.436 | |
| B | bootstrap: MIN 1 to 3 um and MGT 1 to 2 um, subset decode as before | 1.013 | |
| A2 | subset decode 6, 4 and 12 um | 0.217 | |
| A3 | subset decode 8, 5 and 16 um | 0.144 | |
| A3 and MGT | A3 and MGT 2 um | 0.133 | |
| A2, MGT and capacitor | A2, MGT 2 um and the bootstrap capacitor 12 x 12 um | 0.125 | |
| A3, MGT and capacitor | A3, MGT 2 um and the bootstrap capacitor 12 x 12 um | 0.097 | 0.099, 0.140 |

A wider MIN loads the join gates and lowers the boost, so attempt B did worse. The last row is kept. CMS now rises 0.47 ns after the sample pin falls, and the join gates sit 1.47 V over TC at the first firing, against 1.41 V with the 10 x 10 um capacitor.

## Result

The kept design gives the figures below in `signoff sim -j 1 signoff/okeweave.toml loop --corner CORNER` on the extracted array.

| Figure | slow | tt | fast |
|---|---|---|---|
| settle_error_lsb (LSB) | 0.140 | 0.009 | 0.011 |
| firing 0 (LSB) | 0.099 | 0.002 | 0.002 |
| codes, request early and late | 122, 122 | 121, 122 | 122, 123 |
| opposed_code_error_lsb (LSB) | 0.167 | 1.167 | 0.833 |

The largest settling error at slow is now the second firing, after the MSB step. At tt the request-early conversion reads 121, because its seventh firing decides against the reference while its level is 0.002 LSB from the reference's level. The design before the change reads the same codes at tt (121 and 122, opposed_code_error_lsb 1.167, settle_error_lsb 0.010), so the miss of loop_opposed_halves at tt does not come from this change.
