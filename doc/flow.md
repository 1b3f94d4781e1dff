# Controller flow

okeweave_ctrl goes through the stock OpenROAD flow (ORFS in `$FLOW_HOME`, /opt/orfs/flow by default) on the sky130hd platform. flow/flow.py runs the flow's Makefile with flow/config.mk in a fresh work folder, up to detailed routing and the final report, and then times the routed database with flow/report.tcl. The GDS is not streamed, and the flow's own `make lvs` is not run because it fails as installed.

You run it with `make flow`, which works in build/flow, or with `signoff sim signoff/okeweave.toml flow -j 2`, which works in the bench's own folder. OpenROAD and Yosys run on four threads.

## Settings

| Setting | Value |
|---|---|
| RTL reader | slang (`SYNTH_HDL_FRONTEND`), with `OKEWEAVE_CELLS` defined (`VERILOG_DEFINES`) |
| Kept nets | flow/dont_touch.tcl after synthesis (`POST_SYNTH_TCL`), with `SKIP_PIN_SWAP` and `SKIP_GATE_CLONING` |
| Port buffers | none (`DONT_BUFFER_PORTS = 1`) |
| Floorplan | `CORE_UTILIZATION` 30 %, `PLACE_DENSITY` 0.60 |
| Pins | decision, up, dn, cmp_req and trim_step on the bottom edge (flow/pins.tcl, `IO_CONSTRAINTS`) |
| Timing corners | `CORNERS = slow fast`, sky130_fd_sc_hd__ss_n40C_1v60 and sky130_fd_sc_hd__ff_n40C_1v95 |
| Hold repair | `HOLD_SLACK_MARGIN` 0.05 ns |
| Repair after the clock tree | `SKIP_CTS_REPAIR_TIMING = 1`, and flow/post_cts.tcl reads the SDC again with `::clock_tree_built` set, repairs and legalises |
| Threads | `NUM_CORES = 4` |
| Power | typical Liberty (tt_025C_1v80), 160 MHz |

Neither slow library matches the macro's slow corner (ss, 1.62 V, 0 C). At 1.60 V the cold library is the slower one, because of temperature inversion, so the flow times ss_n40C_1v60, and the report also gives the setup slack with ss_100C_1v60 for comparison. Parasitics come from OpenRCX with the platform's one rule set, at every corner.

With `OKEWEAVE_CELLS` defined, the RTL instantiates kit cells for the SAR bits and for the gates of the outputs that change on both edges (doc/controller.rst, Output structure). Synthesis would otherwise map a three-input AND as two gates and a SAR bit as an enable flop with 0.7 ns of setup at slow. flow/dont_touch.tcl keeps the nets of those cells, their flops and the request's delay buffer from repair, so that no buffer is placed between a flop, its gate and the port. Repair may still resize the cells. It would otherwise swap pins or clone gates on those nets, which stops the flow (ODB-0372), so both moves are off.

No port is buffered. The decision port drives the eight SAR bit multiplexers directly, so its driver is the macro's own, which the SDC models as sky130_fd_sc_hd__buf_2. Each step output is driven by its gate, and each single-edge output by its flop.

## Constraints

flow/okeweave_ctrl.sdc holds the bounds below. Port delays count from the mean clock arrival at the registers (`at_mean_arrival` of /opt/signoff/sdc.tcl), because the bit loop starts and ends at the controller's own registers. Before the clock tree exists they count from the clock port.

| Bound | Value | Reason |
|---|---|---|
| clk_bit period | 6.25 ns | 160 MHz bit clock |
| Derate | 5 %, early and late | on-chip variation |
| Every output, latest | 1.5 ns after the edge that launched it | tctrl of the slow corner, which the whole-converter benches assume (design review, case 3) |
| cmp_req, earliest | at most 0.1 ns ahead of the latest of up, dn, sample and trim_step launched by the same edge | the request delay covers 0.1 ns of skew (design review, case 11) |
| decision, latest | 6.0 ns after its launching edge, captured by the next rising edge | the bit-loop budget leaves 0.25 ns for capture (design review, case 12) |
| decision, earliest | 1.0 ns | the request chain alone takes 1.36 ns at fast |
| clk_sample and mode | 3.125 ns | every clk_sample edge is placed half a cycle ahead of a rising clk_bit edge |
| rst_n | false path | it only clears the two synchroniser flops |
| Drive and load | sky130_fd_sc_hd__buf_2 on inputs, 10 fF on outputs | |

