Stimulus and measurement
========================

The okeweave package drives the whole-converter benches from case tables and turns their output into figures. Every time in it derives from the bench frame in okeweave.frame, which the decks must match.

Bench frame
-----------

The decks use these sources.

=========== =======================================================
Source      Value
=========== =======================================================
clk_bit     PULSE(0 vddd 0 100p 100p 3.025n 6.25n)
clk_sample  PULSE(0 vddd 46.875n 100p 100p 49.9n 100n)
rst_n       low until 10 ns, then high
=========== =======================================================

Slot s (slot -1 being the arming slot) then has its cycle 0 rising edge at T0(s) = 150.05 ns + s x 100 ns. A conversion's valid must rise in [T0 + 62.5 ns, T0 + 68.75 ns) of its window's converting slot.

Case tables
-----------

A case table tests/cases/NAME.csv holds one row a slot under the header ``slot,x,mode``. Lines starting with # are comments. The first row is slot -1, whose mode sets window 0's N and whose x is unused, and the slots follow without a gap. x is the differential input in volts, within +-1.2 V, and mode is the value of the mode pins (0 to 3). Every window whose converting slot lies inside the table is planned. scripts/make_cases.py writes the committed tables from fixed seeds.

The convert tables hold random staircases with some windows moved to within 2 LSB of either end of the range, where the held charge and the comparator kick matter most. The title line of each table names those windows. For such a window the script draws y from its own seed and gives every sample x = p y, with p from the LFSR, so the window's (1/N)-weighted sum is y whatever the signs. At N = 2 and N = 4 these are sums of full-scale samples.

Stimulus
--------

``make stimulus`` writes build/stimulus/NAME.src for ngspice's filesource from every case table. Its columns are time, INP, INN, MODE1 and MODE0, with INP = VCM + x/2 and INN = VCM - x/2. The mode columns are 0 or 1, so the deck scales them by vddd with amplscale. x_s is held from T0(s) - 58 ns to T0(s) + 40 ns with 2 ns ramps between slots. The mode of slot s is held from T0(s) - 18 ns to T0(s) + 81.8 ns with 0.2 ns ramps. The first line is a # comment, which filesource skips, and it gives the stop time T0(last slot + 1). Note that filesource drops every column to 0 after its last line, so the file runs one slot past the stop time.

Post scripts
------------

Every post script runs from the project root with SIGNOFF_DIR set to the run folder. It prints its progress and tables, then its figures as ``name = number``, and exits non-zero on any missing or garbled input.

======================================================== ====================================== ==========================================================
Command                                                  Reads                                  Figures
======================================================== ====================================== ==========================================================
``python3 -m okeweave.post codes tests/cases/NAME.csv``  $SIGNOFF_DIR/okeweave.vcd              conversions, planned, sign_errors, code_error_lsb
``python3 -m okeweave.post ripple tests/cases/NAME.csv`` okeweave.vcd and okeweave_ripple.vcd   code_error_lsb, ripple_code_error_lsb, sign_errors, code_shift_lsb
``python3 -m okeweave.post weights FILE``                a weights table                        weight_error_pct
``python3 -m okeweave.post power FILE``                  a power table                          analog_power_uw
======================================================== ====================================== ==========================================================

The VCD files come from ``eprvcd valid code7 code6 code5 code4 code3 code2 code1 code0 signs3 signs2 signs1 signs0 > okeweave.vcd``. A conversion is read at every rising edge of valid, after every change at that time stamp, and conversion m is matched to window m. The code error of a window is abs((code - 127.5) x LSB - y) / LSB, where y = (1/N) sum p x over the window's slots, and code_error_lsb is the largest. codes and ripple fail when a run holds fewer or more conversions than the case plans, or when a valid rises outside its converting slot. The code shift is the largest abs(code_a - code_b) between the two runs' conversions in order.

The weights and power tables are whitespace tables that the decks write, one record a line, with # starting a comment.

========= ===================================== ===================================
Table     Line                                  Content
========= ===================================== ===================================
weights   ``A 0.1234``                          subset (A to D, each exactly once) and its joined top-plate step in volts
power     ``VDDA 1.8 1.2e-5``                   pin, its voltage in volts and the average current into the macro in amperes, one line a pin
========= ===================================== ===================================

weight_error_pct is 100 x max abs(w_k - mean) / abs(mean) over the four subsets, and analog_power_uw is the sum of V x I over the pins in microwatts.

