# Controller setup attempts

These are the runs made to close flow_setup on the routed controller. Each is one run of `signoff sim signoff/okeweave.toml flow -j 2`, timed with ss_n40C_1v60 (slow) and ff_n40C_1v95 (fast), the 5 % derate and the SDC of the flow guide. The baseline is the run recorded in the flow guide before this work. The decision's capture was given up after the attempts below, and the analysis at the end explains why it cannot close at slow.

## Runs

| Run | Change | Setup slow | Setup fast | Outputs slow | Outputs fast | Decision slow | Decision fast |
|---|---|---|---|---|---|---|---|
| baseline | earlier structure: XOR outputs with an AND after them, enable multiplexer on the SAR bits, port buffers | −1.282 | −0.110 | −0.552 | 0.869 | −1.157 | −0.110 |
| 1 | falling-edge conditions registered a half cycle ahead; every output that changes on both edges one gate on flops of its own; no port buffers (`DONT_BUFFER_PORTS`) | −0.669 | 0.004 | 0.018 | 1.041 | −0.669 | 0.004 |
| 2 | kit cells in the RTL for the SAR bits (mux2i_1 into dfxbp_1) and the step gates; their nets and the decision kept from repair; output delays of the SDC in the corrected order | −0.787 | −0.021 | −0.121 | 1.005 | −0.787 | −0.021 |
| 3 | up and dn as plain AND3 from the SAR flop's two outputs; buffer in the request's falling-edge path; decision net left to repair; clock-tree clusters of up to 30 sinks, which left the tree unchanged | −0.788 | −0.018 | −0.110 | 1.016 | −0.788 | −0.018 |
| 4 | decision, up, dn, cmp_req and trim_step pins on one edge | −0.659 | 0.016 | −0.152 | 1.009 | −0.659 | 0.016 |
| 5 | code read from the SAR flop's direct output | −0.993 | −0.010 | −0.091 | 1.010 | −0.757 | −0.010 |
| 6 | SAR bits clear while their group is off, dn's step flop the same cell as the SAR bit, slot-edge mask registered from the start term | −0.743 | −0.006 | −0.158 | 1.000 | −0.743 | −0.006 |
| 7 | two expressions of the SAR logic written as vector operations | −0.730 | −0.003 | −0.190 | 0.993 | −0.730 | −0.003 |
| 8 | floorplan at 30 % utilisation in place of 40 %, flow on four threads (the clean-clone run of commit 6fab0e6) | −0.737 | −0.004 | −0.156 | 1.005 | −0.737 | −0.004 |

All figures are in ns. Run 8 is the committed design. Runs 6 and 7 differ only in how two expressions are written, so their spread shows how much placement moves the figures from run to run.

The output figures of the baseline and of run 1 leave out every output launched by a rising edge. The SDC then set the falling-edge output delays before a `-min` output delay without `-add_delay`, which removed them, so those outputs were only held to the rising edge a full cycle later. Read with the corrected SDC, the database of run 1 gives −0.468 ns at slow.

The half-cycle path of the baseline (cycle counter into the falling-edge request flop, −1.282 ns) is gone from run 1 on. Run 5 found a new full-cycle path from mode through the next window's size into the registered slot-edge mask (−0.993 ns). The mask now comes from the start term, which does not depend on mode, and run 6 no longer shows it.

## Decision capture

Four structures of the capture were tried.

1. Run 1 left the SAR bits to synthesis, which mapped them to an enable flop (sky130_fd_sc_hd__edfxtp_1) with a setup time of 0.70 ns at slow. The slack was −0.669 ns at slow and 0.004 ns at fast.
2. Run 2 built each SAR bit from an inverting multiplexer and a flop with both outputs, so that the decision passes one fast gate (0.21 to 0.27 ns at slow) before a setup time of 0.36 to 0.37 ns. With the decision net kept from repair, its wire to the eight multiplexers took 0.30 ns at slow, and the slack was −0.787 ns at slow and −0.021 ns at fast.
3. Run 3 left the decision net to repair, which added no buffer. The slack stayed at −0.788 ns and −0.018 ns.
4. Run 4 placed the decision pin beside the step outputs that the SAR bits drive, which cut the wire to 0.24 ns at slow and 0.09 ns at fast. The slack was −0.659 ns at slow and 0.016 ns at fast. Runs 5 to 7 with the same capture gave −0.757, −0.743 and −0.730 ns at slow and −0.010, −0.006 and −0.003 ns at fast.

