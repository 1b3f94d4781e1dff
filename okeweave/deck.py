"""Okeweave deck text"""

import re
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
