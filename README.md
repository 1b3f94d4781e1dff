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

The table below comes from one run of `.ci/run` on a clean clone (the `signoff run` of every configuration that `make check` makes), at the corners that each row names. The whole-converter rows (function_typical, codes_n1, codes_n2, codes_n4, ripple, power, kick_state) simulate the extracted array, drawn by layout/cdac_array.tcl, with the other blocks as schematics: the leaf netlists that xschem writes, with kit junction areas and the estimated wire loads of the SPICE levels outside the drawn array. The comparator rows come from the comparator's schematic, and subset_weights from the extracted array. The whole-converter rows run with the controller in co-simulation, every controller output delayed by the corner's bound (tctrl = 0.7, 1.5 and 0.4 ns) and the comparator request 0.1 ns earlier.

| Row | Limit | tt | slow | fast | Netlist | Status |
|---|---|---|---|---|---|---|
| function_typical: modes bench, worst code error (10 windows, every mode change, mode 3) | at most 1.5 LSB | 0.47 | | | extracted array | met |
| codes_n1: 8 windows at N = 1, four of them within 2 LSB of the range ends | at most 1.5 LSB | 0.57 | 0.57 | 0.57 | extracted array | met |
| codes_n2: 6 windows at N = 2, two at the range ends | at most 1.5 LSB | 0.62 | 0.62 | 0.70 | extracted array | met |
| codes_n4: 4 windows at N = 4, two at the range ends | at most 1.5 LSB | 0.63 | 0.63 | 0.87 | extracted array | met |
| offset_trimmed: 16 samples at 1.62 and 1.98 V and 0 and 85 C, code searched at 1.8 V and 27 C | at most 5 mV | 3.73 | 3.81 | 3.19 | schematic | met |
| offset_untrimmed: the same runs (reported) | none | -16.7 to 17.9 | -16.0 to 16.7 | -17.3 to 18.8 | schematic | reported |
| trim_range: smaller end of the trim range | at least 45 mV | 47.55 | 47.55 | 47.05 | schematic | met |
| subset_weights (okeweave): 20 mismatch samples | at most 0.8 % | 0.043 | | | extracted array | met |
| subset_weights (cdac_array): 20 mismatch samples at each corner | at most 0.8 % | 0.043 | 0.043 | 0.044 | extracted array | met |
| ripple: largest code shift, 50 mVpp at 1.3 MHz | at most 1 LSB | 0 | 0 | 0 | extracted array | met |
| power: VDDA and the three reference pins, N = 1 | at most 200 uW | 151.8 | | | extracted array | met |
| kick_state: comparator kick that follows the DAC state (reported) | 0.1 LSB budget share | 0.007 | 0.002 | 0.037 | extracted array | printed |
| sndr, agreement, ncc | | | | | | open: the model is not built yet |
| logic_bench: controller bench around the ideal model, failed checks, worse of RTL and synthesised netlist (3489 checks each) | at most 0 | 0 | | | RTL and gate netlist | met (`signoff sim`, doc/controller.rst) |
| logic_reset: unknown output bits over the reset and the cycles after it, worse of RTL and netlist | at most 0 | 0 | | | RTL and gate netlist | met (`signoff sim`) |
| flow_setup: worst setup slack, ss_n40C_1v60 and ff_n40C_1v95 Liberty with 5 % derate | at least 0 ns | -0.73 | | | routed netlist | missed (`signoff sim`, doc/flow.md) |
| flow_hold: worst hold slack and request skew, same corners | at least 0 ns | -0.29 | | | routed netlist | missed: the request leaves 0.39 ns ahead of the steps (doc/flow.md) |
| flow_route: router violations | at most 0 | 0 | | | routed netlist | met (`signoff sim`) |
| logic_power: controller at 160 MHz, typical Liberty (reported) | none | 1871 uW | | | routed netlist | reported |

signoff/cdac_array.toml ends in SIGNOFF PASS: zero DRC errors in Magic's full rules and the kit's KLayout deck, an LVS match, and subset_weights on the extraction at every corner. Its extraction holds 1449 fF of wiring capacitance, and the hand bound of its cross-slot coupling is 0.07 LSB at N = 2 and 0.13 LSB at N = 4 (doc/cdac_array.md). signoff/crossed.toml ends in SIGNOFF PASS, with subset_weights at 0.045 % over 20 samples at fs, 1.62 V and 0 C. signoff/okeweave.toml ends in SIGNOFF OPEN, and every row that it leaves open is listed in signoff/pending.

![cdac_array layout](doc/plots/cdac_array.png)

In the same run the power at N = 1 splits into 134.4 uW from VDDA, 16.3 uW from VREFP, 1.1 uW from VCM and none from VREFN. Block runs at tt (`signoff sim signoff/okeweave.toml BENCH --corner tt`, doc/switches.md) put 103.6 uW of it in the switch drivers and boosted joins (switch_power bench), over their 80 uW share of the budget, and 34.1 uW in the comparator (comparator_timing bench).

The crossed corners (slow against fast devices, supply and temperature against the process, and the passives at their opposite ends) are recorded in doc/crossed_corners.md, with the device voltages of one N = 4 window at fast. Both are make targets outside CI (`make crossed`, `make device-voltages`).

signoff/pending lists every row that is not met yet and every part that is not built yet, each with its reason. The planted fault dummy_at_vcm (tests/faults) wires subset D's dummy unit to VCM inside the array, in the schematic and in the layout script, and fails subset_weights (2.37 % in the clean-clone run). The layout fault strap_over_c widens the B strap over subset C's units in place of a shield. LVS still matches, and subset_weights fails on the extraction (0.94 to 1.46 %).

### Known limits

