#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-metal spacing, measured on a flattened GDS."""

import argparse
import math
import sys

import klayout.db as db

# GDS layer numbers of IHP SG13G2 (drawing purpose), as in the kit's DRC layer definitions
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
INDUCTOR = (27, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

TIE_DISTANCE = 20.0

# name, layer, space, wider than, run above (um)
WIDE_METAL_RULES = [
    ("M1.wide", METAL1, 0.22, 0.3, 1.0),
    ("M1.wide_10um", METAL1, 0.6, 10.0, 10.0),
    ("M2.wide", METAL2, 0.24, 0.39, 1.0),
    ("M2.wide_10um", METAL2, 0.6, 10.0, 10.0),
    ("M3.wide", METAL3, 0.24, 0.39, 1.0),
    ("M3.wide_10um", METAL3, 0.6, 10.0, 10.0),
    ("M4.wide", METAL4, 0.24, 0.39, 1.0),
    ("M4.wide_10um", METAL4, 0.6, 10.0, 10.0),
    ("M5.wide", METAL5, 0.24, 0.39, 1.0),
    ("M5.wide_10um", METAL5, 0.6, 10.0, 10.0),
    ("TM2.wide", TOPMETAL2, 5.0, 5.0, 50.0),
]


class LayoutError(Exception):
    pass


class Design:
    def __init__(self, path, cell_name):
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise LayoutError(f"cannot read {path}: {error}") from None

        if cell_name:
            self.top = self.layout.cell(cell_name)
            if self.top is None:
                raise LayoutError(f"{path} has no cell {cell_name}")
        else:
            tops = self.layout.top_cells()
            if len(tops) != 1:
                names = ", ".join(cell.name for cell in tops) or "none"
                raise LayoutError(f"{path} needs exactly one top cell or --cell, top cells: {names}")
            self.top = tops[0]

        self.dbu = self.layout.dbu
        for name, layer in (("Activ", ACTIV), ("Metal1", METAL1)):
            if self.region(layer).is_empty():
                raise LayoutError(f"{path} has no {name} ({layer[0]}/{layer[1]}) in {self.top.name}")

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index))

    def units(self, microns):
        return round(microns / self.dbu)

    def box(self, shape):
        box = shape.bbox().to_dtype(self.dbu)
        return f"({box.left:.3f}, {box.bottom:.3f})-({box.right:.3f}, {box.top:.3f}) um"


def latchup_violations(design):
    # Derivations follow the kit's deck: p-well is everything outside NWell, PWell block and
    # the DigiSub border, so thick-oxide devices and the inside of an isolbox are judged alike.
    activ = design.region(ACTIV)
    extent = db.Region(design.top.bbox())
    pwell = extent - design.region(PWELL_BLOCK) - design.region(NWELL)
    digisub = design.region(DIGISUB)
    pwell -= digisub - digisub.sized(-design.units(0.001))

    implant_p = design.region(PSD)
    n_active = (activ - implant_p - design.region(NSD_BLOCK)) & pwell
    ties = activ & implant_p & pwell

    # A circle drawn inside the radius, so nothing farther than the limit counts as reached
    radius = design.units(TIE_DISTANCE)
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * step / 64)),
                                  round(radius * math.sin(2 * math.pi * step / 64)))
                         for step in range(64)])
    reach = ties.minkowski_sum(circle).merged()
    return list((n_active - reach).merged().each())


def spacing_violations(design, layer, space, width, run):
    metal = design.region(layer)
    lines = metal - design.region(INDUCTOR) if layer == TOPMETAL2 else metal
    half = design.units(width / 2)
    wide = lines.sized(-half).sized(half)

    # Shielding is off because a wide line's own metal edge would otherwise hide it from a
    # neighbouring wide line, and only a wide line beside a narrow one would be found.
    pairs = metal.separation_check(wide, design.units(space), False, db.Region.Euclidian, None,
                                   design.units(run) + 1, None, False)
    markers = db.Region()
    for pair in pairs.each():
        markers.insert(pair.polygon(0))
    return list(markers.merged().each())


def main(arguments):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell, needed when the GDS has more than one")
    options = parser.parse_args(arguments)

    try:
        design = Design(options.gds, options.cell)
    except LayoutError as error:
        print(f"rules.py: {error}")
        return 2

    results = [("LU.b", latchup_violations(design))]
    for name, layer, space, width, run in WIDE_METAL_RULES:
        results.append((name, spacing_violations(design, layer, space, width, run)))

    for name, violations in results:
        print(f"{name} violations = {len(violations)}")
    for name, violations in results:
        for shape in violations:
            print(f"{name} at {design.box(shape)}")
    return 0 if all(not violations for _, violations in results) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
