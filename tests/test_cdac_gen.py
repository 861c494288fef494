"""Tests of the cdac netlist generator."""

import importlib.util
import os
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GENERATOR = os.path.join(ROOT, "circuits", "cdac_gen.py")
NETLIST = os.path.join(ROOT, "circuits", "cdac.sp")

spec = importlib.util.spec_from_file_location("cdac_gen", GENERATOR)
cdac_gen = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cdac_gen)

PORTS = ("topp topn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bpi4 bpi3 bpi2 bpi1 "
         "bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bni4 bni3 bni2 bni1 vss")

MIM_LINE = re.compile(r"^x\S+ (\S+) (\S+) cap_cmim w=(\S+)u l=(\S+)u$")


def mim_instances(text):
    found = []
    for line in text.splitlines():
        match = MIM_LINE.match(line)
        if match:
            top, bottom, width, length = match.groups()
            found.append((top, bottom, float(width), float(length)))
    return found


class Geometry(unittest.TestCase):

    def test_quarter_unit_is_smallest_legal_square(self):
        self.assertGreaterEqual(cdac_gen.QUARTER_EDGE_UM, 1.14)
        self.assertGreaterEqual(cdac_gen.QUARTER_EDGE_UM ** 2, 1.30)
        self.assertLess((cdac_gen.QUARTER_EDGE_UM - 0.005) ** 2, 1.30)

    def test_unit_edge_known_answer(self):
        self.assertAlmostEqual(cdac_gen.unit_edge_um(), 2.34, places=6)
        self.assertAlmostEqual(cdac_gen.mim_ff(2.34), 8.5878, places=3)
        self.assertAlmostEqual(cdac_gen.mim_ff(1.145), 2.1497, places=3)

    def test_unit_is_four_quarters(self):
        figures = cdac_gen.summary()
        self.assertLess(abs(figures["ratio"] - 4), 0.01)
        self.assertLess(abs(figures["ratio_error_pct"]), 0.2)

    def test_edges_on_grid(self):
        for edge in (cdac_gen.unit_edge_um(), cdac_gen.QUARTER_EDGE_UM):
            steps = edge / cdac_gen.GRID_UM
            self.assertAlmostEqual(steps, round(steps), places=6)

    def test_top_plate_load_inside_budget(self):
        figures = cdac_gen.summary()
        stand_in_ff = 20.0
        share = (figures["top_wire_ff"] + stand_in_ff) / figures["ca_ff"]
        self.assertLess(share, 0.02)
        self.assertGreater(figures["top_wire_ff"], 5.0)

    def test_bottom_wires_grow_with_group(self):
        wires = cdac_gen.summary()["bit_wire_ff"]
        for k in range(9, 1, -1):
            self.assertGreater(wires[k], wires[k - 1])


class Netlist(unittest.TestCase):

    def setUp(self):
        self.text = cdac_gen.generate()

    def test_first_line_says_generated(self):
        first = self.text.splitlines()[0]
        self.assertTrue(first.startswith("*"))
        self.assertIn("circuits/cdac_gen.py", first)
        self.assertIn("do not edit", first)

    def test_port_order(self):
        self.assertIn(".subckt cdac " + PORTS + "\n", self.text)

    def test_every_unit_is_its_own_instance(self):
        instances = mim_instances(self.text)
        self.assertEqual(len(instances), 2 * 515)
        unit = cdac_gen.unit_edge_um()
        for side in "pn":
            for k in range(1, 10):
                group = [i for i in instances if i[1] == f"b{side}{k}"]
                self.assertEqual(len(group), 2 ** (k - 1), f"b{side}{k}")
                for top, _, width, length in group:
                    self.assertEqual(top, f"top{side}")
                    self.assertEqual((width, length), (unit, unit))
            for j in range(1, 5):
                group = [i for i in instances if i[1] == f"b{side}i{j}"]
                self.assertEqual(len(group), 1)
                self.assertEqual(group[0][0], f"top{side}")
                self.assertEqual(group[0][2:], (1.145, 1.145))

    def test_no_multiplier(self):
        self.assertNotRegex(self.text, r"\bm=")

    def test_every_port_has_a_wire_load(self):
        for port in PORTS.split()[:-1]:
            self.assertRegex(self.text, rf"\ncw_{port} {port} vss \d+\.\d\df\n")

    def test_deterministic(self):
        self.assertEqual(self.text, cdac_gen.generate())

    def test_committed_netlist_is_current(self):
        with open(NETLIST) as handle:
            self.assertEqual(handle.read(), self.text)


class CommandLine(unittest.TestCase):

    def run_generator(self, *arguments):
        return subprocess.run([sys.executable, GENERATOR, *arguments],
                              capture_output=True, text=True)

    def test_stdout_and_path_agree(self):
        printed = self.run_generator()
        self.assertEqual(printed.returncode, 0)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "cdac.sp")
            written = self.run_generator(path)
            self.assertEqual(written.returncode, 0)
            with open(path) as handle:
                self.assertEqual(handle.read(), printed.stdout)

    def test_extra_argument_fails(self):
        result = self.run_generator("one.sp", "two.sp")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("usage", result.stderr)

    def test_unwritable_path_fails(self):
        result = self.run_generator("/nonexistent/folder/cdac.sp")
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
