Design review
=============

The architecture was reviewed before design work by reading and hand calculation. Each
finding below was worked through with its failing case, and the architecture was changed
to the fix shown. No limit was eased. The last column names the test or run that
covers the line.

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 30 24

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 1
     - serious
     - Window set-up came before its mode was read. Going from N = 1 to N = 2
       left the join closed, so x4 was lost and subsets C and D tracked with the
       wrong sign (up to 192 LSB off). A zeroed sign register after reset
       inverted slot 0 at N = 1.
     - Mode is sampled at cycle 10 of the converting slot and sets up the next
       window. In reset the sample switches are open, and the first clk_sample
       edge after release arms the controller.
     - modes bench (row function_typical) and the controller test in
       tests/test_ctrl.py, with every mode change, mode 3 and the first window
       after reset.
   * - 2
     - moderate
     - The ideal was written with p(m, r) = b(mN + r), which is wrong once N has
       changed, so a correct circuit failed its bench.
     - Windows are counted by slot: s(m+1) = s(m) + N(m).
     - Unit tests of the ideal calculator with a mode change (tests/test_ideal.py);
       modes bench.
   * - 3
     - serious
     - The bit loop gave the DAC half a cycle less the controller's
       clock-to-output delay, which left the MSB step 0.6 to 1.2 LSB from final.
       Zero-delay co-simulation hid it.
     - Every bit is one full cycle. The request leaves with the step and the
       macro delays it by the settle time. Every co-simulation bridge waits the
       corner's tctrl.
     - convert_n1, convert_n2 and convert_n4 at slow with tctrl = 1.5 ns;
       flow_setup, whose SDC holds every output to tctrl of its own launching
       edge. The routed controller of the bit-loop change meets it with
       0.046 ns to spare at fast (doc/flow.md).
   * - 4
     - serious
     - Offset becomes pseudo-random noise at N = 1 once the sign is applied. With
       5 mV of offset the model gives 42.6 dB against 43 dB.
     - Reconstruction is p (code - 127.5) LSB, and the offset budget is 3 mV
       worst, held in the SNDR budget.
     - The sndr bench on the model, which reconstructs p (code - 127.5) LSB,
       with tests of the measure on a known offset and a swapped sign
       (tests/test_sndr.py).
   * - 5
     - serious
     - A load-capacitor trim in a PMOS-input StrongARM scales with the pair's
       overdrive, so a trim set at 27 C and 1.8 V keeps 0.4 to 1.8 times its
       value over supply and temperature.
     - The trim is charge on the comparator nodes from binary MIM capacitors
       stepped between the references, so it is a capacitor ratio times the
       reference.
     - trim bench, which searches the code at 1.8 V and 27 C and holds it
       (row offset_trimmed at both supply ends and both temperature ends of
       every corner, offset_untrimmed over the same points, trim_range at
       every corner).
   * - 6
     - serious
     - Standard-Vt thresholds at ss and 0 C add up to about 1.60 V, so a
       standard transmission gate has a dead band near 0.9 V at 1.595 V.
     - Driven bottom-plate switches are LVT. Top-plate switches are standard
       NMOS at VCM, and the join is a gate-boosted standard NMOS.
     - switch_on bench at slow and 1.595 V (doc/switch_on.csv and
       doc/plots/switch_on.png); convert_n1 at slow.
   * - 7
     - moderate
     - In the ripple trough at slow VDDA falls to 1.595 V, and a half-resolved
       decision between two bridge thresholds reads as X in co-simulation.
     - Slow budgets are set at 1.595 V, and the decision bridge has one
       threshold.
     - ripple bench at slow.
   * - 8
     - moderate
     - The planned benches came to 29 to 36 minutes on 8 cores, over the
       30-minute aim.
     - Shorter benches (now 4, 3 and 2 windows, four ripple slots and seven
       windows in the modes bench) and a re-budget from the measured rate.
     - Bench CPU times in the README; CI time of every landing.
   * - 9
     - moderate
     - A 2.000 MHz tone at 10 MS/s repeats every five samples, so an ideal
       quantiser reads 45.4 to 56.8 dB by phase.
     - 819 cycles in 4096 samples (1.9995 MHz).
     - The sndr bench; the SNDR measure's test on an ideal 8-bit quantiser
       (tests/test_sndr.py).

