# Okeweave

Okeweave is an 8-bit compressive-sensing SAR ADC hard macro on SKY130 for the
receive channel of an ultrasound probe. On a 10 MS/s sample grid it encodes 1, 2
or 4 consecutive RF samples into one conversion, and it converts once per 100 ns
slot in every mode. Each sample lands on its own quarter, half or whole of a
differential MIM array with a sign from a 16-bit LFSR. Joining the subsets' top
plates then forms y[m] = (1/N) sum of p(m,r) x[mN+r] in charge, and one SAR
conversion digitises y. Codes leave at 10/N MS/s.

```
 INP, INN ──► input_switch ×4 ──► subset buses, each with its own sign
                                       │ sample gates (bottom_switch ×42)
 VREFP, VCM, VREFN ──► bottom-plate switches ◄── up/dn/CM per DAC group
                                       │
                    cdac_array: 4 subsets × 32 units a side
                    top[k] to VCM, boosted join to TC, tc_reset
                                       │ TCP, TCN
    trim[4:0] ──► comparator (StrongARM, PMOS input, charge trim on TC)
                                       │ decision
 clk_bit, clk_sample, rst_n, mode ──► okeweave_ctrl ──► code, valid, signs
                                       │
                   switch_driver: gate drivers, decode, join boost, request delay
```

The analog blocks are transistor-level SKY130 circuits. Leaf cells are xschem
schematics in cells/, the levels above them are SPICE in spice/, and the
controller is synthesisable SystemVerilog in rtl/. In the benches the controller
runs in Icarus through ngspice's d_cosim.

## Results

RESULTS

## Set-up

You need the tools of this machine on PATH: ngspice 45 with d_cosim and Icarus
support, xschem, Icarus Verilog 13, Yosys with read_slang, Python 3 with NumPy
and pytest, and the SKY130 PDK under `$PDK_ROOT` (`/opt/pdk` by default, with
`PDK=sky130A`). Sign-off uses the `signoff` command, which this project needs
and does not contain. Only a `signoff run` whose last line is `SIGNOFF PASS`
is signed off. `SIGNOFF OPEN` means that every failure is listed in
signoff/pending.

The two commands are these.

| Command | What it does |
|---|---|
| `make sim` | builds everything and runs the modes bench at typical, then prints the codes of all three modes against the ideal |
| `make check` | builds everything, runs the unit tests with pytest, then `signoff run signoff/okeweave.toml` |

CI runs `.ci/run`, which installs what it uses, runs `make check` and prints
signoff/pending.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | leaf cells in xschem: cdac_array, bottom_switch, input_switch, switch_driver, comparator |
| spice/ | cdac and okeweave_core, hand-written SPICE with estimated wire loads |
| rtl/ | okeweave_ctrl |
| benches/ | ngspice decks, the co-simulation wrapper and the shared bench sources |
| okeweave/ | Python stimulus and measurement code used by the benches |
| scripts/ | drawing scripts for generated schematics, the case writer and plot scripts |
| tests/ | pytest tests, case tables (tests/cases) and planted faults (tests/faults) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes, the design review, failures and attempts |

## Simulation time

TIMES
