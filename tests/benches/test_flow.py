#!/usr/bin/env python3
"""Known-answer tests of the flow bench's report readers, on report excerpts in tests/cases/flow.

    python3 tests/benches/test_flow.py
"""

import json
import pathlib
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "benches"))
import flow  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parents[1] / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


class CornerSlacks(unittest.TestCase):
    def test_each_corner(self):
        slacks = flow.corner_slacks(case("corners_slow_worse.rpt"))
        self.assertEqual(slacks, {"slow": (0.4210, 0.3125), "fast": (1.0870, 0.1730)})

    def test_slow_worse_in_setup(self):
        # slow holds the worst setup and fast the worst hold
        self.assertEqual(flow.worst(flow.corner_slacks(case("corners_slow_worse.rpt"))), (0.4210, 0.1730))

    def test_fast_worse_in_setup(self):
        # the other way round, with a negative setup slack kept negative
        self.assertEqual(flow.worst(flow.corner_slacks(case("corners_fast_worse.rpt"))), (-0.0830, 0.0615))

    def test_missing_corner_fails(self):
        with self.assertRaisesRegex(flow.ReportError, "corners"):
            flow.corner_slacks(case("corners_missing_fast.rpt"))

    def test_missing_hold_fails(self):
        with self.assertRaisesRegex(flow.ReportError, "lacks"):
            flow.corner_slacks(case("corners_missing_hold.rpt"))

    def test_garbled_number_fails(self):
        with self.assertRaisesRegex(flow.ReportError, "not a number"):
            flow.corner_slacks(case("corners_garbled.rpt"))

    def test_unconstrained_fails(self):
        with self.assertRaisesRegex(flow.ReportError, "no constrained path"):
            flow.corner_slacks(case("corners_unconstrained.rpt"))

    def test_extra_line_fails(self):
        with self.assertRaisesRegex(flow.ReportError, "unparsed"):
            flow.corner_slacks(case("corners_slow_worse.rpt") + "Startpoint: ref4_reset.q\n")

    def test_repeated_corner_fails(self):
        with self.assertRaisesRegex(flow.ReportError, "twice"):
            flow.corner_slacks(case("corners_slow_worse.rpt") + "corner slow\n")

    def test_empty_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.corner_slacks("")


class Agreement(unittest.TestCase):
    def setUp(self):
        self.metrics = flow.metrics(case("report.json"), "report.json")

    def test_agrees_with_metrics(self):
        flow.agree(flow.corner_slacks(case("corners_slow_worse.rpt")), self.metrics)

    def test_other_corners_disagree(self):
        with self.assertRaisesRegex(flow.ReportError, "setup slack"):
            flow.agree(flow.corner_slacks(case("corners_fast_worse.rpt")), self.metrics)

    def test_swapped_setup_and_hold_disagree(self):
        swapped = {corner: (hold, setup) for corner, (setup, hold)
                   in flow.corner_slacks(case("corners_slow_worse.rpt")).items()}
        with self.assertRaises(flow.ReportError):
            flow.agree(swapped, self.metrics)

    def test_missing_metric_fails(self):
        with self.assertRaisesRegex(flow.ReportError, "finish__timing__hold__ws"):
            flow.agree(flow.corner_slacks(case("corners_slow_worse.rpt")),
                       {"finish__timing__setup__ws": 0.421032})

    def test_garbled_metrics_fail(self):
        with self.assertRaisesRegex(flow.ReportError, "not JSON"):
            flow.metrics(case("report.json")[:-20], "report.json")


class RouteViolations(unittest.TestCase):
    def test_last_iteration(self):
        self.assertEqual(flow.route_violations(case("route.log"), json.loads(case("route.json"))), 0)

    def test_unfinished_route_counts(self):
        log, metrics = case("route_unfinished.log"), json.loads(case("route_unfinished.json"))
        self.assertEqual(flow.route_violations(log, metrics), 3)

    def test_log_and_metrics_disagree(self):
        with self.assertRaisesRegex(flow.ReportError, "in the log"):
            flow.route_violations(case("route_unfinished.log"), json.loads(case("route.json")))

    def test_no_count_fails(self):
        with self.assertRaisesRegex(flow.ReportError, "no violation count"):
            flow.route_violations("[INFO DRT-0198] Complete detail routing.\n", json.loads(case("route.json")))


