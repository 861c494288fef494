import importlib.util
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "noise_sigma.py"
CASES = ROOT / "tests" / "cases" / "noise_sigma"

spec = importlib.util.spec_from_file_location("noise_sigma", SCRIPT)
noise_sigma = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_sigma)

BOLTZMANN = 1.380649e-23
KELVIN_27C = 300.15
FREQUENCIES = np.geomspace(1.0, 1e12, 400)


def one_pole_window(density, corner_hz, window_s):
    """Closed form: a one-pole spectrum S0 / (1 + (f/fc)^2) has variance S0 pi fc / 2 and correlation
    time tau = 1 / (2 pi fc); its mean over T has variance sigma0^2 2 (tau/T)^2 (T/tau - 1 + exp(-T/tau))."""
    tau = 1 / (2 * math.pi * corner_hz)
    total = density * math.pi * corner_hz / 2
    return total * 2 * (tau / window_s) ** 2 * (window_s / tau - 1 + math.exp(-window_s / tau))


def run_script(*arguments, environment=None):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, env=environment)


class WindowVariance(unittest.TestCase):
    def test_white_spectrum_gives_s_over_2t(self):
        variance = noise_sigma.window_variance(FREQUENCIES, np.full(FREQUENCIES.shape, 1.6e-16), 0.5e-9)
        self.assertAlmostEqual(variance / (1.6e-16 / 1e-9), 1, delta=2e-3)

    def test_one_pole_spectrum_gives_its_closed_form(self):
        for corner_hz, window_s in ((1.6e8, 1e-9), (3e7, 0.5e-9), (2e9, 2e-9)):
            with self.subTest(corner_hz=corner_hz, window_s=window_s):
                density = 1e-16 / (1 + (FREQUENCIES / corner_hz) ** 2)
                variance = noise_sigma.window_variance(FREQUENCIES, density, window_s)
                self.assertAlmostEqual(variance / one_pole_window(1e-16, corner_hz, window_s), 1, delta=3e-3)

    def test_factor_of_two_in_window_or_density_is_seen(self):
        density = 1e-16 / (1 + (FREQUENCIES / 1.6e8) ** 2)
        expected = one_pole_window(1e-16, 1.6e8, 1e-9)
        for variance in (noise_sigma.window_variance(FREQUENCIES, density, 2e-9),
                         noise_sigma.window_variance(FREQUENCIES, density, 0.5e-9),
                         noise_sigma.window_variance(FREQUENCIES, 2 * density, 1e-9)):
            self.assertGreater(abs(variance / expected - 1), 0.1)

    def test_bad_spectra_are_refused(self):
        good = np.full(FREQUENCIES.shape, 1e-16)
        for frequency, density, window in ((FREQUENCIES[::-1], good, 1e-9), (FREQUENCIES, -good, 1e-9),
                                           (FREQUENCIES, good[:-1], 1e-9), (FREQUENCIES[:1], good[:1], 1e-9),
                                           (FREQUENCIES, np.where(FREQUENCIES > 1e6, np.nan, good), 1e-9),
                                           (FREQUENCIES, good, 0), (FREQUENCIES, good, math.inf)):
            with self.assertRaises(noise_sigma.NoiseRecordError):
                noise_sigma.window_variance(frequency, density, window)


class Referral(unittest.TestCase):
    def test_white_input_behind_flat_gain(self):
        frequency, output, input_ = noise_sigma.read_spectrum(CASES / "white.txt")
        sigma = noise_sigma.sigma_mv(frequency, output, input_, 0.5e-9)
        # 3.33 MHz to 200 GHz of a white 1.6e-16 V^2/Hz: sqrt(S / 2T) = 0.4 mV, less the band below 3.33 MHz
        self.assertAlmostEqual(sigma, 0.4 * math.sqrt(1 - 3.333e6 * 1e-9), delta=2e-3)

    def test_gain_that_is_not_flat_at_the_bottom_is_refused(self):
        with self.assertRaises(noise_sigma.NoiseRecordError):
            noise_sigma.sigma_mv(*noise_sigma.read_spectrum(CASES / "sloped_gain.txt"), 0.5e-9)

    def test_resistor_into_capacitor_in_ngspice(self):
        # 10 kohm into 0.1 pF: tau = T = 1 ns, so the window passes 2/e of kT/C; the sweep starts at 1 MHz
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(CASES / "resistor_noise.sp", folder)
            done = subprocess.run(["ngspice", "-b", "resistor_noise.sp"], capture_output=True, text=True, cwd=folder)
            self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
            sigma = noise_sigma.sigma_from_run(done.stdout, Path(folder) / noise_sigma.SPECTRUM_FILE)
        thermal = BOLTZMANN * KELVIN_27C
        expected = 2 / math.e * thermal / 0.1e-12 - 4 * thermal * 10e3 * 1e6
        self.assertAlmostEqual((sigma * 1e-3) ** 2 / expected, 1, delta=5e-3)


class Reading(unittest.TestCase):
    def test_good_log(self):
        self.assertAlmostEqual(noise_sigma.parse_log((CASES / "good.log").read_text()), 0.5e-9, delta=1e-21)

    def test_bad_logs_are_refused(self):
        for name in ("missing_integration", "duplicated", "garbled", "negative"):
            with self.subTest(name=name), self.assertRaises(noise_sigma.NoiseRecordError):
                noise_sigma.parse_log((CASES / f"{name}.log").read_text())

    def test_bad_spectra_files_are_refused(self):
        for name in ("garbled.txt", "wrong_columns.txt", "no_such.txt"):
            with self.subTest(name=name), self.assertRaises(noise_sigma.NoiseRecordError):
                noise_sigma.read_spectrum(CASES / name)


class CommandLine(unittest.TestCase):
    def folder_with(self, folder, log, spectrum):
        (Path(folder) / "run.log").write_text((CASES / log).read_text())
        if spectrum:
            shutil.copy(CASES / spectrum, Path(folder) / noise_sigma.SPECTRUM_FILE)

    def test_prints_figure_from_signoff_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            self.folder_with(folder, "good.log", "white.txt")
            done = run_script(environment=dict(os.environ, SIGNOFF_DIR=folder))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertTrue(done.stdout.startswith("noise_mv = 0.399"), done.stdout)

    def test_missing_spectrum_exits_nonzero(self):
        with tempfile.TemporaryDirectory() as folder:
            self.folder_with(folder, "good.log", None)
            done = run_script(folder)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("noise_mv", done.stdout)

    def test_bad_log_exits_nonzero_with_reason(self):
        with tempfile.TemporaryDirectory() as folder:
            self.folder_with(folder, "missing_integration.log", "white.txt")
            done = run_script(folder)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("integration_ns is missing", done.stderr)
        self.assertNotIn("noise_mv", done.stdout)


if __name__ == "__main__":
    unittest.main()