- The device_voltages run at fast finds 524 of 719 MOSFETs above 1.98 V across a pair of terminals other than gate and bulk, most of them by less than 50 mV of edge overshoot, and at most 2.45 V on the junctions of the devices that sit on the boosted join gates (doc/switches.md, signoff/pending).
- The switch drivers take 103.6 uW at tt against an 80 uW share of the power budget.
- The routed controller misses its timing at the slow Liberty corner (ss_n40C_1v60): outputs by 0.19 ns against tctrl = 1.5 ns and the decision's capture by 0.73 ns against the 6.0 ns arrival, which a flop's setup time alone exceeds. Its request leaves up to 0.39 ns ahead of the DAC steps against the 0.1 ns that the request delay covers, because the 5 % derate spreads the request and the steps by about 0.24 ns. At fast the capture and the skew are within 0.03 ns of their bounds (doc/flow.md, doc/attempts).
- A high comparator decision raises the next trip point by up to 0.7 mV (fast, 85 C, 1.98 V), so the trim bench takes the centre of the band of mixed decisions.

## Set-up

You need the tools of this machine on PATH: ngspice 45 with d_cosim and Icarus
support, xschem, Icarus Verilog 13, Yosys with read_slang, Python 3 with NumPy
and pytest, Magic, Netgen and KLayout for the drawn array, and the SKY130 PDK under `$PDK_ROOT` (`/opt/pdk` by default, with
`PDK=sky130A`). Sign-off uses the `signoff` command, which this project needs
and does not contain. Only a `signoff run` whose last line is `SIGNOFF PASS`
is signed off. `SIGNOFF OPEN` means that every failure is listed in
signoff/pending.

The two commands are these.

| Command | What it does |
|---|---|
| `make sim` | builds everything and runs the modes bench at typical, then prints the codes of all three modes against the ideal |
| `make check` | builds everything, runs the unit tests with pytest, then `signoff run` on signoff/cdac_array.toml, signoff/crossed.toml and signoff/okeweave.toml |

Other targets are `make flow` and `make logic` (the controller's stock OpenROAD flow and its logic bench, doc/flow.md and doc/controller.rst), `make layout` (draws cdac_array into build/layout/cdac_array.gds, part of `make all`), `make crossed` and `make device-voltages` (records outside CI, doc/crossed_corners.md), `make unit-check` and `make plot-layout` (doc/cdac_array.md).

CI runs `.ci/run`, which installs what it uses, runs `make check` and prints
signoff/pending.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | leaf cells in xschem: cdac_array, bottom_switch, input_switch, switch_driver, comparator |
| layout/ | the Magic Tcl script that draws cdac_array, and the one-unit extraction check |
| spice/ | cdac and okeweave_core, hand-written SPICE with estimated wire loads outside the drawn array |
| rtl/ | okeweave_ctrl |
| flow/ | the controller's stock OpenROAD flow: configuration, SDC, kept nets, pin placement, post-CTS repair and timing report |
| benches/ | ngspice decks, the co-simulation wrapper and the shared bench sources |
| okeweave/ | Python stimulus and measurement code used by the benches |
| scripts/ | drawing scripts for generated schematics, the case writer, the crossed-corner runner and plot scripts |
| tests/ | pytest tests, case tables (tests/cases) and planted faults (tests/faults) |
| signoff/ | the sign-off configurations (okeweave, cdac_array and the mended crossing in crossed), the locked limits and the pending list |
| doc/ | design notes, the design review, failures and attempts |

## Simulation time

The benches run in ngspice with one thread a run, at reltol = 1e-3 with KLU. The precision benches (trim, weights, comparator_timing) set reltol = 1e-4 in their own decks. The bit clock of the whole-converter benches is a sine, because it only feeds the controller's bridge, and the edges of a pulse source made more than a quarter of all time steps breakpoints. convert_n1 at tt on the schematic array gave the same eight codes with either clock, in 4.8 and 6.0 CPU-minutes.

The clean-clone run of `.ci/run` took 20.4 minutes on 8 cores and 117 CPU-minutes in all (user and system time of the whole script). The table gives each bench's time a run in that run, taken from its run folder, with one run a core, so the wall time of a run stands for its CPU time.

| Bench | Simulated time | Time a run (clean-clone run) | Runs in CI | Total |
|---|---|---|---|---|
| convert_n1 | 0.93 us | 4.0 min | 3 | 11.9 min |
| convert_n2 | 1.33 us | 3.7 min | 3 | 11.1 min |
| convert_n4 | 1.73 us | 3.2 min | 3 | 9.6 min |
| modes | 2.33 us | 6.4 min | 1 | 6.4 min |
| ripple | 2 x 0.93 us | 8.3 min | 3 | 24.9 min |
| power | 1.16 us | 5.2 min | 1 | 5.2 min |
| kick | 15 ns, comparator on the joined array | 40 s | 3 | 2.0 min |
| trim | 10 to 15 transients, 43 to 88 frames of 10 ns | 9.4 s | 195 | 30.6 min |
| weights (okeweave) | 0.25 us, extracted array alone | 4.2 s | 20, and 20 under dummy_at_vcm | 2.8 min, fault runs counted at the same time a run |
| weights (cdac_array) | the same | 4.8 s | 60, and 60 under strap_over_c | 9.6 min, likewise |
| weights (crossed) | the same | 4.6 s | 20 | 1.5 min |

The rest of the 117 CPU-minutes goes to the unit tests (44 s), the layout, DRC, LVS and extraction, and the post scripts. By the CPU total, a machine with 2 cores needs about 60 minutes for the same work. An earlier clean-clone run, before the top-plate buses of the array were separated, took 16.5 minutes and 95 CPU-minutes. The trim bench, whose circuit is the same in both, took 8.2 s a run there and 9.4 s here, so part of the difference is the machine.
