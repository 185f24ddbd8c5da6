#!/usr/bin/env python3
"""Judges LU.b for every part of the N+ Activ in the substrate of each layout given.

The kit's deck flags an N+ Activ shape only when no part of it lies within 20 um of a substrate tie,
so the far end of a long device passes there. Distances here are taken to a polygon inscribed in the
circle, which never counts a part nearer than it is.
"""
import math
import sys

import klayout.db as db

LIMIT_UM = 20.0
LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "nSDblock": (7, 21), "NWell": (31, 0), "PWellblock": (46, 21)}
SIDES = 64


class LayoutError(Exception):
    pass


def regions(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: can't be read ({error})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, not one")
    top = tops[0]

    def layer(name):
        index = layout.find_layer(*LAYERS[name])
        return db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()

    activ, psd = layer("Activ"), layer("pSD")
    # substrate as the kit's deck derives it
    substrate = db.Region(top.bbox()) - layer("NWell") - layer("PWellblock")
    n_active = (activ - (psd + layer("nSDblock"))) & substrate
    ties = (activ & psd) & substrate
    return top.name, layout.dbu, n_active.merged(), ties.merged()


def reach(ties, radius_um, dbu):
    """The ties grown by a polygon of SIDES corners inscribed in a circle of radius_um."""
    corners = [db.Point(round(radius_um * math.cos(2 * math.pi * k / SIDES) / dbu),
                        round(radius_um * math.sin(2 * math.pi * k / SIDES) / dbu)) for k in range(SIDES)]
    return ties.minkowski_sum(db.Polygon(corners)).merged()


def beyond(n_active, ties, radius_um, dbu):
    return n_active - reach(ties, radius_um, dbu)


def farthest(n_active, ties, dbu, step_um=0.01):
    """Least radius, to step_um, at which the grown ties cover every part of N+ Activ."""
    low, high = 0.0, 1.0
    while not beyond(n_active, ties, high, dbu).is_empty():
        low, high = high, 2 * high
        if high > 1000:
            raise LayoutError("N+ Activ lies more than 1 mm from every tie")
    while high - low > step_um:
        middle = (low + high) / 2
        if beyond(n_active, ties, middle, dbu).is_empty():
            high = middle
        else:
            low = middle
    return high


def judge(path):
    """(cell, N+ shapes, farthest part in um, parts beyond the limit as boxes in um)."""
    name, dbu, n_active, ties = regions(path)
    if n_active.is_empty():
        raise LayoutError(f"{path}: no N+ Activ in the substrate, nothing to judge")
    if ties.is_empty():
        raise LayoutError(f"{path}: no substrate tie")
    far = [tuple(round(v * dbu, 3) for v in (b.left, b.bottom, b.right, b.top))
           for b in (polygon.bbox() for polygon in beyond(n_active, ties, LIMIT_UM, dbu).each())]
    return name, n_active.count(), farthest(n_active, ties, dbu), far


def main(paths):
    if not paths:
        print("latchup: no layout given", file=sys.stderr)
        return 1
    status = 0
    for path in paths:
        try:
            name, shapes, distance, far = judge(path)
        except LayoutError as error:
            print(f"latchup: FAIL {error}")
            status = 1
            continue
        verdict = "pass" if not far else "FAIL"
        print(f"latchup: {verdict} {name}: {shapes} N+ Activ shapes, farthest part {distance:.2f} um "
              f"from a substrate tie (LU.b: {LIMIT_UM:g} um)")
        for box in far:
            print(f"    beyond {LIMIT_UM:g} um: {box}")
        if far:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
