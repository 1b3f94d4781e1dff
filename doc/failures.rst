Design failures
===============

Each entry gives what failed, its cause and the fix. Figures come from
schematic simulations unless an entry says otherwise.

Whole converter
---------------

Netlist expansion took longer than the simulation
   The first whole-converter deck spent 73 s expanding subcircuits and
   parameters before its first time step, and the expansion time grew with
   the square of the MOSFET count (3 s for 400 kit fets, 54 s for 1600).
   Every kit fet instance carries its own set of binned models. The unit
   bottom-plate switch held its own decode (28 fets, 42 instances). The
   decode moved into the driver bank, once per DAC group and once per
   subset, and the unit switch kept six fets.

Weight bench read 1.5 % of the expected step
   The bottom-plate drive returned to VCM before the top-plate switches
   opened, so almost no charge was sampled. The drive now holds until 2 ns
   after the sampling instant.

Simulation limited by the print step
   A whole-converter run of 250 ns took 427 s, because ``tran 20p`` caps the
   internal step at 20 ps. The decks now ask for a 1 ns print step, so the
   step follows the truncation error (126 s for the same window). Running at
   reltol = 1e-3 with KLU took convert_n1 from 24.8 to 7.5 minutes with the
   same eight codes.

Range-end codes lost to the comparator kick
   At fast, inputs within about 1 % of full scale lost one code at N = 1, and
   sums of full-scale samples at N = 4 came out 1.4 LSB from ideal. Each
   comparison kicked both comparator nodes up in common mode as the input
   pair's channels formed, by 23 mV (tt) and 45 mV (fast) at the decision
   instant. The bottom plates on VREFP followed the kick about three times as
   far as those on VREFN, because the PMOS reference switch had about five
   times the on-resistance of the NMOS one (switch_on at slow), so the kick
   left a differential error whose sign followed the DAC state. The kick bench
   read 0.10 LSB of it at slow, 0.36 LSB at tt and 0.58 LSB at fast, against
   0.1 LSB for injection and kickback in the code-error budget. The convert
   tables had stopped at 1.1 V, and the trim bench decides from a fresh
   operating point, so neither showed it. The VREFP and VREFN switches now
   have nearly equal on-resistance (PMOS W = 1.2 um, NMOS L = 0.7 um), so the
   kick stays common mode, and the convert tables hold windows within 2 LSB of
   both ends of the range. The kick bench now reads 0.006 LSB at tt, 0.001 LSB
   at slow and 0.038 LSB at fast, and convert_n1, convert_n2 and convert_n4
   keep every code within 0.71 LSB at all three corners, the range-end windows
   included.

Kick neutraliser cost trim range and power
   Two PMOS channels on the comparator nodes, inverted during reset and
   emptied by a clock inverter as the tail turned on, cancelled most of the
   kick. With a W = 2 um pull-down they emptied within 200 ps, while the input
   pair's channels were still forming, so the nodes dipped 45 mV before the
   decision and the kick bench still read 0.37 LSB at fast. A W = 0.5 um
   pull-down left 0.04 LSB at fast, but the channels added about 80 fF to each
   comparator node during reset. The trim bench forces its input there, so its
   range fell from 47.75 to 45.0 mV at tt, and the comparator took 47.4 uW
   against 30.4 uW (comparator_timing at tt). The neutraliser was removed, and
   the matched reference switches carry the fix alone.

Figures lost between transients
   The kick bench runs one transient a DAC state. Vectors made by ``let``
   belong to the plot of the analysis that was current, so the first state's
   figures were gone after the second transient. The bench keeps them in
   ``set`` variables.

Measures in a netlist were not vectors
   ``.meas`` lines in the netlist are not available to ``let`` in the
   control block, so the weight arithmetic failed. The measures moved into
   the control block as ``meas`` commands.

Switches and drivers
--------------------

Switch energy three times its share
   The per-unit decode with local break-before-make switched about 12 fF per
   unit at every sampling event and 9 fF at every reference step, 258 uW at
   tt against an 80 uW share for the drivers and boosted joins. Moving the
   decode into the driver bank removed it from the 510 unit switches.

Tracking limited by the top-plate switch
   The 1.2 V bottom-plate step kicks the top plate, and a W = 1 um top
   switch with about 1 V of gate drive at slow pulled it back to VCM only
   after 36.5 ns against 28 ns. The top switches are now W = 4 um.

Reference gates crowded the VCM enable at fast
   The 0.7 um VREFN switches put about five times the gate area on UPGg and
   DNGg, so those lines fell more slowly and the group VCM enable rose only
   6 ps after them at fast (switch_driver). The UPG and DNG inverters now
   have 1.8 and 1.6 times the group scale in n and p, and the smallest group
   gap at fast is 31 ps.

Request delay came out inverted
   The request delay chain had an odd number of inversions, so CMPCLK was
   the complement of CMP_REQ. The chain now has an even count.

Join conductance read low in the sweep
   The slow ramp's displacement current went through the sense source. Two
   sensed devices at +1 mV and -1 mV and the difference of their currents
   removed it.

Comparator
----------

Trim settled slowly through a shared mux
   A static sign mux in series with per-bit gates slowed the VREFP side, and
   a step read 2.7 mV against 3.2 mV. Each bit now has its own switches to
   the references.

Two-sided trim missed its range at fast
   With 1.16 um trim units the MIM edge term moved the ratio to the 2 um
   array units by about 5.5 %, so steps ran from 2.97 to 3.40 mV and the
   fast range was 44.5 mV against 45 mV. The trim now steps one side only,
   with 1.74 um units, and its steps run from 3.13 to 3.22 mV.

Input offset underestimated from four samples
   An LVT 8/0.35 input pair looked like 5 mV of sigma in four samples and
   gave 13 to 17 mV in sixteen, with offsets up to 39 mV. The pair is now
   16/0.7 (sigma 6 to 7.5 mV). A standard-Vt pair barely conducts at slow
   with a 0.6 V common mode, so it was not used.

Trim bench refresh too weak
   A W = 4 NMOS refresh switch reached only 2 mV of a 4.7 mV input in 1.8 ns
   at slow. The bench refresh is an LVT NMOS of W = 20.

Controller and co-simulation
----------------------------

Co-simulation hung on a wide port
   ngspice's Icarus shim packs each port into one 32-bit word, and a 43-bit
   output port made the simulation loop before 1 ns. The outputs are split
   into ports of at most 32 bits, in order.

Unknown-value check fired on known values
   In Icarus 13, ``$isunknown`` on a concatenation wider than 32 bits
   returned 1 with every bit known. The test bench reduces with XOR and
   compares with ``1'bx`` instead.

Test bench waited forever
   An unsigned ``$time`` was compared with a negative target, so the
   stimulus never advanced. The time is cast to a signed value first.

Comparator-node reset polarity
   A dual-edge output was first written with an inverted term that would
   have kept tc_reset closed. It was caught in reading before simulation.

Second run in one process lost the controller
   The ripple bench first ran its quiet and rippled transients in one ngspice
   process with ``alterparam`` and ``reset``. The second transient could not
   restart the co-simulated controller (its input and output counts read 0),
   so no conversion came out. benches/ripple.py now runs each transient in a
   process of its own.

VCD timescale changed between runs
   eprvcd wrote a 1 fs timescale in a short test and 1 ps in the first
   whole-converter run, and the reader refused the second. The reader now
   scales any timescale from 1 fs to 100 us.

Stimulus ended early
   filesource drops to zero after its last line. Stimulus files now run one
   slot past the bench's stop time.
