import tempfile
import unittest.mock
import unittest
from pathlib import Path

import numpy as np

from scripts import loop_gain

HIERARCHICAL = """
.subckt lilcap_core VDD VSS SP SN OUTP OUTN VCM
xota VDD VSS SN SP OUTP OUTN CMFB lilcap_ota
xcmfb VDD VSS OUTP OUTN VCM CMFB lilcap_cmfb
xrst SP OUTP P1 P1B VDRV VSS lilcap_tgate
.ends lilcap_core
"""

FLAT = """
.subckt lilcap_core VDD VSS SP SN OUTP OUTN VCM
X0 xota_FOLDN SP xota_TAIL xota_TAIL sg13_hv_pmos w=10u l=0.5u
X1 xota_FOLDP SN xota_TAIL xota_TAIL sg13_hv_pmos w=10u l=0.5u
X2 xota_FOLDP CMFB VSS VSS sg13_hv_nmos w=4u l=2u
X3 xcmfb_SBP P1 CMFB VSS sg13_hv_nmos w=0.5u l=0.6u
X4 SP P1 OUTP VSS sg13_hv_nmos w=2u l=0.6u
C0 SP CMFB 0.12f
C1 SP OUTP 1.5f
.ends
"""


class Open(unittest.TestCase):
    def test_hierarchical_core_opens_at_the_amplifier(self):
        lines = loop_gain.open_core(*loop_gain.subcircuit(HIERARCHICAL, "lilcap_core"))
        self.assertEqual(lines[0], ".subckt lilcap_core_open VDD VSS SP SN OUTP OUTN VCM GP GN CMFBO CMFBI")
        self.assertIn("xota VDD VSS GN GP OUTP OUTN CMFBO lilcap_ota", lines)
        self.assertIn("xcmfb VDD VSS OUTP OUTN VCM CMFBI lilcap_cmfb", lines)
        # the reset switch keeps the summing node
        self.assertIn("xrst SP OUTP P1 P1B VDRV VSS lilcap_tgate", lines)

    def test_flat_core_opens_at_the_gates(self):
        lines = loop_gain.open_core(*loop_gain.subcircuit(FLAT, "lilcap_core"))
        self.assertIn("X0 xota_FOLDN GP xota_TAIL xota_TAIL sg13_hv_pmos w=10u l=0.5u", lines)
        self.assertIn("X1 xota_FOLDP GN xota_TAIL xota_TAIL sg13_hv_pmos w=10u l=0.5u", lines)
        self.assertIn("X2 xota_FOLDP CMFBO VSS VSS sg13_hv_nmos w=4u l=2u", lines)
        self.assertIn("X3 xcmfb_SBP P1 CMFBI VSS sg13_hv_nmos w=0.5u l=0.6u", lines)
        self.assertIn("X4 SP P1 OUTP VSS sg13_hv_nmos w=2u l=0.6u", lines)
        # wiring capacitance stays on the summing node and on the switched-capacitor side
        self.assertIn("C0 SP CMFBI 0.12f", lines)
        self.assertIn("C1 SP OUTP 1.5f", lines)

    def test_a_core_without_its_pair_cannot_open(self):
        with self.assertRaises(loop_gain.LoopError):
            loop_gain.open_core(*loop_gain.subcircuit(FLAT.replace("X1 xota_FOLDP SN", "X1 xota_FOLDP SP"),
                                                      "lilcap_core"))

    def test_unknown_element(self):
        with self.assertRaises(loop_gain.LoopError):
            loop_gain.open_core(*loop_gain.subcircuit(FLAT.replace("C1 SP OUTP 1.5f", "E1 SP OUTP 1 0 2"),
                                                      "lilcap_core"))

    def test_missing_and_cut_subcircuit(self):
        self.assertIsNone(loop_gain.subcircuit(FLAT, "lilcap_ota"))
        with self.assertRaises(loop_gain.LoopError):
            loop_gain.subcircuit(FLAT.replace(".ends", ""), "lilcap_core")


class Inputs(unittest.TestCase):
    def test_no_environment(self):
        self.assertEqual(loop_gain.main(["benches/stability.sp"]), 1)

    def test_missing_deck(self):
        with tempfile.TemporaryDirectory() as folder:
            header, netlist = Path(folder) / "header.spice", Path(folder) / "cells.spice"
            header.write_text("* header\n")
            netlist.write_text(FLAT)
            environment = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": folder}
            with unittest.mock.patch.dict("os.environ", environment):
                self.assertEqual(loop_gain.main([str(Path(folder) / "missing.sp")]), 1)


FREQUENCIES = np.logspace(2, 9, 281)
IDEAL = -0.01


def integrator(unity_hz, pole_hz=None):
    """1/s through unity_hz, with one more pole if given."""
    s = 2j * np.pi * FREQUENCIES
    loop = 2 * np.pi * unity_hz / s
    return loop if pole_hz is None else loop / (1 + s / (2 * np.pi * pole_hz))


