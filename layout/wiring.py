"""Metal1 and Metal2 wires and Via1 stacks on the template, in nm."""


def line_width(row):
    return row.nm("M1.a")


def vertical(row, x, bottom, top, layer="Metal1"):
    half = line_width(row) // 2 if layer == "Metal1" else m2_width(row) // 2
    row.box(layer, x - half, bottom, x + half, top)


def horizontal(row, left, right, y):
    half = line_width(row) // 2
    row.box("Metal1", left, y - half, right, y + half)


def via_pad(row):
    """Metal1 around a Via1: (across, along) with the endcaps along the wire."""
    return row.nm("V1.a") + 2 * row.nm("V1.c"), row.nm("V1.a") + 2 * row.nm("V1.c1")


def m2_width(row):
    return max(row.nm("Mn.a"), row.nm("V1.a") + 2 * row.nm("Vn.c"))


def via1(row, x, y):
    """A Via1 at (x, y) with its Metal1 and Metal2 pads, both long in y."""
    half = row.nm("V1.a") // 2
    row.box("Via1", x - half, y - half, x + half, y + half)
    across, along = via_pad(row)
    row.box("Metal1", x - across // 2, y - along // 2, x + across // 2, y + along // 2)
    m2_along = row.nm("V1.a") + 2 * row.nm("Vn.c1")
    row.box("Metal2", x - m2_width(row) // 2, y - m2_along // 2, x + m2_width(row) // 2, y + m2_along // 2)


def m2_tracks(row):
    """Centres of the Metal2 tracks across the cell."""
    pitch = row.nm("template.site_width")
    return list(range(pitch // 2, row.width, pitch))
