"""Thick-oxide transistors with straight gates, contacted beyond the end cap in the gate-contact gap."""

from dataclasses import dataclass


@dataclass
class Device:
    source_x: int
    drain_x: int
    gate_x: int
    contact_ys: list
    gate_contact_y: int
    left: int
    right: int


def sd_length(row):
    """Activ from its end to the gate: one contact with its spacings."""
    return row.nm("Cnt.c") + row.nm("Cnt.a") + row.nm("Cnt.f")


def length(row):
    return 2 * sd_length(row) + row.nm("Gat.a3")


def mos(row, kind, left, bottom, width, gate_contact_x=None):
    """Draw a sg13_hv_nmos or sg13_hv_pmos with its source on the left and return where its terminals are.

    The NMOS gate is contacted in the gap above its Activ and the PMOS gate in the gap below, so both
    gate contacts sit between the two bands.
    """
    gate_length, sd, gap = row.nm("Gat.a3"), sd_length(row), row.nm("template.gate_contact_gap")
    right, top = left + length(row), bottom + width
    row.box("Activ", left, bottom, right, top)

    # contacts on source and drain
    pitch, inner = row.nm("Cnt.a") + row.nm("Cnt.b"), width - 2 * row.nm("Cnt.c")
    count = (inner - row.nm("Cnt.a")) // pitch + 1
    first = bottom + (width - (count - 1) * pitch) // 2
    contact_ys = [first + n * pitch for n in range(count)]
    source_x = left + row.nm("Cnt.c") + row.nm("Cnt.a") // 2
    drain_x = right - row.nm("Cnt.c") - row.nm("Cnt.a") // 2
    for y in contact_ys:
        row.contact(source_x, y)
        row.contact(drain_x, y)

    # straight gate with its end cap on one side and its contact pad in the gap on the other
    gate_left, gate_right = left + sd, left + sd + gate_length
    gate_x = (gate_left + gate_right) // 2
    contact_x = gate_x if gate_contact_x is None else gate_contact_x
    pad = row.nm("Cnt.d") + row.nm("Cnt.a") // 2
    if kind == "nmos":
        pad_bottom, pad_top = top + row.nm("Gat.d"), top + gap - row.nm("Gat.d")
        row.box("GatPoly", gate_left, bottom - row.nm("Gat.c"), gate_right, pad_top)
    else:
        pad_bottom, pad_top = bottom - gap + row.nm("Gat.d"), bottom - row.nm("Gat.d")
        row.box("GatPoly", gate_left, pad_bottom, gate_right, top + row.nm("Gat.c"))
    row.box("GatPoly", min(gate_left, contact_x - pad), pad_bottom, max(gate_right, contact_x + pad), pad_top)
    gate_contact_y = (pad_bottom + pad_top) // 2
    row.contact(contact_x, gate_contact_y)

    if kind == "pmos":
        row.box("pSD", left - row.nm("pSD.c"), bottom - row.nm("pSD.i1"), right + row.nm("pSD.c"), top + row.nm("pSD.i1"))

    return Device(source_x, drain_x, contact_x, contact_ys, gate_contact_y, left, right)
