"""Okeweave device voltages."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# kit MOSFETs, as subcircuits of the combined models
MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
GROUNDS = {"0", "gnd"}
PAIRS = (("gs", 1, 2), ("gd", 1, 0), ("ds", 0, 2), ("db", 0, 3), ("sb", 2, 3))
STRESS_LIMIT = 1.98


class DeviceError(RuntimeError):
    pass


@dataclass
class Mosfet:
    name: str
    model: str
    nodes: tuple  # drain, gate, source, bulk as full node names


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise DeviceError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_netlist(path, seen=None):
    """The logical lines of a deck and of the files that it includes, kit models left out."""
    path = Path(path)
    if not path.is_file():
        raise DeviceError(f"netlist {path} is missing")
    seen = set() if seen is None else seen
    lines = []
    in_control = False
    for line in logical_lines(path.read_text(errors="replace")):
        lower = line.lower()
        if lower.startswith(".control"):
            in_control = True
        if in_control:
            in_control = not lower.startswith(".endc")
            continue
        match = re.match(r"\.include\s+['\"]?([^'\"\s]+)", line, re.IGNORECASE)
        if match:
            included = Path(match.group(1))
            if not included.is_absolute():
                included = path.parent / included
            if "libs.tech" in str(included) or included in seen:
                continue
            seen.add(included)
            lines += read_netlist(included, seen)
        else:
            lines.append(line)
    return lines


def instance_fields(line):
    """Nodes and subcircuit name of an X line."""
    tokens = re.sub(r"'[^']*'|\{[^}]*\}", "''", line).split()
    positional = [t for t in tokens[1:] if "=" not in t]
    if len(positional) < 1:
        raise DeviceError(f"instance without a subcircuit: {line!r}")
    return tokens[0], positional[:-1], positional[-1]


def mosfets(lines):
    """Every kit MOSFET below the top level, with its terminals as full node names."""
    subcircuits = {}
    top = []
    current = None
    for line in lines:
        lower = line.lower()
        if lower.startswith(".subckt"):
            tokens = lower.split()
            ports = [t for t in tokens[2:] if "=" not in t]
            current = subcircuits[tokens[1]] = (ports, [])
        elif lower.startswith(".ends"):
            current = None
        elif lower.startswith("x"):
            (current[1] if current else top).append(lower)

    found = []

    def expand(body, mapping, prefix, depth):
        if depth > 20:
            raise DeviceError("subcircuits nest deeper than 20 levels")
        for line in body:
            name, nodes, subcircuit = instance_fields(line)
            full = [mapping.get(n, n if n in GROUNDS else prefix + n) for n in nodes]
            if MOSFET.match(subcircuit):
                if len(full) != 4:
                    raise DeviceError(f"{prefix}{name}: {len(full)} terminals")
                found.append(Mosfet(prefix + name, subcircuit, tuple(full)))
            elif subcircuit in subcircuits:
                ports, inner = subcircuits[subcircuit]
                if len(ports) != len(full):
                    raise DeviceError(f"{prefix}{name}: {len(full)} nodes for {len(ports)} ports of {subcircuit}")
                expand(inner, dict(zip(ports, full)), f"{prefix}{name}.", depth + 1)

    expand(top, {}, "", 0)
    return found


def read_raw(path):
    """Time and node voltages of a binary ngspice raw file, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise DeviceError(f"raw file {path} is missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise DeviceError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3:
                names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            in_variables = True
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise DeviceError(f"{path}: header has no variable or point count") from error
    if "complex" in fields.get("flags", ""):
        raise DeviceError(f"{path}: complex data, expected a transient")
    if len(names) != count:
        raise DeviceError(f"{path}: {len(names)} variable names for {count} variables")
    values = np.frombuffer(data[marker + 8:], dtype="<f8")
    if values.size < count * points:
        raise DeviceError(f"{path}: {values.size} values for {count} x {points}")
    values = values[:count * points].reshape(points, count)
    vectors = {}
    for index, name in enumerate(names):
        match = re.fullmatch(r"v\((.+)\)", name)
        vectors[match.group(1) if match else name] = values[:, index]
    return vectors


def stress(devices, vectors):
    """Largest magnitude across each terminal pair, per device."""
    time = vectors.get("time")
    if time is None:
        raise DeviceError("raw file has no time vector")
    zero = np.zeros_like(time)
    rows = []
    for device in devices:
        waves = []
        for node in device.nodes:
            if node in GROUNDS:
                waves.append(zero)
            elif node in vectors:
                waves.append(vectors[node])
            else:
                raise DeviceError(f"{device.name}: node {node} is not in the raw file")
        row = {"name": device.name, "model": device.model}
        for pair, first, second in PAIRS:
            row[pair] = float(np.max(np.abs(waves[first] - waves[second])))
        rows.append(row)
    return rows


def report(rows, limit=STRESS_LIMIT, shown=25):
    """Print the most stressed devices and the figures; returns the count over the limit."""
    def largest(row):
        return max(row[pair] for pair, _, _ in PAIRS)

    rows = sorted(rows, key=largest, reverse=True)
    print(f"{'device':<48} {'model':<28} " + " ".join(f"{'|v' + p + '|':>7}" for p, _, _ in PAIRS))
    for row in rows[:shown]:
        print(f"{row['name']:<48} {row['model']:<28} " + " ".join(f"{row[p]:>7.3f}" for p, _, _ in PAIRS))
    over = [row for row in rows if largest(row) > limit]
    for pair, _, _ in PAIRS:
        print(f"max_v{pair} = {max(row[pair] for row in rows):.4f}")
    print(f"devices = {len(rows)}")
    print(f"devices_over_limit = {len(over)}")
    return len(over)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m okeweave.devices DECK RAW", file=sys.stderr)
        return 2
    try:
        devices = mosfets(read_netlist(argv[0]))
        if not devices:
            raise DeviceError(f"no kit MOSFET found in {argv[0]}")
        report(stress(devices, read_raw(argv[1])))
    except DeviceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
