# Model parameters from the block benches

The real-number model of the analog core (okeweave_model) takes every number it uses from a parameter file, and okeweave/blocks.py writes that file from transistor benches of the blocks. `measure(folder, header, netlist, offset)` runs the benches one ngspice process at a time at the corner that the sign-off environment names (SIGNOFF_CORNER, SIGNOFF_PROCESS, SIGNOFF_VDD, SIGNOFF_TEMP and SIGNOFF_TCTRL). Every deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the array is the extraction of the drawn cdac_array and the other blocks are their schematics. Each bench works in its own subfolder and shares nothing with the others, and a failed simulation or an unread result stops the run with a message that names the bench.

Inside a command bench of signoff/okeweave.toml you can also run the benches alone:

    python3 -m okeweave.blocks OUT.params nominal     # or worst

The figures below were measured at tt on the extracted array with schematic switches, drivers, latches and comparator, all in one run of the sndr bench (`signoff sim signoff/okeweave.toml sndr --corner tt`, worst offset), which prints the nominal offset on its way.

| Parameter | What the bench measures | tt |
|---|---|---|
| c_bpa16 to c_bndx | each bottom-plate node's capacitance to its joined comparator node | 153.41 fF (16 units) to 9.59 fF (1 unit), 1229.18 fF a side |
| c_tcp, c_tcn | the rest of each joined node: top-plate parasitics, joins, TC wiring, comparator input and trim capacitors | 249.83 fF, 248.24 fF |
| c_cross | cross-slot coupling of one pair of subsets on one side (hand bound, not simulated) | 0.124 fF |
| track_tau_p0 to track_tau_n8 | tracking constant of a bottom plate at each of the nine levels, P and N side | P 0.342 ns at 0 V to 0.905 ns at 1.2 V, N 0.339 to 0.890 ns |
| pedestal0, 1, 2 | error stored on a bottom plate at the sampling instant | 9.625 mV, −0.016 mV/V, 0.195 mV/V² |
| offset | comparator trip point, v(TCN) − v(TCP), trim code 0 | −0.039 mV (nominal), +3.369 mV (worst, sample 8, code −4, 1.62 V and 0 °C) |
| memory | half the trip shift between a previous decision of 1 and of 0 | −0.004 mV |
| noise_rms | input-referred rms noise of the comparator, an estimate from .noise | 0.393 mV |
| settle_residue | share of the group 6 step still unsettled when the next comparison fires | 0.0124 % |
| request_delay | request to comparator clock, midpoint to midpoint | 0.580 ns |
| decision_time, decision_slope | clock to the winning rail at 1 mV, and its rise for every e-fold smaller input | 0.834 ns, 0.052 ns |

The block benches took 1534 s of CPU in that run, of which 1413 s went to the offset and memory (the nominal offset and the 16 mismatch samples), 67 s to the tracking bench, 34 s to the settling bench and 11 s to the timing bench. Up to 28 ngspice processes shared the 8 cores during the run, so the times are high by an amount that varied from bench to bench.

## Array capacitances

The capacitance bench is exact for the extraction, because it measures the netlist instead of reading it. It instantiates cdac_array with every bottom-plate node and both TC nodes on their own 0.6 V source, the joins closed (their gates at VDDA + 0.6 V), the top-plate switches and tc_reset open, and the comparator in reset at trim code 0. The TC wire loads of spice/cdac.sp are added. One AC run at 1 MHz per node drives that node alone, and the current into its side's TC source gives its capacitance. Two more runs drive each TC node, and c_tcp and c_tcn are the totals less the bottom-plate nodes of that side. Note that the comparator's input capacitance is taken in reset, and it changes during evaluation.

## Cross-slot coupling

c_cross is not simulated. It is the hand bound of "The drawn capacitor array", section "Cross-subset coupling: the hand bound", which scripts/coupling_bound.py adds up from the cdac_array subcircuit of the netlist. Its N = 2 figure with the sides' signs (1.40 fF) covers both sides and the four pairs of an earlier and a later subset, and the model adds c_cross once for each pair on each side, so c_cross is that figure divided by eight.

## Tracking and pedestal

