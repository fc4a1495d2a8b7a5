"""Reading the project's own decks as ngspice reads them."""

import re
from pathlib import Path


class DeckError(Exception):
    pass


def logical_lines(text):
    """Lines with continuations joined and comments dropped, as ngspice reads them."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.sub(r"\s;.*$|\s\$\s.*$", "", line)
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def expand(path, root, seen=()):
    """The deck's text with the project's own includes read in; the kit's libraries stay as lines."""
    path = Path(path)
    if path in seen:
        raise DeckError(f"{path} includes itself")
    if not path.is_file():
        raise DeckError(f"{path} is missing")
    out = []
    for line in path.read_text().splitlines():
        line = line.replace("$ROOT", str(root)).replace("${ROOT}", str(root))
        match = re.match(r"""\s*\.inc(?:lude)?\s+['"]?([^'"\s]+)""", line, re.I)
        if match and "/libs.tech/" not in match[1]:
            name = Path(match[1])
            target = name if name.is_absolute() else path.parent / name
            out.append(expand(target, root, (*seen, path)))
        else:
            out.append(line)
    return "\n".join(out)
