import importlib.util
import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "noise_sigma.py"
CASES = ROOT / "tests" / "cases" / "noise_sigma"

spec = importlib.util.spec_from_file_location("noise_sigma", SCRIPT)
noise_sigma = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_sigma)

BOLTZMANN = 1.380649e-23
KELVIN_27C = 300.15


def run_script(*arguments, environment=None):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, env=environment)


class KnownAnswers(unittest.TestCase):
    def test_typed_numbers(self):
        # 1.6e-16 V^2/Hz over 0.5 ns: sqrt(1.6e-16 / 1e-9) = 0.4 mV, where S/T would give 0.566 mV
        self.assertAlmostEqual(noise_sigma.sigma_mv(1.6e-16, 0.5e-9), 0.4, delta=1e-9)

    def test_longer_integration_is_quieter(self):
        self.assertAlmostEqual(noise_sigma.sigma_mv(1.6e-16, 2e-9), 0.2, delta=1e-9)

    def test_resistor_in_ngspice(self):
        # a 10 kohm resistor gives S = 4kTR exactly, and sigma = sqrt(4kTR / (2T)) with T = 1 ns
        with tempfile.TemporaryDirectory() as folder:
            done = subprocess.run(["ngspice", "-b", str(CASES / "resistor_noise.sp")], capture_output=True, text=True, cwd=folder)
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        density, integration = noise_sigma.parse_log(done.stdout)
        expected_density = 4 * BOLTZMANN * KELVIN_27C * 10e3
        self.assertAlmostEqual(density / expected_density, 1, delta=1e-3)
        self.assertEqual(integration, 1e-9)
        expected_sigma = math.sqrt(expected_density / (2 * 1e-9)) * 1e3
        self.assertAlmostEqual(noise_sigma.sigma_mv(density, integration) / expected_sigma, 1, delta=1e-3)


class LogReading(unittest.TestCase):
    def test_good_log(self):
        density, integration = noise_sigma.parse_log((CASES / "good.log").read_text())
        self.assertEqual(density, 1.6e-16)
        self.assertAlmostEqual(integration, 0.5e-9, delta=1e-21)

    def test_bad_logs_are_refused(self):
        for name in ("missing_density", "missing_integration", "duplicated", "garbled", "failed_measure", "negative"):
            with self.subTest(name=name), self.assertRaises(noise_sigma.NoiseRecordError):
                noise_sigma.parse_log((CASES / f"{name}.log").read_text())

    def test_bad_arguments_are_refused(self):
        for density, integration in ((0, 1e-9), (1e-16, 0), (-1e-16, 1e-9), (math.nan, 1e-9), (1e-16, math.inf)):
            with self.subTest(density=density, integration=integration), self.assertRaises(noise_sigma.NoiseRecordError):
                noise_sigma.sigma_mv(density, integration)


class CommandLine(unittest.TestCase):
    def test_prints_figure_from_signoff_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "run.log").write_text((CASES / "good.log").read_text())
            done = run_script(environment=dict(os.environ, SIGNOFF_DIR=folder))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(done.stdout.strip(), "noise_mv = 0.4")

    def test_bad_log_exits_nonzero_with_reason(self):
        done = run_script(str(CASES / "missing_density.log"))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("noise_density_v2hz is missing", done.stderr)
        self.assertNotIn("noise_mv", done.stdout)

    def test_absent_log_exits_nonzero(self):
        done = run_script(str(CASES / "no_such.log"))
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("noise_mv", done.stdout)


if __name__ == "__main__":
    unittest.main()
