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


GAIN_STEPS = [80, 80, -80, 80, -80]
GAIN_RESTS = [0, 0, 0, 500, 500]


def gain_schedule(slope, offset=5.0, slope_at_500=None):
    """Sample 0 settles, then +80 and -80 fF at rest 0 and at rest +500 fF with code 100."""
    def schedule(number):
        rest = GAIN_RESTS[number]
        gain = slope_at_500 if rest and slope_at_500 is not None else slope
        return {"out_mv": gain * GAIN_STEPS[number] + offset, "dc": GAIN_STEPS[number], "rest": rest,
                "code_in": 100 if rest else 0}
    return schedule


class Gain(unittest.TestCase):
    def test_nominal(self):
        found = figures("gain", table(gain_schedule(16.0), 5))
        self.assertEqual(len(found["gain_mv_per_ff"]), 2)
        for value in found["gain_mv_per_ff"]:
            self.assertAlmostEqual(value, 16.0, places=3)
        self.assertEqual(found["gain_rest_ff"], [0, 500])

    def test_each_rest_keeps_its_own_slope(self):
        found = figures("gain", table(gain_schedule(15.6, slope_at_500=16.4), 5))
        self.assertAlmostEqual(found["gain_mv_per_ff"][0], 15.6, places=3)
        self.assertAlmostEqual(found["gain_mv_per_ff"][1], 16.4, places=3)

    def test_factor_of_two(self):
        self.assertAlmostEqual(figures("gain", table(gain_schedule(32.0), 5))["gain_mv_per_ff"][0], 32.0, places=3)

    def test_offset_at_rest_0_in_both_signs(self):
        for offset in (8.0, -8.0):
            found = figures("gain", table(gain_schedule(16.0, offset=offset), 5))
            self.assertEqual(found["offset_ff"], [offset / 16.0])

    def test_sign(self):
        self.assertAlmostEqual(figures("gain", table(gain_schedule(-16.0), 5))["gain_mv_per_ff"][0], -16.0, places=3)

    def test_settling_sample_is_skipped(self):
        def schedule(number):
            row = gain_schedule(16.0)(number)
            if number == 0:
                row["out_mv"] += 400
            return row
        self.assertAlmostEqual(figures("gain", table(schedule, 5))["gain_mv_per_ff"][0], 16.0, places=3)

    def test_only_the_settling_sample_at_plus_80(self):
        def schedule(number):
            return gain_schedule(16.0)(number) | ({"dc": -80, "out_mv": -1275.0} if number == 1 else {})
        with self.assertRaises(measure.MeasureError):
            figures("gain", table(schedule, 5))

    def test_missing_step_at_500(self):
        with self.assertRaises(measure.MeasureError):
            figures("gain", table(gain_schedule(16.0), 4))

    def test_missing_rest_500(self):
        def schedule(number):
            return gain_schedule(16.0)(number % 3) if number < 3 else gain_schedule(16.0)(number - 2) | {"rest": 0, "code_in": 0}
        with self.assertRaises(measure.MeasureError):
            figures("gain", table(schedule, 5))

    def test_common_mode_error_of_the_first_measured_sample(self):
        def schedule(number):
            return gain_schedule(16.0)(number) | {"cm_mv": -30.0 if number == 0 else -7.0}
        self.assertAlmostEqual(figures("gain", table(schedule, 5))["cm_error_mv"][0], 7.0, places=2)


LINEARITY_STEPS = [-80] + list(range(-80, 81, 20))