The tracking bench drives the whole cdac level (input switches, bottom switches and the array) with its switch gates at VDDA and 100 ps edges, and the input from 50 Ω with references behind 5 Ω and 200 pF, as in the whole-converter benches. Every subset tracks on its straight path, so the input carries the load of all four, as at N = 1. Subset A's 16-unit node is probed on both sides. The bench runs once for each input level (0 to 1.2 V in 0.15 V steps). Each run has four phases:

1. The input steps by 50 mV towards the level at 1 ns, and the path tracks until 31 ns.
2. The top plates open at 31 ns, which is the sampling instant, and the sample gates at 34 ns.
3. The bottom plates go to VCM at 37 ns.
4. At 45 ns they step to VREFP or VREFN, whichever brings the top plate back towards VCM.

The tracking constant is the integral of the sampled voltage's (bottom minus top plate) shortfall after the step, divided by the step. For a single pole this is its time constant, and for any linear path it is the lag with which a ramp is followed, which is the error that a moving input sees. The pedestal compares the top plate's move when the bottom plates go to VCM with its move on the reference step, which scales it by the same capacitive divider. The charge stored at the sampling instant, as an equivalent bottom-plate voltage, less the input level, is the pedestal.

Each input level gives a point on each side (v and 1.2 V − v), and the quadratics are least-squares fits to the 18 points. At tt the tracking constant runs from 0.34 ns at 0 V to 0.90 ns at 1.2 V. It rises steeply above 0.9 V, so the quadratic misses the bench by up to 82 ps (at 1.05 V). At slow the constant peaks at 2.35 ns at 0.9 V, where the NMOS and PMOS of the gates are both weak, and falls to 1.34 ns at 1.2 V. A quadratic cannot follow that peak and misses it by about 0.9 ns. The pedestal is 9.5 to 9.8 mV on both sides. It is the top-plate switch's charge, the same on both sides, so it cancels from the differential code. tests/test_blocks.py checks that the fit reproduces the committed points of tests/cases/track_tt.txt (written by scripts/track_points.py from this bench at tt) within 0.1 ns and 0.2 mV.

## Comparator noise

ngspice has no periodic noise analysis, so noise_rms is an estimate, and the bench prints it as one. A transient of the comparator with balanced inputs first finds the integration window of the input pair: it opens when the pair's drains leave their reset and closes when the latch nodes (LATCH_P and LATCH_M) start to rise (110 ps at tt). The noise bench then takes the input pair and its tail device from the comparator's netlist, holds the pair's drains at their mean voltage over that window (0.64 V), and runs .noise from 1 kHz to 1 THz on the differential input. The pair integrates its noise current over the window, which weights the input-referred density by sinc²(πfT), so white noise S gives S/(2T). The density is 6.76 nV/√Hz at 1 GHz.

Because KLU breaks .noise, the bench uses a copy of the header with KLU taken out of its options. The run fails unless both input devices make noise, they make at least half of the total, and no device gives negative or undefined noise. At tt the pair makes all of it and the tail, which is common mode, none. The latch devices are not in the estimate.

## Settling residue

The settling bench runs okeweave_core, switch bank included, with controller-level inputs from 100 Ω and 100 ps edges. The TOP pins and tc_reset fall at 3 ns (cycle 0), and the sample pins, the join and release follow half a cycle later. A 0.3 V input makes latch 7 decide at once on the request of cycle 1 (9.25 ns) and step group 6, and the request of cycle 2 (15.5 ns) fires the next comparison. The residue is the part of the group 6 step still missing on the TC difference when the comparator clock (CMPCLK) crosses half the supply, against the settled difference at 27.5 ns.

The bench needs one run. arm6 stays low, so that no latch takes the second comparison and no other group steps after it, and the comparator has reset long before the settled difference is read. An earlier form of the bench ran twice, once for the firing instant and once without the second request for the settled value. At tt the two forms gave 0.0140 % (two runs) and 0.0099 % (one run) of the 467 mV step. The difference is 0.02 mV on TC (0.004 LSB), the part of the comparator's kick that its reset leaves, and the single run takes 49 s of CPU against 93 s.

