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

Kick followed the DAC state at the fs crossing
   With the VREFP switch at W = 1.2 um, the kick bench read 0.111 LSB at fs,
   1.62 V and 85 C (make crossed), over the 0.1 LSB share for injection and
   kickback. Slow PMOS with fast NMOS made the VREFP switch the slower of the
   pair there, while ss at 1.98 V and 0 C leaned the other way (-0.051 LSB).
   A 1.3 um switch made fs_1v62_85c worse (0.127 LSB). The switch is now
   1.1 um, and the kick bench reads 0.092 LSB at fs_1v62_85c, -0.081 LSB at
   ss_1v98_0c and within 0.04 LSB at every other crossing and corner.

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

Range-end codes at fast lost to the joins' channel charge
   After the join lift (MLF, W = 6 um) went into the bootstraps, convert_n4
   at fast read 254 and 2 for the windows at y = +1.19409 V and -1.18420 V,
   where 255 and 1 are ideal (code_error_lsb 0.87), on the schematic array
   as on the extracted one. Bisection on copies of the design first pointed
   at the lift, but removing it restored only the bottom end, and neither a
   bootstrap bottom plate precharged to TC nor a larger bootstrap capacitor
   helped (doc/attempts/range_end_fast.md). Saved waveforms showed the top
   window's last residue 0.36 LSB short at tt and 0.54 LSB short at fast,
   with no droop on the held plates. At N = 2 and 4 the held top plates sit
   up to 0.5 V from VCM when the joins close, so the joins' channels form at
   a level that follows the signal and change again as the conversion
   returns the comparator nodes to VCM. The joins are now W = 1 um, in the
   schematic and the layout. convert_n4 at fast reads 255 and 1 on the
   extraction, and codes_n1 and codes_n4 at slow, where the joins conduct
   least, keep 0.57 and 0.63 LSB.

Request delay chain swung past the rails
   The device_voltages run at fast (ff, 1.98 V, 85 C) found RQ1, RQ2 and
   CMPCLK_B of the long-channel request chain (L = 1.08 um) swinging from
   about -0.49 to 2.50 V, which put 2.50 V across MNRQ1's gate and source
   and MNRQ0's drain and source. At each edge the long devices moved their
   channel charge and gate-drain charge onto the small next-stage load. Each
   stage is now a minimum-length switch pair at the output with static-gate
   starving devices at the rails and MOS gate loads on the output. No chain
   device now sees more than 2.04 V in the device_voltages run. The delay
   holds 2.60 ns at slow and 1.595 V but tracks the corners more steeply
   than before (1.36 ns against 1.50 ns at fast). In a testbench of the
   chain alone its supply current at tt is 6 % higher.

Join bootstrap's bottom plate fell below VSS
   At turn-on the bootstrap capacitor's top plate charged the join gates
   while the bottom plate floated, so the bottom plate and MGT's gate fell
   to the junction clamp at about -0.6 V. MPU saw 2.60 V from drain to
   source and MPE 2.58 V from gate to source at fast, and the clamp's
   current came from the substrate. An NMOS from VDDA (MLF, W = 6 um) now
   lifts the join gates as the top plate is connected, and the bottom plate
   stays above -0.06 V in the switch_driver and device_voltages runs at
   fast. The smallest boost rose from 1.29 to 1.31 V at slow, and the charge
   taken from TC fell from 41 to 33 fC at slow and from 59 to 39 fC at fast.

Join gates kicked below VSS while JOIN was low
   With the bootstrap fixed, the device_voltages run showed both join gates
   at -0.15 V when top[3] opened. The drawn array's extraction has 5.4 fF
   from JOINP to TOPG3, and a W = 0.42 um cascode and pull-down in series
   held the gates. Both are now W = 2 um, and the join gates stay above
   -0.05 V. The rest of the kick belongs to the array's wiring.

Comparator
----------

Trim settled slowly through a shared mux
   A static sign mux in series with per-bit gates slowed the VREFP side, and
   a step read 2.7 mV against 3.2 mV. Each bit now has its own switches to
   the references.

Two-sided trim missed its range at fast
   With 1.16 um trim units the MIM edge term moved the ratio to the 2 um
   array units by about 5.5 %, so steps ran from 2.97 to 3.40 mV and the
   fast range was 44.5 mV against 45 mV. The trim then stepped one side
   only, by 0.6 V from VCM, with 1.74 um units, and its steps ran from 3.13
   to 3.22 mV on the trim bench's load of that time (see the next entry).

