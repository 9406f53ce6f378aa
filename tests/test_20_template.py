import shutil

import klayout.db as db
import pytest

from layout import devices, template
from rules import table


def rules_with(tmp_path, name, value):
    """A copy of the rule table with one value changed."""
    path = tmp_path / "rules.csv"
    lines = table.TABLE.read_text().splitlines()
    changed = [",".join([name, value, *line.split(",")[2:]]) if line.startswith(name + ",") else line for line in lines]
    assert changed != lines
    path.write_text("\n".join(changed) + "\n")
    return table.load(path)


def activ(row):
    return db.Region(row.cell.begin_shapes_rec(row.layout.layer(*template.LAYERS["Activ"])))


def test_height_budget_leaves_wn_plus_wp():
    r = table.load()
    fixed = (r["ring.width"] + r["pSD.c1"] + r["pSD.j1"] + 2 * r["template.gate_contact_gap"] + 2 * r["ring.width"]
             + r["NW.f1"] + r["NW.e1"] + r["pSD.i1"] + r["pSD.d1"])
    assert fixed == pytest.approx(3.88)
    assert r["template.height"] - fixed == pytest.approx(r["template.wn"] + r["template.wp"])
    assert r["template.wn"] + r["template.wp"] == pytest.approx(1.16)


def test_bands():
    row = template.Row("bands", sites=4)
    assert (row.nmos_y, row.ptap_inner_y, row.nwell_y, row.ntap_inner_y, row.pmos_y) == (580, 1520, 2440, 3060, 3800)


@pytest.mark.parametrize("name,value,message", [
    ("template.nwell_y", "2.445", "height budget puts NWell"),
    ("template.nwell_y", "2.435", "height budget puts NWell"),
    ("template.wp", "0.665", "height budget ends at"),
    ("template.wp", "0.655", "height budget ends at"),
])
def test_budget_one_grid_off_fails(tmp_path, name, value, message):
    with pytest.raises(table.RuleError, match=message):
        template.Row("broken", sites=4, rules=rules_with(tmp_path, name, value))


def test_one_site_draws_solid_bands():
    row = template.Row("solid", sites=1)
    row.draw_template()
    bands = list(activ(row).merged().each())
    assert len(bands) == 2 and all(band.holes() == 0 for band in bands)


def test_two_sites_draw_closed_rings_with_legal_holes():
    r = table.load()
    row = template.Row("rings", sites=2)
    row.draw_template()
    rings = list(activ(row).merged().each())
    assert len(rings) == 2 and all(ring.holes() == 1 for ring in rings)
    hole = db.Polygon(list(rings[0].each_point_hole(0))).bbox()
    assert hole.width() >= r.nm("Act.b")
    assert hole.width() - 2 * r.nm("pSD.c1") >= r.nm("pSD.b")


def test_ring_sides_are_centred_on_the_cell_edges():
    row = template.Row("centred", sites=2)
    row.draw_template()
    box = activ(row).bbox()
    half = row.nm("ring.width") // 2
    assert (box.left, box.bottom, box.right, box.top) == (-half, -half, row.width + half, row.height + half)


def test_thick_oxide_reaches_past_every_edge():
    row = template.Row("tgo", sites=1)
    row.draw_template()
    tgo = db.Region(row.cell.begin_shapes_rec(row.layout.layer(*template.LAYERS["ThickGateOx"]))).bbox()
    reach = row.nm("template.tgo_overhang")
    assert (tgo.left, tgo.bottom, tgo.right, tgo.top) == (-reach, -reach, row.width + reach, row.height + reach)
    assert tgo.width() >= 860


def test_device_length_and_contacts():
    row = template.Row("devices", sites=4)
    assert devices.length(row) == 1130
    nmos = devices.mos(row, "nmos", 360, row.nmos_y, row.nm("template.wn"))
    pmos = devices.mos(row, "pmos", 360, row.pmos_y, row.nm("template.wp"))
    assert len(nmos.contact_ys) == 1 and len(pmos.contact_ys) == 2
    assert pmos.contact_ys[1] - pmos.contact_ys[0] == row.nm("Cnt.a") + row.nm("Cnt.b")

    # gate contacts in the gap, Cnt.e from the device and from the ring
    half = row.nm("Cnt.a") // 2
    assert nmos.gate_contact_y - half - (row.nmos_y + row.nm("template.wn")) == row.nm("Cnt.e")
    assert row.ptap_inner_y - (nmos.gate_contact_y + half) == row.nm("Cnt.e")
    assert row.pmos_y - (pmos.gate_contact_y + half) == row.nm("Cnt.e")
    assert pmos.gate_contact_y - half - (row.ntap_inner_y + row.nm("ring.width")) == row.nm("Cnt.e")