def write(path, name, values, frequencies=FREQUENCIES):
    rows = [f" {frequency:.10e} {value.real: .10e} {value.imag: .10e}" for frequency, value in zip(frequencies, values)]
    Path(path).write_text("\n".join([f" frequency {name} {name}", *rows]) + "\n")


def bench_files(folder, measured, actual):
    """Files as the deck writes them: the measured loop gain, and the closed and dead loops of the actual one."""
    s = 2j * np.pi * FREQUENCIES
    dead = IDEAL * -0.06 / (1 + s / (2 * np.pi * 50e6))
    write(Path(folder) / "phase4_loop.data", "loop", measured)
    write(Path(folder) / "closed_loop.data", "closed", (IDEAL * actual + dead) / (1 + actual))
    write(Path(folder) / "dead_loop.data", "dead", dead)


class Crosscheck(unittest.TestCase):
    def test_integrator_crosses_at_its_unity_frequency(self):
        frequency, margin = loop_gain.crossover(FREQUENCIES, integrator(4e6))
        self.assertAlmostEqual(frequency / 4e6, 1, places=4)
        self.assertAlmostEqual(margin, 90, places=3)

    def test_pole_at_crossover_leaves_45_degrees(self):
        # 1/s through sqrt(2) f2 with a pole at f2 crosses exactly at f2
        loop = integrator(np.sqrt(2) * 4e6, 4e6)
        frequency, margin = loop_gain.crossover(FREQUENCIES, loop)
        self.assertAlmostEqual(frequency / 4e6, 1, places=3)
        self.assertAlmostEqual(margin, 45, delta=0.05)
        self.assertAlmostEqual(loop_gain.crossover(FREQUENCIES, -loop)[1], -135, delta=0.05)

    def test_closed_loop_gives_back_the_loop(self):
        loop = integrator(np.sqrt(2) * 4e6, 4e6)
        with tempfile.TemporaryDirectory() as folder:
            bench_files(folder, loop, loop)
            figures = loop_gain.crosscheck(folder)
        self.assertAlmostEqual(figures["closed_loop_ugf_hz"] / 4e6, 1, places=3)
        self.assertAlmostEqual(figures["closed_loop_margin_deg"], 45, delta=0.05)
        self.assertLess(abs(figures["margin_difference_deg"]), 0.01)
        self.assertLess(abs(figures["ugf_difference_pct"]), 0.01)

    def test_wrong_loop_in_both_orders(self):
        # twice the loop crosses at 1.540 f2 with 33.0 degrees
        loop = integrator(np.sqrt(2) * 4e6, 4e6)
        for measured, actual, margin, ugf in ((2 * loop, loop, 12.0, -35.1), (loop, 2 * loop, -12.0, 54.0)):
            with tempfile.TemporaryDirectory() as folder:
                bench_files(folder, measured, actual)
                figures = loop_gain.crosscheck(folder)
            self.assertAlmostEqual(figures["margin_difference_deg"], margin, delta=0.2)
            self.assertAlmostEqual(figures["ugf_difference_pct"], ugf, delta=0.5)

    def test_missing_garbled_and_unlike_files(self):
        loop = integrator(4e6)
        measured = "phase4_loop.data"
        changes = [
            lambda folder: (Path(folder) / "dead_loop.data").unlink(),
            lambda folder: (Path(folder) / "closed_loop.data").write_text(" frequency hcl hcl\n 1e2 1 0\n 1e3 1 0\n"),
            lambda folder: (Path(folder) / measured).write_text(" frequency loop loop\n 1e2 1 0\n 1e3 x 0\n"),
            lambda folder: (Path(folder) / measured).write_text(" frequency loop loop\n 1e2 1 0 0\n 1e3 1 0 0\n"),
            lambda folder: (Path(folder) / measured).write_text(" frequency loop loop\n"),
            lambda folder: write(Path(folder) / "dead_loop.data", "dead", np.ones(280), FREQUENCIES[1:]),
            lambda folder: write(Path(folder) / "dead_loop.data", "dead", np.ones(281), FREQUENCIES * 1.01),
        ]
        for change in changes:
            with tempfile.TemporaryDirectory() as folder:
                bench_files(folder, loop, loop)
                change(folder)
                with self.assertRaises(loop_gain.LoopError):
                    loop_gain.crosscheck(folder)

    def test_loop_below_unity_has_no_crossover(self):
        with self.assertRaises(loop_gain.LoopError):
            loop_gain.crossover(FREQUENCIES, np.full(len(FREQUENCIES), 0.5 + 0j))
        with self.assertRaises(loop_gain.LoopError):
            loop_gain.crossover(FREQUENCIES, np.full(len(FREQUENCIES), 5 + 0j))


if __name__ == "__main__":
    unittest.main()
