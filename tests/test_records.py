import tempfile
import unittest
from pathlib import Path

import numpy as np

from model import records
from model.simulate import SimulationError
from scripts import area, datasheet
from scripts.deck import DeckError


class Nonlinearity(unittest.TestCase):
    def test_straight_line_and_known_bow(self):
        steps = np.arange(-80, 81, 1.0)
        value, _, slope = records.nonlinearity(steps, 0.016 * steps)
        self.assertAlmostEqual(value, 0.0, places=9)
        self.assertAlmostEqual(slope, 0.016)
        bowed = 0.016 * steps + 1e-3 * (steps / 80) ** 2
        value, where, _ = records.nonlinearity(steps, bowed)
        # a parabola's least-squares line is flat at its mean, so the largest deviation is at the ends
        height = 1e-3 * (1 - np.mean((steps / 80) ** 2))
        self.assertAlmostEqual(value, 100 * height / (0.016 * 160), places=9)
        self.assertIn(where, (-80.0, 80.0))

    def test_flat_line_fails(self):
        with self.assertRaises(ValueError):
            records.nonlinearity(np.arange(3.0), np.zeros(3))

    def test_worst_in_both_orders(self):
        low, high = {"corner": "a", "gain_mv_per_ff": 14.9}, {"corner": "b", "gain_mv_per_ff": 17.7}
        for order in ((low, high), (high, low)):
            self.assertIs(records.worst(list(order), "gain_mv_per_ff"), high)
            self.assertIs(records.worst(list(order), "gain_mv_per_ff", largest=False), low)

    def test_verdicts(self):
        record = {"nonlinearity_pct_fso": 0.6, "smallest_step_lsb": 0.9, "largest_step_lsb": 1.1,
                  "range_ff": (1200.0, -1200.0)}
        self.assertEqual([passed for _, passed in records.verdicts(record)], [False, True, True])
        record.update(nonlinearity_pct_fso=0.01, largest_step_lsb=2.5, range_ff=(480.0, -1200.0))
        self.assertEqual([passed for _, passed in records.verdicts(record)], [True, False, False])

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(SimulationError):
                records.load(folder)
            (Path(folder) / "model.json").write_text("{\"corner\": \"tt\"}")
            with self.assertRaises(SimulationError):
                records.load(folder)


class Datasheet(unittest.TestCase):
    def write(self, folder, text):
        path = Path(folder) / "values.csv"
        path.write_text(text)
        return path

    def test_corners_and_worst_in_both_orders(self):
        with tempfile.TemporaryDirectory() as folder:
            for first, second in (("2.5", "0.5"), ("0.5", "2.5")):
                path = self.write(folder, "row,where,value,unit,netlist\n"
                                          f"offset,tt rest_ff=-500,{first},fF,schematic\n"
                                          f"offset,tt rest_ff=500,{second},fF,schematic\n"
                                          "offset,ss_cold,1.0,fF,schematic\narea,the box,35000,um2,layout\n")
                values = datasheet.read_values(path)
                self.assertEqual(datasheet.cell({"max": 10}, values["offset"], "tt"), "2.5 (2)")
                self.assertEqual(datasheet.cell({"min": 0}, values["offset"], "tt"), "0.5 (2)")
                self.assertEqual(datasheet.cell({"max": 10}, values["offset"], "ss_cold"), "1")
                self.assertEqual(datasheet.cell({}, values["area"], "other"), "35000")

    def test_garbled_or_missing_values_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(datasheet.TableError):
                datasheet.read_values(Path(folder) / "missing.csv")
            with self.assertRaises(datasheet.TableError):
                datasheet.read_values(self.write(folder, "row,where,value\ngain,tt,sixteen\n"))
            with self.assertRaises(datasheet.TableError):
                datasheet.read_values(self.write(folder, "name,figure\ngain,16\n"))


class Area(unittest.TestCase):
    def test_device_areas(self):
        self.assertAlmostEqual(area.device_area("XC1 a b cap_cmim w=57.5u l=57.5u m=1"), 57.5 ** 2)
        self.assertAlmostEqual(area.device_area("XM1 d g s b sg13_hv_nmos w=2u l=0.6u ng=1 m=1"), 2 * 1.6)
        self.assertAlmostEqual(area.device_area("XR1 a b c rhigh w=0.5e-6 l=64e-6 m=1 b=0"), 32.0)

    def test_missing_size_fails(self):
        with self.assertRaises(DeckError):
            area.device_area("XM1 d g s b sg13_hv_nmos ng=1 m=1")
        with self.assertRaises(DeckError):
            area.length("two microns")


if __name__ == "__main__":
    unittest.main()
