# Between-points review: pure parts
import importlib.util
import itertools
import os
import random
import shutil
import tempfile
import unittest

TOOL = os.path.join(os.path.dirname(__file__), "..", "..", "tools", "between-points-review.py")
spec = importlib.util.spec_from_file_location("between_points_review", TOOL)
review = importlib.util.module_from_spec(spec)
spec.loader.exec_module(review)

HEADER = """
library ("test_lib") {
    time_unit : "1ns";
    capacitive_load_unit(1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : %(derate)s;
    nom_voltage : 1.8;
    nom_temperature : 25;
    voltage_map("VPWR", 1.8);
    voltage_map("VGND", 0);
    lu_table_template ("del_3_3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    %(extra)s
}
"""

TABLE = """
                %(kind)s ("del_3_3") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01, 0.1");
                    values("1, 2, 4", \\
                        "3, 5, 11", \\
                        "7, 13, %(last)s");
                }"""

CELL = """
    cell ("lib__inv_1") {
        pg_pin ("VGND") { pg_type : "primary_ground"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; }
        pin ("A") { direction : "input"; }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                %(tables)s
            }
        }
    }"""


def library_text(kinds=review.TABLE_KINDS, last="29", derate="1", extra_text=""):
    tables = "".join(TABLE % {"kind": kind, "last": last} for kind in kinds)
    return HEADER % {"derate": derate, "extra": CELL % {"tables": tables} + extra_text}


def read(text, cells=None):
    library = review.parse_liberty(text, "test.lib")
    header = review.Header(library, "test.lib")
    templates = {t.name(): t for t in library.find("lu_table_template")}
    found = {g.name(): review.Cell(g, templates, "test.lib") for g in library.find("cell")}
    return header, found


def truth(text, pins):
    tree = review.parse_function(text)
    return [review.evaluate(tree, dict(zip(pins, levels))) for levels in itertools.product((0, 1), repeat=len(pins))]


class TableTest(unittest.TestCase):
    def setUp(self):
        print(f"  {self.id().split('.')[-1]}", flush=True)
        _, cells = read(library_text())
        self.table = cells["lib__inv_1"].arcs[0].tables["cell_rise"]

    def test_parse(self):
        self.assertEqual(self.table.slews, [0.01, 0.1, 1.0])
        self.assertEqual(self.table.loads, [0.001, 0.01, 0.1])
        self.assertEqual(self.table.values[2], [7, 13, 29])

    def test_grid_points(self):
        self.assertAlmostEqual(self.table.value(0.1, 0.01), 5)
        self.assertAlmostEqual(self.table.value(1.0, 0.1), 29)
        self.assertAlmostEqual(self.table.value(0.01, 0.001), 1)

    def test_off_grid_both_axes(self):
        x = (0.04 - 0.01) / 0.09
        y = (0.007 - 0.001) / 0.009
        expected = (1 - x) * (1 - y) * 1 + x * (1 - y) * 3 + (1 - x) * y * 2 + x * y * 5
        self.assertAlmostEqual(self.table.value(0.04, 0.007), expected, places=12)

    def test_last_interval(self):
        x = (0.7 - 0.1) / 0.9
        y = (0.06 - 0.01) / 0.09
        expected = (1 - x) * (1 - y) * 5 + x * (1 - y) * 13 + (1 - x) * y * 11 + x * y * 29
        self.assertAlmostEqual(self.table.value(0.7, 0.06), expected, places=12)

    def test_outside_grid_fails(self):
        with self.assertRaises(review.ReviewError):
            self.table.value(1.5, 0.01)
        with self.assertRaises(review.ReviewError):
            self.table.value(0.1, 0.0005)

    def test_transposed_template(self):
        text = library_text().replace(
            "variable_1 : input_net_transition;\n        variable_2 : total_output_net_capacitance;",
            "variable_1 : total_output_net_capacitance;\n        variable_2 : input_net_transition;")
        _, cells = read(text)
        table = cells["lib__inv_1"].arcs[0].tables["cell_rise"]
        self.assertEqual(table.loads, [0.01, 0.1, 1.0])
        self.assertAlmostEqual(table.value(0.001, 0.1), 3)
        self.assertAlmostEqual(table.value(0.1, 0.01), 4)

    def test_header(self):
        header, _ = read(library_text(derate="0.75"))
        self.assertAlmostEqual(header.ramp_per_slew("rise"), 1.25)
        self.assertAlmostEqual(header.time_unit, 1e-9)
        self.assertAlmostEqual(header.cap_unit, 1e-12)
        self.assertEqual(header.input_threshold["fall"], 0.5)


