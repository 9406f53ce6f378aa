"""kahv_pfal_and2_1: PFAL AND2 on PC with output clamps, Y = A & B, Y_N = !(A & B)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from layout import devices, pfal, template, wiring  # noqa: E402
from layout.wiring import horizontal, vertical, via1, via_pad  # noqa: E402


def build(rules=None):
    row = template.Row("kahv_pfal_and2_1", sites=16, rules=rules)
    row.draw_template()
    nm = row.nm
    half, space = nm("M1.a") // 2, nm("M1.b")
    across, along = via_pad(row)
    clamp, latch, function = nm("pfal.clamp_w"), nm("pfal.latch_w"), nm("pfal.function_w")

    # NMOS chain: PC [B_N] Y_N [A_N] PC [clamp] Y_N [latch] VSS [latch] Y [clamp] PC [A] n1 [B] Y
    # Each gate faces its partner across the latch. The two ends (PC and Y) and the diffusions next
    # to them (Y_N and the series node n1) are the only places where the halves differ.
    left = (row.width - devices.chain_length(row, 8)) // 2
    widths = [function, function, clamp, latch, latch, clamp, function, function]
    nmos = devices.chain(row, "nmos", left, widths, (row.nmos_y, row.nmos_y + nm("template.wn")))
    x = nmos.terminals

    def span(k):
        return pfal.contact_span(row, nmos, k)

    # latch, PMOS pair and PC bar
    at = pfal.latch(row, nmos, 6)

    # PC end diffusion to its neighbour under the chain
    pfal.under(row, nmos, at, [0, 4])

    # The same wire on the Y side, out past Y's end diffusion and up beside it to the top of Y's via
    # pad. Y_N lies between two PC diffusions and Y between n1 and the cell edge, so without this
    # column Y_N couples about 0.07 fF more to PC than Y does.
    link = nmos.contact_ys[1][0]
    edge = x[16] + half + space + half
    horizontal(row, x[12] - half, edge + half, at.low)
    vertical(row, x[12], at.low - half, span(12)[1])
    vertical(row, edge, at.low - half, link + along // 2)

    # Y_N and Y end diffusions to their latch drains on Metal2 over the contacts. Both pads stand
    # inward from the diffusion's wire, which leaves room for the PC column beside Y's.
    m2 = wiring.m2_width(row) // 2
    for pad, drain, reach in ((x[2] - half + across // 2, x[6], x[0]), (x[16] + half - across // 2, x[10], x[16])):
        via1(row, pad, link)
        via1(row, drain, link)
        row.box("Metal2", min(reach, drain) - m2, link - m2, max(reach, drain) + m2, link + m2)

    # n1 mirrors Y_N's end diffusion, pad included, so A and B see what A_N and B_N see
    pad = x[14] + half - across // 2
    row.box("Metal1", pad - across // 2, link - along // 2, pad + across // 2, link + along // 2)

    # Y's end wire runs up to the gate contacts to meet M1.d, and PC's matches it for B and B_N.
    # Y_N's and n1's run up to the top of the gate contacts' metal, which brings Y_N's total to Y's.
    for k in (0, 16):
        vertical(row, x[k], span(k)[0], nmos.gate_contact_y)
    for k in (2, 14):
        vertical(row, x[k], span(k)[0], span(1)[1])

    # PC diffusions next to the clamps straight up to the PC wire
    pfal.pc_wire(row, at, [(x[k], span(k)[0]) for k in (4, 12)])

    # pins over free Metal2 tracks
    tracks = wiring.m2_tracks(row)
    pfal.output_pin(row, nmos, at, [5, 6], tracks[5], "Y_N")
    pfal.output_pin(row, nmos, at, [10, 11], tracks[10], "Y")
    for k, track, name in ((1, tracks[2], "B_N"), (3, tracks[3], "A_N"), (13, tracks[12], "A"), (15, tracks[13], "B")):
        pfal.input_pin(row, nmos, at, k, track, name)
    return row


if __name__ == "__main__":
    build().write(sys.argv[1])
