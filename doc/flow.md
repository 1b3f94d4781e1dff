# Controller flow

okeweave_ctrl goes through the stock OpenROAD flow (ORFS in `$FLOW_HOME`, /opt/orfs/flow by default) on the sky130hd platform. flow/flow.py runs the flow's Makefile with flow/config.mk in a fresh work folder, up to detailed routing and the final report. It then times the routed database with flow/report.tcl in one OpenROAD session for each Liberty corner, and takes the power at typical from a gate-level run of the routed netlist. The GDS is not streamed, and the flow's own `make lvs` is not run because it fails as installed.

You run it with `make flow`, which works in build/flow, or with `signoff sim signoff/okeweave.toml flow -j 2`, which works in the bench's own folder. OpenROAD and Yosys run on four threads.

## Settings

| Setting | Value |
|---|---|
| RTL reader | slang (`SYNTH_HDL_FRONTEND`) |
| Port buffers | none (`DONT_BUFFER_PORTS = 1`) |
| Floorplan | `CORE_UTILIZATION` 30 %, `PLACE_DENSITY` 0.60 |
| Pins | arm, dec, cmp_req and release on the bottom edge, beside the macro's decision latches (flow/pins.tcl, `IO_CONSTRAINTS`) |
| Timing corners of the flow | `CORNERS = slow fast`, sky130_fd_sc_hd__ss_n40C_1v60 and sky130_fd_sc_hd__ff_n40C_1v95 |
| Repair margins | `SETUP_SLACK_MARGIN` 0.3 ns, `HOLD_SLACK_MARGIN` 0.05 ns |
| Repair after the clock tree | `SKIP_CTS_REPAIR_TIMING = 1`, and flow/post_cts.tcl reads the SDC again with `::clock_tree_built` set, repairs and legalises |
| Threads | `NUM_CORES = 4` |
| Power | typical Liberty (tt_025C_1v80), 160 MHz |

Neither slow library matches the macro's slow corner (ss, 1.62 V, 0 C). At 1.60 V the cold library is the slower one, because of temperature inversion, and both are timed. Parasitics come from OpenRCX with the platform's one rule set.

The flow's own repair sees one SDC for both of its corners, so it holds every output to the slow corner's 1.5 ns. The fast corner's bound of 0.4 ns asks for the same paths at about a third of that, which the slow bound alone does not force, so repair aims 0.3 ns inside the slow bound (`SETUP_SLACK_MARGIN`).

## Constraints

flow/okeweave_ctrl.sdc holds the bounds below. The bit-loop ports count from the mean clock arrival at the registers (`at_mean_arrival` of /opt/signoff/sdc.tcl), because the loop starts and ends at the controller's own registers. Before the clock tree exists they count from the clock port. The slot inputs count from the clk_bit pin.

| Bound | Value | Reason |
|---|---|---|
| clk_bit period | 6.25 ns | 160 MHz bit clock |
| Derate | 5 %, early and late | on-chip variation |
| clk_sample and mode | 3.125 ns after a rising edge at the clk_bit pin, latest and earliest | every clk_sample edge is placed half a cycle ahead of a rising clk_bit edge |
| dec, latest | 6.1 ns after its launching edge, read two cycles later | latch 0 can set until 5.6 ns after the rising edge of cycle 8 and is read at cycle 10 |
| dec, earliest | 3.125 ns, with the hold check at the launching edge | the latches clear at the falling edge after the read |
| Every output, latest | tctrl after the edge that launched it (1.5 ns at slow, 0.4 ns at fast) | the whole-converter benches delay every controller output by tctrl |
| Every output, earliest | 0 | |
| rst_n | false path | it only clears the two synchroniser flops |
| Drive and load | sky130_fd_sc_hd__buf_2 on inputs, 10 fF on outputs | |

Each output is held to the edge that launches it, and is referred to the next edge of the same sense. code, valid, signs, sign and arm change at rising edges, and sample, join_en, trim_step and release at falling edges. top and tc_reset fall at a rising edge and rise at a falling edge, and cmp_req does the reverse. Each of these three is a gate on one flop of each edge, and the timer would pair each flop with both transitions of the gate's output, so the transitions that an edge cannot make are false paths. No bound ties one output to another; the macro's loop bench covers the spread between them.

The SDC takes tctrl from the environment variable OKEWEAVE_TCTRL and uses 1.5 ns without it, which is what the flow sees. flow/report.tcl sets the corner's own value before it reads the SDC.

## Report

flow/report.tcl reads the routed database with one Liberty at a time (ss_n40C_1v60, ss_100C_1v60 and ff_n40C_1v95, then tt_025C_1v80 for the power) and prints, for each timed corner, the worst setup and hold slack, the worst slack of the outputs, of dec, of the slot inputs and of the paths between registers, and one line for every violating endpoint of either check (`violation CORNER max|min ENDPOINT SLACK`). flow.py prints those lines as they come, and its figures are the following.

| Figure | Meaning |
|---|---|
| setup_slack_ns | worst setup slack over the three timed corners (flow_setup) |
| hold_slack_ns | worst hold slack over the three timed corners (flow_hold) |
| route_violations | the detailed router's violations (flow_route) |
| logic_power_uw | power at typical from the routed netlist's activity (logic_power) |
| CORNER_setup_ns, CORNER_hold_ns, CORNER_output_ns, CORNER_dec_ns, CORNER_slot_input_ns, CORNER_internal_ns, CORNER_violations | each corner's figures, for slow, slow_hot and fast |

The activity comes from benches/reset_tb.sv on the routed netlist (eleven slots with mode changes and a pseudo-random dec). OpenROAD writes the release port as a plain name, so the run reads a copy of the netlist with that port escaped.

## Results

The figures come from one run of `python3 flow/flow.py` (build/flow, the routed controller at commit time). The flow took 6.2 CPU-minutes.

| Figure | ss_n40C_1v60 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| Worst setup slack | 0.149 ns | 0.257 ns | −0.030 ns |
| Outputs against tctrl | 0.149 ns | 0.257 ns | −0.030 ns |
| dec, two-cycle path | 5.293 ns | 5.489 ns | 6.135 ns |
| clk_sample and mode | 1.162 ns | 1.296 ns | 2.621 ns |
| Between registers | 1.593 ns | 1.815 ns | 2.646 ns |
| Worst hold slack | 0.197 ns | 0.317 ns | 0.139 ns |
| Violating endpoints | 0 | 0 | 3 |

flow_hold (0.139 ns) and flow_route (0 violations) are met, and flow_setup misses by 0.030 ns at fast. The worst path at both slow corners and at fast is cmp_req after a rising edge: the clock tree (0.32 ns at fast), the req_p flop (sky130_fd_sc_hd__dfrtp_1, 0.27 ns) and the XOR that drives the port (0.16 ns). At fast the other two violating endpoints are join_en and trim_step, straight from the falling-edge flop, 0.009 ns over 0.4 ns. A flop with an asynchronous reset and one gate take about 0.43 ns from the mean clock arrival at ff_n40C_1v95, so the fast bound leaves no room for a gate after the flop. The power at typical is 1132 µW.

Two earlier runs of the same structure gave −0.056 ns at fast without the repair margin (0.013 ns at slow) and −0.038 ns with it, before req_p was built from req_n so that its flop drives only the XOR.

Earlier runs of the controller that captured each decision itself are recorded in doc/attempts/flow_setup.md and doc/attempts/flow_hold.md. That structure missed flow_setup by 0.74 ns and the request skew by 0.24 ns at slow, which moved the bit loop into the macro.
