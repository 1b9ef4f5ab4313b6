"""Kit-rule test layouts"""

import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
TOPMETAL2 = (134, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1_PIN = (8, 2)
MIM = (36, 0)
TOPMETAL1 = (126, 0)
VIA1 = (19, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)


def box(cell, layout, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))


def tie(cell, layout, left, bottom):
    box(cell, layout, ACTIV, left, bottom, left + 1, bottom + 1)
    box(cell, layout, PSD, left - 0.2, bottom - 0.2, left + 1.2, bottom + 1.2)


def latchup(cell, layout, right, left=None):
    # Tie at x = 0 to 1, N+ areas whose far edges lie the given distances beyond its sides.
    tie(cell, layout, 0, 0)
    box(cell, layout, ACTIV, right, 0, right + 1, 1)
    if left is not None:
        box(cell, layout, ACTIV, -left, 0, 1 - left, 1)

    # N+ inside NWell far away, which the rule leaves out
    box(cell, layout, NWELL, 40, 0, 45, 5)
    box(cell, layout, ACTIV, 41, 1, 44, 4)


def lines(cell, layout, layer, width, right, run, left=None, neighbour_width=0.2):
    # Wide line along y, neighbours at the given gaps right and left of it, each a run long.
    box(cell, layout, layer, 0, 0, width, max(run, 1) + 2)
    box(cell, layout, layer, width + right, 1, width + right + neighbour_width, 1 + run)
    if left is not None:
        box(cell, layout, layer, -left - neighbour_width, 1, -left, 1 + run)


def gate(cell, layout, x, name):
    # 10 by 2 um of gate at x, its poly out to a contact and a labelled Metal1 pad.
    box(cell, layout, ACTIV, x, 0, x + 10, 4)
    box(cell, layout, GATPOLY, x + 4, -2, x + 6, 5)
    box(cell, layout, GATPOLY, x + 4, -3, x + 6, -2)
    box(cell, layout, CONT, x + 4.9, -2.6, x + 5.1, -2.4)
    box(cell, layout, METAL1, x + 4.5, -3, x + 5.5, -2)
    cell.shapes(layout.layer(*METAL1_PIN)).insert(db.DText(name, db.DTrans(x + 5, -2.5)))


def covered_pair(cell, layout, cover, first, second):
    # Pair INN at x = 0 and INP at x = 20, each gate covered over the given share of its length.
    gate(cell, layout, 0, "INN")
    gate(cell, layout, 20, "INP")
    tie(cell, layout, 14.5, 1.5)
    for x, share in ((0, first), (20, second)):
        if share:
            box(cell, layout, cover, x + 3, 0, x + 7, 4 * share)


def top_vias(cell, layout, shares):
    # TopVia1 cuts 0.42 um square, 5 um apart, on Metal5 pads; TopMetal1 leaves the given share of each
    # cut's height uncovered at its foot.
    for k, share in enumerate(shares):
        x = 5 * k
        box(cell, layout, METAL5, x - 0.35, -0.35, x + 0.35, 0.35)
        box(cell, layout, TOPVIA1, x - 0.21, -0.21, x + 0.21, 0.21)
        foot = -0.21 + 0.42 * share if share else -1.0
        box(cell, layout, TOPMETAL1, x - 1, foot, x + 1, 2)


def via1_beside_metal2(cell, layout):
    # Via1 on its Metal1 pad, its Metal2 wire drawn 1 um to the right of it.
    box(cell, layout, METAL1, -0.2, -0.2, 0.2, 0.2)
    box(cell, layout, VIA1, -0.095, -0.095, 0.095, 0.095)
    box(cell, layout, METAL2, 1, -0.2, 3, 0.2)


def narrow_pair(cell, layout):
    box(cell, layout, METAL1, 20, 0, 20.2, 5)
    box(cell, layout, METAL1, 20.41, 0, 20.61, 5)


CASES = {
    "lu_pass": lambda cell, layout: latchup(cell, layout, 19),
    "lu_fail": lambda cell, layout: latchup(cell, layout, 21),
    "lu_worst": lambda cell, layout: latchup(cell, layout, 15, 19),
    "lu_worst_reversed": lambda cell, layout: latchup(cell, layout, 19, 15),
    "lu_no_tie": lambda cell, layout: box(cell, layout, ACTIV, 0, 0, 1, 1),
    "m1_pass": lambda cell, layout: lines(cell, layout, METAL1, 0.5, 0.23, 2),
    "m1_fail": lambda cell, layout: lines(cell, layout, METAL1, 0.5, 0.21, 2),
    "m1_short_run": lambda cell, layout: (lines(cell, layout, METAL1, 0.5, 0.21, 0.8), narrow_pair(cell, layout)),
    "m1_worst": lambda cell, layout: lines(cell, layout, METAL1, 0.5, 0.30, 2, left=0.21),
    "m1_worst_reversed": lambda cell, layout: lines(cell, layout, METAL1, 0.5, 0.21, 2, left=0.30),
    "m2_pass": lambda cell, layout: lines(cell, layout, METAL2, 0.5, 0.25, 2),
    "m2_fail": lambda cell, layout: lines(cell, layout, METAL2, 0.5, 0.23, 2),
    "m2_wide_pass": lambda cell, layout: lines(cell, layout, METAL2, 12, 0.61, 12, neighbour_width=1),
    "m2_wide_fail": lambda cell, layout: lines(cell, layout, METAL2, 12, 0.59, 12, neighbour_width=1),
    "tm2_pass": lambda cell, layout: lines(cell, layout, TOPMETAL2, 6, 5.1, 60, neighbour_width=2),
    "tm2_fail": lambda cell, layout: lines(cell, layout, TOPMETAL2, 6, 4.9, 60, neighbour_width=2),
    "mim_pass": lambda cell, layout: covered_pair(cell, layout, MIM, 1, 1),
    "mim_fail": lambda cell, layout: covered_pair(cell, layout, MIM, 1, 0.5),
    "mim_fail_reversed": lambda cell, layout: covered_pair(cell, layout, MIM, 0.5, 1),
    "topmetal_fail": lambda cell, layout: covered_pair(cell, layout, TOPMETAL1, 0, 0.25),
    "uncovered_pair": lambda cell, layout: covered_pair(cell, layout, MIM, 0, 0),
    "tv1_inside": lambda cell, layout: top_vias(cell, layout, [0]),
    "tv1_half_out": lambda cell, layout: top_vias(cell, layout, [0.5]),
    "tv1_worst": lambda cell, layout: top_vias(cell, layout, [0.25, 0.5]),
    "tv1_worst_reversed": lambda cell, layout: top_vias(cell, layout, [0.5, 0.25]),
    "via1_beside_metal2": via1_beside_metal2,
    "empty": lambda cell, layout: None,
}


def draw(name, path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    CASES[name](cell, layout)
    layout.write(str(path))


if __name__ == "__main__":
    draw(sys.argv[1], sys.argv[2])
