"""Small layouts for the power-clock and balance deck tests: each limit at one grid unit either side."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from layout.template import LAYERS  # noqa: E402
from rules import table  # noqa: E402

GRID = 5
WIDTH = 160
METAL3 = (30, 0)
METAL3_LABEL = (30, 25)
VIA2 = (29, 0)

# stub pairs for the balance limits: lengths in nm and the grid steps added to the longer side
BALANCE_LENGTH = 20000
BALANCE_STEPS = range(36, 45)
FLOOR_LENGTH = 1000
FLOOR_STEPS = range(20, 27)
STUB_LENGTH = 10000
PC_LENGTH = 5000


class Library:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001

    def cell(self, name):
        return self.layout.create_cell(name)

    def draw(self, cell, layer, box):
        spec = LAYERS[layer] if isinstance(layer, str) else layer
        cell.shapes(self.layout.layer(*spec)).insert(box)

    def label(self, cell, layer, text, x, y):
        spec = LAYERS[layer] if isinstance(layer, str) else layer
        cell.shapes(self.layout.layer(*spec)).insert(db.Text(text, db.Trans(db.Point(x, y))))

    def strip(self, cell, name, left, bottom, length=2000, layer="Metal1", label=None):
        """A horizontal Metal1 strip with its name in the middle; no label when name is None."""
        box = db.Box(left, bottom, left + length, bottom + WIDTH)
        self.draw(cell, layer, box)
        if name:
            self.label(cell, label or f"{layer}.label", name, box.center().x, box.center().y)
        return box

    def contact(self, cell, x, y):
        self.draw(cell, "Cont", db.Box(x - 80, y - 80, x + 80, y + 80))

    def write(self, path):
        self.layout.write(str(path))


def power_clock_cases(lib):
    # a PC strip one grid unit below a VDD strip, and touching it
    for name, gap in (("pc_apart_vdd", GRID), ("pc_touch_vdd", 0)):
        cell = lib.cell(name)
        lib.strip(cell, "PC", 0, 0)
        lib.strip(cell, "VDD", 0, WIDTH + gap)

    # the same against VSS, with the join on Metal2 through a Via1
    cell = lib.cell("pc_touch_vss_metal2")
    pc = lib.strip(cell, "PC", 0, 0)
    lib.strip(cell, "VSS", 0, 2 * WIDTH, layer="Metal2")
    lib.draw(cell, "Metal2", db.Box(pc.left, pc.bottom, pc.left + 200, pc.top + 2 * WIDTH))
    lib.draw(cell, "Via1", db.Box(pc.left + 5, pc.bottom - 15, pc.left + 195, pc.bottom + 175))

    # a contacted ptap under an unlabelled Metal1 strip: PC one grid unit from it, and touching it
    for name, gap in (("pc_apart_tie", GRID), ("pc_touch_tie", 0)):
        cell = lib.cell(name)
        tie = db.Box(0, 0, 2000, 300)
        lib.draw(cell, "Activ", tie)
        lib.draw(cell, "pSD", tie.enlarged(30, 30))
        lib.contact(cell, 1000, 150)
        lib.draw(cell, "Metal1", tie.enlarged(0, -(300 - WIDTH) // 2))
        lib.strip(cell, "PC", 0, tie.center().y + WIDTH // 2 + gap)

    # an unlabelled Metal1 rail across the lower cell boundary
    for name, gap in (("pc_apart_rail", GRID), ("pc_touch_rail", 0)):
        cell = lib.cell(name)
        lib.draw(cell, "prBoundary", db.Box(0, 0, 2000, 5040))
        lib.draw(cell, "Metal1", db.Box(0, -150, 2000, 150))
        lib.strip(cell, "PC", 0, 150 + gap)

    # joins below the metal: through N+ diffusion to VSS, and through GatPoly to VDD
    for name, layer, supply in (("pc_through_diffusion", "Activ", "VSS"), ("pc_through_poly", "GatPoly", "VDD")):
        cell = lib.cell(name)
        lib.draw(cell, layer, db.Box(0, 0, 2000, 300))
        for x, text in ((300, "PC"), (1700, supply)):
            lib.contact(cell, x, 150)
            lib.draw(cell, "Metal1", db.Box(x - 100, 70, x + 100, 1000))
            lib.label(cell, "Metal1.label", text, x, 900)

    # A block: Metal3 straps PC0 to PC3 and VDD. PC0 is bridged to PC1, PC2 touches VDD and PC3
    # lies one grid unit from it. A subcell's PC bar reaches PC3 through a Via2.
    block = lib.cell("block_straps")
    straps = {}
    for number, name in enumerate(("PC0", "PC1", "PC2")):
        straps[name] = lib.strip(block, name, 0, 1000 * number, 6000, METAL3, METAL3_LABEL)
    straps["VDD"] = lib.strip(block, "VDD", 0, 2000 + WIDTH, 6000, METAL3, METAL3_LABEL)
    straps["PC3"] = lib.strip(block, "PC3", 0, 2000 + 2 * WIDTH + GRID, 6000, METAL3, METAL3_LABEL)
    lib.draw(block, METAL3, db.Box(5000, straps["PC0"].bottom, 5000 + WIDTH, straps["PC1"].top))
    bar = lib.cell("pc_bar")
    lib.draw(bar, "Metal2", db.Box(0, 0, 200, 1000))
    lib.label(bar, "Metal2.label", "PC", 100, 500)
    y = straps["PC3"].center().y
    block.insert(db.CellInstArray(bar.cell_index(), db.Trans(db.Point(3000, y - 500))))
    lib.draw(block, VIA2, db.Box(3005, y - 75, 3195, y + 75))


def unlabelled(path):
    """A library of one cell with metal and no label."""
    lib = Library()
    lib.strip(lib.cell("unlabelled"), None, 0, 0)
    lib.write(path)


def label_off_metal(path, name="PC"):
    """A library of one cell whose label name lands beside its strips: PC, or Y_N of a power-clocked Y."""
    lib = Library()
    cell = lib.cell("label_off_metal")
    lib.strip(cell, "VDD", 0, 0)
    if name == "PC":
        lib.strip(cell, "A", 0, 10000)
    else:
        lib.strip(cell, "Y", 0, 10000)
        lib.strip(cell, "PC", 0, 20000)
    lib.label(cell, "Metal1.label", name, 1000, 2000)
    lib.write(path)


def stub_pair(lib, name, first, second, gap=10000, names=("Y", "Y_N"), clock="PC"):
    """Two Metal1 stubs labelled Y and Y_N, far enough apart not to couple, in a cell whose power-clock strip
    lies as far again above them."""
    cell = lib.cell(name)
    lib.strip(cell, names[0], 0, 0, first)
    lib.strip(cell, names[1], 0, gap, second)
    if clock:
        lib.strip(cell, clock, 0, 2 * gap, 1000)
    return cell


def beside(lib, name, length=PC_LENGTH):
    """Y and Y_N alike, one beside a VSS strip and the other beside the PC strip, M1.b apart: the totals
    agree, and only the charge from PC tells the two apart."""
    cell = lib.cell(name)
    space = table.load()["M1.b"] * 1000
    for number, (net, neighbour) in enumerate((("Y", "VSS"), ("Y_N", "PC"))):
        bottom = 10000 * number
        lib.strip(cell, net, 0, bottom, length)
        lib.strip(cell, neighbour, 0, bottom + WIDTH + round(space), length)
    return cell


def balance_cases(lib):
    # the percent limit: Y_N longer by a number of grid steps, then Y longer
    for steps in BALANCE_STEPS:
        stub_pair(lib, f"y_n_longer_{steps}", BALANCE_LENGTH, BALANCE_LENGTH + steps * GRID)
        stub_pair(lib, f"y_longer_{steps}", BALANCE_LENGTH + steps * GRID, BALANCE_LENGTH)

    # the floor: short stubs whose difference is a large percent of a small net
    for steps in FLOOR_STEPS:
        stub_pair(lib, f"short_{steps}", FLOOR_LENGTH, FLOOR_LENGTH + steps * GRID)

    # the hand calculation
    stub_pair(lib, "stub", STUB_LENGTH, STUB_LENGTH)

    # charge from PC apart while the totals agree
    beside(lib, "pc_beside")

    # a static cell's Q and Q_N, far apart, and the same stubs as a power-clocked pair
    stub_pair(lib, "static_q", BALANCE_LENGTH, 2 * BALANCE_LENGTH, names=("Q", "Q_N"), clock=None)
    stub_pair(lib, "clocked_q", BALANCE_LENGTH, 2 * BALANCE_LENGTH, names=("Q", "Q_N"))

    # two pairs in one cell, the worse first in name order and then last
    for name, worse in (("two_pairs_worse_first", "A"), ("two_pairs_worse_last", "Z")):
        cell = lib.cell(name)
        for number, pair in enumerate("AZ"):
            extra = 3000 if pair == worse else 1000
            lib.strip(cell, pair, 0, 20000 * number, BALANCE_LENGTH)
            lib.strip(cell, f"{pair}_N", 0, 20000 * number + 10000, BALANCE_LENGTH + extra)
        lib.strip(cell, "PC", 0, 50000, 1000)


def lone_output(path):
    """A power-clocked cell whose Y has no Y_N."""
    lib = Library()
    cell = lib.cell("lone_output")
    lib.strip(cell, "Y", 0, 0)
    lib.strip(cell, "A", 0, 10000)
    lib.strip(cell, "A_N", 0, 20000)
    lib.strip(cell, "PC", 0, 30000)
    lib.write(path)


# A routed block: the straps PC0 to PC3 on Metal3, and the pair y/y_n of an instance on PC1, each net
# beside a strap at Metal3's least spacing. y runs beside PC2, which waits, and y_n beside PC3, which falls
# while PC1 rises.
BLOCK = "block_pair"
BLOCK_LENGTH = 10000
METAL3_WIDTH = 200
METAL3_SPACE = 210
BLOCK_NETS = {"PC2": 0, "y": METAL3_WIDTH + METAL3_SPACE, "PC3": 6000, "y_n": 6000 + METAL3_WIDTH + METAL3_SPACE,
              "PC0": 12000, "PC1": 18000, "z": 24000, "z_n": 30000}


def block_pair(path, nets=BLOCK_NETS, lengths=None):
    """The block's GDS; lengths gives a net a length of its own in nm."""
    lib = Library()
    cell = lib.cell(BLOCK)
    lengths = lengths or {}
    for net, bottom in nets.items():
        box = db.Box(0, bottom, lengths.get(net, BLOCK_LENGTH), bottom + METAL3_WIDTH)
        lib.draw(cell, METAL3, box)
        lib.label(cell, METAL3_LABEL, net, box.center().x, box.center().y)
    lib.write(path)


