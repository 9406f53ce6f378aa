"""kahv_pfal_inv_1: PFAL inverter on PC with output clamps, Y = !A, Y_N = A."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from layout import devices, pfal, template, wiring  # noqa: E402
from layout.wiring import horizontal, vertical  # noqa: E402


def build(rules=None):
    row = template.Row("kahv_pfal_inv_1", sites=13, rules=rules)
    row.draw_template()
    nm = row.nm
    half = nm("M1.a") // 2
    clamp, latch, function = nm("pfal.clamp_w"), nm("pfal.latch_w"), nm("pfal.function_w")

    # NMOS chain: Y [clamp] PC [A] Y_N [latch] VSS [latch] Y [A_N] PC [clamp] Y_N
    left = (row.width - devices.chain_length(row, 6)) // 2
    widths = [clamp, function, latch, latch, function, clamp]
    nmos = devices.chain(row, "nmos", left, widths, (row.nmos_y, row.nmos_y + nm("template.wn")))
    x = nmos.terminals

    # latch, PMOS pair and PC bar over the middle
    at = pfal.latch(row, nmos, 4)

    # Y under the chain from the end diffusion and both Y gates, Y_N likewise
    pfal.under(row, nmos, at, [0, 1, 5])
    pfal.under(row, nmos, at, [7, 11, 12])

    # PC diffusions up, out past the pins and up to the PC wire
    for k, out in ((2, 1), (10, 11)):
        vertical(row, x[k], pfal.contact_span(row, nmos, k)[0], at.y_n + half)
        horizontal(row, min(x[out], x[k]) - half, max(x[out], x[k]) + half, at.y_n)
    pfal.pc_wire(row, at, [(x[1], at.y_n - half), (x[11], at.y_n - half)])

    # pins over free Metal2 tracks
    tracks = wiring.m2_tracks(row)
    pfal.output_pin(row, nmos, at, [0, 1], tracks[1], "Y")
    pfal.output_pin(row, nmos, at, [11, 12], tracks[-2], "Y_N")
    pfal.input_pin(row, nmos, at, 3, tracks[3], "A")
    pfal.input_pin(row, nmos, at, 9, tracks[-4], "A_N")
    return row


if __name__ == "__main__":
    build().write(sys.argv[1])
