# Switch bank power at tt

The power budget gives 100 uW at tt to the switch drivers, the decision latches and the boosted joins. The switch_power bench (`signoff sim -j 1 signoff/okeweave.toml switch_power --corner tt`) integrates VDDA over one N = 1 slot with up and dn taking turns.

## Where the power goes

A copy of the switch_power deck gave every group of bank instances its own zero-volt source on VDDA. The run was made on the cells before the first-comparison change (subset decode CMS pair 6 um, bootstrap capacitor 10 x 10 um), where the bench read 131.8 uW.

| Instances | Power (uW) |
|---|---|
| subset decodes (4) | 33.1 |
| request chain | 24.2 |
| group decode, 64-unit group (m = 4) | 17.0 |
| group decodes, 1- to 8-unit groups (4) | 12.3 |
| group decode, 32-unit group (m = 3) | 10.9 |
| decision latches (8) | 10.5 |
| group decode, 16-unit group (m = 2) | 6.9 |
| top-plate and tc_reset buffers (5) | 6.4 |
| sign decodes (4) | 4.2 |
| join driver and bootstraps | 3.9 |
| release and trim-step buffers | 2.4 |

The subset and group decodes take 80 uW together, most of it the gate charge of the sample, VCM and reference switches and their wiring.

## Attempts

| Attempt | Change | switch_power, tt (uW) | loop, slow, firing 1 (LSB) |
|---|---|---|---|
| before | | 131.8 | 0.201 |
| first-comparison change | subset decode 8, 5 and 16 um, bootstrap 12 x 12 um with a 2 um MGT | 136.6 | 0.140 |
| group decode rescaled | group_decode drawn for four units, m = 1, 1, 1, 2, 4, 6 and 8 | 135.7 | 0.206 |
| VCM pair narrowed | the rescaled decode and MCG and MCS 0.6 um in place of 0.84 um | not run | 0.175 |

The rescaled group decode saved 0.9 uW, because the minimum-width devices grow with m in the larger groups, and the loop bench's second firing came out worse at slow. Both it and the narrower VCM pair were taken back. The first-comparison change is kept, so the bank now takes 136.6 uW at tt. Note that 0.1 LSB at the comparator is 0.74 mV at slow, close to the 0.6 mV that reltol = 1e-3 allows on a 0.6 V node, so differences of a few hundredths of an LSB between runs are near the accuracy of the simulation.
