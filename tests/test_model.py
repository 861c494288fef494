import os
import shutil
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import measure  # noqa: E402
import model  # noqa: E402
import model_runner  # noqa: E402
import residue_table  # noqa: E402
import spectrum  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "model")
BAND = (100, 140)


def tone(samples, cycles, amplitude):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples)


class Spectrum(unittest.TestCase):

    def test_known_tones(self):
        # a second tone 60 dB down in the band, and a larger one outside it
        record = tone(1024, 121, 1.0) + tone(1024, 131, 1e-3) + tone(1024, 300, 0.1)
        self.assertAlmostEqual(spectrum.sndr_db(record, 121, BAND), 60.0, places=6)
        self.assertAlmostEqual(spectrum.sfdr_db(record, 121, BAND), 60.0, places=6)

    def test_factor_of_two_is_six_db(self):
        record = tone(1024, 121, 1.0) + tone(1024, 131, 2e-3)
        self.assertAlmostEqual(spectrum.sndr_db(record, 121, BAND), 60.0 - 20 * np.log10(2), places=6)

    def test_sndr_adds_every_bin_sfdr_takes_the_largest(self):
        for small, large in ((125, 135), (135, 125)):
            record = tone(1024, 121, 1.0) + tone(1024, small, 1e-3) + tone(1024, large, 2e-3)
            self.assertAlmostEqual(spectrum.sndr_db(record, 121, BAND), -10 * np.log10(1e-6 + 4e-6), places=6)
            self.assertAlmostEqual(spectrum.sfdr_db(record, 121, BAND), -20 * np.log10(2e-3), places=6)

    def test_band_bins(self):
        self.assertEqual(spectrum.band_bins(8192, 2e6 / 6, 79e3, 2e6), (1204, 1527))
        with self.assertRaises(MeasureError):
            spectrum.band_bins(8192, 0.99e6, 79e3, 2e6)

    def test_bad_records_fail(self):
        for record, signal in (([], 121), ([np.nan] * 1024, 121), (tone(1024, 121, 1.0), 90),
                               (np.zeros(1024), 121)):
            with self.subTest(signal=signal), self.assertRaises(MeasureError):
                spectrum.sndr_db(record, signal, BAND)


class Figures(unittest.TestCase):

    def test_read_figures(self):
        text = "noise\noffset_mv = -1.5\nshift_mv = 2e-1\n"
        self.assertEqual(measure.read_figures(text, ["offset_mv", "shift_mv"]), {"offset_mv": -1.5, "shift_mv": 0.2})

    def test_missing_repeated_or_garbled_figures_fail(self):
        for text in ("offset_mv = 1\n", "offset_mv = 1\noffset_mv = 2\nshift_mv = 0\n",
                     "offset_mv = one\nshift_mv = 0\n", "offset_mv = nan\nshift_mv = 0\n"):
            with self.subTest(text=text), self.assertRaises(MeasureError):
                measure.read_figures(text, ["offset_mv", "shift_mv"])


class Parameters(unittest.TestCase):

    def parameters(self, **changes):
        values = dict(step_p=[0.5] * 13, step_n=[0.5] * 13, common=(0.6, 0.9, 0.8), trip=(0, 0, 0), sigma=1e-3,
                      sigma_ktc=0.0, lsb=2e-3, table=[0] * 19, n_delay=6)
        values.update(changes)
        return model_runner.Parameters(**values)

    def test_wrong_lengths_fail(self):
        for changes in ({"step_p": [0.5] * 12}, {"trip": (0, 0)}, {"table": [0] * 18}):
            with self.subTest(changes=changes), self.assertRaises(MeasureError):
                self.parameters(**changes)

    def test_copy_changes_only_what_is_named(self):
        base = self.parameters()
        copy = base.but(n_delay=0)
        self.assertEqual((copy.n_delay, base.n_delay), (0, 6))
        self.assertEqual(copy.text().replace("n_delay 0", "n_delay 6"), base.text())

    def test_read_output(self):
        rows = model_runner.read_output("512 0 -1 0 -0.625000\n513 18 1 -1 0.500000\nend 2\n", 2)
        self.assertEqual([row["dout"] for row in rows], [512, 513])
        self.assertEqual(rows[1]["injected"], -1)
        for text in ("512 0 -1 0 -0.6\n", "512 0 -1 0 -0.6\nend 2\n", "512 zero -1 0 -0.6\nend 1\n", ""):
            with self.subTest(text=text), self.assertRaises(MeasureError):
                model_runner.read_output(text, 1 if "end 1" in text else 2)


class FixedDraws:
    """Stands in for a random generator with known draws."""

    def __init__(self, draws):
        self.draws = list(draws)

    def standard_normal(self):
        return self.draws.pop(0)


class UnitMismatch(unittest.TestCase):

    def test_no_mismatch_keeps_the_steps(self):
        steps = [0.5, -0.25, 0.25]
        self.assertEqual(model_runner.mismatched_steps(steps, [2, 1, 1], [0.0] * 3, FixedDraws([1, 1, 1])), steps)

    def test_known_draw(self):
        # group 0 of four units moves by 1 % / sqrt(4) = 0.5 %, and takes half of the whole array
        steps = model_runner.mismatched_steps([0.5, -0.5], [4, 4], [0.01, 0.01], FixedDraws([1.0, 0.0]))
        total = 1 + 0.5 * 0.005
        self.assertAlmostEqual(steps[0], 0.5 * 1.005 / total, places=12)
        self.assertAlmostEqual(steps[1], -0.5 / total, places=12)

    def test_bad_lists_fail(self):
        with self.assertRaises(MeasureError):
            model_runner.mismatched_steps([0.5, 0.5], [1], [0.01, 0.01], FixedDraws([0, 0]))
        with self.assertRaises(MeasureError):
            model_runner.mismatched_steps([0.5, 0.5], [1, 0], [0.01, 0.01], FixedDraws([0, 0]))


