import math
import os
import shutil
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import model_figures  # noqa: E402
import model_runner  # noqa: E402
import spectrum  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "model_figures")


def case(name):
    return os.path.join(CASES, name)


def flat_histogram(changes=None):
    """Ten hits in every inner code, fifty in each end code, with some codes changed."""
    histogram = np.full(model_figures.CODES, 10)
    histogram[0] = histogram[-1] = 50
    for code, hits in (changes or {}).items():
        histogram[code] = hits
    return histogram


class Linearity(unittest.TestCase):

    def test_flat_transfer(self):
        result = model_figures.linearity(flat_histogram())
        self.assertEqual((result["dnl_max"], result["inl_max"], result["missing"]), (0.0, 0.0, 0))
        self.assertEqual((result["dnl"].size, result["inl"].size), (1022, 1023))

    def test_wide_code_then_missing_code(self):
        # the mean width stays 10, so code 100 is +1 LSB and code 200 -1 LSB; the transitions into
        # codes 101 to 200 sit one LSB late
        result = model_figures.linearity(flat_histogram({100: 20, 200: 0}))
        self.assertAlmostEqual(result["dnl"][100 - 1], 1.0)
        self.assertAlmostEqual(result["dnl"][200 - 1], -1.0)
        self.assertEqual(result["missing"], 1)
        inl = result["inl"]
        self.assertAlmostEqual(inl[100 - 1], 0.0)
        self.assertTrue(np.allclose(inl[101 - 1:200], 1.0))
        self.assertTrue(np.allclose(inl[201 - 1:], 0.0))
        self.assertAlmostEqual(result["inl_max"], 1.0)

    def test_missing_code_then_wide_code(self):
        result = model_figures.linearity(flat_histogram({100: 0, 200: 20}))
        self.assertTrue(np.allclose(result["inl"][101 - 1:200], -1.0))
        self.assertAlmostEqual(result["dnl"][100 - 1], -1.0)

    def test_code_twice_as_wide(self):
        # 30 hits against a mean of 10 + 20 / 1022
        result = model_figures.linearity(flat_histogram({300: 30}))
        self.assertAlmostEqual(result["dnl"][300 - 1], 30 / (10 + 20 / 1022) - 1)
        self.assertAlmostEqual(result["dnl_max"], 30 / (10 + 20 / 1022) - 1)

    def test_ideal_quantiser_on_the_ramp(self):
        lsb = 1.0 / 512
        inputs = np.array(model_figures.ramp(1.0, lsb))
        codes = np.clip(np.floor(inputs / lsb) + 512, 0, 1023).astype(int)
        result = model_figures.linearity(model_figures.ramp_histogram(codes))
        self.assertLess(result["dnl_max"], 2 / model_figures.RAMP_POINTS_PER_LSB)
        self.assertLess(result["inl_max"], 2 / model_figures.RAMP_POINTS_PER_LSB)

    def test_transition_moved_by_half_an_lsb(self):
        lsb = 1.0 / 512
        inputs = np.array(model_figures.ramp(1.0, lsb))
        codes = np.clip(np.floor(inputs / lsb) + 512, 0, 1023).astype(int)
        # the transition into code 600 comes half an LSB late
        late = (codes == 600) & (inputs < (600 - 512 + 0.5) * lsb)
        codes[late] = 599
        result = model_figures.linearity(model_figures.ramp_histogram(codes))
        self.assertAlmostEqual(result["dnl"][599 - 1], 0.5, delta=0.02)
        self.assertAlmostEqual(result["dnl"][600 - 1], -0.5, delta=0.02)
        self.assertAlmostEqual(result["inl"][600 - 1], 0.5, delta=0.02)
        self.assertEqual(model_figures.falling_steps(codes), 0)

    def test_falling_steps(self):
        self.assertEqual(model_figures.falling_steps([0, 1, 2, 1, 2, 3, 2]), 2)

    def test_short_or_bad_ramps_fail(self):
        codes = list(range(1024))
        for bad in (codes[:-1], codes[1:], [0, 5, 1024, 1023], [], [-1] + codes):
            with self.subTest(first=bad[:2]), self.assertRaises(MeasureError):
                model_figures.ramp_histogram(bad)
        for histogram in (flat_histogram({0: 0}), flat_histogram({1023: 0}), np.ones(512), flat_histogram({7: -1})):
            with self.assertRaises(MeasureError):
                model_figures.linearity(histogram)


