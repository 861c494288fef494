#!/usr/bin/env python3
"""Latch-up tie distance and wide-metal spacing of IHP SG13G2, measured on a GDS."""

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

# Rules from the kit's "SG13G2 Layout Rules" (Rev. 0.4). Derived layers follow its section 4.2,
# LU.b its section 7.2.2, M1.e and M1.f section 5.16, Mn.e and Mn.f section 5.17, TM2.bR section 5.25.

# Every region is moved to a 0.1 nm working grid, so that half of every width limit is a whole
# number of units and the 20 um circle of LU.b is drawn finely enough to judge 5 nm steps.
WORK_GRID_UM = 1e-4
CIRCLE_SIDES = 512

LU_B_DISTANCE_UM = 20.0

LAYERS = {
    "activ": "Activ.drawing",
    "psd": "pSD.drawing",
    "nsd": "nSD.drawing",
    "nsd_block": "nSD.block",
    "nwell": "NWell.drawing",
    "pwell": "PWell.drawing",
    "pwell_block": "PWell.block",
    "cont": "Cont.drawing",
    "ind": "IND.drawing",
    "metal1": "Metal1.drawing",
    "metal2": "Metal2.drawing",
    "metal3": "Metal3.drawing",
    "metal4": "Metal4.drawing",
    "metal5": "Metal5.drawing",
    "topmetal2": "TopMetal2.drawing",
}


class SpacingRule:
    def __init__(self, figure, rule, layers, wider_um, space_um, run_um, outside=None):
        self.figure = figure
        self.rule = rule
        self.layers = layers
        self.wider_um = wider_um
        self.space_um = space_um
        self.run_um = run_um
        self.outside = outside


SPACING_RULES = [
    SpacingRule("metal1_wide_space_violations", "M1.e", ["metal1"], 0.3, 0.22, 1.0),
    SpacingRule("metal2to5_wide_space_violations", "Mn.e",
                ["metal2", "metal3", "metal4", "metal5"], 0.39, 0.24, 1.0),
    SpacingRule("metal_wide10_space_violations", "M1.f/Mn.f",
                ["metal1", "metal2", "metal3", "metal4", "metal5"], 10.0, 0.6, 10.0),
    # TM2.bR is not checked within IND, so wide lines are taken outside it only
    SpacingRule("topmetal2_wide_space_violations", "TM2.bR", ["topmetal2"], 5.0, 5.0, 50.0,
                outside="ind"),
]

LU_B_FIGURE = "lu_b_violations"


class RuleError(Exception):
    pass


class Violation:
    def __init__(self, rule, box, text):
        self.rule = rule
        self.box = box
        self.text = text

    def line(self):
        x = (self.box.left + self.box.right) / 2 * WORK_GRID_UM
        y = (self.box.bottom + self.box.top) / 2 * WORK_GRID_UM
        width = self.box.width() * WORK_GRID_UM
        height = self.box.height() * WORK_GRID_UM
        return (f"{self.rule} at ({x:.3f}, {y:.3f}) um, marker {width:.3f} x {height:.3f} um: "
                f"{self.text}")


def units(length_um):
    value = length_um / WORK_GRID_UM
    if abs(value - round(value)) > 1e-6:
        raise RuleError(f"{length_um} um is off the working grid")
    return int(round(value))


# layer map

