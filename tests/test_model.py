import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from model import bench, charge, noise, parameters, table
from model.simulate import SimulationError, figures

CF = 1e-12
CG = 4e-12


def ideal_core(extra_sp_outp=0.0):
    """Cf and Cg alone, both halves, as a Maxwell matrix of sp, sn, outp, outn, ap, an."""
    matrix = np.zeros((6, 6))
    places = {name: number for number, name in enumerate(charge.CORE)}

    for summing, output, plate in (("sp", "outp", "ap"), ("sn", "outn", "an")):
        charge.add_capacitor(matrix, places[summing], places[output], CF + extra_sp_outp)
        matrix[places[plate], places[plate]] += CG
    return matrix


def ideal_trim():
    steps = tuple(2.5e-15 * 2 ** bit for bit in range(8))
    return charge.TrimArray(1e-12, 0.0, steps, steps, 1e-12 + sum(steps))


def circuit(gain=None, core=None):
    output = np.linspace(-2, 2, 41)
    error = np.zeros_like(output) if gain is None else -output / gain
    return charge.Circuit(core=ideal_core() if core is None else core, trim=ideal_trim(),
                          amplifier=charge.Amplifier(output, error, np.zeros_like(output)),
                          injection=charge.Injection(np.array([1.35, 1.65, 1.95]), np.zeros(3)), vcm=1.65)


class KnownAnswers(unittest.TestCase):
    def test_ideal_amplifier_gives_4_and_16_mv_per_ff(self):
        ideal = circuit()
        phase2 = charge.sample(ideal, 0.0, 80e-15, 0, until=2) - charge.sample(ideal, 0.0, -80e-15, 0, until=2)
        self.assertAlmostEqual(abs(phase2) / 160e-15 * 1e-12, 4.0, places=9)
        self.assertAlmostEqual(charge.gain(ideal) * 1e-12, 16.0, places=9)

    def test_sign_follows_the_sensor(self):
        self.assertGreater(charge.sample(circuit(), 0.0, 80e-15, 0), 0)
        self.assertLess(charge.sample(circuit(), 0.0, -80e-15, 0), 0)

    def test_finite_gain_matches_the_closed_form(self):
        gain = 2000.0
        summing = 1e-12 + 3e-12 + ideal_trim().total
        beta2 = CF / (CF + summing)
        beta4 = CF / (CF + CG)
        expected = 16.0 / (1 + 1 / (gain * beta2)) / (1 + 1 / (gain * beta4))
        self.assertAlmostEqual(charge.gain(circuit(gain), change=1e-15) * 1e-12, expected, places=5)
        self.assertLess(expected, 16.0 * (1 - 5e-3))

    def test_coupling_across_cf_adds_to_cf(self):
        wider = circuit(core=ideal_core(extra_sp_outp=10e-15))
        expected = 16.0 * (CF / (CF + 10e-15)) ** 2
        self.assertAlmostEqual(charge.gain(wider) * 1e-12, expected, places=6)

    def test_trim_code_cancels_its_rest(self):
        ideal = circuit()
        self.assertAlmostEqual(charge.sample(ideal, 500e-15, 0.0, 100) * 1e3, 0.0, places=6)
        self.assertAlmostEqual(charge.sample(ideal, -500e-15, 0.0, 256 + 100) * 1e3, 0.0, places=6)
        self.assertAlmostEqual(charge.sample(ideal, 500e-15, 0.0, 99) * 1e3, 16.0 * 2.5, places=6)

    def test_unmatched_fixed_section_moves_gain(self):
        mismatched = circuit()
        mismatched.trim = charge.TrimArray(1.1e-12, 0.0, ideal_trim().bits_excb, ideal_trim().bits_exc,
                                           1.1e-12 + sum(ideal_trim().bits_excb))
        self.assertGreater(charge.gain(mismatched) * 1e-12, 16.0 * 1.005)

    def test_unequal_cf_halves_in_both_orders(self):
        for first, second in ((1.0, 1.02), (1.02, 1.0)):
            core = ideal_core()
            core[0, 0] += (first - 1) * CF
            core[0, 2] -= (first - 1) * CF
            core[2, 0] -= (first - 1) * CF
            core[1, 1] += (second - 1) * CF
            core[1, 3] -= (second - 1) * CF
            core[3, 1] -= (second - 1) * CF
            value = charge.gain(circuit(core=core)) * 1e-12
            self.assertTrue(16.0 / 1.02 ** 2 < value < 16.0, value)


