# Row template

Every kahv cell sits on one 5.04 um row of 12 Metal1 tracks at 0.42 um. The site, `kahv_site`, is 0.48 um wide, which is also the Metal2 track pitch. Rows alternate R0 and MX and share their rails, so two NWells meet across every VDD rail and two p-wells across every VSS rail. VSS runs along the bottom edge and VDD along the top edge, both on Metal1 and centred on the edge.

The whole cell is thick oxide. ThickGateOx covers the cell and reaches `template.tgo_overhang` beyond every edge, so it merges with the neighbours' and a one-site cell still meets TGO.f on its own. Two guard rings close the device bands. A ptap ring (P+ Activ in pSD) surrounds the NMOS band and an ntap ring (N+ Activ in NWell) surrounds the PMOS band. Their outer sides run under the rails and are contacted to them at every site centre, and their left and right sides are centred on the cell edges, so abutted cells share a side and a row becomes a ladder of closed rings. A ring is one piece of Activ, so it is tied wherever its outer side is. Cells narrower than `ring.solid_below_um` (`kahv_fill_1`, `kahv_tap`) draw each band as solid Activ, since a hole there would break Act.b and pSD.b.

## Height budget

The table runs from the bottom edge up. Each line is one row of `rules/kahv_rules.csv`. The generators compute the band positions from the same rows (`layout/template.py`) and refuse a table whose sum misses the row height or moves `template.nwell_y`.

| From the bottom edge | Table row | um | Reaches |
|---|---|---|---|
| Half of the ptap ring's outer side | `ring.width` / 2 | 0.15 | 0.15 |
| Ring pSD past its Activ | `pSD.c1` | 0.03 | 0.18 |
| pSD to the NMOS gate | `pSD.j1` | 0.40 | 0.58 |
| NMOS Activ | `template.wn` | 0.50 | 1.08 |
| NMOS gate contact | `template.gate_contact_gap` | 0.44 | 1.52 |
| Inner ptap side | `ring.width` | 0.30 | 1.82 |
| NWell to the ptap ring | `NW.f1` | 0.62 | 2.44 (`template.nwell_y`) |
| NWell past the ntap ring | `NW.e1` | 0.62 | 3.06 |
| Inner ntap side | `ring.width` | 0.30 | 3.36 |
| PMOS gate contact | `template.gate_contact_gap` | 0.44 | 3.80 |
| PMOS Activ | `template.wp` | 0.66 | 4.46 |
| PMOS pSD past its gate | `pSD.i1` | 0.40 | 4.86 |
| pSD to the ntap ring | `pSD.d1` | 0.03 | 4.89 |
| Half of the ntap ring's outer side | `ring.width` / 2 | 0.15 | 5.04 |

Without the two device rows the budget is 3.88 um, so Wn + Wp is at most 1.16 um. We split it into an NMOS band of 0.50 um and a PMOS band of 0.66 um. A cell may draw narrower devices in the same bands, against the side where their gate contacts sit, and wider ones are built from parallel fingers along the row. If the kit's DRC finds a rule we missed, the template is mended and this table updated, never the cell height.

The gate-contact gap is Cnt.e + Cnt.a + Cnt.e. A straight gate is contacted beyond its end cap, and poly never crosses a ring side, so the pad's poly is exactly 2 Cnt.d + Cnt.a tall and sits Gat.d from the device and from the ring. The NMOS is contacted in the gap above it and the PMOS in the gap below it, so both gate contacts face the middle of the cell, where the input's Metal1 joins them.

NWell starts at `template.nwell_y` in every cell and runs to NW.e1 past the ntap ring's outer edge, which is 0.77 um beyond the top, left and right edges. Neighbouring NWells therefore merge in a row and across a VDD rail.

## Widths

Across the cell the devices keep `ring.diffusion_gap` (pSD.c1 + pSD.d, 0.21 um) from the ring's inner edge. The PMOS pSD then lies pSD.c past its Activ and pSD.d1 from the ntap ring, which is the same 0.21 um. The gate keeps `ring.gate_gap` from the ring on every side. A contacted device is Cnt.c + Cnt.a + Cnt.f + L + Cnt.f + Cnt.a + Cnt.c = 1.13 um long.

| Across `kahv_inv_1` | um |
|---|---|
| Half ring side, left | 0.15 |
| `ring.diffusion_gap` | 0.21 |
| Device | 1.13 |
| `ring.diffusion_gap`, least | 0.21 |
| Half ring side, right | 0.15 |
| Sum | 1.85 |

`kahv_inv_1` is therefore 4 sites (1.92 um) wide, with 0.07 um to spare on the right. The pins widen between the bands: A reaches over the Metal2 track at x = 0.72 um and Y over the track at x = 1.68 um, each with a Via1 landing and its Metal1 enclosure, and both stay M1.b clear of the source wires. The landing's outer edge is the pin's edge, with nothing to spare, and `tests/test_50_lef.py` holds both edges in the committed LEF.

The inverter also reads power-clocked outputs in the central block, so its switching point must lie above the highest 0 of 1.32 V at both corners. Its NMOS is the narrowest contacted device (`inv.wn`, 0.30 um), which puts the switching point of the extracted cell at 1.517 V (typical) and 1.410 V (slow), from `signoff sim signoff/kahv.toml reader_threshold`. With an NMOS of 0.50 um it switched at 1.391 and 1.310 V.

## Cells