class Linearity(unittest.TestCase):
    def test_quadratic(self):
        curve = 0.001
        columns = table(lambda number: {"out_mv": 16 * LINEARITY_STEPS[number] + curve * LINEARITY_STEPS[number] ** 2,
                                        "dc": LINEARITY_STEPS[number]}, 10)
        found = figures("linearity", columns)
        self.assertAlmostEqual(found["nonlinearity_pct_fso"][0], curve * 3733.333 / 2560 * 100, places=4)
        self.assertEqual(found["linearity_points"], [9])

    def test_one_point_off(self):
        def schedule(number):
            dc = LINEARITY_STEPS[number]
            return {"out_mv": 16 * dc + (2.0 if number == 9 else 0.0), "dc": dc}
        # residual of the last point after the fit, over the fitted span (sum of squares of the steps 24000 fF^2)
        expected = 2.0 * (1 - 1 / 9 - 80 * 80 / 24000) / (2560 + 2.0 * 160 * 80 / 24000) * 100
        self.assertAlmostEqual(figures("linearity", table(schedule, 10))["nonlinearity_pct_fso"][0], expected, places=4)

    def test_straight(self):
        found = figures("linearity", table(lambda number: {"out_mv": 15 * LINEARITY_STEPS[number] - 3,
                                                           "dc": LINEARITY_STEPS[number]}, 10))
        self.assertLess(found["nonlinearity_pct_fso"][0], 1e-6)

    def test_settling_sample_is_skipped(self):
        def schedule(number):
            dc = LINEARITY_STEPS[number]
            return {"out_mv": 16 * dc + (300.0 if number == 0 else 0.0), "dc": dc}
        self.assertLess(figures("linearity", table(schedule, 10))["nonlinearity_pct_fso"][0], 1e-6)

    def test_missing_point(self):
        with self.assertRaises(measure.MeasureError):
            figures("linearity", table(lambda number: {"out_mv": 16 * LINEARITY_STEPS[number],
                                                       "dc": LINEARITY_STEPS[number]}, 9))


def trim_schedule(after, before=160.0):
    """Sample 0 settles, 1 at code 0, a search from 2, DONE from 11 with TRIM high, TRIM low in 12."""
    def schedule(number):
        row = {"out_mv": before if number else 999.0, "rest": 500}
        if 2 <= number:
            row["trim"] = 1
            row["out_mv"] = 2000.0
        if number >= 11:
            row |= {"done": 1, "code_out": 100, "code_in": 100, "out_mv": after[min(number - 11, 1)]}
        if number >= 12:
            row["trim"] = 0
        return row
    return schedule


class Trim(unittest.TestCase):
    def test_offsets_both_orders(self):
        for after in ((8.0, -24.0), (-24.0, 8.0)):
            found = figures("trim", table(trim_schedule(after), 13))
            self.assertAlmostEqual(found["offset_before_ff"][0], 10.0, places=3)
            self.assertAlmostEqual(found["offset_after_ff"][0], 1.5, places=3)
            self.assertEqual(found["offset_after_signed_ff"], [after[0] / 16, after[1] / 16])
            self.assertEqual(found["trim_code"], [100])
            self.assertEqual(found["done_sample"], [11])

    def test_offset_before_keeps_its_sign(self):
        found = figures("trim", table(trim_schedule((0.0, 0.0), before=-80.0), 13))
        self.assertAlmostEqual(found["offset_before_ff"][0], -5.0, places=3)

    def test_negative_offset_is_a_magnitude(self):
        found = figures("trim", table(trim_schedule((-2400.0, -2400.0)), 13))
        self.assertAlmostEqual(found["offset_after_ff"][0], 150.0, places=3)

    def test_signed_code(self):
        self.assertEqual(measure.signed_code(100), 100)
        self.assertEqual(measure.signed_code(0x100 | 37), -37)

    def test_no_done(self):
        def schedule(number):
            return trim_schedule((0.0, 0.0))(number) | {"done": 0}
        with self.assertRaises(measure.MeasureError):
            figures("trim", table(schedule, 13))

    def test_run_ends_one_sample_after_done(self):
        with self.assertRaises(measure.MeasureError):
            figures("trim", table(trim_schedule((0.0, 0.0)), 12))

    def test_no_code_zero_sample_before_the_search(self):
        def schedule(number):
            return trim_schedule((0.0, 0.0))(number) | ({"trim": 1} if number == 1 else {})
        with self.assertRaises(measure.MeasureError):
            figures("trim", table(schedule, 13))