A second reading of the architecture added the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 30 24

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 10
     - serious
     - A late decision fed to separate flops for up, dn and the code bit can
       be read as 1 by one and 0 by another, so the code disagrees with the
       DAC step, or up and dn short VREFP to VREFN. Co-simulation gives every
       flop the same value and hides it.
     - Each decision is captured by the one SAR bit flop that the cycle
       enables, and up, dn and the code bit are all derived from that flop.
     - tests/test_decision_capture.py checks on the elaborated controller that
       the decision reaches only the SAR register and no output port.
   * - 11
     - serious
     - tctrl bounds only the latest output, so the request may leave 0.9 ns
       ahead of the MSB step at slow and the DAC gets 1.3 ns of its 2.2 ns.
       Equal bridge delays and positive flow slack hide it.
     - The request delay covers 0.1 ns of skew (2.6 ns at slow), and the
       co-simulation bridge of cmp_req leaves 0.1 ns ahead of the others.
     - convert_n1, convert_n2 and convert_n4 at every corner with the skewed
       bridge; the flow report's skew check (flow_hold, tests/test_flow_skew.py).
       The routed controller's request leaves up to 0.34 ns ahead at slow
       (doc/flow.md).
   * - 12
     - serious
     - Nothing checks that a decision arriving late in the cycle is still
       captured. The RTL has no setup time, and a generic input delay in the
       flow shows ample slack.
     - The co-simulation bridge of the decision waits 0.25 ns, so a decision
       later than 6.0 ns after the edge misses its capture.
     - convert_n1, convert_n2 and convert_n4 at slow; flow_setup, whose SDC
       gives the decision 6.0 ns. The routed controller misses its capture by
       0.74 ns at slow (doc/flow.md).
   * - 13
     - serious
     - A fixed 3 mV offset in the sndr bench is smaller than the trimmed
       offset that the trim row allows (up to 4.8 mV), which gives 42.7 dB
       while the bench reports about 45 dB.
     - The sndr bench must use the largest trimmed offset measured at the same
       corner, and the trim search must pick the nearest code.
     - The trim bench picks the nearest code (tests/test_trim.py). The sndr
       bench runs the same search over the 16 samples and four supply and
       temperature ends of its corner and takes the largest trimmed offset
       (tests/test_trim_bench.py checks it against the trim bench's run).

The first converter that landed was then run at typical, slow and fast on a
range-end stimulus that its own benches did not use, and the architecture's new
sections (drawn array, model, one-sided trim) were read against the
specification. That round added the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 30 24

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 14
     - serious
     - At fast, inputs within about 1 % of full scale lost one code at N = 1,
       and N = 4 sums of full-scale samples came out 1.4 LSB from ideal. The
       comparator's common-mode kick at each CMPCLK edge reached the bottom
       plates, which follow it further through the VREFP switches than through
       the VREFN switches, so about 0.6 LSB of differential error followed the
       DAC state.
     - The VREFP and VREFN bottom-plate switches are matched in
       on-resistance, so the bottom plates of both sides follow the kick
       alike and it stays common mode. The group gate drivers were
       strengthened to keep their break-before-make gap.
     - kick bench (comparator on the joined array in both DAC states) at every
       corner; convert_n1, convert_n2 and convert_n4 with windows within
       2 LSB of both ends of the range.
   * - 15
     - serious
     - Magic's extraction of cap_mim_m3_1 has no capm plate, so a met4 strap
       over another unit reads as coupling to that unit's bottom plate, and
       coupling from one subset's bottom plate to another's floating top plate
       (about 0.1 LSB per fF at N = 2) is neither shown nor bounded by the
       extracted benches.
     - The coupling is bounded by hand from the layout's dimensions, one unit
       is extracted with and without a crossing strap, and straps cross only
       units of the subset that samples in the same slot at N = 2.
     - Hand bound in the array guide (doc/cdac_array.md); codes_n2 and
       codes_n4 on the extracted array.
   * - 16
     - moderate
     - The code-error budget had no share for subset weights, and the
       specification's 0.8 % weight limit alone allows 0.96 LSB at N = 2.
     - A 0.3 LSB share for weights and cross-subset coupling, taken from
       settling and droop.
     - subset_weights over 20 samples at every corner (both configurations);
       codes_n2 and codes_n4 at every corner.
   * - 17
     - serious
     - A model without the input and sample gates reads about 45 dB whatever
       the transistors do, and an agreement bench on steady inputs cannot show
       a tracking error.
     - The model stores each sample through a fitted tracking constant and
       pedestal, and the agreement stimulus includes a stretch of a 2 MHz sine.
     - sndr and agreement at every corner (eight N = 2 windows, four of them
       on a 2 MHz sine); the tracking fit against its bench points
       (tests/test_blocks.py).
   * - 18
     - moderate
     - The first routing plan could not be drawn: tiles of one unit of each
       subset make every top-plate net a set of islands, capm.11 needs about
       5 um of pitch for a met3 track, and identical tiles put the subsets'
       centroids a pitch apart.
     - Mirrored quads, bottom-plate nodes on met2 and met1 under the units
       with via2 outside the capm, and top-plate crossings only within a half.
     - DRC and LVS of the array's own configuration (signoff/cdac_array.toml);
       subset_weights on the extraction.
   * - 19
     - moderate
     - Benches share no results, so a trim search inside every model bench
       would bring CI to about 270 CPU-minutes.
     - The agreement run uses no mismatch and trim code 0, and a search
       measures each trip point inside one transient.
     - trim bench (offset_trimmed at every corner); the agreement bench takes
       the nominal offset from one comparator run, and only sndr searches;
       bench CPU times and the CI total in the README.

The landed converter was then read as netlists and waveforms and rerun from a
clean clone on a second host, and the controller's two open timing rows led to
a new bit loop: eight decision latches in the macro take the comparator's rails
and step their groups, and the controller only sequences. The changed
architecture was read against the specification once more. That round added the
cases below. Lines whose part is not built yet say so.

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 30 24

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 20
     - serious
     - The controller captured each decision at the edge that launched the
       next step. At ss_n40C_1v60 with the 5 % derate the analog side left
       0.25 ns of the cycle against about 0.99 ns that a capture needs, so
       flow_setup read -0.74 ns and the request lead -0.24 ns.
     - Eight decision latches in the macro, armed by a one-hot pointer and set
       by the comparator's rails, step their groups directly. The controller
       reads dec[7:0] as a two-cycle path and has no decision in its timing
       loop.
     - flow_setup, flow_hold and flow_route at ss_n40C_1v60, ss_100C_1v60 and
       ff_n40C_1v95 (flow bench); the loop bench at every corner.
   * - 21
     - serious
     - With the request no longer waiting for the DAC, the first comparison
       fired 0.5 ns after the bottom plates began their move to VCM, and an
       N = 2 window with halves of +1.1 V and -1.2 V came out at code 128,
       5.8 LSB off.
     - The bottom plates move to VCM at cycle 0 falling, through the subset
       decode's break-before-make, a cycle before the first comparison.
     - loop bench, row loop_opposed_halves, with the request early and the
       sample late and the reverse; codes_n2 and codes_n4.
   * - 22
     - moderate
     - The pointer and the request leave the controller independently within
       tctrl. With the request early and the arm late, an edge-set latch
       misses a decision that came before its arm and defaults to dn.
     - The latch sets while arm, the comparator clock and a rail are high
       together, so a rail that rose first is still taken.
     - loop bench, row loop_overlap, at both ends of the spread; latch bench
       (rail_before_arm).
   * - 23
     - serious
     - At slow the comparator fired while the DAC was 0.29 to 0.42 LSB from
       settled after the MSB step, and the settle bench had shorted the top
       plates and checked one side of the band.
     - The latch-driven step has about 4.4 ns to settle at slow, and settling
       is measured at every firing with the top plates free and a two-sided
       band.
     - loop bench, row loop_settling, against a slow reference conversion of
       the same sample; switch_settle bench on the extracted array.
   * - 24
     - serious
     - The model's tracking constant was a quadratic fit that missed the slow
       corner's peak by 0.88 ns, worth 0.6 dB of SNDR.
     - The model interpolates the tracking bench's own points. The change to
       the input and sample gates that brings the sampling distortion to
       1.5 mV is not built yet.
     - sndr at every corner; the table test in tests/test_blocks.py. The gate
       change is not built yet.
   * - 25
     - moderate
     - The SNDR budget took 3.5 mV of offset at the input, but the trimmed
       offset referred through about 300 fF of other capacitance on each
       comparator node is about 4.7 mV.
     - Not built yet: less capacitance on the comparator nodes or less drift,
       and the referred offset printed by the model bench.
     - Not built yet.
   * - 26
     - moderate
     - The comparator's noise estimate held only the input pair and the tail,
       and left out the latch and reset devices.
     - Not built yet: every device of the input pair, latch and reset in the
       estimate, with each group's share printed.
     - Not built yet.
   * - 27
     - moderate
     - The agreement bench could not tell the model from an ideal quantiser,
       and the model sampled 0.7 ns earlier than the transistors.
     - Not built yet: at least twelve windows near code transitions, one
       mismatch sample at its trim code, the sampling delay as a parameter and
       the ideal quantiser's figure printed beside.
     - Not built yet.
   * - 28
     - moderate
     - The echo traces were made of the dictionary's own atoms, so ideal codes
       and the model both gave NCC 1.000.
     - Not built yet: off-grid speckle traces, NCC and NRMSE at N = 2 and
       N = 4 with the ideal-code figure beside.
     - Not built yet.
   * - 29
     - moderate
     - A sine bench clock gave the simulator no breakpoint at its crossings,
       so every controller output left 0 to 0.23 ns later than tctrl.
     - The bench clock is a pulse with a breakpoint at every edge.
     - Every whole-converter bench prints clock_to_pin_ns, the delay from the
       launching clock edge to the first request at the macro pin.
   * - 30
     - moderate
     - The reference pins relied on bench decoupling that neither the macro
       nor the datasheet named.
     - Not built yet: the datasheet states each pin's decoupling and bond
       inductance, and the benches use them.
     - Not built yet.
   * - 31
     - moderate
     - Break-before-make at the return to VCM left the bottom plates floating,
       so they fell to -0.17 V and stressed the off PMOS of the bottom
       switches. The device-voltage check also left out gate to bulk.
     - The return to VCM is make-before-break, with the group's CM decode
       taken from up and dn alone. The gate-to-bulk check is not built yet.
     - group decode in the switch_driver bench; the device_voltages run with
       gate to bulk is not built yet.
   * - 32
     - moderate
     - A clean-clone CI run took 279 CPU-minutes and 46.6 minutes on 8 cores
       of a slower host, so two cores would not finish inside 120 minutes.
     - CI at most 130 CPU-minutes on the developer's host, with shorter
       whole-converter tables and faults aimed at short benches. Not met yet:
       the clean-clone run of the bit-loop change took 302 CPU-minutes and
       53.8 minutes on 8 cores, listed in signoff/pending.
     - The clean-clone figures in the README.
   * - 33
     - moderate
     - The flow referred clk_sample and mode to the registers' clock, which
       hid a failing path through an or4_1 at slow.
     - Slot inputs are referred to the clk_bit pin, and the flow's report
       lists every violating endpoint.
     - flow_setup (flow bench).
   * - 34
     - serious
     - trim_range passed on a light bench load only. With the joined array
       on TC the trim covered 41.55 mV at tt and fast.
     - 1.35 um trim capacitors step 1.2 V from VREFN.
     - trim bench on the joined array.
