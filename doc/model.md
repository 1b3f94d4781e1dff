# The real-number model (okeweave_model)

okeweave_model is a SystemVerilog model of the analog core with the ports of
okeweave_core, so that the unchanged controller drives it in Icarus. It takes
real inputs for INP, INN, the references and the supplies (Icarus 13 accepts
real ports), and it returns the held decisions DEC[7:0]. The model is written as its equations,
with no synthesisable structure, and is in model/okeweave_model.sv.

## What it models

Each subset has one bottom-plate state a side. While SAMPLE[k] is high, the
state follows the subset's bus through a first-order step whose time constant
depends on the single-ended input v. The time constant is a table through the
tracking bench's own points, one column for the P side and one for the N side
at the nine levels track_level0 to track_level8, interpolated linearly between
levels and held beyond the end levels. A fitted curve missed the slow corner's
peak near 0.9 V by 0.9 ns, which was worth 0.6 dB of SNDR.

SIGN[k] puts INP on the P bus of subset k and INN on its N bus, or crosses
them. When TOP[k] falls, the subset's top plates float, and the model keeps
their charge, Σ C_i (VCM − v_b − pedestal(v)), over the subset's own nodes.
The pedestal is a quadratic in v − 0.6 fitted to the same bench's points. When
SAMPLE[k] rises again, the bottom plates start from VCM.

When JOIN rises, the held charges, the charge c_tcp·VCM (or c_tcn·VCM) that
tc_reset left on the rest of the comparator node, and the cross-slot terms are
summed on each side. At each comparison the node voltage follows from charge
conservation over the 21 bottom-plate capacitances of the side, each at the
level that its DAC group takes:

| Node state | P side | N side |
|---|---|---|
| latch g + 1 set up | VREFP | VREFN |
| latch g + 1 set dn | VREFN | VREFP |
| neither, and the dummy (bpdx, bndx) | VCM | VCM |
| SAMPLE[k] high | the tracked state | the tracked state |

The groups are wired as in the cdac subcircuit. The 16-unit nodes form group
6, the 8, 4 and 2-unit nodes groups 5, 4 and 3, the two-unit nodes bpa1 and
bpb1 group 2, bpc1 group 1 and the single unit bpd1 group 0.

Eight decision latches sit in the model as they sit in the macro. Latch i steps
group i − 1, and latch 0 drives no group. DEC[i] is latch i's up state.
Each comparison fires request_delay after CMP_REQ rises, which stands for the
request chain, and the comparator clock falls request_delay after CMP_REQ
falls. The comparator decides v(TCN) − v(TCP) against its trip point, and its
rail rises after

t = decision_time + decision_slope · ln(1 mV / |v − trip|)

(never less than 0, and undecided below 1 fV). The armed latch takes the rail
while its ARM bit and the clock are both high. A comparison whose rail has not
risen when the clock falls leaves its latch clear, and the latch then sets dn
when the next ARM bit rises. RELEASE clears every latch. The trip point
is offset + memory after a decision of 1 and offset − memory after a decision
of 0. A Gaussian noise sample of noise_rms, drawn with $dist_normal from the
seed, is added at every decision. The last DAC step before a comparison is
taken short of its final value by settle_residue of its size. Because the DAC
and the sampled charge share the same joined capacitance, c_tcp and c_tcn
cancel from the code and only refer the offset and the noise to the input (a
ratio of Σ C_i / (Σ C_i + c_tcp)).

c_cross is a capacitance from each later-slot subset's bottom plates to each
earlier subset's top plate, on each side, for every pair of subsets whose
sampling instants differ by more than 1 ns. It keeps the charge that it took
when the earlier subset floated, and its far end is taken at VCM while the
window converts. At N = 2 there are four such pairs a side and at N = 4 six.

## Timing

The model reacts to its pins, so the controller's timing applies unchanged.

