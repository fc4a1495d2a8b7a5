"""Block simulations of the model, run in ngspice through the corner's header and netlist that signoff hands over."""

import math
import os
import re
import subprocess
from pathlib import Path

from scripts.deck import DeckError, expand, parse, without

ROOT = Path(__file__).resolve().parent.parent
COSIM = ROOT / "build" / "lilcap_trim_cosim.vvp"
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.I)


class SimulationError(DeckError):
    pass


class Corner:
    """The corner's header, netlist and run folder, from signoff's environment."""

    def __init__(self, header=None, netlist=None, folder=None):
        header = header or os.environ.get("SIGNOFF_HEADER")
        netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
        folder = folder or os.environ.get("SIGNOFF_DIR")
        if not (header and netlist and folder):
            raise SimulationError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
        self.header, self.netlist, self.folder = (Path(path).resolve() for path in (header, netlist, folder))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cells = set(parse(self.netlist.read_text())[0])
        self.name = os.environ.get("SIGNOFF_CORNER", self.header.read_text().splitlines()[0].lstrip("* ").strip())

    def run(self, deck, params=None):
        """Figures printed by one bench deck of benches/model, as {name: value}; params become .param lines."""
        deck = Path(deck)
        text = without(expand(deck, ROOT), self.cells)
        if "lilcap_trim_cosim.vvp" in text:
            link = self.folder / "cosim.vvp"
            if link.is_symlink() or link.exists():
                link.unlink()
            link.symlink_to(COSIM)
            text = re.sub(r'sim_args=\["[^"]*lilcap_trim_cosim\.vvp"\]', 'sim_args=["./cosim.vvp"]', text)
        lines = text.splitlines()
        body = [line for line in lines[1:] if line.strip().lower() != ".end"]
        run = self.folder / f"{deck.stem}.sp"
        values = [f".param {name}={value:.9g}" for name, value in (params or {}).items()]
        text = "\n".join([lines[0], self.header.read_text(), *values, f".include {self.netlist}", *body, ".end"])
        run.write_text(text + "\n")
        done = subprocess.run(["ngspice", "-b", run.name], cwd=self.folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (self.folder / f"{deck.stem}.log").write_text(log)
        if done.returncode or re.search(r"^\s*(error|.*aborted|.*timestep too small)", log, re.I | re.M):
            raise SimulationError(f"ngspice failed on {deck.name}; see {self.folder / deck.stem}.log")
        return figures(log, deck.name)


def figures(text, source="the log"):
    """Every 'name = number' line; a value that is not a finite number is an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise SimulationError(f"{source}: unreadable value in '{line.strip()}'") from None
        if not math.isfinite(value):
            raise SimulationError(f"{source}: {match[1]} is {match[2]}")
        found[match[1].lower()] = value
    if not found:
        raise SimulationError(f"{source} printed no figure")
    return found


def need(values, name, source="the simulation"):
    if name not in values:
        raise SimulationError(f"{source} gave no {name}")
    return values[name]
