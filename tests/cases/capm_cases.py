# Small layouts for tests/capm_straddle.test, written as GDS into FOLDER
import os
import sys

import klayout.db as db

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
          "li1": (67, 20), "met1": (68, 20), "capm": (89, 44)}

# a 5 um unit at the origin, and a second one 2 um to its right
UNIT = (0, 0, 5, 5)
SECOND = (7, 0, 12, 5)

CASES = {
    "inside": [("capm", UNIT), ("poly", (1, 1, 4, 2))],
    "crossing": [("capm", UNIT), ("poly", (1, 1, 5.005, 2))],
    "gap": [("capm", UNIT), ("poly", (5.005, 1, 6, 2))],
    "touching": [("capm", UNIT), ("poly", (5, 1, 6, 2))],
    "covering": [("capm", UNIT), ("nwell", (-1, -1, 6, 6)), ("met1", (-0.5, -0.5, 5.5, 5.5))],
    "met1": [("capm", UNIT), ("met1", (2, 2, 7, 3))],
    "tap": [("capm", UNIT), ("tap", (-1, 2, 1, 2.5))],
    "first_unit": [("capm", UNIT), ("capm", SECOND), ("poly", (-1, 1, 1, 2))],
    "second_unit": [("capm", UNIT), ("capm", SECOND), ("poly", (11, 1, 13, 2))],
    "no_capm": [("poly", (1, 1, 4, 2))],
}


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def draw(layout, cell, shapes):
    for layer, (left, bottom, right, top) in shapes:
        index = layout.layer(*LAYERS[layer])
        cell.shapes(index).insert(db.DBox(left, bottom, right, top))


def hand_case(path):
    # Two units drawn as instances of one cell, the rest flat in the top cell.
    layout = new_layout()
    top = layout.create_cell("hand")
    unit = layout.create_cell("unit")
    draw(layout, unit, [("capm", UNIT)])
    for x in (0, 10):
        top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(x, 0))))
    draw(layout, top, [
        ("poly", (1, 0.5, 1.35, 4.5)), ("poly", (2, 0.5, 2.35, 4.5)),
        ("poly", (3, 0.5, 3.35, 5.5)),
        ("poly", (11, 1, 12, 2)), ("poly", (12, 1, 16, 2)),
        ("li1", (4, 2, 11, 3)),
        ("met1", (-0.5, -0.5, 5.5, 5.5)),
        ("tap", (9, 1, 10, 2)),
        ("diff", (13, 3, 14, 4)),
        ("nwell", (-1, -1, 16, 6)),
    ])
    layout.write(path)


folder = sys.argv[1]
for name, shapes in CASES.items():
    layout = new_layout()
    draw(layout, layout.create_cell(name), shapes)
    layout.write(os.path.join(folder, f"{name}.gds"))
hand_case(os.path.join(folder, "hand.gds"))

# bad input
layout = new_layout()
draw(layout, layout.create_cell("one"), CASES["inside"])
draw(layout, layout.create_cell("two"), CASES["inside"])
layout.write(os.path.join(folder, "two_tops.gds"))

layout = new_layout()
draw(layout, layout.create_cell("inside"), CASES["inside"])
layout.write(os.path.join(folder, "inside.oas"))
with open(os.path.join(folder, "inside.gds"), "rb") as chan:
    whole = chan.read()
with open(os.path.join(folder, "cut_short.gds"), "wb") as chan:
    chan.write(whole[:len(whole) // 2])
with open(os.path.join(folder, "garbled.gds"), "wb") as chan:
    chan.write(whole[:4] + bytes(range(200, 256)) * 4)
