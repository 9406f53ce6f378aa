# Central block

`block/central.v` strings the central cells into a four-phase pipeline. Static `kahv_inv_1` buffers make the dual-rail pairs of the inputs a and b, a `kahv_pfal_and2_1` on PC0, two `kahv_pfal_inv_1` on PC1 and PC2 and a `kahv_pfal_and2_1` on PC3 follow in turn, and two `kahv_inv_1` read the last pair. Taps and fillers are placed by the flow. Inputs may change only while PC0 is low.

`make block` runs `openroad -exit block/flow.tcl` on the committed LEF and Liberty views and `block/stream.py`, which merges the cells' own GDS into the routed layout with KLayout's DEF reader. The block has four `kahv_site` rows in a 23.04 um wide core, with a 7.68 um left margin for the power-clock spines. Each row carries the four Metal3 straps of PC0 to PC3 at 1.26, 2.10, 2.94 and 3.78 um above its origin, each phase has a Metal4 spine with a Via3 on each of its straps and a Metal3 block pin, and every power-clocked cell gets one Via2 where its PC bar crosses the strap of its own phase. One `kahv_tap` sits in the middle of each row. VDD and VSS have Metal1 rails and Metal4 stripes with block pins.

## Placement

The four power-clocked stages are stacked in a column at the left of the core, s0 in the bottom row and s3 in the top one. Each stage is turned so that its inputs lie on the side of its driver's outputs, so the two nets of a pair climb to their load side by side without crossing. The readers sit beside s3, mirrored about it. The inverting stages are centred on one axis and the AND2 stages half a site to its left, because their widths differ by an odd number of sites, and a pair of supply stripes is centred on the same axis, so both nets of a pair pass the stripes alike. The input buffers go in the first row right of the tap, and each signal pin lies straight below or above the pin it serves.

## Pair routes

Before the router runs, the flow draws each net of a power-clocked output pair as a comb: a Metal2 tooth from the driver's pin and from each load's pin to a Metal3 spine. The via landings come from the pins' own shapes, so the routes follow a cell that is redrawn. Both nets of a pair share their spine track, and tracks two pitches or more from every strap are taken before the straps' neighbours, because the straps couple strongly. The nets into s0 are drawn the same way, in the order that keeps them off the tracks next to the pair wires. All these wires are fixed, and while the router works, keep-outs on the tracks either side of every pair wire stop other nets from running alongside.

What the cells leave unbalanced is trimmed with Metal3 stubs. The AND2's outputs, for example, couple unequally to its own PC bar, and its B_N input runs beside it. A quiet stub lengthens the spine along its own track, and a ground stub leaves a tooth on the track farthest from the straps. A clock or anti stub runs next to a strap of the pair's own clock or of the clock half a period away, which moves the charge figure more than the total. The stub table in `block/flow.tcl` is printed by `python3 block/trim.py` (about a minute and a half), which runs the flow with each kind of stub on each net, measures the pairs with the balance deck and sets the lengths that bring both figures of every pair within a quarter of their allowance. It must be run again whenever a cell's layout changes, and the table in the flow was found on the cells as they are drawn now. The environment variable `TRIMS` overrides the table for such runs.

## Figures

| Figure | Value |
|---|---|
| Die | 34.56 x 30.24 um |
| Routed signal wire length | 147.09 um |
| Detailed-router violations | 0 |
| Flow wall time | 5.2 s |

These come from `make block` (`build/block/flow.log`). Sign-off's `routed` check passes on the block (its DRC and LVS). `python3 decks/run_qa.py --def build/block/central.def --work DIR build/block/central.gds` runs the QA decks on the block. The guard-ring, ring-tie and power-clock decks find nothing, and the power-clock deck checks the four strap nets with their eight labels. The balance deck pairs the Y and Y_N nets of every power-clocked instance from the DEF and finds each pair within its allowance in both figures (percent of the larger total):

| Pair | Clock | Total | Charge | Allowed |
|---|---|---|---|---|
| y0/y0_n | PC0 | 0.01% | 0.12% | 0.060 fF |
| y1/y1_n | PC1 | 0.09% | 0.16% | 0.052 fF |
| y2/y2_n | PC2 | 0.19% | 0.21% | 0.056 fF |
| y3/y3_n | PC3 | 0.20% | 0.15% | 0.059 fF |

`make block-qa` runs the same and fails on any finding, the balance deck's included. Two planted copies are caught there by sign-off's faults check: a Via3 from the PC0 strap to a VDD stripe (`tests/faults/block_pc0_vdd.patch`, `to_supply`), and y1_n's trim stub 3 um longer than the table's (`tests/faults/block_pair_extra_metal.patch`, which leaves the pair 5.8% apart in total and 9.4% in charge).

## Timing

`block/sta.tcl` times the block in OpenSTA at one corner, with PC0 to PC3 as four clocks a quarter period apart whose edges lie at the power-clocked files' 75% crossings, and with `sta::set_preset_clr_arcs_enabled 1`. At T = 10 ns a quarter, with the setup and hold values bisected under the disturbance rule (Characterisation of the kahv cells, section Setup and hold), it reports a worst setup slack of 3.14 ns (typ) and 3.23 ns (slow) and a worst hold slack of 3.15 ns and 3.61 ns (`CORNER=... RAMP_NS=10 LIB_DIR=lib sta -no_init -exit block/sta.tcl`). The tightest setup is at the first stage, whose rails come from the static input buffers, and the tightest hold at the PC1 stage. `tests/test_90_block_sta.py` runs the script at both corners, holds both slacks at zero or above, and finds the clear arcs, the falling-rail hold checks and the setup and hold groups of every stage.
