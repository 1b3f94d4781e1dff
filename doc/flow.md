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
| Request gate | moved onto the nearest leaf of the register clock tree after clock tree synthesis (flow/post_cts.tcl) |
| Repair after the clock tree | `SKIP_CTS_REPAIR_TIMING = 1`, and flow/post_cts.tcl reads the SDC again with `::clock_tree_built` set, repairs and legalises |
| Threads | `NUM_CORES = 4` |
| Power | typical Liberty (tt_025C_1v80), 160 MHz |

Neither slow library matches the macro's slow corner (ss, 1.62 V, 0 C). At 1.60 V the cold library is the slower one, because of temperature inversion, and both are timed. Parasitics come from OpenRCX with the platform's one rule set.

cmp_req is clk_bit gated by the request window in one AND gate. The tree builder counts that gate's clock input as a macro sink and gives it a branch of its own, two buffers deep against three for the registers, and the request then left up to 0.054 ns before the registers' clock, which fails its earliest bound of 0. flow/post_cts.tcl therefore moves the gate's clock input onto the register leaf whose buffer is nearest, removes the buffers of the old branch, and prints both moves in the flow log. The timer does not check the gate's enable against the clock, because no gating check is inferred. At the falling edge of cycle 0 the window rises 0.19 ns after the clock has fallen at the gate at ff_n40C_1v95 and 0.67 ns after it at ss_n40C_1v60, from the pin arrivals of the final run.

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

Each output is held to the edge that launches it, and is referred to the next edge of the same sense. code, valid, signs, sign and arm change at rising edges, and sample, join_en, trim_step and release at falling edges. top and tc_reset fall at a rising edge and rise at a falling edge. Each is a gate on one flop of each edge, and the timer would pair each flop with both transitions of the gate's output, so the transitions that an edge cannot make are false paths. cmp_req rises with a rising edge and falls with a falling edge, because it is the clock itself through the gate. Its rise through the window, which happens while the clock is low and leaves the output low, is a false path, and its fall through the window is timed. No bound ties one output to another. The macro's loop bench covers the spread between them.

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

The figures come from one run of `python3 flow/flow.py` (build/flow, the routed controller at commit time). The run took 7.3 CPU-minutes.

| Figure | ss_n40C_1v60 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| Worst setup slack | 0.304 ns | 0.360 ns | 0.046 ns |
| Outputs against tctrl | 0.304 ns | 0.360 ns | 0.046 ns |
| dec, two-cycle path | 5.065 ns | 5.251 ns | 6.103 ns |
| clk_sample and mode | 1.248 ns | 1.482 ns | 2.713 ns |
| Between registers | 1.814 ns | 1.949 ns | 2.701 ns |
| Worst hold slack | 0.166 ns | 0.285 ns | 0.115 ns |
| Violating endpoints | 0 | 0 | 0 |

flow_setup (0.046 ns), flow_hold (0.115 ns) and flow_route (0 violations) are met. The power at typical is 1185 µW.

The worst setup path at every corner ends at cmp_req and starts at the falling edge that closes the request window: the clock tree, the window flop (sky130_fd_sc_hd__dfrtn_1) and the gate (sky130_fd_sc_hd__and3_1). These take 0.40, 0.22 and 0.14 ns at ff_n40C_1v95 and 1.15, 0.74 and 0.45 ns at ss_n40C_1v60. At the fast corner top[1] follows at 0.048 ns, through the NOR2 from its falling-edge flop. The request itself, from the rising clock edge through the gate, has 0.257 ns at fast. The worst hold path at fast is cmp_req at a falling edge, the clock through the gate, 0.115 ns after the registers' mean clock arrival. At both slow corners it is the removal check of the synchronised reset at a pointer flop.

The runs that led here, and the structure before them, are recorded in the controller setup attempts and the controller hold attempts. The earlier controller that captured each decision itself missed flow_setup by 0.74 ns and the request skew by 0.24 ns at slow, which moved the bit loop into the macro.
