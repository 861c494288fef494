import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import residue_table  # noqa: E402

RECORDS = os.path.join(ROOT, "tests", "cases", "noise_records")
TOOL = os.path.join(ROOT, "tools", "residue_table.py")
LSB_MV = 2.34375

# sigma = 2.0 mV at 1.2 V is 0.853 LSB. From the standard normal quantiles
# Phi^-1(17/18) = 1.5932, Phi^-1(12/18) = 0.4307 and Phi^-1(17.5/18) = 1.9145:
# 17 ones -> 5.44 quarters, 12 ones -> 1.47, 18 ones (bounded) -> 6.53.
KNOWN = {17: 5, 12: 1, 18: 7, 9: 0, 0: -7}


def run_tool(*arguments):
    return subprocess.run([sys.executable, TOOL, *arguments], capture_output=True, text=True)


class KnownTable(unittest.TestCase):

    def test_known_entries(self):
        table = residue_table.build_table(2.0, LSB_MV)
        for count, quarters in KNOWN.items():
            self.assertEqual(table[count], quarters, f"{count} ones")

    def test_sigma_off_by_two_is_caught(self):
        for sigma_mv in (1.0, 4.0):
            table = residue_table.build_table(sigma_mv, LSB_MV)
            self.assertTrue(any(table[count] != quarters for count, quarters in KNOWN.items()),
                            f"sigma {sigma_mv} mV gives the 2.0 mV table")

    def test_lsb_and_sigma_not_swapped(self):
        self.assertNotEqual(residue_table.build_table(2.0, LSB_MV), residue_table.build_table(LSB_MV, 2.0))

    def test_reversed_count_is_caught(self):
        table = residue_table.build_table(2.0, LSB_MV)
        with self.assertRaises(ValueError):
            residue_table.check_table(table[::-1])
        with self.assertRaises(ValueError):
            residue_table.check_table([-entry for entry in table])

    def test_packing_order(self):
        table = residue_table.build_table(2.0, LSB_MV)
        value = int(residue_table.packed(table).split("'h")[1], 16)
        self.assertEqual(value & 0x1F, table[0] & 0x1F)
        self.assertEqual((value >> 90) & 0x1F, table[18])


class Records(unittest.TestCase):

    def test_good_record(self):
        self.assertEqual(residue_table.read_noise_mv(os.path.join(RECORDS, "good.rec")), 2.0)

    def test_tool_writes_header(self):
        with tempfile.TemporaryDirectory() as folder:
            header = os.path.join(folder, "table.svh")
            done = run_tool("--record", os.path.join(RECORDS, "good.rec"), "--lsb-mv", str(LSB_MV), "--svh", header)
            self.assertEqual(done.returncode, 0, done.stderr)
            with open(header) as text:
                self.assertIn(residue_table.packed(residue_table.build_table(2.0, LSB_MV)), text.read())

    def test_malformed_records_are_refused(self):
        for name in ("missing", "duplicated", "garbled", "negative", "nan", "empty", "absent"):
            with self.subTest(name), tempfile.TemporaryDirectory() as folder:
                header = os.path.join(folder, "table.svh")
                done = run_tool("--record", os.path.join(RECORDS, f"{name}.rec"), "--lsb-mv", str(LSB_MV),
                                "--svh", header)
                self.assertNotEqual(done.returncode, 0)
                self.assertIn("residue_table:", done.stderr)
                self.assertEqual(os.listdir(folder), [])


if __name__ == "__main__":
    unittest.main()
