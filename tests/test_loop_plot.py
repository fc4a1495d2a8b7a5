import tempfile
import unittest
from pathlib import Path

import matplotlib.image
import numpy as np

from scripts import loop_plot
from tests.test_loop_gain import FLAT, FREQUENCIES, HIERARCHICAL, integrator, write

LOG = """cm_error_mv = 3.5e-01
cgi_ron_ohm = 5.0e+03
ugf_hz              =  {ugf:e}
phase_margin_deg = {margin:.6e}
cg_pf = 4.0e+00
"""


def run_folder(parent, name, ugf=4e6, margin=90.0, core=FLAT):
    folder = Path(parent) / name
    folder.mkdir()
    write(folder / "phase4_loop.data", "loop", integrator(4e6))
    (folder / "loop_gain.log").write_text(LOG.format(ugf=ugf, margin=margin))
    opened = core.replace("lilcap_core", "lilcap_core_open").replace(".ends\n", ".ends lilcap_core_open\n")
    (folder / "loop_gain.sp").write_text(f"* loop gains\n{opened}.end\n")
    return folder


class Plot(unittest.TestCase):
    def test_three_corners(self):
        with tempfile.TemporaryDirectory() as parent:
            folders = [str(run_folder(parent, name)) for name in ("tt", "ss_cold", "ff_hot")]
            output = Path(parent) / "loop_gain.png"
            self.assertEqual(loop_plot.main([str(output), *folders]), 0)
            self.assertEqual(matplotlib.image.imread(output).shape[:2], (500, 800))
            self.assertLess(output.stat().st_size, 100_000)

    def test_zero_from_resistance_and_capacitance(self):
        with tempfile.TemporaryDirectory() as parent:
            run = loop_plot.corner(run_folder(parent, "tt"))
        self.assertEqual(run["name"], "tt")
        self.assertAlmostEqual(run["zero_hz"] / 7.958e6, 1, places=3)

    def test_core_from_the_deck(self):
        with tempfile.TemporaryDirectory() as parent:
            self.assertEqual(loop_plot.core(run_folder(parent, "tt")), "extracted core")
            self.assertEqual(loop_plot.core(run_folder(parent, "ff_hot", core=HIERARCHICAL)), "schematic core")
            output = Path(parent) / "loop_gain.png"
            self.assertEqual(loop_plot.main([str(output), str(Path(parent) / "tt"), str(Path(parent) / "ff_hot")]), 1)

    def test_missing_and_garbled_runs(self):
        changes = [
            lambda folder: (folder / "phase4_loop.data").unlink(),
            lambda folder: (folder / "loop_gain.log").unlink(),
            lambda folder: (folder / "loop_gain.sp").write_text("* loop gains\n.end\n"),
            lambda folder: (folder / "loop_gain.log").write_text(LOG.format(ugf=4e6, margin=90).replace("cg_pf", "cg")),
            lambda folder: (folder / "phase4_loop.data").write_text(" frequency loop loop\n 1e2 one 0\n"),
            lambda folder: write(folder / "phase4_loop.data", "loop", 0.5 * np.ones(len(FREQUENCIES))),
            lambda folder: (folder / "loop_gain.log").write_text(LOG.format(ugf=5e6, margin=90)),
            lambda folder: (folder / "loop_gain.log").write_text(LOG.format(ugf=4e6, margin=60)),
        ]
        for change in changes:
            with tempfile.TemporaryDirectory() as parent:
                folder = run_folder(parent, "tt")
                change(folder)
                output = Path(parent) / "loop_gain.png"
                self.assertEqual(loop_plot.main([str(output), str(folder)]), 1)
                self.assertFalse(output.exists())

    def test_no_runs(self):
        self.assertEqual(loop_plot.main(["loop_gain.png"]), 2)


if __name__ == "__main__":
    unittest.main()
