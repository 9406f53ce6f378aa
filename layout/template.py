"""The 5.04 um guard-ringed thick-oxide row template, drawn with klayout.db in nm."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from rules import table  # noqa: E402

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.label": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.label": (10, 25),
    "Via1": (19, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "prBoundary": (189, 4),
}


class Row:
    """One row cell on the template: its layout, its width in sites and the heights of its bands."""

    def __init__(self, name, sites, rules=None):
        self.rules = rules or table.load()
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.name = name
        self.width = sites * self.nm("template.site_width")
        self.height = self.nm("template.height")
        self._bands()

    def nm(self, name):
        return self.rules.nm(name)

    def _bands(self):
        ring = self.nm("ring.width")
        gap = self.nm("template.gate_contact_gap")

        # NMOS band, bottom up
        self.nmos_y = ring // 2 + self.nm("pSD.c1") + self.nm("pSD.j1")
        self.ptap_inner_y = self.nmos_y + self.nm("template.wn") + gap
        nwell_y = self.ptap_inner_y + ring + self.nm("NW.f1")
        if nwell_y != self.nm("template.nwell_y"):
            raise table.RuleError(f"height budget puts NWell at {nwell_y} nm, table says template.nwell_y {self.nm('template.nwell_y')} nm")
        self.nwell_y = nwell_y

        # PMOS band
        self.ntap_inner_y = self.nwell_y + self.nm("NW.e1")
        self.pmos_y = self.ntap_inner_y + ring + gap
        top_ring = self.pmos_y + self.nm("template.wp") + self.nm("pSD.i1") + self.nm("pSD.d1")
        if top_ring != self.height - ring // 2:
            raise table.RuleError(f"height budget ends at {top_ring + ring // 2} nm, not at the row height {self.height} nm")
        if self.pmos_y - self.nwell_y < self.nm("NW.c1"):
            raise table.RuleError("PMOS Activ is too close to the NWell edge (NW.c1)")

    # Drawing

    def shapes(self, layer):
        return self.cell.shapes(self.layout.layer(*LAYERS[layer]))

    def box(self, layer, left, bottom, right, top):
        self.shapes(layer).insert(db.Box(left, bottom, right, top))

    def region(self, layer, region):
        self.shapes(layer).insert(region)

    def label(self, layer, text, x, y):
        self.shapes(layer).insert(db.Text(text, db.Trans(db.Point(x, y))))

    def contact(self, x, y):
        """A contact centred on (x, y)."""
        half = self.nm("Cnt.a") // 2
        self.box("Cont", x - half, y - half, x + half, y + half)

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))

    # Template

    def draw_template(self):
        """Boundary, ThickGateOx, NWell, both guard rings and both rails with their ring contacts."""
        width, height, ring = self.width, self.height, self.nm("ring.width")
        half = ring // 2

        self.box("prBoundary", 0, 0, width, height)

        # thick oxide over everything, past every edge
        tgo = self.nm("template.tgo_overhang")
        self.box("ThickGateOx", -tgo, -tgo, width + tgo, height + tgo)

        # NWell from its fixed height, enclosing the ntap ring
        reach = half + self.nm("NW.e1")
        self.box("NWell", -reach, self.nwell_y, width + reach, height + reach)

        # ptap ring around the NMOS band, ntap ring around the PMOS band
        ptap = self._ring(-half, self.ptap_inner_y + ring)
        ntap = self._ring(self.ntap_inner_y, height + half)
        self.region("Activ", ptap + ntap)
        self.region("pSD", ptap.sized(self.nm("pSD.c1")))

        # rails, contacted to the outer ring sides at every site centre
        rail = self.nm("template.rail_width") // 2
        self.box("Metal1", 0, -rail, width, rail)
        self.box("Metal1", 0, height - rail, width, height + rail)
        site = self.nm("template.site_width")
        for x in range(site // 2, width, site):
            self.contact(x, 0)
            self.contact(x, height)
        self.label("Metal1.label", "VSS", width // 2, 0)
        self.label("Metal1.label", "VDD", width // 2, height)

    def _ring(self, bottom, top):
        """A ring band from bottom to top whose sides are centred on the cell edges and on its own bottom and top."""
        ring, half = self.nm("ring.width"), self.nm("ring.width") // 2
        outer = db.Region(db.Box(-half, bottom, self.width + half, top))
        if self.width < self.nm("ring.solid_below_um"):
            return outer
        return outer - db.Region(db.Box(half, bottom + ring, self.width - half, top - ring))
