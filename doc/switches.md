# Switches and switch bank

The bottom-plate side of Okeweave is built from two switch cells and one switch bank. bottom_switch holds the switches of one bottom-plate node: the sample gate to its subset bus and the VREFP, VCM and VREFN switches. input_switch selects the sign of one subset by passing INP and INN straight or crossed onto the subset's bus pair. The switch bank (spice/switch_driver.sp, subcircuit switch_driver) holds the eight decision latches of the bit loop, the decodes and gate drivers of every switch, the boosted join gates and the comparator's request chain.

The switch bank is hand-written SPICE over small leaf cells. Every leaf cell is an xschem schematic in cells/ with the reason for each size beside its device, and the Makefile netlists it into build/netlists/. Include the bank in a deck with `.include $ROOT/spice/switch_driver.sp`. The estimated wire loads of its outputs belong to the level above (spice/okeweave_core.sp), and the block testbenches take the same estimates from benches/switch_loads.sp.

| Cell | MOSFETs | In the macro |
|---|---|---|
| bottom_switch | 6 | 42 instances in spice/cdac.sp, one for each node of either side |
| input_switch | 8 | 4 instances in spice/cdac.sp, one for each subset |
| gate_buffer | 4 | 7 in the bank: TOPG0 to TOPG3, RSTG, TRIMG and the latches' release |
| subset_decode | 12 | 4 in the bank, one for each subset |
| sign_decode | 12 | 4 in the bank, one for each subset |
| group_decode | 18 | 7 in the bank, one for each DAC group, scaled with m |
| join_driver | 4 | 1 in the bank |
| join_bootstrap | 10 and a MIM capacitor | 2 in the bank, one for each side |
| decision_latch | 21 | 8 in the bank (cell of the bit loop) |
| request_chain | 17 | 1 in the bank (cell of the bit loop) |

Every switch on the driven side uses nfet_01v8_lvt and pfet_01v8_lvt, because at the slow corner the standard-Vt thresholds add up to about the supply and a standard transmission gate has a dead band near 0.9 V. The bank uses standard-Vt devices on VDDA.

## bottom_switch

The cell is sized for one 9.25 fF unit. You instantiate it with m equal to the number of units on the node (1, 2, 4, 8 or 16), so every switch scales with its load.

| Port | Direction | Function |
|---|---|---|
| BOT | inout | bottom plate of the node |
| BUS | inout | subset bus, 0 to 1.2 V |
| SG, SGB | in | sample gate, n and p gates |
| UB | in | VREFP switch, closed when low |
| D | in | VREFN switch, closed when high |
| CM | in | group half of the VCM switch, high while the group rests at VCM |
| CMS | in | subset half of the VCM switch, high while the subset is not sampling |
| VREFP, VCM, VREFN | inout | references, 1.2, 0.6 and 0 V |
| VDDA, VSS | supply | analog supply and ground |

The VCM switch is two LVT NMOS in series, so a node rests at VCM only when its group is at VCM and its subset is not sampling. Both devices are 0.84 um wide, and the pair conducts 126 uS a unit at slow and 1.595 V, against 49 uS for the earlier 0.42 um pair (switch_on bench). Nodes that rest at VCM while another group steps are kicked through the extracted couplings between bottom-plate nodes (12 to 66 fF), and they must recover before the next comparison fires.

The VREFP switch (PMOS, W = 1.1 um, L = 0.35 um) and the VREFN switch (NMOS, W = 0.42 um, L = 0.7 um) are sized for nearly equal on-resistance, not for speed. Every comparison kicks both comparator nodes in common mode, and a bottom plate follows that kick in proportion to its switch's resistance. With equal resistance the P and N plates follow alike whatever the DAC state, so the kick stays common mode. Keep the two resistances equal when you resize either switch.

The level above wires each node as follows, for DAC group g and subset k.

| Port | P side | N side |
|---|---|---|
| UB | UPGBg | DNGBg |
| D | DNGg | UPGg |
| CM | CMg | CMg |
| SG, SGB, CMS | SGk, SGBk, CMSk | SGk, SGBk, CMSk |

