# Controller flow

okeweave_ctrl goes through the stock OpenROAD flow (ORFS in `$FLOW_HOME`, /opt/orfs/flow by default) on the sky130hd platform. flow/flow.py runs the flow's Makefile with flow/config.mk in a fresh work folder, up to detailed routing and the final report, and then times the routed database with flow/report.tcl. The GDS is not streamed, and the flow's own `make lvs` is not run because it fails as installed.

You run it with `make flow`, which works in build/flow, or with `signoff sim signoff/okeweave.toml flow -j 2`, which works in the bench's own folder. OpenROAD and Yosys are held to two threads.

## Settings

| Setting | Value |
|---|---|
| RTL reader | slang (`SYNTH_HDL_FRONTEND`) |
| Floorplan | `CORE_UTILIZATION` 40 %, `PLACE_DENSITY` 0.60 |
| Timing corners | `CORNERS = slow fast`, sky130_fd_sc_hd__ss_n40C_1v60 and sky130_fd_sc_hd__ff_n40C_1v95 |
| Hold repair | `HOLD_SLACK_MARGIN` 0.05 ns |
| Repair after the clock tree | `SKIP_CTS_REPAIR_TIMING = 1`, and flow/post_cts.tcl reads the SDC again with `::clock_tree_built` set, repairs and legalises |
| Threads | `NUM_CORES = 2` |
| Power | typical Liberty (tt_025C_1v80), 160 MHz |

Neither slow library matches the macro's slow corner (ss, 1.62 V, 0 C). At 1.60 V the cold library is the slower one, because of temperature inversion, so the flow times ss_n40C_1v60, and the report also gives the setup slack with ss_100C_1v60 for comparison. Parasitics come from OpenRCX with the platform's one rule set, at every corner.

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

Outputs launch on both clock edges, so the output budget is set as an output delay of T/2 − 1.5 ns on both edges, and each output is held to the next edge of either sense.

The request skew is checked by flow/skew.tcl in the report, not in the SDC. A `set_data_check` between two output ports pairs a rising-edge launch with the falling edge half a cycle before it, so its slack says nothing about a shared edge. The report instead takes, for each launching edge, the earliest rising cmp_req and the latest transition of up, dn, sample and trim_step, and the slack is their difference plus 0.1 ns. tests/test_flow_skew.py runs it on a small netlist with exact delays, where a request 0.2 ns early gives −0.1 ns and fails, and a request 0.05 ns early gives +0.05 ns. Because it is an earliest-arrival bound, its slack counts in flow.hold_slack_ns.

## Results

These come from one run of `signoff sim signoff/okeweave.toml flow -j 2` on the routed database. The routed block has 92 flops in 6344 µm² of cells on a 106 µm by 106 µm die.

| Figure | Slow (ss_n40C_1v60) | Fast (ff_n40C_1v95) | Row |
|---|---|---|---|
| Worst setup slack | −1.282 ns | −0.110 ns | flow_setup, missed |
| Outputs against 1.5 ns | −0.552 ns | 0.869 ns | part of flow_setup |
| Decision capture | −1.157 ns | −0.110 ns | part of flow_setup |
| Worst hold slack | 0.190 ns | 0.140 ns | part of flow_hold |
| Request skew | −0.877 ns | −0.192 ns | part of flow_hold, missed |
| Router violations | 0 | | flow_route, met |
| Power at typical | 1457 µW | | logic_power, reported |

With ss_100C_1v60 the same database has a setup slack of −0.891 ns (outputs −0.397 ns, decision −0.891 ns). The run took 4.9 CPU-minutes, most of it in pin access and repair during global and detailed routing.

The power comes from the activity of a gate-level run of the routed netlist (benches/reset_tb.sv, eleven slots with mode changes and pseudo-random decisions) at typical Liberty. Of the 1457 µW, the flops take 43 % and the clock tree 39 %.

## Open findings

The three setup groups and the skew are properties of the controller's structure and of the bit-loop budget, and the flow's repair does not close them.

- The worst setup path at slow runs from the cycle counter to the falling-edge flop of the request (a half cycle of 3.125 ns). At ss_n40C_1v60 a flop's clock-to-output alone is 1.0 to 1.4 ns.
- up and dn pass through the XOR of a rising-edge and a falling-edge flop and the AND with the SAR bit before their output buffer, which comes to 2.1 ns at slow against 1.5 ns.
- The decision goes through an input buffer and the enable multiplexer of a SAR bit flop, 0.9 ns plus a setup time of 0.36 ns at slow, against the 0.25 ns that the budget leaves. The SDC gives the decision its 6.0 ns at both corners, so it also misses by 0.11 ns at fast, where the request chain and the comparator are in fact faster. Even the flop's setup time alone exceeds 0.25 ns at slow.
- cmp_req has one gate less than up and dn, so it leaves up to 0.88 ns ahead of them at slow and 0.19 ns at fast, against the 0.1 ns that the request delay covers.
