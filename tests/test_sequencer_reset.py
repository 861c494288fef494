import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "sequencer_reset")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import sequencer_reset  # noqa: E402
from sequencer_reset import BenchError  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as text:
        return text.read()


class Summary(unittest.TestCase):

    def test_clean_run(self):
        self.assertEqual(sequencer_reset.figures(case("good.txt")), {"unknown_outputs": 0, "release_errors": 0})

    def test_failed_samples_are_counted_by_the_testbench(self):
        self.assertEqual(sequencer_reset.figures(case("failed.txt")), {"unknown_outputs": 304, "release_errors": 7})

    def test_garbled_missing_short_or_repeated_summary_fails(self):
        for name in ("garbled.txt", "no_summary.txt", "short.txt", "one_reset.txt", "twice.txt"):
            with self.subTest(name=name), self.assertRaises(BenchError):
                sequencer_reset.figures(case(name))

    def test_empty_output_fails(self):
        with self.assertRaises(BenchError):
            sequencer_reset.figures("")


class PlantedBugs(unittest.TestCase):
    """The reset bench on a copy of the RTL, clean and with a deliberate bug."""

    def bench(self, patch=None):
        with tempfile.TemporaryDirectory() as copy:
            for folder in ("rtl", "benches"):
                shutil.copytree(os.path.join(ROOT, folder), os.path.join(copy, folder))
            if patch:
                with open(os.path.join(CASES, patch)) as text:
                    subprocess.run(["patch", "-p1", "-s"], cwd=copy, stdin=text, check=True)
            done = subprocess.run([sys.executable, os.path.join(copy, "benches", "sequencer_reset.py")],
                                  cwd=copy, capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": ""})
        self.assertEqual(done.returncode, 0, done.stderr)
        return dict(line.split(" = ") for line in done.stdout.splitlines())

    def test_clean_copy_passes(self):
        self.assertEqual(self.bench(), {"unknown_outputs": "0", "release_errors": "0"})

    def test_register_without_reset_leaves_unknown_outputs(self):
        figures = self.bench("est_not_reset.patch")
        self.assertGreater(int(figures["unknown_outputs"]), 0)

    def test_result_published_before_the_first_full_conversion(self):
        figures = self.bench("publish_before_primed.patch")
        self.assertEqual(figures["unknown_outputs"], "0")
        self.assertGreater(int(figures["release_errors"]), 0)


class CosimUnknownDecision(unittest.TestCase):
    """The d_cosim wrapper logs a decision that is unknown on both outputs, and no known one."""

    def test_only_the_undecided_edge_is_logged(self):
        with tempfile.TemporaryDirectory() as folder:
            program = os.path.join(folder, "undecided.vvp")
            subprocess.run(["iverilog", "-g2012", "-I", os.path.join(ROOT, "rtl"), "-s", "undecided", "-o", program,
                            os.path.join(ROOT, "rtl", "sequencer.sv"), os.path.join(ROOT, "rtl", "sequencer_cosim.sv"),
                            os.path.join(ROOT, "tests", "cases", "sequencer_cosim", "undecided.sv")], check=True)
            subprocess.run(["vvp", "-n", program], cwd=folder, check=True, capture_output=True, timeout=60)
            with open(os.path.join(folder, "sequencer.log")) as log:
                lines = log.read().splitlines()
        unknown = [line for line in lines if line.startswith("unknown")]
        self.assertEqual(unknown, ["unknown 1176.667 outp=x outn=x"])
        self.assertEqual(sum(line.startswith("conversion") for line in lines), 5)


if __name__ == "__main__":
    unittest.main()