class BrokenInputTest(unittest.TestCase):
    def setUp(self):
        print(f"  {self.id().split('.')[-1]}", flush=True)

    def test_missing_table(self):
        with self.assertRaisesRegex(review.ReviewError, "0 fall_transition tables"):
            read(library_text(kinds=("cell_rise", "rise_transition", "cell_fall")))

    def test_garbled_number(self):
        with self.assertRaisesRegex(review.ReviewError, "not a list of numbers"):
            read(library_text(last="2x9"))

    def test_short_row(self):
        with self.assertRaisesRegex(review.ReviewError, "3 x 3"):
            read(library_text(last="29, 31"))

    def test_unclosed_group(self):
        with self.assertRaises(review.ReviewError):
            read(library_text().rstrip().rstrip("}"))

    def test_missing_header_attribute(self):
        with self.assertRaisesRegex(review.ReviewError, "slew_derate_from_library"):
            read(library_text().replace("slew_derate_from_library : 1;", ""))

    def test_bent_driver_waveform(self):
        waveform = """
    lu_table_template ("wave") { variable_1 : input_net_transition; variable_2 : normalized_voltage; }
    normalized_driver_waveform ("wave") {
        index_1("0.01, 0.1");
        index_2("0, 0.5, 1");
        values("0, %s, 0.0166667", "0, 0.0833333, 0.166667");
    }"""
        read(library_text(extra_text=waveform % "0.00833333"))
        with self.assertRaisesRegex(review.ReviewError, "straight ramp"):
            read(library_text(extra_text=waveform % "0.0100"))

    def test_garbled_function(self):
        for text in ("A1 &| B1", "(A1 | A2", "A1 # B1", ""):
            with self.assertRaises(review.ReviewError, msg=text):
                review.parse_function(text)


class FunctionTest(unittest.TestCase):
    def setUp(self):
        print(f"  {self.id().split('.')[-1]}", flush=True)

    def test_o21ai(self):
        pins = ("A1", "A2", "B1")
        expected = [1 - ((a1 | a2) & b1) for a1, a2, b1 in itertools.product((0, 1), repeat=3)]
        self.assertEqual(truth("!((A1|A2)&B1)", pins), expected)
        self.assertEqual(truth("(!A1&!A2) | (!B1)", pins), expected)
        self.assertEqual(truth("((A1+A2)*B1)'", pins), expected)

    def test_xnor(self):
        expected = [1, 0, 0, 1]
        self.assertEqual(truth("!(A^B)", ("A", "B")), expected)
        self.assertEqual(truth("(A&B) | (!A&!B)", ("A", "B")), expected)
        self.assertEqual(truth("A'^B", ("A", "B")), expected)

    def test_precedence(self):
        pins = ("A", "B", "C")
        self.assertEqual(truth("A|B&C", pins), truth("A|(B&C)", pins))
        self.assertEqual(truth("A&B^C", pins), truth("A&(B^C)", pins))
        self.assertEqual(truth("A B + C", pins), truth("(A&B)|C", pins))
        self.assertEqual(truth("!A&B", pins), truth("(!A)&B", pins))