Trim range judged on a lighter load than the converter's
   The trim bench loaded each comparator input with 128 bare array units
   and 40 fF, and trim_range read 47.55, 47.55 and 46.55 mV at tt, slow and
   fast. In the converter the node also carries the top-plate switches, the
   joins and their bootstraps, the drawn array's straps and buses and the
   coupling between TCP and TCN, about 1.6 pF in all. The bench now
   instantiates that load, and the 1.74 um units covered only 41.55, 42.55
   and 41.55 mV. The trim capacitors now rest at VREFN and step the full
   1.2 V to VREFP, which doubles the charge of a unit, with 1.35 um units
   (1.3 um gave 45.55 mV at fast). The range is 51.95, 55.95 and 48.95 mV,
   and each comparator node carries about 40 fF less.

First frame of a trim ramp on the joined array read short
   The joins first closed 0.1 ns into the first frame, and the charge they
   shared between TC and the top plates had not settled when that frame's
   refresh opened, so 19.10 mV of a 20 mV level reached the comparator at
   slow and first frames near the end codes decided wrongly. A 10 ns
   lead-in with the refresh on and no clock now comes first (19.9993 mV of
   20 mV at slow).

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

XA and XB fell below VSS at the clock edge
   When CLK rises, the tail turns on and the input pair's channel forms
   within about 50 ps. The pair (16/0.7 um) drew its channel charge from XA
   and XB, which the W = 0.5 um resets could not hold, so both fell to the
   junction clamp at -0.55 V in the comparator_timing run at fast. That put
   2.62 V across MINM's drain and bulk and MLPB's source and bulk in the
   device_voltages run. The XA and XB resets are now W = 2 um and are
   released two inverter delays after the tail turns on, and the dip is
   50 mV in the comparator_timing run at fast and 110 mV in the
   device_voltages run. Wider resets alone, or a slower tail edge alone,
   left the dip at -0.52 V. The decision time at slow and 1.595 V went from
   1.13 to 1.16 ns, and the trim range fell by one 0.25 mV measurement step
   at every corner (48.0, 47.5 and 46.75 mV at slow, tt and fast). Over the
   16 mismatch samples of the trim bench at fast and the four supply and
   temperature ends, the sigma of the untrimmed offset ranges from 6.2 to
   8.0 mV, against 6.2 to 7.6 mV before. The comparator's power at tt rose
   from 30.4 to 34.1 uW, because the tail conducts into the resets during
   the delay.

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

Controller setup and request skew missed in the flow
   The first routed controller missed flow_setup by 1.28 ns at ss_n40C_1v60
   (a half-cycle path from the cycle counter into the request's falling-edge
   flop, XOR outputs with a gate after them, and the decision through an
   input buffer and an enable multiplexer) and flow_hold by 0.88 ns (the
   request leaving ahead of the steps). Falling-edge events are now flags
   registered on the rising edge before, each output that changes on both
   edges is one gate on flops of its own, and the SAR bits are kit cells with
   the decision pin beside them. Seven flow runs are recorded in
   doc/attempts/flow_setup.md and doc/attempts/flow_hold.md. The committed
   controller misses the decision capture by 0.74 ns at slow: the decision
   leaves 0.25 ns before the capturing edge, a flop's setup alone is 0.33 to
   0.39 ns, and a later capture clock would make up and dn late by the same
   amount. The request still leaves up to 0.34 ns ahead of the steps at slow,
   because the 5 % derate spreads the whole launch path, clock tree
   included. Both rows stay in signoff/pending with these figures.

Falling-edge output delays removed by a later minimum
   In the flow's SDC a ``set_output_delay -min 0`` without ``-add_delay``
   came after the falling-edge maximum delays and removed them, so outputs
   launched by a rising edge were held to the next rising edge only. The
   falling-edge delays are now set last, and the outputs figure of the first
   routed database went from +0.018 to -0.468 ns at slow when read again.

Flow's activity run lost its clocks
   When the model testbenches and the reset test moved to one shared clock
   module (model/bench_clocks.sv), the flow script still compiled the reset
   test without it for its power activity, and the flow bench stopped with
   "Unknown module type: bench_clocks" in a clean-clone run. The flow script
   now compiles the shared module with the reset test.

Drawn array
-----------

Figures in this section come from Magic's extraction of the drawn array and
from the two DRC decks of ``signoff run signoff/cdac_array.toml``.

