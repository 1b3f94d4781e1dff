# Okeweave

Okeweave is an 8-bit compressive-sensing SAR ADC hard macro on SKY130 for the
receive channel of an ultrasound probe. On a 10 MS/s sample grid it encodes 1, 2
or 4 consecutive RF samples into one conversion, and it converts once per 100 ns
slot in every mode. Each sample lands on its own quarter, half or whole of a
differential MIM array with a sign from a 16-bit LFSR. Joining the subsets' top
plates then forms y[m] = (1/N) sum of p(m,r) x[mN+r] in charge, and one SAR
conversion digitises y. Codes leave at 10/N MS/s.

```
 INP, INN ──► input_switch ×4 ──► subset buses, each with its own sign
                                       │ sample gates (bottom_switch ×42)
 VREFP, VCM, VREFN ──► bottom-plate switches ◄── up/dn/CM per DAC group
                                       │
                    cdac_array: 4 subsets × 32 units a side
                    top[k] to VCM, boosted join to TC, tc_reset
                                       │ TCP, TCN
    trim[4:0] ──► comparator (StrongARM, PMOS input, charge trim on TC)
                                       │ decision
 clk_bit, clk_sample, rst_n, mode ──► okeweave_ctrl ──► code, valid, signs
                                       │
                   switch_driver: gate drivers, decode, join boost, request delay
```

The analog blocks are transistor-level SKY130 circuits. Leaf cells are xschem
schematics in cells/, the levels above them are SPICE in spice/, and the
controller is synthesisable SystemVerilog in rtl/. In the benches the controller
runs in Icarus through ngspice's d_cosim.

## Results

Except for subset_weights, every figure in this section comes from the
schematic: the leaf netlists that xschem writes, with kit junction areas and
the estimated wire loads of the SPICE levels. cdac_array is now drawn
(doc/cdac_array.md) and the whole-converter benches simulate its extraction,
but the rows other than subset_weights have not been rerun on it yet. The table was made by the whole
`signoff run` of `make check` on a clean clone (the run that CI repeats), at the
corners that the row names. The whole-converter rows run with the controller in co-simulation,
every controller output delayed by the corner's bound (tctrl = 0.7, 1.5 and
0.4 ns) and the comparator request 0.1 ns earlier.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| function_typical: modes bench, worst code error (10 windows, every mode change, mode 3) | at most 1.5 LSB | 0.59 | | | met |
| codes_n1: 8 windows at N = 1 | at most 1.5 LSB | 0.53 | 0.53 | 1.02 | met |
| codes_n2: 6 windows at N = 2 | at most 1.5 LSB | 0.71 | 0.46 | 0.71 | met on the schematic array |
| codes_n4: 4 windows at N = 4 | at most 1.5 LSB | 0.53 | 0.53 | 0.70 | met on the schematic array |
| trim_range: smaller end of the trim range | at least 45 mV | 47.55 | 47.55 | 47.05 | met |
| offset_untrimmed: 16 samples, 1.62 and 1.98 V, 0 and 85 C (reported) | none | -15.9 to 17.1 | -15.7 to 16.7 | -16.1 to 17.8 | reported |
| offset_trimmed: the same runs, code searched at 1.8 V and 27 C | at most 5 mV | 3.23 | 3.31 | 3.02 | met |
| subset_weights: 20 mismatch samples | at most 0.8 % | 0.043 | 0.043 | 0.044 | met on the extracted array (`signoff run signoff/cdac_array.toml`) |
| ripple: largest code shift, 50 mVpp at 1.3 MHz | at most 1 LSB | 0 | 0 | 1 | met |
| power: VDDA and the three reference pins, N = 1 | at most 200 uW | 125.7 | | | met |
| sndr, agreement, ncc | | | | | open: the model is not built yet |
| logic_bench, logic_reset, flow_setup, flow_hold, flow_route, logic_power | | | | | open: the logic bench and the flow are not built yet |

The three trim rows come from later runs of the trim bench alone at each
corner (`signoff sim signoff/okeweave.toml trim --corner tt`, then slow and
fast), also on the schematic. The trimmed offset is the worst of 64 runs a
corner. Its nominal residual stays within half a trim step (1.56 mV), and the
comparator's own offset moves by up to 2.4 mV between 1.8 V, 27 C and the ends
of supply and temperature, most for the largest offsets.

In the same run the power splits into 116 uW from VDDA, 9.0 uW from VREFP,
0.6 uW from VCM and none from VREFN. Block runs at tt on the schematic
(`signoff sim signoff/okeweave.toml BENCH --corner tt`) put 93.2 uW of it in the
switch drivers and boosted joins (switch_power bench), over their 80 uW share of
the budget, and 34.1 uW in the comparator (comparator_timing bench). At fast the quiet ripple run
reads code 223 where 224 is ideal, so its 1 LSB shift is a conversion moving
back to 224.

