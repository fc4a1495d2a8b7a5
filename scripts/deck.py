"""Reading the project's own decks as ngspice reads them."""

import re
from pathlib import Path


HV_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
# the kit's own subcircuits, which hold no hv MOS; any other unknown instance is an error
KIT_PARTS = ("cap_cmim", "rhigh", "rppd", "rsil", "cparasitic", "sg13_lv_nmos", "sg13_lv_pmos")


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


def parse(text):
    """({subcircuit: (ports, [instance lines])}, [top-level instance lines])."""
    subcircuits, top, inside = {}, [], None
    control = False
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        if control:
            control = word != ".endc"
            continue
        if word == ".subckt":
            words = [part for part in line.split()[1:] if "=" not in part and part.lower() != "params:"]
            inside = words[0].lower()
            subcircuits[inside] = (words[1:], [])
        elif word == ".ends":
            inside = None
        elif word[0] == "x":
            (subcircuits[inside][1] if inside else top).append(line)
    return subcircuits, top


def without(text, names):
    """The deck's text less the subcircuits that the netlist defines, as signoff drops a deck's own copies."""
    out, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() in names:
            skipping = True
        if not skipping:
            out.append(line)
        if skipping and words and words[0].lower() == ".ends":
            skipping = False
    return "\n".join(out)


def devices(subcircuits, top):
    """(path, model, [d, g, s, b]) of every hv MOS, with nodes named as ngspice names them."""
    found = []

    def walk(lines, prefix, mapping):
        for line in lines:
            words = [word for word in line.split() if "=" not in word]
            name, nodes, model = words[0].lower(), words[1:-1], words[-1].lower()
            local = [mapping.get(node.lower(), f"{prefix}{node.lower()}" if node != "0" else "0") for node in nodes]
            if model in HV_MODELS:
                if len(local) != 4:
                    raise DeckError(f"{prefix}{name}: an hv MOS with {len(local)} nodes")
                found.append((f"{prefix}{name}", model, local))
            elif model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(local):
                    raise DeckError(f"{prefix}{name}: {len(local)} nodes for the {len(ports)} ports of {model}")
                walk(body, f"{prefix}{name}.", {port.lower(): node for port, node in zip(ports, local)})
            elif model not in KIT_PARTS:
                raise DeckError(f"{prefix}{name}: no subcircuit {model}")

    walk(top, "", {})
    return found
