# Switches and switch drivers

The bottom-plate side of Okeweave is built from three leaf cells. bottom_switch holds the four switches of one bottom-plate node: the sample gate to its subset bus and the VREFP, VCM and VREFN switches. input_switch selects the sign of one subset by passing INP and INN straight or crossed onto the subset's bus pair. switch_driver buffers every controller output onto VDDA, decodes the switch gates once per DAC group and once per subset, delays the comparator request and generates the boosted gates of the join switches.

The unit cells hold switches only, so the array costs few MOSFET instances. This matters because ngspice expands the binned models of every kit MOSFET instance on its own, and that time grows faster than the instance count.

| Cell | MOSFETs | In the macro |
|---|---|---|
| bottom_switch | 6 | 42 instances, one for each node of either side |
| input_switch | 8 | 4 instances, one for each subset |
| switch_driver | 318 | 1 instance |

Every switch on the driven side uses nfet_01v8_lvt and pfet_01v8_lvt, because at the slow corner the standard-Vt thresholds add up to about the supply and a standard transmission gate has a dead band near 0.9 V. The driver bank uses standard-Vt devices on VDDA.

The three schematics are drawn by scripts/draw_switch_cells.py. You change a cell by editing the script and running it again, then `make netlists`.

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

The VCM switch is two LVT NMOS in series, so a node rests at VCM only when its group is at VCM and its subset is not sampling. The cell contains no logic, and the break-before-make between its switches comes from switch_driver.

The VREFP switch (PMOS, W = 1.2 um, L = 0.35 um) and the VREFN switch (NMOS, W = 0.42 um, L = 0.7 um) are sized for nearly equal on-resistance, not for speed. Every comparison kicks both comparator nodes in common mode, and a bottom plate follows that kick in proportion to its switch's resistance. With equal resistance the P and N plates follow alike whatever the DAC state, so the kick stays common mode. The earlier pair (PMOS 0.6/0.35, NMOS 0.42/0.15) differed by a factor of five and turned the kick into up to 0.58 LSB of differential error at fast. The kick testbench measures what is left. Keep the two resistances equal when you resize either switch.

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

The cell is four LVT transmission gates. switch_driver keeps the two paths apart, so INP and INN are never shorted.

## switch_driver

Inputs are VDDD-level controller outputs and outputs swing on VDDA. Every output is specified with 20 fF of wiring on top of the load below.

| Inputs | Outputs | Load |
|---|---|---|
| TOP0 to TOP3 | TOPG0 to TOPG3 | two nfet_01v8 W=4 top-plate switches |
| SAMPLE0 to SAMPLE3 | SG0 to SG3, SGB0 to SGB3 | sample gates of 64 units (both sides of one subset) |
| SAMPLE0 to SAMPLE3 | CMS0 to CMS3 | subset halves of 64 VCM switches |
| SIGN0 to SIGN3 | SP0 to SP3, SPB0 to SPB3, SN0 to SN3, SNB0 to SNB3 | one input_switch |
| JOIN | JOINP, JOINN | boosted gates of four nfet_01v8 W=1 joins a side |
| TC_RESET | RSTG | two nfet_01v8 W=0.5 |
| UP0 to UP6 | UPG0 to UPG6, UPGB0 to UPGB6 | VREFN n gates of 2^g N-side units, VREFP p gates of 2^g P-side units |
| DN0 to DN6 | DNG0 to DNG6, DNGB0 to DNGB6 | VREFN n gates of 2^g P-side units, VREFP p gates of 2^g N-side units |
| UP0 to UP6, DN0 to DN6 | CM0 to CM6 | group halves of 2 x 2^g VCM switches |
| TRIM_STEP | TRIMG | comparator trim step, about 20 fF |
| CMP_REQ | CMPCLK | comparator clock, about 40 fF |

TCP and TCN are the comparator nodes that the joins connect to, and VDDA and VSS supply the bank. The port order of the subcircuit is the order of this table, inputs first, then TCP, TCN, VDDA and VSS.

### Decode and break-before-make

SAMPLEk high closes the sample gates of subset k. CMSk is their break-before-make complement. SGBk is a NAND of SAMPLEk and the inverse of CMSk, SGk follows SGBk, and CMSk is a NOR of SAMPLEk and SGk. The VCM switch therefore closes only after both devices of the sample gate are off, and opens before either turns on. The nodes of a subset go to VCM right after its sample gates open.

SIGNk high closes the straight path of input_switch k and low closes the crossed path. SPBk is a NAND of SIGNk and SNBk, SPk follows SPBk, SNk is a NOR of SIGNk and SPk, and SNBk follows SNk.

