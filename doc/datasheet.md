# Okeweave datasheet

Okeweave is an 8-bit compressive-sensing SAR ADC hard macro on SKY130 for one receive channel of an ultrasound probe. It samples a differential input on a 10 MS/s grid and converts once in every 100 ns slot. In mode N it stores N consecutive samples, each on its own quarter, half or whole of a differential MIM array and with a sign from a 16-bit LFSR, and joins them in charge, so that one SAR conversion digitises

y[m] = (1/N) · Σ p(m, r) · x[s_m + r], r = 0 … N − 1

and codes leave at 10/N MS/s. At N = 1 the receiver reconstructs each sample as p · (code − 127.5) · LSB, with LSB = 2.4 V / 256 = 9.375 mV.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA, VSS | supply | 1.62 to 1.98 V | analog supply, switch drivers, decision latches and comparator; one ground |
| VDDD | supply | as VDDA | controller |
| VREFP, VCM, VREFN | input | 1.2, 0.6, 0 V | references |
| INP, INN | input | 0 to 1.2 V | differential input, ±1.2 V full scale, common mode VCM |
| clk_bit | input | VDDD | 160 MHz bit clock |
| clk_sample | input | VDDD | 10 MHz slot clock, each rising edge 3.125 ns before a rising clk_bit edge |
| rst_n | input | VDDD | asynchronous reset, active low, released synchronously |
| mode[1:0] | input | VDDD | 0: N = 1, 1: N = 2, 2: N = 4, 3: reserved, acts as N = 1 |
| trim[4:0] | input | VDDA | comparator trim, sign (trim[4]) and magnitude, held static |
| code[7:0] | output | VDDD | offset-binary code of y, 128 at y = 0+ |
| valid | output | VDDD | high for one clk_bit cycle per conversion |
| signs[3:0] | output | VDDD | the signs p of the converted window's samples, 1 for +1, bits r ≥ N are 0 |

## Modes

| mode | N | Subsets per sample | Conversions | Output rate |
|---|---|---|---|---|
| 0 | 1 | all four | every slot | 10 MS/s |
| 1 | 2 | A and B, then C and D | every second slot | 5 MS/s |
| 2 | 4 | A, B, C, D in turn | every fourth slot | 2.5 MS/s |
| 3 | 1 | as mode 0 | every slot | 10 MS/s |

