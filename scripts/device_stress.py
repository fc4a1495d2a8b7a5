"""Largest voltage across any hv MOS of a bench: |Vgs|, |Vgd| and |Vds| over a transient.

A signoff command bench: python3 scripts/device_stress.py DECK. The deck holds the circuit and its sources and
a line '* stress: tran TSTEP TSTOP'. The script reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, flattens the circuit
to find the four nodes of every hv MOS, saves those nodes alone, runs ngspice in $SIGNOFF_DIR and reads the raw file.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

HV_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
ROOT = Path(__file__).resolve().parent.parent


class StressError(Exception):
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
        raise StressError(f"{path} includes itself")
    if not path.is_file():
        raise StressError(f"{path} is missing")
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
                    raise StressError(f"{prefix}{name}: an hv MOS with {len(local)} nodes")
                found.append((f"{prefix}{name}", model, local))
            elif model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(local):
                    raise StressError(f"{prefix}{name}: {len(local)} nodes for the {len(ports)} ports of {model}")
                walk(body, f"{prefix}{name}.", {port.lower(): node for port, node in zip(ports, local)})

    walk(top, "", {})
    return found


def read_raw(path):
    """{vector name: values} of a binary ngspice raw file with real data."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path} is missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace")
    count = int(re.search(r"No\. Variables:\s*(\d+)", header)[1])
    points = int(re.search(r"No\. Points:\s*(\d+)", header)[1])
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+", header.split("Variables:")[-1], re.M)[:count]
    values = np.frombuffer(data[marker + 8:], dtype="<f8")
    if len(names) != count or values.size < count * points:
        raise StressError(f"{path} is cut off")
    table = values[:count * points].reshape(points, count)
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def node_vector(table, node):
    if node == "0":
        return 0.0
    for key in (f"v({node})", node):
        if key in table:
            return table[key]
    raise StressError(f"no vector for node {node}")


def worst(table, found):
    """(volts, device, pair) of the largest |Vgs|, |Vgd| or |Vds| over all devices and times."""
    best = (-1.0, "", "")
    for name, _, (drain, gate, source, _bulk) in found:
        d, g, s = (node_vector(table, node) for node in (drain, gate, source))
        for pair, volts in (("gs", g - s), ("gd", g - d), ("ds", d - s)):
            peak = float(np.max(np.abs(volts)))
            if peak > best[0]:
                best = (peak, name, pair)
    if best[0] < 0:
        raise StressError("no hv MOS in the circuit")
    return best


def deck_text(body, header, netlist, found, stop_line, folder):
    """The run deck: the kit header, the netlist, the expanded bench less its title, saves of the hv MOS nodes."""
    nodes = sorted({node for _, _, terminals in found for node in terminals if node != "0"})
    vvp = ROOT / "build" / "lilcap_trim_cosim.vvp"
    link = Path(folder) / "cosim.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(vvp)
    body = re.sub(r'sim_args=\["[^"]*lilcap_trim_cosim\.vvp"\]', 'sim_args=["./cosim.vvp"]', body)
    lines = [line for line in body.splitlines() if line.strip().lower() != ".end"]
    saves = [f".save {' '.join(f'v({node})' for node in nodes[start:start + 20])}" for start in range(0, len(nodes), 20)]
    control = [".control", f"tran {stop_line[0]} {stop_line[1]}", "write stress.raw", ".endc"]
    return "\n".join(["* device stress", Path(header).read_text(), f".include {netlist}", *lines[1:], *saves, *control, ".end"]) + "\n"


def main(arguments):
    if len(arguments) != 1:
        print("usage: device_stress.py DECK", file=sys.stderr)
        return 2
    try:
        deck = Path(arguments[0])
        header, netlist, folder = (os.environ.get(f"SIGNOFF_{name}") for name in ("HEADER", "NETLIST", "DIR"))
        if not (header and netlist and folder):
            raise StressError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
        text = expand(deck, ROOT)
        stop = re.search(r"^\*\s*stress:\s*tran\s+(\S+)\s+(\S+)", text, re.M)
        if not stop:
            raise StressError(f"{deck} has no '* stress: tran TSTEP TSTOP' line")
        found = devices(*parse(Path(netlist).read_text() + "\n" + text))
        run = Path(folder) / "stress.sp"
        run.write_text(deck_text(text, header, netlist, found, stop.groups(), folder))
        done = subprocess.run(["ngspice", "-b", run.name], cwd=folder, capture_output=True, text=True)
        (Path(folder) / "stress.log").write_text(done.stdout + done.stderr)
        if done.returncode or "aborted" in done.stdout:
            raise StressError(f"ngspice failed; see {folder}/stress.log")
        volts, name, pair = worst(read_raw(Path(folder) / "stress.raw"), found)
    except StressError as error:
        print(f"error: device stress: {error}")
        return 1
    print(f"hv_devices = {len(found)}")
    print(f"device_max_v = {volts:.4g}")
    print(f"* worst: {name}, |V{pair}|")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