The dummy unit of subset D gets UB = VDDA, D = VSS and CM = VDDA, with the SG, SGB and CMS of subset D.

## input_switch

| Port | Direction | Function |
|---|---|---|
| INP, INN | inout | differential input |
| BUSP, BUSN | inout | subset bus pair |
| SP, SPB | in | straight path (INP to BUSP, INN to BUSN), n and p gates |
| SN, SNB | in | crossed path (INP to BUSN, INN to BUSP), n and p gates |
| VDDA, VSS | supply | analog supply and ground |

The cell is four LVT transmission gates. The sign decode keeps the two paths apart, so INP and INN are never shorted.

## Switch bank

Inputs are controller outputs at VDDD level (the pointer, release and request included), the comparator's rails OA and OB, and TCP and TCN for the bootstraps. Outputs swing on VDDA.

| Inputs | Outputs | Load |
|---|---|---|
| TOP0 to TOP3 | TOPG0 to TOPG3 | two nfet_01v8 W=4 top-plate switches |
| SAMPLE0 to SAMPLE3 | SG0 to SG3, SGB0 to SGB3 | sample gates of 64 units (both sides of one subset) |
| SAMPLE0 to SAMPLE3 | CMS0 to CMS3 | subset halves of 64 VCM switches |
| SIGN0 to SIGN3 | SP0 to SP3, SPB0 to SPB3, SN0 to SN3, SNB0 to SNB3 | one input_switch |
| JOIN | JOINP, JOINN | boosted gates of four nfet_01v8 W=1 joins a side |
| TC_RESET | RSTG | two nfet_01v8 W=0.5 |
| ARM0 to ARM7, RELEASE, OA, OB | UPG0 to UPG6, UPGB0 to UPGB6 | VREFN n gates of 2^g N-side units, VREFP p gates of 2^g P-side units |
| the same | DNG0 to DNG6, DNGB0 to DNGB6 | VREFN n gates of 2^g P-side units, VREFP p gates of 2^g N-side units |
| the same | CM0 to CM6 | group halves of 2 x 2^g VCM switches |
| the same | DEC0 to DEC7 | the controller's decision inputs |
| TRIM_STEP | TRIMG | comparator trim step, about 20 fF |
| CMP_REQ | CMPCLK | comparator clock and the latches' clock, about 40 fF and eight latch inputs |

The port order of the subcircuit is the inputs as listed in the first column (TOP, SAMPLE, SIGN, JOIN, TC_RESET, ARM0 to ARM7, RELEASE, TRIM_STEP, CMP_REQ, OA, OB), then the outputs in the order of the second column with CMPCLK before DEC0 to DEC7, then TCP, TCN, VDDA and VSS.

### Decision latches

Decision latch i takes ARM i, and its ARM_NEXT is ARM i-1 (VSS for latch 0). Latch i (1 to 7) steps DAC group i-1 through its UP and DN outputs, so latch 7 steps the 64-unit group and latch 1 the single unit of b0. Latch 0 decides the last bit and drives no group. Every latch clocks on CMPCLK, the comparator's own clock, and clears on RELEASE through one gate buffer. DEC i goes to the controller, which reads it at cycle 10.

Each side of the latch is a complementary NAND of the rail, ARM and CLK whose pull-up runs through a PMOS gated by the side's own output, so the take trips near 1 V on the rail and nothing fights the hold once it is set. The take of each side passes through an NMOS gated by the other side's hold node, which gives the mutual exclusion, and ARM_NEXT pulls the dn side through the same NMOS. The hold NMOS of each side returns to RELEASE rather than VSS. While RELEASE is high it lifts the hold node, and an NMOS on the output pulls the output low, so the output driver is fought only for a moment. The RELEASE buffer therefore supplies a little current at each release (release_power_uw in the latch bench).

### Decode, break-before-make and make-before-break

