"""kahv_tap: a column of contacts over the whole height of both ring bands, strapped to the rails."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from layout import template  # noqa: E402


def spread(row, start, end):
    """Contact centres from start to end, as many as Cnt.b allows, evenly apart on the grid."""
    pitch, grid = row.nm("Cnt.a") + row.nm("Cnt.b"), row.nm("grid")
    count = (end - start) // pitch + 1
    return [start + (k * (end - start) // (count - 1)) // grid * grid for k in range(count)]


def build(rules=None):
    row = template.Row("kahv_tap", sites=1, rules=rules)
    row.draw_template()
    nm = row.nm
    x, half = row.width // 2, nm("Cnt.a") // 2

    # contacts spread evenly from each rail to the far side of its band, which they contact too
    ptap_top = row.ptap_inner_y + nm("ring.width") - nm("Cnt.c") - half
    ntap_bottom = row.ntap_inner_y + nm("Cnt.c") + half
    ptap = spread(row, 0, ptap_top)
    ntap = [row.height - y for y in spread(row, 0, row.height - ntap_bottom)]
    for y in ptap[1:] + ntap[1:]:
        row.contact(x, y)
    row.box("Metal1", x - half, 0, x + half, ptap[-1] + half + nm("M1.c1"))
    row.box("Metal1", x - half, ntap[-1] - half - nm("M1.c1"), x + half, row.height)
    return row


if __name__ == "__main__":
    build().write(sys.argv[1])
