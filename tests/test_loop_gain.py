import tempfile
import unittest.mock
import unittest
from pathlib import Path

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


if __name__ == "__main__":
    unittest.main()
