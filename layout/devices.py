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


@dataclass
class Chain:
    terminals: list
    contact_ys: list
    gate_contact_y: int
    left: int
    right: int


def pitch(row):
    """Centre to centre of a gate and the diffusion beside it in a chain."""
    return (row.nm("Cnt.f") * 2 + row.nm("Cnt.a") + row.nm("Gat.a3")) // 2


def chain_length(row, gates):
    shared = 2 * row.nm("Cnt.f") + row.nm("Cnt.a")
    return 2 * sd_length(row) + gates * row.nm("Gat.a3") + (gates - 1) * shared


def chain(row, kind, left, widths, band, single=False, bare=()):
    """Draw devices that share their diffusions, left to right, and return where the terminals are.

    widths gives each gate's width. A narrower device lies against the gate-contact side of the band.
    In a diffusion between a narrow and a wide device, the wide band reaches Act.c back from the wide
    gate and no further, so the step in the Activ edge keeps clear of both gates and of the contact.
    terminals are the x centres of diffusion, gate, diffusion, ... single keeps one contact per diffusion,
    and the diffusions counted in bare (0 for the first) get none, as between series devices.
    """
    nm = row.nm
    gate_length, half = nm("Gat.a3"), nm("Cnt.a") // 2
    step = pitch(row)
    bottom, top = band
    full = max(widths)

    def rows_of(width):
        # contacts across a diffusion of that width, against the gate-contact side
        if kind == "nmos":
            low, high = top - width, top
        else:
            low, high = bottom, bottom + width
        spacing = nm("Cnt.a") + nm("Cnt.b")
        count = 1 if single else (width - 2 * nm("Cnt.c") - nm("Cnt.a")) // spacing + 1
        first = low + (width - (count - 1) * spacing) // 2
        return low, high, [first + n * spacing for n in range(count)]

    first = left + nm("Cnt.c") + half
    terminals = [first + k * step for k in range(2 * len(widths) + 1)]
    right = left + chain_length(row, len(widths))
    contact_ys = []

    for k, x in enumerate(terminals[::2]):
        neighbours = [widths[i] for i in (k - 1, k) if 0 <= i < len(widths)]
        narrow, wide = min(neighbours), max(neighbours)
        low, high, ys = rows_of(narrow)
        contact_ys.append(ys)
        start = left if k == 0 else x - step + gate_length // 2
        stop = right if k == len(widths) else x + step - gate_length // 2
        row.box("Activ", start, low, stop, high)
        if wide != narrow:
            # the wider device's side of the diffusion, clear of the contact
            wide_low, wide_high, _ = rows_of(wide)
            if widths[k - 1] == wide:
                row.box("Activ", start, wide_low, start + nm("Act.c"), wide_high)
            else:
                row.box("Activ", stop - nm("Act.c"), wide_low, stop, wide_high)
        for y in ([] if k in bare else ys):
            row.contact(x, y)

    gap = nm("template.gate_contact_gap")
    if kind == "nmos":
        pad_bottom, pad_top = top + nm("Gat.d"), top + gap - nm("Gat.d")
    else:
        pad_bottom, pad_top = bottom - gap + nm("Gat.d"), bottom - nm("Gat.d")
    gate_contact_y = (pad_bottom + pad_top) // 2
    for width, x in zip(widths, terminals[1::2]):
        low, high, _ = rows_of(width)
        row.box("Activ", x - gate_length // 2, low, x + gate_length // 2, high)
        if kind == "nmos":
            row.box("GatPoly", x - gate_length // 2, low - nm("Gat.c"), x + gate_length // 2, pad_top)
        else:
            row.box("GatPoly", x - gate_length // 2, pad_bottom, x + gate_length // 2, high + nm("Gat.c"))
        row.contact(x, gate_contact_y)

    if kind == "pmos":
        row.box("pSD", left - nm("pSD.c"), bottom - nm("pSD.i1"), right + nm("pSD.c"), top + nm("pSD.i1"))
    return Chain(terminals, contact_ys, gate_contact_y, left, right)
