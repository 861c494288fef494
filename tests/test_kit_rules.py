"""Tests of tools/kit_rules.py on small layouts drawn at test time.

The limits come from the kit's "SG13G2 Layout Rules" (Rev. 0.4): LU.b in section 7.2.2, M1.e and
M1.f in section 5.16, Mn.e and Mn.f in section 5.17, TM2.bR in section 5.25, the derived layers in
section 4.2 and the layer numbers in the layer table of section 2. Coordinates are in um.
"""

import contextlib
import io
import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "tools", "kit_rules.py")
sys.path.insert(0, os.path.join(ROOT, "tools"))

import kit_rules  # noqa: E402

FIGURES = ["lu_b_violations", "metal1_wide_space_violations", "metal2to5_wide_space_violations",
           "metal_wide10_space_violations", "topmetal2_wide_space_violations"]

# substrate tie: contacted P+ active, 0 to 1 um
TIE = [("activ", 0, 0, 1, 1), ("psd", -0.2, -0.2, 1.2, 1.2), ("cont", 0.42, 0.42, 0.58, 0.58)]


def nplus(x1, y1, x2, y2):
    return [("activ", x1, y1, x2, y2)]


class Drawing:
    """Writes shapes given as (layer key, x1, y1, x2, y2) in um to a GDS in a scratch folder."""

    def __init__(self, folder):
        self.folder = folder
        self.layers = kit_rules.read_layer_map(kit_rules.default_layer_map())
        self.count = 0

    def gds(self, shapes, top="case", extra_top=None):
        layout = db.Layout()
        layout.dbu = 0.001
        cells = [layout.create_cell(top)]
        if extra_top:
            cells.append(layout.create_cell(extra_top))
        for cell in cells:
            for key, x1, y1, x2, y2 in shapes:
                index = layout.layer(*self.layers[key])
                cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
        self.count += 1
        path = os.path.join(self.folder, f"case{self.count}.gds")
        layout.write(path)
        return path

    def counts(self, shapes):
        results = kit_rules.check_layout(self.gds(shapes), None, self.layers)
        return {figure: len(found) for figure, found in results}


class KitRulesCase(unittest.TestCase):

    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.drawing = Drawing(self.scratch.name)

    def tearDown(self):
        self.scratch.cleanup()

    def count(self, figure, shapes):
        return self.drawing.counts(shapes)[figure]


class LayerMap(KitRulesCase):

    def test_kit_map_gives_the_layer_table(self):
        """The kit's layer map agrees with the layer table of SG13G2 Layout Rules, section 2."""
        expected = {"activ": (1, 0), "psd": (14, 0), "nsd": (7, 0), "nsd_block": (7, 21),
                    "nwell": (31, 0), "pwell": (46, 0), "pwell_block": (46, 21), "cont": (6, 0),
                    "ind": (27, 0), "metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0),
                    "metal4": (50, 0), "metal5": (67, 0), "topmetal2": (134, 0)}
        self.assertEqual(self.drawing.layers, expected)


