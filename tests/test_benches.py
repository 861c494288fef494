import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import converter  # noqa: E402
import dc  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import residue_table  # noqa: E402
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


class FakeRun:
    vdd = 1.2
    vref = 1.2


class TripPoint(unittest.TestCase):

    def test_known_answer(self):
        self.assertAlmostEqual(converter.read_trip_mv("Circuit: x\ntrip_mv = -0.012915\n"), -0.012915)
        self.assertAlmostEqual(converter.read_trip_mv("trip_mv = 3.5e-01\n"), 0.35)

    def test_missing_doubled_or_garbled_fails(self):
        for text in ("", "trip point not found\n", "trip_mv = 1\ntrip_mv = 2\n", "trip_mv = nan\n",
                     "trip_mv = 0.2x\n", "trip_mv = 150\n"):
            with self.subTest(text), self.assertRaises(MeasureError):
                converter.read_trip_mv(text)

    def test_deck_at_the_final_common_mode(self):
        start, highest, common = converter.common_modes(1.2)
        self.assertAlmostEqual(start, 0.6)
        self.assertAlmostEqual(highest, 0.9)
        self.assertAlmostEqual(common, 0.8)
        body = converter.trip_point_body(FakeRun(), common)
        self.assertIn("vinp sourcep 0 dc 0.8\n", body)
        self.assertIn("let common = 0.8\n", body)
        self.assertIn(f"while count < {converter.TRIP_FIRINGS}\n", body)
        self.assertIn("xdut inp inn clk outp outn vdd 0 comparator\n", body)


class DcInputs(unittest.TestCase):

    def test_two_odd_and_two_even_bins_at_odd_eighths(self):
        codes = {name: int(value // 1) + measure.HALF_SCALE for name, value in dc.INPUTS.items()}
        self.assertEqual(sorted(code % 2 for code in codes.values()), [0, 0, 1, 1])
        for name, value in dc.INPUTS.items():
            with self.subTest(name):
                self.assertEqual((value * 8) % 2, 1, "not at an odd eighth")
                # the injection range of any table end keeps the input in its bin
                shifts = range(-1, 3) if codes[name] % 2 else range(-2, 2)
                for quarters in shifts:
                    self.assertEqual(int((value + quarters / 4) // 1) + measure.HALF_SCALE, codes[name])
        self.assertTrue(any(abs(value) / measure.HALF_SCALE > 0.89 for value in dc.INPUTS.values()))


class CommittedTable(unittest.TestCase):

    def test_same_table_matches_and_changed_ends_differ(self):
        with open(os.path.join(ROOT, "rtl", "residue_table.svh")) as header:
            committed = measure.committed_table(header.read())
        self.assertEqual(dc.committed_table_differences(residue_table.packed(committed)), 0)
        changed = [committed[0] - 1, *committed[1:-1], committed[-1] + 1]
        self.assertEqual(dc.committed_table_differences(residue_table.packed(changed)), 2)
        with self.assertRaises(MeasureError):
            dc.committed_table_differences("garbled")


if __name__ == "__main__":
    unittest.main()