| Event | Pin | Model |
|---|---|---|
| sampling instant | TOP[k] falls (cycle 0 rising) | charge of subset k held |
| sample switch opens | SAMPLE[k] falls (cycle 0 falling) | bottom plates leave the bus |
| join | JOIN rises (cycle 0 falling of a converting slot) | charges summed |
| comparison | CMP_REQ rises (cycles 1 to 8) | comparator clock rises request_delay later |
| decision | rail, then the armed latch | decision time after the clock, from the residue |
| comparator reset | CMP_REQ falls | clock falls request_delay later, rails fall |
| default | ARM[i − 1] rises | latch i set dn if still clear |
| release | RELEASE rises (cycle 10 falling) | every latch cleared, groups to VCM |
| tracking starts | SAMPLE[k] rises (cycle 11 falling) | bottom plates from VCM |

The controller reads DEC at cycle 10, so no decision passes through its timing.

## Parameters

The parameter file holds one `name = value` a line in SI units, and `#` starts
a comment. Every name below must appear exactly once. The model stops with
$fatal on a missing file, or on a missing, unknown, repeated or malformed
parameter, and prints every value that it uses as `model: NAME = VALUE`.

| Name | Meaning | Unit |
|---|---|---|
| c_bpa16 to c_bpa1, c_bpb16 to c_bpb1, c_bpc16 to c_bpc1, c_bpd16 to c_bpd1, c_bpdx | each P-side bottom-plate node's capacitance to its subset's top plate | F |
| c_bna16 to c_bndx | the same on the N side | F |
| c_tcp, c_tcn | the rest of the capacitance on each joined comparator node (top-plate parasitics, wiring, comparator input) | F |
| c_cross | coupling from a later-slot subset's bottom plates to an earlier subset's top plate, each pair and side | F |
| track_level0 to track_level8 | input levels of the tracking table, rising | V |
| track_tau_p0 to track_tau_p8, track_tau_n0 to track_tau_n8 | tracking constant through the input and sample gates at each level, P and N side | s |
| pedestal0, pedestal1, pedestal2 | error stored on a bottom plate at the sampling instant | V, V/V, V/V² |
| offset | trip point of v(TCN) − v(TCP) | V |
| memory | half the change of the trip point between a previous decision of 1 and of 0 | V |
| noise_rms | input-referred rms noise at the comparator's inputs, an estimate from .noise | V |
| settle_residue | share of the last DAC step still unsettled at the comparison | 1 |
| request_delay | request chain, CMP_REQ to the comparator clock | s |
| decision_time | comparator clock to the winning rail for a 1 mV input | s |
| decision_slope | added decision time for every e-fold smaller input | s |

Capacitances, the tracking table and noise_rms must not be negative, the
table's levels must rise, and settle_residue must lie between −1 and 1, a
negative share being an overshoot. request_delay and decision_time must lie
between 0 and 5 ns and decision_slope between 0 and 2 ns. A tracking constant
of 0 tracks instantly.

## Running the model

`make model` compiles the controller, the model and model/model_tb.sv into
build/model/model_tb.vvp. model/okeweave_macro.sv joins the controller and the
model as the macro, with VREFP = 1.2 V, VCM = 0.6 V, VREFN = 0 V and trim code
0, and delays every controller output by tctrl. model/bench_clocks.sv gives the
clocks of the whole-converter benches. The logic bench uses both as well.
The testbench releases reset as the whole-converter benches do. It reads a filesource table (time,
INP, INN, MODE1, MODE0 a line, as okeweave/stimulus.py writes it), interpolates
it linearly, and prints `CONV time code signs` for each conversion at the time
that valid reaches the pins.

| Plusarg | Meaning |
|---|---|
| +model_params=FILE | parameter file |
| +model_seed=N | noise seed |
| +source=FILE | filesource table |
| +stop_ps=N | end of the run |
| +tctrl_ps=N | controller output delay (700 unless given) |
| +grid_ps=N | input step before a sampling instant (250 unless given) |