class LatchUp(KitRulesCase):
    """LU.b of SG13G2 Layout Rules, section 7.2.2: every part of N+Activ in PWell within 20 um of a
    pSD-PWell tie, with N+Activ, PWell and the tie derived as in section 4.2."""

    def lu_b(self, shapes):
        return self.count("lu_b_violations", shapes)

    def test_clean(self):
        self.assertEqual(self.lu_b(TIE + nplus(3, 0, 12, 1)), 0)

    def test_straight_limit(self):
        """The tie ends at x = 1, so an N+ edge at x = 21 is exactly 20 um away."""
        self.assertEqual(self.lu_b(TIE + nplus(3, 0, 21, 1)), 0)
        self.assertEqual(self.lu_b(TIE + nplus(3, 0, 21.005, 1)), 1)
        self.assertEqual(self.lu_b(TIE + nplus(-20, 0, -2, 1)), 0)
        self.assertEqual(self.lu_b(TIE + nplus(-20.005, 0, -2, 1)), 1)

    def test_diagonal_limit(self):
        """A corner at (13, 17) is 20 um from the tie's corner at (1, 1), by 12 and 16 um."""
        self.assertEqual(self.lu_b(TIE + nplus(11, 15, 13, 17)), 0)
        self.assertEqual(self.lu_b(TIE + nplus(11, 15, 13.005, 17)), 1)
        self.assertEqual(self.lu_b(TIE + nplus(11, 15, 13, 17.005)), 1)

    def test_distance_is_euclidean(self):
        """A corner 15 um away in x and in y is 21.2 um away, which a square-grown tie would pass."""
        self.assertEqual(self.lu_b(TIE + nplus(14, 14, 16, 16)), 1)

    def test_every_part_of_an_area(self):
        """A strip that starts near the tie still fails where it runs past 20 um."""
        strip = nplus(2, 0, 31, 1)
        self.assertEqual(self.lu_b(TIE + strip), 1)
        far_tie = [(key, x1 + 32, y1, x2 + 32, y2) for key, x1, y1, x2, y2 in TIE]
        self.assertEqual(self.lu_b(TIE + strip + far_tie), 0)

    def test_areas_counted_apart(self):
        self.assertEqual(self.lu_b(TIE + nplus(25, 0, 26, 1) + nplus(0, 25, 1, 26)), 2)

    def test_without_any_tie(self):
        self.assertEqual(self.lu_b(nplus(0, 0, 2, 1)), 1)

    def test_what_is_not_a_tie(self):
        """Uncontacted P+ and P+ inside NWell tie nothing to the substrate."""
        uncontacted = [shape for shape in TIE if shape[0] != "cont"]
        self.assertEqual(self.lu_b(uncontacted + nplus(3, 0, 4, 1)), 1)
        well = [("nwell", -1, -1, 2, 2)]
        self.assertEqual(self.lu_b(TIE + well + nplus(3, 0, 4, 1)), 1)

    def test_what_is_not_n_plus_in_pwell(self):
        """Active under NWell, PWell:block or nSD:block is not N+Activ in PWell."""
        far = nplus(30, 0, 31, 1)
        self.assertEqual(self.lu_b(TIE + far), 1)
        self.assertEqual(self.lu_b(TIE + far + [("nwell", 29, -1, 32, 2)]), 0)
        self.assertEqual(self.lu_b(TIE + far + [("pwell_block", 29, -1, 32, 2)]), 0)
        self.assertEqual(self.lu_b(TIE + far + [("nsd_block", 29, -1, 32, 2)]), 0)
        self.assertEqual(self.lu_b(TIE + far + [("psd", 29, -1, 32, 2)]), 0)


