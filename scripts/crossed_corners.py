#!/usr/bin/env python3
"""Okeweave crossed corners."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "crossed"

# Crossings of the specification's ranges that the signed-off corners leave out.
# tctrl takes the slow bound wherever the supply is low or the process slow.
CROSSINGS = (
    ("ss_1v98_0c", "ss", 1.98, 0, None, 1.5e-9),
    ("ff_1v62_85c", "ff", 1.62, 85, None, 1.5e-9),
    ("sf_1v62_0c", "sf", 1.62, 0, None, 1.5e-9),
    ("sf_1v62_85c", "sf", 1.62, 85, None, 1.5e-9),
    ("fs_1v62_0c", "fs", 1.62, 0, None, 1.5e-9),
    ("fs_1v62_85c", "fs", 1.62, 85, None, 1.5e-9),
    ("ss_rc_low", "ss", 1.62, 0, "low", 1.5e-9),
    ("ff_rc_high", "ff", 1.98, 85, "high", 0.4e-9),
)

# Figures kept in the record: bench, figure, worst direction, bound and its source
FIGURES = (
    ("switch_on", "input_switch_us", "min", None, ""),
    ("switch_on", "sample_gate_us", "min", None, ""),
    ("switch_on", "join_switch_us", "min", None, ""),
    ("switch_on", "top_switch_us", "min", None, ""),
    ("switch_track", "track_ns", "max", 28.0, "tracking budget"),
    ("switch_settle", "settle_vrefp_ns", "max", 2.2, "bit-loop budget"),
    ("switch_settle", "settle_vrefn_ns", "max", 2.2, "bit-loop budget"),
    ("switch_settle", "settle_16_ns", "max", 2.2, "bit-loop budget"),
    ("switch_settle", "settle_vcm_ns", "max", 5.7, "bit-loop budget"),
    ("switch_driver", "break_before_make_ps", "min", 0.0, "above 0"),
    ("switch_driver", "cmpclk_delay_ns", "min", None, ""),
    ("switch_driver", "cmpclk_high_ns", "min", 2.5, "comparator reset"),
    ("switch_driver", "join_boost_min_v", "min", None, ""),
    ("comparator_timing", "decision_time_ns", "max", 2.0, "bit-loop budget"),
    ("comparator_timing", "decision_time_1mv_ns", "max", None, ""),
    ("comparator_timing", "power_uw", "max", None, ""),
    ("kick", "kick_state_lsb", "absmax", 0.1, "code-error budget"),
    ("trim", "offset_trimmed_mv", "absmax", 5.0, "specification"),
    ("trim", "trim_range_mv", "min", 45.0, "specification"),
    ("weights", "weight_error_pct", "max", 0.8, "specification"),
    ("convert_n1", "code_error_lsb", "max", 1.5, "specification"),
)

# benches whose rows run mismatch samples; the others run without mismatch
SAMPLED = ("trim", "weights")

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def configuration():
    """The project's configuration with the crossings added as corners."""
    lines = ['include = "signoff/okeweave.toml"', 'name = "crossed"', ""]
    for name, process, vdd, temp, passives, tctrl in CROSSINGS:
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"',
                  f"vdd = {vdd}", f"temp = {temp}"]
        if passives:
            lines += [f'res = "{passives}"', f'cap = "{passives}"']
        lines += [f"params = {{vddd = {vdd}, tctrl = {tctrl}}}", ""]
    return "\n".join(lines)


def figures_of(folder):
    """Every 'name = number' line of the run logs below folder, by name."""
    found = {}
    for log in [*folder.rglob("run.log"), *folder.rglob("post.log"), *folder.rglob("command.log")]:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def worst(values, direction):
    """The worst of a figure's values in the given direction."""
    if direction == "max":
        return max(values)
    if direction == "min":
        return min(values)
    if direction == "absmax":
        return max(values, key=abs)
    raise ValueError(f"unknown direction {direction}")


def meets(value, direction, bound):
    """Whether a worst value keeps its bound."""
    if bound is None:
        return None
    if direction == "min":
        return value > bound if bound == 0.0 else value >= bound
    return abs(value) <= bound


def table(run_folder, corners, benches):
    """Markdown table of the kept figures, one column a crossing, and the misses."""
    header = "| Bench | Figure | Bound | " + " | ".join(corners) + " |"
    lines = [header, "|" + "---|" * (3 + len(corners))]
    misses = []
    for bench, figure, direction, bound, source in FIGURES:
        if bench not in benches:
            continue
        cells = []
        for corner in corners:
            folders = sorted(run_folder.glob(f"*/spec/{bench}/{corner}*"))
            values = []
            for folder in folders:
                values += figures_of(folder).get(figure, [])
            if not values:
                cells.append("no figure")
                misses.append(f"{bench}.{figure} at {corner}: no figure")
                continue
            value = worst(values, direction)
            cells.append(f"{value:.4g}")
            if meets(value, direction, bound) is False:
                misses.append(f"{bench}.{figure} at {corner}: {value:.4g} against {bound} ({source})")
        text = "" if bound is None else f"{'at least' if direction == 'min' else 'at most'} {bound:g}"
        lines.append(f"| {bench} | {figure} | {text} | " + " | ".join(cells) + " |")
    return "\n".join(lines), misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--samples", type=int, default=4)
    parser.add_argument("--corner", default=",".join(c[0] for c in CROSSINGS))
    parser.add_argument("--bench", default=",".join(dict.fromkeys(f[0] for f in FIGURES)))
    parser.add_argument("--table-only", action="store_true")
    arguments = parser.parse_args(argv)

    corners = arguments.corner.split(",")
    known = {c[0] for c in CROSSINGS}
    unknown = [c for c in corners if c not in known]
    if unknown:
        sys.exit(f"error: unknown crossing {', '.join(unknown)}")

    # write the configuration and run the benches
    OUT.mkdir(parents=True, exist_ok=True)
    config = OUT / "crossed.toml"
    config.write_text(configuration() + "\n")
    run_folder = OUT / "run"
    benches = arguments.bench.split(",")
    groups = [([b for b in benches if b not in SAMPLED], 0, "nominal"),
              ([b for b in benches if b in SAMPLED], arguments.samples, "sampled")]
    status = 0
    for group, samples, label in groups:
        if not group or arguments.table_only:
            continue
        command = ["signoff", "sim", str(config.relative_to(ROOT)), *group,
                   "--corner", ",".join(corners), "-j", str(arguments.jobs),
                   "--samples", str(samples), "--out", str((run_folder / label).relative_to(ROOT))]
        print("running:", " ".join(command), flush=True)
        with open(OUT / f"signoff_{label}.log", "w") as log:
            done = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        print(f"signoff sim exit {done.returncode}; log in {OUT / f'signoff_{label}.log'}", flush=True)
        status = status or done.returncode

    # tabulate
    text, misses = table(run_folder, corners, arguments.bench.split(","))
    (OUT / "crossed.md").write_text(text + "\n")
    print(text)
    for miss in misses:
        print("miss:", miss)
    return 1 if misses or status else 0


if __name__ == "__main__":
    sys.exit(main())
