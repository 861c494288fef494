"""Tests of tools/matched_caps.py on hand-written extracted netlists in tests/cases/matched_caps."""

import contextlib
import io
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "matched_caps")
sys.path.insert(0, os.path.join(ROOT, "tools"))

import matched_caps  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def run(*args):
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        status = matched_caps.main(list(args))
    return status, stdout.getvalue(), stderr.getvalue()


class Totals(unittest.TestCase):

    def test_known_totals(self):
        """Every capacitor on a net counts, coupling to the partner too; the other subcircuit does not."""
        totals = matched_caps.read_totals(case("good.spice"), "comparator")
        self.assertAlmostEqual(totals["firstp"] * 1e15, 1.9, places=9)
        self.assertAlmostEqual(totals["firstn"] * 1e15, 1.89, places=9)
        self.assertAlmostEqual(totals["latchp"] * 1e15, 3.3, places=9)
        self.assertAlmostEqual(totals["latchn"] * 1e15, 3.285, places=9)

    def test_suffixes(self):
        self.assertAlmostEqual(matched_caps.value("300a"), 3e-16)
        self.assertAlmostEqual(matched_caps.value("0.3f"), 3e-16)
        self.assertAlmostEqual(matched_caps.value("0.3fF"), 3e-16)
        self.assertAlmostEqual(matched_caps.value("3e-16"), 3e-16)


class Limit(unittest.TestCase):

    def test_within_limit(self):
        status, out, err = run(case("good.spice"))
        self.assertEqual(status, 0, err)
        self.assertIn("firstp_fF = 1.9000", out)
        self.assertIn("firstp_firstn_difference_aF = 10.0", out)
        self.assertIn("latchp_latchn_difference_aF = 15.0", out)

    def test_difference_in_both_orders(self):
        """The pair 25 aF apart fails whichever net is named first, and the sign follows the order."""
        for pair, sign in ((("latchp", "latchn"), ""), (("latchn", "latchp"), "-")):
            status, out, err = run(case("wide.spice"), "--pair", *pair)
            self.assertEqual(status, 1, pair)
            self.assertIn(f"{pair[0]}_{pair[1]}_difference_aF = {sign}25.0", out)
            self.assertIn("differ by 25.0 aF", err)

    def test_limit_is_strict(self):
        """10 aF apart passes a 20 aF limit and fails a 10 aF one."""
        self.assertEqual(run(case("good.spice"), "--pair", "firstp", "firstn")[0], 0)
        self.assertEqual(run(case("good.spice"), "--pair", "firstp", "firstn", "--limit-af", "10")[0], 1)
        self.assertEqual(run(case("good.spice"), "--pair", "firstn", "firstp", "--limit-af", "10")[0], 1)


class BadInput(unittest.TestCase):

    def assertFails(self, *args):
        status, out, err = run(*args)
        self.assertEqual(status, 1, args)
        self.assertIn("matched_caps:", err)
        self.assertNotIn("difference", out)

    def test_missing_file(self):
        self.assertFails(case("absent.spice"))

    def test_missing_net(self):
        self.assertFails(case("missing_net.spice"))

    def test_garbled_value(self):
        self.assertFails(case("garbled.spice"))

    def test_no_subcircuit(self):
        self.assertFails(case("no_subckt.spice"))
        self.assertFails(case("good.spice"), "--subckt", "missing")

    def test_no_capacitor(self):
        self.assertFails(case("no_capacitor.spice"))


if __name__ == "__main__":
    unittest.main()
