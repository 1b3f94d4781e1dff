# Device voltages at fast

The device_voltages testbench (`make device-voltages`, one N = 4 window at ff, 1.98 V and 85 C) reports the largest voltage across each pair of terminals of every kit MOSFET other than gate and bulk. Anything above 1.98 V, the top of the specification's supply range, is counted as a design failure. Each attempt below is one change of the design followed by a run of that testbench, and doc/failures.rst holds the details.

| Attempt | Change | MOSFETs above 1.98 V | Worst (V) |
|---|---|---|---|
| first run | none | 422 of 701 | about 2.6 |
| 1 | request delay chain rebuilt with minimum-length switch pairs and starving devices at the rails | chain devices from 2.50 to at most 2.04 V | 2.6 elsewhere |
| 2 | join lift (MLF) so that the bootstrap's bottom plate no longer falls to the junction clamp | MPU and MPE from 2.6 to 2.05 | 2.43 |
| 3 | comparator XA and XB resets at W = 2 um, released after the tail turns on | XA and XB dip from -0.55 to -0.11 V | 2.43 |
| before the last changes | the merged design, before the VREFP switch and the joins were narrowed | 524 of 719 | 2.43 |
| last run | the VREFP switch at 1.1 um and the joins at 1 um | 524 of 719 | 2.45 |

What remains falls in three groups (doc/switches.md). The largest is the boosted join gate, whose diffusions on MOC and MLF see TC plus the boost against the substrate (2.45 V). The topology cannot avoid it without an isolated well or thick-oxide devices on that node. The bottom switches' VREFP and sample gates see 2.15 V when bottom plates are pushed about 0.16 V below VSS by the top-plate steps. Most of the other devices exceed 1.98 V by less than 50 mV of edge overshoot in rail-to-rail gates that run at 1.98 V.

The row stays in signoff/pending with its best figure.
