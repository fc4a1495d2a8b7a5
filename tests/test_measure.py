import tempfile
import unittest
from pathlib import Path

import numpy as np

from scripts import measure

PERIOD = 20e-6
VCM = 1.65
VDDD = 1.2


def table(schedule, samples, step=0.05e-6):
    """A wrdata file's columns: schedule(index) gives out_mv, rest, dc, code_in, code_out, trim, done for each sample."""
    time = np.arange(0, samples * PERIOD, step)
    index = (time // PERIOD).astype(int)
    phase = time - index * PERIOD
    rows = [schedule(number) for number in range(samples)]
    columns = {"time": time, "v(ph4)": np.where((phase >= 15e-6) & (phase < 19.6e-6), VDDD, 0.0),
               "v(vddd)": np.full_like(time, VDDD), "v(xdut.vcm)": np.full_like(time, VCM)}
    out = np.array([rows[number]["out_mv"] for number in index]) * 1e-3
    common = np.array([rows[number].get("cm_mv", 0.0) for number in index]) * 1e-3
    columns["v(outp)"] = VCM + common + out / 2
    columns["v(outn)"] = VCM + common - out / 2
    for name in ("rest", "dc"):
        columns[f"v({name})"] = np.array([rows[number].get(name, 0) for number in index], dtype=float)
    for name in ("trim", "done"):
        columns[f"v({name})"] = np.array([VDDD * rows[number].get(name, 0) for number in index])
    for bit in range(9):
        for name in ("code_in", "code_out"):
            columns[f"v({name}{bit})"] = np.array([VDDD * (rows[number].get(name, 0) >> bit & 1) for number in index])
    return columns


def write(columns, folder):
    path = Path(folder) / "samples.txt"
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in data) + "\n")
    return path


def figures(bench, columns):
    with tempfile.TemporaryDirectory() as folder:
        lines = measure.report(bench, measure.samples(measure.read_table(write(columns, folder))))
    found = {}
    for line in lines:
        name, value = line.split(" = ")
        found.setdefault(name, []).append(float(value))
    return found


def gain_schedule(slope, offset=5.0):
    steps = [80, 80, 80, -80, -80, -80, 80, 80, 80, -80, -80, -80]
    rests = [0] * 6 + [500] * 6
    return lambda number: {"out_mv": slope * steps[number] + offset, "dc": steps[number], "rest": rests[number],
                           "code_in": 100 if rests[number] else 0}


class Gain(unittest.TestCase):
    def test_nominal(self):
        found = figures("gain", table(gain_schedule(16.0), 12))
        self.assertEqual(len(found["gain_mv_per_ff"]), 2)
        for value in found["gain_mv_per_ff"]:
            self.assertAlmostEqual(value, 16.0, places=3)
        self.assertEqual(found["gain_rest_ff"], [0, 500])

    def test_factor_of_two(self):
        self.assertAlmostEqual(figures("gain", table(gain_schedule(32.0), 12))["gain_mv_per_ff"][0], 32.0, places=3)

    def test_sign(self):
        self.assertAlmostEqual(figures("gain", table(gain_schedule(-16.0), 12))["gain_mv_per_ff"][0], -16.0, places=3)

    def test_settling_sample_is_skipped(self):
        def schedule(number):
            row = gain_schedule(16.0)(number)
            if number % 3 == 0:
                row["out_mv"] += 400
            return row
        self.assertAlmostEqual(figures("gain", table(schedule, 12))["gain_mv_per_ff"][0], 16.0, places=3)

    def test_common_mode_error(self):
        def schedule(number):
            return gain_schedule(16.0)(number) | {"cm_mv": -7.0}
        self.assertAlmostEqual(figures("gain", table(schedule, 12))["cm_error_mv"][0], 7.0, places=2)


class Linearity(unittest.TestCase):
    def test_quadratic(self):
        steps = [dc for dc in range(-80, 81, 20) for _ in range(3)]
        curve = 0.001
        columns = table(lambda number: {"out_mv": 16 * steps[number] + curve * steps[number] ** 2, "dc": steps[number]}, 27)
        found = figures("linearity", columns)
        self.assertAlmostEqual(found["nonlinearity_pct_fso"][0], curve * 3733.333 / 2560 * 100, places=4)
        self.assertEqual(found["linearity_points"], [9])

    def test_straight(self):
        steps = [dc for dc in range(-80, 81, 20) for _ in range(3)]
        found = figures("linearity", table(lambda number: {"out_mv": 15 * steps[number] - 3, "dc": steps[number]}, 27))
        self.assertLess(found["nonlinearity_pct_fso"][0], 1e-6)


