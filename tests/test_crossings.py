import contextlib
import io
import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "crossings")
CONFIG = "tests/cases/crossings/crossings.toml"
sys.path.insert(0, os.path.join(ROOT, "tools"))

import crossings  # noqa: E402
from crossings import RunError  # noqa: E402


def table_line(text, first_cell):
    lines = [line for line in text.splitlines() if line.startswith(f"| {first_cell} |")]
    if len(lines) != 1:
        raise AssertionError(f"{len(lines)} table lines start with {first_cell}")
    return [cell.strip() for cell in lines[0].strip("|").split("|")]


class Runs(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        for name in ("cold.txt", "hot.txt"):
            shutil.copy(os.path.join(CASES, name), self.folder)

    def edit(self, name, old, new):
        path = os.path.join(self.folder, name)
        with open(path) as handle:
            text = handle.read()
        self.assertIn(old, text)
        with open(path, "w") as handle:
            handle.write(text.replace(old, new))

    def render(self):
        return crossings.render(CONFIG, self.folder, ROOT)

    # known answers

    def test_parsed_run(self):
        run = crossings.parse_run(os.path.join(self.folder, "cold.txt"), "cold")
        self.assertEqual(run["exit"], 1)
        self.assertEqual(run["bench_names"], ["startup", "sampler_stress", "dac_settling"])
        self.assertEqual(run["benches"]["startup"]["supply"], ("1.2868", "1.32"))
        self.assertEqual(run["benches"]["startup"]["boost_cycles"], ("0", "0"))
        self.assertEqual(run["benches"]["sampler_stress"]["sampler_terminal_v"], ("1.7262", "1.7262"))
        self.assertIn("step sizes 387.55 and 240.246 LSB are off", run["failures"]["dac_settling"])
        row = run["rows"]["sampler_terminal_voltage"]
        self.assertEqual((row["status"], row["value"], row["unit"], row["limit"]),
                         ("missed on the schematic", "1.72617", "V", "at most 1.65"))
        self.assertEqual(run["rows"]["dac_settling"]["status"], "not measured")

    def test_rows_table(self):
        text = self.render()
        self.assertEqual(table_line(text, "sampler_terminal_voltage"),
                         ["sampler_terminal_voltage", "sampler_stress.sampler_terminal_v", "at most 1.65",
                          "**1.7262 V, missed**", "1.3104 V, met"])
        self.assertEqual(table_line(text, "startup"),
                         ["startup", "startup.boost_cycles", "at most 2", "0 samples, met", "1 samples, met"])
        self.assertEqual(table_line(text, "dac_settling")[3:], ["**not measured**", "0.0412 LSB, met"])
        self.assertIn("left out by --samples 0: startup_mismatch.", text)
        self.assertNotIn("dc_error", text)

    def test_figures_and_failures(self):
        text = self.render()
        self.assertEqual(table_line(text, "supply")[1:], ["1.2868 to 1.32", "0.9912 to 1.08"])
        self.assertEqual(table_line(text, "error_lsb")[1:], ["failed", "0.0412"])
        self.assertIn("At cold the run failed: ngspice: error: step sizes 387.55 and 240.246 LSB are off", text)
        self.assertEqual(table_line(text, "cold")[1:5], ["ss", "wcs and wcs", "1.32 V and 1.32 V", "-40 C"])
        self.assertEqual(table_line(text, "hot")[-1], "0")

    def test_limits_from_the_configuration(self):
        self.assertEqual(table_line(self.render(), "dac_settling")[2], "at most 0.5")
        self.assertEqual(crossings.limit_text({"name": "noise", "min": 1.0, "max": 3}), "at least 1, at most 3")
        with self.assertRaisesRegex(RunError, "no bound"):
            crossings.limit_text({"name": "noise"})

    def test_printed_limit_against_the_configuration(self):
        self.edit("hot.txt", "1.3104 V (at most 1.65)", "1.3104 V (at most 1.8)")
        self.assertFails("judged against 'at most 1.8'")

    def test_tables_are_rectangular(self):
        width = None
        for line in self.render().splitlines() + [""]:
            if line.startswith("|"):
                cells = len(line.strip("|").split("|"))
                width = width or cells
                self.assertEqual(cells, width, line)
            else:
                width = None

    def test_corner_order_follows_the_configuration(self):
        text = self.render()
        headings = [line for line in text.splitlines() if line.startswith("| Figure |")]
        self.assertEqual(headings, ["| Figure | cold | hot |"] * 3)
        self.assertNotIn("| tt |", text)

    def test_document_keeps_its_own_text(self):
        with open(os.path.join(CASES, "document.md")) as handle:
            document = crossings.replace_generated(handle.read(), self.render())
        self.assertTrue(document.startswith("# Crossings\n\nText before.\n\n" + crossings.BEGIN))
        self.assertTrue(document.endswith(crossings.END + "\n\nText after.\n"))
        self.assertNotIn("old table", document)

    # inputs that must fail

    def assertFails(self, message):
        with self.assertRaisesRegex(RunError, message):
            self.render()

    def test_missing_run(self):
        os.remove(os.path.join(self.folder, "hot.txt"))
        self.assertFails("cannot read run")

    def test_unfinished_run(self):
        self.edit("hot.txt", "exit status 0\n", "")
        self.assertFails("no exit status")

    def test_garbled_figure(self):
        self.edit("hot.txt", "switch_ohm=160.2", "switch_ohm=160.2.1")
        self.assertFails("cannot read figure")

    def test_nan_figure(self):
        self.edit("hot.txt", "error_lsb=0.0412", "error_lsb=nan")
        self.assertFails("cannot read figure")

    def test_unknown_line(self):
        self.edit("hot.txt", "Not a sign-off.", "warning: something\nNot a sign-off.")
        self.assertFails("cannot read 'warning")

    def test_missing_bench(self):
        self.edit("hot.txt", "dac_settling hot: error_lsb=0.0412, droop_lsb=0.0031\n", "")
        self.assertFails("no result of dac_settling")

    def test_missing_row(self):
        self.edit("hot.txt", "row startup, met on the schematic: 1 samples (at most 2) at hot\n", "")
        self.assertFails("rows startup not printed")

    def test_row_of_another_corner(self):
        self.edit("hot.txt", "(at most 1.65) at hot", "(at most 1.65) at cold")
        self.assertFails("cannot read row sampler_terminal_voltage")

    def test_command_of_another_corner(self):
        self.edit("hot.txt", "--corner hot", "--corner cold")
        self.assertFails("another corner")

    def test_exit_status_against_rows(self):
        self.edit("cold.txt", "exit status 1", "exit status 0")
        self.assertFails("exit status 0 does not fit")
        self.setUp()
        self.edit("hot.txt", "exit status 0", "exit status 2")
        self.assertFails("exit status 2 does not fit")

    def test_no_closing_line(self):
        self.edit("hot.txt", "Not a sign-off. Schematic of sg13g2_inv_1, sampler, dac_drivers and 2 more; "
                  "runs in build/crossings/hot/spec\n", "")
        self.assertFails("no closing line")

    def test_document_without_markers(self):
        with self.assertRaisesRegex(RunError, "markers"):
            crossings.replace_generated("# Crossings\n", self.render())
        with self.assertRaisesRegex(RunError, "markers"):
            crossings.replace_generated(crossings.END + "\n" + crossings.BEGIN + "\n", self.render())

    def test_main_writes_document(self):
        document = os.path.join(self.folder, "document.md")
        shutil.copy(os.path.join(CASES, "document.md"), document)
        code = crossings.main(["--config", CONFIG, "--runs", self.folder, "--doc", document, "--root", ROOT])
        self.assertEqual(code, 0)
        with open(document) as handle:
            self.assertIn("**1.7262 V, missed**", handle.read())

    def test_main_leaves_document_alone_on_failure(self):
        document = os.path.join(self.folder, "document.md")
        shutil.copy(os.path.join(CASES, "document.md"), document)
        os.remove(os.path.join(self.folder, "cold.txt"))
        with contextlib.redirect_stderr(io.StringIO()):
            code = crossings.main(["--config", CONFIG, "--runs", self.folder, "--doc", document, "--root", ROOT])
        self.assertEqual(code, 1)
        with open(document) as handle, open(os.path.join(CASES, "document.md")) as original:
            self.assertEqual(handle.read(), original.read())


if __name__ == "__main__":
    unittest.main()