| Corner | Firing after the request | Step | settle_residue | Run |
|---|---|---|---|---|
| tt | 0.654 ns | 466.9 mV | 0.0099 % | one-run bench on the extracted array, header and netlist of the ncc bench at tt |
| slow | 0.942 ns | 442.1 mV | 0.0187 % | sndr bench at slow |

The same run prints the delay from the TOP pin's edge to the midpoint of the top-plate gate (0.160 ns at tt, 0.220 ns at slow). The model has no parameter for it.

## Offset and memory

The comparator benches use the trim bench's deck and search (okeweave/trim_bench.py). Each comparator input carries the extracted cdac_array in its conversion state (joins closed by their bootstraps, top-plate switches and tc_reset open, bottom plates held at VCM) and the TC wire loads, and the inputs are refreshed every 10 ns frame.

With `offset = "nominal"` one run of the header as given, at trim code 0, measures the trip point by a ramp, as the trim bench does. It then finds the trip point by bisection to 0.01 mV in a second frame that follows a forcing frame 2 mV above the ramp's trip point (a decision of 1), and again after one 2 mV below it (a decision of 0). offset is the mean of the two and memory half their difference. The forcing frame sits close to the trip point because the 5 ns refresh leaves part of the previous level on the floating inputs (0.11 mV of a 20 mV change at slow, about 0.6 %), so a forcing frame 2 mV away shifts the trip point by about 0.01 mV, the resolution of the bisection.

At tt the ramp puts the trip point between 0 and 0.25 mV, and the bisections give +0.004 mV after a 1 and −0.035 mV after a 0. At slow (1.62 V and 0 °C) they give −0.137 mV and +0.082 mV, and the ramp −0.25 to 0 mV. Both memories are within the bench's resolution.

With `offset = "worst"` the bench runs the 16 mismatch samples of the offset_trimmed row. Each sample's header is the given header with only the mismatch switch, the seed, the temperature and the supply changed. The run is loaded at 1.62 V and 0 °C, the trim code is searched at 1.8 V and 27 °C with the nearest code, exactly as benches/trim.py does, and the trimmed trip point is measured at both supply ends and both temperature ends with the code held. offset is the trip point of largest magnitude, with its sign. At tt every one of the 64 trip points equals the trim bench's figure for the same sample and point to its printed precision, and the largest is +3.37 mV (sample 8, code −4, 1.62 V and 0 °C). One search per sample keeps the offset and memory to 1413 s of CPU with the worst offset, against 2287 s of ngspice CPU for the 65 runs of `signoff sim signoff/okeweave.toml trim --corner tt`, each of which searches again.

## Agreement

The agreement bench (benches/agreement.py, row agreement) runs the whole converter with the extracted array and the model on one N = 2 stimulus, tests/cases/agreement.csv. It holds eight windows: windows 1 and 6 lie within 2 LSB of the range ends, and windows 2 to 5 (slots 4 to 11) sample a 1.1 V, 2 MHz sine that moves through each sampling instant. Both sides have no mismatch and trim code 0, so the model takes the nominal offset. The transistor run is benches/agreement.sp, one ngspice run with the controller in co-simulation. The bench checks that both give every planned conversion in its slot and with the planned signs, prints each pair of codes, and prints rms_lsb, the rms of their difference.

| Corner | rms_lsb | Windows that differ | CPU of the transistor run | CPU of the bench |
|---|---|---|---|---|
| tt | 0.61 LSB | 2, 3 and 4, each 1 LSB | 210 s | 278 s |
| slow | 0.50 LSB | 2 and 4, each 1 LSB | 225 s | 294 s |
| fast | 0.35 LSB | 6, 1 LSB | 225 s | 304 s |

The model gives the ideal code in every window at every corner. At tt and slow the transistors give one code less in two or three of the four sine windows, while the held windows agree, so that difference follows the moving input. On the sine windows at tt the transistors' codes fit an input taken about 0.8 ns after T0 and the model's one taken before 0.46 ns. At fast the sine windows agree, and the transistors give code 2 for code 1 at the bottom end of the range, a loss of a range-end code at fast like the one that the project's known limits list for N = 4.
