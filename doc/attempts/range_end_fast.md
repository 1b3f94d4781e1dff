# Range-end codes at fast, N = 4

The held-charge budget of the architecture asks that no code be lost at either end of the range at fast. convert_n4 at fast read 254 and 2 for the windows at y = +1.19409 V and -1.18420 V, where 255 and 1 are ideal (code_error_lsb 0.87 against the specification's 1.5), on the schematic array and on the extraction. Each attempt below is one run of `signoff sim signoff/okeweave.toml convert_n4 --corner fast` on a copy of the design with the change named, on the extracted array unless it says schematic.

| Attempt | Change | Codes at the range ends | code_error_lsb |
|---|---|---|---|
| 1 | bootstrap bottom plates precharged to TC in place of VSS, with and without the join lift | 253 and 3 | 1.87 |
| 2 | bootstrap capacitors 14 x 14 um in place of 10 x 10 um | 254 and 2 | 0.87 |
| 3 | bootstrap capacitors 14 x 14 um and a 2 um join lift | 254 and 2 | 0.87 |
| diagnosis | join lift removed | 254 and 1 | 0.87 |
| 4 | join switches W = 1 um in place of 2 um (schematic array, then the redrawn layout) | 255 and 1 | 0.37 (schematic), 0.63 (extracted) |

Runs of the unchanged design at tt and fast, of the diagnosis and of attempt 4 on the schematic array saved the comparator nodes, the top plates and the join gates. The held top plates stayed within 1 mV over their 300 ns hold, so the loss was not droop. The differential voltage on the comparator nodes at each request put the top range-end window's last residue 0.36 LSB short of ideal at tt, where the code was kept by 0.006 LSB, and 0.54 LSB short at fast. At N = 2 and N = 4 the held subsets' top plates sit up to 0.5 V from VCM when the joins close, so each join's channel forms at a level that follows the signal and changes again as the conversion brings the comparator nodes back to VCM. The four W = 2 um joins a side hold about 10 fF of gate capacitance, so that change is likely a few tenths of an LSB at the range ends. Halving the join width moved the last residues of both range-end windows back past their thresholds. The join's on-resistance at slow rises to about 1.2 kOhm, against about 0.6 kOhm before.

Attempt 4 is the repair. On the extraction at fast the range-end windows read 255 and 1, and window 0 keeps its 107 for 108 (0.63 LSB), which is the same with or without the top-plate couplings.