class Noise(unittest.TestCase):
    def test_output_term_alone(self):
        found = noise.terms(circuit(), {1: 0.0, 2: 0.0, 3: 0.0, 4: 1e-3}, 300.0)
        self.assertAlmostEqual(found["sample"], 1e-3)
        self.assertAlmostEqual(found["band"], 1e-3 * math.sqrt(400 / 25e3))

    def test_phase2_plate_noise_is_amplified_by_cg_over_cf(self):
        found = noise.terms(circuit(), {1: 0.0, 2: 1e-4, 3: 0.0, 4: 0.0}, 300.0)
        self.assertAlmostEqual(found["phase2"] / 1e-4, CG / CF, places=6)

    def test_ktc_of_the_reset_of_phase_1(self):
        found = noise.terms(circuit(), {phase: 0.0 for phase in (1, 2, 3, 4)}, 300.0)
        summing = CF + 1e-12 + 3e-12 + ideal_trim().total
        per_half = math.sqrt(noise.BOLTZMANN * 300.0 * summing) / CF * CG / CF
        plate = math.sqrt(noise.BOLTZMANN * 300.0 * CG) / CF
        reset = math.sqrt(noise.BOLTZMANN * 300.0 * CF) / CF
        self.assertAlmostEqual(found["ktc"], math.sqrt(2 * (per_half ** 2 + plate ** 2 + reset ** 2)), delta=1e-9)

    def test_dynamic_range(self):
        self.assertAlmostEqual(noise.dynamic_range(1.28 / math.sqrt(2) / 1000), 60.0)
        with self.assertRaises(ValueError):
            noise.dynamic_range(0.0)


class NoiseSources(unittest.TestCase):
    FREQUENCIES = np.array([1e3, 1e4, 1e5])

    def table(self, folder, columns):
        """A wrdata table with a scale column before each vector, as ngspice writes it."""
        names = " ".join(f"frequency {name}" for name in columns)
        rows = [" ".join(f"{frequency:g} {values[row]:g}" for values in columns.values())
                for row, frequency in enumerate(self.FREQUENCIES)]
        path = Path(folder) / "sources.txt"
        path.write_text(f"{names}\n" + "\n".join(rows) + "\n")
        return path

    def columns(self, switch=3.0, pair=4.0):
        # a device's own spectrum holds its parts, which must not be counted again
        return {"onoise_spectrum": np.full(3, np.hypot(switch, pair)),
                "onoise_n.xsinp.xm1.nsg13_hv_nmos": np.full(3, switch),
                "onoise_n.xsinp.xm1.nsg13_hv_nmos_flicker": np.full(3, switch),
                "onoise_n.xcore.x5.nsg13_hv_pmos": np.full(3, pair),
                "onoise_n.xcore.x5.nsg13_hv_pmos 1/f noise": np.full(3, pair)}

    def test_known_split_in_both_orders(self):
        gates = {"xcore.x5": "sp", "xsinp.xm1": "sin"}
        for switch, pair in ((3.0, 4.0), (4.0, 3.0)):
            with tempfile.TemporaryDirectory() as folder:
                found = noise.shares(noise.sources(*noise.spectra(self.table(folder, self.columns(switch, pair)))),
                                     gates)
            self.assertAlmostEqual(found["switches"], switch ** 2 / 25)
            self.assertAlmostEqual(found["amplifier"], pair ** 2 / 25)
            self.assertEqual(found["bias"], 0.0)

    def test_parts(self):
        gates = {"xcore.x1": "p1b", "xcore.x2": "cmfb", "xbias.xm1": "ibias"}
        self.assertEqual(noise.part("onoise_n.xcore.x1.nsg13_hv_pmos", gates), "switches")
        self.assertEqual(noise.part("onoise_n.xcore.x2.nsg13_hv_nmos", gates), "amplifier")
        self.assertEqual(noise.part("onoise_n.xtrimp.xm3.nsg13_hv_nmos", gates), "switches")
        self.assertEqual(noise.part("onoise_n.xbias.xm1.nsg13_hv_nmos", gates), "bias")
        self.assertEqual(noise.part("onoise_rvexc", gates), "bias")

    def test_sources_that_miss_the_total_fail(self):
        columns = self.columns()
        columns["onoise_spectrum"] = np.full(3, 10.0)
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ValueError):
                noise.sources(*noise.spectra(self.table(folder, columns)))

    def test_garbled_or_missing_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ValueError):
                noise.spectra(Path(folder) / "missing.txt")
            path = self.table(folder, self.columns())
            lines = path.read_text().splitlines()
            lines[2] = lines[2].rsplit(" ", 1)[0] + " three"
            path.write_text("\n".join(lines) + "\n")
            with self.assertRaises(ValueError):
                noise.spectra(path)
            path.write_text("frequency onoise_spectrum\n1 2 3\n4 5 6\n")
            with self.assertRaises(ValueError):
                noise.spectra(path)


