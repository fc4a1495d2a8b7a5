import json
import tempfile
import unittest
from pathlib import Path

from scripts import cpu_table


def make_run(folder, name="lilcap"):
    configuration = Path(folder) / name
    for bench, point, text in (("gain", "tt", "Total analysis time (seconds) = 100.5\n"),
                               ("gain", "ss_cold", "Total analysis time (seconds) = 20\nTotal analysis time (seconds) = 5\n"),
                               ("stress", "tt", "no rusage here\n")):
        (configuration / "spec" / bench / point).mkdir(parents=True)
        (configuration / "spec" / bench / point / "run.log").write_text(text)
    (configuration / "report.json").write_text(json.dumps({"checks": {"spec": {"seconds": 130.2}, "lvs": {"seconds": 1}}}))
    return configuration


class Table(unittest.TestCase):
    def test_known_seconds(self):
        with tempfile.TemporaryDirectory() as folder:
            table = cpu_table.runs(make_run(folder))
            self.assertEqual(table, {"gain": {"ss_cold": 25.0, "tt": 100.5}, "stress": {"tt": None}})

    def test_page_totals(self):
        with tempfile.TemporaryDirectory() as folder:
            make_run(folder)
            text = cpu_table.page(Path(folder), "the run", 99)
            self.assertIn("took 126 CPU seconds", text)
            self.assertIn("     - 130", text)
            self.assertIn("not reported", text)

    def test_missing_report_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(cpu_table.TableError):
                cpu_table.page(Path(folder), "the run", 1)
            configuration = make_run(folder)
            (configuration / "report.json").unlink()
            (configuration / "spec").rename(Path(folder) / "elsewhere")
            with self.assertRaises(cpu_table.TableError):
                cpu_table.page(Path(folder), "the run", 1)


if __name__ == "__main__":
    unittest.main()