def function_schedule(errors, trim_low_from=11, samples=14):
    """Sample 0 settles, the search from 1, DONE from 10, then 0, +80 and -80 fF from sample 11."""
    steps = {11: 0, 12: 80, 13: -80}

    def schedule(number):
        row = {"rest": 300, "out_mv": 3000.0, "trim": int(1 <= number < trim_low_from)}
        if number >= 10:
            row |= {"done": 1, "code_out": 60, "code_in": 60, "out_mv": 16 * errors[0]}
        if number in steps:
            dc = steps[number]
            row |= {"dc": dc, "out_mv": 16 * (dc + errors[dc])}
        return row
    return schedule


class Function(unittest.TestCase):
    def test_worst_in_both_orders(self):
        for errors in ({0: 1.0, 80: -7.0, -80: 3.0}, {0: 1.0, 80: 3.0, -80: -7.0}):
            found = figures("function", table(function_schedule(errors), 14))
            self.assertAlmostEqual(found["error_ff"][0], 7.0, places=3)
            self.assertEqual(found["trim_code"], [60])

    def test_signed_step_errors(self):
        found = figures("function", table(function_schedule({0: -2.0, 80: 4.0, -80: -3.0}), 14))
        self.assertAlmostEqual(found["error_at_0_ff"][0], -2.0, places=3)
        self.assertAlmostEqual(found["error_at_80_ff"][0], 4.0, places=3)
        self.assertAlmostEqual(found["error_at_m80_ff"][0], -3.0, places=3)
        self.assertAlmostEqual(found["error_ff"][0], 4.0, places=3)

    def test_double_gain(self):
        def schedule(number):
            row = function_schedule({0: 0.0, 80: 0.0, -80: 0.0})(number)
            return row | {"out_mv": 2 * row["out_mv"]} if number in (12, 13) else row
        found = figures("function", table(schedule, 14))
        self.assertAlmostEqual(found["error_at_80_ff"][0], 80.0, places=3)
        self.assertAlmostEqual(found["error_at_m80_ff"][0], -80.0, places=3)

    def test_zero_step_missing_when_trim_falls_late(self):
        with self.assertRaises(measure.MeasureError):
            figures("function", table(function_schedule({0: 1.0, 80: 1.0, -80: 1.0}, trim_low_from=12), 14))

    def test_minus_80_step_missing(self):
        with self.assertRaises(measure.MeasureError):
            figures("function", table(function_schedule({0: 1.0, 80: 1.0, -80: 1.0}), 13))

    def test_steps_before_done_do_not_count(self):
        def schedule(number):
            row = function_schedule({0: 1.0, 80: 1.0, -80: 1.0})(number)
            if number == 13:
                row |= {"dc": 80, "out_mv": 16 * 81.0}
            if number == 5:
                row |= {"dc": -80, "out_mv": 16 * -79.0}
            return row
        with self.assertRaises(measure.MeasureError):
            figures("function", table(schedule, 14))


class Powerup(unittest.TestCase):
    def test_settle_time(self):
        outputs = [900, 500, 200, 60, 20, 10, 12, 11]
        found = figures("powerup", table(lambda number: {"out_mv": outputs[number]}, 8))
        self.assertAlmostEqual(found["settle_us"][0], 4 * 20 + 19.5, delta=0.1)

    def test_common_mode_late(self):
        outputs = [900, 500, 200, 60, 20, 10, 12, 11]
        common = [400, 300, 200, 100, 60, 40, 20, 10]
        found = figures("powerup", table(lambda number: {"out_mv": outputs[number], "cm_mv": common[number]}, 8))
        self.assertAlmostEqual(found["settle_us"][0], 5 * 20 + 19.5, delta=0.1)

    def test_still_moving(self):
        outputs = [900, 800, 700, 600, 500, 400, 300, 200]
        with self.assertRaises(measure.MeasureError):
            figures("powerup", table(lambda number: {"out_mv": outputs[number]}, 8))