class Counts(unittest.TestCase):

    def test_residues_far_beyond_sigma(self):
        expected = model_figures.count_expectation([10, 10, 10, -10], 0.1)
        self.assertAlmostEqual(expected[18], 3.0)
        self.assertAlmostEqual(expected[0], 1.0)
        self.assertAlmostEqual(expected[1:18].sum(), 0.0)

    def test_residue_on_the_trip_point(self):
        expected = model_figures.count_expectation([0.0], 0.4)
        self.assertAlmostEqual(expected[9], math.comb(18, 9) / 2 ** 18)
        self.assertAlmostEqual(expected.sum(), 1.0)

    def test_one_sigma_and_twice_sigma(self):
        # one sigma above the trip point: each firing is a one with Phi(1) = 0.8413
        counts = np.arange(19)
        mean = (model_figures.count_expectation([0.4], 0.4) * counts).sum()
        self.assertAlmostEqual(mean, 18 * 0.841344746, places=5)
        mean = (model_figures.count_expectation([0.4], 0.8) * counts).sum()
        self.assertAlmostEqual(mean, 18 * 0.691462461, places=5)
        mean = (model_figures.count_expectation([-0.4], 0.4) * counts).sum()
        self.assertAlmostEqual(mean, 18 * (1 - 0.841344746), places=5)

    def test_histogram_and_chi_square(self):
        observed = model_figures.count_histogram([0, 18, 18, 9])
        self.assertEqual((observed[0], observed[9], observed[18], observed.sum()), (1, 1, 2, 4))
        self.assertEqual(model_figures.chi_square([10, 20, 30], [10, 20, 30]), 0.0)
        self.assertAlmostEqual(model_figures.chi_square([20, 20, 30], [10, 20, 30]), 10 / 2)

    def test_bad_inputs_fail(self):
        for residues, sigma in (([], 0.4), ([0.1], 0.0), ([0.1], -0.4), ([np.nan], 0.4)):
            with self.subTest(residues=residues, sigma=sigma), self.assertRaises(MeasureError):
                model_figures.count_expectation(residues, sigma)
        for ones in ([], [19], [-1]):
            with self.assertRaises(MeasureError):
                model_figures.count_histogram(ones)
        with self.assertRaises(MeasureError):
            model_figures.chi_square([1, 1, 100], [1, 1, 100])


class Power(unittest.TestCase):

    def test_known_figure_of_merit(self):
        self.assertAlmostEqual(model_figures.schreier_fom_db(60.0, 1e5, 1e-5), 160.0)
        self.assertAlmostEqual(model_figures.power_w(10.0), 12e-6)
        self.assertAlmostEqual(model_figures.schreier_fom_db(60.0, 79e3, model_figures.power_w(10.0)),
                               60 + 10 * math.log10(79e3 / 12e-6))

    def test_bad_inputs_fail(self):
        for current in (0.0, -27.4, float("nan")):
            with self.assertRaises(MeasureError):
                model_figures.power_w(current)
        with self.assertRaises(MeasureError):
            model_figures.schreier_fom_db(60.0, 79e3, 0.0)


class LevelSweep(unittest.TestCase):
    """An ideal converter with one fixed spur in the band: SNDR is the tone against the spur."""

    samples = 4096
    spur_bin = 700
    spur_codes = 0.0512

    def convert(self, level, inputs):
        lsb = 1.0 / 512
        spur = self.spur_codes * np.cos(2 * np.pi * self.spur_bin * np.arange(len(inputs)) / self.samples)
        codes = 512 + np.array(inputs) / lsb + spur
        # the warm-up must never be judged
        codes[:model_figures.WARM_UP] = 0
        return list(codes)

    def test_known_sndr(self):
        cycles = model_figures.coherent_cycles(self.samples, model_figures.CENTRE_HZ)
        band = model_figures.centre_band(self.samples)
        self.assertTrue(band[0] <= self.spur_bin <= band[1])
        result = model_figures.level_sweep(self.convert, [-20, -40, -6], 1.0, cycles, self.samples, band)
        # -20 dBFS is 51.2 codes of amplitude against 0.0512
        self.assertAlmostEqual(result[0], 60.0, places=4)
        self.assertAlmostEqual(result[1], 40.0, places=4)
        self.assertAlmostEqual(result[2], 74.0, places=4)

    def test_short_output_fails(self):
        cycles = model_figures.coherent_cycles(self.samples, model_figures.CENTRE_HZ)
        with self.assertRaises(MeasureError):
            model_figures.level_sweep(lambda level, inputs: [512] * 100, [-20], 1.0, cycles, self.samples,
                                      model_figures.centre_band(self.samples))

    def test_coherent_cycles(self):
        self.assertEqual(model_figures.coherent_cycles(8192, model_figures.CENTRE_HZ), 1365)
        self.assertEqual(model_figures.coherent_cycles(16384, 20e3), 163)
        with self.assertRaises(MeasureError):
            model_figures.coherent_cycles(64, 1.5e6)

    def test_bands(self):
        self.assertEqual(spectrum.low_band_bins(16384, 79e3, 2e6), (1, 647))
        self.assertEqual(model_figures.nyquist_band(16384), (1, 8191))
        for width in (0.5e6 * 2, 100.0):
            with self.assertRaises(MeasureError):
                spectrum.low_band_bins(16384, width, 2e6)

    def test_spectrum_in_dbfs(self):
        codes = 512 + 256 * np.sin(2 * np.pi * 101 * np.arange(4096) / 4096)
        level = model_figures.spectrum_dbfs(codes)
        self.assertAlmostEqual(level[101], -20 * math.log10(2), places=6)
        self.assertLess(level[50], -200)


