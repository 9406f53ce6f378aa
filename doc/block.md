# Central block

`block/central.v` strings the central cells into a four-phase pipeline. Static `kahv_inv_1` buffers make the dual-rail pairs of the inputs a and b, a `kahv_pfal_and2_1` on PC0, two `kahv_pfal_inv_1` on PC1 and PC2 and a `kahv_pfal_and2_1` on PC3 follow in turn, and two `kahv_inv_1` read the last pair. Taps and fillers are placed by the flow. Inputs may change only while PC0 is low.

`make block` runs `openroad -exit block/flow.tcl` on the committed LEF and Liberty views and `block/stream.py`, which merges the cells' own GDS into the routed layout with KLayout's DEF reader. The block has three `kahv_site` rows in a 23.04 um wide core, with a 7.68 um left margin for the power-clock spines. Each row carries the four Metal3 straps of PC0 to PC3 at 1.26, 2.10, 2.94 and 3.78 um above its origin, each phase has a Metal4 spine with a Via3 on each of its straps and a Metal3 block pin, and every power-clocked cell gets one Via2 where its PC bar crosses the strap of its own phase. One `kahv_tap` sits in the middle of each row. VDD and VSS have Metal1 rails and Metal4 stripes with block pins, and the signal pins lie on the top and bottom edges.

| Figure | Value |
|---|---|
| Die | 34.56 x 25.2 um |
| Routed signal wire length | 207.28 um |
| Detailed-router violations | 0 |
| Flow wall time | 1.8 s |

These come from `make block` (`build/block/flow.log`). Sign-off's `routed` check passes on the block (its DRC and LVS), and `make block-qa` runs the QA decks on `build/block/central.gds`. The guard-ring, ring-tie and power-clock decks find nothing; the power-clock deck checks the four strap nets with their eight labels. The balance deck finds the block's output pair z/z_n 64% apart (1.824 against 5.090 fF), which `make block-qa` lists without gating while the row in `signoff/pending` stays open. A planted Via3 from the PC0 strap to a VDD stripe (`tests/faults/block_pc0_vdd.patch`) is caught there by sign-off's faults check.

`block/sta.tcl` times the block in OpenSTA at one corner, with PC0 to PC3 as four clocks a quarter period apart whose edges lie at the power-clocked files' 75% crossings, and with `sta::set_preset_clr_arcs_enabled 1`. At T = 10 ns a quarter, with the setup and hold values bisected under the disturbance rule (Characterisation of the kahv cells, section Setup and hold), it reports a worst setup slack of 3.14 ns (typ) and 3.22 ns (slow) and a worst hold slack of 3.15 ns and 3.69 ns (`CORNER=... RAMP_NS=10 LIB_DIR=lib sta -no_init -exit block/sta.tcl`). The tightest setup is at the first stage, whose rails come from the static input buffers, and the tightest hold at the PC1 stage. `tests/test_90_block_sta.py` runs the script at both corners, holds both slacks at zero or above, and finds the clear arcs, the falling-rail hold checks and the setup and hold groups of every stage.