mode is sampled at cycle 10 of the slot before each window, so a change takes effect at the next window boundary. After reset, the first clk_sample edge arms the controller and window 0 starts at the next one. The LFSR (x^16 + x^14 + x^13 + x^11 + 1, seed 16'hACE1) steps once per slot, and the sign of slot s is its bit b_s.

## Timing

Every slot is 16 cycles of clk_bit (6.25 ns each). Cycle 0 starts at the rising clk_bit edge that follows a clk_sample edge, and that edge is the sampling instant, so the input must be steady around it. In a converting slot the comparator decides once in each of cycles 1 to 8, and decision latch i in the macro steps its DAC group as soon as it has taken the comparator's rail. code, signs and valid leave at cycle 10, and the next window's subsets start to track at cycle 11. code and signs hold until the next conversion. valid is high from cycle 10 to cycle 11 of each converting slot.

| Cycle | Event |
|---|---|
| 0 rising | sampling instant: the sampling subsets' top-plate switches open, TC's reset opens in a converting slot |
| 0 falling | sample gates open and those subsets' bottom plates move to VCM; in a converting slot the join closes and the trim steps |
| 1 to 8 rising | pointer at latch 7 to latch 0 and a comparator request; the request ends at the falling edge |
| 9 rising | pointer off |
| 10 rising | decisions read into code, valid high, next window's mode sampled |
| 10 falling | release: every latch clears and every DAC group returns to VCM; join and TC reset set for the next window |
| 11 rising | signs of the next window |
| 11 falling | the next window's subsets start to track |

mode must be steady from 3.125 ns before to 1 ns after the clk_bit rising edge of cycle 10, measured at the pins. Outside that window it may change freely.

| Parameter | Value |
|---|---|
| Bit clock | 160 MHz |
| Slot clock | 10 MHz |
| Latency, last sample of a window to valid | 10 clk_bit cycles (62.5 ns) |
| Input tracking time before the sampling instant | at least 26.6 ns to 0.1 LSB at slow |
| mode setup and hold around cycle 10 rising | 3.125 ns and 1 ns |
| Controller clock-to-output bound assumed by the benches (tctrl) | 0.7 ns (tt), 1.5 ns (slow), 0.4 ns (fast) |

## Performance

Every figure below comes from the clean-clone run of `.ci/run` on commit 055b7d3, in the `signoff run` of signoff/okeweave.toml unless the row says otherwise. The Source column says what was simulated. "Extracted" means the whole converter with the drawn array extracted and the other blocks as schematics. "Schematic" means the comparator's schematic. "Model" means the real-number model with its parameters measured by block benches of the same netlists at the same corner. Rows over mismatch give the worst of their samples, and offset_untrimmed gives the range. The comparator rows simulate its schematic with the extracted joined array on its inputs.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| function_typical: code error, every mode and mode change | at most 1.5 LSB | 0.66 | | | extracted |
| codes_n1: code error at N = 1 | at most 1.5 LSB | 0.42 | 0.42 | 0.42 | extracted |
| codes_n2: code error at N = 2 | at most 1.5 LSB | 0.62 | 0.62 | 0.70 | extracted |
| codes_n4: code error at N = 4 | at most 1.5 LSB | 0.19 | 0.19 | 0.87 | extracted |
| offset_trimmed: 16 samples, 1.62 and 1.98 V, 0 and 85 C | at most 5 mV | 3.37 | 3.62 | 3.12 | schematic |
| offset_untrimmed (reported) | none | -15.8 to 9.5 mV | -15.1 to 9.5 mV | -16.3 to 9.8 mV | schematic |
| trim_range, the joined array on the comparator's inputs | at least 45 mV | 51.95 | 55.95 | 48.95 | schematic |
| subset_weights: 20 samples | at most 0.8 % | 0.044 | | | extracted array alone |
| subset_weights, signoff/cdac_array.toml: 20 samples a corner | at most 0.8 % | 0.044 | 0.043 | 0.045 | extracted array alone |
| ripple: code shift under 50 mVpp at 1.3 MHz | at most 1 LSB | 0 | 0 | 0 | extracted |
| power: N = 1, VDDA and references | at most 200 uW | 191.9 | | | extracted |
| sndr: N = 1, 1.9995 MHz at -0.5 dBFS | at least 43 dB | 44.09 | 43.17 | 44.37 | model |
| agreement: rms code difference, N = 2 | at most 1 LSB | 0 | 0 | 0.35 | extracted and model |
| ncc: median over 24 echo traces (stretch) | at least 0.95 | 1.000 | | | model |
| logic_bench: failed checks | at most 0 | 0 | | | RTL and gate netlist |
| logic_reset: unknown outputs after reset | at most 0 | 0 | | | RTL and gate netlist |
| flow_setup: worst setup slack | at least 0 ns | 0.046 | | | routed controller |
| flow_hold: worst hold slack | at least 0 ns | 0.115 | | | routed controller |
| flow_route: router violations | at most 0 | 0 | | | routed controller |
| logic_power: controller at 160 MHz (reported) | none | 1185 uW | | | routed controller, typical Liberty |

The sndr row sets the model's offset to the largest trimmed offset that a trim search at the same corner finds over the 16 samples and both supply and temperature ends (3.37 mV at tt, 3.62 mV at slow and 3.12 mV at fast, at the comparator). The agreement row compares eight N = 2 windows, four of them on a 2 MHz sine, with no mismatch and trim code 0 on both sides, and every code agreed at tt and slow (one of eight differed by 1 LSB at fast). The flow rows time the routed controller at the ss_n40C_1v60, ss_100C_1v60 and ff_n40C_1v95 Liberty corners with a 5 % derate (doc/flow.md).

## Power

| Mode | tt | slow | fast |
|---|---|---|---|
| N = 1 | 189.7 | 148.3 | 255.8 |
| N = 2 | 96.1 | 75.4 | 135.7 |
| N = 4 | 48.9 | 38.2 | 75.8 |

The table gives the average analog power in uW (VDDA, VREFP and VCM) of the convert benches of the clean-clone run, over whole windows of their inputs (three windows at N = 1, two at N = 2, one at N = 4), on the extracted array. The power row's own bench (a sine at N = 1, five slots, at tt) gives 191.9 uW: 169.7 uW from VDDA, 16.2 uW from VREFP, 6.0 uW from VCM and none from VREFN. Of the VDDA power, the block benches that `make datasheet` runs at tt put 132.4 uW in the switch bank (switch_power: drivers, decision latches and boosted joins) and 46.7 uW in the comparator (comparator_timing), and an earlier run of the latch bench at tt put 21.8 uW in the request chain. The controller on VDDD takes about 1.2 mW at 160 MHz by the flow's estimate at typical Liberty, which includes its clock tree.

## Curves

![Code error against the ideal y](plots/code_error.png)

Each point is one window of convert_n1, convert_n2 or convert_n4 at tt, slow and fast, with the corners shifted apart by 15 mV for legibility. The error is |(code − 127.5) · LSB − y| in LSB, and the dashed line is the 1.5 LSB limit.

![SNDR spectrum](plots/sndr_spectrum.png)

The spectrum of the sndr bench at tt: 4096 conversions of the model at N = 1, a −0.5 dBFS tone with 819 cycles (1.9995 MHz), reconstructed with each conversion's own sign, and the model's offset set to the largest trimmed offset of that corner.

![Offset against trim code](plots/trim_offset.png)

Each point pair is one run of the trim bench (16 mismatch samples at 1.62 and 1.98 V and 0 and 85 C, at each corner): the offset at trim code 0 against the code that the search at 1.8 V and 27 C chose, and the residual offset at that code. The dashed lines are the 5 mV limit of the trimmed offset.

![Power by block](plots/power.png)

On the left, the power bench at tt by pin and the block benches of the switch drivers and the comparator, which both draw from VDDA. On the right, the analog power of the convert benches at tt in each mode.

![Capacitor array layout](plots/cdac_array.png)

The drawn capacitor array: 256 units and a ring of 68 dummies, 67.8 by 113.9 um (doc/cdac_array.md).

![Switch on-conductance at slow](plots/switch_on.png)

The on-conductance of every signal switch at slow and 1.595 V against its node voltage (doc/switches.md).

## Making the plots

`make datasheet` reads the last `signoff run signoff/okeweave.toml` (build/signoff/okeweave), runs the switch_power and comparator_timing benches at tt for the power split, and writes the first four plots with scripts/datasheet_plots.py. The committed plots were made that way from the build folder of the clean-clone run of commit 055b7d3. `make plot-layout` draws the array, and scripts/plot_switch_on.py draws the switch plot from the switch_on bench.
