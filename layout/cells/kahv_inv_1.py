"""kahv_inv_1: static inverter, Y = !A."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from layout import devices, template  # noqa: E402


def build(rules=None):
    row = template.Row("kahv_inv_1", sites=4, rules=rules)
    row.draw_template()
    nm = row.nm
    half_contact, cap = nm("Cnt.a") // 2, nm("M1.c1")
    track = nm("template.site_width")

    # devices, the narrow NMOS against its gate-contact side of the band
    left = nm("ring.width") // 2 + nm("ring.diffusion_gap")
    nmos_top = row.nmos_y + nm("template.wn")
    nmos = devices.mos(row, "nmos", left, nmos_top - nm("inv.wn"), nm("inv.wn"))
    pmos = devices.mos(row, "pmos", left, row.pmos_y, nm("template.wp"))

    # sources to the rails
    nmos_source_top = nmos.contact_ys[-1] + half_contact + cap
    pmos_source_bottom = pmos.contact_ys[0] - half_contact - cap
    row.box("Metal1", nmos.source_x - half_contact, 0, nmos.source_x + half_contact, nmos_source_top)
    row.box("Metal1", pmos.source_x - half_contact, pmos_source_bottom, pmos.source_x + half_contact, row.height)

    # Between the bands the pins widen over a Metal2 track each (A at the second site, Y at the
    # fourth), so a router can drop a Via1 on the track. They stay M1.b clear of the source wires.
    via = nm("V1.a") // 2 + nm("V1.c")
    wide_bottom, wide_top = nmos_source_top + nm("M1.b"), pmos_source_bottom - nm("M1.b")

    # input A joins both gate contacts
    a_bottom, a_top = nmos.gate_contact_y - half_contact - cap, pmos.gate_contact_y + half_contact + cap
    row.box("Metal1", nmos.gate_x - half_contact, a_bottom, nmos.gate_x + half_contact, a_top)
    row.box("Metal1", track + track // 2 - via, max(a_bottom, wide_bottom), nmos.gate_x + half_contact, min(a_top, wide_top))
    row.label("Metal1.label", "A", nmos.gate_x, (a_bottom + a_top) // 2)

    # output Y joins the drains
    y_bottom, y_top = nmos.contact_ys[0] - half_contact - cap, pmos.contact_ys[-1] + half_contact + cap
    row.box("Metal1", nmos.drain_x - half_contact, y_bottom, nmos.drain_x + half_contact, y_top)
    row.box("Metal1", nmos.drain_x - half_contact, max(a_bottom, wide_bottom), 3 * track + track // 2 + via, min(a_top, wide_top))
    row.label("Metal1.label", "Y", nmos.drain_x, (y_bottom + y_top) // 2)
    return row


if __name__ == "__main__":
    build().write(sys.argv[1])
