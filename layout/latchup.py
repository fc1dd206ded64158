"""Latch-up tie distance of the drawn blocks: every part of N+ active outside the n-wells must lie
within 20 um of a p+ substrate tie (the kit's layout rules, section "Latch-up", rule LU.b).

The kit's KLayout deck flags only an N+ active shape that no grown tie touches at all, so a long
device with one end near a tie passes it whole. This check grows the ties by 20 um with a polygon
inscribed in the circle, so a little stricter than the Euclidean distance, and reports every part
of N+ active left outside."""
import argparse
import math
import os
import sys

import klayout.db as db

CELLS = ["obl_rcg", "obl_regamp", "obl_mirror"]
LIMIT_UM = 20.0
ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def circle(radius_dbu, sides=64):
    """A polygon inscribed in the circle of the limit's radius, centred on the origin."""
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * i / sides)),
                       round(radius_dbu * math.sin(2 * math.pi * i / sides))) for i in range(sides)]
    return db.Polygon(points)


def far_parts(layout, cell, limit_um=LIMIT_UM):
    """Parts of N+ active in the p-well farther than the limit from every p+ tie, as boxes in um."""
    activ = region(layout, cell, ACTIV)
    pwell = db.Region(cell.bbox()) - (region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK))
    nactiv = (activ - (region(layout, cell, PSD) + region(layout, cell, NSD_BLOCK))) & pwell
    ptap = activ & region(layout, cell, PSD) & pwell
    reach = db.Region()
    reach.merged_semantics = True
    reach.insert(ptap.merged().minkowski_sum(circle(round(limit_um / layout.dbu))))
    left = nactiv.merged() - reach.merged()
    return [box.to_dtype(layout.dbu) for box in (polygon.bbox() for polygon in left.each())]


def check(cell_name, gds, limit_um=LIMIT_UM):
    """Failures of one cell, empty when every part of its N+ active is near a tie."""
    if not os.path.isfile(gds):
        return [f"{gds}: no layout"]
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(cell_name)
    if cell is None:
        return [f"{gds}: no cell {cell_name}"]
    if layout.find_layer(*ACTIV) is None:
        return [f"{gds}: no active layer"]
    return [f"N+ active farther than {limit_um:g} um from a substrate tie at "
            f"({box.left:.2f}, {box.bottom:.2f})-({box.right:.2f}, {box.top:.2f})"
            for box in far_parts(layout, cell, limit_um)]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--gds", default="build/gds")
    args = parser.parse_args(argv)
    failed = False
    for cell in args.cells:
        failures = check(cell, os.path.join(args.gds, f"{cell}.gds"))
        print(f"latch-up {cell}: " + ("clean" if not failures else "FAIL " + "; ".join(failures)))
        failed = failed or bool(failures)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