Top cell renamed by its save path
   The first script saved build/layout/cdac_array.mag before writing the GDS.
   Magic renamed the cell to its path, so the GDS had no cell cdac_array and
   signoff refused it. The script now writes only the GDS.

448 DRC errors in the first switch row and channel
   The gate contacts had 0.05 um of poly around the licon (licon.8a asks
   0.08 um in one direction). The met1 strips ended flush with their via1 at
   the lines (via.5a), and the met2 tracks ended flush with their via1 on the
   channel buses (met2.5). The poly pads, strip ends and track ends now
   extend past their vias.

Wide shield too close to the dummies' contacts
   One VCM shield of 3.2 um over the facing free halves of the B and C
   columns reached the north dummy row. There it was wide metal within
   0.4 um of the narrow straps and the dummies' pads (met4.5a, met4.5b).
   The shields now end 0.5 um below the north dummy row.

Shield biased the weights of two subsets
   With a shield only at the B|C boundaries, the extraction gave the B and C
   straps 11.45 fF over their own plates against 13.69 fF for A and D,
   because the shield took the strap's field over the free half. That reads
   as 0.7 % less weight for B and C, 0.36 % from the mean, before mismatch.
   It is an extraction artefact, since in silicon the capm lies between a
   strap and its own plate. The contact halves now alternate so that every
   column's free half faces another free half under a shield, and every
   subset reads 11.45 fF.

Wrong-slot coupling between top plates
   The first plan had full-width contacts, straps over whole columns and the
   eight buses in one group. That gave 7.9 fF from TPB to TPC, whose columns
   are neighbours at the B|C boundary and sample in different slots at
   N = 2, and 2.3 fF from TNB to TNC on adjacent buses. At about 0.1 LSB per
   femtofarad that is about 1 LSB. The fixes are contacts on one half with
   shields over the free halves, the C and D buses nearest the array with a
   VCM bus between them and the A and B buses, the A and B switches at the
   outer gaps so that only four risers cross buses of the other slot, and
   0.3 um buses at the crossings. The largest wrong-slot coupling is now
   0.26 fF, and the total is 2.4 fF over both sides.

TCN next to a gate line
   With the lines in the order VCM TCP TCN TOPG0, TCN had 4.9 fF to TOPG0 and
   TCP almost none. top[0] opens as tc_reset opens, so its edge would have
   put an offset of about 0.7 LSB on TCN alone. TCP and TCN now each run
   between two VCM lines, below the gate lines.

LVS short of TCN to VCM
   The met1 tie between the three VCM lines, at the east end of the lines,
   landed on the TC strip of the last join slice. The lines now end one gap
   further east.

Join gate beside the TC strip
   The join's gate strip ran 0.16 um from its TC strip all the way to the
   lines. The TCN line is higher, so its strip ran further, and JOINN put
   2.39 fF on TCN against 1.88 fF from JOINP on TCP. The gate strip now steps
   0.9 um away above the device. The couplings are 1.16 and 0.97 fF.

Weights bench joins driven from VDD
   The bench drove the join gates with VDD, so at slow a top plate near
   1.09 V left a join barely on, and 7 of 60 schematic runs missed 0.8 %. The
   joins are now driven as the bootstrap does it, 0.8·VDDA above their own TC
   through 10 kohm. The schematic's worst reading at slow is 0.069 %.

Schematic fault no longer reached the benches
   Once signoff/okeweave.toml gave cdac_array its layout key, the benches
   simulated the extraction, and the planted fault dummy_at_vcm, which
   patched only the schematic, read 0.002 % where it must fail. Its patch now
   makes the same change in the layout script too: the unit's plate goes up
   to the VCM shield by a via3, and the via2 to its track is left out. The
   patched copy passes DRC and LVS, and the fault reads 2.36 % at tt.

