"""kahv_pfal_and2_1: PFAL AND2 on PC with output clamps, Y = A & B, Y_N = !(A & B)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from layout import devices, pfal, template, wiring  # noqa: E402


def build(rules=None):
    row = template.Row("kahv_pfal_and2_1", sites=16, rules=rules)
    row.draw_template()
    nm = row.nm
    clamp, latch, function = nm("pfal.clamp_w"), nm("pfal.latch_w"), nm("pfal.function_w")

    # NMOS chain: PC [clamp] Y_N [A_N] PC [B_N] Y_N [latch] VSS [latch] Y [B] n1 [A] PC [clamp] Y
    # The series node n1 needs no contact.
    left = (row.width - devices.chain_length(row, 8)) // 2
    widths = [clamp, function, function, latch, latch, function, function, clamp]
    nmos = devices.chain(row, "nmos", left, widths, (row.nmos_y, row.nmos_y + nm("template.wn")), bare=(6,))
    x = nmos.terminals

    # latch, PMOS pair and PC bar
    at = pfal.latch(row, nmos, 6)

    # Y_N under the chain from its clamp, its end diffusion and the latch drain; Y likewise
    pfal.under(row, nmos, at, [1, 2, 6])
    pfal.under(row, nmos, at, [10, 15, 16])

    # every PC diffusion straight up to the PC wire
    pfal.pc_wire(row, at, [(x[k], pfal.contact_span(row, nmos, k)[0]) for k in (0, 4, 14)])

    # pins over free Metal2 tracks
    tracks = wiring.m2_tracks(row)
    pfal.output_pin(row, nmos, at, [1, 2], tracks[2], "Y_N")
    pfal.output_pin(row, nmos, at, [15, 16], tracks[-2], "Y")
    for k, track, name in ((3, tracks[3], "A_N"), (5, tracks[5], "B_N"), (11, tracks[10], "B"), (13, tracks[11], "A")):
        pfal.input_pin(row, nmos, at, k, track, name)
    return row


if __name__ == "__main__":
    build().write(sys.argv[1])
