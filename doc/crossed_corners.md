# Crossed corners

The signed-off corners pair slow silicon with a cold, low supply and fast silicon with a hot, high supply. The specification's ranges also allow the crossings between them, where one device type is slow and the other fast, or where the supply, the temperature or the passives work against the process. This page records each block's shortest testbench at those crossings. These runs are outside CI.

## Running the record

`make crossed` runs `scripts/crossed_corners.py`. The script writes `build/crossed/crossed.toml`, which includes `signoff/okeweave.toml` and adds the crossings below as corners, then runs these two commands and prints the table that follows.

```
signoff sim build/crossed/crossed.toml switch_on switch_track switch_settle switch_driver \
    comparator_timing kick convert_n1 --corner CROSSINGS --samples 0
signoff sim build/crossed/crossed.toml trim weights --corner CROSSINGS --samples 4
```

The trim and weights testbenches run four mismatch samples, and the trim rows run at both supply ends and both temperature ends of every crossing, as in sign-off. The other testbenches run without mismatch. Each cell of the table is the worst value over the runs of that crossing.

| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors | tctrl (ns) |
|---|---|---|---|---|---|
| ss_1v98_0c | ss | 1.98 | 0 | typical | 1.5 |
| ff_1v62_85c | ff | 1.62 | 85 | typical | 1.5 |
| sf_1v62_0c, sf_1v62_85c | sf | 1.62 | 0, 85 | typical | 1.5 |
| fs_1v62_0c, fs_1v62_85c | fs | 1.62 | 0, 85 | typical | 1.5 |
| ss_rc_low | ss | 1.62 | 0 | low | 1.5 |
| ff_rc_high | ff | 1.98 | 85 | high | 0.4 |

tctrl is the controller's clock-to-output bound that the co-simulation bridges wait. Every crossing at 1.62 V or with slow silicon takes the slow bound, so the DAC gets the shortest settling time.

## Results

The figures come from one run of `make crossed` on an earlier design (with the VREFP switch at 1.1 um and the joins at 1 um), with the switches, the input switches, the driver and the comparator as schematics and the array extracted. The two trim rows come from a later run of `python3 scripts/crossed_corners.py --bench trim` on the comparator whose trim capacitors step 1.2 V from VREFN, in the trim bench that loads its inputs with the extracted joined array. The bounds are the specification's limits or the budget shares of the architecture that each testbench checks.

| Bench | Figure | Bound | ss_1v98_0c | ff_1v62_85c | sf_1v62_0c | sf_1v62_85c | fs_1v62_0c | fs_1v62_85c | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|---|---|---|
| switch_on | input_switch_us |  | 1560 | 1440 | 860.2 | 1054 | 1164 | 1228 | 658.5 | 2688 |
| switch_on | sample_gate_us |  | 40.88 | 51.27 | 29.71 | 36 | 32.42 | 36.23 | 16.61 | 118.7 |
| switch_on | join_switch_us |  | 946.4 | 713.3 | 822.4 | 660 | 602.7 | 492.1 | 528.4 | 1041 |
| switch_on | top_switch_us |  | 3179 | 1642 | 1740 | 1609 | 1114 | 1118 | 1109 | 3389 |
| switch_track | track_ns | at most 28 | 4.586 | 5.233 | 6.314 | 6.302 | 6.359 | 6.513 | 6.371 | 3.186 |
| switch_settle | settle_vrefp_ns | at most 2.2 | 1.08 | 0.7403 | 1.125 | 1.042 | 0.592 | 0.631 | 0.734 | 1.019 |
| switch_settle | settle_vrefn_ns | at most 2.2 | 1.084 | 1.149 | 1.3 | 1.318 | 0.882 | 0.9704 | 1.055 | 1.04 |
| switch_settle | settle_16_ns | at most 2.2 | 1.056 | 1.088 | 1.214 | 1.261 | 0.8733 | 0.9699 | 1.031 | 1.011 |
| switch_settle | settle_vcm_ns | at most 5.7 | 1.238 | 1.44 | 1.783 | 1.646 | 2.069 | 1.952 | 2.334 | 0.9668 |
| switch_driver | break_before_make_ps | at least 0 | 39.42 | 47.69 | 113.2 | 80.23 | 66.14 | 40.66 | 109.2 | 8.66 |
| switch_driver | cmpclk_delay_ns |  | 1.715 | 1.784 | 2.093 | 2.156 | 2.072 | 2.221 | 2.527 | 1.363 |
| switch_driver | cmpclk_high_ns | at least 2.5 | 3.096 | 3.012 | 3.221 | 3.056 | 3.012 | 2.9 | 3.092 | 3.034 |
| switch_driver | join_boost_min_v |  | 1.68 | 1.346 | 1.344 | 1.345 | 1.334 | 1.334 | 1.3 | 1.719 |
| comparator_timing | decision_time_ns | at most 2 | 0.6914 | 0.7526 | 1.044 | 0.9114 | 0.8982 | 0.8649 | 1.101 | 0.5371 |
| comparator_timing | decision_time_1mv_ns |  | 0.7758 | 0.8237 | 1.216 | 1.011 | 1.057 | 0.958 | 1.34 | 0.5749 |
| comparator_timing | power_uw |  | 41.03 | 29.72 | 20.24 | 24.37 | 26.93 | 31.11 | 21.72 | 51.48 |
| kick | kick_state_lsb | at most 0.1 | -0.07592 | 0.03679 | -0.01562 | -0.002082 | 0.02444 | 0.08217 | -0.006865 | 0.004574 |
| trim | offset_trimmed_mv | at most 5 | 2.869 | 2.621 | 3.614 | 3.614 | 2.866 | 2.866 | 2.616 | 2.371 |
| trim | trim_range_mv | at least 45 | 52.45 | 51.95 | 51.95 | 51.95 | 51.45 | 51.95 | 47.95 | 58.95 |
| weights | weight_error_pct | at most 0.8 | 0.03963 | 0.03974 | 0.03969 | 0.03982 | 0.04074 | 0.04004 | 0.04144 | 0.03875 |
| convert_n1 | code_error_lsb | at most 1.5 | 0.5748 | 0.5748 | 0.5748 | 0.5748 | 0.5748 | 0.5748 | 0.5748 | 0.5748 |

