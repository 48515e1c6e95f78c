#!/usr/bin/env python3
"""Tests of tools/characterisation-report.py on tests/cases/report/signoff_report.json, a
signoff report of the made-up kit nokit: python3 tests/tools/test_characterisation_report.py"""
import copy
import importlib.util
import json
import os
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")
FIXTURE = os.path.join(ROOT, "tests", "cases", "report", "signoff_report.json")

# Load the script as a module: its file name holds a hyphen
spec = importlib.util.spec_from_file_location("characterisation_report",
                                              os.path.join(ROOT, "tools", "characterisation-report.py"))
report_tool = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report_tool)
ReportError = report_tool.ReportError

FRESH = "tt_025C_1v80"
AGED = "tt_025C_1v80_a050_y10"
CONFIG = f"""include = "signoff/nokit.limits.toml"
[[corner]]
name = "{FRESH}"
[[corner]]
name = "{AGED}"
"""


def fixture():
    with open(FIXTURE) as f:
        return json.load(f)


def item(report, name):
    for i in report["checks"]["arcs"]["items"]:
        if i["name"] == "nokit__o21ai_2/" + name:
            return i
    raise KeyError(name)


class InProject(unittest.TestCase):
    """Each test runs in a folder of its own laid out as the project (signoff/, build/signoff/)."""

    def setUp(self):
        self.start = os.getcwd()
        self.folder = tempfile.TemporaryDirectory()
        os.chdir(self.folder.name)
        os.makedirs("signoff")
        os.makedirs("build/signoff/nokit")
        self.write_config(CONFIG)

    def tearDown(self):
        os.chdir(self.start)
        self.folder.cleanup()

    def write_config(self, text):
        with open("signoff/nokit.toml", "w") as f:
            f.write(text)

    def write_report(self, report):
        with open("build/signoff/nokit/report.json", "w") as f:
            json.dump(report, f)

    def section(self, report):
        self.write_report(report)
        return report_tool.arcs_section(["nokit"])

    def fails(self, report, *words):
        with self.assertRaises(ReportError) as caught:
            self.section(report)
        for word in words:
            self.assertIn(word, str(caught.exception))
        return str(caught.exception)


class Arcs(InProject):
    def test_rows_of_both_corners(self):
        rows = self.section(fixture())
        self.assertIn(f"| nokit | PASS | {FRESH} | 4.50 | 6 | 3.45 | o21ai_2/B1-Y/fall/between | 2.00 | o21ai_2/B1-Y/fall |",
                      rows)
        self.assertIn(f"| nokit | PASS | {AGED} | not compared (aged) | 2 | 1.69 | o21ai_2/A1-Y/rise | 2.00 | o21ai_2/A1-Y/rise |",
                      rows)

    def test_delay_and_slew_are_the_largest_of_the_states(self):
        # B1-Y/fall: unequal delays 30 and 40 ps; the table's 41.2 ps is 3% off the slowest state
        report = fixture()
        self.assertAlmostEqual(report_tool.reference(item(report, f"{FRESH}/delay/B1-Y/fall")), 40.0)
        count, worst = report_tool.corner_errors(report["checks"]["arcs"]["items"], FRESH)
        self.assertEqual(count, 6)
        self.assertAlmostEqual(worst["delay"][0], 2.0 / 58 * 100, places=9)

        # Slews of 20 and 22 ps: the longer one is the reference, so 22 ps is exact and 20 ps is 9.1% short
        slew = item(report, f"{FRESH}/slew/B1-Y/fall")
        slew["ngspice_ps"] = [20.0, 22.0]
        slew["table_ps"] = 22.0
        self.assertAlmostEqual(report_tool.reference(slew), 22.0)
        count, worst = report_tool.corner_errors(report["checks"]["arcs"]["items"], FRESH)
        self.assertAlmostEqual(worst["slew"][0], 1.0)
        self.assertEqual(worst["slew"][1], "o21ai_2/A1-Y/rise")
        slew["table_ps"] = 20.0
        count, worst = report_tool.corner_errors(report["checks"]["arcs"]["items"], FRESH)
        self.assertAlmostEqual(worst["slew"][0], 2.0 / 22 * 100, places=9)
        self.assertEqual(worst["slew"][1], "o21ai_2/B1-Y/fall")

    def test_delays_out_of_order_fail(self):
        # Signoff writes the lowest value first; a pair in the other order is not read as states
        report = fixture()
        item(report, f"{FRESH}/delay/B1-Y/fall")["ngspice_ps"] = [40.0, 30.0]
        self.fails(report, "delay/B1-Y/fall:", "[lowest, highest]")

    def test_slews_out_of_order_fail(self):
        report = fixture()
        item(report, f"{FRESH}/slew/B1-Y/fall")["ngspice_ps"] = [22.0, 20.0]
        self.fails(report, "slew/B1-Y/fall:", "[lowest, highest]")

    def test_missing_arcs_section_fails(self):
        report = fixture()
        del report["checks"]["arcs"]
        self.fails(report, "checks.arcs")

    def test_empty_corner_fails(self):
        self.write_config(CONFIG + '[[corner]]\nname = "tt_025C_1v80_a050_y05"\n')
        self.fails(fixture(), "tt_025C_1v80_a050_y05")

    def test_missing_report_fails(self):
        with self.assertRaises(ReportError) as caught:
            report_tool.arcs_section(["nokit"])
        self.assertIn("report.json is missing", str(caught.exception))

    def test_missing_figure_fails(self):
        report = fixture()
        del item(report, f"{AGED}/slew/A1-Y/rise")["table_ps"]
        self.fails(report, "slew/A1-Y/rise: no table_ps")

    def test_nan_table_values_fail_naming_the_item(self):
        # Every table_ps of the fresh corner NaN once printed the corner as 0.00% worst error
        report = fixture()
        for i in report["checks"]["arcs"]["items"]:
            if f"/{FRESH}/" in i["name"]:
                i["table_ps"] = float("nan")
        message = self.fails(report, f"{FRESH}/delay/B1-Y/fall:", "not a finite number")
        self.assertNotIn("0.00", message)

    def test_infinite_figures_fail(self):
        report = fixture()
        item(report, f"{AGED}/delay/A1-Y/rise")["table_ps"] = float("inf")
        self.fails(report, f"{AGED}/delay/A1-Y/rise: table_ps is not a finite number: inf")
        report = fixture()
        item(report, f"{FRESH}/slew/B1-Y/fall")["ngspice_ps"] = [float("-inf"), 20.0]
        self.fails(report, f"{FRESH}/slew/B1-Y/fall:", "[lowest, highest]")

    def test_nan_median_fails(self):
        report = fixture()
        report["figures"][f"kit_median_error_{FRESH}_extracted_pct"] = float("nan")
        self.fails(report, f"median error of corner {FRESH} is not a finite number")

    def test_missing_median_fails(self):
        report = fixture()
        report["figures"] = {}
        self.fails(report, f"median error of corner {FRESH}")


