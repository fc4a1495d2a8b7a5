import contextlib
import io
import os
import tempfile
import unittest
import unittest.mock
from pathlib import Path

from scripts import logic_bench

CASE = Path(__file__).parent / "cases" / "logic_tb.log"
NAMES = ("cases", "checks", "failures")
FIGURE_LINE = r"(?m)^(failures|checks|unknown_after_reset) = "


def printed(bench_folder, work_folder):
    output = io.StringIO()
    with unittest.mock.patch.object(logic_bench, "BENCHES", Path(bench_folder)), \
            unittest.mock.patch.dict(os.environ, {"SIGNOFF_DIR": str(work_folder)}), \
            contextlib.redirect_stdout(output):
        status = logic_bench.main([])
    return status, output.getvalue()


class Summary(unittest.TestCase):
    def test_known_summary(self):
        text = CASE.read_text()
        self.assertEqual(logic_bench.figures(text, NAMES), {"cases": 2049, "checks": 233587, "failures": 3})
        self.assertEqual(len(logic_bench.misses(text, "FAIL ")), 3)

    def test_missing_line(self):
        text = CASE.read_text().replace("failures = 3\n", "")
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.figures(text, NAMES)

    def test_garbled_lines(self):
        for garbled in ("failures = ", "failures = 3x", "failures = -3", "failures = 3.0", "failures = x"):
            with self.subTest(garbled=garbled), self.assertRaises(logic_bench.BenchError):
                logic_bench.figures(CASE.read_text().replace("failures = 3", garbled), NAMES)

    def test_line_printed_twice(self):
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.figures(CASE.read_text() + "checks = 5\n", NAMES)

    def test_cut_table(self):
        with tempfile.TemporaryDirectory() as folder:
            table = Path(folder) / "table.txt"
            table.write_text(f"cases 2\n-50000 163 {'f' * 128}\n")
            with self.assertRaises(logic_bench.BenchError):
                logic_bench.table_cases(table)
            table.write_text(f"cases 1\n-50000 163 {'f' * 127}\n")
            with self.assertRaises(logic_bench.BenchError):
                logic_bench.table_cases(table)


class Run(unittest.TestCase):
    def test_missing_bench_prints_no_figure(self):
        with tempfile.TemporaryDirectory() as benches, tempfile.TemporaryDirectory() as work:
            status, output = printed(benches, work)
        self.assertEqual(status, 1)
        self.assertNotRegex(output, FIGURE_LINE)

    def test_garbled_bench_summary_fails(self):
        with tempfile.TemporaryDirectory() as benches, tempfile.TemporaryDirectory() as work:
            Path(benches, "lilcap_trim_tb.sv").write_text(
                'module lilcap_trim_tb;\n  initial $display("checks = 12\\nfailures = ?");\nendmodule\n')
            status, output = printed(benches, work)
        self.assertEqual(status, 1)
        self.assertNotRegex(output, FIGURE_LINE)