The capture cannot close at slow with up and dn held to 1.5 ns. The decision leaves 0.25 ns between its arrival and the capturing edge. At slow a flop's setup time alone is 0.33 to 0.39 ns, and the 5 % derate costs about 0.1 ns more, because the launching clock (late) and the capturing clock (early) share no credited path. A later clock on the SAR bits, up to the 0.3 ns that a port-path register may be offset, could pay for that, but up and dn come from the same flops and would be late by the same amount. Together the two budgets give 1.75 ns from the decision's arrival to the step outputs, while setup (0.37 ns), the input wire (at least 0.05 ns), the flop's clock-to-output (0.9 to 1.0 ns), one gate (0.46 ns) and the derate on both clock paths (0.2 ns) add up to about 2.0 ns.

A single flop that captures the decision in every cycle, with the SAR bits copied from it, was considered and not run. Every step output would then switch from that flop to a holding flop at the next rising edge, at which the first flop captures again. That handover needs a second gate in the output's path and races at that edge.

At fast the capture needs about 0.24 ns of the 0.25 ns, and the last runs fall within 0.02 ns of zero on either side with the same structure.

## After the bit loop moved into the macro

The controller now reads dec[7:0] as a two-cycle path and holds each output to tctrl of its own corner (1.5 ns at slow, 0.4 ns at fast). Each run below is one run of `python3 flow/flow.py`, timed one Liberty at a time.

| Run | Change | Setup slow | Setup slow_hot | Setup fast | Worst endpoint at fast |
|---|---|---|---|---|---|
| 9 | pointer, release and dec read in place of the decision capture | 0.013 | 0.117 | −0.056 | cmp_req, then top[1] (−0.013) |
| 10 | repair aims 0.3 ns inside the slow bound (`SETUP_SLACK_MARGIN`) | 0.127 | 0.228 | −0.038 | cmp_req |
| 11 | req_p built from req_n, so that its flop drives only the XOR | 0.149 | 0.257 | −0.030 | cmp_req, then join_en and trim_step (−0.009) |

All figures are in ns. At fast the clock tree takes 0.32 ns, a dfrtp_1 0.27 ns and the XOR of cmp_req 0.16 ns, against 0.4 ns counted from the mean clock arrival, so even a flop straight to a port (join_en) lands 0.009 ns over.

Two further runs changed the structure of the outputs themselves. Both are one run of `python3 flow/flow.py`, and the table gives the worst setup and hold slack at ss_n40C_1v60 (slow), ss_100C_1v60 (slow_hot) and ff_n40C_1v95 (fast).

| Run | Change | Setup slow | Setup slow_hot | Setup fast | Hold slow | Hold slow_hot | Hold fast |
|---|---|---|---|---|---|---|---|
| 11 | as above | 0.149 | 0.257 | −0.030 | 0.197 | 0.317 | 0.139 |
| 12 | cmp_req is clk_bit gated by a falling-edge request window (and3 with rst_n), join_en and trim_step each on a flop of their own, release on a third copy through an inverter | 0.344 | 0.401 | 0.047 | −0.054 | −0.005 | −0.031 |
| 13 | the request gate moved onto the nearest leaf of the register clock tree after clock tree synthesis | 0.304 | 0.360 | 0.046 | 0.166 | 0.285 | 0.115 |

All figures are in ns. Run 13 is the committed design. The SDC then lost a false path that no longer matched any path, and a run of the committed files gave the same figures.

In run 12 every setup endpoint was met. At fast the worst was top[1] (0.047 ns), the NOR2 from its falling-edge flop. The request now failed its hold bound at every corner instead. The tree builder had counted the gate's clock input as a macro sink and fed it from a branch of its own, two buffers deep against three for the registers, so at slow the gate's clock arrived at 0.80 ns against the registers' 1.23 ns, and the request left 0.054 ns before the reference register's clock.

Run 13 moves the gate onto a register leaf in flow/post_cts.tcl. The worst setup path at every corner is then the falling edge that closes the request window, through the window flop (dfrtn_1) and the gate (and3_1), 0.046 ns inside the bound at fast. It is timed although the clock has already taken the request low at that edge. The worst hold path at fast is the request at a falling edge (0.115 ns), and at both slow corners it is the removal check of the synchronised reset.
