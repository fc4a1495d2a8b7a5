"""Noise of one sample from the .noise of each phase's held node, and the dynamic range in a 400 Hz band.

ngspice has no periodic noise analysis and its devices are silent in transient, so this is an estimate. The noise
that a phase leaves behind is the .noise, from 33 kHz to 10 GHz, of the node that the switch opening at its end
leaves holding charge: the summing nodes in the resets of phases 1 and 3, plate A of Cg in phase 2, and the output
in phase 4. Each holds the amplifier's noise and the thermal noise of the switches, whose integral is the kT/C of
that node. The kT/C of each held node is also worked out alone from the measured capacitances, to show its share; it
is not added again. The phase-1 term, the largest, is split by its sources: the switches (every device gated by a
phase, S_in, the trim arrays and the filter's switches), the amplifier (the rest of the core) and the bias.
"""

import math
from pathlib import Path

import numpy as np

from model.charge import INDEX, capacitance, sample

BOLTZMANN = 1.380649e-23
SAMPLE_RATE = 50e3
BAND = 400.0
LOWEST = 33e3                    # lower end of the noise decks' integration, Hz
FULL_SCALE = 1.28

# the switch opening at the end of a phase, and the nodes that it leaves holding charge, one per half
HELD = {1: (("sp", "inp"), ("sn", "inn")), 2: (("ap",), ("an",)), 3: (("sp",), ("sn",))}

# sources of the noise deck by part: instances that are switches, gate nets of the switches in the core
SWITCH_CELLS = {"xsinp", "xsinn", "xtrimp", "xtrimn", "xfsp", "xfsn"}
SWITCH_GATES = {"p1", "p1b", "p2", "p2b", "p3", "p3b", "p4", "p4b", "sin", "sinb"}
PARTS = ("switches", "amplifier", "bias")


def held_capacitances(circuit):
    """{phase: capacitance of the held group}, P half, at rest 0 and code 0."""
    matrix = circuit.matrix(0.0, 0.0, 0)
    return {phase: capacitance(matrix, positive) for phase, (positive, _) in HELD.items()}


def weights(circuit):
    """Each node's share of the charge that a summing node holds when a reset ends, over its capacitance, for the
    held quantities of the noise deck."""
    matrix = circuit.matrix(0.0, 0.0, 0)
    found = {}
    for phase in (1, 3):
        group = HELD[phase][0]
        total = capacitance(matrix, group)
        share = {node: sum(matrix[INDEX[name], INDEX[node]] for name in group) / total for node in ("inp", "sp", "outp")}
        if phase == 1:
            found.update(weight1_inp=share["inp"], weight1_sp=share["sp"], weight1_out=share["outp"])
        else:
            found.update(weight3_out=share["outp"])
    return found


def charge_gains(circuit, step=1e-15):
    """{phase: (output per coulomb on the P half, on the N half)} for charge frozen when the phase ends."""
    base = sample(circuit, 0.0, 0.0, 0)
    gains = {}
    for phase, (positive, negative) in HELD.items():
        gains[phase] = tuple((sample(circuit, 0.0, 0.0, 0, charges={(phase, side[0]): step}) - base) / step
                             for side in (positive, negative))
    return gains


def terms(circuit, held, kelvin):
    """Output noise of one sample, V rms differential: each phase, kT/C alone, the sum of the phases, and the sum in
    a 400 Hz band. held: {phase: V rms differential of the held quantity}, from .noise."""
    capacitances = held_capacitances(circuit)
    gains = charge_gains(circuit)
    found = {}
    ktc = 0.0
    for phase in (1, 2, 3):
        total = capacitances[phase]
        positive, negative = gains[phase]
        # a differential held voltage is half a frozen charge on each side, of opposite sign
        found[f"phase{phase}"] = abs(positive - negative) / 2 * total * held[phase]
        ktc += (positive ** 2 + negative ** 2) * BOLTZMANN * kelvin * total
    found["phase4"] = held[4]
    found["ktc"] = math.sqrt(ktc)
    found["sample"] = math.sqrt(sum(found[f"phase{phase}"] ** 2 for phase in (1, 2, 3, 4)))
    # each sample's noise is independent and white to the Nyquist frequency
    found["band"] = found["sample"] * math.sqrt(BAND / (SAMPLE_RATE / 2))
    return found


def dynamic_range(band_noise, full_scale=FULL_SCALE):
    """dB of a full-scale sine (+-full_scale differential) over the noise in the band."""
    if band_noise <= 0:
        raise ValueError("the noise in the band must be positive")
    return 20 * np.log10(full_scale / math.sqrt(2) / band_noise)


def spectra(path):
    """(frequencies, {vector: values}) of a wrdata table of a .noise run, each vector with its own scale column.
    Some source names hold spaces ('... 1/f noise'), so a name runs from one scale column's header to the next."""
    lines = Path(path).read_text().splitlines() if Path(path).is_file() else []
    if len(lines) < 3:
        raise ValueError(f"{path} is missing or holds no spectrum")
    names, current = [], None
    for token in lines[0].split():
        if token == "frequency" and (current is None or current):
            if current is not None:
                names.append(" ".join(current))
            current = []
        else:
            current.append(token)
    names.append(" ".join(current or []))
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise ValueError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != 2 * len(names):
        raise ValueError(f"{path}: {rows.shape[-1]} columns for {len(names)} vectors")
    return rows[:, 0], {name: rows[:, 2 * index + 1] for index, name in enumerate(names)}


def sources(frequencies, vectors):
    """{source: noise power at the output, V^2} of every noise source, from the per-source spectra (V/sqrt(Hz)).
    A device's parts (its flicker, its channel and so on) are left out, since its own spectrum holds them."""
    if "onoise_spectrum" not in vectors:
        raise ValueError("the table has no onoise_spectrum")
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    whole = [name for name in names if not any(name != other and name.startswith((other + "_", other + " "))
                                                  for other in names)]
    powers = {name: float(np.trapezoid(vectors[name] ** 2, frequencies)) for name in whole}
    total = float(np.trapezoid(vectors["onoise_spectrum"] ** 2, frequencies))
    if total <= 0 or abs(sum(powers.values()) / total - 1) > 0.01:
        raise ValueError(f"the sources add up to {sum(powers.values()):.4g} V^2, not the output's {total:.4g} V^2")
    return powers


def part(source, gates):
    """switches, amplifier or bias, for a source vector such as onoise_n.xcore.x5.nsg13_hv_pmos or onoise_rvexc.
    gates: {device path: gate net} of every hv MOS of the deck."""
    name = source.removeprefix("onoise_")
    if len(name) > 2 and name[1] == ".":
        name = name[2:]
    path = name.rsplit(".", 1)[0] if "." in name else name
    top = path.split(".")[0]
    if top in SWITCH_CELLS or gates.get(path) in SWITCH_GATES:
        return "switches"
    return "amplifier" if top == "xcore" else "bias"


def shares(powers, gates):
    """{part: its share of the output's noise power}."""
    total = sum(powers.values())
    found = dict.fromkeys(PARTS, 0.0)
    for source, power in powers.items():
        found[part(source, gates)] += power / total
    return found
