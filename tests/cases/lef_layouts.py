"""Small layouts for the LEF writer's tests: one good two-pin cell and its broken copies."""

import klayout.db as db

from layout.template import LAYERS

SCHEMATIC = """.SUBCKT pins A VDD VSS
*.PININFO A:I VDD:B VSS:B
MN0 VSS A VSS VSS sg13_hv_nmos m=1 w=0.5u l=0.45u ng=1
.ENDS
"""


def draw(path, labels=(("A", 240, 2520), ("VDD", 240, 5040), ("VSS", 240, 0)), boundary=True):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pins")
    metal = cell.shapes(layout.layer(*LAYERS["Metal1"]))
    metal.insert(db.Box(0, -150, 480, 150))
    metal.insert(db.Box(0, 4890, 480, 5190))
    metal.insert(db.Box(160, 2000, 320, 3000))
    metal.insert(db.Box(160, 3500, 320, 4000))
    if boundary:
        cell.shapes(layout.layer(*LAYERS["prBoundary"])).insert(db.Box(0, 0, 480, 5040))
    for text, x, y in labels:
        cell.shapes(layout.layer(*LAYERS["Metal1.label"])).insert(db.Text(text, db.Trans(db.Point(x, y))))
    layout.write(str(path))
    return path