class WideSpacing(KitRulesCase):
    """M1.e, M1.f (section 5.16), Mn.e, Mn.f (section 5.17) and TM2.bR (section 5.25) of SG13G2
    Layout Rules: the space beside a line wider than a limit, over a parallel run above a limit."""

    def pair(self, layer, wide, gap, run, narrow, side="above"):
        """A wide line of 60 um length and a narrow one running beside it for run um."""
        length = 60.0
        if side == "above":
            return [(layer, 0, 0, length, wide), (layer, 5, wide + gap, 5 + run, wide + gap + narrow)]
        if side == "below":
            return [(layer, 0, 0, length, wide), (layer, 5, -gap - narrow, 5 + run, -gap)]
        if side == "left":
            return [(layer, 0, 0, wide, length), (layer, -gap - narrow, 5, -gap, 5 + run)]
        return [(layer, 0, 0, wide, length), (layer, wide + gap, 5, wide + gap + narrow, 5 + run)]

    def limits(self, figure, layer, wider, space, run, narrow):
        counts = self.drawing.counts
        self.assertEqual(counts(self.pair(layer, wider + 0.005, space, run + 0.005, narrow))[figure], 0)
        self.assertEqual(counts(self.pair(layer, wider + 0.005, space - 0.005, run + 0.005, narrow))[figure], 1)
        self.assertEqual(counts(self.pair(layer, wider + 0.005, space - 0.005, run, narrow))[figure], 0)
        self.assertEqual(counts(self.pair(layer, wider, space - 0.005, run + 0.005, narrow))[figure], 0)
        for side in ("below", "left", "right"):
            shapes = self.pair(layer, wider + 0.005, space - 0.005, run + 0.005, narrow, side)
            self.assertEqual(counts(shapes)[figure], 1, side)

    def test_metal1(self):
        """M1.e: 0.22 um beside Metal1 wider than 0.3 um over a run above 1 um."""
        self.limits("metal1_wide_space_violations", "metal1", 0.3, 0.22, 1.0, 0.16)

    def test_metal2_to_5(self):
        """Mn.e: 0.24 um beside Metal2 to Metal5 wider than 0.39 um over a run above 1 um."""
        for layer in ("metal2", "metal3", "metal4", "metal5"):
            with self.subTest(layer=layer):
                self.limits("metal2to5_wide_space_violations", layer, 0.39, 0.24, 1.0, 0.2)

    def test_wide10(self):
        """M1.f and Mn.f: 0.6 um beside a line wider than 10 um over a run above 10 um."""
        for layer in ("metal1", "metal3", "metal5"):
            with self.subTest(layer=layer):
                self.limits("metal_wide10_space_violations", layer, 10.0, 0.6, 10.0, 0.3)

    def test_topmetal2(self):
        """TM2.bR: 5 um beside TopMetal2 wider than 5 um over a run above 50 um."""
        figure = "topmetal2_wide_space_violations"
        counts = self.drawing.counts
        wide, narrow = 5.005, 2.0
        self.assertEqual(counts(self.pair("topmetal2", wide, 5.0, 50.005, narrow))[figure], 0)
        self.assertEqual(counts(self.pair("topmetal2", wide, 4.995, 50.005, narrow))[figure], 1)
        self.assertEqual(counts(self.pair("topmetal2", wide, 4.995, 50.0, narrow))[figure], 0)
        self.assertEqual(counts(self.pair("topmetal2", 5.0, 4.995, 50.005, narrow))[figure], 0)
        self.assertEqual(counts(self.pair("topmetal2", wide, 4.995, 50.005, narrow, "left"))[figure], 1)

    def test_topmetal2_in_inductor(self):
        """TM2.bR is not checked within IND regions (its note 1)."""
        shapes = self.pair("topmetal2", 5.005, 4.995, 50.005, 2.0) + [("ind", -1, -1, 61, 20)]
        self.assertEqual(self.count("topmetal2_wide_space_violations", shapes), 0)

    def test_limits_follow_the_layer(self):
        """A 0.35 um line is wide on Metal1 and not on Metal2."""
        self.assertEqual(self.drawing.counts(self.pair("metal1", 0.35, 0.215, 3, 0.16))
                         ["metal1_wide_space_violations"], 1)
        self.assertEqual(self.drawing.counts(self.pair("metal2", 0.35, 0.235, 3, 0.2))
                         ["metal2to5_wide_space_violations"], 0)

    def test_two_wide_lines_count_once(self):
        shapes = [("metal1", 0, 0, 20, 1), ("metal1", 0, 1.2, 20, 2.2)]
        counts = self.drawing.counts(shapes)
        self.assertEqual(counts["metal1_wide_space_violations"], 1)

    def test_two_neighbours_count_twice(self):
        shapes = self.pair("metal2", 1, 0.2, 5, 0.2) + self.pair("metal2", 1, 0.2, 5, 0.2, "below")
        self.assertEqual(self.count("metal2to5_wide_space_violations", shapes), 2)

    def test_notch_of_one_shape(self):
        """Two wide arms of one U-shaped polygon 0.2 um apart."""
        shapes = [("metal1", 0, 0, 5, 1), ("metal1", 0, 1.2, 5, 2.2), ("metal1", 5, 0, 6, 2.2)]
        self.assertEqual(self.count("metal1_wide_space_violations", shapes), 1)


class WholeCell(KitRulesCase):

    def test_clean_cell(self):
        shapes = (TIE + nplus(3, 0, 15, 1) + nplus(3, 3, 15, 4)
                  + [("nwell", 18, -2, 30, 6), ("activ", 20, 0, 28, 1), ("psd", 19.8, -0.2, 28.2, 1.2)]
                  + [("metal1", 0, 10, 30, 11), ("metal1", 0, 11.22, 30, 11.38)]
                  + [("metal2", 0, 20, 30, 21), ("metal2", 0, 21.24, 30, 21.44)]
                  + [("metal3", 0, 30, 30, 41), ("metal3", 0, 41.6, 30, 42)]
                  + [("topmetal2", 0, 50, 60, 56), ("topmetal2", 0, 61, 60, 63)])
        self.assertEqual(self.drawing.counts(shapes), {figure: 0 for figure in FIGURES})

    def test_one_violation_each(self):
        shapes = (TIE + nplus(3, 0, 21.005, 1)
                  + [("metal1", 0, 10, 30, 11), ("metal1", 0, 11.215, 30, 11.375)]
                  + [("metal2", 0, 20, 30, 21), ("metal2", 0, 21.235, 30, 21.435)]
                  + [("metal3", 0, 30, 30, 41), ("metal3", 0, 41.595, 30, 42)]
                  + [("topmetal2", 0, 50, 60, 56), ("topmetal2", 0, 60.995, 60, 62.995)])
        self.assertEqual(self.drawing.counts(shapes), {figure: 1 for figure in FIGURES})

    def test_hierarchy_is_flattened(self):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("top")
        child = layout.create_cell("line")
        child.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 20, 1))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(0, 0)))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(0, 1.2)))
        path = os.path.join(self.scratch.name, "hier.gds")
        layout.write(path)
        counts = {figure: len(found) for figure, found in kit_rules.check_gds(path)}
        self.assertEqual(counts["metal1_wide_space_violations"], 1)