class Picks(unittest.TestCase):

    def test_worst_seed_in_both_orders(self):
        seeds = {1: {"corner": 70.0, "typical": 69.0}, 2: {"corner": 68.5, "typical": 71.0}}
        self.assertEqual(model_figures.worst_seed(seeds), (2, "corner"))
        seeds = {1: {"corner": 68.5, "typical": 71.0}, 2: {"corner": 70.0, "typical": 69.0}}
        self.assertEqual(model_figures.worst_seed(seeds), (1, "corner"))
        seeds = {1: {"corner": 70.0, "typical": 68.0}, 2: {"corner": 68.5, "typical": 71.0}}
        self.assertEqual(model_figures.worst_seed(seeds), (1, "typical"))

    def test_largest_in_both_orders(self):
        self.assertEqual(model_figures.largest({1: 0.2, 2: 0.3}), 2)
        self.assertEqual(model_figures.largest({1: 0.3, 2: 0.2}), 1)
        with self.assertRaises(MeasureError):
            model_figures.largest({})


class Inputs(unittest.TestCase):

    def test_parameter_file(self):
        parameters = model_runner.read_parameters(case("good.params"))
        self.assertEqual((parameters.n_delay, parameters.seed, parameters.noise), (6, 4, True))
        self.assertEqual(parameters.trip, (0.008, 0.0081, 0.0079))
        self.assertEqual(parameters.table[0], -3)
        with open(case("good.params")) as source:
            self.assertEqual(parameters.text(), "".join(source.readlines()[1:]))

    def test_missing_or_garbled_parameter_files_fail(self):
        for name in ("nothing.params", "repeated.params", "unknown.params", "short.params", "fractional.params",
                     "zero_lsb.params", "nan_sigma.params", "no_seed.params"):
            with self.subTest(name), self.assertRaises(MeasureError):
                model_runner.read_parameters(case(name))

    def test_one_converter_in_two_files(self):
        good = model_runner.read_parameters(case("good.params"))
        self.assertTrue(model_figures.same_converter(good, model_runner.read_parameters(case("good_off.params"))))
        self.assertFalse(model_figures.same_converter(good, model_runner.read_parameters(case("other_trip.params"))))

    def test_seed_table(self):
        seeds = model_figures.read_seed_table(case("seeds.txt"))
        self.assertEqual(sorted(seeds), list(range(1, 11)))
        self.assertEqual(seeds[3], {"corner": 69.8, "typical": 69.1, "off": 66.54})
        self.assertEqual(model_figures.worst_seed(seeds), (3, "typical"))
        for name in ("seeds_missing.txt", "seeds_garbled.txt", "seeds_repeated.txt", "nothing.txt", "command.log"):
            with self.subTest(name), self.assertRaises(MeasureError):
                model_figures.read_seed_table(case(name))

    def test_cells(self):
        sources = model_figures.cell_sources(CASES)
        self.assertEqual(sources, {"comparator": "extracted", "sampler": "schematic", "cdac": "schematic",
                                   "dac_drivers": "schematic"})
        self.assertEqual(model_figures.sources_sentence(sources),
                         "The comparator was simulated extracted from the drawn layout. The cdac, dac_drivers "
                         "and sampler were simulated from the schematic.")

    def test_csv_round_trip_and_garbled(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "data.csv")
            model_figures.write_csv(path, ["a", "b"], [[1, 2.5], [3, 4]])
            self.assertEqual(list(model_figures.read_csv(path, ["a", "b"])["b"]), [2.5, 4.0])
            for header in (["a"], ["b", "a"]):
                with self.assertRaises(MeasureError):
                    model_figures.read_csv(path, header)
            with open(path, "a") as data:
                data.write("5,x\n")
            with self.assertRaises(MeasureError):
                model_figures.read_csv(path, ["a", "b"])
            with self.assertRaises(MeasureError):
                model_figures.read_csv(os.path.join(folder, "nothing.csv"), ["a", "b"])


