import unittest
from pathlib import Path

from scripts import flow

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


class RouteViolations(unittest.TestCase):
    def test_last_iteration_counts(self):
        # the run stopped after its third iteration with 29, 7 and 7 left
        self.assertEqual(flow.route_violations(case("flow_route.log")), 7)

    def test_clean_route(self):
        log = case("flow_route.log") + "[INFO DRT-0195] Start 3rd optimization iteration.\n" \
            "[INFO DRT-0199]   Number of violations = 0.\n"
        self.assertEqual(flow.route_violations(log), 0)

    def test_no_count(self):
        log = "\n".join(line for line in case("flow_route.log").splitlines() if "DRT-0199" not in line)
        with self.assertRaises(flow.FlowError):
            flow.route_violations(log)

    def test_garbled_count(self):
        log = case("flow_route.log").replace("Number of violations = 7.", "Number of violations = seven.")
        with self.assertRaises(flow.FlowError):
            flow.route_violations(log)


class Slacks(unittest.TestCase):
    def test_slow_corner(self):
        self.assertEqual(flow.worst_slacks(case("flow_sta_slow.log")), (2.6316, 0.3318))

    def test_fast_corner(self):
        self.assertEqual(flow.worst_slacks(case("flow_sta_fast.log")), (4.0022, 0.1098))

    def test_worst_in_either_order(self):
        slow = flow.worst_slacks(case("flow_sta_slow.log"))
        fast = flow.worst_slacks(case("flow_sta_fast.log"))
        self.assertEqual(flow.worst([slow[0], fast[0]]), 2.6316)
        self.assertEqual(flow.worst([fast[0], slow[0]]), 2.6316)
        self.assertEqual(flow.worst([slow[1], fast[1]]), 0.1098)
        self.assertEqual(flow.worst([fast[1], slow[1]]), 0.1098)

    def test_negative_slack(self):
        report = case("flow_sta_slow.log").replace("worst slack max 2.6316", "worst slack max -2.6316")
        self.assertEqual(flow.worst_slacks(report)[0], -2.6316)

    def test_no_corner(self):
        with self.assertRaises(flow.FlowError):
            flow.worst([])

    def test_missing_hold(self):
        report = case("flow_sta_slow.log").replace("worst slack min 0.3318\n", "")
        with self.assertRaises(flow.FlowError):
            flow.worst_slacks(report)

    def test_unconstrained(self):
        report = case("flow_sta_slow.log").replace("worst slack max 2.6316", "worst slack max 1e+30")
        with self.assertRaises(flow.FlowError):
            flow.worst_slacks(report)

    def test_garbled_slack(self):
        for text in ("INF", "nan", "2.63.16", ""):
            report = case("flow_sta_slow.log").replace("worst slack max 2.6316", f"worst slack max {text}")
            with self.subTest(text=text), self.assertRaises(flow.FlowError):
                flow.worst_slacks(report)

    def test_empty_report(self):
        with self.assertRaises(flow.FlowError):
            flow.worst_slacks("")


class Derate(unittest.TestCase):
    def test_written_constraints(self):
        self.assertAlmostEqual(flow.derate_pct(case("flow_sta_slow.sdc")), 5.0, places=6)

    def test_smallest_side_wins(self):
        sdc = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n" \
              "set_timing_derate -net_delay -clock -rise -late 1.0400\n"
        self.assertAlmostEqual(flow.derate_pct(sdc), 4.0, places=6)
        sdc = "set_timing_derate -early 0.9700\nset_timing_derate -late 1.0500\n"
        self.assertAlmostEqual(flow.derate_pct(sdc), 3.0, places=6)

    def test_split_by_kind(self):
        sdc = "set_timing_derate -cell_delay -early 0.9400\nset_timing_derate -net_delay -early 0.9500\n" \
              "set_timing_derate -cell_delay -net_delay -late 1.0600\n"
        self.assertAlmostEqual(flow.derate_pct(sdc), 5.0, places=6)

    def test_data_paths_only(self):
        sdc = "set_timing_derate -early 0.9500\nset_timing_derate -late -data 1.0500\n"
        with self.assertRaises(flow.FlowError):
            flow.derate_pct(sdc)

    def test_cell_check_only(self):
        sdc = "set_timing_derate -cell_check -early 0.9500\nset_timing_derate -cell_check -late 1.0500\n"
        with self.assertRaises(flow.FlowError):
            flow.derate_pct(sdc)

    def test_none(self):
        sdc = "\n".join(line for line in case("flow_sta_slow.sdc").splitlines() if "derate" not in line)
        with self.assertRaises(flow.FlowError):
            flow.derate_pct(sdc)

    def test_garbled(self):
        for line in ("set_timing_derate -early 0.95x", "set_timing_derate -early -sooner 0.9500",
                     "set_timing_derate 0.9500", "set_timing_derate -early -late 1.0500"):
            sdc = case("flow_sta_slow.sdc").replace("set_timing_derate -early 0.9500", line)
            with self.subTest(line=line), self.assertRaises(flow.FlowError):
                flow.derate_pct(sdc)


class DesignArea(unittest.TestCase):
    def test_last_line_counts(self):
        text = "Design area 3322 um^2 33% utilization.\nDesign area 3453 um^2 35% utilization.\n"
        cells, core = flow.design_area(text)
        self.assertEqual(cells, 3453)
        self.assertAlmostEqual(core, 3453 / 0.35)

    def test_missing_or_garbled_fails(self):
        for text in ("", "Design area many um^2 35% utilization.\n", "Design area 3453 um^2 0% utilization.\n"):
            with self.assertRaises(flow.FlowError):
                flow.design_area(text)


if __name__ == "__main__":
    unittest.main()
