Controller
==========

okeweave_ctrl (rtl/okeweave_ctrl.sv) runs the slot frame, the pointer of the bit loop and the sign LFSR, and it registers the code. It is clocked by clk_bit. The comparisons themselves are decided in the macro: eight decision latches take the comparator's rails and step their DAC groups directly, and the controller only reads the held decisions dec[7:0] two cycles after the last comparison. No decision passes through the controller's own timing.

Every event on a falling edge comes from a falling-edge flop whose condition is registered as a flag on the rising edge before, so no half-cycle path holds a counter, an adder or a compare. Every output comes straight from a flop, through one gate on two flops of its own, or, for cmp_req, from the clock through one gate (see Output structure).

Ports
-----

All signals are active high except rst_n.

============ ===== ==============================================================
Port         Dir   Function
============ ===== ==============================================================
clk_bit      in    160 MHz bit clock
clk_sample   in    10 MHz slot clock, sampled on rising clk_bit edges
rst_n        in    asynchronous reset, active low, released through two flops
mode[1:0]    in    0: N = 1, 1: N = 2, 2: N = 4, 3: reserved (N = 1)
dec[7:0]     in    held decisions, dec[i] high when latch i took the rail of y above its threshold
code[7:0]    out   offset-binary code, 128 at y = 0+, code = dec read at cycle 10
valid        out   one clk_bit cycle per conversion
signs[3:0]   out   p(m, r) of the converted window, 1 for +1, bits r >= N are 0
top[3:0]     out   subset k's top plates held at VCM
sample[3:0]  out   subset k's bottom plates on its input bus
sign[3:0]    out   INP on subset k's P bus (p = +1)
join_en      out   subset top plates joined to the comparator nodes (the core's JOIN)
tc_reset     out   comparator nodes held at VCM
trim_step    out   comparator trim charge stepped
cmp_req      out   comparison request, passed to the comparator clock by the macro's request chain
arm[7:0]     out   one-hot pointer, arm[i] arms decision latch i
release      out   clears every decision latch and returns every group to VCM
============ ===== ==============================================================

release is a keyword of SystemVerilog, so the RTL declares the port as the escaped name ``\release`` and a module that instantiates the controller connects it as ``.\release (net)``. OpenROAD writes it back as a plain ``release`` in its netlists, which Icarus cannot read, so okeweave.logic.escaped_netlist escapes it in a copy before a gate-level run.

Operation
---------

The first clk_sample edge after reset arms the controller. That slot (slot -1) samples mode at its cycle 10 and sets up window 0, and slot 0 starts at the next clk_sample edge. A rising clk_bit edge at which clk_sample is high for the first time is cycle 0. The cycle counter then counts to 15 and holds there until the next slot edge, so a missing clk_sample edge never starts a slot.

================= ======================================================================
Cycle             Outputs
================= ======================================================================
0 rising          top[k] falls for the subsets that sample, tc_reset falls in a converting slot
0 falling         sample[k] falls for those subsets; in a converting slot join_en and trim_step rise and release falls
1 rising          arm[7] rises and cmp_req rises (converting slot)
1 to 8 falling    cmp_req falls
2 to 8 rising     the pointer moves to arm[6] .. arm[0] and cmp_req rises
9 rising          arm[0] falls, so the pointer is all low
10 rising         code = dec, valid rises for one cycle, signs of the window; the next window's mode is sampled and the LFSR steps
10 falling        release rises, join_en and trim_step fall, tc_reset rises
11 rising         sign[k] of the next window's subsets
11 falling        top[k] and sample[k] rise for those subsets, which track until their sampling instants
================= ======================================================================

The pointer is a shift register that takes a 1 at cycle 1 of a converting slot, so it is one-hot or all low at every edge and clears in reset. In reset release is high, the pointer and cmp_req are low, every sample switch is open, and code, valid and signs are 0.

The LFSR (x^16 + x^14 + x^13 + x^11 + 1, seed 16'hACE1, shifting toward bit 0) steps once per slot at cycle 10 from slot 0 on. At cycle 11 of the slot before a window, bit r of its state is the sign of the window's slot r.

mode must be steady from 3.125 ns before to 1 ns after the rising edge of cycle 10 at the clk_bit pin, the window that the datasheet gives.

Output structure
----------------

An output that changes on one edge comes straight from a flop. join_en and trim_step change only on falling edges, and each has a falling-edge flop that drives nothing but its port. release comes from a third copy of the same flop through an inverter, because the kit has no falling-edge flop with a set. The three copies take the flag holding_at_fall, which the rising edge before computes, and they carry the ``keep`` attribute so that synthesis does not merge them.

top[k] and tc_reset change on both edges and are one gate on a rising-edge flop and a falling-edge flop of their own. At every edge only one input of the gate moves, and the other input either passes the change or holds the output, so the output does not glitch.

======================== ====== ============================================== ==============================================
Output                   Gate   Rising-edge input                              Falling-edge input
======================== ====== ============================================== ==============================================
top[k], tc_reset         NOR2   top_cut_rise, tc_reset_cut_rise: set when the  top_cut_fall, tc_reset_cut_fall: follows the
                                switch opens at cycle 0, cleared once the      rising input, cleared when the switch closes
                                falling input has followed                     (cycle 11, cycle 10)
======================== ====== ============================================== ==============================================

cmp_req is clk_bit gated by the request window, ``cmp_req = clk_bit & request_window & rst_n``, so each request rises with a rising edge and falls with the next falling edge, and no flop lies in the path. request_window is a falling-edge flop. It opens at the falling edge of cycle 0 of a converting slot and closes at the falling edge of cycle 8, so the window moves only while clk_bit is low. The rising edge before each falling edge registers its next value (request_at_fall). rst_n gates the request as well, so that the request is low as soon as reset is applied, before the first clock edge has cleared the window. The window is closed whenever rst_n rises.

The window is set half a cycle ahead of each request, before clk_sample is sampled at the rising edge that sends it. A clk_sample edge that came less than nine cycles into a converting slot would therefore still let one request out at that edge. The slot frame places every clk_sample edge 16 cycles apart, and within it the request pulses are the same as those of a request flop on each edge.

In the routed controller the gate must sit on a leaf of the register clock tree. The flow's tree builder feeds it from a shorter branch of its own, and the request then leaves before the registers' clock. flow/post_cts.tcl moves it (Controller flow, section Settings).

Co-simulation
-------------

benches/cosim/okeweave_cosim.sv wraps the controller for ngspice's d_cosim with Icarus, and ``make rtl`` compiles it to build/rtl/okeweave_cosim.vvp. It has one input vector and two output vectors, because the shim in ngspice packs every port into one 32-bit word and hangs on a wider port. d_cosim maps a listed node vector MSB first and joins the ports in their declared order, so you list the nodes as follows.

=========== ==================================================================================
Vector      Nodes, first to last
=========== ==================================================================================
in[12:0]    rst_n, clk_bit, clk_sample, mode1, mode0, dec7..dec0
core[24:0]  top3..top0, sample3..sample0, sign3..sign0, join, tc_reset, trim_step, cmp_req,
            arm7..arm0, release
result      code7..code0, valid, signs3..signs0
=========== ==================================================================================

A deck instantiates it like this, with the bridges' delays set explicitly::

   adut [rst_n_d clk_bit_d clk_sample_d mode1_d mode0_d dec7_d dec6_d dec5_d dec4_d dec3_d dec2_d dec1_d dec0_d]
   + [top3 top2 top1 top0 sample3 sample2 sample1 sample0 sign3 sign2 sign1 sign0 join tc_reset
   +  trim_step cmp_req arm7 arm6 arm5 arm4 arm3 arm2 arm1 arm0 release
   +  code7 code6 code5 code4 code3 code2 code1 code0 valid signs3 signs2 signs1 signs0] null ctrl
   .model ctrl d_cosim simulation="ivlng" sim_args=["build/rtl/okeweave_cosim.vvp"] delay={tctrl}

Tests
-----

tests/test_ctrl.py compiles the controller with tests/ctrl_tb.sv in Icarus and runs it in the bench frame against a behavioural array, comparator and set of decision latches. The testbench holds each subset's signed sample at its top-plate opening, joins them, and answers every request by setting the armed latch to y against the DAC value that the set latches imply (latch i on group i - 1). release clears the latches. It flags any unknown output from 1 ns on, a pointer that is not one-hot, a pointer high while release is high or a subset tracks, a request outside the join or with release high, a reference step while a subset tracks, and a sign change while a subset tracks. The test compares every code, signs word and valid time with okeweave.ideal over every ordered pair of modes, starting from reset in each mode, over the modes case table and at the rails.

tests/test_dec_path.py elaborates the controller with Yosys and follows dec[7:0] through the netlist. It reaches exactly one register, code, and no output without one. A copy of the RTL in which dec[0] also steers the request shows a second register, which shows that the walk sees the logic.

tests/test_cosim.py runs the wrapper in ngspice through d_cosim on the modes case table, with dec7 held at one level and the other seven at the opposite level, and checks the code, the signs and the time of every output edge of window 0, the walk of the pointer included.

Logic bench
-----------

benches/logic_tb.sv runs the controller around the real-number model of the core (model/okeweave_model.sv), with its decision latches, and checks it against its own ideal. benches/logic.py writes the model's parameter file for an ideal core (equal units, no parasitic, offset, noise, memory, residue or pedestal, instant tracking, a 1 ns request chain and a 0.3 ns decision), runs the testbench and the reset test on the RTL, synthesises the controller with the flow's own configuration (``make synth`` of the stock flow, in its own folder) and runs both again on 1_2_yosys.v with the kit's functional cell models. Every controller output reaches the model 0.7 ns after it changes. You run it with ``make logic`` or ``signoff sim signoff/okeweave.toml logic -j 2``.

The testbench keeps its own sign sequence, b(s + 16) = b(s) xor b(s + 2) xor b(s + 3) xor b(s + 5) from the bits of 16'hACE1, and places windows by the rule of the architecture's Controller section. It runs four segments, each from a reset.

======== ============================================= ==========================================================
Segment  Window modes after the reset                   Reset that ends it
======== ============================================= ==========================================================
1        0 0 1 0 2 0 3 1 1 2 1 3 2 2 3 3 0              in the next window (N = 4), its second slot, cycle 7
2        2 3 1 0                                        in the next window (N = 2), its converting slot, cycle 5
3        1 2 0                                          in the next window (N = 1), cycle 9, one cycle before its code
4        3 0 2 1                                        none
======== ============================================= ==========================================================

Each input sits at a code centre, and the samples of a window are chosen so that y lies at the centre of its code too, with codes 0 and 255 in turn. At every falling clk_bit edge the testbench compares valid, code and signs with its ideal, and in reset it also checks that every sample switch is open. A conversion that never arrives is a failure. It prints ``failures = N`` and ``checks = N``, and benches/logic.py fails when no check was made.

benches/reset_tb.sv applies rst_n before the first clock edge, while every flop is unknown, releases it at 30 ns and runs twelve slots with a mode change every three slots and a pseudo-random dec. It counts the unknown (x or z) bits of all 37 outputs 30 ps after the reset is applied and 0.5 ns after every clk_bit edge, and prints ``unknown_outputs = N``.

One run of ``SIGNOFF_DIR=build/logic_try python3 benches/logic.py`` gave the figures below in 0.22 CPU-minutes.

===================== ======= ======== ========================
Design                Checks  Failures Unknown output bits
===================== ======= ======== ========================
RTL                   3489    0        0 of 14837
synthesised netlist   3489    0        0 of 14837
===================== ======= ======== ========================

The planted fault tests/faults/lfsr_tap.patch takes one feedback tap of the LFSR from bit 4 in place of bit 5. On a patched copy the same command reported 708 failures. tests/test_logic_bench.py checks that the reset test counts every unknown bit, that the bench fails a controller that never converts, that missing or garbled figures stop the run, and that the netlist copy escapes the release port and nothing else.