For DAC group g, CMg is a NOR of UPg, DNg, UPGg and DNGg. It falls as soon as UPg or DNg rises and rises again only once UPGg and DNGg are low. UPGBg is a NAND of UPg and the inverse of CMg, and UPGg follows UPGBg, so both reference gates of an UP step close after the VCM switches are open. DNGBg and DNGg work the same way from DNg. The controller must never raise UPg and DNg together.

In each NOR the feedback inputs sit next to VDDA. Placed next to the output, the precharged nodes of the stack lift the output before the other path is off, which the fast corner showed as an overlap of up to 71 ps.

The UPGg and DNGg inverters pull down with 1.8 times the group scale, because the long-channel VREFN switches load them about five times as much as minimum-length gates would. A slower fall of UPGg would let CMg rise only a few picoseconds after it at the fast corner.

The switch_driver testbench checks every pair with a gate counting as off below 0.25 V for an NMOS and above 0.95 V for a PMOS. No PMOS switch has its source above 1.2 V, so 0.95 V leaves 0.25 V of margin.

### Comparator request and joins

CMPCLK is CMP_REQ delayed by three current-starved inverters and an output inverter on VDDA. Its delay is set to 2.6 ns at the slow corner and 1.595 V, which covers the driver, the DAC settling to 0.25 LSB and the allowed skew between request and DAC outputs. Each stage has a minimum-length switch pair at its output and a starving device between each switch and its rail, with its gate on the opposite rail. Each output also carries an NMOS and a PMOS gate load, 2/0.5 um on the first stage, which takes the controller's sharp edge, and 1/0.5 um on the other two. Because the chain uses the same standard-Vt devices as the drivers, the delay shrinks with them at the faster corners, though by more than the earlier long-channel chain did (1.36 ns at fast against 1.50 ns). The MSB group settles 0.95 ns after the UP6 edge at fast, so the request still leaves about 0.3 ns of margin after its 0.1 ns of skew.

Note that the starving devices must not sit at the output. A long-channel device whose channel connects to a stage output, as in a plain long-channel inverter, moves its channel charge onto that node at every edge, and the earlier chain built that way swung RQ1, RQ2 and CMPCLK_B from about -0.49 to 2.50 V at fast.

Each side has one bootstrap for its four joins. While JOIN is low, the join gates are held at VSS and the bootstrap capacitor (a 10 x 10 um cap_mim_m3_1, about 0.2 pF) is charged to VDDA. While JOIN is high, the capacitor is placed between TC and the join gates, so the gates sit about VDDA above TC and follow it. The pull-down of the join gates has a cascode with its gate on VDDA, and the PMOS that connects the capacitor to the gates has its gate held on the bottom plate, so that both stay within about VDDA across their terminals.

When JOIN rises, an NMOS from VDDA with its gate on the delayed JOIN (MLF, W = 6 um) first lifts the join gates towards VDDA minus a threshold, while the capacitor's top plate is connected to them. The bottom plate therefore stays near VSS until the input device (MIN) conducts and pulls it up to TC. Without the lift, the bottom plate floats while the top plate charges the join gates, and it falls to the junction clamp at about -0.6 V, which puts about 2.5 V across the devices on that node. Once the gates are above VDDA, the lift device is off, because its gate and its VDDA terminal are at the same level.

The bootstrap takes charge from TC when the join closes, because the bottom plate rises from 0 V to the level of TC. The charge is the same on both sides, so it moves the common mode of the comparator input and not the differential signal.

The cascode (MOC) and the lift device (MLF) have a diffusion on the boosted gate node, so their junctions to the substrate see TC plus the boost, up to 2.45 V in the device_voltages run at fast. The join devices and the bootstrap's input device see the boosted gate against the substrate too. The topology does not avoid either, short of an isolated well.

## Results

All figures come from the schematic of the switches and the comparator, with the extracted array where a testbench holds cdac_array. Each row names its testbench; the command is `signoff sim signoff/okeweave.toml BENCH --corner CORNER`, with `--at vdd=1.595` at slow, run after the VREFP switch went to 1.1 um and the joins to 1 um. The switch_settle, switch_driver and switch_power testbenches load the driver with the whole array: 21 nodes a side with their unit capacitors, four input switches and the top-plate switches.

