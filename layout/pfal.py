"""What every PFAL cell shares: its latch with the PMOS pair, the PC bar and wire, and its pins.

The NMOS chain of a PFAL cell has the latch in it as Y_N [Y] VSS [Y_N] Y. The PMOS pair sits over
those five terminals as Y_N [Y] PC [Y_N] Y, so each latch terminal runs straight up to its PMOS
twin. Y and Y_N are joined across the latch one wire level apart, each hopping the other's column
on Metal2. Everything of PC that is not the bar runs on one wire above the PMOS pair.
"""

from dataclasses import dataclass

from layout import devices
from layout.wiring import horizontal, vertical, via1, via_pad


@dataclass
class Levels:
    low: int
    y: int
    y_n: int
    jump: int
    top: int
    pin: int


def levels(row, nmos, pmos):
    """Wire heights, bottom up: under the chain, the Y and Y_N crossings, the Metal2 hop, pins, PC."""
    nm = row.nm
    half, space = nm("M1.a") // 2, nm("M1.b")
    along = via_pad(row)[1]
    low = nm("template.rail_width") // 2 + space + half
    y = nmos.gate_contact_y + along // 2 + space + half
    y_n = y + half + space + along // 2
    jump = y_n + half + space + along // 2
    top = pmos.contact_ys[0][-1] + nm("Cnt.a") // 2 + nm("M1.c1") + space + half
    return Levels(low, y, y_n, jump, top, y_n + half + space)


def contact_span(row, chain, k):
    """Bottom and top of the Metal1 that covers the contacts of terminal k, with its endcaps."""
    reach = row.nm("Cnt.a") // 2 + row.nm("M1.c1")
    ys = chain.contact_ys[k // 2] if k % 2 == 0 else [chain.gate_contact_y]
    return ys[0] - reach, ys[-1] + reach


def latch(row, nmos, first):
    """PMOS pair, latch columns and crossing, the VSS strap and the PC bar, over terminals first to first + 4."""
    nm = row.nm
    half = nm("M1.a") // 2
    x = nmos.terminals[first:first + 5]
    wp = nm("template.wp")
    pmos = devices.chain(row, "pmos", x[0] - nm("Cnt.c") - nm("Cnt.a") // 2, [wp, wp], (row.pmos_y, row.pmos_y + wp), single=True)
    assert pmos.terminals == x
    at = levels(row, nmos, pmos)
    gate_top = contact_span(row, pmos, 1)[1]
    drain_top = contact_span(row, pmos, 0)[1]

    # latch source to VSS
    vertical(row, x[2], 0, contact_span(row, nmos, first + 2)[1])

    # drains up to the PMOS drains
    for k in (0, 4):
        vertical(row, x[k], contact_span(row, nmos, first + k)[0], drain_top)

    # Both latch gates reach down over their channels as far as the drains' wires, which gives the
    # Y_N gate's via pad its Metal1 area and keeps the two gates alike.
    drain_bottom = contact_span(row, nmos, first)[0]
    for k in (1, 3):
        vertical(row, x[k], drain_bottom, nmos.gate_contact_y)

    # Y joins at its level and hops the Y_N wire above it
    vertical(row, x[1], nmos.gate_contact_y, at.y)
    via1(row, x[1], at.y)
    vertical(row, x[1], at.y, at.jump, "Metal2")
    via1(row, x[1], at.jump)
    vertical(row, x[1], at.jump, gate_top)
    horizontal(row, x[1] - half, x[4] + half, at.y)

    # Y_N hops the Y wire from its gate, then joins one level up
    via1(row, x[3], nmos.gate_contact_y)
    vertical(row, x[3], nmos.gate_contact_y, at.y_n, "Metal2")
    via1(row, x[3], at.y_n)
    vertical(row, x[3], at.y_n, gate_top)
    horizontal(row, x[0] - half, x[3] + half, at.y_n)

    # PMOS source up to the PC wire and down to the bar
    vertical(row, x[2], pmos.gate_contact_y - via_pad(row)[1] // 2, at.top + half)
    via1(row, x[2], pmos.gate_contact_y)
    bar(row, x[2])
    return at


def bar(row, x):
    """The PC pin: a Metal2 bar that every Metal3 strap height of a block row crosses with a Via2 pad."""
    nm = row.nm
    reach = nm("Vn.a") // 2 + nm("Vn.c1")
    pitch = nm("template.track_pitch")
    bottom, top = 3 * pitch - reach, 9 * pitch + reach
    vertical(row, x, bottom, top, "Metal2")
    row.label("Metal2.label", "PC", x, (bottom + top) // 2)


def under(row, nmos, at, ks):
    """A wire under the chain that joins terminals ks from below."""
    half = row.nm("M1.a") // 2
    xs = [nmos.terminals[k] for k in ks]
    horizontal(row, min(xs) - half, max(xs) + half, at.low)
    for k, x in zip(ks, xs):
        vertical(row, x, at.low - half, contact_span(row, nmos, k)[1])


def pc_wire(row, at, drops):
    """The PC wire over the PMOS pair, and a wire down from it to each (x, bottom) of drops."""
    half = row.nm("M1.a") // 2
    xs = [x for x, _ in drops]
    horizontal(row, min(xs) - half, max(xs) + half, at.top)
    for x, bottom in drops:
        vertical(row, x, bottom, at.top + half)


def output_pin(row, nmos, at, ks, track, name):
    """An output pin over a Metal2 track: the end diffusion and its clamp gate merged up to the Y level."""
    half = row.nm("M1.a") // 2
    xs = [nmos.terminals[k] for k in ks]
    bottom = min(nmos.contact_ys[k // 2][0] if k % 2 == 0 else nmos.gate_contact_y for k in ks)
    row.box("Metal1", min(xs) - half, bottom, max(xs) + half, at.y + half)
    row.label("Metal1.label", name, track, at.y + half - via_pad(row)[1] // 2)


def input_pin(row, nmos, at, k, track, name):
    """An input pin: the gate's wire up to the pin level and a landing over a Metal2 track."""
    half = row.nm("M1.a") // 2
    across, along = via_pad(row)
    x = nmos.terminals[k]
    vertical(row, x, contact_span(row, nmos, k)[0], at.pin + along)
    row.box("Metal1", min(track - across // 2, x - half), at.pin, max(track + across // 2, x + half), at.pin + along)
    row.label("Metal1.label", name, track, at.pin + along // 2)
