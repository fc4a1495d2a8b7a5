"""Loop gains of lilcap_core, opened at its amplifier inputs and at its CMFB node.

A signoff command bench: python3 -m scripts.loop_gain DECK. The deck instantiates lilcap_core_open, which is
lilcap_core with four more ports: GP and GN carry the gates of the input pair (SP and SN in the core), CMFBO the
gates of the bottom sources and CMFBI the switched-capacitor side of the CMFB node. The core comes from
$SIGNOFF_NETLIST when it is drawn (flat, as extracted), else from spice/lilcap_core.spice over the leaves there.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from scripts.deck import DeckError, expand, logical_lines

ROOT = Path(__file__).resolve().parent.parent
CORE = "lilcap_core"
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
FIGURE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*$", re.I)
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|failed!", re.I | re.M)


class LoopError(DeckError):
    pass


def subcircuit(text, name):
    """(ports, body lines) of one .subckt in a netlist, or None where the netlist has none of that name."""
    ports, body, inside = None, [], False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1].lower() == name:
            ports, inside = [word for word in words[2:] if "=" not in word], True
        elif keyword == ".ends" and inside:
            return ports, body
        elif inside:
            body.append(line)
    if inside:
        raise LoopError(f".subckt {name} has no .ends")
    return None


def nodes_of(words):
    """(first node index, node count) of an element line, by its kind."""
    kind = words[0][0].lower()
    if kind == "x":
        plain = [index for index, word in enumerate(words) if "=" not in word]
        return 1, plain[-1] - 1
    if kind == "m":
        return 1, 4
    if kind in "crl":
        return 1, 2
    raise LoopError(f"no rule to open the loop across {words[0]}")


def open_core(ports, body):
    """The lines of lilcap_core_open."""
    hierarchical = any(line.split()[0][0].lower() == "x" and line.split()[-1].lower() == "lilcap_ota" for line in body)
    lines, seen = [], set()
    for line in body:
        words = line.split()
        first, count = nodes_of(words)
        model = [word for word in words if "=" not in word][-1].lower()
        for index in range(first, first + count):
            net = words[index].upper()
            if hierarchical and model == "lilcap_ota":
                rename = {"SP": "GP", "SN": "GN", "CMFB": "CMFBO"}
            elif hierarchical:
                rename = {"CMFB": "CMFBI"}
            elif model in MOS_MODELS and index == first + 1:
                rename = {"SP": "GP", "SN": "GN", "CMFB": "CMFBO"}
            else:
                rename = {"CMFB": "CMFBI"}
            if net in rename:
                words[index] = rename[net]
                seen.add(rename[net])
        lines.append(" ".join(words))
    missing = {"GP", "GN", "CMFBO", "CMFBI"} - seen
    if missing:
        raise LoopError(f"lilcap_core has no {', '.join(sorted(missing))} to open the loops at")
    return [f".subckt lilcap_core_open {' '.join(ports)} GP GN CMFBO CMFBI", *lines, ".ends lilcap_core_open"]


def deck_text(body, header, netlist):
    """The run deck: the kit header, the netlist, the opened core and the bench less its title."""
    text = Path(netlist).read_text()
    found = subcircuit(text, CORE)
    hand = ""
    if found is None:
        hand = (ROOT / "spice" / f"{CORE}.spice").read_text()
        found = subcircuit(hand, CORE)
        if found is None:
            raise LoopError(f"spice/{CORE}.spice defines no {CORE}")
    lines = [line for line in body.splitlines()[1:] if line.strip().lower() != ".end"]
    return "\n".join(["* loop gains", Path(header).read_text(), f".include {netlist}", hand, *open_core(*found),
                      *lines, ".end"]) + "\n"


def main(arguments):
    if len(arguments) != 1:
        print("usage: loop_gain.py DECK", file=sys.stderr)
        return 2
    try:
        header, netlist, folder = (os.environ.get(f"SIGNOFF_{name}") for name in ("HEADER", "NETLIST", "DIR"))
        if not (header and netlist and folder):
            raise LoopError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
        run = Path(folder) / "loop_gain.sp"
        run.write_text(deck_text(expand(Path(arguments[0]), ROOT), header, netlist))
        done = subprocess.run(["ngspice", "-b", run.name], cwd=folder, capture_output=True, text=True)
        (Path(folder) / "loop_gain.log").write_text(done.stdout + done.stderr)
        if done.returncode or FAILURE.search(done.stdout):
            raise LoopError(f"ngspice failed; see {folder}/loop_gain.log")
    except DeckError as error:
        print(f"error: loop gain: {error}")
        return 1
    figures = [line.strip() for line in done.stdout.splitlines() if FIGURE.match(line)]
    print("\n".join(figures))
    return 0 if figures else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