SAMPLEk high closes the sample gates of subset k. CMSk is their break-before-make complement. SGBk is a NAND of SAMPLEk and the inverse of CMSk, SGk follows SGBk, and CMSk is a NOR of SAMPLEk and SGk. The VCM switch therefore closes only after both devices of the sample gate are off, and opens before either turns on. When SAMPLEk falls at cycle 0 falling, the nodes of subset k move to VCM as soon as the sample gate is off.

The first comparison of a converting slot sets the speed of this decode. At slow, with the sample pin 1.5 ns late and the request on time, the first firing comes 2.5 ns after SAMPLEk falls, and the join closes at the same moment as SAMPLEk falls. The joined top plates then need most of the 2.5 ns to share their charge. The SAMPLE input of the SGB NAND (8 um), the SG pull-down (5 um) and the CMS pull-up pair (16 um) are therefore wide, so CMS is above 1.2 V 0.47 ns after SAMPLEk falls at slow. The attempts that led to these sizes are recorded in the attempt note "First comparison at slow".

SIGNk high closes the straight path of input_switch k and low closes the crossed path. SPBk is a NAND of SIGNk and SNBk, SPk follows SPBk, SNk is a NOR of SIGNk and SPk, and SNBk follows SNk.

In the subset and sign NORs the feedback input sits next to VDDA. Placed next to the output, the precharged node of the stack lifts the output before the other path is off.

For DAC group g, CMg is a NOR of the latch outputs UPg and DNg alone. The step from VCM to a reference is break-before-make: UPGBg is a NAND of UPg and the inverse of CMg, and UPGg follows UPGBg, so both reference gates of an up step close only after the VCM switches are open. DNGBg and DNGg work the same way from DNg. The return to VCM at release is make-before-break: CMg rises as soon as the latch clears, while the reference gates are still turning off. A break-before-make return left the bottom plates floating for a moment, and the top plates' return pushed them to -0.17 V, which put 2.10 to 2.15 V across the off PMOS of the bottom switches. The short overlap ties each plate between its reference and VCM through two series switches instead.

group_decode is drawn for groups of up to 8 units, and the bank scales it with m = 2, 3 and 4 for the 16-, 32- and 64-unit groups.

### Comparator request and joins

CMPCLK is CMP_REQ through the request chain. Its rising edge takes about 1 ns at the slow corner, and its falling edge about 0.53 ns, because only the stages that lead to the rising edge are starved. The comparator's rails are then low 5.66 ns after the clock edge at slow (latch bench, schematic), inside the 5.9 ns before the pointer can move. The chain is the cell of the bit loop and no longer waits for the DAC.

Each side has one bootstrap for its four joins. While JOIN is low, the join gates are held at VSS and the bootstrap capacitor (a 12 x 12 um cap_mim_m3_1, about 0.29 pF) is charged to VDDA. While JOIN is high, the capacitor is placed between TC and the join gates, so the gates sit about VDDA above TC and follow it. The pull-down of the join gates has a cascode with its gate on VDDA, and the PMOS that connects the capacitor to the gates has its gate held on the bottom plate, so that both stay within about VDDA across their terminals.

When JOIN rises, an NMOS from VDDA with its gate on the delayed JOIN (MLF, W = 6 um) first lifts the join gates towards VDDA minus a threshold, while the capacitor's top plate is connected to them. The bottom plate therefore stays near VSS until the input device (MIN) conducts and pulls it up to TC. Without the lift, the bottom plate floats while the top plate charges the join gates, and it falls to the junction clamp at about -0.6 V. Once the gates are above VDDA, the lift device is off, because its gate and its VDDA terminal are at the same level.

The cascode (MOC) and the lift device (MLF) have a diffusion on the boosted gate node, so their junctions to the substrate see TC plus the boost, up to 2.45 V in the device_voltages run at fast. The topology does not avoid it, short of an isolated well.

## Comparison with the generated cells

The switch cells and the driver were once written by a drawing script. `make compare-switches` (outside CI) takes the last commit that still holds the generated schematics from git history, netlists old and new cells with xschem, and compares them with `netgen -batch lvs` and the kit's setup file. For the driver it cuts out the devices of one instance of each part that keeps its function, renames their nets to the new cell's ports, and compares that against the new cell. Its results go to build/compare/.

