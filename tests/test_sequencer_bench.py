import io
import os
import subprocess
import sys
import tempfile
import unittest
from unittest import mock

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import sequencer_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

# a run of four conversions as the testbench prints it, with three failures
OUTPUT = """\
FAIL tap conversion 2 at 1601.667 ns: injection code 0, tap 1 holds 3
FAIL injection conversion 2 at 1601.667 ns: injection code 0 (readable 1), model 3
FAIL dout conversion 3 at 2101.667 ns: dout 244, model 243
record: 4 conversions published, 2 where tap N and N + 1 differ, 2 positive and 1 negative estimates
check table checks=19 failures=0
check reset_publish checks=1 failures=0
check publish checks=4 failures=0
check unknown checks=4 failures=0
check dout checks=4 failures=1
check est checks=4 failures=0
check ones checks=4 failures=0
check injection checks=4 failures=1
check tap checks=4 failures=1
check tap_distinct checks=1 failures=0
check both_signs checks=1 failures=0
summary checks=50 failures=3
"""


class Summary(unittest.TestCase):

    def test_known_answer(self):
        counts = sequencer_bench.read_summary(OUTPUT, 4)
        self.assertEqual(counts["table"], (19, 0))
        self.assertEqual(counts["dout"], (4, 1))
        self.assertEqual(counts["tap"], (4, 1))
        self.assertEqual(counts["reset_publish"], (1, 0))
        self.assertEqual(sum(failures for _, failures in counts.values()), 3)

    def test_totals_add_every_run(self):
        first = sequencer_bench.read_summary(OUTPUT, 4)
        second = {name: (checks, 0) for name, (checks, _) in first.items()}
        for order in ((first, second), (second, first)):
            added = sequencer_bench.totals(order)
            self.assertEqual(added["dout"], (8, 1))
            self.assertEqual(added["table"], (38, 0))

    def test_missing_summary_fails(self):
        with self.assertRaises(MeasureError):
            sequencer_bench.read_summary(OUTPUT.replace("summary checks=50 failures=3\n", ""), 4)
        with self.assertRaises(MeasureError):
            sequencer_bench.read_summary("", 4)

    def test_garbled_lines_fail(self):
        for old, new in (("summary checks=50 failures=3", "summary checks=50 failures="),
                         ("check est checks=4 failures=0", "check est checks=4 failures=x"),
                         ("summary checks=50 failures=3", "summary checks=50 failures=2"),
                         ("check ones checks=4 failures=0", "check ones checks=4 failures=5")):
            with self.subTest(line=new), self.assertRaises(MeasureError):
                sequencer_bench.read_summary(OUTPUT.replace(old, new), 4)

    def test_repeated_lines_fail(self):
        with self.assertRaises(MeasureError):
            sequencer_bench.read_summary(OUTPUT + "summary checks=50 failures=3\n", 4)
        with self.assertRaises(MeasureError):
            sequencer_bench.read_summary(OUTPUT.replace("check est", "check ones"), 4)

    def test_fewer_checks_than_expected_fail(self):
        short = OUTPUT.replace("check dout checks=4", "check dout checks=3").replace("checks=50", "checks=49")
        with self.assertRaises(MeasureError):
            sequencer_bench.read_summary(short, 4)
        with self.assertRaises(MeasureError):
            sequencer_bench.read_summary(OUTPUT, 8)
        missing = OUTPUT.replace("check both_signs checks=1 failures=0\n", "").replace("checks=50", "checks=49")
        with self.assertRaises(MeasureError):
            sequencer_bench.read_summary(missing, 4)


class Runs(unittest.TestCase):

    def finished(self, stdout, returncode=0):
        return subprocess.CompletedProcess([], returncode, stdout=stdout, stderr="")

    def test_failed_or_fatal_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            for done in (self.finished(OUTPUT, returncode=1), self.finished("FATAL: adc_model: x\n" + OUTPUT)):
                with self.subTest(done=done), mock.patch("subprocess.run", return_value=done):
                    with self.assertRaises(MeasureError):
                        sequencer_bench.run("bench.vvp", folder, 6, 1, conversions=4)

    def test_time_out_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with mock.patch("subprocess.run", side_effect=subprocess.TimeoutExpired("vvp", 1)):
                with self.assertRaises(MeasureError):
                    sequencer_bench.run("bench.vvp", folder, 6, 1, conversions=4)

    def test_compile_failure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with mock.patch("subprocess.run", return_value=subprocess.CompletedProcess([], 2, "", "syntax error")):
                with self.assertRaises(MeasureError):
                    sequencer_bench.compile_bench(folder)

    def test_failed_bench_prints_no_figure(self):
        garbled = self.finished(OUTPUT.replace("summary checks=50 failures=3\n", ""))
        with tempfile.TemporaryDirectory() as folder, mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder}):
            with mock.patch("subprocess.run", return_value=garbled), \
                    mock.patch("sys.stdout", new_callable=io.StringIO) as printed, \
                    mock.patch("sys.stderr", new_callable=io.StringIO):
                self.assertEqual(sequencer_bench.main(), 1)
        self.assertNotIn("failures =", printed.getvalue())

    def test_good_run_is_read(self):
        with tempfile.TemporaryDirectory() as folder:
            with mock.patch("subprocess.run", return_value=self.finished(OUTPUT)):
                _, counts = sequencer_bench.run("bench.vvp", folder, 6, 1, conversions=4)
            self.assertEqual(counts["injection"], (4, 1))
            self.assertTrue(os.path.exists(os.path.join(folder, "run_n6_noise1.txt")))


if __name__ == "__main__":
    unittest.main()
