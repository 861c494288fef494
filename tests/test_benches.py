import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import converter  # noqa: E402
import loop  # noqa: E402
from measure import MeasureError  # noqa: E402


class NoisyCore(unittest.TestCase):

    def core(self):
        with open(os.path.join(ROOT, "circuits", "adc_core.sp")) as source:
            return source.read()

    def test_source_in_series_with_the_positive_input(self):
        text = loop.noisy_core(self.core(), 2e-3, 16.67e-9, 6e-9)
        self.assertIn("vcomparator_noise topp_noisy topp dc 0 trrandom(2 1.667e-08 6e-09 0.002 0)", text)
        self.assertIn("xcomparator topp_noisy topn cmp_clk cmp_outp cmp_outn vdd vss comparator", text)
        self.assertNotIn("xcomparator topp topn", text)

    def test_missing_or_doubled_instance_fails(self):
        text = self.core()
        line = "xcomparator topp topn cmp_clk cmp_outp cmp_outn vdd vss comparator\n"
        with self.assertRaises(MeasureError):
            loop.noisy_core(text.replace(line, ""), 2e-3, 16.67e-9, 6e-9)
        with self.assertRaises(MeasureError):
            loop.noisy_core(text.replace(line, line + line.replace("xcomparator", "xcomparator2")), 2e-3, 16.67e-9, 6e-9)


class Stimulus(unittest.TestCase):

    def test_step_points_toggle_from_the_start_level(self):
        self.assertEqual(converter.step_points(True, [1e-7], 1.2, edge=1e-10),
                         [(0.0, 1.2), (1e-7, 1.2), (1e-7 + 1e-10, 0.0)])
        self.assertEqual(converter.step_points(False, [1e-7], 1.2, edge=1e-10)[-1], (1e-7 + 1e-10, 1.2))

    def test_start_states(self):
        self.assertFalse(converter.START["ctlp9"])
        self.assertTrue(converter.START["ctln8"])
        self.assertFalse(converter.START["ctln1"])
        self.assertTrue(converter.START["injp1"])

    def test_every_group_stepped_once(self):
        groups = [group.format(side="p") for group in converter.weight_groups()]
        self.assertEqual(len(groups), 13)
        self.assertEqual(sorted(groups), sorted(name for name in converter.CONTROLS if name[3] == "p"))


if __name__ == "__main__":
    unittest.main()