Outputs launch on both clock edges, so the output budget is set as an output delay of T/2 − 1.5 ns on both edges, and each output is held to the next edge of either sense. The falling-edge output delays are set last. A `-min` output delay without `-add_delay` removes the delays of the other clock edge, and in the earlier order every output launched by a rising edge was held only to the next rising edge, a full cycle later.

The request skew is checked by flow/skew.tcl in the report, not in the SDC. A `set_data_check` between two output ports pairs a rising-edge launch with the falling edge half a cycle before it, so its slack says nothing about a shared edge. The report instead takes, for each launching edge, the earliest rising cmp_req and the latest transition of up, dn, sample and trim_step, and the slack is their difference plus 0.1 ns. tests/test_flow_skew.py runs it on a small netlist with exact delays, where a request 0.2 ns early gives −0.1 ns and fails, and a request 0.05 ns early gives +0.05 ns. Because it is an earliest-arrival bound, its slack counts in flow.hold_slack_ns.

## Results

These come from the clean-clone run of `.ci/run` on commit 6fab0e6 (the flow bench of `signoff run signoff/okeweave.toml`). The routed block has 6041 µm² of cells, 39 % of its core after repair, from a floorplan at 30 % utilisation.

| Figure | Slow (ss_n40C_1v60) | Fast (ff_n40C_1v95) | Row |
|---|---|---|---|
| Worst setup slack | −0.737 ns | −0.004 ns | flow_setup, missed |
| Outputs against 1.5 ns | −0.156 ns | 1.005 ns | part of flow_setup |
| Decision capture | −0.737 ns | −0.004 ns | part of flow_setup |
| Worst hold slack | 0.164 ns | 0.126 ns | part of flow_hold |
| Request skew | −0.240 ns | −0.013 ns | part of flow_hold, missed |
| Router violations | 0 | | flow_route, met |
| Power at typical | 2011 µW | | logic_power, reported |

With ss_100C_1v60 the same database has a setup slack of −0.574 ns (outputs 0.018 ns, decision −0.574 ns). The flow took 4.1 CPU-minutes. At 40 % utilisation, run 7 of the setup attempts took 13.0 CPU-minutes, most of them while the detailed router cleared eight met3 spacing violations near the bit-loop pins, and gave −0.730 ns of setup slack and −0.285 ns of skew slack. The power comes from the activity of a gate-level run of the routed netlist (benches/reset_tb.sv, eleven slots with mode changes and pseudo-random decisions) at typical Liberty. At 40 % utilisation it was 1871 µW, of which the clock tree took 49 % and the flops 43 %.

No clock skew is used on purpose. Every register's clock arrives within 0.14 ns of the mean arrival at slow and 0.03 ns at fast.

Every run made while closing the timing is listed with its figures in doc/attempts/flow_setup.md and doc/attempts/flow_hold.md. The figures move by a few tens of picoseconds from run to run with placement.

## Open findings

No internal path fails, and the register hold slack is positive. What remains is the bit loop at the ports.

- The decision's capture misses by 0.74 ns at slow. It meets 0.25 ns at fast only to within 0.02 ns, either way from run to run. A flop's setup time at slow alone (0.33 to 0.39 ns) exceeds the 0.25 ns window, and a later clock on the SAR bits would delay up and dn, which come from the same flops. The setup attempts give the numbers.
- After a rising edge, up and dn reach 1.5 ns 0.16 to 0.19 ns late at slow, through the SAR flop or the step flop (0.9 to 1.0 ns) and an AND3 (about 0.5 ns), and cmp_req misses by 0.07 ns. After a falling edge cmp_req misses by 0.10 ns.
- The request leaves up to 0.34 ns ahead of the steps at slow and 0.11 ns at fast, against 0.1 ns (skew slack −0.240 and −0.013 ns). The 5 % derate on the whole launch path, clock tree included, spreads the earliest request and the latest step by about 0.24 ns, so the request would need to be slower than every step by more than the 1.5 ns budget leaves. Releasing up, dn and trim_step at the rising edge of cycle 11 in place of the falling edge of cycle 10 would gain about 0.5 ns at the falling edge and 0.05 ns at the rising edge. That moves an event of the slot frame, so it is left to the architecture.
- The clock tree takes 1.1 ns at slow (a clkbuf_16 root and 16 clkbuf_16 leaves), and 10 % of it is lost to the derate in every port budget. Clusters of up to 30 sinks left the tree unchanged.
