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
 VREFP, VCM, VREFN ──► bottom-plate switches ◄── group decodes ◄── decision latches ×8
                                       │                               ▲ OA, OB   ▲ arm[7:0], release
                    cdac_array: 4 subsets × 32 units a side            │          │
                    top[k] to VCM, boosted join to TC, tc_reset        │          │ dec[7:0]
                                       │ TCP, TCN                      │          ▼
    trim[4:0] ──► comparator (StrongARM, PMOS input, charge trim) ─────┘   okeweave_ctrl ──► code, valid, signs
                                       ▲ request chain ◄── cmp_req          ◄── clk_bit, clk_sample, rst_n, mode
```

The comparator's two rails, buffered, go straight to eight decision latches in
the macro. While the controller's one-hot pointer arm[i] and the comparator clock
are high, latch i takes the first rail that rises and steps its DAC group at once,
so no decision passes through the controller. The controller sequences the slot
frame, the pointer, the request and the release, and reads the held decisions
dec[7:0] at cycle 10.

The analog blocks are transistor-level SKY130 circuits. Leaf cells are xschem
schematics in cells/, drawn by hand except the array's (written by
scripts/draw_cdac_array.py), the levels above them are SPICE in spice/, and the
controller is synthesisable SystemVerilog in rtl/. In the benches the controller
runs in Icarus through ngspice's d_cosim.

## Results

The table below comes from the run of `.ci/run` on a clean clone of commit 055b7d3, with shared/ beside it, CI=true and an empty HOME, at the corners that each row names. The whole-converter rows (function_typical, codes_n1, codes_n2, codes_n4, ripple, power, kick_state, the loop rows and the transistor side of agreement) simulate the extracted array, drawn by layout/cdac_array.tcl, with the other blocks as schematics: the leaf netlists that xschem writes, with kit junction areas and the estimated wire loads of the SPICE levels outside the drawn array. The comparator rows come from the comparator's schematic with the extracted joined array on its inputs, and subset_weights from the extracted array. The whole-converter rows run with the controller in co-simulation, every controller output delayed by the corner's bound (tctrl = 0.7, 1.5 and 0.4 ns). The loop bench drives the controller's pins from sources instead, with the request early and every other output tctrl late, then the reverse. The model rows (sndr, agreement's model side, ncc) run the real-number model with parameters that block benches of the extracted array and the schematics measure inside the same bench at the same corner (doc/model.md, doc/model_parameters.md).

That run passed (exit status 0) with SIGNOFF PASS for signoff/cdac_array.toml, signoff/crossed.toml and signoff/okeweave.toml. It took 65.3 minutes on 8 cores and 398 CPU-minutes. A second clean-clone run, of commit 072b76c with the same design, passed the same way in 81.3 minutes and 471 CPU-minutes on the same host.

| Row | Limit | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| function_typical: modes bench, worst code error (7 windows, every mode change, mode 3) | at most 1.5 LSB | 0.66 | | | extracted array | met |
| codes_n1: 4 windows at N = 1, two within 2 LSB of the range ends | at most 1.5 LSB | 0.42 | 0.42 | 0.42 | extracted array | met |
| codes_n2: 3 windows at N = 2, two at the range ends | at most 1.5 LSB | 0.62 | 0.62 | 0.70 | extracted array | met |
| codes_n4: 2 windows at N = 4, both at the range ends | at most 1.5 LSB | 0.19 | 0.19 | 0.87 | extracted array | met |
| offset_trimmed: 16 samples at 1.62 and 1.98 V and 0 and 85 C, code searched at 1.8 V and 27 C | at most 5 mV | 3.37 | 3.62 | 3.12 | schematic | met |
| offset_untrimmed: the same runs (reported) | none | -15.8 to 9.5 | -15.1 to 9.5 | -16.3 to 9.8 | schematic | reported |
| trim_range: smaller end of the trim range, the joined array on the comparator's inputs | at least 45 mV | 51.95 | 55.95 | 48.95 | schematic | met |
| subset_weights (okeweave): 20 mismatch samples | at most 0.8 % | 0.044 | | | extracted array | met |
| subset_weights (cdac_array): 20 mismatch samples at each corner | at most 0.8 % | 0.044 | 0.043 | 0.045 | extracted array | met |
| ripple: largest code shift, 50 mVpp at 1.3 MHz, four slots | at most 1 LSB | 0 | 0 | 0 | extracted array | met |
| power: VDDA and the three reference pins, N = 1 | at most 200 uW | 191.9 | | | extracted array | met |
| sndr: model at N = 1, 1.9995 MHz at -0.5 dBFS, offset set to the corner's worst trimmed offset | at least 43 dB | 44.09 | 43.17 | 44.37 | model | met |
| agreement: rms code difference, transistors against the model, 8 windows at N = 2, four on a 2 MHz sine | at most 1 LSB | 0 | 0 | 0.35 | extracted array and model | met |
| ncc: median NCC of 24 echo traces recovered by ElasticNet (stretch) | at least 0.95 | 1.000 | | | model | met |
| logic_bench: controller bench around the model, failed checks, worse of RTL and synthesised netlist | at most 0 | 0 | | | RTL and gate netlist | met |
| logic_reset: unknown output bits after reset, worse of RTL and netlist | at most 0 | 0 | | | RTL and gate netlist | met |
| flow_setup: worst setup slack, ss_n40C_1v60, ss_100C_1v60 and ff_n40C_1v95 Liberty with 5 % derate | at least 0 ns | 0.046 | | | routed controller | met |
| flow_hold: worst hold slack, same corners | at least 0 ns | 0.115 | | | routed controller | met |
| flow_route: router violations | at most 0 | 0 | | | routed controller | met |
| logic_power: controller at 160 MHz, typical Liberty (reported) | none | 1185 uW | | | routed controller | reported |
| kick_state: comparator kick that follows the DAC state (reported) | 0.1 LSB budget share | -0.006 | 0.040 | 0.009 | extracted array | printed |
| loop_settling: largest settling error at a firing, request early | at most 0.15 LSB | 0.014 | 0.127 | 0.016 | extracted array | met |
| loop_overlap: smallest overlap of the winning rail with arm and clock | at least 0.01 ns | 2.10 | 1.54 | 2.31 | extracted array | met |
| loop_reset_to_arm: smallest time from the rails' reset to the next arm | at least 0.01 ns | 1.82 | 0.76 | 2.24 | extracted array | met |
| loop_opposed_halves: code error of an N = 2 window of +1.1 V and -1.2 V halves | at most 1 LSB | 0.17 | 0.17 | 0.17 | extracted array | met |
| loop_undecided: an undecided comparison ends in dn (1 when it does) | at least 1 | 1 | 1 | 1 | extracted array | met |

signoff/cdac_array.toml, signoff/crossed.toml and signoff/okeweave.toml end in SIGNOFF PASS. The first has zero DRC errors in Magic's full rules and the kit's KLayout deck, an LVS match, and subset_weights on the extraction at every corner. The agreement bench scores the model and the transistors alike on nearly every code (one code of eight differs at fast), so it cannot yet tell the model from an ideal quantiser (the design review's finding 27).

signoff/pending lists every row that is not met, each with its reason. Five faults are planted, and all five are caught in the run above. dummy_at_vcm wires subset D's dummy unit to VCM inside the array, in the schematic and in the layout script, and fails subset_weights (2.37 %). The layout fault strap_over_c widens the B strap over subset C's units in place of a shield, and subset_weights fails on the extraction (1.46 %) while LVS still matches. trim_units_oversized draws the comparator's trim capacitors at 1.91 um in place of 1.35 um, and sndr falls to 41.80 dB at tt. latch_exclusion ties the gates that give the decision latch its mutual exclusion to VDDA, and the loop bench's N = 2 window comes out 4.83 LSB off at every corner. lfsr_tap moves one LFSR tap in the RTL, and the logic bench counts 708 failed checks.

### Known limits

- sndr keeps 0.17 dB of margin at slow on the model (43.17 dB). The worst trimmed offset there is 3.62 mV at the comparator, and 271 fF of other capacitance on each comparator node refers it to 4.28 mV at the input, where the sign turns it into noise.
- CI is over its budget of 130 CPU-minutes and 30 minutes (figures below and in signoff/pending), and a 2-core host would not finish it inside 120 minutes. With the pulse bit clock and the decision latches, a whole-converter run costs about 8 to 12 CPU-minutes per simulated microsecond, and each sndr run spends most of its time in the 16-sample worst-offset search on the joined array, which the planted trim fault runs again at every corner.
- The switch bank takes more than its 100 uW share of the power budget (doc/switches.md, doc/attempts/switch_power.md), so the power row keeps little margin. Most of it is the gate charge of the subset and group decodes.
- The subset decode that moves the bottom plates to VCM in time for the first comparison at slow turns the sample gate on 6 ps before the VCM switch is off at fast, when tracking starts (doc/switches.md).
- From a comparator rail to the MSB group's reference gates takes 0.98 ns at tt and 1.42 ns at slow against the 0.5 ns that the bit-loop budget gives latch and driver. The loop bench still finds every step settled to its row at every corner.
- The model drops the comparator clock the request chain's rising delay after the request falls, while the chain now falls in about 0.53 ns at slow against 0.95 ns on its rising edge. The model's timing bench does not measure the falling delay.
- The request pulse is the bit clock gated by a window flop. An early clk_sample edge less than nine cycles into a converting slot would still send one request, which the slot frame never does. The timer does not check the window against the gate's clock, and the final run's pin arrivals show the window moving 0.19 ns (fast) and 0.67 ns (slow) after the clock has fallen at the gate (doc/flow.md).
- The device_voltages record (doc/switches.md) comes from the design before the decision latches and was not rerun, and its check does not yet include gate to bulk.
- The comparator is not drawn yet, so its rows use the schematic.

## Set-up

You need the tools of this machine on PATH: ngspice 45 with d_cosim and Icarus
support, xschem, Icarus Verilog 13, Yosys with read_slang, OpenROAD with
OpenSTA and the stock OpenROAD flow in `$FLOW_HOME` (`/opt/orfs/flow`), Python 3
(`.ci/run` installs NumPy, pytest, matplotlib and scikit-learn from
requirements.txt into build/venv), Magic, Netgen and KLayout for the drawn array,
and the SKY130 PDK under `$PDK_ROOT` (`/opt/pdk` by default, with
`PDK=sky130A`). Sign-off uses the `signoff` command, which this project needs
and does not contain. Only a `signoff run` whose last line is `SIGNOFF PASS`
is signed off. `SIGNOFF OPEN` means that every failure is listed in
signoff/pending.

The two commands are these.

| Command | What it does |
|---|---|
| `make sim` | builds everything and runs the modes bench at typical, then prints the codes of all three modes against the ideal |
| `make check` | builds everything, runs the unit tests with pytest, then `signoff run` on signoff/cdac_array.toml, signoff/crossed.toml and signoff/okeweave.toml |

Other targets are `make model` (the real-number model and its testbench, doc/model.md), `make flow` and `make logic` (the controller's stock OpenROAD flow and its logic bench, doc/flow.md and doc/controller.rst), `make datasheet` (the datasheet's plots from the last sign-off run, doc/datasheet.md), `make layout` (draws cdac_array into build/layout/cdac_array.gds, part of `make all`), `make crossed` and `make device-voltages` (records outside CI, doc/crossed_corners.md), `make unit-check` and `make plot-layout` (doc/cdac_array.md).

CI runs `.ci/run`, which installs what it uses, runs `make check` and prints
signoff/pending.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | leaf cells in xschem: cdac_array, bottom_switch, input_switch, the switch bank's cells (gate_buffer, subset_decode, sign_decode, group_decode, join_driver, join_bootstrap, request_chain, decision_latch) and comparator |
| layout/ | the Magic Tcl script that draws cdac_array, and the one-unit extraction check |
| spice/ | switch_driver, cdac and okeweave_core, hand-written SPICE with estimated wire loads outside the drawn array |
| rtl/ | okeweave_ctrl |
| model/ | okeweave_model, the real-number model of the analog core, and its testbench |
| flow/ | the controller's stock OpenROAD flow: configuration, SDC, pin placement, post-CTS request-gate move and timing report |
| benches/ | ngspice decks, the co-simulation wrapper and the shared bench sources |
| okeweave/ | Python stimulus and measurement code, the model's block benches and wrappers used by the benches |
| scripts/ | the array's drawing script, the case writer, the switch-cell netlist comparison, the crossed-corner runner and plot scripts |
| tests/ | pytest tests, case tables (tests/cases) and planted faults (tests/faults) |
| signoff/ | the sign-off configurations (okeweave, cdac_array and the mended crossing in crossed), the locked limits and the pending list |
| doc/ | design notes, the design review, failures and attempts |

## Simulation time

The benches run in ngspice with one thread a run, at reltol = 1e-3 with KLU. The precision benches (trim, weights, comparator_timing) set reltol = 1e-4 in their own decks. The bit clock of the whole-converter benches is a pulse, so that the simulator has a breakpoint at every edge and the controller's outputs leave exactly tctrl after their edges (each bench prints clock_to_pin_ns). On the first 330 ns of convert_n1 at tt the pulse clock took 52 s of analysis against 36 s with the sine clock of the earlier benches. The whole-converter tables hold what their rows need: the range ends at every corner, with one random window at N = 1 and N = 2, seven windows in the modes bench with every change between modes, four ripple slots whose last conversion meets the ripple's trough, and five slots of power.

The clean-clone run of `.ci/run` on commit 055b7d3 took 65.3 minutes on 8 cores and 398 CPU-minutes in all (user and system time of the whole script, measured with /usr/bin/time), against the budget of 130 CPU-minutes and 30 minutes (signoff/pending). The table gives each bench's time in that run. For every bench the time is the wall time of a run, taken from the files of its run folder, and stands for its CPU time, though more processes than cores shared the 8 cores while the model benches ran. The command benches that run several processes at once (ripple, sndr, agreement) use more CPU than their wall time, and sndr printed 1481 to 1511 s of CPU a run, and 1303 to 1338 s under trim_units_oversized.

| Bench | What a run simulates | Time a run (clean-clone run) | Runs in CI | Total |
|---|---|---|---|---|
| convert_n1 | 0.53 us | 4.7 to 4.8 min | 3 | 14.3 min |
| convert_n2 | 0.73 us | 4.5 to 4.6 min | 3 | 13.6 min |
| convert_n4 | 0.93 us | 3.8 to 4.2 min | 3 | 12.0 min |
| modes | 1.63 us | 9.8 min | 1 | 9.8 min |
| power | 0.66 us | 12.3 min, under the heaviest load | 1 | 12.3 min |
| ripple | two 0.53 us runs side by side | 8.9 to 9.6 min of wall time | 3 | 27.7 min |
| loop | two runs of 0.27 and 0.19 us, no co-simulation | 1.4 to 1.7 min | 3, and 3 under latch_exclusion | 9.1 min |
| kick | 21 ns twice, comparator on the joined array | 1.5 to 1.7 min | 3 | 4.8 min |
| trim | 8 to 11 transients of 10 ns frames after a 10 ns lead-in, comparator on the joined array | 26 s on average | 195 | 84.7 min |
| weights (okeweave) | 0.25 us, extracted array alone | 5 to 6 s | 20, and 20 under dummy_at_vcm | 3.8 min |
| sndr | block benches with 16 trim searches four at a time, then 4096 slots of the model | 18.5 to 19.0 min of wall time, 8.7 to 9.2 min under trim_units_oversized | 3, and 3 under trim_units_oversized | 75 CPU-min, and 66 CPU-min under the fault |
| agreement | 8 N = 2 windows on transistors beside the block benches, then the model | 14.8 to 20.1 min of wall time | 3 | 50.1 min |
| ncc | block benches, then 24 traces on the model | 8.8 min (248 s of CPU by its own count) | 1 | 4.1 min |
| logic | synthesis, RTL and gate-level benches in Icarus | 0.5 min | 1, and 1 under lfsr_tap | 0.7 min |
| flow | stock OpenROAD flow of the controller on four threads | 5.8 min of wall time (6.2 CPU-min by its own count) | 1 | 6.2 min |

The rest goes to the unit tests (176 s), the array's layout, DRC, LVS and extraction and its own configuration's 60 weight runs and fault, and the post scripts. At this rate a machine with 2 cores would need about 200 minutes, far over CI's 120, so the CI budget is the first thing that the next changes must buy back (signoff/pending). The trim bench and the sndr bench's 16-sample search now cost about twice what they did with the light load, because every trim transient carries the extracted array.
