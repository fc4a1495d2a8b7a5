import tempfile
import unittest
from pathlib import Path

from scripts import couplings

CASE = Path(__file__).parent / "cases" / "couplings.spice"
SWAP = {"SP": "SN", "SN": "SP", "OUTP": "OUTN", "OUTN": "OUTP", "AP": "AN", "AN": "AP"}


def swapped(folder):
    words = [" ".join(SWAP.get(word, word) for word in line.split(" ")) for line in CASE.read_text().splitlines()]
    path = Path(folder) / "swapped.spice"
    path.write_text("\n".join(words) + "\n")
    return path


class Couplings(unittest.TestCase):
    def test_known_values(self):
        found = couplings.couplings(CASE)
        self.assertAlmostEqual(found["sp_outp_ff"], 2.0)
        self.assertAlmostEqual(found["sp_ap_ff"], 0.25)
        self.assertAlmostEqual(found["ap_outp_ff"], 0.1)
        self.assertAlmostEqual(found["p_sum_ff"], 4.35)
        self.assertAlmostEqual(found["sn_outn_ff"], 0.2)
        self.assertAlmostEqual(found["sn_an_ff"], 3.0)
        self.assertAlmostEqual(found["an_outn_ff"], 0.75)
        self.assertAlmostEqual(found["n_sum_ff"], 4.15)

    def test_worse_half_in_both_orders(self):
        self.assertEqual(couplings.main([str(CASE), "--max", "4.2"]), 1)
        self.assertEqual(couplings.main([str(CASE), "--max", "4.4"]), 0)
        with tempfile.TemporaryDirectory() as folder:
            path = swapped(folder)
            found = couplings.couplings(path)
            self.assertAlmostEqual(found["n_sum_ff"], 4.35)
            self.assertAlmostEqual(found["p_sum_ff"], 4.15)
            self.assertEqual(couplings.main([str(path), "--max", "4.2"]), 1)

    def test_plate_a_to_fixed_nets(self):
        found = couplings.couplings(CASE)
        self.assertAlmostEqual(found["ap_fixed_ff"], 21.5)
        self.assertAlmostEqual(found["an_fixed_ff"], 12.5)

    def test_plate_a_halves_in_both_orders(self):
        with tempfile.TemporaryDirectory() as folder:
            found = couplings.couplings(swapped(folder))
        self.assertAlmostEqual(found["ap_fixed_ff"], 12.5)
        self.assertAlmostEqual(found["an_fixed_ff"], 21.5)

    def test_plate_a_missing_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            for plate in ("AP", "AN"):
                path = Path(folder) / f"no_{plate}.spice"
                path.write_text(CASE.read_text().replace(plate, "X" + plate))
                with self.assertRaises(ValueError):
                    couplings.couplings(path)
                self.assertEqual(couplings.main([str(path)]), 2)

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            couplings.couplings("tests/cases/no_such_netlist.spice")
        self.assertEqual(couplings.main(["tests/cases/no_such_netlist.spice"]), 2)

    def test_garbled_input_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            empty = Path(folder) / "empty.spice"
            empty.write_text("* extraction that stopped early\n.subckt core SP SN OUTP OUTN AP AN\n.ends\n")
            with self.assertRaises(ValueError):
                couplings.couplings(empty)
            short = Path(folder) / "short.spice"
            short.write_text(CASE.read_text().replace("AN", "A_N"))
            with self.assertRaises(ValueError):
                couplings.couplings(short)
            self.assertEqual(couplings.main([str(short)]), 2)
            bad = Path(folder) / "bad.spice"
            bad.write_text(".subckt core SP SN OUTP OUTN AP AN\nC1 SP OUTP one\n.ends\n")
            with self.assertRaises(ValueError):
                couplings.couplings(bad)


if __name__ == "__main__":
    unittest.main()
