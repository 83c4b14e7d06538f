#!/usr/bin/env python3
"""Check two of the kit's rules on a GDS: LU.b (substrate ties) and the wide-line metal spacings."""

import argparse
import math
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    sys.exit("check_rules: this Python has no klayout module; run it with $PYTHON_EXE")

# layer numbers of ihp-sg13g2 (libs.tech/klayout/tech/drc/rule_decks/layers_def.drc)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

TIE_REACH_UM = 20.0

# (rule, layer name, layer, space, width above which it applies, parallel run above which it applies), in um
WIDE_SPACING = [
    ("M1.e", "Metal1", METAL1, 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", METAL1, 0.6, 10.0, 10.0),
    *[(f"M{n}.e", f"Metal{n}", layer, 0.24, 0.39, 1.0) for n, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5))],
    *[(f"M{n}.f", f"Metal{n}", layer, 0.6, 10.0, 10.0) for n, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5))],
    ("TM2.bR", "TopMetal2", TOPMETAL2, 5.0, 5.0, 50.0),
]


class Layout:
    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(str(path))
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise ValueError(f"{path} has {len(tops)} top cells, expected one")
        self.top = tops[0]
        self.dbu = self.layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        region = db.Region(self.top.begin_shapes_rec(index))
        region.merge()
        return region

    def um(self, value):
        return int(round(value / self.dbu))


def circle(radius, dbu, sides=64):
    """A polygon inside the circle, so that what it reaches lies within the radius."""
    points = [db.Point(int(math.floor(radius / dbu * math.cos(2 * math.pi * k / sides))),
                       int(math.floor(radius / dbu * math.sin(2 * math.pi * k / sides)))) for k in range(sides)]
    return db.Polygon(points)


def reach(region, radius, dbu):
    """Every point within the radius of the region, less at most 0.12% at the polygon's flats."""
    disc = circle(radius, dbu)
    reached = db.Region()
    for polygon in region.each_merged():
        for piece in polygon.decompose_convex():
            reached.insert(db.Region(db.Polygon(piece)).minkowski_sum(disc))
    reached.insert(region)
    reached.merge()
    return reached


def latch_up(layout):
    """LU.b: N+ active outside the n-well beyond TIE_REACH_UM of every pSD substrate tie.

    Gives the violations and the N+ area outside a well that was measured.
    """
    everything = db.Region(layout.top.bbox())
    digisub = layout.region(DIGISUB)
    digisub_gap = digisub - digisub.sized(-1)
    pwell = everything - layout.region(PWELL_BLOCK) - layout.region(NWELL) - digisub_gap
    activ = layout.region(ACTIV)
    psd = layout.region(PSD)
    nplus = (activ - (psd + layout.region(NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell
    area = nplus.area() * layout.dbu ** 2
    if nplus.is_empty():
        return [], area
    far = nplus - reach(ties, TIE_REACH_UM, layout.dbu)
    return [f"LU.b: N+ at {box_text(polygon.bbox(), layout.dbu)} lies more than {TIE_REACH_UM:g} um from a substrate tie"
            for polygon in far.each_merged()], area


def wide_spacing(layout):
    """Wide-line spacing violations, and the rules that found a wide line to measure beside."""
    found = []
    measured = []
    for rule, name, layer, space, width, run in WIDE_SPACING:
        metal = layout.region(layer)
        if metal.is_empty():
            continue
        half = layout.um(width / 2)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        measured.append(rule)
        # a line beside a wide one, as the kit's deck checks it, and two wide lines side by side,
        # which a separation check against the wide part of the same layer does not see
        gap, longer = layout.um(space), layout.um(run) + 1
        pairs = metal.separation_check(wide, gap, False, db.Metrics.Euclidian, None, longer, None)
        pairs += wide.space_check(gap, False, db.Metrics.Euclidian, None, longer, None)
        for pair in pairs.each():
            found.append(f"{rule}: {name} closer than {space:g} um beside a line wider than {width:g} um over more than "
                         f"{run:g} um, at {box_text(pair.bbox(), layout.dbu)}")
    return found, measured


def box_text(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/layout/dac_array.gds")
    parser.add_argument("--show", type=int, default=20, help="violations printed for each run")
    options = parser.parse_args(argv)

    path = Path(options.gds)
    if not path.is_file():
        print(f"check_rules: {path} does not exist", file=sys.stderr)
        return 2
    try:
        layout = Layout(path)
    except Exception as error:
        print(f"check_rules: cannot read {path}: {error}", file=sys.stderr)
        return 2

    latch_violations, nplus_area = latch_up(layout)
    spacing_violations, spacing_rules = wide_spacing(layout)
    violations = latch_violations + spacing_violations
    for line in violations[:options.show]:
        print(line)

    # a rule with nothing to measure is reported as such, never as kept
    if nplus_area:
        print(f"check_rules: LU.b measured on {nplus_area:.3f} um2 of N+ outside a well")
    else:
        print("check_rules: LU.b had nothing to measure, the layout holds no N+ outside a well")
    if spacing_rules:
        print(f"check_rules: wide-line spacing measured for {' '.join(spacing_rules)}")
    else:
        print("check_rules: the wide-line spacings had nothing to measure, the layout holds no wide line")
    if violations:
        print(f"check_rules: {len(violations)} violations in {path}")
        return 1
    print(f"check_rules: no violation in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