Every conversion came out, with no sign error, at every crossing. convert_n1 gave the same worst code error at every crossing. It comes from a window whose ideal value lies near a boundary between two codes.

## What failed

- The weights testbench first drove the join gates with VDD rather than at the bootstrap's level. At fs_1v62_0c the worst of four samples then read 0.98 % against the specification's 0.8 %, because a top plate near 1.1 V left its join with little gate drive. The testbench now drives the joins as the macro does (about 0.8 VDDA above TC), and the same crossing reads 0.040 % over four samples. The case is kept as the row subset_weights of signoff/crossed.toml, which CI runs with 20 samples (0.045 % in the clean-clone run).
- At fs_1v62_85c the part of the comparator kick that follows the DAC state was 0.111 LSB with the VREFP switch at W = 1.2 um, against the 0.1 LSB share that the code-error budget gives injection and kickback. Fast NMOS with slow PMOS left the VREFP switch slower than the VREFN switch, and the bottom plates on VREFP followed the kick further. A 1.3 um switch made it worse (0.127 LSB). The switch is now W = 1.1 um, and the run above reads 0.082 LSB at fs_1v62_85c and -0.076 LSB at ss_1v98_0c.

## Device voltages

`make device-voltages` runs `signoff sim signoff/okeweave.toml device_voltages --corner fast`: the whole converter over the arming slot and one N = 4 window at ff, 1.98 V and 85 C, with every node voltage written to a raw file. The post script (`okeweave/devices.py`) walks the netlist for every kit MOSFET and prints the largest magnitude across each pair of its terminals (gate-source, gate-drain, drain-source, drain-bulk and source-bulk). A device above 1.98 V across any of these pairs is a design failure.

The first run found 422 of 701 devices above 1.98 V, and the worst near 2.6 V. The comparator request delay chain swung 0.5 V past both rails, the join bootstrap's capacitor fell to the junction clamp at turn-on, and the comparator's XA and XB nodes dipped to -0.6 V at each clock edge. All three were fixed (doc/failures.rst). The run after the VREFP switch and the joins were narrowed gives the figures below. 524 of 719 devices still exceed 1.98 V, most of them by less than 50 mV of edge overshoot, and they are listed in signoff/pending and in the switch guide.

| Figure | Value (V) |
|---|---|
| largest gate-source | 2.088 |
| largest gate-drain | 2.151 |
| largest drain-source | 2.086 |
| largest drain-bulk or source-bulk | 2.449 |