BLOCK_DEF = """VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN block_pair ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 3 ;
    - s1 kahv_pfal_inv_1 + PLACED ( 0 0 ) N ;
    - oz0 kahv_inv_1 + PLACED ( 0 0 ) N ;
    - oz1 kahv_inv_1 + PLACED ( 0 0 ) N ;
END COMPONENTS
NETS 5 ;
    - PC1 ( PIN PC1 ) ( s1 PC ) + USE POWER ;
    - y ( s1 Y ) ( oz1 A ) + USE SIGNAL ;
    - y_n ( s1 Y_N ) ( oz0 A ) + USE SIGNAL ;
    - z ( oz0 Y ) + USE SIGNAL ;
    - z_n ( oz1 Y ) + USE SIGNAL ;
END NETS
END DESIGN
"""


def block_def(path, edit=lambda text: text):
    Path(path).write_text(edit(BLOCK_DEF))


def draw(path, which=("clock", "balance")):
    lib = Library()
    if "clock" in which:
        power_clock_cases(lib)
    if "balance" in which:
        balance_cases(lib)
    lib.write(path)
    return sorted(cell.name for cell in lib.layout.top_cells())


def stub_capacitance_ff(length_nm, width_nm=WIDTH):
    """Metal1 over field from the kit's Magic tech file (ihp-sg13g2-extract.tech, typical style):
    35.015 aF/um2 of area and 39.585 aF/um of perimeter to substrate."""
    length, width = length_nm / 1000, width_nm / 1000
    return (35.015 * length * width + 39.585 * 2 * (length + width)) / 1000


if __name__ == "__main__":
    draw(sys.argv[1])
