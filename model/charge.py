"""Four phases of one Lilcap sample in charge, each summing node with its common mode free."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

NODES = ("sp", "sn", "outp", "outn", "ap", "an", "inp", "inn", "exc", "excb")
INDEX = {name: number for number, name in enumerate(NODES)}
CORE = ("sp", "sn", "outp", "outn", "ap", "an")
DRIVEN = ("outp", "outn", "exc", "excb")

# closed switches of each phase: S_in, S_rst, S_cgo, S_cgi
SWITCHES = {
    1: (("inp", "sp"), ("inn", "sn"), ("sp", "outp"), ("sn", "outn")),
    2: (("inp", "sp"), ("inn", "sn"), ("ap", "outp"), ("an", "outn")),
    3: (("sp", "outp"), ("sn", "outn")),
    4: (("ap", "sp"), ("an", "sn")),
}

# exc and excb in units of VEXC: EXC rises at the start of phase 2 and falls at the start of phase 1
EXCITATION = {1: (0.0, 1.0), 2: (1.0, 0.0), 3: (1.0, 0.0), 4: (1.0, 0.0)}

HALVES = (("sp", "outp", "ap", "inp"), ("sn", "outn", "an", "inn"))


@dataclass
class Amplifier:
    """Static transfer of the shared amplifier: the input difference v(sp) - v(sn) that holds each output difference,
    and the output common mode above VCM, from a .dc sweep."""

    output: np.ndarray
    input: np.ndarray
    common: np.ndarray

    def __post_init__(self):
        order = np.argsort(self.output)
        self.output, self.input, self.common = (np.asarray(values, float)[order]
                                                for values in (self.output, self.input, self.common))
        if len(self.output) < 3 or np.any(np.diff(self.output) <= 0):
            raise ValueError("the amplifier sweep needs at least 3 distinct output points")

    def error(self, vod):
        """v(sp) - v(sn) at the output difference vod. Past the sweep it goes on with the slope at the sweep's end,
        so that an output driven past the swing keeps its sign, although the amplifier would clip it."""
        if vod < self.output[0]:
            slope = (self.input[1] - self.input[0]) / (self.output[1] - self.output[0])
            return float(self.input[0] + slope * (vod - self.output[0]))
        if vod > self.output[-1]:
            slope = (self.input[-1] - self.input[-2]) / (self.output[-1] - self.output[-2])
            return float(self.input[-1] + slope * (vod - self.output[-1]))
        return float(np.interp(vod, self.output, self.input))

    def common_mode(self, vod):
        return float(np.interp(vod, self.output, self.common))

    def swing_gain(self, swing):
        """The lower incremental gain of the two at +-swing."""
        return min(self.gain(swing), self.gain(-swing))

    def gain(self, vod, span=0.05):
        """Incremental gain -d(vod)/d(vid) about vod."""
        low, high = vod - span, vod + span
        return -(high - low) / (self.error(high) - self.error(low))


@dataclass
class TrimArray:
    """Capacitances of one trim array at its input: the fixed section to excb, each bit's step to excb (its side
    selected) or to exc (the other side), and the input's whole capacitance, which the code does not change."""

    fixed_excb: float
    fixed_exc: float
    bits_excb: tuple
    bits_exc: tuple
    total: float

    def couplings(self, selected, magnitude):
        """(to exc, to excb) with the 8-bit magnitude applied."""
        steps = self.bits_excb if selected else self.bits_exc
        added = sum(step for bit, step in enumerate(steps) if magnitude >> bit & 1)
        if selected:
            return self.fixed_exc, self.fixed_excb + added
        return self.fixed_exc + added, self.fixed_excb


@dataclass
class Injection:
    """Charge that an opening switch leaves on its held side, against the held side's level."""

    levels: np.ndarray
    charges: np.ndarray

    def charge(self, level):
        return float(np.interp(level, self.levels, self.charges, left=None, right=None)
                     if self.levels[0] <= level <= self.levels[-1]
                     else np.polyval(np.polyfit(self.levels, self.charges, 1), level))


@dataclass
class Circuit:
    """Everything that the model takes from the corner's simulations, and the sensor."""

    core: np.ndarray                  # Maxwell matrix of CORE, farads
    trim: TrimArray
    amplifier: Amplifier
    injection: Injection
    vcm: float
    vexc: float = 2.0
    sensor: float = 1e-12
    pad: float = 3e-12
    trim_n: TrimArray = None

    def matrix(self, rest, change, code):
        """Maxwell matrix of every node for a rest difference and a change dC (farads) and a 9-bit code."""
        size = len(NODES)
        matrix = np.zeros((size, size))
        places = [INDEX[name] for name in CORE]
        matrix[np.ix_(places, places)] = self.core

        def couple(first, second, value):
            add_capacitor(matrix, INDEX[first], INDEX[second], value)

        couple("exc", "inp", self.sensor + rest / 2 + change)
        couple("exc", "inn", self.sensor - rest / 2 - change)
        matrix[INDEX["inp"], INDEX["inp"]] += self.pad
        matrix[INDEX["inn"], INDEX["inn"]] += self.pad

        # trim arrays; code[8] low drives the inp array from excb
        sign, magnitude = code >> 8 & 1, code & 0xFF
        for node, array, selected in (("inp", self.trim, sign == 0), ("inn", self.trim_n or self.trim, sign == 1)):
            to_exc, to_excb = array.couplings(selected, magnitude)
            couple(node, "exc", to_exc)
            couple(node, "excb", to_excb)
            matrix[INDEX[node], INDEX[node]] += array.total - to_exc - to_excb
        return matrix