| Figure | Bench | slow, 1.595 V | tt | fast | Limit |
|---|---|---|---|---|---|
| MSB group (four 16-unit nodes) VCM to VREFP, settled to 0.4% of the top-plate step, from the UP6 edge (ns) | switch_settle | 0.73 | 0.97 | 0.95 | 2.2 at slow |
| same step, N side to VREFN (ns) | switch_settle | 1.07 | 1.10 | 0.99 | 2.2 at slow |
| 16-unit group VCM to VREFP, same measure, from the UP4 edge (ns) | switch_settle | 1.05 | 1.06 | 0.95 | 2.2 at slow |
| whole array from a full-scale sample to VCM, same measure, from the SAMPLE edge (ns) | switch_settle | 2.52 | 1.31 | 0.97 | 5.7 at slow |
| input_switch and 32 sample gates with their W=4 top-plate switches, full-scale step to 0.1 LSB (ns) | switch_track | 9.7 | 4.8 | 2.4 | 28 at slow |
| same subset with its top plates held at VCM (ns) | switch_track | 5.8 | 3.8 | 1.8 | |
| UP6 to UPGB6 and UPG6, DN6 to DNGB6 and DNG6, launching edge (ns) | switch_driver | 0.81 | 0.56 | 0.47 | |
| worst delay of any output, either edge (ns) | switch_driver | 1.36 | 0.87 | 0.68 | |
| smallest break-before-make gap (ps) | switch_driver | 118 | 46 | 9 | above 0 |
| CMP_REQ to CMPCLK, rising and falling edge (ns) | switch_driver | 2.60, 2.59 | 1.72, 1.66 | 1.36, 1.27 | 2.6 at slow |
| CMPCLK high and low time (ns) | switch_driver | 3.11, 3.14 | 3.07, 3.18 | 3.03, 3.22 | at least 2.5 |
| smallest join gate over TC, TC from 0.03 to 1.13 V (V) | switch_driver | 1.33 | 1.51 | 1.66 | |
| charge taken from TC when the join closes, each side (fC) | switch_driver | 34 | 38 | 43 | |
| comparator kick left at the decision instant, the part whose sign follows the DAC state (LSB) | kick | -0.004 | -0.014 | 0.005 | 0.1 (share of the code-error budget) |
| common-mode kick on TC at the decision instant (mV) | kick | 9.8 | 27.2 | 49.3 | |
| switch driver power, one N = 1 slot (uW) | switch_power | | 102.7 | | 80 (share of the analog budget) |

The 5.7 ns for the VCM step is the time from the sample gate opening (cycle 0 falling) to the first decision (cycle 1 rising plus the 2.6 ns request delay).

The DC on-conductance of every signal switch at slow and 1.595 V is in the summary table next to this guide (switch_on.csv) and plotted in plots/switch_on.png, made by scripts/plot_switch_on.py from the switch_on testbench. The input and sample gates conduct over the whole 0 to 1.2 V range, with their lowest value near 0.85 V, and the boosted join conducts over the whole top-plate range.

## Known limits

The switch driver power at tt is 102.7 uW, which is 22.7 uW over its 80 uW share. Nearly all of it is gate charge of the switches and their wiring, because the unit cells draw nothing from VDDA. The comparator clock chain is a large part, since it toggles 16 times a slot into 60 fF of clock load and wiring. The reference switches sized for equal on-resistance added about 10 uW, and the starved request chain and the join lift about 2 uW.

The break-before-make gaps are smallest at the fast corner, where the feedback gates switch at half of a 1.98 V supply.

The device_voltages testbench (`signoff sim signoff/okeweave.toml device_voltages --corner fast`, one N = 4 window at ff, 1.98 V and 85 C, on the schematic with the extracted array) still finds 524 of 719 MOSFETs above 1.98 V across a pair of terminals other than gate and bulk. Most exceed it by less than 50 mV. The largest are these.

| Devices | Largest voltage (V) | Cause |
|---|---|---|
| MOCP, MOCN, MLFP, MLFN (switch_driver) | 2.45 (drain or source to bulk) | their diffusion on the boosted join gate, against the substrate |
| VREFP and sample gates of the bottom switches (MRP, MSP) | 2.15 (drain to bulk and gate to drain) | bottom plates pushed about 0.16 V below VSS by the top-plate steps, against the n-well at VDDA |
| CM NOR gates and their flag inverters, SN NOR gates (switch_driver) | 2.11 | edge overshoot of rail-to-rail gates at 1.98 V |
| comparator latch and input pair | 2.08 | what remains of the XA and XB dip, and latch edges |
| MPE, MPB, MGT (switch_driver) | 2.05 | MGT's gate lifted 65 mV above VDDA by the enable edge, and the join gates pulled to -0.05 V through 5.4 fF to TOPG3 in the drawn array |
| request delay chain | 2.04 | edge coupling through the switch pair of the first stage |