Range-end codes lost to the top-plate buses at N = 4
   On the extracted array, convert_n4 read 254 and 2 for the windows at y =
   +1.19409 V and -1.18420 V, where the schematic array reads the ideal 255
   and 1 (code_error_lsb 0.87 against 0.37 at tt). That is a gain about 0.3 %
   low. The buses of A and B, and those of C and D, ran side by side in the
   order TPA TPB TNA TNB, which coupled TNA to TNB by 3.9 fF, TPA to TPB by
   3.0 fF and TNC to TND by 1.5 fF. The buses had been placed for N = 2, where
   those pairs sample in the same slot. At N = 4 every subset samples in its
   own slot. A's top plate moves when its bottom plates return to VCM, while
   B's is still held at VCM, so B keeps a charge against A's sample and the
   range ends move toward the centre. The couplings between the P and N top
   plates of one subset (5 to 5.6 fF) were the other large terms. They are
   taken at one instant and only load the difference. Runs of convert_n4 at tt
   on edited copies of the extraction, each named by a scratch configuration
   in place of the layout key, showed it. The unedited copy reads 254 and 2.
   With all 28 top-to-top capacitors removed, and with only the 24 between
   different subsets removed, the range-end windows read 255 and 1, and both
   runs gave the same four codes. The charges that the couplings left on the
   top plates, taken from the simulated top-plate voltages, come to 0.24 LSB
   toward the centre at both range ends, mostly on side N. The buses now lie
   in pairs, the P and N bus of one subset side by side, with a VCM bus
   between each pair and the next (D, C, B and A from the array outwards), and
   the cell is 2 um taller. No coupling between top plates of different
   subsets is above 0.73 fF, and the bound of the cross-slot coupling with the
   sides' signs is 0.13 LSB at N = 4. On the extraction, convert_n4 now reads
   255 and 1 at the range ends at tt and slow. Its code_error_lsb of 0.63
   there comes from window 0 (y = -0.18630 V, 107 for 108), which reads the
   same in both runs without the top-plate couplings. At fast the range ends
   read 254 and 2 (0.87), as they do on the schematic array and on the
   extraction without any coupling between top plates of different subsets, so
   that loss does not come from the array. convert_n2 reads 0.62 at tt and
   slow and 0.70 at fast, the same as before the change at tt. The range ends
   keep little margin on the extraction. On the changed layout at tt, removing
   the capacitance from each top plate to VCM and VSS (17 to 23 fF a plate)
   brings back 254 and 2, and removing the straps over their own plates (the
   extraction artefact) gives 255 and 2. Capacitance to a fixed node, or to a
   node that both samples and switches, should cancel from the gain, so a part
   of the range-end error that follows the top plates' total capacitance is
   not explained yet. Removing the couplings to the gate lines, or giving the
   array's switches the schematic's junction areas, moved no code.

Model and its block benches
---------------------------

Settling bench overshoot refused by the model
   At slow the settling bench measured the largest DAC step 0.58 % past its
   final value, and the model refused a negative settle_residue. A negative
   share is a real measurement, so the model now takes values from -1 to 1
   and treats a negative one as overshoot.

Comparator memory measured from too far away
   The first memory bench forced the previous decision from +-20 mV, and
   about 6 % of that level was left on the comparator inputs after the 5 ns
   refresh, a 1.2 mV shift at slow. The bench now forces it from +-2 mV
   around the trip point, which resolves memory to about 0.1 mV.

Repeated stimulus breakpoints
   The first agreement stimulus held repeated time lines, which ngspice
   accepted and the model refused. Breakpoints within 1 fs of each other are
   now written once, and every earlier stimulus file is unchanged.


Bit loop in the macro
---------------------

Co-simulation core vector one bit short
   The controller's core output was declared 24 bits wide for a list of 25
   signals. Icarus cut top[3] without a warning, and every core pin in
   ngspice moved by one place. The vector is 25 bits wide, and the
   co-simulation test checks every output edge and the pointer's walk.

Icarus read a carriage return as a plain letter
   The model's parameter reader stripped a trailing ``"\r"``, which Icarus
   takes as ``r``, so the name request_delay lost its first letter. The
   reader compares the carriage return by its code, 8'd13.

release in the routed netlist
   OpenROAD writes the port release unescaped, and release is a keyword in
   SystemVerilog, so Icarus could not read the routed netlist. The activity
   run escapes it in a copy of the netlist.

OpenSTA crashed on a false path through a net
   ``set_false_path -through`` the synchronised reset net stopped OpenSTA with
   signal 11 at floorplan. The exception was dropped, because OpenSTA does not
   time the clear-to-Q arcs by default.

Outputs missed 0.4 ns at fast
   The flow repaired its outputs against the slow corner's 1.5 ns, and at
   ff_n40C_1v95 the request (clock tree, a flop with reset and an XOR) missed
   tctrl = 0.4 ns by 0.03 ns. The request is now the bit clock gated by a
   window flop that changes while the clock is low, and join, trim step and
   release each come from a flop of their own.

Gated request unknown before the first clock edge
   The first gated request went from 0 to X when the clock rose before any
   edge had reset the window flop. The asynchronous reset also gates the
   request.