class RunFolders(unittest.TestCase):
    """Run folders laid out as signoff leaves the model bench's, with pieces missing or at odds."""

    def setUp(self):
        self.out = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.out)
        self.folder = os.path.join(self.out, "spec", "model", "tt")
        os.makedirs(os.path.join(self.folder, "model"))
        shutil.copy(case("seeds.txt"), os.path.join(self.folder, "model_seeds.txt"))
        shutil.copy(case("cells.spice"), os.path.join(self.folder, "cells.spice"))

    def use_log(self, name):
        shutil.copy(case(name), os.path.join(self.folder, "command.log"))

    def test_no_run_fails(self):
        with self.assertRaises(MeasureError):
            model_figures.bench_folder(os.path.join(self.out, "nothing"))
        self.assertEqual(model_figures.bench_folder(self.out), self.folder)

    def test_bench_printout(self):
        self.use_log("command.log")
        self.assertEqual(model_figures.bench_printout(self.folder)["worst_seed"], 3)
        self.use_log("command_missing.log")
        with self.assertRaises(MeasureError):
            model_figures.bench_printout(self.folder)
        os.remove(os.path.join(self.folder, "command.log"))
        with self.assertRaises(MeasureError):
            model_figures.bench_printout(self.folder)

    def test_missing_cell_fails(self):
        shutil.copy(case("cells_missing.spice"), os.path.join(self.folder, "cells.spice"))
        with self.assertRaises(MeasureError):
            model_figures.cell_sources(self.folder)

    def test_worst_seed_at_odds_with_the_bench_fails(self):
        self.use_log("command_other_seed.log")
        with self.assertRaisesRegex(MeasureError, "worst seed"):
            model_figures.figures(self.folder, os.path.join(self.out, "work"), 1)

    def test_missing_parameter_files_fail(self):
        self.use_log("command.log")
        with self.assertRaisesRegex(MeasureError, "seed3_typical.params"):
            model_figures.figures(self.folder, os.path.join(self.out, "work"), 1)

    def write_parameters(self, changes=None):
        """Parameter files of every seed, from the good case with each seed's number and N."""
        with open(case("good.params")) as source:
            text = source.read()
        files = {f"seed{seed}_off": text.replace("seed 4", f"seed {seed}").replace("n_delay 6", "n_delay 0")
                 for seed in range(1, 11)}
        files["seed3_typical"] = text.replace("seed 4", "seed 3")
        files["seed1_corner"] = text.replace("seed 4", "seed 1")
        for name, (old, new) in (changes or {}).items():
            self.assertIn(old, files[name])
            files[name] = files[name].replace(old, new)
        for name, body in files.items():
            with open(os.path.join(self.folder, "model", f"{name}.params"), "w") as output:
                output.write(body)

    def test_bench_inputs(self):
        self.use_log("command.log")
        self.write_parameters()
        results, on, off = model_figures.bench_inputs(self.folder)
        self.assertEqual((results["worst_seed"], results["worst_table"]), (3, "typical"))
        self.assertEqual(list(on), [3, 1])
        self.assertEqual((on[3].n_delay, off[3].n_delay, off[7].seed), (6, 0, 7))

    def test_parameter_files_at_odds_fail(self):
        self.use_log("command.log")
        for changes in ({"seed3_off": ("trip 0.008 ", "trip 0.009 ")}, {"seed1_corner": ("noise 1", "noise 0")},
                        {"seed7_off": ("lsb 0.001953125", "lsb 0.00195")}, {"seed3_typical": ("n_delay 6", "n_delay 1")},
                        {"seed1_off": ("n_delay 0", "n_delay 6")}):
            with self.subTest(changes=changes), self.assertRaises(MeasureError):
                self.write_parameters(changes)
                model_figures.bench_inputs(self.folder)

    def test_parameter_file_of_another_seed_fails(self):
        self.use_log("command.log")
        shutil.copy(case("good.params"), os.path.join(self.folder, "model", "seed3_typical.params"))
        with self.assertRaisesRegex(MeasureError, "holds seed 4"):
            model_figures.figures(self.folder, os.path.join(self.out, "work"), 1)


if __name__ == "__main__":
    unittest.main()