def judged(table, of_bound, error, x=1.0, slew=1.249e-09, load=4.038e-15):
    return {"table": table, "of_bound": of_bound, "error_pct": error, "x": x, "slew_s": slew, "load_f": load}


def session_record(**changes):
    s = {"points": 1560, "base_grid": "9x8", "grid": "13x12", "base_session_points": 944, "line_points": 840,
         "probe_points": 708, "cpu_s": 48.7, "base_cpu_s": 17.3, "probe_cpu_s": 12.1, "line_cpu_s": 19.3,
         "setup_cpu_s": 6.7, "cpu_per_point_s": 0.0112, "passes": [],
         "worst_before": judged("A->Y fall - delay", 1.793, -19.2),
         "worst_after": judged("A->Y fall - delay", 0.608, -3.0, load=3.583e-15), "misses": []}
    s.update(changes)
    return s


class Sessions(InProject):
    def write_session(self, cell, session):
        path = f"build/ci-stress/runs/nokit/{cell}/session.json"
        os.makedirs(os.path.dirname(path))
        with open(path, "w") as f:
            json.dump(session, f)
        return path

    def test_null_figures_are_not_measured(self):
        measured = self.write_session("inv_1", session_record())
        unmeasured = self.write_session("o21ai_2", session_record(setup_cpu_s=None, cpu_per_point_s=None))
        rows = report_tool.cpu_section(report_tool.session_records([measured, unmeasured]))
        self.assertIn("| nokit | inv_1 | 944 | 17.3 | 6.7 | 11.2 | 12.1 | 19.3 | 48.7 |", rows)
        self.assertIn("| nokit | o21ai_2 | 944 | 17.3 | not measured | not measured | 12.1 | 19.3 | 48.7 |", rows)

    def test_refinement_row(self):
        path = self.write_session("inv_1", session_record())
        rows = report_tool.refinement_section(report_tool.session_records([path]))
        self.assertIn("| nokit | inv_1 | 9x8 to 13x12 | 840 | 708 | 1.79 | -19.2 | A->Y fall - delay, x = 1, 1249 ps, 4.038 fF"
                      " | 0.61 | -3.0 | A->Y fall - delay, x = 1, 1249 ps, 3.583 fF | 0 |", rows)

    def test_missing_key_fails(self):
        record = session_record()
        del record["setup_cpu_s"]
        path = self.write_session("inv_1", record)
        with self.assertRaises(ReportError) as caught:
            report_tool.session_records([path])
        self.assertIn("no setup_cpu_s", str(caught.exception))

    def test_non_finite_session_figures_fail(self):
        path = self.write_session("inv_1", session_record(base_cpu_s=float("nan")))
        with self.assertRaises(ReportError) as caught:
            report_tool.session_records([path])
        self.assertIn("base_cpu_s is not a finite number", str(caught.exception))
        record = session_record()
        record["worst_after"]["of_bound"] = float("inf")
        path = self.write_session("o21ai_2", record)
        with self.assertRaises(ReportError) as caught:
            report_tool.session_records([path])
        self.assertIn("worst_after.of_bound is not a finite number", str(caught.exception))

    def test_no_session_fails(self):
        with self.assertRaises(ReportError):
            report_tool.session_records([])


if __name__ == "__main__":
    unittest.main(verbosity=2)
