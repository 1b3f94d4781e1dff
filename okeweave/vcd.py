"""Reader for ngspice eprvcd output."""

import re
from pathlib import Path

UNIT_FS = {"fs": 1, "ps": 10**3, "ns": 10**6, "us": 10**9}


class VcdError(ValueError):
    pass


def read_vcd(path, names):
    """Value changes of the named one-bit vars as {name: [(time_fs, value), ...]}.

    Times are converted to fs from the file's timescale. eprvcd picks the
    timescale from the run (1 fs and 1 ps have both been seen).
    """
    path = Path(path)
    if not path.is_file():
        raise VcdError(f"{path}: no such VCD file")

    tokens = path.read_text().split()
    identifiers = {}
    timescale = None
    position = 0
    in_header = True

    while in_header and position < len(tokens):
        token = tokens[position]
        if token == "$var":
            end = tokens.index("$end", position)
            fields = tokens[position + 1:end]
            if len(fields) < 4:
                raise VcdError(f"{path}: bad $var {' '.join(fields)}")
            width, identifier, name = fields[1], fields[2], fields[3]
            if width != "1":
                raise VcdError(f"{path}: var {name} has width {width}, expected 1")
            identifiers[identifier] = name
            position = end + 1
        elif token == "$timescale":
            end = tokens.index("$end", position)
            timescale = "".join(tokens[position + 1:end])
            position = end + 1
        elif token == "$enddefinitions":
            position = tokens.index("$end", position) + 1
            in_header = False
        elif token.startswith("$"):
            position = tokens.index("$end", position) + 1
        else:
            raise VcdError(f"{path}: unexpected {token!r} in the header")

    if in_header:
        raise VcdError(f"{path}: no $enddefinitions")
    if timescale is None:
        raise VcdError(f"{path}: no $timescale")
    match = re.fullmatch(r"(1|10|100)(fs|ps|ns|us)", timescale)
    if not match:
        raise VcdError(f"{path}: timescale {timescale} is not understood")
    scale = int(match.group(1)) * UNIT_FS[match.group(2)]

    missing = [name for name in names if name not in identifiers.values()]
    if missing:
        raise VcdError(f"{path}: no var {', '.join(missing)}")

    changes = {name: [] for name in identifiers.values()}
    time = None
    for token in tokens[position:]:
        if token.startswith("#"):
            try:
                time = int(token[1:]) * scale
            except ValueError:
                raise VcdError(f"{path}: bad time {token}") from None
            continue
        if token == "$dumpvars" and time is None:
            time = 0
        if token.startswith("$"):
            continue
        if time is None:
            raise VcdError(f"{path}: value change {token} before any time")
        value, identifier = token[0], token[1:]
        if identifier not in identifiers:
            raise VcdError(f"{path}: unknown identifier {identifier!r} at {time} fs")
        if value not in "01":
            raise VcdError(f"{path}: {identifiers[identifier]} is {value} at {time} fs")
        changes[identifiers[identifier]].append((time, int(value)))

    return {name: changes[name] for name in names}
