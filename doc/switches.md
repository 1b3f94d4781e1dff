# Switches and switch drivers

The bottom-plate side of Okeweave is built from three leaf cells. bottom_switch connects one unit capacitor's bottom plate to its subset bus while sampling and to VREFP, VCM or VREFN while converting. input_switch selects the sign of one subset by passing INP and INN straight or crossed onto the subset's bus pair. switch_driver buffers every controller output onto VDDA, delays the comparator request and generates the boosted gates of the join switches.

Every switch on the driven side uses nfet_01v8_lvt and pfet_01v8_lvt, because at the slow corner the standard-Vt thresholds add up to about the supply and a standard transmission gate has a dead band near 0.9 V. The decode logic and the driver bank use standard-Vt devices on VDDA.

## bottom_switch

The cell is sized for one 9.25 fF unit. You instantiate it with m equal to the number of units on the node (1, 2, 4, 8 or 16), so the switches and their decode scale together.

| Port | Direction | Function |
|---|---|---|
| BOT | inout | bottom plate of the node |
| BUS | inout | subset bus, 0 to 1.2 V |
| S | in | sample, VDDA level, active high |
| U | in | connect to VREFP while S is low |
| D | in | connect to VREFN while S is low |
| VREFP, VCM, VREFN | inout | references, 1.2, 0.6 and 0 V |
| VDDA, VSS | supply | analog supply and ground |

With S, U and D low the node sits on VCM. U and D must never be high together or while S is high. A local break-before-make keeps the sample gate and the VCM gate apart: the VCM gate closes only after both devices of the sample gate are off, and the sample gate closes only after both devices of the VCM gate are off. The node therefore goes to VCM right after each sampling instant. VREFP and VREFN close one gate delay after their input, which matches the time that the VCM gate needs to open.

## input_switch

| Port | Direction | Function |
|---|---|---|
| INP, INN | inout | differential input |
| BUSP, BUSN | inout | subset bus pair |
| SIGN | in | high: INP to BUSP and INN to BUSN; low: crossed |
| VDDA, VSS | supply | analog supply and ground |

The straight and crossed paths are cross-coupled so that neither path closes before both devices of the other are off, so INP and INN are never shorted. SIGN must change only while the subset's sample gates are open.

## switch_driver

Each output follows its input with the same polarity. Inputs are VDDD-level controller outputs and outputs swing on VDDA.

| Inputs | Outputs | Load |
|---|---|---|
| TOP0 to TOP3 | TOPG0 to TOPG3 | two nfet_01v8 W=1 top-plate switches |
| SAMPLE0 to SAMPLE3 | SAMPLEG0 to SAMPLEG3 | S inputs of 64 units (both sides of one subset) |
| SIGN0 to SIGN3 | SIGNG0 to SIGNG3 | one input_switch |
| JOIN | JOINP, JOINN | boosted gates of four nfet_01v8 W=2 joins a side |
| TC_RESET | RSTG | two nfet_01v8 W=0.5 |
| UP0 to UP6, DN0 to DN6 | UPG0 to UPG6, DNG0 to DNG6 | U on the P side and D on the N side of group i (2 x 2^i unit inputs) |
| TRIM_STEP | TRIMG | comparator trim step, about 20 fF |
| CMP_REQ | CMPCLK | comparator clock, about 40 fF |

TCP and TCN are the comparator nodes that the joins connect to, and VDDA and VSS supply the bank. Every output is specified with 20 fF of wiring.

CMPCLK is CMP_REQ delayed by a long-channel inverter chain on VDDA. Its delay is set to 2.6 ns at the slow corner and 1.595 V, which covers the driver, the DAC settling to 0.25 LSB and the allowed skew between request and DAC outputs. Because the chain uses the same standard-Vt devices as the drivers, the delay shrinks with them at the faster corners.

Each side has one bootstrap for its four joins. While JOIN is low, the join gates are held at VSS and the bootstrap capacitor (a 10 x 10 um cap_mim_m3_1, about 0.2 pF) is charged to VDDA. While JOIN is high, the capacitor is placed between TC and the join gates, so the gates sit about VDDA above TC and follow it. The pull-down of the join gates has a cascode with its gate on VDDA, and the PMOS that connects the capacitor to the gates has its gate held on the bottom plate, so that both stay within about VDDA across their terminals. The join devices and the bootstrap's input device still see the boosted gate against the substrate, which the topology does not avoid.

Note that the bootstrap takes charge from TC when the join closes, because the bottom plate and the gate parasitics rise from 0 V to the level of TC. The charge is the same on both sides, so it moves the common mode of the comparator input and not the differential signal.

## Results

All figures come from the schematic. Each row names its testbench; the command is `signoff sim signoff/okeweave.toml BENCH --corner CORNER`, with `--at vdd=1.595` at slow.

| Figure | Bench | slow, 1.595 V | tt | fast | Limit |
|---|---|---|---|---|---|
| 16-unit node VCM to VREFP, settled to 0.4% of the top-plate step, from the U edge (ns) | switch_settle | 1.24 | 0.94 | 0.72 | 2.2 at slow |
| 16-unit node VCM to VREFN, same measure (ns) | switch_settle | 0.13 | 0.09 | 0.07 | 2.2 at slow |
| input_switch and 32 sample gates, full-scale step to 0.1 LSB, top plates on VCM (ns) | switch_track | 4.8 | 3.5 | 2.1 | 28 at slow |
| same subset with its W=1 top-plate switches, bottom minus top (ns) | switch_track | 36.5 | 8.2 | 4.1 | 28 at slow |
| worst driver delay, either edge (ns) | switch_driver | 0.42 | 0.30 | 0.25 | |
| UPG6 delay (ns) | switch_driver | 0.30 | 0.23 | 0.21 | 0.3 at slow |
| CMP_REQ to CMPCLK, rising and falling edge (ns) | switch_driver | 2.60, 2.60 | 1.80, 1.77 | 1.50, 1.44 | 2.6 at slow |
| CMPCLK high and low time (ns) | switch_driver | 3.13, 3.12 | 3.09, 3.16 | 3.07, 3.18 | at least 2.5 |
| smallest join gate over TC, TC from 0.03 to 1.13 V (V) | switch_driver | 1.29 | 1.44 | 1.55 | |
| charge taken from TC when the join closes, each side (fC) | switch_driver | 36 | 41 | 47 | |
| driver bank power, one N = 1 slot (uW) | switch_power | | 83 | | |
| decode power of 510 unit switches and 4 input switches (uW) | switch_power | | 175 | | |

In three mismatch samples at tt the charge taken from TC differed between the sides by 0.10 to 0.75 fC.

The DC on-conductance of every signal switch at slow and 1.595 V is in the summary table next to this guide (switch_on.csv) and plotted in plots/switch_on.png, made by scripts/plot_switch_on.py from the switch_on testbench. The input and sample gates conduct over the whole 0 to 1.2 V range, with their lowest value near 0.85 V, and the boosted join conducts over the whole top-plate range.

## Known limits

The switch energy is over its share of the power budget at tt (80 uW for the switch drivers and the boosted joins). The per-unit decode is the larger part: one sampling event costs each unit about 12 fF of switched capacitance and one reference event about 9 fF, measured at tt on one unit. With 256 units sampling and 254 units switching in every N = 1 slot, this is about 175 uW.

Tracking with the W=1 top-plate switches misses 28 ns at slow. The top-plate switch recovers the top plate from its 1.2 V kick with a gate drive of only about 1 V, so it, and not the input path, sets the time.