class DrcViolations(unittest.TestCase):
    def test_clean(self):
        self.assertEqual(flow.drc_violations(case("drc_clean.lyrdb"), case("drc_clean.log"), least_rules=3), 0)

    def test_two_markers(self):
        self.assertEqual(flow.drc_violations(case("drc_two.lyrdb"), case("drc_two.log"), least_rules=3), 2)

    def test_log_disagrees(self):
        with self.assertRaisesRegex(flow.ReportError, "markers"):
            flow.drc_violations(case("drc_two.lyrdb"), case("drc_clean.log"), least_rules=3)

    def test_garbled_database_fails(self):
        with self.assertRaisesRegex(flow.ReportError, "6_drc.lyrdb"):
            flow.drc_violations(case("drc_garbled.lyrdb"), case("drc_clean.log"), least_rules=3)

    def test_short_deck_fails(self):
        with self.assertRaisesRegex(flow.ReportError, "rules"):
            flow.drc_violations(case("drc_clean.lyrdb"), case("drc_clean.log"))

    def test_no_total_fails(self):
        with self.assertRaisesRegex(flow.ReportError, "totals"):
            flow.drc_violations(case("drc_clean.lyrdb"), "KLayout 0.30.8\n", least_rules=3)


class Power(unittest.TestCase):
    def test_total_in_mw(self):
        self.assertAlmostEqual(flow.power_mw(case("power.rpt"), "fast"), 5.392395, places=6)

    def test_typical_in_mw(self):
        self.assertAlmostEqual(flow.power_mw(case("power_typical.rpt"), "typical"), 4.374439, places=6)

    def test_other_corner_fails(self):
        with self.assertRaisesRegex(flow.ReportError, "corner fast"):
            flow.power_mw(case("power_slow.rpt"), "fast")
        with self.assertRaisesRegex(flow.ReportError, "corner typical"):
            flow.power_mw(case("power.rpt"), "typical")

    def test_garbled_fails(self):
        with self.assertRaisesRegex(flow.ReportError, "not a number"):
            flow.power_mw(case("power_garbled.rpt"), "fast")

    def test_no_total_fails(self):
        text = "\n".join(line for line in case("power.rpt").splitlines() if not line.startswith("Total"))
        with self.assertRaisesRegex(flow.ReportError, "Total"):
            flow.power_mw(text, "fast")


class Figures(unittest.TestCase):
    """A run folder laid out as the flow leaves it."""

    def setUp(self):
        self.work = pathlib.Path(tempfile.mkdtemp(prefix="test_flow_"))
        self.addCleanup(shutil.rmtree, self.work)
        self.reports = self.work / "reports" / flow.STAGE
        self.logs = self.work / "logs" / flow.STAGE
        self.reports.mkdir(parents=True)
        self.logs.mkdir(parents=True)
        for source, folder, name in (("corners_slow_worse.rpt", self.reports, "6_corners.rpt"),
                                     ("power.rpt", self.reports, "6_power.rpt"),
                                     ("power_typical.rpt", self.reports, "6_power_typical.rpt"),
                                     ("drc_clean.log", self.logs, "6_drc.log"),
                                     ("report.json", self.logs, "6_report.json"),
                                     ("route.log", self.logs, "5_2_route.log"),
                                     ("route.json", self.logs, "5_2_route.json")):
            shutil.copy(CASES / source, folder / name)
        # a database with the whole deck's count of rules
        rules = "".join(f"  <category>\n   <name>R.{index}</name>\n  </category>\n"
                        for index in range(flow.LEAST_DRC_RULES))
        database = case("drc_clean.lyrdb")
        start, end = database.index(" <categories>"), database.index(" </categories>\n <cells>")
        (self.reports / "6_drc.lyrdb").write_text(database[:start] + " <categories>\n" + rules + database[end:])

    def test_known_answer(self):
        values = flow.figures(self.work)
        self.assertEqual((values["setup_slack_ns"], values["hold_slack_ns"]), (0.4210, 0.1730))
        self.assertEqual((values["setup_slack_fast_ns"], values["hold_slack_slow_ns"]), (1.0870, 0.3125))
        self.assertEqual((values["route_violations"], values["drc_violations"], values["cells"]), (0, 0, 2723))
        self.assertAlmostEqual(values["cell_area_um2"], 49870.6)
        self.assertAlmostEqual(values["power_mw"], 4.374439, places=6)
        self.assertAlmostEqual(values["power_fast_mw"], 5.392395, places=6)

    def test_missing_report_fails(self):
        (self.reports / "6_power.rpt").unlink()
        with self.assertRaisesRegex(flow.ReportError, "no report"):
            flow.figures(self.work)

    def test_missing_typical_power_fails(self):
        (self.reports / "6_power_typical.rpt").unlink()
        with self.assertRaisesRegex(flow.ReportError, "no report"):
            flow.figures(self.work)

    def test_missing_corners_report_fails(self):
        (self.reports / "6_corners.rpt").unlink()
        with self.assertRaisesRegex(flow.ReportError, "6_corners.rpt"):
            flow.figures(self.work)


if __name__ == "__main__":
    unittest.main()