Trim search
-----------

The trim bench (``python3 benches/trim.py``, a command bench on the comparator) runs once for each corner, sample, supply and temperature. It writes one deck that includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST and drives it in a single ngspice process in pipe mode, so the run keeps one mismatch sample from the search to the measurement. The process is loaded at the run's supply and temperature. The search point (1.8 V and 27 C, with the corner's process) is reached with ``option temp`` and by altering the supply and the pulse levels, and the run's own point is reached the same way afterwards.

Each comparator input carries the joined array as the converter has it during a conversion. The bench instantiates cdac_array from $SIGNOFF_NETLIST (the extraction of the drawn array in sign-off) with TCP and TCN on the comparator's inputs, the top-plate switches and tc_reset open, and the joins closed by their own join_driver and join_bootstrap cells. Every bottom-plate node of a side is held at VCM through one 100 ohm resistor, and the TC wire loads of spice/cdac.sp sit on both inputs. That is about 1.6 pF a side, with the coupling between TCP and TCN that the extraction holds. The references come through 50 ohm, each rail drives 50 fF, and the trim inputs are held through 1 kohm. A W = 16 um NMOS refreshes each input from the differential source (100 ohm a side) in every frame, and 11 uV of a 30 mV change is left when the refresh opens at tt.

================= ========= =====================================================
Event             Time (ns) Action
================= ========= =====================================================
refresh opens     5.0       the inputs hold the ramp's level
trim_step rises   5.2       the trim charge steps onto the held inputs
clk rises         7.2       the comparator decides
decision read     9.45      OUT is compared with half the supply
end of frame      9.5       clk and trim_step fall while the inputs still float
refresh closes    9.7       the inputs track the source until 15.0 ns
================= ========= =====================================================

Every transient starts with a 10 ns lead-in in which the refresh is on and the clock is idle. JOIN rises 0.1 ns into it, so the charge that the joins share between TC and the top plates has settled before the first frame holds its level. The frame then repeats every 10 ns, its times counted from its own start, and all edges take 100 ps through 50 ohm. A ramp is one transient in which the differential input rises linearly, so that frame k holds level k of the ramp at its hold instant. A high decision means that the input lies above the trip point.

The search runs at the search point. A binary search on the code (five transients of one frame, each at 0 mV) finds the two codes on either side of the boundary where the decision turns high, because a positive code lowers the offset by one step. A ramp in 0.5 mV steps then measures the residual offset of each of the two codes, and the code whose residual is smaller in magnitude is chosen (on a tie, the one with less trim). When the decision at 0 mV is already high at code -15, or still low at code +15, the offset lies outside the trim range, and the end code is held with its residual.

At the run's point the bench measures the trip point with the chosen code in 0.25 mV steps, and with code 0 and both end codes in 0.5 mV steps. A run with mismatch skips the end codes and prints no trim_range_mv, because the trim range is judged on the runs without mismatch. Each ramp is placed from what is already measured. A ramp that starts high or ends low is run again, up to eight times in all. It is moved by its width when all its decisions agree, and widened by its width on the open side when they are mixed. A ramp that had to be coarser than its step (24 frames at most) is refined by a second ramp around its trip point.

The trip point of a ramp lies halfway between the last low and the first high decision. Where the decisions near the trip point are mixed, the trip point is the centre of the mixed band. The band comes from the comparator itself, because a high decision raises the trip point of the next one, by up to 0.7 mV at fast, 85 C and 1.98 V, so inputs inside the band give alternating decisions. The trip-point measure refuses a ramp that starts high or ends low, and the bench exits non-zero on a missing or garbled wrdata file, on any ngspice error, and when the comparator never changes its decision within eight ramps.

=================== ============================================================================
Figure              Meaning
=================== ============================================================================
trim_code           chosen code, -15 to 15 (sign on T4, magnitude on T3 to T0)
offset_untrimmed_mv trip point with code 0 at the run's point
offset_trimmed_mv   magnitude of the trip point with the chosen code at the run's point
offset_residual_mv  the same trip point with its sign
trim_range_mv       the smaller of abs(offset(+15) - offset(0)) and abs(offset(-15) - offset(0))
=================== ============================================================================

You need the kit's ngspice initialisation (``set ngbehavior=hsa``) in the .spiceinit that SPICE_USERINIT_DIR names, as the sign-off runs have it. The bench refuses to run without it, because the models then read differently and draw another mismatch sample.