The drawn array passes DRC in Magic's full rules and in the kit's KLayout
deck, and LVS matches its schematic. Its extraction holds 1449 fF of wiring
capacitance. With the sides' signs, the bound of its cross-subset coupling is
0.07 LSB at N = 2 and 0.13 LSB at N = 4 ("The drawn capacitor array", section
"Cross-subset coupling: the hand bound").

signoff/pending lists every row that is not met yet and every part that is not
built yet, each with its reason. The planted fault dummy_at_vcm (tests/faults)
wires subset D's dummy unit to VCM inside the array, in the schematic and in the
layout script, and fails subset_weights.
The layout fault strap_over_c widens the B strap over subset C's units in
place of a shield. LVS still matches, and subset_weights fails on the
extraction.

## Set-up

You need the tools of this machine on PATH: ngspice 45 with d_cosim and Icarus
support, xschem, Icarus Verilog 13, Yosys with read_slang, Python 3 with NumPy
and pytest, and the SKY130 PDK under `$PDK_ROOT` (`/opt/pdk` by default, with
`PDK=sky130A`). Sign-off uses the `signoff` command, which this project needs
and does not contain. Only a `signoff run` whose last line is `SIGNOFF PASS`
is signed off. `SIGNOFF OPEN` means that every failure is listed in
signoff/pending.

The two commands are these.

| Command | What it does |
|---|---|
| `make sim` | builds everything and runs the modes bench at typical, then prints the codes of all three modes against the ideal |
| `make check` | builds everything, runs the unit tests with pytest, then `signoff run signoff/cdac_array.toml` and `signoff run signoff/okeweave.toml` |
| `make layout` | draws cdac_array with layout/cdac_array.tcl into build/layout/cdac_array.gds (part of `make all`) |

CI runs `.ci/run`, which installs what it uses, runs `make check` and prints
signoff/pending.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | leaf cells in xschem: cdac_array, bottom_switch, input_switch, switch_driver, comparator |
| layout/ | the Magic Tcl script that draws cdac_array, and the one-unit extraction check |
| spice/ | cdac and okeweave_core, hand-written SPICE with estimated wire loads outside the drawn array |
| rtl/ | okeweave_ctrl |
| benches/ | ngspice decks, the co-simulation wrapper and the shared bench sources |
| okeweave/ | Python stimulus and measurement code used by the benches |
| scripts/ | drawing scripts for generated schematics, the case writer and plot scripts |
| tests/ | pytest tests, case tables (tests/cases) and planted faults (tests/faults) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes, the design review, failures and attempts |

## Simulation time

The benches run in ngspice with one thread a run, at reltol = 1e-3 with KLU.
The precision benches (trim, weights, comparator_timing) set reltol = 1e-4 in
their own decks. Two runs of `signoff sim signoff/okeweave.toml convert_n1 --corner tt` on the
schematic, one at each tolerance, gave the same eight codes in 7.5 and 24.8
minutes. The CPU times below come from the clean-clone run.

| Bench | Simulated time | CPU time a run, tt (clean-clone run, 8 jobs at once) | Runs in CI |
|---|---|---|---|
| convert_n1 | 0.93 us | 6.8 min | 3 |
| convert_n2 | 1.33 us | 6.5 min | 3 |
| convert_n4 | 1.73 us | 6.1 min | 3 |
| modes | 2.33 us | 11.3 min | 1 |
| ripple | 2 x 0.93 us | 13.8 min | 3 |
| power | 1.16 us | 8.4 min | 1 |
| trim | 10 to 15 transients, 43 to 88 frames of 10 ns | 8.3 s at tt, 10.6 s at slow, 9.6 s at fast (separate runs, 3 jobs at once) | 195 |
| weights | 0.25 us, array alone | 4.7 s on the extraction (slow) | 20 (okeweave) and 60 (cdac_array), and again under each fault |

The cost follows the conversions more than the simulated time: about 45 s a
conversion and 15 s a slot without one, so the rate runs from 0.14 us per
CPU-minute at N = 1 to 0.29 us at N = 4. The whole run needed about 140
CPU-minutes, and the clean-clone run of `.ci/run` took 30 minutes on 8 cores.
That run had the earlier trim bench at 6 s a run, so the trim search adds
about 12 CPU-minutes to it. A trim frame costs about 0.2 s of CPU, most of it
in the edges of the refresh, trim step and clock.
