import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "sequencer_flow")
sys.path.insert(0, os.path.join(ROOT, "flow"))

import sequencer_flow  # noqa: E402
from sequencer_flow import FlowError  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as text:
        return text.read()


class Slack(unittest.TestCase):

    def test_known_reports(self):
        self.assertEqual(sequencer_flow.worst_slack(case("slow_setup.rpt"), "max", "setup"), 2.2113)
        self.assertEqual(sequencer_flow.worst_slack(case("negative_hold.rpt"), "min", "hold"), -0.0412)

    def test_worse_of_setup_and_hold_either_way(self):
        self.assertEqual(sequencer_flow.corner_slack(case("slow_setup.rpt"), case("slow_hold.rpt"), "slow"), 0.2891)
        setup = "worst slack max 0.1500\n"
        hold = "worst slack min 0.4000\n"
        self.assertEqual(sequencer_flow.corner_slack(setup, hold, "slow"), 0.15)
        self.assertEqual(sequencer_flow.corner_slack(case("slow_setup.rpt"), case("negative_hold.rpt"), "fast"),
                         -0.0412)

    def test_report_of_the_other_kind_fails(self):
        with self.assertRaises(FlowError):
            sequencer_flow.corner_slack(case("slow_hold.rpt"), case("slow_setup.rpt"), "slow")

    def test_no_paths_garbled_empty_or_doubled_report_fails(self):
        for name in ("no_paths.rpt", "garbled.rpt", "two_lines.rpt", "clean_drc.rpt"):
            with self.subTest(name=name), self.assertRaises(FlowError):
                sequencer_flow.worst_slack(case(name), "max", "setup")

    def test_missing_report_fails(self):
        with self.assertRaises(FlowError):
            sequencer_flow.read(os.path.join(CASES, "missing.rpt"))


class Violations(unittest.TestCase):

    def test_counted_from_the_router_report(self):
        self.assertEqual(sequencer_flow.violations(case("three_violations.rpt")), 3)

    def test_empty_report_is_a_clean_route(self):
        self.assertEqual(sequencer_flow.violations(case("clean_drc.rpt")), 0)

    def test_garbled_report_fails(self):
        for name in ("truncated_drc.rpt", "detail_first_drc.rpt", "slow_setup.rpt"):
            with self.subTest(name=name), self.assertRaises(FlowError):
                sequencer_flow.violations(case(name))


if __name__ == "__main__":
    unittest.main()
