#!/usr/bin/env python3
"""Compare the switch cells with the generated cells they replace."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "compare"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PDK = os.environ.get("PDK", "sky130A")
XSCHEMRC = f"{PDK_ROOT}/{PDK}/libs.tech/xschem/xschemrc"
SETUP = f"{PDK_ROOT}/{PDK}/libs.tech/netgen/{PDK}_setup.tcl"

# Old device names of each part of the generated driver, with the old net
# names that become the new cell's ports and inner nets
PARTS = {
    "subset_decode": {
        "devices": r"X?M[NP](SGB0[AB]?|SG0|CMS0[AB]?|CMS0_OFF)$",
        "nets": {"SAMPLE0": "SAMPLE", "SG0": "SG", "SGB0": "SGB", "CMS0": "CMS"},
    },
    "sign_decode": {
        "devices": r"X?M[NP](SPB0[AB]?|SP0|SN0[AB]?|SNB0)$",
        "nets": {"SIGN0": "SIGN", "SP0": "SP", "SPB0": "SPB", "SN0": "SN", "SNB0": "SNB"},
    },
    "gate_buffer": {
        "devices": r"X?M[NP]TRIMGA?$",
        "nets": {"TRIM_STEP": "IN", "TRIMG": "OUT"},
    },
    "join_driver": {
        "devices": r"X?M[NP]J[BD]$",
        "nets": {},
    },
    "join_bootstrap": {
        "devices": r"X?(CBP|M(CHN|CHP|GT|IN|PE|PB|PU|OC|OF|LF)P)$",
        "nets": {"TCP": "TC", "JOINP": "GATE"},
    },
}


def run(command, log):
    # Run one tool and keep its output beside the results
    with open(log, "w") as handle:
        return subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=OUT).returncode


def old_commit():
    # Find the last commit that still held the generated driver
    deleted = subprocess.run(
        ["git", "rev-list", "-n", "1", "HEAD", "--", "cells/switch_driver.sch"],
        cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    if not deleted:
        sys.exit("no commit touches cells/switch_driver.sch")
    probe = subprocess.run(["git", "cat-file", "-e", f"{deleted}:cells/switch_driver.sch"], cwd=ROOT)
    return deleted if probe.returncode == 0 else f"{deleted}^"


def netlist(schematic, name):
    # Netlist one schematic with xschem as the Makefile does
    target = OUT / f"{name}.spice"
    code = run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", XSCHEMRC,
                "--tcl", "set top_is_subckt 1; set undo_type memory",
                "-o", str(OUT), "-N", target.name, str(schematic)], OUT / f"{name}.xschem.log")
    if code or not target.exists():
        sys.exit(f"xschem failed on {schematic}")
    return target


def read_cards(path):
    # Join continuation lines into whole cards
    cards = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            cards.append(line.strip())
    return cards


def extract_part(old_driver, cell, rule):
    # Cut one part out of the old driver and rename its nets
    pattern = re.compile(rule["devices"], re.IGNORECASE)
    body = []
    nets = set()
    for card in read_cards(old_driver):
        fields = card.split()
        if not pattern.match(fields[0]):
            continue
        pins = 2 if fields[0].upper().startswith("XC") else 4
        renamed = []
        for net in fields[1:1 + pins]:
            net = rule["nets"].get(net.upper(), net.upper())
            renamed.append(net)
            nets.add(net)
        body.append(" ".join([fields[0]] + renamed + fields[1 + pins:]))
    if not body:
        sys.exit(f"no devices of {cell} in the old driver")
    ports = [port for port in read_cards(OUT / f"new_{cell}.spice")[0].split()[2:]]
    text = [f".subckt {cell} {' '.join(ports)}"] + body + [".ends"]
    path = OUT / f"old_{cell}.spice"
    path.write_text("\n".join(text) + "\n")
    return path, len(body)


def compare(cell, old, new):
    # Run netgen and read its verdict
    report = OUT / f"{cell}.lvs"
    run(["netgen", "-batch", "lvs", f"{old} {cell}", f"{new} {cell}", SETUP, str(report)],
        OUT / f"{cell}.netgen.log")
    text = report.read_text() if report.exists() else ""
    if "Circuits match uniquely" in text and "Property errors were found" not in text:
        return "match"
    if "Circuits match uniquely" in text or "Netlists match uniquely" in text:
        return "topology match, property errors"
    return "mismatch"


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    commit = old_commit()
    print(f"old cells from {commit}")

    # Netlist the old and new cells
    for cell in ("bottom_switch", "input_switch", "switch_driver"):
        old_sch = OUT / f"old_{cell}.sch"
        old_sch.write_text(subprocess.run(["git", "show", f"{commit}:cells/{cell}.sch"],
                                          cwd=ROOT, capture_output=True, text=True, check=True).stdout)
        netlist(old_sch, f"old_{cell}")
    for cell in ["bottom_switch", "input_switch"] + list(PARTS):
        netlist(ROOT / "cells" / f"{cell}.sch", f"new_{cell}")

    # Rename the old whole cells to the new cell names
    for cell in ("bottom_switch", "input_switch"):
        path = OUT / f"old_{cell}.spice"
        path.write_text(path.read_text().replace(f"old_{cell}", cell))
        path_new = OUT / f"new_{cell}.spice"
        path_new.write_text(path_new.read_text().replace(f"new_{cell}", cell))
    for cell in PARTS:
        path_new = OUT / f"new_{cell}.spice"
        path_new.write_text(path_new.read_text().replace(f"new_{cell}", cell))

    # Compare every cell and part
    results = []
    for cell in ("bottom_switch", "input_switch"):
        verdict = compare(cell, OUT / f"old_{cell}.spice", OUT / f"new_{cell}.spice")
        results.append((cell, "whole cell", verdict))
        print(f"{cell}: {verdict}")
    old_driver = OUT / "old_switch_driver.spice"
    for cell, rule in PARTS.items():
        part, count = extract_part(old_driver, cell, rule)
        verdict = compare(cell, part, OUT / f"new_{cell}.spice")
        results.append((cell, f"{count} devices of the old driver", verdict))
        print(f"{cell}: {count} old devices, {verdict}")

    (OUT / "summary.txt").write_text("".join(f"{cell}\t{what}\t{verdict}\n" for cell, what, verdict in results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