def add_capacitor(matrix, first, second, value):
    """A capacitor between two rows of a Maxwell matrix."""
    matrix[first, first] += value
    matrix[second, second] += value
    matrix[first, second] -= value
    matrix[second, first] -= value


def groups(phase):
    """Nodes joined by the closed switches of a phase, as a list of sets."""
    parent = {name: name for name in NODES}

    def root(name):
        while parent[name] != name:
            name = parent[name]
        return name

    for first, second in SWITCHES[phase]:
        parent[root(first)] = root(second)
    joined = {}
    for name in NODES:
        joined.setdefault(root(name), set()).add(name)
    return list(joined.values())


def floating(phase):
    """Groups that hold their charge in a phase: neither driven by the amplifier nor by the excitation."""
    return [group for group in groups(phase) if not group & set(DRIVEN)]


def capacitance(matrix, group):
    """Capacitance of a group of nodes to everything outside it."""
    places = [INDEX[name] for name in group]
    return float(matrix[np.ix_(places, places)].sum())


def settle(circuit, matrix, phase, previous, added=None, offset=0.0):
    """Node voltages at the end of a phase, from those at the end of the one before.

    added: extra charge on a node's group ({node: coulombs}), offset: the amplifier's input error in this phase.
    """
    held = floating(phase)
    charges = [sum(matrix[INDEX[name]] @ previous for name in group) + sum((added or {}).get(name, 0.0)
                                                                            for name in group) for group in held]
    exc, excb = EXCITATION[phase]

    def voltages(vod):
        volts = np.zeros(len(NODES))
        volts[INDEX["exc"]], volts[INDEX["excb"]] = exc * circuit.vexc, excb * circuit.vexc
        common = circuit.vcm + circuit.amplifier.common_mode(vod)
        for group in groups(phase):
            for output, level in (("outp", common + vod / 2), ("outn", common - vod / 2)):
                if output in group:
                    volts[[INDEX[name] for name in group]] = level
        if held:
            # each held group: its charge fixes its one voltage against every known node
            system = np.zeros((len(held), len(held)))
            right = np.array(charges, float)
            for row, group in enumerate(held):
                rows = [INDEX[name] for name in group]
                right[row] -= matrix[rows].sum(axis=0) @ volts
                for column, other in enumerate(held):
                    system[row, column] = matrix[np.ix_(rows, [INDEX[name] for name in other])].sum()
            for group, level in zip(held, np.linalg.solve(system, right)):
                volts[[INDEX[name] for name in group]] = level
        return volts

    def residual(vod):
        volts = voltages(vod)
        return volts[INDEX["sp"]] - volts[INDEX["sn"]] - circuit.amplifier.error(vod) - offset

    vod = brentq(residual, -100.0, 100.0, xtol=1e-12)
    return voltages(vod)


def injected(circuit, before, after, volts):
    """Charge left on the nodes that the switches opening between two phases leave holding."""
    added = {}
    closed = {frozenset(pair) for pair in SWITCHES[after]}
    held = set().union(*floating(after)) if floating(after) else set()
    for pair in SWITCHES[before]:
        if frozenset(pair) in closed:
            continue
        sides = [name for name in pair if name in held]
        for name in sides:
            added[name] = added.get(name, 0.0) + circuit.injection.charge(volts[INDEX[name]]) / len(sides)
    return added


def sample(circuit, rest, change, code, offsets=None, charges=None, samples=2, until=4):
    """Differential output at the end of phase 4 (or of phase until) of the last of a number of samples.

    offsets: {phase: volts} added to the amplifier's input error; charges: {(phase, node): coulombs} left on a node
    when the phase ends, as noise. Both act in the last sample alone.
    """
    matrix = circuit.matrix(rest, change, code)
    volts = np.full(len(NODES), circuit.vcm)
    volts[INDEX["exc"]], volts[INDEX["excb"]] = circuit.vexc, 0.0
    phase = 4
    for number in range(samples):
        last = number == samples - 1
        for following in (1, 2, 3, 4):
            added = injected(circuit, phase, following, volts)
            if last and charges:
                for (ending, node), value in charges.items():
                    if ending == phase:
                        added[node] = added.get(node, 0.0) + value
            offset = (offsets or {}).get(following, 0.0) if last else 0.0
            volts = settle(circuit, matrix, following, volts, added, offset)
            phase = following
            if last and phase == until:
                break
    return volts[INDEX["outp"]] - volts[INDEX["outn"]]


def gain(circuit, code=0, rest=0.0, change=80e-15):
    """Gain in V/F from +change and -change."""
    return (sample(circuit, rest, change, code) - sample(circuit, rest, -change, code)) / (2 * change)
