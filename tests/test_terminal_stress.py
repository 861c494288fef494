import io
import shutil
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "terminal_stress"
sys.path.insert(0, str(ROOT / "benches"))

import terminal_stress  # noqa: E402
from terminal_stress import StressError  # noqa: E402

NETLIST = """
.subckt sampler a b c vss
xone a b inner vss sg13_lv_nmos w=1u l=0.13u
xtwo inner b a c sg13_lv_pmos w=1u l=0.13u
.ends sampler
"""


def raw_bytes(names, table, flags="real"):
    """A binary raw file as ngspice writes it."""
    header = ["Title: case", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    return ("\n".join(header) + "\nBinary:\n").encode() + np.asarray(table, dtype="<f8").tobytes()


def run_main(folder):
    output = io.StringIO()
    with redirect_stdout(output):
        code = terminal_stress.main(["terminal_stress.py", str(folder)])
    return code, output.getvalue()


class Worst(unittest.TestCase):

    # xone: d=a g=b s=inner b=0; xtwo: d=inner g=b s=a b=c

    def vectors(self, a, b, c, inner):
        time = np.array([0.0, 1e-9, 2e-9])
        return {"time": time, "v(a_net)": np.array(a, dtype=float), "v(b_net)": np.array(b, dtype=float),
                "v(c_net)": np.array(c, dtype=float), "v(xdut.inner)": np.array(inner, dtype=float)}

    def worst(self, vectors):
        ports, found = terminal_stress.devices(NETLIST, "sampler")
        return terminal_stress.worst_pair(vectors, ports, found, "xdut", ["a_net", "b_net", "c_net", "0"])

    def test_known_answer(self):
        # xone at most 1.0 (d to b), xtwo 1.9 (s to b)
        value, device, pair, time = self.worst(self.vectors([0, 1.0, 0], [0, 0.2, 0], [0, -0.9, 0], [0, 0.5, 0]))
        self.assertAlmostEqual(value, 1.9)
        self.assertEqual((device, pair, time), ("xtwo", "sb", 1e-9))

    def test_worst_device_in_either_order(self):
        # xone's gate to bulk, 1.6 against 0.6 on xtwo
        value, device, pair, _ = self.worst(self.vectors([0, 1.0, 0], [0, 1.6, 0], [0, 1.0, 0], [0, 1.2, 0]))
        self.assertAlmostEqual(value, 1.6)
        self.assertEqual((device, pair), ("xone", "gb"))
        # xtwo's source to bulk, 1.3 against 0.3 on xone
        value, device, pair, _ = self.worst(self.vectors([0, 0.3, 0], [0, 0.1, 0], [0, -1.0, 0], [0, 0.2, 0]))
        self.assertAlmostEqual(value, 1.3)
        self.assertEqual((device, pair), ("xtwo", "sb"))

    def test_worst_time_in_either_order(self):
        _, _, _, time = self.worst(self.vectors([0, 1.2, 0.8], [0, 0, 0], [0, 0, 0], [0, 0, 0]))
        self.assertEqual(time, 1e-9)
        value, _, _, time = self.worst(self.vectors([0, 0.8, 1.2], [0, 0, 0], [0, 0, 0], [0, 0, 0]))
        self.assertAlmostEqual(value, 1.2)
        self.assertEqual(time, 2e-9)

    def test_sign_does_not_matter(self):
        up = self.worst(self.vectors([0, 1.5, 0], [0, 0, 0], [0, 0, 0], [0, 0, 0]))[0]
        down = self.worst(self.vectors([0, -1.5, 0], [0, 0, 0], [0, 0, 0], [0, 0, 0]))[0]
        self.assertAlmostEqual(up, 1.5)
        self.assertAlmostEqual(down, 1.5)

    def test_missing_vector_fails(self):
        vectors = self.vectors([0, 1, 0], [0, 0, 0], [0, 0, 0], [0, 0, 0])
        del vectors["v(xdut.inner)"]
        with self.assertRaises(StressError):
            self.worst(vectors)

    def test_wrong_net_count_fails(self):
        ports, found = terminal_stress.devices(NETLIST, "sampler")
        with self.assertRaises(StressError):
            terminal_stress.worst_pair(self.vectors([0, 0, 0], [0, 0, 0], [0, 0, 0], [0, 0, 0]), ports, found, "xdut",
                                       ["a_net", "b_net", "0"])


class Netlists(unittest.TestCase):

    def test_devices_and_continuations(self):
        text = (CASES / "cells.spice").read_text()
        ports, found = terminal_stress.devices(text, "sampler")
        self.assertEqual(ports, ["high", "low", "mid", "vss"])
        self.assertEqual(found, [("xfirst", "sg13_lv_nmos", {"d": "high", "g": "mid", "s": "inner", "b": "vss"}),
                                 ("xsecond", "sg13_lv_pmos", {"d": "inner", "g": "low", "s": "mid", "b": "high"})])

    def test_unrated_model_fails(self):
        with self.assertRaises(StressError):
            terminal_stress.devices(NETLIST.replace("sg13_lv_pmos", "sg13_hv_pmos"), "sampler")

    def test_nested_cell_fails(self):
        nested = NETLIST.replace("xtwo inner b a c sg13_lv_pmos w=1u l=0.13u", "xtwo inner b a c inner_cell")
        nested += ".subckt inner_cell d g s b\nxdevice d g s b sg13_lv_pmos w=1u l=0.13u\n.ends inner_cell\n"
        with self.assertRaises(StressError):
            terminal_stress.devices(nested, "sampler")

    def test_missing_doubled_or_empty_cell_fails(self):
        for text in (NETLIST.replace("sampler", "nokit"), NETLIST + NETLIST,
                     ".subckt sampler a vss\nr1 a vss 1k\n.ends sampler\n",
                     ".subckt sampler a vss\nm1 a a vss vss nmos\n.ends sampler\n"):
            with self.subTest(text=text), self.assertRaises(StressError):
                terminal_stress.devices(text, "sampler")

    def test_one_instance_only(self):
        deck = "title\nxdut a b c 0 sampler\n"
        self.assertEqual(terminal_stress.placement(deck, "sampler"), ("xdut", ["a", "b", "c", "0"]))
        for text in ("title\nr1 a 0 1k\n", deck + "xother a b c 0 sampler\n"):
            with self.subTest(text=text), self.assertRaises(StressError):
                terminal_stress.placement(text, "sampler")


class RawFiles(unittest.TestCase):

    def write(self, data):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        path = folder / "stress.raw"
        path.write_bytes(data)
        return path

    def test_reads_back(self):
        table = [[0.0, 1.0, -2.0], [1e-9, 1.5, -2.5]]
        vectors = terminal_stress.read_raw(self.write(raw_bytes(["time", "v(A)", "v(b)"], table)))
        self.assertEqual(sorted(vectors), ["time", "v(a)", "v(b)"])
        np.testing.assert_array_equal(vectors["v(b)"], [-2.0, -2.5])

    def test_garbled_files_fail(self):
        good = raw_bytes(["time", "v(a)"], [[0.0, 1.0], [1e-9, 2.0]])
        cases = {
            "truncated": good[:-4],
            "complex": raw_bytes(["time", "v(a)"], [[0.0, 1.0], [1e-9, 2.0]], flags="complex"),
            "one point": raw_bytes(["time", "v(a)"], [[0.0, 1.0]]),
            "not a number": raw_bytes(["time", "v(a)"], [[0.0, np.nan], [1e-9, 2.0]]),
            "time falls": raw_bytes(["time", "v(a)"], [[1e-9, 1.0], [0.0, 2.0]]),
            "no time": raw_bytes(["v(a)", "time"], [[0.0, 1.0], [1e-9, 2.0]]),
            "ascii": good.replace(b"Binary:", b"Values:"),
            "empty": b"",
        }
        for name, data in cases.items():
            with self.subTest(name=name), self.assertRaises(StressError):
                terminal_stress.read_raw(self.write(data))

    def test_missing_file_fails(self):
        with self.assertRaises(StressError):
            terminal_stress.read_raw(Path(tempfile.gettempdir()) / "nokit" / "stress.raw")


class Ngspice(unittest.TestCase):

    def test_case_deck(self):
        # xsecond's gate is low (-0.25 V at 2 us) and its bulk is high (1.5 V)
        with tempfile.TemporaryDirectory() as folder:
            for name in ("cells.spice", "run.sp"):
                shutil.copy(CASES / name, folder)
            done = subprocess.run(["ngspice", "-b", "run.sp"], capture_output=True, text=True, cwd=folder)
            self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
            code, output = run_main(folder)
        self.assertEqual(code, 0, output)
        self.assertIn("xsecond, g to b, at 2000.000 ns", output)
        self.assertIn("sampler_terminal_v = 1.75\n", output)

    def test_missing_raw_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            for name in ("cells.spice", "run.sp"):
                shutil.copy(CASES / name, folder)
            code, output = run_main(folder)
        self.assertEqual(code, 1)
        self.assertNotIn("sampler_terminal_v", output)


if __name__ == "__main__":
    unittest.main()
