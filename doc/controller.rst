Controller
==========

okeweave_ctrl (rtl/okeweave_ctrl.sv) runs the slot frame, the SAR bit loop and the sign LFSR. It is clocked by clk_bit. Every event on a falling edge comes from a falling-edge flop whose condition is registered as a flag on the rising edge before, so no half-cycle path holds a counter, an adder or a compare. Every output comes straight from a flop or through one gate on flops of its own, as described under Output structure.

Ports
-----

All signals are active high.

============ ===== ==============================================================
Port         Dir   Function
============ ===== ==============================================================
clk_bit      in    160 MHz bit clock
clk_sample   in    10 MHz slot clock, sampled on rising clk_bit edges
rst_n        in    asynchronous reset, active low, released through two flops
mode[1:0]    in    0: N = 1, 1: N = 2, 2: N = 4, 3: reserved (N = 1)
decision     in    1 when y is above the DAC value at the requested comparison
code[7:0]    out   offset-binary code, 128 at y = 0+
valid        out   one clk_bit cycle per conversion
signs[3:0]   out   p(m, r) of the converted window, 1 for +1, bits r >= N are 0
top[3:0]     out   subset k's top plates held at VCM
sample[3:0]  out   subset k's bottom plates on its input bus
sign[3:0]    out   INP on subset k's P bus (p = +1)
join_en      out   subset top plates joined to the comparator nodes (the core's join)
tc_reset     out   comparator nodes held at VCM
up[6:0]      out   DAC group g to VREFP on the P side (VREFN on the N side)
dn[6:0]      out   DAC group g to VREFN on the P side (VREFP on the N side)
trim_step    out   comparator trim charge stepped
cmp_req      out   comparison request, delayed in the macro by the DAC settle time
============ ===== ==============================================================

Operation
---------

The first clk_sample edge after reset arms the controller. That slot (slot -1) samples mode at its cycle 10 and sets up window 0, and slot 0 starts at the next clk_sample edge. A rising clk_bit edge at which clk_sample is high for the first time is cycle 0. The cycle counter then counts to 15 and holds there until the next slot edge, so a missing clk_sample edge never starts a slot.

In the converting slot the first request goes out at cycle 1, each of the cycles 2 to 9 captures one decision into the SAR register, and the cycles 2 to 8 also launch the next DAC group and request the next comparison. Each decision is captured by exactly one flop, and up, dn and the code all come from that flop. The code, the window's signs and valid leave at cycle 10.

The LFSR (x^16 + x^14 + x^13 + x^11 + 1, seed 16'hACE1, shifting toward bit 0) steps once per slot at cycle 10 from slot 0 on. At cycle 11 of the slot before a window, bit r of its state is the sign of the window's slot r.

Output structure
----------------

An output that changes on one edge comes straight from a flop. An output that changes on both edges is one gate on a rising-edge flop and a falling-edge flop of its own. At every edge only one input of the gate moves, and the other input either passes the change or holds the output, so the output does not glitch. These flops clear to 0 in reset (dn_rise aside, as explained below), because a flop that sets is about 0.4 ns slower at ss_n40C_1v60. A live flop rests at 1, clears in reset and comes back at the first falling edge, while its rising-edge partner still holds the output low.

======================== ====== ============================================== ==============================================
Output                   Gate   Rising-edge input                              Falling-edge input
======================== ====== ============================================== ==============================================
code, valid, signs, sign none   the output's own flop
sample, join_en          none                                                  the output's own flop
top[k], tc_reset         NOR2   top_cut_rise, tc_reset_cut_rise: set when the  top_cut_fall, tc_reset_cut_fall: follows the
                                switch opens at cycle 0, cleared once the      rising input, cleared when the switch closes
                                falling input has followed                     (cycle 11, cycle 10)
trim_step                AND2   trim_rise: set at cycle 1                      trim_live: cleared at cycle 10
up[g], dn[g]             AND3   up_rise, dn_rise: set when group g steps,      up_live, dn_live: cleared at cycle 10
                                and the SAR bit g + 1
cmp_req                  XOR2   req_p                                          req_n, through a buffer
======================== ====== ============================================== ==============================================

The request pulses in each of the cycles 1 to 8, which no AND of two flops can follow, so it stays the XOR of two flops, of which exactly one toggles at each edge. The buffer delays the request's end so that a request that the timer sees leaving on a falling edge does not lead the steps that the same edge releases.

Cycles 2 to 9 each capture one decision into the SAR bit that the cycle selects. The bit is an inverting multiplexer (sky130_fd_sc_hd__mux2i_1), which takes the decision on its fast input, into a flop with both outputs (sky130_fd_sc_hd__dfxbp_1). The flop holds the inverted decision, so up[g] takes the flop's inverted output Q_N, dn[g] and the code take its direct output Q, and no other flop sees the decision (design review, case 10). A single flop that captures a decision in every cycle was considered and not used. Every step output would then have to hand over from that flop to a holding flop at the next rising edge, which races that flop's next capture and puts a second gate into the output's path.

At the edge that captures a decision, the SAR bit and the step flops of its group change together. The SAR bit clears while neither step of its group is on, so at its capture it can only rise, and up[g] rises cleanly in either order. dn[g] must not rise before the bit's direct output has fallen, so dn_rise is the inverted output of a flop of the same cell as the SAR bit, which switches after the direct output. In the routed block of the flow guide, dn_rise reaches dn's gate at least 0.020 ns (slow) and 0.009 ns (fast) after the bit's direct output, with the 5 % derate against it. dn_rise needs no reset, because dn_live holds dn low until the first falling edge after reset.

The RTL instantiates these kit cells when OKEWEAVE_CELLS is defined, which the flow's configuration does, because synthesis would otherwise map an AND of three as two gates and the SAR bit as an enable flop with 0.7 ns of setup at slow. Without the define the same logic is written as plain expressions, which the Icarus tests and the co-simulation use. The flow keeps the nets of these cells as they are (flow/dont_touch.tcl, doc/flow.md).

Co-simulation
-------------

benches/cosim/okeweave_cosim.sv wraps the controller for ngspice's d_cosim with Icarus, and ``make rtl`` compiles it to build/rtl/okeweave_cosim.vvp. It has one input vector and two output vectors. The shim in ngspice packs every port into one 32-bit word and hangs on a wider port, so the 43 outputs are split in two ports. d_cosim maps a listed node vector MSB first and joins the ports in their declared order, so you list the nodes as follows.

========== ==================================================================================
Vector     Nodes, first to last
========== ==================================================================================
in[5:0]    rst_n, clk_bit, clk_sample, mode1, mode0, decision
core[29:0] top3..top0, sample3..sample0, sign3..sign0, join, tc_reset, up6..up0, dn6..dn0,
           trim_step, cmp_req
result     code7..code0, valid, signs3..signs0
========== ==================================================================================

A deck instantiates it like this, with the bridges' delays set explicitly::

   adut [rst_n_d clk_bit_d clk_sample_d mode1_d mode0_d decision_d]
   + [top3 top2 top1 top0 sample3 sample2 sample1 sample0 sign3 sign2 sign1 sign0 join tc_reset
   +  up6 up5 up4 up3 up2 up1 up0 dn6 dn5 dn4 dn3 dn2 dn1 dn0 trim_step cmp_req
   +  code7 code6 code5 code4 code3 code2 code1 code0 valid signs3 signs2 signs1 signs0] null ctrl
   .model ctrl d_cosim simulation="ivlng" sim_args=["build/rtl/okeweave_cosim.vvp"] delay={tctrl}

Tests
-----

tests/test_ctrl.py compiles the controller with tests/ctrl_tb.sv in Icarus and runs it in the bench frame against a behavioural array and comparator. The testbench holds each subset's signed sample at its top-plate opening, joins them, and answers every request by comparing y with the DAC value that up and dn imply. It flags any unknown output from 1 ns on, a sample switch closed with a reference step, a request outside the join, and a sign change while a subset tracks. The test compares every code, signs word and valid time with okeweave.ideal over every ordered pair of modes, starting from reset in each mode, and over the modes case table. The testbench reads the DAC value 1 ps after each request, once every output of that edge has settled in the zero-delay simulation.

tests/test_ctrl_equivalence.py runs the controller beside tests/ctrl_reference.sv, the earlier structure in which every output that changes on both edges is the XOR of two flops, on the same random inputs. The testbench (tests/ctrl_equivalence_tb.sv) drives 400 slots in the bench frame with random modes, decisions and resets, then 400 slots of 2 to 32 cycles with a reset every 25 slots or so, and compares all 43 outputs 1 ps after every clock edge and in the middle of every phase. It runs three seeds on the plain RTL and one on the kit cells with the kit's functional models, and requires no mismatch. A controller that never releases group 0 gives mismatches, which shows that the comparison sees the ports.

Logic bench
-----------

benches/logic_tb.sv runs the controller around the real-number model of the core (model/okeweave_model.sv) and checks it against its own ideal. benches/logic.py writes the model's parameter file for an ideal core (equal units, no parasitic, offset, noise, memory, residue or pedestal, and instant tracking), runs the testbench and the reset test on the RTL, synthesises the controller with the flow's own configuration (``make synth`` of the stock flow, in its own folder) and runs both again on 1_2_yosys.v with the kit's functional cell models. Every controller output reaches the model 0.7 ns after it changes. You run it with ``make logic`` or ``signoff sim signoff/okeweave.toml logic -j 2``.

The testbench keeps its own sign sequence, b(s + 16) = b(s) xor b(s + 2) xor b(s + 3) xor b(s + 5) from the bits of 16'hACE1, and places windows by the rule of the architecture's Controller section. It runs four segments, each from a reset.

======== ============================================= ==========================================================
Segment  Window modes after the reset                   Reset that ends it
======== ============================================= ==========================================================
1        0 0 1 0 2 0 3 1 1 2 1 3 2 2 3 3 0              in the next window (N = 4), its second slot, cycle 7
2        2 3 1 0                                        in the next window (N = 2), its converting slot, cycle 5
3        1 2 0                                          in the next window (N = 1), cycle 9, one cycle before its code
4        3 0 2 1                                        none
======== ============================================= ==========================================================

The first segment holds every ordered pair of modes, and the four segments start in each mode once. Each input sits at a code centre, and the samples of a window are chosen so that y lies at the centre of its code too, with codes 0 and 255 in turn. At every falling clk_bit edge the testbench compares valid, code and signs with its ideal, and in reset it also checks that every sample switch is open. A conversion that never arrives is a failure. It prints ``failures = N`` and ``checks = N``, and benches/logic.py fails when no check was made.

benches/reset_tb.sv applies rst_n before the first clock edge, while every flop is unknown, releases it at 30 ns and runs twelve slots with a mode change every three slots and a pseudo-random decision. It counts the unknown (x or z) bits of all 43 outputs 30 ps after the reset is applied and 0.5 ns after every clk_bit edge, and prints ``unknown_outputs = N``.

The bench prints failures and unknown_outputs as the worse of the two designs, and each design's own figures under their own names. One run of ``signoff sim signoff/okeweave.toml logic -j 2`` gave the figures below in 10 s (0.16 CPU-minutes).

===================== ======= ======== ========================
Design                Checks  Failures Unknown output bits
===================== ======= ======== ========================
RTL                   3489    0        0 of 17243
synthesised netlist   3489    0        0 of 17243
===================== ======= ======== ========================

The planted fault tests/faults/lfsr_tap.patch takes one feedback tap of the LFSR from bit 4 in place of bit 5. On a patched copy the logic bench reports 506 failures on the RTL and the netlist alike. tests/test_logic_bench.py checks that the reset test counts every unknown bit, that the bench fails a controller that never converts, and that missing or garbled figures stop the run.
