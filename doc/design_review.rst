Design review
=============

The plan was reviewed before design work by reading and hand calculation. Each
finding below was worked through with its failing case, and the plan was changed
to the fix shown. No limit was eased. The last column names the test or run that
covers the line, and says where that run is not built yet.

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
     - convert_n1, convert_n2 and convert_n4 at slow with tctrl = 1.5 ns. The
       flow's output constraint is not built yet.
   * - 4
     - serious
     - Offset becomes pseudo-random noise at N = 1 once the sign is applied. With
       5 mV of offset the model gives 42.6 dB against 43 dB.
     - Reconstruction is p (code - 127.5) LSB, and the offset budget is 3 mV
       worst, held in the SNDR budget.
     - The sndr bench is not built yet; its rule is kept in signoff/pending.
   * - 5
     - serious
     - A load-capacitor trim in a PMOS-input StrongARM scales with the pair's
       overdrive, so a trim set at 27 C and 1.8 V keeps 0.4 to 1.8 times its
       value over supply and temperature.
     - The trim is charge on the comparator nodes from binary MIM capacitors
       stepped between the references, so it is a capacitor ratio times the
       reference.
     - trim bench (rows trim_range at every corner and offset_untrimmed over
       supply and temperature). The trimmed offset needs the trim search, which
       is not built yet.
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
     - Shorter benches (8, 6 and 4 windows, eight ripple slots) and a re-budget
       from the measured rate.
     - Bench CPU times in the README; CI time of every landing.
   * - 9
     - moderate
     - A 2.000 MHz tone at 10 MS/s repeats every five samples, so an ideal
       quantiser reads 45.4 to 56.8 dB by phase.
     - 819 cycles in 4096 samples (1.9995 MHz).
     - The sndr bench is not built yet.