| New cell | Compared with | Netgen verdict |
|---|---|---|
| bottom_switch | old bottom_switch | topology matches; MCG and MCS are 0.84 um against 0.42 um, on purpose |
| input_switch | old input_switch | match |
| subset_decode | subset 0 of the old driver, 12 devices | topology matches; the CMS NOR's n pair is 2 um against 0.64 um, on purpose |
| sign_decode | subset 0 of the old driver, 12 devices | match |
| gate_buffer | the old trim-step driver, 4 devices | match |
| join_driver | the old JOIN inverters, 4 devices | match |
| join_bootstrap | the old P-side bootstrap, 11 devices | match |

The parts that changed on purpose are these. The CMS NOR pulls down harder, because the wider VCM pair doubled its load and the sample p gate turned on 45 ps (tt) to 107 ps (fast) before CMS was off. The group decode takes its CM from up and dn alone (a two-input NOR in place of the four-input NOR with feedback from UPG and DNG), so the return to VCM is make-before-break. The decision latches are new, and the request chain replaces the old 2.6 ns delay chain. RSTG and the latches' release now use the gate buffer, whose output stage is twice the old RSTG stage.

The comparison above was made before the subset decode and the bootstrap were widened for the first comparison at slow. Their topology is unchanged, and the subset decode's SAMPLE p device (8 um), SG pull-down (5 um) and CMS pull-up pair (16 um), and the bootstrap's capacitor (12 x 12 um) and MGT (2 um) now differ from the generated cells.

## Results

Every figure below comes from `signoff sim signoff/okeweave.toml BENCH --corner CORNER`, with the extracted array (cdac_array through its layout key) and every other cell as its xschem schematic. The slow corner runs at its own 1.62 V. The benches drive the bank with the controller's outputs tctrl after their edges and stand in for the comparator with rails that rise 1.3 ns after CMPCLK (0.8 ns in switch_power) and fall with it.

switch_settle samples the array on a negative full-scale input, moves it to VCM at cycle 0 falling and then steps groups b6 to b3 down, one latch at a time, with the top plates joined to TC and otherwise free. Each step is followed by the next comparator request and then held for two more cycles, so the settled level is read before the next step. The error is the difference of TCP minus TCN at the instant CMPCLK fires against the settled level, taken in both directions, in LSB at the comparator (the MSB step divided by 64).

| Figure | slow | slow, before | tt, before | fast, before | Limit |
|---|---|---|---|---|---|
| VCM move, error at the first firing (LSB) | 0.001 | 0.068 | 0.003 | 0.009 | |
| b6 step (64 units), error at the next firing (LSB) | 0.013 | 0.014 | 0.007 | 0.006 | 0.15 |
| b5 step (LSB) | 0.008 | 0.008 | 0.005 | 0.004 | 0.15 |
| b4 step (LSB) | 0.005 | 0.005 | 0.003 | 0.002 | 0.15 |
| b3 step (LSB) | 0.005 | 0.005 | 0.002 | 0.002 | 0.15 |
| latch 7 dn to the next firing (ns) | 4.30 | 4.30 | 4.51 | 4.61 | |
| one LSB at the comparator (mV) | 7.46 | 7.47 | 7.18 | 6.84 | |

The columns marked before were taken before the subset decode and the bootstrap were widened. Note that this bench joins the top plates with every subset sampled alike, so its VCM move has no charge to share between subsets. The loop bench, whose halves oppose, is the one that sets the subset decode's speed.

switch_driver runs two slots: every latch takes OA in the first and OB in the second, and each slot ends with a release.

