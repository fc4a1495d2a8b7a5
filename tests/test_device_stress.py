import struct
import tempfile
import unittest
from pathlib import Path

import numpy as np

from scripts import deck, device_stress

NETLIST = """
.subckt sg13g2_buf_1 X A VDD VSS
xn1 X A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
.subckt pair a b g vss
xm1 a g mid vss sg13_hv_nmos w=1u l=1u
xm2 mid g b vss sg13_hv_pmos w=1u l=1u
xc1 a vss cap_cmim w=5u l=5u
.ends pair
.subckt top in out en vss
xp1 in out en vss pair
xbuf en2 en vdd vss sg13g2_buf_1
.ends
x1 n1 n2 ctl 0 top
"""


def write_raw(path, columns):
    names = list(columns)
    points = len(columns[names[0]])
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    data = np.column_stack([columns[name] for name in names]).astype("<f8").tobytes()
    Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)


class Flatten(unittest.TestCase):
    def test_nodes_and_names(self):
        found = deck.devices(*deck.parse(NETLIST))
        self.assertEqual(found, [("x1.xp1.xm1", "sg13_hv_nmos", ["n1", "ctl", "x1.xp1.mid", "0"]),
                                 ("x1.xp1.xm2", "sg13_hv_pmos", ["x1.xp1.mid", "ctl", "n2", "0"])])

    def test_unknown_subcircuit(self):
        with self.assertRaises(deck.DeckError):
            deck.devices(*deck.parse(NETLIST.replace("xp1 in out en vss pair", "xp1 in out en vss pear")))

    def test_netlist_copy_wins_over_the_deck(self):
        text = ".subckt pair a b g vss\nxm9 a g b vss sg13_hv_nmos w=1u l=1u\n.ends\nx2 n3 n4 c 0 pair\n.end"
        kept = deck.without(text, {"pair"})
        self.assertNotIn("xm9", kept)
        self.assertIn("x2 n3 n4 c 0 pair", kept)

    def test_wrong_port_count(self):
        with self.assertRaises(deck.DeckError):
            deck.devices(*deck.parse(NETLIST.replace("x1 n1 n2 ctl 0 top", "x1 n1 n2 0 top")))


class Peaks(unittest.TestCase):
    def table(self, gate_peak, drain_peak, bulk=0.0):
        time = np.linspace(0, 1e-6, 11)
        return {"time": time, "v(n1)": np.where(time > 5e-7, drain_peak, 0.0), "v(n2)": np.zeros(11),
                "v(ctl)": np.where(time > 2e-7, gate_peak, 0.0), "v(x1.xp1.mid)": np.full(11, bulk)}

    def peaks(self, columns):
        found = deck.devices(*deck.parse(NETLIST))
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "stress.raw"
            write_raw(path, columns)
            return device_stress.peaks(device_stress.read_raw(path), found)

    def test_gate_and_drain_apart_both_orders(self):
        worst = self.peaks(self.table(3.1, 3.6))
        self.assertAlmostEqual(worst["gate"][0], 3.1)
        self.assertAlmostEqual(worst["drain"][0], 3.6)
        self.assertEqual(worst["drain"][1:], ("x1.xp1.xm1", "|Vds|"))
        worst = self.peaks(self.table(3.6, 3.1))
        self.assertAlmostEqual(worst["gate"][0], 3.6)
        self.assertAlmostEqual(worst["drain"][0], 3.1)

    def test_gate_to_drain(self):
        # gate 1 V with the drain at -2.5 V gives 3.5 V from gate to drain, more than either alone
        worst = self.peaks(self.table(1.0, -2.5))
        self.assertAlmostEqual(worst["gate"][0], 3.5)
        self.assertEqual(worst["gate"][2], "|Vgd|")

    def test_negative_swing_counts(self):
        self.assertAlmostEqual(self.peaks(self.table(-3.5, 0.0))["gate"][0], 3.5)

    def test_reversed_junctions_read_zero(self):
        worst = self.peaks(self.table(1.0, 2.0))
        self.assertEqual(worst["junction"][0], 0.0)

    def test_nmos_source_below_its_bulk(self):
        # xm1 has its source on mid and its bulk on the substrate
        worst = self.peaks(self.table(1.0, 0.0, bulk=-0.4))
        self.assertAlmostEqual(worst["junction"][0], 0.4)
        self.assertEqual(worst["junction"][1:], ("x1.xp1.xm1", "bulk-source"))

    def test_pmos_source_above_its_well(self):
        # xm2 has its source on n2 and its well on the substrate
        columns = self.table(1.0, 0.0)
        columns["v(n2)"] = np.full(11, 0.5)
        worst = self.peaks(columns)
        self.assertAlmostEqual(worst["junction"][0], 0.5)
        self.assertEqual(worst["junction"][1:], ("x1.xp1.xm2", "bulk-source"))

    def test_missing_node(self):
        columns = self.table(1.0, 1.0)
        del columns["v(x1.xp1.mid)"]
        with self.assertRaises(device_stress.StressError):
            self.peaks(columns)


class Window(unittest.TestCase):
    def test_times(self):
        self.assertAlmostEqual(device_stress.seconds("12u"), 12e-6)
        self.assertAlmostEqual(device_stress.seconds("1.5e-5"), 15e-6)
        self.assertAlmostEqual(device_stress.seconds("80n"), 80e-9)
        with self.assertRaises(device_stress.StressError):
            device_stress.seconds("12 us later")

    def test_after_keeps_the_late_part(self):
        table = {"time": np.array([0.0, 1e-6, 2e-6, 3e-6]), "v(a)": np.array([5.0, 4.0, 1.0, 2.0])}
        late = device_stress.after(table, 2e-6)
        self.assertEqual(list(late["v(a)"]), [1.0, 2.0])
        with self.assertRaises(device_stress.StressError):
            device_stress.after(table, 4e-6)


class Inputs(unittest.TestCase):
    def test_missing_raw(self):
        with self.assertRaises(device_stress.StressError):
            device_stress.read_raw("/nonexistent/stress.raw")

    def test_cut_raw(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "stress.raw"
            write_raw(path, {"time": np.linspace(0, 1, 5), "v(a)": np.ones(5)})
            path.write_bytes(path.read_bytes()[:-8])
            with self.assertRaises(device_stress.StressError):
                device_stress.read_raw(path)

    def test_text_raw(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "stress.raw"
            path.write_text("Title: x\nValues:\n0 0\n")
            with self.assertRaises(device_stress.StressError):
                device_stress.read_raw(path)

    def test_no_environment(self):
        self.assertEqual(device_stress.main(["benches/stress.sp"]), 1)


if __name__ == "__main__":
    unittest.main()
