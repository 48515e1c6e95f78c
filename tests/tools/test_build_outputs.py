#!/usr/bin/env python3
"""Tests of the main job's make targets and tools/build-outputs.py"""
import importlib.util
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
SCRIPT = os.path.join(ROOT, "tools", "build-outputs.py")

# Load the script as a module: its file name holds a hyphen
spec = importlib.util.spec_from_file_location("build_outputs", SCRIPT)
build_outputs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(build_outputs)

KITS = ["sky130hd", "sky130hdll"]
CELLS = ["inv_1", "nand2_1", "o21ai_2"]
DEFAULT_CORNERS = ["tt_025C_1v80", "tt_025C_1v80_a050_y01", "tt_025C_1v80_a050_y02", "tt_025C_1v80_a050_y05",
                   "tt_025C_1v80_a050_y10"]
PREFIX = {"sky130hd": "sky130_fd_sc_hd__", "sky130hdll": "sky130_fd_sc_hdll__"}


def make(*arguments):
    # Drop what a calling make or user passes down, so the Makefile's own defaults show
    environment = {k: v for k, v in os.environ.items()
                   if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "JOBS", "SPEC", "KITS", "CELLS")}
    return subprocess.run(["make", "--no-print-directory", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def script(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], cwd=ROOT, capture_output=True, text=True, timeout=120)


def progress(test):
    print(f"  {test.id().split('.')[-1]}", flush=True)


class MakeRun(unittest.TestCase):
    def setUp(self):
        progress(self)

    def test_run_uses_every_core(self):
        result = make("-n", "run")
        self.assertEqual(result.returncode, 0, result.stderr)
        cores = subprocess.run(["nproc"], capture_output=True, text=True, check=True).stdout.strip()
        first = result.stdout.splitlines()[0]
        print(f"    {first}")
        self.assertRegex(first, rf"^make\b.* -j{cores} lib fir SPEC=default$")

    def test_jobs_overrides_the_core_count(self):
        result = make("-n", "run", "JOBS=3")
        self.assertEqual(result.returncode, 0, result.stderr)
        first = result.stdout.splitlines()[0]
        print(f"    {first}")
        self.assertRegex(first, r"^make\b.* -j3 lib fir SPEC=default$")

    def test_run_ends_with_the_listing(self):
        result = make("-n", "run")
        self.assertEqual(result.returncode, 0, result.stderr)
        last = result.stdout.strip().splitlines()[-1]
        self.assertIn("tools/build-outputs.py list --spec default", last)

    def test_library_rule_checks_before_and_after_writing(self):
        result = make("-n", "build/default/lib/sky130hd/tt_025C_1v80.lib", "SPEC=default", "CELLS=o21ai_2")
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = [line for line in result.stdout.splitlines() if line.startswith("build/cmake/husk ")]
        steps = [line.split()[1] for line in lines if line.split()[1] in ("invariants", "library", "alpha-zero-check")]
        self.assertEqual(steps, ["invariants", "library", "alpha-zero-check"])
        for line in lines:
            if line.split()[1] in steps:
                self.assertTrue(line.endswith("--cells-only o21ai_2"), line)
            if line.split()[1] == "library":
                self.assertIn("--heldout tests/cases/heldout.toml", line)

    def test_unknown_spec_names_its_file(self):
        for goal in ("lib", "status", "invariants-sky130hd"):
            result = make("-n", goal, "SPEC=nospec")
            print(f"    {goal}: {result.stderr.strip()}")
            self.assertEqual(result.returncode, 2, result.stdout)
            self.assertIn("config/nospec.toml is missing (the specs are ci-stress default)", result.stderr)

    def test_goals_without_a_spec_ignore_it(self):
        for goal in ("fir", "build/fir/sky130hd/fir.vcd", "run"):
            result = make("-n", goal, "SPEC=nospec")
            self.assertEqual(result.returncode, 0, f"{goal}: {result.stderr}")

    def test_simulation_keeps_the_vcd_only_after_the_pass_line(self):
        result = make("-n", "-B", "build/fir/sky130hd/fir.vcd", "FIR_CYCLES=300")
        self.assertEqual(result.returncode, 0, result.stderr)
        runs = [line for line in result.stdout.splitlines() if line.startswith("tools/fir-simulate.sh ")]
        self.assertEqual(runs, ["tools/fir-simulate.sh build/fir/sky130hd/fir_tb.vvp build/fir/sky130hd/fir.vcd 300"
                                " build/fir/sky130hd/sim.log"])

    def test_activity_checks_the_bench_window(self):
        result = make("-n", "-B", "build/fir/sky130hd/fir.saif", "FIR_CYCLES=300")
        self.assertEqual(result.returncode, 0, result.stderr)
        reads = [line for line in result.stdout.splitlines() if line.startswith("build/cmake/husk activity ")]
        self.assertEqual(len(reads), 1, result.stdout)
        self.assertIn(" --window 20ns 3043ns ", reads[0])


class MakeStatus(unittest.TestCase):
    def setUp(self):
        progress(self)

    def rows(self, text, heading):
        lines = text.splitlines()
        start = lines.index(heading) + 1
        block = []
        for line in lines[start:]:
            if line.startswith("=="):
                break
            block.append(line.split())
        return block

    def check_block(self, text, name):
        block = self.rows(text, f"== {name} (build/{name})")
        self.assertEqual([(row[0], row[1]) for row in block], [(k, c) for k in KITS for c in CELLS])
        for row in block:
            self.assertIn(row[2], ("done", "pending"))
            self.assertEqual((row[3], row[5], row[7]), ("in", "of", "libraries"))

    def test_given_spec_alone(self):
        result = make("status", "SPEC=default")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.check_block(result.stdout, "default")
        self.assertNotIn("ci-stress", result.stdout)

    def test_both_specs_without_spec(self):
        result = make("status")
        self.assertEqual(result.returncode, 0, result.stderr)
        headings = [line for line in result.stdout.splitlines() if line.startswith("==")]
        self.assertEqual(headings, ["== default (build/default)", "== ci-stress (build/ci-stress)"])
        self.check_block(result.stdout, "default")
        self.check_block(result.stdout, "ci-stress")


def write(path, text=""):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(text)


def library_text(kit, cells):
    return "library (x) {\n" + "".join(f'    cell ("{PREFIX[kit]}{c}") {{\n    }}\n' for c in cells) + "}\n"


class Outputs(unittest.TestCase):
    def setUp(self):
        progress(self)
        self.folder = tempfile.TemporaryDirectory()
        self.build = self.folder.name

    def tearDown(self):
        self.folder.cleanup()

    def fill(self, cells):
        for kit in KITS:
            for corner in DEFAULT_CORNERS:
                write(f"{self.build}/lib/{kit}/{corner}.lib", library_text(kit, cells))
            write(f"{self.build}/reports/{kit}-ageing.md")
            write(f"{self.build}/reports/{kit}-nmos-falls.md")
            write(f"{self.build}/reports/{kit}-group-falls.md")

    def listing(self, cells=CELLS):
        return script("list", "--spec", "default", "--kits", " ".join(KITS), "--cells", " ".join(cells),
                      "--build", self.build)

    def test_empty_build_fails_naming_each_file(self):
        result = self.listing()
        print("    " + result.stdout.splitlines()[0])
        self.assertEqual(result.returncode, 1)
        for kit in KITS:
            for corner in DEFAULT_CORNERS:
                self.assertIn(f"MISSING {self.build}/lib/{kit}/{corner}.lib", result.stdout)
            self.assertIn(f"MISSING {self.build}/reports/{kit}-nmos-falls.md", result.stdout)
            self.assertIn(f"MISSING {self.build}/reports/{kit}-group-falls.md", result.stdout)

    def test_one_missing_library_fails(self):
        self.fill(CELLS)
        os.remove(f"{self.build}/lib/sky130hdll/tt_025C_1v80_a050_y05.lib")
        result = self.listing()
        self.assertEqual(result.returncode, 1)
        missing = [line for line in result.stdout.splitlines() if line.startswith("MISSING")]
        self.assertEqual(missing, [f"MISSING {self.build}/lib/sky130hdll/tt_025C_1v80_a050_y05.lib"])

    def test_library_without_a_cell_fails(self):
        self.fill(["inv_1", "nand2_1"])
        result = self.listing()
        self.assertEqual(result.returncode, 1)
        self.assertIn(f"MISSING {self.build}/lib/sky130hd/tt_025C_1v80.lib holds no o21ai_2", result.stdout)

    def test_full_build_lists_one_line_each(self):
        self.fill(CELLS)
        result = self.listing()
        self.assertEqual(result.returncode, 0, result.stdout)
        lines = result.stdout.splitlines()
        self.assertEqual(len(lines), len(KITS) * (len(DEFAULT_CORNERS) + 3))
        self.assertIn(f"library {self.build}/lib/sky130hd/tt_025C_1v80_a050_y10.lib (inv_1 nand2_1 o21ai_2)", lines)
        self.assertIn(f"report  {self.build}/reports/sky130hdll-ageing.md", lines)

    def test_fir_outputs_are_listed_and_a_missing_one_fails(self):
        self.fill(CELLS)
        fir = f"{self.build}/fir"
        for kit in KITS:
            for name in ["fir_t_csa.v", "cells.md", "fir.vcd", "fir.saif", "pins.csv", "pmos-alpha.csv"]:
                write(f"{fir}/{kit}/{name}")
        result = script("list", "--spec", "default", "--kits", " ".join(KITS), "--cells", " ".join(CELLS),
                        "--build", self.build, "--fir", fir)
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertIn(f"saif    {fir}/sky130hdll/fir.saif", result.stdout.splitlines())
        self.assertIn(f"alpha   {fir}/sky130hdll/pmos-alpha.csv", result.stdout.splitlines())
        os.remove(f"{fir}/sky130hd/pins.csv")
        result = script("list", "--spec", "default", "--kits", " ".join(KITS), "--cells", " ".join(CELLS),
                        "--build", self.build, "--fir", fir)
        self.assertEqual(result.returncode, 1)
        missing = [line for line in result.stdout.splitlines() if line.startswith("MISSING")]
        self.assertEqual(missing, [f"MISSING {fir}/sky130hd/pins.csv"])

    def test_subset_of_cells(self):
        self.fill(["o21ai_2"])
        result = self.listing(["o21ai_2"])
        self.assertEqual(result.returncode, 0, result.stdout)

    def test_status_of_a_build(self):
        write(f"{self.build}/runs/sky130hd/o21ai_2/points.csv")
        for corner in DEFAULT_CORNERS[:2]:
            write(f"{self.build}/lib/sky130hd/{corner}.lib", library_text("sky130hd", ["o21ai_2"]))
        result = script("status", "--spec", "default", "--kits", "sky130hd", "--cells", "inv_1 o21ai_2",
                        "--build", self.build)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines()[1:], ["sky130hd    inv_1     pending  in 0 of 5 libraries",
                                                         "sky130hd    o21ai_2   done     in 2 of 5 libraries"])

    def test_unknown_spec_fails(self):
        result = script("list", "--spec", "no-such-spec", "--kits", "sky130hd", "--cells", "inv_1", "--build", self.build)
        self.assertEqual(result.returncode, 1)
        self.assertIn("config/no-such-spec.toml", result.stderr)


class CornerNames(unittest.TestCase):
    def setUp(self):
        progress(self)

    def test_names_follow_husk(self):
        spec = {"output_alpha": 0.5, "horizon_years": 10, "ages_of_horizon": [0.05, 0.1, 0.5, 1.0]}
        self.assertEqual(build_outputs.corner_names("tt", spec, "spec"),
                         ["tt", "tt_a050_y0p5", "tt_a050_y01", "tt_a050_y05", "tt_a050_y10"])

    def test_missing_key_fails(self):
        with self.assertRaises(build_outputs.OutputError):
            build_outputs.corner_names("tt", {"output_alpha": 0.5, "horizon_years": 10}, "spec")


if __name__ == "__main__":
    unittest.main()
