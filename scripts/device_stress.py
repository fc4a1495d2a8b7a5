"""Largest voltages across the hv MOS of a bench over a transient: gate oxide, drain-source and junctions.

A signoff command bench: python3 -m scripts.device_stress DECK. The deck holds the circuit and its sources and
a line '* stress: tran TSTEP TSTOP'. The script reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, flattens the circuit
to find the four nodes of every hv MOS, saves those nodes alone, runs ngspice in $SIGNOFF_DIR and reads the raw file.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from scripts.deck import DeckError, devices, expand, parse, without

ROOT = Path(__file__).resolve().parent.parent


class StressError(DeckError):
    pass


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


def peaks(table, found):
    """Worst cases over all devices and times, each (volts, device, what):
    gate, the largest |Vgs| or |Vgd|; drain, the largest |Vds|; junction, the largest forward bias of a source, drain
    or n-well junction (0 when every junction is reversed)."""
    gate, drain, junction = (-1.0, "", ""), (-1.0, "", ""), (0.0, "", "none forward")
    for name, model, (drain_node, gate_node, source_node, bulk_node) in found:
        d, g, s, b = (node_vector(table, node) for node in (drain_node, gate_node, source_node, bulk_node))
        for pair, volts in (("gs", g - s), ("gd", g - d)):
            peak = float(np.max(np.abs(volts)))
            if peak > gate[0]:
                gate = (peak, name, f"|V{pair}|")
        peak = float(np.max(np.abs(d - s)))
        if peak > drain[0]:
            drain = (peak, name, "|Vds|")
        # an nmos junction opens with its bulk above source or drain, a pmos one below; an n-well below the substrate
        sign = 1.0 if model == "sg13_hv_nmos" else -1.0
        sides = [("bulk-source", sign * (b - s)), ("bulk-drain", sign * (b - d))]
        if model == "sg13_hv_pmos":
            sides.append(("n-well to substrate", 0.0 - b))
        for side, volts in sides:
            peak = float(np.max(volts))
            if peak > junction[0]:
                junction = (peak, name, side)
    if gate[0] < 0:
        raise StressError("no hv MOS in the circuit")
    return {"gate": gate, "drain": drain, "junction": junction}


def seconds(word):
    """A time as ngspice writes it (12u, 1.5e-5), in seconds."""
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([munpf]?)s?", word.strip().lower())
    if not match:
        raise StressError(f"unreadable time {word}")
    return float(match[1]) * {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[match[2]]


def after(table, start):
    """The table from the first point at or after start."""
    first = int(np.searchsorted(table["time"], start))
    if first >= len(table["time"]):
        raise StressError(f"the run ends before {start * 1e6:g} us")
    return {name: values[first:] for name, values in table.items()}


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
    control = [".control", f"tran {stop_line[0]} {stop_line[1]}", "write stress.raw", "rusage", ".endc"]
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
        marker = re.search(r"^\*\s*stress:\s*settled\s+(\S+)", text, re.M)
        if not marker:
            raise StressError(f"{deck} has no '* stress: settled TIME' line")
        settled = seconds(marker[1])
        cells = Path(netlist).read_text()
        text = without(text, set(parse(cells)[0]))
        found = devices(*parse(cells + "\n" + text))
        run = Path(folder) / "stress.sp"
        run.write_text(deck_text(text, header, netlist, found, stop.groups(), folder))
        done = subprocess.run(["ngspice", "-b", run.name], cwd=folder, capture_output=True, text=True)
        (Path(folder) / "stress.log").write_text(done.stdout + done.stderr)
        if done.returncode or "aborted" in done.stdout:
            raise StressError(f"ngspice failed; see {folder}/stress.log")
        table = read_raw(Path(folder) / "stress.raw")
        worst = peaks(table, found)
        operating = peaks(after(table, settled), found)
    except DeckError as error:
        print(f"error: device stress: {error}")
        return 1
    print(f"hv_devices = {len(found)}")
    for figure, (volts, name, what) in (("gate_max_v", worst["gate"]), ("drain_max_v", worst["drain"]),
                                        ("junction_forward_v", operating["junction"]),
                                        ("junction_forward_ramp_v", worst["junction"])):
        print(f"{figure} = {volts:.4g}")
        print(f"* {figure}: {name or 'no device'}, {what}")
    print(f"device_max_v = {max(worst['gate'][0], worst['drain'][0]):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
