#!/usr/bin/env python3
"""Okeweave datasheet plots."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from okeweave import sndr  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:red"}
MODES = {"convert_n1": 1, "convert_n2": 2, "convert_n4": 4}
LIMIT_LSB = 1.5
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class PlotError(RuntimeError):
    pass


def figures(path):
    """Every 'name = number' line of one log."""
    if not path.is_file():
        raise PlotError(f"missing {path}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def windows(post_log):
    """(y in volts, error in LSB) of every window in a convert bench's table."""
    if not post_log.is_file():
        raise PlotError(f"missing {post_log}")
    rows = []
    for line in post_log.read_text().splitlines():
        fields = line.split()
        if len(fields) == 8 and fields[0].isdigit():
            rows.append((float(fields[4]), float(fields[7])))
    if not rows:
        raise PlotError(f"no window table in {post_log}")
    return rows


def plot_code_error(spec, out):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    markers = {1: "o", 2: "s", 4: "^"}
    for bench, mode in MODES.items():
        for corner in CORNERS:
            rows = windows(spec / bench / corner / "post.log")
            y, error = zip(*rows)

            # Shift the corners apart a little, since most windows read alike at all three
            y = [value + 0.015 * (CORNERS.index(corner) - 1) for value in y]
            label = f"N = {mode}, {corner}"
            axes.scatter(y, error, s=22, marker=markers[mode], color=COLOURS[corner],
                         facecolors="none" if mode != 1 else COLOURS[corner], label=label)
    axes.axhline(LIMIT_LSB, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("ideal y (V)")
    axes.set_ylabel("code error (LSB)")
    axes.set_xlim(-1.25, 1.25)
    axes.set_ylim(0, 1.6)
    axes.legend(fontsize=6, ncol=3, loc="upper center")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def plot_spectrum(spec, out):
    codes_file = spec / "sndr" / "tt" / "conversions.csv"
    if not codes_file.is_file():
        raise PlotError(f"missing {codes_file}")
    data = np.loadtxt(codes_file, delimiter=",", skiprows=1, usecols=(1, 2), dtype=int)
    samples = sndr.reconstruct(data[:, 0], data[:, 1])
    power = sndr.spectrum(samples)
    full_scale = 2 * (1.2 * sndr.SAMPLES / 2) ** 2
    spectrum = 10 * np.log10(np.maximum(power, 1e-30) / full_scale)
    result = sndr.sndr_db(samples)
    frequency = np.arange(len(spectrum)) * 10e6 / sndr.SAMPLES / 1e6
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    axes.plot(frequency, spectrum, linewidth=0.6, color="tab:blue")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dB full scale)")
    axes.set_title(f"model at tt, N = 1, 4096 samples: SNDR {result:.1f} dB", fontsize=9)
    axes.set_ylim(-120, 5)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def plot_trim(spec, out):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        runs = sorted((spec / "trim").glob(f"{corner}_temp_*_sample_*"))
        if not runs:
            raise PlotError(f"no trim runs of {corner} under {spec / 'trim'}")
        code, untrimmed, residual = [], [], []
        for run in runs:
            found = figures(run / "command.log")
            for name in ("trim_code", "offset_untrimmed_mv", "offset_residual_mv"):
                if name not in found:
                    raise PlotError(f"no {name} in {run / 'command.log'}")
            code.append(found["trim_code"])
            untrimmed.append(found["offset_untrimmed_mv"])
            residual.append(found["offset_residual_mv"])
        axes.scatter(code, untrimmed, s=14, color=COLOURS[corner], label=f"{corner}, trim code 0")
        axes.scatter(code, residual, s=14, marker="x", color=COLOURS[corner],
                     label=f"{corner}, searched code")
    axes.axhline(5, color="black", linewidth=0.8, linestyle="--")
    axes.axhline(-5, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("trim code chosen by the search")
    axes.set_ylabel("comparator offset (mV)")
    axes.legend(fontsize=6, ncol=3)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def plot_power(spec, blocks, out):
    pins = {}
    power_txt = spec / "power" / "tt" / "power.txt"
    if not power_txt.is_file():
        raise PlotError(f"missing {power_txt}")
    for line in power_txt.read_text().split("\n"):
        if line.strip():
            name, volts, amps = line.split()
            pins[name] = float(volts) * float(amps) * 1e6
    by_mode = {}
    for bench, mode in MODES.items():
        found = figures(spec / bench / "tt" / "run.log")
        if "window_power_uw" not in found:
            raise PlotError(f"no window_power_uw in {spec / bench / 'tt' / 'run.log'}")
        by_mode[mode] = found["window_power_uw"]
    driver = figures(blocks / "switch_power" / "tt" / "run.log")["switch_power_uw"]
    comparator = figures(blocks / "comparator_timing" / "tt" / "run.log")["power_uw"]

    figure, (left, right) = plt.subplots(1, 2, figsize=(7.2, 3.2))
    supplies = {"VDDA": pins["VDDA"], "VREFP": pins["VREFP"], "VCM": pins["VCM"]}
    blocks_on_vdda = {"switch drivers": driver, "comparator": comparator}
    left.bar(list(supplies), list(supplies.values()), color="tab:blue", label="power bench, by pin")
    left.bar(list(blocks_on_vdda), list(blocks_on_vdda.values()), color="tab:gray",
             label="block benches, on VDDA")
    left.set_ylabel("power at tt, N = 1 (uW)")
    left.tick_params(axis="x", labelrotation=30, labelsize=7)
    left.legend(fontsize=7)
    left.grid(alpha=0.3, axis="y")
    right.bar([f"N = {mode}" for mode in by_mode], list(by_mode.values()), color="tab:green")
    right.set_ylabel("analog power at tt (uW)")
    right.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, nargs="?", default=ROOT / "build" / "signoff" / "okeweave",
                        help="the signoff output folder of signoff/okeweave.toml")
    parser.add_argument("--blocks", type=Path, required=True,
                        help="spec folder of a run of the switch_power and comparator_timing benches at tt")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    options = parser.parse_args(argv)

    spec = options.run / "spec"
    options.out.mkdir(parents=True, exist_ok=True)
    steps = (("code_error.png", lambda path: plot_code_error(spec, path)),
             ("sndr_spectrum.png", lambda path: plot_spectrum(spec, path)),
             ("trim_offset.png", lambda path: plot_trim(spec, path)),
             ("power.png", lambda path: plot_power(spec, options.blocks, path)))
    for name, step in steps:
        print(f"plot {name}", flush=True)
        step(options.out / name)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotError, KeyError, ValueError) as error:
        sys.exit(f"error: {error}")