def trim_schedule(after):
    """Samples 0-2 at code 0, a search from 3, DONE from 12, with the two outputs after it."""
    def schedule(number):
        row = {"out_mv": 160.0, "rest": 500}
        if 3 <= number:
            row["trim"] = 1
            row["out_mv"] = 2000.0
        if number >= 12:
            row |= {"done": 1, "code_out": 100, "code_in": 100, "out_mv": after[min(number - 12, 1)]}
        if number >= 13:
            row["trim"] = 0
        return row
    return schedule


class Trim(unittest.TestCase):
    def test_offsets_both_orders(self):
        for after in ((8.0, -24.0), (-24.0, 8.0)):
            found = figures("trim", table(trim_schedule(after), 15))
            self.assertAlmostEqual(found["offset_before_ff"][0], 10.0, places=3)
            self.assertAlmostEqual(found["offset_after_ff"][0], 1.5, places=3)
            self.assertEqual(found["trim_code"], [100])
            self.assertEqual(found["done_sample"], [12])

    def test_negative_offset_is_a_magnitude(self):
        found = figures("trim", table(trim_schedule((-2400.0, -2400.0)), 15))
        self.assertAlmostEqual(found["offset_after_ff"][0], 150.0, places=3)

    def test_signed_code(self):
        self.assertEqual(measure.signed_code(100), 100)
        self.assertEqual(measure.signed_code(0x100 | 37), -37)

    def test_no_done(self):
        def schedule(number):
            return trim_schedule((0.0, 0.0))(number) | {"done": 0}
        with self.assertRaises(measure.MeasureError):
            figures("trim", table(schedule, 15))


def function_schedule(errors):
    steps = {11: 0, 14: 80, 17: -80}

    def schedule(number):
        row = {"rest": 300, "out_mv": 3000.0, "trim": int(1 <= number <= 10)}
        if number >= 10:
            row |= {"done": 1, "code_out": 60, "code_in": 60}
        start = max([start for start in steps if start <= number], default=None)
        if start is not None:
            dc = steps[start]
            row |= {"dc": dc, "out_mv": 16 * (dc + errors[dc])}
        return row
    return schedule


class Function(unittest.TestCase):
    def test_worst_in_both_orders(self):
        for errors in ({0: 1.0, 80: -7.0, -80: 3.0}, {0: 1.0, 80: 3.0, -80: -7.0}):
            found = figures("function", table(function_schedule(errors), 20))
            self.assertAlmostEqual(found["error_ff"][0], 7.0, places=3)
            self.assertEqual(found["trim_code"], [60])


class Powerup(unittest.TestCase):
    def test_settle_time(self):
        outputs = [900, 500, 200, 60, 20, 10, 12, 11, 10, 10, 10, 10]
        found = figures("powerup", table(lambda number: {"out_mv": outputs[number]}, 12))
        self.assertAlmostEqual(found["settle_us"][0], 4 * 20 + 19.5, delta=0.1)

    def test_still_moving(self):
        outputs = [900, 800, 700, 600, 500, 400, 300, 200, 100, 0, -100, -200]
        with self.assertRaises(measure.MeasureError):
            figures("powerup", table(lambda number: {"out_mv": outputs[number]}, 12))


class Inputs(unittest.TestCase):
    def test_missing_file(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_table("/nonexistent/samples.txt")

    def test_garbled_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "samples.txt"
            path.write_text("time v(outp)\n0 1.0\n1e-6 abc\n2e-6 1.0\n")
            with self.assertRaises(measure.MeasureError):
                measure.read_table(path)

    def test_short_row(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "samples.txt"
            path.write_text("time v(outp) v(outn)\n0 1.0 1.0\n1e-6 1.0\n2e-6 1.0 1.0\n")
            with self.assertRaises(measure.MeasureError):
                measure.read_table(path)

    def test_missing_column(self):
        columns = table(gain_schedule(16.0), 12)
        del columns["v(outn)"]
        with self.assertRaises(measure.MeasureError):
            figures("gain", columns)

    def test_main_fails_on_missing_file(self):
        self.assertEqual(measure.main(["gain", "/nonexistent/samples.txt"]), 1)


if __name__ == "__main__":
    unittest.main()
