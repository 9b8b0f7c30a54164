import math
import os
import re
import sys

import klayout.db as db
import numpy

# IHP SG13G2 GDS layers
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METALS_2_5 = [(10, 0), (30, 0), (50, 0), (67, 0)]
TOPMETAL2 = (134, 0)

SAMPLE_UM = 0.05  # grid on which N+ areas are sampled for the latch-up distance
SEARCH_UM = 20.0  # farthest neighbour looked for beside a wide line

# class: (layers, wider than, run above), both in um
WIDE_CLASSES = {
    "m1": ([METAL1], 0.3, 1.0),
    "mx": (METALS_2_5, 0.39, 1.0),
    "wide10": ([METAL1] + METALS_2_5, 10.0, 10.0),
    "tm2": ([TOPMETAL2], 5.0, 50.0),
}


def fail(message):
    print(f"kit_rules: {message}", file=sys.stderr)
    sys.exit(1)


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def boxes(reg, what):
    result = []
    for piece in reg.decompose_trapezoids_to_region().each():
        if not piece.is_box():
            fail(f"{what} is not Manhattan at {piece.bbox()}")
        result.append(piece.bbox())
    return result


# LATCH-UP
# Largest distance from any point of an N+ area outside the well to the
# nearest substrate tie (p+ Activ outside the well, with a contact).
def latchup_um(layout, top):
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    cont = region(layout, top, CONT)
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    if nplus.is_empty():
        fail("no N+ area outside a well")
    if ties.is_empty():
        fail("no substrate tie")

    tie = numpy.array([[b.left, b.bottom, b.right, b.top] for b in boxes(ties, "a tie")],
                      dtype=float) * dbu
    worst = 0.0
    for b in boxes(nplus, "an N+ area"):
        x1, y1, x2, y2 = b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu
        xs = numpy.linspace(x1, x2, max(2, math.ceil((x2 - x1) / SAMPLE_UM) + 1))
        ys = numpy.linspace(y1, y2, max(2, math.ceil((y2 - y1) / SAMPLE_UM) + 1))
        px, py = numpy.meshgrid(xs, ys)
        px = px.ravel()[:, None]
        py = py.ravel()[:, None]
        dx = numpy.maximum(numpy.maximum(tie[:, 0] - px, px - tie[:, 2]), 0.0)
        dy = numpy.maximum(numpy.maximum(tie[:, 1] - py, py - tie[:, 3]), 0.0)
        nearest = numpy.hypot(dx, dy).min(axis=1)
        worst = max(worst, float(nearest.max()))
    return worst


# WIDE LINES
# Parts wider than the class's width, and the smallest space from their
# edges to any other edge of the same layer over a run above the class's run.
def wide_lines(layout, top, layers, width_um, run_um):
    dbu = layout.dbu
    half = int(round(width_um / dbu)) // 2 + 1
    run = int(round(run_um / dbu))
    search = int(round(SEARCH_UM / dbu))
    count = 0
    space = None
    for layer in layers:
        metal = region(layout, top, layer)
        wide = metal.sized(-half, -half, 2).sized(half, half, 2) & metal
        if wide.is_empty():
            continue
        count += wide.count()
        beside = wide.edges() & metal.edges()
        pairs = metal.edges().space_check(search, False, db.Metrics.Projection, None, run + 1)
        for pair in pairs.each():
            on_wide = max((db.Edges(pair.first) & beside).length(),
                          (db.Edges(pair.second) & beside).length())
            if on_wide <= run:
                continue
            distance = pair.distance() * dbu
            space = distance if space is None else min(space, distance)
    return count, space


# Under signoff the netlist of the cell being signed off must define the
# GDS's top cell, so that the figures are that layout's.
def check_netlist(top_name):
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        return
    try:
        text = open(netlist).read()
    except OSError as error:
        fail(f"{netlist}: {error}")
    if not re.search(rf"^\.subckt\s+{re.escape(top_name)}\s", text, re.IGNORECASE | re.MULTILINE):
        fail(f"{netlist} has no .subckt {top_name}, the GDS's top cell")


def main():
    if len(sys.argv) != 2:
        fail("usage: kit_rules.py GDS")
    path = sys.argv[1]
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"{path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path}: {len(tops)} top cells")
    top = tops[0]
    check_netlist(top.name)
    if layout.find_layer(*ACTIV) is None:
        fail(f"{path}: no Activ layer")

    print(f"lu_max_um = {latchup_um(layout, top):.3f}")
    for name, (layers, width_um, run_um) in WIDE_CLASSES.items():
        count, space = wide_lines(layout, top, layers, width_um, run_um)
        print(f"{name}_wide_lines = {count}")
        if space is not None:
            print(f"{name}_wide_space_um = {space:.3f}")


if __name__ == "__main__":
    main()
