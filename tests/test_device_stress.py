import struct
import tempfile
import unittest
from pathlib import Path

import numpy as np

from scripts import device_stress

NETLIST = """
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
        found = device_stress.devices(*device_stress.parse(NETLIST))
        self.assertEqual(found, [("x1.xp1.xm1", "sg13_hv_nmos", ["n1", "ctl", "x1.xp1.mid", "0"]),
                                 ("x1.xp1.xm2", "sg13_hv_pmos", ["x1.xp1.mid", "ctl", "n2", "0"])])

    def test_wrong_port_count(self):
        with self.assertRaises(device_stress.StressError):
            device_stress.devices(*device_stress.parse(NETLIST.replace("x1 n1 n2 ctl 0 top", "x1 n1 n2 0 top")))


class Worst(unittest.TestCase):
    def table(self, gate_peak, drain_peak):
        time = np.linspace(0, 1e-6, 11)
        return {"time": time, "v(n1)": np.where(time > 5e-7, drain_peak, 0.0), "v(n2)": np.zeros(11),
                "v(ctl)": np.where(time > 2e-7, gate_peak, 0.0), "v(x1.xp1.mid)": np.zeros(11)}

    def test_known_answer_both_orders(self):
        found = device_stress.devices(*device_stress.parse(NETLIST))
        with tempfile.TemporaryDirectory() as folder:
            for gate_peak, drain_peak, expected in ((3.1, 3.6, (3.6, "x1.xp1.xm1", "ds")),
                                                    (3.6, 3.1, (3.6, "x1.xp1.xm1", "gs"))):
                path = Path(folder) / "stress.raw"
                write_raw(path, self.table(gate_peak, drain_peak))
                volts, name, pair = device_stress.worst(device_stress.read_raw(path), found)
                self.assertAlmostEqual(volts, expected[0])
                self.assertEqual((name, pair), expected[1:])

    def test_negative_swing_counts(self):
        found = device_stress.devices(*device_stress.parse(NETLIST))
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "stress.raw"
            write_raw(path, self.table(-3.5, 0.0))
            self.assertAlmostEqual(device_stress.worst(device_stress.read_raw(path), found)[0], 3.5)

    def test_missing_node(self):
        found = device_stress.devices(*device_stress.parse(NETLIST))
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "stress.raw"
            columns = self.table(1.0, 1.0)
            del columns["v(x1.xp1.mid)"]
            write_raw(path, columns)
            with self.assertRaises(device_stress.StressError):
                device_stress.worst(device_stress.read_raw(path), found)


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
