"""Small layouts for the QA deck tests: each rule at its table value and one grid unit past it."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from layout.cells import kahv_fill_1, kahv_inv_1, kahv_tap  # noqa: E402
from layout.template import LAYERS  # noqa: E402
from rules import table  # noqa: E402

# where the kit's PCells put their names, such as TIE on an rf device's guard ring
TEXT = (63, 0)


class Library:
    def __init__(self, rules=None):
        self.rules = rules or table.load()
        self.layout = db.Layout()
        self.layout.dbu = 0.001

    def nm(self, name):
        return self.rules.nm(name)

    def cell(self, name):
        return self.layout.create_cell(name)

    def draw(self, cell, layer, shape):
        cell.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)

    def label(self, cell, layer, text, x, y):
        cell.shapes(self.layout.layer(*layer)).insert(db.Text(text, db.Trans(db.Point(x, y))))

    def write(self, path):
        self.layout.write(str(path))

    # A device in its ring

    def ringed(self, cell, kind, x=0, left=None, bottom=None, ring_gap=0, oxide_short=None, wrong_ring=False):
        """One MOS in a closed ring of its type, lower left corner of the ring at (x, 0).

        left is the Activ spacing from the device to the ring's inner edge across the row, bottom the
        gate's distance to the ring below it; both default to the table values. ring_gap cuts a slot
        that wide through the ring's left side. oxide_short pulls ThickGateOx back from the gate's
        left edge by that much; without it the whole unit is thick oxide.
        """
        nm = self.nm
        ring = nm("ring.width")
        left = nm("ring.diffusion_gap") if left is None else left
        bottom = nm("ring.gate_gap") if bottom is None else bottom
        source_drain = nm("Cnt.c") + nm("Cnt.a") + nm("Cnt.f")
        length = nm("Gat.a3")
        width = nm("template.wn") if kind == "n" else nm("template.wp")

        # device Activ, gate and end caps
        device = db.Box(x + ring + left, ring + bottom, x + ring + left + 2 * source_drain + length, ring + bottom + width)
        gate_left = device.left + source_drain
        gate = db.Box(gate_left, device.bottom, gate_left + length, device.top)
        outer = db.Box(x, 0, device.right + nm("ring.gate_gap") + ring, device.top + nm("ring.gate_gap") + ring)
        self.draw(cell, "Activ", device)
        self.draw(cell, "GatPoly", gate.enlarged(0, nm("Gat.c")))

        # the ring, with an optional slot through its left side
        band = db.Region(outer) - db.Region(outer.enlarged(-ring, -ring))
        if ring_gap:
            middle = outer.center().y
            band -= db.Region(db.Box(x, middle, x + ring, middle + ring_gap))
        self.draw(cell, "Activ", band)

        # implants and well: a p ring for an NMOS, an n ring in NWell for a PMOS
        ring_kind = "p" if (kind == "n") != wrong_ring else "n"
        if ring_kind == "p":
            self.draw(cell, "pSD", band.sized(nm("pSD.c1")))
        else:
            self.draw(cell, "NWell", outer.enlarged(nm("NW.e1"), nm("NW.e1")))
        if kind == "p":
            self.draw(cell, "pSD", device.enlarged(nm("pSD.c1"), nm("pSD.c1")))

        # tied to its rail through the bottom side
        half, strip = nm("Cnt.a") // 2, db.Box(outer.left, 0, outer.right, ring)
        centre = strip.center()
        self.draw(cell, "Cont", db.Box(centre.x - half, centre.y - half, centre.x + half, centre.y + half))
        self.draw(cell, "Metal1", strip)
        self.label(cell, LAYERS["Metal1.label"], "VSS" if ring_kind == "p" else "VDD", centre.x, centre.y)

        if oxide_short is None:
            self.draw(cell, "ThickGateOx", outer.enlarged(nm("template.tgo_overhang"), nm("template.tgo_overhang")))
        else:
            self.draw(cell, "ThickGateOx", db.Box(gate.left + oxide_short, outer.bottom, outer.right, outer.top))
        return outer

    # A tie band under a labelled Metal1 strip

    def tie(self, cell, kind, labels, contacted=True, via_to_metal2=False, text_layer=False):
        nm = self.nm
        ring, half = nm("ring.width"), nm("Cnt.a") // 2
        band = db.Box(0, 0, 4 * nm("template.site_width"), ring)
        self.draw(cell, "Activ", band)
        if kind == "p":
            self.draw(cell, "pSD", band.enlarged(nm("pSD.c1"), nm("pSD.c1")))
        else:
            self.draw(cell, "NWell", band.enlarged(nm("NW.e1"), nm("NW.e1")))
        self.draw(cell, "ThickGateOx", band.enlarged(nm("template.tgo_overhang"), nm("template.tgo_overhang")))
        centre = band.center()
        if contacted:
            self.draw(cell, "Cont", db.Box(centre.x - half, centre.y - half, centre.x + half, centre.y + half))
        strip = band.enlarged(0, nm("M1.c1"))
        self.draw(cell, "Metal1", strip)
        layer = TEXT if text_layer else LAYERS["Metal1.label"]
        if via_to_metal2:
            via = nm("V1.a") // 2
            self.draw(cell, "Via1", db.Box(centre.x - via, centre.y - via, centre.x + via, centre.y + via))
            self.draw(cell, "Metal2", strip)
            layer = LAYERS["Metal2.label"]
            self.draw(cell, "Metal1", db.Box(strip.left, strip.bottom, centre.x + via + nm("V1.c"), strip.top))
        for number, name in enumerate(labels):
            self.label(cell, layer, name, strip.left + (number + 1) * strip.width() // (len(labels) + 1), centre.y)


def rows(lib):
    """The project cells abutted in two rows, the lower one flipped onto the shared VSS rail."""
    masters = {}
    for generator in (kahv_inv_1, kahv_tap, kahv_fill_1):
        row = generator.build(lib.rules)
        master = lib.layout.create_cell(row.name)
        master.copy_tree(row.cell)
        masters[row.name] = (master, row.width)
    top = lib.cell("project_rows")
    for mirror, names in ((False, ["kahv_tap", "kahv_inv_1", "kahv_fill_1", "kahv_inv_1", "kahv_tap"]),
                          (True, ["kahv_fill_1", "kahv_inv_1", "kahv_tap", "kahv_inv_1", "kahv_inv_1"])):
        x = 0
        for name in names:
            master, width = masters[name]
            top.insert(db.CellInstArray(master.cell_index(), db.Trans(0, mirror, x, 0)))
            x += width


def draw(path, rules=None):
    """The case library: a cell per case, named for the rule and which side of its limit it lies."""
    lib = Library(rules)
    nm, grid = lib.nm, lib.nm("grid")

    # devices at the table values, both kinds
    for kind in "np":
        lib.ringed(lib.cell(f"{kind}mos_at"), kind)
        lib.ringed(lib.cell(f"{kind}mos_gate_gap_past"), kind, bottom=nm("ring.gate_gap") - grid)
        lib.ringed(lib.cell(f"{kind}mos_diffusion_gap_past"), kind, left=nm("ring.diffusion_gap") - grid)
        lib.ringed(lib.cell(f"{kind}mos_ring_gap"), kind, ring_gap=grid)
        lib.ringed(lib.cell(f"{kind}mos_wrong_ring"), kind, wrong_ring=True)

    # thick oxide: edge on the gate edge, then one grid unit short of it
    lib.ringed(lib.cell("oxide_at"), "n", oxide_short=0)
    lib.ringed(lib.cell("oxide_past"), "n", oxide_short=grid)

    # two findings of each spacing rule in one cell, the smaller on the left and then on the right
    small = {"left": nm("ring.diffusion_gap") - 10 * grid, "bottom": nm("ring.gate_gap") - 10 * grid}
    large = {"left": nm("ring.diffusion_gap") - grid, "bottom": nm("ring.gate_gap") - grid}
    for name, first, second in (("two_findings_small_left", small, large), ("two_findings_large_left", large, small)):
        cell = lib.cell(name)
        outer = lib.ringed(cell, "n", **first)
        lib.ringed(cell, "n", x=outer.right + 2 * outer.width(), **second)

    # a solid tie band with nothing inside is a tie, not an open ring
    lib.tie(lib.cell("solid_band"), "p", ["VSS"])

    # ring ties
    lib.tie(lib.cell("tie_ptap_vss"), "p", ["VSS"])
    lib.tie(lib.cell("tie_ntap_vdd"), "n", ["VDD"])
    lib.tie(lib.cell("tie_ptap_metal2_vss"), "p", ["VSS"], via_to_metal2=True)
    # The ring's net has no name, but a strip elsewhere keeps the cell labelled, since the runner
    # refuses a cell without any label.
    unlabelled = lib.cell("tie_ptap_unlabelled")
    lib.tie(unlabelled, "p", [])
    lib.draw(unlabelled, "Metal1", db.Box(0, 2000, 1000, 2160))
    lib.label(unlabelled, LAYERS["Metal1.label"], "A", 500, 2080)
    lib.tie(lib.cell("tie_ptap_signal"), "p", ["A"])
    lib.tie(lib.cell("tie_ptap_uncontacted"), "p", ["VSS"], contacted=False)
    lib.tie(lib.cell("tie_ptap_vdd"), "p", ["VDD"])
    lib.tie(lib.cell("tie_ntap_vss"), "n", ["VSS"])
    lib.tie(lib.cell("tie_ptap_both"), "p", ["VSS", "VDD"])
    lib.tie(lib.cell("tie_ptap_iovss"), "p", ["iovss"])
    lib.tie(lib.cell("tie_ntap_iovdd"), "n", ["iovdd"])
    lib.tie(lib.cell("tie_text_vss"), "p", ["VSS"], text_layer=True)
    lib.tie(lib.cell("tie_text_tie"), "p", ["TIE"], text_layer=True)

    # a tie whose only label sits in a subcell placed away from the origin and mirrored
    master = lib.cell("tie_ptap_vss_master")
    lib.tie(master, "p", ["VSS"])
    lib.cell("tie_in_subcell").insert(db.CellInstArray(master.cell_index(), db.Trans(db.Trans.M0, 20000, 7000)))

    rows(lib)

    lib.write(path)
    return sorted(cell.name for cell in lib.layout.top_cells())


def chip(path, rules=None):
    """A chip top over a block of two rows: a good cell at the table values and a bad one whose ring has a
    slot, placed twice, once turned. The scope tests pick either by name."""
    lib = Library(rules)
    grid = lib.nm("grid")
    good, bad = lib.cell("row_good"), lib.cell("row_bad")
    lib.ringed(good, "n")
    outer = lib.ringed(bad, "n", ring_gap=grid)
    block = lib.cell("block")
    block.insert(db.CellInstArray(good.cell_index(), db.Trans(0, 0)))
    block.insert(db.CellInstArray(bad.cell_index(), db.Trans(3 * outer.width(), 0)))
    block.insert(db.CellInstArray(bad.cell_index(), db.Trans(db.Trans.R180, 9 * outer.width(), 3 * outer.height())))
    top = lib.cell("chip")
    top.insert(db.CellInstArray(block.cell_index(), db.Trans(10000, 20000)))
    lib.label(top, LAYERS["Metal1.label"], "chip", 0, 0)
    lib.write(path)
    return outer


def draw_empty(path, with_cell=True):
    """A layout with one empty top cell, or with no cell at all."""
    layout = db.Layout()
    layout.dbu = 0.001
    if with_cell:
        layout.create_cell("empty")
    layout.write(str(path))


if __name__ == "__main__":
    draw(sys.argv[1])