def default_layer_map():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set and no layer map was given")
    return os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def read_layer_map(path):
    """Layer and datatype of every name the rules use, from a KLayout layer properties file."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read layer map {path}: {error}")

    sources = {}
    for entry in tree.getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if name is None or source is None:
            continue
        sources.setdefault(name.strip(), source.strip())

    layers = {}
    for key, name in LAYERS.items():
        if name not in sources:
            raise RuleError(f"layer map {path} has no {name}")
        numbers = sources[name].split("@")[0].split("/")
        try:
            layer, datatype = (int(number) for number in numbers)
        except ValueError:
            raise RuleError(f"layer map {path} gives {name} as '{sources[name]}', not layer/datatype")
        layers[key] = (layer, datatype)
    return layers


# layout

def read_top(path, top_name):
    if not os.path.isfile(path):
        raise RuleError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}")

    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise RuleError(f"{path} has no cell {top_name}")
        return layout, cell

    tops = list(layout.top_cells())
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RuleError(f"{path} needs a top cell named, its top cells are: {names}")
    return layout, tops[0]


def flat_regions(layout, cell, layers):
    scale = layout.dbu / WORK_GRID_UM
    if abs(scale - round(scale)) > 1e-6 or round(scale) < 1:
        raise RuleError(f"database unit {layout.dbu} um is not a multiple of {WORK_GRID_UM} um")
    to_work = db.ICplxTrans(float(round(scale)))

    regions = {}
    for key, (layer, datatype) in layers.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            regions[key] = db.Region()
            continue
        regions[key] = db.Region(cell.begin_shapes_rec(index)).merged().transformed(to_work)

    if all(region.is_empty() for region in regions.values()):
        raise RuleError(f"cell {cell.name} holds no shape on any layer that the rules read")
    extent = db.Region(cell.bbox()).transformed(to_work)
    return regions, extent


# LU.b

def circle(radius):
    """Polygon around a circle of the given radius, its vertices rounded outward."""
    outer = radius / math.cos(math.pi / CIRCLE_SIDES)
    points = []
    for k in range(CIRCLE_SIDES):
        angle = 2 * math.pi * (k + 0.5) / CIRCLE_SIDES
        x = outer * math.cos(angle)
        y = outer * math.sin(angle)
        points.append(db.Point(math.ceil(x) if x > 0 else math.floor(x),
                               math.ceil(y) if y > 0 else math.floor(y)))
    return db.Polygon(points)


def grown(region, radius):
    """Every point within radius of the region (Euclidean)."""
    # The polygon encloses the circle, so a part at most 0.5 nm beyond the radius can still pass.
    disc = circle(radius)
    result = region.dup()
    for edge in region.edges():
        result.insert(disc.minkowski_sum(edge, False))
    return result.merged()


def distance_to(point, region):
    best = math.inf
    for edge in region.edges():
        best = min(best, edge.euclidian_distance(point))
    return best


def lu_b(regions, extent):
    activ = regions["activ"]
    pwell = (extent - (regions["nwell"] + regions["pwell_block"])) + regions["pwell"]
    nsd = (extent - (regions["psd"] + regions["nsd_block"])) + regions["nsd"]

    nplus = (activ & nsd & pwell).merged()
    pplus = activ & regions["psd"]
    # A tie needs a contact; an uncontacted P+ island holds nothing at substrate potential.
    ties = (pplus & pwell).merged().overlapping(regions["cont"])

    reach = units(LU_B_DISTANCE_UM)
    if ties.is_empty():
        uncovered = nplus.dup()
    else:
        uncovered = nplus - grown(ties, reach)

    violations = []
    for area in nplus.overlapping(uncovered).each():
        parts = uncovered & db.Region(area)
        farthest = max((distance_to(point, ties) for part in parts.each()
                        for point in part.each_point_hull()), default=math.inf)
        farthest_text = "no substrate tie" if math.isinf(farthest) else \
            f"its farthest corner {farthest * WORK_GRID_UM:.3f} um from a substrate tie"
        violations.append(Violation(
            "LU.b", parts.bbox(),
            f"N+ area outside NWell has parts beyond {LU_B_DISTANCE_UM:g} um, {farthest_text}"))
    return violations


# wide-metal spacing

def wide_space(metal, rule, outside=None):
    half = units(rule.wider_um / 2)
    base = metal if outside is None else metal - outside
    # Opening by half the width keeps only what is wider than the limit (a line exactly at it vanishes).
    wide = base.sized(-half).sized(half)
    if wide.is_empty():
        return []

    # Shielding stays off because an edge of the wide part lies on the metal's own edge and would
    # shield it, which hides the space between two wide lines.
    pairs = metal.separation_check(wide, units(rule.space_um), False, db.Region.Euclidian,
                                   None, units(rule.run_um) + 1, None, False)
    markers = pairs.polygons().merged()

    violations = []
    for marker in markers.each():
        inside = [pair for pair in pairs.each()
                  if marker.bbox().contains(pair.bbox().center())]
        space = min(pair.distance() for pair in inside) * WORK_GRID_UM
        violations.append(Violation(
            rule.rule, marker.bbox(),
            f"space {space:.3f} um beside a line wider than {rule.wider_um:g} um, "
            f"under {rule.space_um:g} um over a run above {rule.run_um:g} um"))
    return violations


def measure(regions, extent):
    results = [(LU_B_FIGURE, lu_b(regions, extent))]
    for rule in SPACING_RULES:
        found = []
        outside = regions[rule.outside] if rule.outside else None
        for key in rule.layers:
            found += wide_space(regions[key], rule, outside)
        results.append((rule.figure, found))
    return results


def check_gds(path, top_name=None, layer_map=None):
    return check_layout(path, top_name, read_layer_map(layer_map or default_layer_map()))


def check_layout(path, top_name, layers):
    layout, cell = read_top(path, top_name)
    regions, extent = flat_regions(layout, cell, layers)
    return measure(regions, extent)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    parser.add_argument("--layers", help="KLayout layer properties file (default: the kit's)")
    parser.add_argument("--report", help="also write each violation's place to this file")
    args = parser.parse_args(argv)

    try:
        results = check_gds(args.gds, args.top, args.layers)
    except RuleError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 1

    lines = [violation.line() for _, found in results for violation in found]
    for line in lines:
        print(line, file=sys.stderr)
    if args.report:
        with open(args.report, "w") as report:
            report.write("".join(line + "\n" for line in lines))

    for figure, found in results:
        print(f"{figure} = {len(found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
