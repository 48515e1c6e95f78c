#!/usr/bin/env python3
"""Tests of tools/fir-simulate.sh with a stand-in vvp: python3 -m unittest tests/tools/test_fir_simulate.py"""
import os
import signal
import subprocess
import tempfile
import time
import unittest

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
SCRIPT = os.path.join(ROOT, "tools", "fir-simulate.sh")

# The stand-in writes its VCD to the +vcd= path, then prints what BENCH_LINES holds and exits with
# BENCH_EXIT. With BENCH_SLEEP it first prints a progress line and waits, catching SIGTERM as
# vvp does: it flushes the VCD and exits 0.
FAKE_VVP = r"""#!/usr/bin/env bash
for word in "$@"; do case "$word" in +vcd=*) vcd=${word#+vcd=} ;; esac; done
echo '$enddefinitions $end' > "$vcd"
echo "#0" >> "$vcd"
if [ -n "${BENCH_SLEEP:-}" ]; then
  trap 'echo "#5000" >> "$vcd"; exit 0' TERM
  echo "fir_tb: cycle 2000 of 20000, y matches (1995 compared)"
  echo $$ > "$BENCH_PID_FILE"
  sleep "$BENCH_SLEEP" &
  wait $!
fi
printf '%b' "${BENCH_LINES:-}"
exit "${BENCH_EXIT:-0}"
"""

PASS = "fir_tb: PASS, 19995 cycles compared of 20000 (from cycle 6), ended at 200043 ns\n"
FINISH = "tb/fir_tb.v:101: $finish called at 200043000 (1ps)\n"


def progress(test):
    print(f"  {test.id().split('.')[-1]}", flush=True)


class FirSimulate(unittest.TestCase):
    def setUp(self):
        progress(self)
        self.folder = tempfile.TemporaryDirectory()
        bin_folder = os.path.join(self.folder.name, "bin")
        os.makedirs(bin_folder)
        with open(os.path.join(bin_folder, "vvp"), "w") as f:
            f.write(FAKE_VVP)
        os.chmod(os.path.join(bin_folder, "vvp"), 0o755)
        self.vcd = os.path.join(self.folder.name, "fir", "fir.vcd")
        self.log = os.path.join(self.folder.name, "fir", "sim.log")
        self.env = dict(os.environ, PATH=bin_folder + ":" + os.environ["PATH"],
                        BENCH_PID_FILE=os.path.join(self.folder.name, "vvp.pid"))

    def tearDown(self):
        self.folder.cleanup()

    def start(self, cycles=20000, **bench):
        env = dict(self.env, **{k: str(v) for k, v in bench.items()})
        return subprocess.Popen([SCRIPT, "fir_tb.vvp", self.vcd, str(cycles), self.log], env=env,
                                stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)

    def run_bench(self, cycles=20000, **bench):
        process = self.start(cycles, **bench)
        out, err = process.communicate(timeout=60)
        return process.returncode, out + err

    def assert_fails(self, words, cycles=20000, **bench):
        code, text = self.run_bench(cycles, **bench)
        self.assertNotEqual(code, 0, text)
        self.assertIn(words, text)
        self.assertIn("no VCD written", text)
        self.assertFalse(os.path.exists(self.vcd), text)
        self.assertFalse(os.path.exists(self.vcd + ".part"), text)
        return text

    def test_full_run_writes_the_vcd(self):
        code, text = self.run_bench(BENCH_LINES=PASS + FINISH)
        self.assertEqual(code, 0, text)
        self.assertIn("19995 of 20000 cycles compared", text)
        self.assertTrue(os.path.exists(self.vcd))
        self.assertFalse(os.path.exists(self.vcd + ".part"))

    def test_run_without_a_pass_line_fails(self):
        self.assert_fails("0 PASS lines", BENCH_LINES="fir_tb: cycle 10000 of 20000, y matches (9995 compared)\n" + FINISH)

    def test_bench_of_other_length_fails(self):
        self.assert_fails("ran 20000 cycles, not the 10000 asked for", cycles=10000, BENCH_LINES=PASS + FINISH)

    def test_one_cycle_short_of_compared_fails(self):
        short = PASS.replace("19995 cycles compared", "19994 cycles compared")
        self.assert_fails("compared 19994 cycles, not 19995", BENCH_LINES=short + FINISH)

    def test_one_cycle_over_compared_fails(self):
        over = PASS.replace("19995 cycles compared", "19996 cycles compared")
        self.assert_fails("compared 19996 cycles, not 19995", BENCH_LINES=over + FINISH)

    def test_pass_line_without_finish_fails(self):
        self.assert_fails("no $finish after the PASS line", BENCH_LINES=FINISH + PASS)

    def test_two_pass_lines_fail(self):
        self.assert_fails("2 PASS lines", BENCH_LINES=PASS + PASS + FINISH)

    def test_garbled_pass_line_fails(self):
        self.assert_fails("unparsed PASS line", BENCH_LINES="fir_tb: PASS, all cycles compared\n" + FINISH)

    def test_failed_simulator_fails(self):
        self.assert_fails("vvp exited with 1", BENCH_LINES=PASS + FINISH, BENCH_EXIT=1)

    def test_stale_vcd_is_removed(self):
        os.makedirs(os.path.dirname(self.vcd))
        with open(self.vcd, "w") as f:
            f.write("old\n")
        self.assert_fails("0 PASS lines", BENCH_LINES=FINISH)

    # vvp writes out its VCD and exits 0 on SIGTERM: the run still fails, leaves no VCD and no
    # simulator behind
    def test_sigterm_fails_and_leaves_no_simulator(self):
        process = self.start(BENCH_SLEEP=30, BENCH_LINES=PASS + FINISH)
        pid_file = self.env["BENCH_PID_FILE"]
        text = ""
        for _ in range(200):
            if os.path.exists(pid_file):
                with open(pid_file) as f:
                    text = f.read().strip()
            if text:
                break
            time.sleep(0.05)
        vvp_pid = int(text)
        process.send_signal(signal.SIGTERM)
        out, err = process.communicate(timeout=30)
        self.assertEqual(process.returncode, 143, out + err)
        self.assertIn("killed by SIGTERM", err)
        self.assertFalse(os.path.exists(self.vcd))
        self.assertFalse(os.path.exists(self.vcd + ".part"))
        with self.assertRaises(ProcessLookupError):
            os.kill(vvp_pid, 0)


if __name__ == "__main__":
    unittest.main(verbosity=2)