RAMP = 100e-6
VDD = 3.3


def ramp_table(outputs, ramp=RAMP):
    columns = table(lambda number: {"out_mv": outputs[number]}, len(outputs))
    columns["v(vdd)"] = np.minimum(columns["time"] / ramp, 1.0) * VDD
    return columns


def ramp_figures(columns):
    with tempfile.TemporaryDirectory() as folder:
        found_table = measure.read_table(write(columns, folder))
        lines = measure.report("powerup_ramp", measure.samples(found_table), found_table)
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


class PowerupRamp(unittest.TestCase):
    def test_settle_counted_from_the_ramp_end(self):
        outputs = [900, 800, 700, 600, 500, 300, 200, 20, 10, 12, 11]
        found = ramp_figures(ramp_table(outputs))
        self.assertAlmostEqual(found["ramp_end_us"], 100.0, delta=0.1)
        self.assertAlmostEqual(found["settle_after_ramp_us"], 7 * 20 + 19.5 - 100, delta=0.1)

    def test_samples_inside_the_ramp_do_not_count(self):
        found = ramp_figures(ramp_table([10, 11, 10, 12, 11, 10, 11, 10, 11]))
        self.assertAlmostEqual(found["settle_after_ramp_us"], 19.5, delta=0.1)

    def test_column_order_does_not_matter(self):
        columns = ramp_table([900, 800, 700, 600, 500, 300, 200, 20, 10, 12, 11])
        swapped = {"v(vdd)": columns.pop("v(vdd)"), **columns}
        self.assertEqual(list(swapped)[0], "v(vdd)")
        self.assertAlmostEqual(ramp_figures(swapped)["settle_after_ramp_us"], 59.5, delta=0.1)

    def test_time_in_reverse_order(self):
        columns = ramp_table([900, 800, 700, 600, 500, 300, 200, 20, 10, 12, 11])
        with self.assertRaises(measure.MeasureError):
            ramp_figures({name: values[::-1] for name, values in columns.items()})

    def test_missing_supply_column(self):
        columns = ramp_table([900, 800, 700, 600, 500, 300, 200, 20, 10, 12, 11])
        del columns["v(vdd)"]
        with self.assertRaises(measure.MeasureError):
            ramp_figures(columns)

    def test_run_ends_inside_the_ramp(self):
        with self.assertRaises(measure.MeasureError):
            ramp_figures(ramp_table([900, 800, 700, 600, 500, 300], ramp=200e-6))

    def test_still_moving_after_the_ramp(self):
        with self.assertRaises(measure.MeasureError):
            ramp_figures(ramp_table([900, 800, 700, 600, 500, 400, 300, 200, 100]))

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
        columns = table(gain_schedule(16.0), 5)
        del columns["v(outn)"]
        with self.assertRaises(measure.MeasureError):
            figures("gain", columns)

    def test_main_fails_on_missing_file(self):
        self.assertEqual(measure.main(["gain", "/nonexistent/samples.txt"]), 1)

    def test_main_writes_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(table(gain_schedule(16.0), 5), folder)
            self.assertEqual(measure.main(["gain", str(path)]), 0)
            lines = path.with_name("figures.txt").read_text().splitlines()
        self.assertIn("gain_mv_per_ff = 16", lines)
        self.assertEqual(sum(line.startswith("sample ") for line in lines), 5)

    def test_main_fails_on_missing_step(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(table(function_schedule({0: 1.0, 80: 1.0, -80: 1.0}), 13), folder)
            self.assertEqual(measure.main(["function", str(path)]), 1)
            self.assertFalse(path.with_name("figures.txt").exists())


if __name__ == "__main__":
    unittest.main()
