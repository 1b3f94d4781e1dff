"""Okeweave deck text"""

import re
import subprocess
from pathlib import Path

INCLUDE = re.compile(r"\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


class DeckError(RuntimeError):
    pass


def expand(text, root):
    """The deck with $ROOT filled in and the project's own includes inlined."""
    lines = []
    for line in text.replace("$ROOT", str(root)).splitlines():
        match = INCLUDE.match(line)
        if match and Path(match.group(1)).is_file():
            lines.append(expand(Path(match.group(1)).read_text(), root))
        elif match:
            raise DeckError(f"{match.group(1)} is not a file")
        else:
            lines.append(line)
    return "\n".join(lines)


def run_converter(template, folder, header, netlist, root, extra=""):
    """One ngspice run of a whole-converter deck through signoff's header and netlist.

    Returns the VCD that the deck writes, after checking the run's log."""
    folder.mkdir(parents=True, exist_ok=True)
    title, _, rest = expand(Path(template).read_text(), root).partition("\n")
    run_file = folder / "run.sp"
    run_file.write_text(f"{title}\n.include {header}\n.include {netlist}\n{rest}\n{extra}")
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", str(run_file)], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if "error" in line.lower() or "mismatched" in line]
    vcd = folder / "okeweave.vcd"
    if done.returncode != 0 or errors or not vcd.is_file():
        first = errors[0] if errors else f"exit {done.returncode}"
        raise DeckError(f"ngspice run in {folder} failed: {first}")
    return vcd
