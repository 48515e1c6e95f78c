#!/usr/bin/env python3
"""Tests of yosys/map.py's kit checks: python3 -m unittest tests/tools/test_map.py"""
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
SCRIPT = os.path.join(ROOT, "yosys", "map.py")


def progress(test):
    print(f"  {test.id().split('.')[-1]}", flush=True)


class KitChecks(unittest.TestCase):
    def setUp(self):
        progress(self)
        self.folder = tempfile.TemporaryDirectory()
        self.out = os.path.join(self.folder.name, "fir", "nokit")

    def tearDown(self):
        self.folder.cleanup()

    def run_map(self, *arguments):
        return subprocess.run([sys.executable, SCRIPT, "--out", self.out, *arguments], cwd=ROOT, capture_output=True,
                              text=True, timeout=60)

    def test_unknown_kit_names_the_kits_and_makes_no_folder(self):
        result = self.run_map("--kit", "nokit")
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn("map: cells/cells.toml: no kit nokit; the kits are sky130hd, sky130hdll", result.stderr)
        self.assertFalse(os.path.exists(os.path.dirname(self.out)))

    def test_kit_without_its_prefix_names_the_key(self):
        with open(os.path.join(ROOT, "cells", "cells.toml")) as f:
            text = f.read()
        start = text.index("[kit.sky130hd]")
        line_start = text.index("\nprefix", start)
        line_end = text.index("\n", line_start + 1)
        cells = os.path.join(self.folder.name, "cells.toml")
        with open(cells, "w") as f:
            f.write(text[:line_start] + text[line_end:])
        result = self.run_map("--kit", "sky130hd", "--cells", cells)
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn("kit sky130hd has no key prefix", result.stderr)
        self.assertFalse(os.path.exists(os.path.dirname(self.out)))


if __name__ == "__main__":
    unittest.main(verbosity=2)
