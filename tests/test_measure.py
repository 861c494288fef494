import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "sequencer_logs")


def read_case(name):
    with open(os.path.join(CASES, name)) as case:
        return case.read()


class WeightRun(unittest.TestCase):

    def test_full_scale_with_top_plate_parasitic(self):
        # 1.2 V across 512 units with 1 % of Ctop: FS = 1.2 / 1.01
        units = [256, 128, 64, 32, 16, 8, 4, 2, 1, 0.25, 0.25, 0.25, 0.25]
        steps = [1.2 * unit / (512 * 1.01) for unit in units]
        steps = [step if index % 2 == 0 else -step for index, step in enumerate(steps)]
        self.assertAlmostEqual(measure.full_scale(steps), 1.2 / 1.01, places=12)
        self.assertAlmostEqual(measure.lsb(1.2 / 1.01, 1.2 / 1.01), 2.34375e-3 / 1.01, places=12)

    def test_missing_or_dead_group_fails(self):
        with self.assertRaises(MeasureError):
            measure.full_scale([0.6] * 12)
        with self.assertRaises(MeasureError):
            measure.full_scale([0.1] * 12 + [0.0])


class Log(unittest.TestCase):

    def test_known_log(self):
        conversions, injections, unknown = measure.read_log(read_case("good.log"))
        self.assertEqual([c["dout"] for c in conversions], [512, 511, 513])
        self.assertEqual([c["est"] for c in conversions], [-4, 4, 4])
        self.assertEqual([i["code"] for i in injections], [0, -4, 4])
        self.assertEqual(unknown, [])

    def test_unknown_decision_is_reported(self):
        _, _, unknown = measure.read_log(read_case("unknown.log"))
        self.assertEqual(unknown, [1215.002])

    def test_garbled_log_fails(self):
        for name in ("garbled.log", "out_of_range.log"):
            with self.subTest(name), self.assertRaises(MeasureError):
                measure.read_log(read_case(name))

    def test_injection_sign(self):
        self.assertEqual(measure.injection_code("1111", "1100"), 2)
        self.assertEqual(measure.injection_code("1000", "1111"), -3)
        with self.assertRaises(MeasureError):
            measure.injection_code("1110", "1110")


class Timing(unittest.TestCase):

    def test_first_edge_from_log(self):
        period = measure.CLOCK_PERIOD_NS
        start = 120.0
        conversions = [{"time_ns": start + ((j + 1) * 30 + 2) * period} for j in range(3)]
        self.assertAlmostEqual(measure.first_edge(conversions), start, places=9)
        self.assertAlmostEqual(measure.cycle_time(start, 1, 12.4), start + 42.4 * period, places=9)

    def test_broken_rhythm_fails(self):
        period = measure.CLOCK_PERIOD_NS
        conversions = [{"time_ns": 100 + ((j + 1) * 30 + 2) * period + 3 * j} for j in range(3)]
        with self.assertRaises(MeasureError):
            measure.first_edge(conversions)
        with self.assertRaises(MeasureError):
            measure.first_edge([])

    def test_sample_interpolates_and_refuses_outside(self):
        time = [0.0, 1.0, 2.0]
        self.assertAlmostEqual(float(measure.sample(time, [0.0, 2.0, 6.0], 1.5)[0]), 4.0)
        with self.assertRaises(MeasureError):
            measure.sample(time, [0.0, 2.0, 6.0], 2.5)


class Figures(unittest.TestCase):

    def test_dc_error_known_answer_and_sign(self):
        self.assertAlmostEqual(measure.dc_error(512, 0.375), 0.125)
        self.assertAlmostEqual(measure.dc_error(513, 0.375), 1.125)
        self.assertAlmostEqual(measure.dc_error(511, 0.375), -0.875)
        self.assertAlmostEqual(measure.dc_error(256, -255.875), 0.375)

    def test_centre_error_follows_last_decision(self):
        self.assertAlmostEqual(measure.centre_error(513, 0.375), -0.125)
        self.assertAlmostEqual(measure.centre_error(512, -0.625), -0.125)
        self.assertAlmostEqual(measure.centre_error(512, -0.125), 0.375)

    def test_count_error(self):
        self.assertFalse(measure.count_error(18, 0.125))
        self.assertFalse(measure.count_error(0, -0.125))
        self.assertTrue(measure.count_error(0, 0.125))
        self.assertTrue(measure.count_error(18, -0.125))
        self.assertTrue(measure.count_error(9, 0.6))
        with self.assertRaises(MeasureError):
            measure.count_error(18, 0.0)

    def test_worst_in_both_orders(self):
        self.assertEqual(measure.worst([0.1, -0.3, 0.2]), 0.3)
        self.assertEqual(measure.worst([0.2, 0.3, -0.1]), 0.3)
        self.assertEqual(measure.worst([-0.5, 0.3]), 0.5)
        self.assertEqual(measure.worst([0.3, -0.5]), 0.5)
        with self.assertRaises(MeasureError):
            measure.worst([])

    def test_rms_known_answer(self):
        self.assertAlmostEqual(measure.rms([3.0, -4.0]), np.sqrt(12.5))

    def test_mean_current_of_pulse_train(self):
        # 10 uA pulses of 1 ns every 4 ns average 2.5 uA
        time = np.arange(0, 40.0001, 0.01) * 1e-9
        current = np.where((time * 1e9) % 4 < 1, 10e-6, 0.0)
        self.assertAlmostEqual(measure.mean_current(time, current, 0, 40e-9) * 1e6, 2.5, delta=0.02)
        self.assertAlmostEqual(measure.mean_current(time, -current, 0, 40e-9) * 1e6, -2.5, delta=0.02)

    def test_mean_current_window(self):
        time = np.linspace(0, 1e-6, 11)
        with self.assertRaises(MeasureError):
            measure.mean_current(time, np.ones(11), 5e-7, 4e-7)
        with self.assertRaises(MeasureError):
            measure.mean_current(time, np.ones(11), 0, 2e-6)

    def test_figure_without_value_fails(self):
        self.assertEqual(measure.figure_lines({"supply_ua": 21.5}), "supply_ua = 21.5")
        with self.assertRaises(MeasureError):
            measure.figure_lines({"supply_ua": float("nan")})


class Waveforms(unittest.TestCase):

    def test_columns(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "wave.txt")
            with open(path, "w") as wave:
                wave.write("time v(a) v(b)\n0 1 2\n1e-9 1.5 2.5\n")
            time, columns = measure.read_columns(path, ["v(a)", "v(b)"])
            self.assertEqual(list(columns["v(b)"]), [2.0, 2.5])
            with self.assertRaises(MeasureError):
                measure.read_columns(path, ["v(b)", "v(a)"])
            with open(path, "w") as wave:
                wave.write("time v(a) v(b)\n0 1 2\n1e-9 1.5\n")
            with self.assertRaises(MeasureError):
                measure.read_columns(path, ["v(a)", "v(b)"])
            with self.assertRaises(MeasureError):
                measure.read_columns(os.path.join(folder, "absent.txt"), ["v(a)"])


if __name__ == "__main__":
    unittest.main()