Clock tree fed the request gate from a branch of its own
   Clock tree synthesis treated the request gate as a macro sink and drove it
   two buffers deep against three for the registers, so the request left
   0.05 ns before the registers' clock and failed hold. The flow moves the
   gate's clock input onto the nearest register leaf after CTS.

Decision latch did not set at slow
   The first latch held its state with ratioed keepers, and its three-PMOS
   set stack could not overpower the keeper NMOS at ss and 0 C. The hold
   gates are fully complementary, so a set never fights a keeper.

Comparator reset late at slow
   The rails were low 6.34 ns after the edge at slow against the 5.9 ns of
   the loop budget. The request chain took 1.09 ns with the real clock load,
   and the rail reset took 0.57 ns through the latch reset and the buffers.
   A wider starving PMOS, a stronger chain driver and wider reset and
   pull-down devices brought it to 6.05 ns.

First comparison at slow saw the bottom plates on their way to VCM
   With the sample late and the request early, an N = 2 window with halves of
   +1.1 V and -1.2 V came out at code 128, because TC was 350 mV from its
   final value when the first comparison fired. The subset VCM enable rose
   in 1.5 ns behind two 1.68 um PMOS in series, and the bottom plates
   floated and followed their top plates until it did. Widening the series
   PMOS to 6 um brought the code back, but the first firing still read
   0.97 LSB from settled at slow, because the top plates of the four subsets
   then had less than 1 ns to share their charge through the joins (a time
   constant near 0.7 ns) while the join gates' boost was still rising. The
   subset decode's SGB pull-up, SG pull-down and CMS PMOS are wider again
   (8, 5 and 16 um), and the join bootstrap has a 12 by 12 um capacitor and a
   2 um MGT, which gives 0.10 LSB at the first firing. A wider MIN made it
   worse (1.01 LSB), because its gate loads the join gates and lowers the
   boost. The wider CMS PMOS leaves the sample gate's turn-on 6 ps ahead of
   the VCM switch's turn-off at fast, which is still open.

Settling referred to the first firing
   The loop bench first took the charge that the top plates lose in one
   conversion from the first firing's difference to the reference. At slow
   the first firing was itself 0.97 LSB from settled, so every later firing
   read 0.97 LSB. Every firing is now compared with the reference directly,
   and the later firings agree with it to 0.002 LSB.

Latch release fought its hold NMOS
   With an inverted RELEASE on a PMOS reset, a minimum hold NMOS beat the
   reset at every corner and the two fought for as long as RELEASE was high.
   Returning the hold NMOS to RELEASE alone lifted the hold node only to a
   threshold below VDDA, so a release took up to 7 ns at tt and never
   finished at slow. The hold NMOS returns to RELEASE and an NMOS on the
   output pulls UP or DN low, so both push the same way.

Request chain slowed the comparator's reset
   The chain starved the falling clock edge as much as the rising one, so the
   rails were low only 6.05 ns after the edge at slow. Only the edges that
   lead to the rising comparator clock are starved now, and the rails are
   low at 5.66 ns.

Settling read inside the comparator's own kick
   The loop bench first read TC at the comparator clock's midpoint. With the
   latch's chain, whose rising edge is slower, the comparator had started to
   kick TC there, and the MSB step read 0.21 LSB at tt against a reference
   whose clock rose the same way but later in its settled cycle. TC is now
   read where the clock starts to rise, and the same firing reads 0.013 LSB.

Model block benches on the old comparator ports
   The capacitance and integration-window decks of the model's block benches
   still instantiated the comparator with its held output, and the settling
   deck did not include the switch bank's SPICE, so none of them ran on the
   new cells. They use the rail ports now, the window ends on the comparator's
   regenerative nodes, and the settling deck includes spice/switch_driver.sp.

Timing bench without the core's loads
   The model's timing bench drove an unloaded comparator clock and 20 fF
   rails, while the core hangs eight latches and its wire loads on them. The
   request delay read 66 ps short and the decision time 64 ps short at tt.
   The deck now loads the clock and rails as the core does.

Trim ramps missed a trip point that moved with the last decision
   In the clean-clone run of the bit-loop change, sample 11 at fast, 1.98 V
   and 85 C failed its search. A ramp of all low decisions up to 1.77 mV was
   moved up by its width less a step, the next ramp from 1.52 mV decided high
   at once, and the two alternated for eight ramps. After a low decision the
   trip point sat above 1.77 mV, and a fresh transient tripped below 1.52 mV.
   Two overlapping ramps that miss on opposite sides are now joined into one,
   which found the trip point at 1.90 mV.
