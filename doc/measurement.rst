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