class BlockInputs(unittest.TestCase):

    def test_dac_units(self):
        with open(os.path.join(CASES, "cdac_small.sp")) as netlist:
            units = model.dac_units(netlist.read())
        self.assertEqual(units["p"][0], (4, 2.34, 2.34))
        self.assertEqual(units["n"][1], (2, 2.34, 2.34))
        self.assertEqual(units["p"][12], (1, 1.145, 1.145))
        self.assertEqual(len(units["n"]), 13)

    def test_mixed_or_missing_units_fail(self):
        with open(os.path.join(CASES, "cdac_mixed.sp")) as netlist:
            with self.assertRaises(MeasureError):
                model.dac_units(netlist.read())
        with self.assertRaises(MeasureError):
            model.dac_units("* no array here\n")

    def test_cmim_sigma_of_its_own_subcircuit(self):
        with tempfile.TemporaryDirectory() as kit:
            path = os.path.join(kit, model.CAP_MISMATCH_LIB)
            os.makedirs(os.path.dirname(path))
            shutil.copy(os.path.join(CASES, "capacitors_nokit.lib"), path)
            self.assertEqual(model.unit_mismatch_sigma(kit), 0.02)
            with self.assertRaises(MeasureError):
                model.unit_mismatch_sigma(os.path.join(kit, "nokit"))

    def test_mismatch_header(self):
        with open(os.path.join(CASES, "header_tt.spice")) as header:
            text = model.mismatch_header(header.read(), 7)
        self.assertIn("cornerMOSlv.lib mos_tt_mismatch\n", text)
        self.assertIn("cornerCAP.lib cap_typ_mismatch\n", text)
        self.assertIn("cornerDIO.lib dio_tt\n", text)
        self.assertIn("seed=7 ", text)
        with self.assertRaises(MeasureError):
            model.mismatch_header("* empty\n.option seed=1\n", 7)


class EndCounts(unittest.TestCase):

    def test_mean_residue_of_a_quiet_comparator(self):
        # with little noise, 18 ones means a residue anywhere in 0 to 1 LSB
        self.assertAlmostEqual(residue_table.mean_residue_lsb(18, 1e-3), 0.5, delta=0.002)
        self.assertAlmostEqual(residue_table.mean_residue_lsb(0, 1e-3), -0.5, delta=0.002)

    def test_known_end_entries(self):
        # sigma 0.455 mV on 2.3182 mV: half a count in gives 1.50 quarters, the mean residue 2.68
        self.assertEqual(residue_table.build_table(0.455, 2.3182, "half_count")[18], 2)
        self.assertEqual(residue_table.build_table(0.455, 2.3182, "mean_residue")[18], 3)
        self.assertEqual(residue_table.build_table(0.455, 2.3182, "mean_residue")[0], -3)

    def test_end_entry_never_inside_its_neighbour(self):
        # at 2.0 mV the mean residue (3.4 quarters) would fall below 17 ones (5.4)
        table = residue_table.build_table(2.0, 2.3182, "mean_residue")
        self.assertEqual((table[17], table[18]), (5, 5))

    def test_unknown_bound_fails(self):
        with self.assertRaises(ValueError):
            residue_table.build_table(1.0, 2.3182, "nokit")


class ModelRuns(unittest.TestCase):
    """The model in Icarus on an ideal binary array, 1 V of full scale, noise off."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp()
        cls.vvp = model_runner.compile_model(cls.folder)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def run_case(self, params, inputs):
        return model_runner.run_file(self.vvp, os.path.join(CASES, params), inputs, self.folder, "case")

    def test_codes_counts_and_estimates(self):
        lsb = 1 / 512
        rows = self.run_case("binary.params", ["reset", 0.375 * lsb, "reset", -200.625 * lsb, "reset", 100.375 * lsb])
        # 0.375 LSB: code 512, 0.625 LSB under the last threshold, no ones, estimate -3 + 2 quarters
        self.assertEqual((rows[0]["dout"], rows[0]["ones"], rows[0]["est"]), (512, 0, -1))
        self.assertAlmostEqual(rows[0]["residue_lsb"], -0.625, places=5)
        # -200.625 LSB: code 311, odd, 0.375 LSB over its threshold, all ones, estimate 3 - 2
        self.assertEqual((rows[1]["dout"], rows[1]["ones"], rows[1]["est"]), (311, 18, 1))
        self.assertEqual(rows[2]["dout"], 612)

    def test_injection_is_the_estimate_n_earlier_with_its_sign(self):
        lsb = 1 / 512
        rows = self.run_case("binary.params", ["reset", 0.375 * lsb, 0.375 * lsb, "reset", -200.625 * lsb,
                                               -200.625 * lsb])
        self.assertEqual([row["injected"] for row in rows], [0, -1, 0, 1])
        # -1 quarter moves the residue from -0.625 to -0.875 LSB
        self.assertAlmostEqual(rows[1]["residue_lsb"], -0.875, places=5)
        self.assertAlmostEqual(rows[3]["residue_lsb"], 0.625, places=5)

    def test_missing_or_garbled_parameters_fail(self):
        for name in ("missing.params", "garbled.params"):
            with self.subTest(name), self.assertRaises(MeasureError):
                self.run_case(name, [0.0])


if __name__ == "__main__":
    unittest.main()