class SideStateTest(unittest.TestCase):
    def setUp(self):
        print(f"  {self.id().split('.')[-1]}", flush=True)
        self.o21ai = review.parse_function("(!A1&!A2) | (!B1)")
        self.xnor = review.parse_function("!(A^B)")

    def test_o21ai(self):
        inputs = ["A1", "A2", "B1"]
        self.assertEqual(review.side_states(self.o21ai, inputs, "A1", "negative_unate"), [{"A2": 0, "B1": 1}])
        self.assertEqual(review.side_states(self.o21ai, inputs, "B1", "negative_unate"),
                         [{"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}, {"A1": 1, "A2": 1}])
        with self.assertRaises(review.ReviewError):
            review.side_states(self.o21ai, inputs, "A1", "positive_unate")

    def test_xnor(self):
        self.assertEqual(review.side_states(self.xnor, ["A", "B"], "A", "positive_unate"), [{"B": 1}])
        self.assertEqual(review.side_states(self.xnor, ["A", "B"], "A", "negative_unate"), [{"B": 0}])
        when = review.parse_function("!B")
        self.assertEqual(review.side_states(self.xnor, ["A", "B"], "A", "negative_unate", when), [{"B": 0}])
        with self.assertRaises(review.ReviewError):
            review.side_states(self.xnor, ["A", "B"], "A", "positive_unate", when)

    def test_edges(self):
        self.assertEqual(review.input_edge("negative_unate", "rise"), "fall")
        self.assertEqual(review.input_edge("positive_unate", "fall"), "fall")

    def test_non_unate_fails(self):
        with self.assertRaises(review.ReviewError):
            review.side_states(self.xnor, ["A", "B"], "A", "non_unate")


class BoundTest(unittest.TestCase):
    def setUp(self):
        print(f"  {self.id().split('.')[-1]}", flush=True)

    def test_percent(self):
        self.assertLess(review.share_of_bound(104.99e-12, 100e-12), 1)
        self.assertGreater(review.share_of_bound(105.01e-12, 100e-12), 1)
        self.assertLess(review.share_of_bound(95.01e-12, 100e-12), 1)
        self.assertGreater(review.share_of_bound(94.99e-12, 100e-12), 1)

    def test_floor(self):
        self.assertLess(review.share_of_bound(21.99e-12, 20e-12), 1)
        self.assertGreater(review.share_of_bound(22.01e-12, 20e-12), 1)
        self.assertLess(review.share_of_bound(-31.99e-12, -30e-12), 1)
        self.assertGreater(review.share_of_bound(-32.01e-12, -30e-12), 1)


class RunLogTest(unittest.TestCase):
    def setUp(self):
        print(f"  {self.id().split('.')[-1]}", flush=True)
        self.header, cells = read(library_text(derate="0.75"))
        arc = cells["lib__inv_1"].arcs[0]
        self.points = [review.Point(arc, "rise_transition", 0.05, 0.005, "random")]
        self.blocks = [(arc, "rise", "fall", 0, {}, self.points)]
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)

    def run_log(self, text):
        path = os.path.join(self.folder, "ngspice.log")
        with open(path, "w") as handle:
            handle.write(text)
        review.read_run(path, self.blocks, self.header, "review.sp")

    def test_good_point(self):
        self.run_log("POINT 0 0 tries=0 start=1e-09 delay=2.5E-11 slew=3E-11\n")
        self.assertEqual(self.points[0].delays, [2.5e-11])
        self.assertAlmostEqual(self.points[0].transitions[0], 4e-11)

    def test_failed_meas(self):
        with self.assertRaisesRegex(review.ReviewError, "ngspice reported"):
            self.run_log(" meas tran slew trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1 failed!\n"
                         "POINT 0 0 tries=0 start=1e-09 delay=2.5E-11 slew=\n")

    def test_missing_point(self):
        with self.assertRaisesRegex(review.ReviewError, "no result"):
            self.run_log("done\n")

    def test_output_off_rail(self):
        with self.assertRaisesRegex(review.ReviewError, "not at the rail"):
            self.run_log("POINT 0 0 tries=0 start=0.9 delay=2.5E-11 slew=3E-11\n")


class DrawTest(unittest.TestCase):
    def setUp(self):
        print(f"  {self.id().split('.')[-1]}", flush=True)

    def test_inside_and_off_grid(self):
        table = review.Table([0.01, 0.1, 1.0], [0.001, 0.01, 0.1], [[1, 2, 4], [3, 5, 11], [7, 13, 29]])
        points = review.draw(table, 200, random.Random(3))
        self.assertEqual(len(points), 200)
        for slew, load in points:
            self.assertTrue(0.01 < slew < 1.0 and 0.001 < load < 0.1)
            self.assertTrue(review.off_grid(slew, table.slews) and review.off_grid(load, table.loads))
        self.assertEqual(points, review.draw(table, 200, random.Random(3)))


if __name__ == "__main__":
    unittest.main()
