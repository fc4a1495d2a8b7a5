"""Loop gains of lilcap_core, opened at its amplifier inputs and at its CMFB node.

A signoff command bench: python3 -m scripts.loop_gain DECK. The deck instantiates lilcap_core_open, which is
lilcap_core with four more ports: GP and GN carry the gates of the input pair (SP and SN in the core), CMFBO the
gates of the bottom sources and CMFBI the switched-capacitor side of the CMFB node. The core comes from
$SIGNOFF_NETLIST when it is drawn (flat, as extracted), else from spice/lilcap_core.spice over the leaves there.
The deck writes the phase-4 loop gain, the closed loop and the closed loop with the amplifier dead into $SIGNOFF_DIR,
and crosscheck() compares the loop gain that the last two imply with the double injection's.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from scripts.deck import DeckError, expand, logical_lines

ROOT = Path(__file__).resolve().parent.parent
CORE = "lilcap_core"
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
FIGURE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*$", re.I)
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|failed!", re.I | re.M)
REFERENCE_HZ = 1e3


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


def vector(path, name):
    """(frequencies, values) of one complex vector that wrdata wrote with its name."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["frequency", name, name]:
        raise LoopError(f"{path} does not hold the vector {name}")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise LoopError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != 3 or len(rows) < 2 or not np.all(np.isfinite(rows)) \
            or np.any(np.diff(rows[:, 0]) <= 0):
        raise LoopError(f"{path} is not a frequency sweep of one complex vector")
    return rows[:, 0], rows[:, 1] + 1j * rows[:, 2]


def crossover(frequencies, loop):
    """(frequency, phase margin in degrees) where the loop gain first falls through 0 dB."""
    level = 20 * np.log10(np.abs(loop))
    falls = np.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0]
    if level[0] < 0 or not len(falls):
        raise LoopError("the loop gain does not fall through 0 dB")
    index = falls[0]
    share = level[index] / (level[index] - level[index + 1])
    frequency = frequencies[index] * (frequencies[index + 1] / frequencies[index]) ** share
    phase = np.angle(loop[index]) + share * np.angle(loop[index + 1] / loop[index])
    return frequency, 180 - np.degrees(-phase) % 360


def crosscheck(folder):
    """The loop gain implied by the closed loop, against the double injection's, as printed figures.

    With the charge input's gain H, its gain with the amplifier dead H0 and its ideal gain Hi (Cin/Cf), the
    asymptotic-gain model H = (Hi T + H0)/(1 + T) gives T = (H - H0)/(Hi - H). Hi is the real part of H at 1 kHz,
    where the loop gain is above 60 dB and the fixture's inductors are open.
    """
    folder = Path(folder)
    frequencies, loop = vector(folder / "phase4_loop.data", "loop")
    closed_frequencies, closed = vector(folder / "closed_loop.data", "closed")
    dead_frequencies, dead = vector(folder / "dead_loop.data", "dead")
    for other in (closed_frequencies, dead_frequencies):
        if len(other) != len(frequencies) or not np.allclose(other, frequencies, rtol=1e-9, atol=0):
            raise LoopError("the loop, closed-loop and dead-loop sweeps have different frequencies")
    start = int(np.searchsorted(frequencies, REFERENCE_HZ))
    if start >= len(frequencies) - 1 or closed[start].real == 0:
        raise LoopError(f"no closed-loop gain at {REFERENCE_HZ:g} Hz")
    implied = (closed - dead) / (closed[start].real - closed)
    frequency, margin = crossover(frequencies, loop)
    closed_frequency, closed_margin = crossover(frequencies[start:], implied[start:])
    return {"closed_loop_ugf_hz": closed_frequency, "closed_loop_margin_deg": closed_margin,
            "margin_difference_deg": closed_margin - margin,
            "ugf_difference_pct": 100 * (closed_frequency / frequency - 1)}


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
        checked = crosscheck(folder)
    except DeckError as error:
        print(f"error: loop gain: {error}")
        return 1
    figures = [line.strip() for line in done.stdout.splitlines() if FIGURE.match(line)]
    print("\n".join(figures + [f"{name} = {value:.6g}" for name, value in checked.items()]))
    return 0 if figures else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