| Cell | Sites | Contents |
|---|---|---|
| `kahv_inv_1` | 4 | One `sg13_hv_nmos` (W 0.30 um, `inv.wn`) and one `sg13_hv_pmos` (W 0.66 um), L 0.45 um |
| `kahv_tap` | 1 | Solid ring bands with a column of contacts from each rail across its whole band, including the inner ring side |
| `kahv_fill_1` | 1 | Rails, solid ring bands, NWell and ThickGateOx |
| `kahv_pfal_inv_1` | 13 | Six `sg13_hv_nmos` in one chain (two clamps of W 0.50 um, the latch pair and the function pair of W 0.30 um) and two `sg13_hv_pmos` (W 0.66 um) |
| `kahv_pfal_and2_1` | 16 | Eight `sg13_hv_nmos` in one chain (two clamps of W 0.50 um, the latch pair and four function devices of W 0.30 um) and two `sg13_hv_pmos` (W 0.66 um) |

## PFAL cells

A PFAL cell puts all its NMOS in one diffusion chain across the NMOS band, with the latch in the middle as Y_N [Y] VSS [Y_N] Y. The chain's pitch is one contacted diffusion plus one gate, 0.83 um, so the inverter's six gates take 5.28 um and the AND2's eight 6.94 um. With `ring.diffusion_gap` and half a ring side at each end that gives 13 sites (6.24 um) and 16 sites (7.68 um, 0.02 um to spare). The widths come from the energy study (`pfal.clamp_w`, `pfal.latch_w` and `pfal.function_w`), so the clamps are wider than the devices beside them. A narrower device lies against the gate-contact side of the band. In the diffusion between a narrower and a wider device, the wide part reaches back only Act.c (0.23 um) from the wider gate, so the step in the Activ edge keeps clear of both gates and of the contact.

The PMOS pair sits over the latch as Y_N [Y] PC [Y_N] Y, so each latch terminal runs straight up to its PMOS twin. Y and Y_N cross once, one wire level apart, and each hops the other's column on a short Metal2 wire. The latch source runs down to VSS. In the inverter the clamps sit at the two ends of the chain, the wires under the chain join each output's clamp gate and end diffusion to the latch terminal of the same net on that side, and every PC diffusion runs up to one Metal1 wire above the PMOS pair, which the PMOS source joins. The source also drops a Via1 onto the PC pin, a Metal2 bar over the middle of the cell from 1.115 to 3.925 um that covers the Via2 pad at each of the four Metal3 strap heights (1.26 to 3.78 um, Via2 0.19 um with a 0.05 um endcap).

The AND2 has three devices between PC and Y_N (A_N, B_N and the Y_N clamp), and on Y's side the Y clamp and the series pair. Its chain is PC [B_N] Y_N [A_N] PC [clamp] Y_N [latch] VSS [latch] Y [clamp] PC [A] n1 [B] Y, so every gate faces its partner across the latch and each output's pin is its clamp gate merged with its latch drain. An odd number of devices meets at PC and at Y, so one chain must end on PC at one side and on Y at the other. The two halves therefore differ at their ends, where PC and Y swap, and next to them, where Y_N and the series node n1 swap. PC's end diffusion is joined to its neighbour by a wire under the chain, and each output's end diffusion to its latch drain by a Metal2 wire over the contacts, which reaches the end of the chain on both sides. n1 has a contact and the same Metal1 as Y_N's end diffusion, so A and B see what A_N and B_N see. Only the PC diffusions next to the clamps run up to the PC wire.

What the mirror cannot give is trimmed with three short wires, so that the figures of the balance deck (QA decks, section Dual-rail balance) stay well inside their limits.

- The PC wire under the chain also runs on Y's side, past Y's end diffusion and up beside it to the top of Y's via pad. Without it Y_N couples about 0.07 fF more to PC than Y does, because Y_N's end diffusion lies between two PC diffusions.
- Y's end diffusion runs up to the height of the gate contacts, which its Metal1 needs for M1.d, and PC's end diffusion does the same so that B and B_N stay equal.
- Y_N's end diffusion and n1 run up to the top of the gate contacts' Metal1. This gives Y_N the 0.09 fF that its total lacks against Y.

| Pin | Inverter track x (um) | AND2 track x (um) |
|---|---|---|
| Y | 0.72 | 5.04 |
| Y_N | 5.52 | 2.64 |
| A | 1.68 | 6.00 |
| A_N | 4.56 | 1.68 |
| B | | 6.48 |
| B_N | | 1.20 |
| PC (Metal2) | 3.12 | 3.84 |

Each signal pin holds a Via1 landing centred on the Metal2 track given, M1.b clear of every other net, and that track is free of the cell's own Metal2 from the landing to one cell edge (`tests/test_40_cells.py`). The AND2's PC bar lies half a track off the grid, because the latch sits where the chain puts it.

## Layers

| Layer | GDS | Use |
|---|---|---|
| Activ | 1/0 | Devices and rings |
| GatPoly | 5/0 | Gates and their pads |
| Cont | 6/0 | Contacts |
| Metal1 | 8/0, label 8/25 | Rails, wiring and pins |
| Via1 | 19/0 | Metal1 to Metal2 in the PFAL cells |
| Metal2 | 10/0, label 10/25 | The PC pin, the latch's crossing and the AND2's end-diffusion links |
| pSD | 14/0 | P+ implant |
| NWell | 31/0 | PMOS band |
| ThickGateOx | 44/0 | The whole cell |
| prBoundary | 189/4 | Cell outline, read by the LEF writer |