class Agreement(unittest.TestCase):
    def test_absolute_in_both_orders(self):
        self.assertAlmostEqual(bench.agreement(15.84, 16.0), 1.0)
        self.assertAlmostEqual(bench.agreement(16.16, 16.0), 1.0)

    def test_lower_swing_gain_in_both_orders(self):
        output = np.linspace(-2, 2, 81)
        for low_side in (1, -1):
            error = -output / 1e4 - np.where(output * low_side > 1, (output - low_side) / 1e4, 0)
            amplifier = charge.Amplifier(output, error, np.zeros_like(output))
            self.assertLess(amplifier.swing_gain(1.28), 0.6e4)
            self.assertAlmostEqual(amplifier.swing_gain(1.28), min(amplifier.gain(1.28), amplifier.gain(-1.28)))


class Table(unittest.TestCase):
    def test_expected_code_by_every_magnitude(self):
        limits = np.array([5e-15 * (code & 0xFF) * (-1 if code >> 8 else 1) + 0.1e-15 for code in range(512)])
        self.assertEqual(table.expected([int(500e-15 > limit) for limit in limits]), 99)
        self.assertEqual(table.expected([int(-500e-15 > limit) for limit in limits]), 256 + 100)
        self.assertEqual(table.expected([int(2000e-15 > limit) for limit in limits]), 255)

    def test_lines(self):
        limits = np.array([5e-15 * (code & 0xFF) * (-1 if code >> 8 else 1) for code in range(512)])
        out = table.lines(limits)
        self.assertEqual(out[0], f"cases {len(out) - 1}")
        rest, code, bits = out[1 + out[1:].index(next(line for line in out[1:] if line.startswith("50000 ")))].split()
        self.assertEqual(code, "063")
        self.assertEqual(len(bits), 128)


class BadOutput(unittest.TestCase):
    def test_garbled_value_fails(self):
        with self.assertRaises(SimulationError):
            figures("cf_pf = nan\n")
        with self.assertRaises(SimulationError):
            figures("cf_pf = 1.0x\n")

    def test_no_figure_fails(self):
        with self.assertRaises(SimulationError):
            figures("Error: no such vector\n")

    def test_missing_capacitance_fails(self):
        with self.assertRaises(SimulationError):
            parameters.core_matrix({"core_sp_sp": 1e-12})

    def test_missing_or_garbled_sweep_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(SimulationError):
                parameters.amplifier(Path(folder) / "missing.txt")
            garbled = Path(folder) / "ota_dc.txt"
            garbled.write_text("vtarget vod vid ocm\n1 2 3\n")
            with self.assertRaises(SimulationError):
                parameters.amplifier(garbled)

    def test_missing_switch_level_fails(self):
        with self.assertRaises(SimulationError):
            parameters.injection({"injected_low_fc": 1.0, "injected_mid_fc": 0.0}, 1.65)

    def test_incomplete_record_fails(self):
        with self.assertRaises(SimulationError):
            parameters.load({"core": []})


if __name__ == "__main__":
    unittest.main()