class BadInput(KitRulesCase):

    def assertFails(self, *args, **options):
        with self.assertRaises(kit_rules.RuleError):
            kit_rules.check_gds(*args, **options)

    def write(self, name, data):
        path = os.path.join(self.scratch.name, name)
        with open(path, "wb") as handle:
            handle.write(data)
        return path

    def test_missing_gds(self):
        self.assertFails(os.path.join(self.scratch.name, "absent.gds"))

    def test_garbled_gds(self):
        self.assertFails(self.write("garbled.gds", b"this is not a stream file\n" * 20))
        self.assertFails(self.write("zero.gds", b""))

    def test_truncated_gds(self):
        with open(self.drawing.gds(TIE), "rb") as handle:
            data = handle.read()
        self.assertFails(self.write("cut.gds", data[: len(data) // 2]))

    def test_empty_cell(self):
        self.assertFails(self.drawing.gds([]))

    def test_top_cell(self):
        path = self.drawing.gds(TIE)
        self.assertFails(path, top_name="missing")
        two_tops = self.drawing.gds(TIE, extra_top="other")
        self.assertFails(two_tops)
        counts = {figure: len(found) for figure, found in kit_rules.check_gds(two_tops, "other")}
        self.assertEqual(counts["lu_b_violations"], 0)

    def test_layer_maps(self):
        path = self.drawing.gds(TIE)
        self.assertFails(path, layer_map=os.path.join(self.scratch.name, "absent.lyp"))
        self.assertFails(path, layer_map=self.write("garbled.lyp", b"<layer-properties><properties>"))
        with open(kit_rules.default_layer_map(), "rb") as handle:
            kit_map = handle.read()
        self.assertFails(path, layer_map=self.write(
            "nocont.lyp", kit_map.replace(b"<name>Cont.drawing</name>", b"<name>Cont.other</name>")))
        self.assertFails(path, layer_map=self.write(
            "badsource.lyp", kit_map.replace(b"<source>6/0</source>", b"<source>six</source>")))

    def test_no_kit(self):
        saved = os.environ.pop("PDK_ROOT", None)
        try:
            with self.assertRaises(kit_rules.RuleError):
                kit_rules.default_layer_map()
        finally:
            if saved is not None:
                os.environ["PDK_ROOT"] = saved


class CommandLine(KitRulesCase):

    def run_script(self, *args):
        return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)

    def test_figures_and_report(self):
        path = self.drawing.gds(TIE + nplus(3, 0, 21.005, 1) + [("metal1", 0, 10, 30, 11),
                                                              ("metal1", 0, 11.215, 30, 11.375)])
        report = os.path.join(self.scratch.name, "report.txt")
        result = self.run_script(path, "--top", "case", "--report", report)
        self.assertEqual(result.returncode, 0, result.stderr)
        expected = [f"{figure} = {1 if index < 2 else 0}" for index, figure in enumerate(FIGURES)]
        self.assertEqual(result.stdout.splitlines(), expected)
        with open(report) as handle:
            lines = handle.read().splitlines()
        self.assertEqual(len(lines), 2)
        self.assertTrue(lines[0].startswith("LU.b at (21.00"), lines[0])
        self.assertIn("20.005 um from a substrate tie", lines[0])
        self.assertTrue(lines[1].startswith("M1.e at "), lines[1])
        self.assertIn("space 0.215 um", lines[1])
        self.assertEqual(result.stderr.splitlines(), lines)

    def test_failures_print_no_figures(self):
        garbled = os.path.join(self.scratch.name, "garbled.gds")
        with open(garbled, "w") as handle:
            handle.write("garbled\n")
        for args in ([os.path.join(self.scratch.name, "absent.gds")], [garbled],
                     [self.drawing.gds(TIE), "--top", "missing"]):
            stdout, stderr = io.StringIO(), io.StringIO()
            with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
                status = kit_rules.main(args)
            self.assertNotEqual(status, 0, args)
            self.assertEqual(stdout.getvalue(), "", args)
            self.assertIn("kit_rules:", stderr.getvalue())

    def test_exit_status_of_the_script(self):
        result = self.run_script(os.path.join(self.scratch.name, "absent.gds"))
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")

if __name__ == "__main__":
    unittest.main()
