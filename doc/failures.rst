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

First comparison after the operating point read high
   In the trim bench the operating point left the comparator's output latch
   without a defined state, and the first comparison of a transient read
   high 0.65 mV below the trip point (code 0 at 1.62 V and 0 C, tt, sample 4).
   The ramp then began with a false high decision and the run stopped. The
   bench now sets ``.ic v(out)=0`` for the operating point.

Short refresh left memory between trim frames
   With 3 ns of refresh through the W = 4 NMOS at 1.62 V and 0 C, the trip
   points of the end codes moved by 0.25 mV against 5 ns and 8 ns. The trim
   frames now refresh for 5 ns, and the trim step and the clock fall before
   the refresh closes, so that their charge returns to the floating inputs
   first.

Trim runs outside sign-off drew another sample
   ngspice without the kit's HSPICE compatibility (``set ngbehavior=hsa``)
   read the models differently, and the same seed gave another mismatch
   sample. Code 0 of tt sample 4 at 1.62 V and 0 C read +4.6 mV against
   -3.8 mV with the kit's initialisation. The trim bench now refuses to run
   without that mode, and its ngspice test loads the kit's spinit.

Trim ramps swung between two windows
   At fast, 85 C and 1.98 V the comparator's decisions alternated over a
   band of about 0.7 mV (sample 6 of the fast corner read 1, 0, 1 from
   -3.36 mV in 0.5 mV steps), because a high decision raises the next trip
   point. A ramp that ended inside the band was moved by half its width and
   came back, and the run stopped after eight ramps. The bench now widens
   such a ramp on the open side until it holds the whole band, and the trip
   point is the centre of the band.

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
