"""The model bench: block simulations at the corner, the model built from them, its gain against a transistor run of
the whole circuit in the same corner, and the noise and dynamic range. Run by signoff as a command bench."""

import json
import math
import os
import sys
from pathlib import Path

from model import charge, noise, parameters
from model.simulate import ROOT, Corner, DeckError, need
from scripts.deck import devices, parse

DECKS = ROOT / "benches" / "model"


def build(corner):
    """The corner's circuit, from the capacitance, amplifier and switch runs."""
    capacitances = corner.run(DECKS / "capacitance.sp")
    operating = corner.run(DECKS / "ota_dc.sp")
    switch = corner.run(DECKS / "switch.sp")
    return parameters.circuit(capacitances, operating, corner.folder / "ota_dc.txt", switch)


def agreement(model_gain, transistor_gain):
    """Absolute difference of the model's gain from the transistors', in percent of the latter."""
    if transistor_gain == 0:
        raise DeckError("the transistor gain is 0, so no agreement can be given")
    return abs(model_gain - transistor_gain) / abs(transistor_gain) * 100


def main():
    try:
        corner = Corner()
        kelvin = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
        circuit = build(corner)

        noisy = corner.run(DECKS / "noise.sp", noise.weights(circuit))
        held = {phase: need(noisy, f"noise_held{phase}_uv", "noise") * 1e-6 for phase in (1, 2, 3, 4)}
        terms = noise.terms(circuit, held, kelvin)
        gates = {path: nodes[1] for path, _, nodes in devices(*parse(corner.netlist.read_text() + "\n" +
                                                                          (corner.folder / "noise.sp").read_text()))}
        frequencies, vectors = noise.spectra(corner.folder / "phase1_sources.txt")
        powers = noise.sources(frequencies, vectors)
        # the deck picks the plot by its number, so the table must show the phase-1 run's band and total
        found = math.sqrt(sum(powers.values()))
        if abs(frequencies[0] / noise.LOWEST - 1) > 0.01 or abs(found / held[1] - 1) > 0.02:
            raise DeckError(f"phase1_sources.txt holds {found * 1e6:.4g} uV from {frequencies[0]:.4g} Hz, not the "
                            f"phase-1 run's {held[1] * 1e6:.4g} uV from {noise.LOWEST:g} Hz")
        shares = noise.shares(powers, gates)
        divider = need(noisy, "vcm_noise_uv", "noise")
        divider_ktc = math.sqrt(noise.BOLTZMANN * kelvin / (need(noisy, "vcm_capacitance_pf", "noise") * 1e-12)) * 1e6
        if not 0.5 < divider / divider_ktc < 2:
            raise DeckError(f"the VCM divider shows {divider:.3g} uV against a kT/C of {divider_ktc:.3g} uV, so its "
                            "resistors make no proper noise in .noise")

        model_gain = charge.gain(circuit) * 1e-12
        transistors = corner.run(DECKS / "gain.sp")
        transistor_gain = need(transistors, "gain_transistor_mv_per_ff", "transistor gain")
    except (DeckError, ValueError) as error:
        print(f"error: model bench: {error}")
        return 1

    matrix = circuit.matrix(0.0, 0.0, 0)
    index = charge.INDEX
    figures = {
        "gain_model_mv_per_ff": model_gain,
        "gain_transistor_mv_per_ff": transistor_gain,
        "gain_agreement_pct": agreement(model_gain, transistor_gain),
        "cm_error_mv": need(transistors, "cm_error_mv", "transistor gain"),
        "summing_shift_mv": need(transistors, "summing_shift_mv", "transistor gain"),
        "cf_pf": -matrix[index["sp"], index["outp"]] * 1e12,
        "cg_pf": matrix[index["ap"], index["ap"]] * 1e12,
        "amplifier_gain_db": 20 * math.log10(circuit.amplifier.gain(0.0)),
        "amplifier_gain_swing_db": 20 * math.log10(circuit.amplifier.swing_gain(1.28)),
        "injected_mid_fc": circuit.injection.charge(circuit.vcm) * 1e15,
        "vcm_noise_uv": divider,
        "vcm_ktc_uv": divider_ktc,
        **{f"noise_phase{phase}_uv": terms[f"phase{phase}"] * 1e6 for phase in (1, 2, 3, 4)},
        **{f"noise_phase1_{part}_uv": terms["phase1"] * math.sqrt(share) * 1e6 for part, share in shares.items()},
        "noise_ktc_uv": terms["ktc"] * 1e6,
        "noise_sample_uv": terms["sample"] * 1e6,
        "noise_400hz_uv": terms["band"] * 1e6,
        "dynamic_range_db": noise.dynamic_range(terms["band"]),
    }
    figures = {name: float(value) for name, value in figures.items()}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("* the noise figures are an estimate from .noise of each phase's held node, with kT/C inside them;")
    print("* noise_ktc is the held nodes' kT/C alone, from their capacitances, and the phase-1 term is split by its")
    print("* sources into the switches gated by a phase, the amplifier (the rest of the core) and the bias")

    # this run's parameters and figures, for the long records that make draws from the model
    record = {"corner": corner.name, "parameters": parameters.dump(circuit), "figures": figures}
    (corner.folder / "model.json").write_text(json.dumps(record, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