| Figure | slow | fast | tt, before | Limit |
|---|---|---|---|---|
| worst delay from a controller input to its gates, either edge (ns) | 1.20 | 0.73 | 1.17 | |
| OA or OB to the MSB reference gates, through latch 7 and its decode (ns) | 1.42 | 0.77 | 0.98 | |
| smallest break-before-make gap of the group steps (ps) | 113 | 18 | 58 | above 0 |
| smallest gap between sample gate and subset VCM switch, both ways (ps) | 44 | -6 | 79 | above 0 |
| smallest gap between the straight and crossed input paths (ps) | 86 | 13 | 40 | above 0 |
| smallest lead of the VCM gates over the reference gates at release (ps) | 336 | 184 | 232 | above 0 |
| lowest MSB bottom plate over both slots (V) | -0.041 | -0.036 | -0.038 | |
| CMP_REQ to CMPCLK, rising and falling edge (ns) | 0.99, 0.99 | 0.52, 0.51 | 0.76, 0.75 | |
| CMPCLK high and low time (ns) | 3.13, 3.12 | 3.12, 3.13 | 3.11, 3.14 | |
| smallest join gate over TC while joined (V) | 1.40 | 1.72 | 1.49 | |
| decisions read as up in slot 1 and as dn in slot 2, of 8 each | 8, 8 | 8, 8 | 8, 8 | 8, 8 |

The tt column was taken before the subset decode and the bootstrap were widened. At slow the latch takes 0.59 ns of the 1.42 ns from a rail to the MSB reference gates, and the group decode the rest, against the 0.5 ns that the budget gives latch and driver together. The decode's four stages keep the reference gates behind the VCM switches (break-before-make), and the step still leaves the array enough time to settle before the next firing in the loop bench. The worst controller-input delay at slow is the rise of SG when sampling starts, which waits for CMS to fall.

A gate counts as off below 0.25 V for an NMOS and above VDDA minus 0.25 V for a PMOS.

| Figure | Bench | tt |
|---|---|---|
| bank power, one N = 1 slot with up and dn taking turns (uW) | switch_power | 136.6 |
| input switch and 32 sample gates with their top-plate switches, full-scale step to 0.1 LSB (ns) | switch_track | 5.07 |
| same subset with its top plates held at VCM (ns) | switch_track | 4.16 |

The DC on-conductance of every signal switch at slow and 1.595 V is in switch_on.csv next to this guide and plotted in plots/switch_on.png, both made by scripts/plot_switch_on.py from `signoff sim signoff/okeweave.toml switch_on --corner slow --at vdd=1.595`. The input and sample gates conduct over the whole 0 to 1.2 V range, with their lowest value near 0.85 V, and the boosted join conducts over the whole top-plate range.

## Known limits

At fast the widened subset decode breaks its own break-before-make. switch_driver reads a gap of -6 ps between the sample gate and the subset VCM switch (37 ps before the widening, 44 ps at slow), so for a few picoseconds a subset bus can see VCM through a sample gate that is not yet off. The bench gives the smaller gap of the two edges, and which edge sets it has not been looked at yet. The 16 um CMS pull-up pair and the 5 um SG pull-down must be rebalanced before the decode is final.


The bank takes 136.6 uW at tt against the 100 uW share of the power budget for switch drivers, decision latches and boosted joins. The wider subset decode and the larger bootstrap capacitor added 4.8 uW, and they are kept because the first comparison at slow needs them. Nearly all of it is gate charge of the switches and their wiring, since the unit cells draw nothing from VDDA. The group decodes carry the reference and VCM gates of every group once a slot, the subset decodes carry 64 sample and VCM gates each for every subset at N = 1, and the eight latches with the request chain are clocked eight times a slot. The wider VCM pair doubled the CM and CMS loads, about 10 uW by a hand estimate of the gate capacitance. A 0.6 um pair gave a worse second firing in the loop bench at slow, so the 0.84 um pair is kept. The split of the power among the bank's parts is in the attempt note "Switch bank power at tt".

switch_settle measures each step with the previous one settled, so the residue of a step that the next step inherits is not in its figure. At slow the b6 step is 0.014 LSB from settled when the b5 comparison fires.

The comparator stand-in fires its rails a fixed time after CMPCLK, so the decision time of a small residue and the comparator's kick are left to the loop bench.