The testbench holds the inputs in steps while a subset tracks, each step at
the value of its midpoint. The steps are one grid long over the last 16 ns
before every sampling instant and 2 ns long elsewhere, and the inputs are
not updated while nothing tracks. A run of 4096 slots at N = 1 took 71 s
(sndr bench at slow) and 101 s (at tt) on a host shared with other runs. The
run ends at +stop_ps, so the Python runner sets no wall-clock limit on it.
On the 2 MHz tone of the sndr bench, a 50 ps grid and the 250 ps grid gave
SNDR within 0.02 dB.

From Python you use okeweave.model:

```python
from okeweave import model
conversions = model.run("params.txt", "case.src", "build/run", seed=1, stop_time=1.35e-6)
```

run compiles into the folder that you give, takes tctrl from SIGNOFF_TCTRL
when it is set, and returns each conversion's code, signs word and valid time.
read_params and write_params read and write parameter files with the same
checks as the model. tests/cases/model_params_tt.txt holds a hand estimate of
the tt parameters, taken from the figures of the README and the design notes.
It is not a measurement, and it lets you run the model without the block
benches.

## Benches on the model

The block benches of okeweave.blocks measure every parameter at the sign-off
corner, inside the command bench that uses them. Two of them follow the bit
loop. The timing bench runs the request chain into the comparator, with the
array's 128 units on each input from 300 Ω, and fires one comparison a cycle
at ±10, ±3, ±1 and ±0.3 mV. The clock and both rails carry the loads that they
have in okeweave_core: the eight decision latches, held clear, and the core's
wire loads (10 fF on the clock and 40 fF on each rail). The latches are one
instance with m = 8, which gave the same request and decision delays to 0.01 ps
as eight instances at tt in a third of the CPU time. request_delay is the mean
time from the request's midpoint to the clock's, and decision_time and
decision_slope are the least-squares line of the winning rail's delay against
ln(1 mV / |v|). A comparison that decides on the wrong rail, or not at all,
stops the bench. The settling bench drives the core's pins as the controller
would: latch 7 decides on the request of cycle 1 and steps group 6, and
settle_residue is the share of that step left on TC when the request of cycle
2 fires the next comparison. It maps the core's ports by name, so a change of
their order does not break it.

| Bench | Row | What it runs |
|---|---|---|
| sndr | sndr | worst trimmed offset, 4096 slots at N = 1 of a −0.5 dBFS tone with 819 cycles (1.9995 MHz), seed 4099 |
| ncc | ncc | nominal offset, 24 synthetic echo traces of 200 samples at N = 2, seed 4111 |

The sndr bench writes the tone as a table with a 2 ns step, which keeps linear
interpolation within 0.01 LSB of the sine. Each conversion is reconstructed as
p (code − 127.5) LSB with its own sign, and the SNDR is the power of bin 819
of a 4096-point FFT against every other bin except DC. The measure also checks
that the fundamental lies within 60 degrees of the input's phase, which a
swapped sign would break.

The ncc bench builds each trace from 3 to 6 pulses at random sample delays and
amplitudes (a Gaussian-modulated 2 MHz cosine, 50 % wide at −6 dB) and scales
it to a 1.0 V peak. The delays lie on the sample grid, so the dictionary holds
every true pulse exactly, and what the figure loses comes from the conversion. The traces run back to back through the model at N = 2.
Each trace is recovered by scikit-learn's ElasticNet (alpha 1e-4, l1_ratio
0.9) on a dictionary of the pulse at every sample shift, seen through the
measurement matrix that the conversions' own signs give. The figure is the
median of the normalised cross-correlation at zero lag between each recovered
trace and its true samples.

Both benches take `--params FILE` to run on a given parameter file in place of
the block benches, for example:

```
SIGNOFF_DIR=build/sndr python3 benches/sndr.py --params tests/cases/model_params_tt.txt
```

On the hand estimate this gave sndr_db = 44.40 and median_ncc = 0.9998 (model,
hand parameters, not a sign-off figure).

## Results

