"""The model's parameters, from the block simulations of benches/model at one corner."""

from pathlib import Path

import numpy as np

from model.charge import CORE, Amplifier, Circuit, Injection, TrimArray
from model.simulate import SimulationError, need

SHORT = {"sp": "sp", "sn": "sn", "outp": "op", "outn": "on", "ap": "ap", "an": "an"}
INPUTS = ("sp", "sn")


def core_matrix(values):
    """Maxwell matrix of the core's six nodes. A summing node is the amplifier's input, so a current seen at an
    output when a summing node is driven holds the amplifier's transconductance; such a pair is read the other way."""
    size = len(CORE)
    matrix = np.zeros((size, size))
    for row, first in enumerate(CORE):
        for column, second in enumerate(CORE):
            if first == second:
                matrix[row, column] = need(values, f"core_{SHORT[first]}_{SHORT[first]}", "capacitance")
                continue
            forward = need(values, f"core_{SHORT[first]}_{SHORT[second]}", "capacitance")
            backward = need(values, f"core_{SHORT[second]}_{SHORT[first]}", "capacitance")
            if first in INPUTS and second not in INPUTS:
                matrix[row, column] = backward
            elif second in INPUTS and first not in INPUTS:
                matrix[row, column] = forward
            else:
                matrix[row, column] = (forward + backward) / 2
    if np.any(np.diag(matrix) <= 0):
        raise SimulationError("capacitance: a core node has no capacitance of its own")
    return matrix


def trim_array(values):
    """One trim array: the step of each bit from its measurement with that bit alone set."""
    def read(name):
        return need(values, name, "capacitance")

    fixed_excb = read("trim_sel1_clear_excb")
    fixed_exc = read("trim_sel1_clear_exc")
    bits_excb = tuple(read(f"trim_sel1_bit{bit}_excb") - fixed_excb for bit in range(8))
    bits_exc = tuple(read(f"trim_sel0_bit{bit}_exc") - read("trim_sel0_clear_exc") for bit in range(8))
    total = -read("trim_sel1_clear_in")
    if min(bits_excb + bits_exc) <= 0 or total <= fixed_excb:
        raise SimulationError("capacitance: a trim bit or the array's input reads no capacitance")
    return TrimArray(fixed_excb, fixed_exc, bits_excb, bits_exc, total)


def amplifier(path):
    """The .dc sweep of the amplifier, columns vod, vid and output common mode above VCM."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    try:
        table = np.loadtxt(path, skiprows=1)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] < 4 or len(table) < 3 or not np.all(np.isfinite(table)):
        raise SimulationError(f"{path} is not a sweep of vod, vid and common mode")
    return Amplifier(table[:, 1], table[:, 2], table[:, 3])


def injection(values, vcm):
    """Charge on the held side of an opening switch at VCM - 0.3 V, VCM and VCM + 0.3 V."""
    charges = [need(values, f"injected_{level}_fc", "switch") * 1e-15 for level in ("low", "mid", "high")]
    return Injection(np.array([vcm - 0.3, vcm, vcm + 0.3]), np.array(charges))


def circuit(capacitances, operating, sweep, switch):
    vcm = need(operating, "vcm_v", "amplifier sweep")
    return Circuit(core=core_matrix(capacitances), trim=trim_array(capacitances), amplifier=amplifier(sweep),
                   injection=injection(switch, vcm), vcm=vcm)


def dump(circuit):
    """The circuit as plain numbers, for a record."""
    return {
        "core": circuit.core.tolist(),
        "trim": {"fixed_excb": circuit.trim.fixed_excb, "fixed_exc": circuit.trim.fixed_exc,
                 "bits_excb": list(circuit.trim.bits_excb), "bits_exc": list(circuit.trim.bits_exc),
                 "total": circuit.trim.total},
        "amplifier": {"output": circuit.amplifier.output.tolist(), "input": circuit.amplifier.input.tolist(),
                      "common": circuit.amplifier.common.tolist()},
        "injection": {"levels": circuit.injection.levels.tolist(), "charges": circuit.injection.charges.tolist()},
        "vcm": circuit.vcm,
        "vexc": circuit.vexc,
    }


def load(data):
    """A circuit from dump()."""
    try:
        trim = data["trim"]
        return Circuit(core=np.array(data["core"], float),
                       trim=TrimArray(trim["fixed_excb"], trim["fixed_exc"], tuple(trim["bits_excb"]),
                                      tuple(trim["bits_exc"]), trim["total"]),
                       amplifier=Amplifier(**{key: np.array(values, float)
                                              for key, values in data["amplifier"].items()}),
                       injection=Injection(np.array(data["injection"]["levels"], float),
                                           np.array(data["injection"]["charges"], float)),
                       vcm=float(data["vcm"]), vexc=float(data["vexc"]))
    except (KeyError, TypeError, ValueError) as error:
        raise SimulationError(f"a model record is incomplete: {error}") from None
