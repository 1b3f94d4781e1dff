#!/usr/bin/env python3
"""Switch on-conductance plot and summary."""

import argparse
import pathlib
import sys

import numpy as np

# Label, node range and fixed node voltage of every curve that switch_on writes.
# A switch that only ever sits at one voltage is judged there, and its curve
# spans 50 mV either side for the plot.
CURVES = {
    "g_input": ("input switch path", "0 to 1.2 V", None),
    "g_sample": ("sample gate", "0 to 1.2 V", None),
    "g_vrefp": ("VREFP switch", "1.2 V", 1.2),
    "g_vcm": ("VCM switch", "0.6 V", 0.6),
    "g_vrefn": ("VREFN switch", "0 V", 0.0),
    "g_top": ("top switch", "0.6 V", 0.6),
    "g_tc_reset": ("tc_reset switch", "0.6 V", 0.6),
    "g_join_p": ("join P side", "0.03 to 1.17 V", None),
    "g_join_n": ("join N side", "0.03 to 1.17 V", None),
}

# The join is judged from 10 ns into its transient, as in the deck
JOIN_START_S = 10e-9


def read_blocks(path):
    """Return {curve: (node volts, conductance uS)} from an ngspice wrdata file."""
    blocks = {}
    header, rows = None, []

    def close():
        if header is None:
            return
        if not rows:
            raise ValueError(f"{path}: block {header[-1]} has no data")
        data = np.array(rows)
        if header[0] == "time":
            keep = data[:, 0] >= JOIN_START_S
            blocks[header[-1]] = (data[keep, 1], data[keep, 2])
        else:
            blocks[header[-1]] = (data[:, 0], data[:, 1])

    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] in ("v-sweep", "time"):
            close()
            header, rows = fields, []
            continue
        if header is None or len(fields) != len(header):
            raise ValueError(f"{path}:{number}: unexpected line {line!r}")
        rows.append([float(value) for value in fields])
    close()

    missing = [name for name in CURVES if name not in blocks]
    if missing:
        raise ValueError(f"{path}: no curve for {', '.join(missing)}")
    return blocks


def summarize(blocks):
    """Return rows of (curve, switch, range, smallest uS, node volts at the smallest)."""
    rows = []
    for name, (label, span, fixed) in CURVES.items():
        volts, conductance = blocks[name]
        if not np.all(np.isfinite(conductance)):
            raise ValueError(f"curve {name} holds a value that is not finite")
        if fixed is None:
            worst = int(np.argmin(conductance))
            rows.append((name, label, span, float(conductance[worst]), float(volts[worst])))
            continue
        if not volts.min() <= fixed <= volts.max():
            raise ValueError(f"curve {name} does not reach {fixed} V")
        order = np.argsort(volts)
        value = float(np.interp(fixed, volts[order], conductance[order]))
        rows.append((name, label, span, value, fixed))
    return rows


def write_csv(rows, path, run):
    lines = [f"# {run}", "switch,node_range,min_conductance_us,at_node_v"]
    for _, label, span, value, volts in rows:
        lines.append(f"{label},{span},{value:.4g},{volts:.3f}")
    path.write_text("\n".join(lines) + "\n")


def plot(blocks, path, run):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name, (label, _, _) in CURVES.items():
        volts, conductance = blocks[name]
        style = "-" if len(volts) > 1 and np.ptp(volts) > 0.5 else "o-"
        axis.semilogy(volts, conductance, style, markersize=2, label=label)
    axis.set_xlabel("node voltage (V)")
    axis.set_ylabel("on-conductance (uS)")
    axis.set_title(run, fontsize=8)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", type=pathlib.Path, help="switch_on.dat from a switch_on run")
    parser.add_argument("--run", required=True, help="the command that made the data")
    parser.add_argument("--png", type=pathlib.Path, default=pathlib.Path("doc/plots/switch_on.png"))
    parser.add_argument("--csv", type=pathlib.Path, default=pathlib.Path("doc/switch_on.csv"))
    args = parser.parse_args(argv)

    # Read and check every curve
    print(f"reading {args.data}")
    blocks = read_blocks(args.data)
    rows = summarize(blocks)
    for _, label, _, value, volts in rows:
        print(f"{label}: {value:.4g} uS at {volts:.3f} V")

    # Write the summary and the plot
    args.csv.parent.mkdir(parents=True, exist_ok=True)
    args.png.parent.mkdir(parents=True, exist_ok=True)
    write_csv(rows, args.csv, args.run)
    plot(blocks, args.png, args.run)
    print(f"wrote {args.csv} and {args.png}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"plot_switch_on: {error}", file=sys.stderr)
        sys.exit(1)