The table comes from `signoff sim` runs of each bench at one corner on the
macro with the decision latches. The block benches ran on the
extracted array with the other blocks as schematics, and every figure is the
model's (agreement compares it with the transistors). The CPU time is that of
the whole command as the bench prints it. Other runs shared the host (up to
28 ngspice processes on 8 cores during the sndr runs), so the times are high
by an amount that varied from run to run.

| Bench | Corner | Offset used | Figure | Limit | CPU time |
|---|---|---|---|---|---|
| sndr | tt | +3.369 mV, worst trimmed (sample 8, code −4, 1.62 V, 0 °C) | 44.09 dB | at least 43 dB | 1590 s (1534 s block benches, 1413 s of them offset and memory) |
| sndr | slow | −3.621 mV (sample 8, code −3, 1.98 V, 85 °C) | 43.17 dB | at least 43 dB | 1607 s (1553 s block benches, 1434 s offset and memory) |
| sndr | fast | +3.119 mV (sample 4, code +1, 1.98 V, 85 °C) | 44.37 dB | at least 43 dB | 1587 s (1532 s block benches, 1416 s offset and memory) |
| agreement | tt | −0.039 mV, nominal | 0 LSB (all 8 codes equal) | at most 1 LSB | 176 s of block benches beside the transistors (clean-clone run) |
| ncc | tt | −0.039 mV, nominal | 1.0000 (lowest trace 0.9990) | at least 0.95 (stretch) | 248 s (195 s block benches, clean-clone run) |

The sndr rows come from `signoff sim signoff/okeweave.toml sndr --corner
CORNER`, three corners at once with other benches beside them, on the
comparator whose trim capacitors step 1.2 V from VREFN, with the trim bench's
deck that loads the comparator with the joined array. The agreement and ncc
rows come from the clean-clone run of `.ci/run` on commit 055b7d3, which gave
the same sndr figures.

The worst trimmed offset is the largest term of the SNDR. Referred to the
input it is 4.05 mV at tt (3.369 mV with 250 fF of c_tcp on 1229 fF of
array), 4.28 mV at slow (3.621 mV, 271 fF on 1484 fF) and 3.84 mV at fast
(3.119 mV, 231 fF on 1008 fF). Turned into noise by the sign, it makes
4.28 mV of the 5.56 mV rms of error that 43.17 dB implies at slow, against
2.7 mV of quantisation. The other measured terms are small: noise_rms 0.39,
0.34 and 0.47 mV at tt, slow and fast, memory −0.004, −0.035 and −0.047 mV,
settle_residue 0.012, 0.017 and 0.007 %.

On the agreement stimulus the model and the transistors gave the same eight
codes at tt, the four sine windows included.

## What the model leaves out

- The trim inputs and TRIM_STEP. The offset parameter is the offset with the
  trim that the bench applies.
- VDDA and VSS. Supply ripple and the supply's effect on timing are not
  modelled.
- Droop and leakage of held charge, the comparator's kick on the joined nodes,
  and charge injection other than the pedestal.
- Settling of the return to VCM after sampling, and the subset buses' own
  capacitance.
- Sampling (kT/C) noise and any noise other than the comparator's.
- Metastability beyond the logarithmic decision time. A rail rises cleanly or
  not at all, and a losing rail never rises part way.
- The delay of the switch driver and of the co-simulation bridges before the
  top-plate switches open. The model holds each subset's charge when its TOP
  pin falls, tctrl after the sampling edge, while in the whole-converter
  benches the TOP pin of the core falls 0.95 to 1.24 ns after that edge (seen
  on saved waveforms of the agreement deck at tt), and the top-plate gate
  follows it by 0.14 to 0.22 ns. On the sine windows of the agreement bench
  this moved 3, 2 and 1 of the 8 codes by 1 LSB at tt, slow and fast in the
  clean-clone run. A model run with tctrl raised to 1.4 ns gave the
  transistors' eight codes at tt.
- The tracking constant between the bench's nine levels, which is taken as
  linear.
