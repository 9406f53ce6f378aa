# QA decks

The QA decks check what the kit's DRC and LVS do not: that every device of a thick-oxide row sits in a closed guard ring of its type, keeps its distance from that ring and from diffusion of the other type, lies under ThickGateOx, that every ring is tied to the right supply, that no power clock touches a supply, a rail or another power clock, and that the two nets of a dual-rail pair carry the same wiring capacitance and draw the same charge from their power clock. They run on our cells, and on any GDS a shuttle team brings, in batch or in KLayout's GUI.

| Deck | Language | Finds |
|---|---|---|
| `decks/guard_ring.drc` | KLayout DRC | `open_ring`, `gate_gap`, `diffusion_gap`, `no_thick_oxide` |
| `decks/ring_ties.lvs` | KLayout LVS (klayout.db netlist extraction) | `not_tied`, `wrong_supply` |
| `decks/power_clock.lvs` | KLayout LVS (klayout.db netlist extraction) | `to_supply`, `to_rail`, `to_clock` |
| `decks/balance.py` | Python with Magic's extraction | `unbalanced`, `unbalanced_pc` |

Every deck reads a library GDS and checks each top cell flat, on its own. A routed block is one top cell, so it is checked as a whole, with the rings of abutted cells merged into ladders. The three KLayout decks share their input, scope and marker writing in `decks/deck.rb`, and the two LVS decks their metal stack, name tables and label reading in `decks/nets.rb`. A label inside a subcell is placed through its instance path, so the names of a block's cells land where the cells are.

## Guard rings and spacing

Diffusion types follow the kit's LVS. N+ Activ is Activ outside pSD and P+ Activ is Activ inside it. A gate is GatPoly over Activ, and its device is the N+ or P+ Activ shape it sits in. A ptap is P+ Activ outside NWell and an ntap is N+ Activ inside NWell, in both cases off the gates.

| Rule | Finding | Marker |
|---|---|---|
| `open_ring` | An NMOS diffusion not inside a hole of a ptap, or a PMOS diffusion not inside a hole of an ntap | The ring's gap, or the device where no ring closes around it |
| `gate_gap` | A gate closer than `ring.gate_gap` to a tie of its type | The edge pair, with its distance |
| `diffusion_gap` | N+ and P+ Activ closer than `ring.diffusion_gap` | The edge pair, with its distance |
| `no_thick_oxide` | A gate not wholly inside ThickGateOx | The gate |

A ring with a gap, even of one grid unit, has no hole, so the device inside it is an `open_ring`. To find the gap, the deck closes the ties by 0.05, 0.15, 0.3 and 0.6 um in turn (a grow and shrink that shuts gaps up to twice as wide), and the pieces that the first closing to put the device in a hole adds next to that hole are the gap. A larger closing would also fill the hole the device sits in. Where none of them closes a ring around the device, the marker is the device itself. A tie with no device in it, such as the solid ring bands of `kahv_fill_1` and `kahv_tap`, is only a tie and gives no finding. N+ and P+ Activ that meet inside one Activ shape form a butted tie and are not a `diffusion_gap` finding. Both limits are read by name from `rules/kahv_rules.csv`, as the kit's decks read their JSON. The deck types no dimension.

## Ring ties

`ring_ties.lvs` extracts each cell from the ties through Cont, Metal1 to TopMetal2 and the vias between them, and names each net from the labels (the label purpose, datatype 25, of each metal) that land on it. A text on the TEXT layer (63/0), where the kit's own PCells put names such as TIE on an rf device's guard ring, names the first metal under it, or else the tie itself. TIE is no supply in the default table, so such a ring is `not_tied` on a net named TIE until the layout ties it to VSS. The names that tie each ring type come from `decks/ring_supplies.csv`.

| Ring | Its net carries | Finding |
|---|---|---|
| ptap | a ground name and no supply name | none |
| ptap | no ground or supply name | `not_tied` |
| ptap | a supply name, with or without a ground name | `wrong_supply` |
| ntap | the same with ground and supply swapped | |

The default table names VSS for ptap rings and VDD for ntap rings. A layout with other names, such as the kit's IO cells on iovss and iovdd, is checked with a table of its own (`-rd supplies=FILE` in KLayout, `--supplies FILE` for the runner). Names are matched exactly, case included.

## Power-clock isolation

`power_clock.lvs` extracts each cell through N+ and P+ diffusion, GatPoly, Cont and the whole metal stack, so a join on any of these layers counts. A power-clock net is a net that carries a label named in `decks/power_clocks.csv`: PC in a cell, PC0 to PC3 in a block. The supply names are those of `decks/ring_supplies.csv`.

| Finding | The power-clock net | Marker |
|---|---|---|
| `to_supply` | carries a supply name, from any level of the hierarchy | The supply label |
| `to_rail` | touches a ptap or ntap, or a Metal1 shape across the lower or upper edge of the cell's prBoundary | The tie or rail piece |
| `to_clock` | carries a second power-clock name | The second label |

In a block the block's own labels name the power clocks, so a cell's PC under the block's PC0 is the same net and no finding. Two straps of different phases joined together are a `to_clock`. The deck counts the power-clock labels that land on a net and the power-clock nets it checked. The runner counts the power-clock labels of each cell itself, as texts on any layer, and stops with exit 2 when the two disagree or when a cell with such labels gave no net. A label on the wrong layer or a table without the block's names therefore cannot pass. A library without any power-clock label, such as `sg13g2_stdcell`, is reported as not applicable.

## Dual-rail balance

A power clock charges whichever output of a dual-rail pair goes high, so the two nets of a pair must carry the same wiring, or the energy drawn from PC depends on the data. `balance.py` takes pairs only in cells that carry a power-clock label (PC in a cell, PC0 to PC3 in a block). In a cell the pairs are the labels X and X_N (or X and X_n) at its own level, and a Y without its Y_N stops the run. A static cell's Q and Q_N, as in the flip-flops of `sg13g2_stdcell`, is never a pair. The deck extracts each such cell with Magic and the kit's tech file (`ihp-sg13g2.magicrc`, flat, every capacitor kept) and sums every capacitor on each net, to substrate and to every other net.

Each output pair X/X_N gets two figures:

| Figure | Formula | Marker |
|---|---|---|
| Totals | C_X − C_X_N | `unbalanced` |
| Charge from PCk | (C_X − C_X_N) − 2·(C_X,PCk − C_X_N,PCk) + (C_X,PCk+2 − C_X_N,PCk+2) | `unbalanced_pc` |

The second figure, times V, is the wiring charge that the pair's own power clock PCk delivers with X high less that with X_N high. The output that rises moves with PCk, so its coupling to PCk takes no charge, while the low output's coupling to PCk must be charged. The opposite phase PCk+2 falls while PCk rises, so a coupling to it sees twice the swing. The clocks that hold or wait count as ground. In a cell only its own PC appears. Both figures are judged against the larger of `balance.output_cap_pct` of the larger total and `balance.output_cap_ff`.

| Row | Value | Why |
|---|---|---|
| `balance.output_cap_pct` | 1.0% | The redrawn PFAL cells reach 0.24% on both outputs. 1% of a 3.5 fF output is 0.035 fF, or 0.12 fC at 3.3 V, which is 0.2% of the 60 fC that PC delivers into the inverter with 10 fF loads. |
| `balance.output_cap_ff` | 0.01 fF | The floor for nets of a few tenths of a fF, where 1% is below the extraction's round-off |

An input pair (both nets reach MOS gates only) is judged on its totals alone. It is the load of the driving stage's outputs, and the cell's own PC waits or holds while its inputs move, so that PC delivers the same charge to them whatever the data. A pair of plain wires counts as an output. Two labels on one net, such as a power clock joined to a supply, leave Magic's netlist with one of the names, so the deck looks the other up in the `equiv` and `merge` lines of Magic's `.ext` file. Every pair is printed with both figures, the outputs first and the worse of the two figures first within each kind, and the runner stops with exit 2 when the deck checked a different number of pairs than it counts itself.

| Cell | Pair | C (fF) | Totals | Charge from PC | Allowed (fF) |
|---|---|---|---|---|---|
| `kahv_pfal_inv_1` | Y / Y_N | 3.476 / 3.467 | 0.24% | 0.90% | 0.035 |
| `kahv_pfal_and2_1` | Y / Y_N | 3.008 / 3.013 | 0.15% | 0.20% | 0.030 |
| `kahv_pfal_and2_1` | B / B_N (input) | 0.425 / 0.425 | 0.19% | | 0.010 |
| `kahv_pfal_and2_1` | A / A_N (input) | 0.551 / 0.551 | 0.03% | | 0.010 |
| `kahv_pfal_inv_1` | A / A_N (input) | 0.601 / 0.601 | 0.01% | | 0.010 |

These figures come from `make qa` (`build/qa/kahv/result.txt`). A 10 um Metal1 stub, 0.16 um wide, extracts to 0.8604 fF, where the kit's Magic tables (35.015 aF/um² of area and 39.585 aF/um of perimeter over field, typical) give 0.860 fF by hand.

The AND2 was first drawn with its totals 0.24% apart, while Y_N coupled 0.104 fF more to PC, so the charge figure was 5.6% apart, and its input B_N ran beside a PC column, 16.9% above B. It is now drawn with each function device facing its partner across the latch (Row template, section PFAL cells), which meets both figures on every pair.

### Routed blocks

A routed block is checked with its DEF (`--def`). The deck pairs the nets on the Y and Y_N pins of every instance whose PC pin is on one of the block's power clocks, and takes PCk from that pin and PCk+2 from the order of the block clocks in `decks/power_clocks.csv`. Static nets are never paired, and a Y with no Y_N, a PC pin on a net the table does not name, or a routed net without a label in the GDS exits 2. `block/stream.py` writes each routed net's name as a text on its longest wire, so Magic names the nets as the DEF does. A block without its DEF has several clock labels at its top level, so the phase of a pair is unknown and the deck exits 2.

On the central block (`make block-qa`, `build/qa/central/result.txt`):

| Pair | Clock, against | C (fF) | Totals | Charge from PC | Allowed (fF) |
|---|---|---|---|---|---|
| y2 / y2_n | PC2, PC0 | 5.591 / 5.602 | 0.19% | 0.21% | 0.056 |
| y3 / y3_n | PC3, PC1 | 5.857 / 5.869 | 0.20% | 0.15% | 0.059 |
| y1 / y1_n | PC1, PC3 | 5.157 / 5.153 | 0.09% | 0.16% | 0.052 |
| y0 / y0_n | PC0, PC2 | 6.024 / 6.024 | 0.01% | 0.12% | 0.060 |

The router alone left these pairs 0.8 to 58% apart in total and 1.8 to 88% in charge, and the block's static outputs z/z_n, which the deck used to pair, 64%. The flow now draws each pair as a matched comb and trims what the cells leave (Central block, section Pair routes).

### Charge that the devices draw

The devices' own part of the charge is not wiring, and no limit applies to it. A series network and a parallel network are not symmetric by nature, so the AND2's devices draw more from PC for some data values than for others however the cell is drawn. `char/pc_charge.py` (`make pc-charge`) reports it per cell. It integrates the PC current over PC's rise on the extracted netlists and on the same netlists without their wiring capacitors, at T = 10 ns after two cycles of the same data.

| Cell | Corner | Load | Whole cell | Devices only | Wiring only |
|---|---|---|---|---|---|
| `kahv_pfal_inv_1` | typ | 0 fF | 0.36% | 0.00% | 0.62% |
| `kahv_pfal_inv_1` | typ | 10 fF | 0.17% | 0.00% | 0.62% |
| `kahv_pfal_and2_1` | typ | 0 fF | 3.58% | 9.76% | 2.40% |
| `kahv_pfal_and2_1` | typ | 10 fF | 2.58% | 3.66% | 1.34% |
| `kahv_pfal_and2_1` | slow | 0 fF | 3.51% | 10.17% | 2.80% |
| `kahv_pfal_and2_1` | slow | 10 fF | 2.48% | 3.49% | 1.25% |

These are the steady-data spreads of `make pc-charge` (`build/pc_charge/report.md`) on the redrawn AND2. The same run writes the spreads after steady and after alternating data to `char/pc_charge.toml`, which is committed and which the datasheets read.

The figure is the spread of the rise charge over the data values, in percent of the largest. The inverter's devices are exactly mirrored. In the AND2 a second conducting parallel device adds about 0.9 fC and the series node, charged to about 2.4 V whenever A = 1, adds about 0.5 fC.

For the inverter at typ with no load, the wiring difference by the formula above (0.1031 fC) and by simulation (0.1006 fC) agree within 3%. `tests/test_77_pc_charge.py` holds the simulated figure within 20% of both the hand figure from the extracted netlist and the deck's own charge figure at that point. On the redrawn AND2 the formula gives -0.020 fC, while the simulated wiring parts differ by 0.036 fC (A=1 B=1 against A=0 B=0), -0.41 fC (against A=0 B=1) and -0.19 fC (against A=1 B=0) at typ with no load, out of about 18.2 fC. So the wiring still depends on the data by up to 2.2%, through what the formula leaves out. For A=0 B=1, B's rail lifts the floating low output during the wait (Y starts PC's rise at 0.136 V), and the series node n1 is charged only when A = 1.

## Running the decks

```
python3 decks/run_qa.py --work build/qa/mine my_library.gds
python3 decks/run_qa.py --work build/qa/mine cell_a.gds cell_b.gds     # merged into one library first
python3 decks/run_qa.py --work build/qa/block --def block.def block.gds  # a routed block with its DEF
```

The runner starts every deck at once, each over the whole library. It prints one line per finding and one `figure` line per dual-rail pair, then what each deck checked. A finding line names the deck, the top cell, the rule, the marker's centre in um, the innermost cell whose instance holds the marker with the instance path from the top, the measured value and the table's limit:

```
guard_ring chip open_ring at (17.260, 20.983) in row_bad (chip/block@(10.000,20.000)/row_bad@(17.110,20.000)), measured a gap 0.005 um wide, limit a closed ptap ring: ptap ring broken here
```

Each step of the path is a cell with its instance's origin, since GDS instances have no names. Where instances overlap, the smallest one that holds the marker is taken. The markers stay in `guard_ring.lyrdb`, `ring_ties.lyrdb`, `power_clock.lyrdb` and `balance.lyrdb` in the run folder, each with the same cell, path, measured and limit strings, so `klayout my_library.gds -m build/qa/mine/guard_ring.lyrdb` opens them in the marker browser. The decks write into a fresh folder inside the run folder and replace the last run's files only once the run has worked. A run that could not run leaves the earlier files as they were and a `STALE.txt` that says why, and the next good run removes it.

### Scope

On a chip, only the guard-ringed row is meant to keep these rules, and the rest of the chip (thin-oxide core, pads) gives findings that mean nothing. `--scope PATTERN`, repeated for more patterns, restricts a run to the devices inside instances of the cells whose names match (glob patterns, case sensitive, every cell by default). The ties, wells and implants of the whole layout still count, so a scoped device is judged against its ring wherever that is drawn. `ring_ties` judges the rings drawn inside the scope, `power_clock` the power-clock nets with a label inside it, and `balance` the top cells whose own names match, because its pairs are a top cell's own labels.

```
python3 decks/run_qa.py --work build/qa/chip --scope 'kahv_*' chip.gds
```

### Decks alone and in KLayout

Each KLayout deck runs alone too, as `klayout -b -r decks/guard_ring.drc -rd input=LIB.gds` with the optional `-rd scope=PATTERN,PATTERN`, `-rd cells=A,B`, `-rd report=FILE.lyrdb` and `-rd counts=FILE.txt`, and `python3 decks/balance.py --input LIB.gds --work DIR` runs the balance deck. Each prints its count of findings and exits as the runner does, 0 clean, 1 on findings and 2 when it could not run.

`make gui` installs `decks/gui/kahv_qa.lym` as an autorun macro in `~/.klayout/macros` (or `$KLAYOUT_HOME/macros`), with the path of this deck folder written in. After a restart, KLayout's Tools menu holds the three KLayout decks, all three at once, and all three with a scope that a dialog asks for. Each runs on the layout of the current view, every top cell, and puts its markers in the marker browser. The balance deck needs Magic and runs in batch only. `tests/test_81_shuttle_use.py` installs the macro into a scratch KLayout home, opens a layout in KLayout without a window and triggers the menu entries, which must find a planted gap.

| Exit | Meaning |
|---|---|
| 0 | Every deck ran and found nothing, or had nothing of its kind to check |
| 1 | Findings |
| 2 | Could not run |

A run could not run when an input or deck is missing, the rule, supply or power-clock table is garbled, KLayout or Magic stops with an error, a marker database, count line or figure line is not understood, a marker falls in a category that its deck does not write, a pair's label names no extracted net, or the layout is empty. A cell without any label also stops the run, since no net of it has a name. It could not run either when a deck checked no gate, ring or diffusion pair in a cell where the runner's own reading of the GDS finds such shapes, or checked fewer power-clock labels or dual-rail pairs than the runner counts, because a deck that reads the wrong layer or the wrong cell would otherwise pass. The final line names a deck that had nothing to check, for example `QA clean; not applicable: power_clock (no power-clock label), balance (no dual-rail pair)` on `kahv_inv_1` alone.

A diffusion pair is one N+ and one P+ Activ shape of the same cell, so a cell with n of one and p of the other counts n·p pairs. The spacing check weighs all of them, although only those nearer than the limit can give a finding.

`make qa` runs the decks on every project cell and fails on any finding. `make stdcell-qa` runs them on the kit's `sg13g2_stdcell` GDS with `--listed`, which turns the verdict round: those cells have no guard rings, so the run must find something, and a run that finds nothing exits 2. Its findings per rule and cell are written to `build/doc/stdcell_qa.md`, which `make views` copies to `doc/stdcell_qa.md` and sign-off compares with the committed copy. `make io-qa` does the same on the kit's `sg13g2_io` GDS with the IO cells' own supply table (`decks/io_supplies.csv`, iovss or vss on ptap rings and iovdd or vdd on ntap rings) into `doc/io_qa.md`. The findings there lie in the 1.2 V level shifters and pad logic, which have no guard rings of this kind and thin-oxide gates, and the listing counts them in the cells that hold them. `make io-qa-drivers` scopes the same run to the IO cells' own 3.3 V output drivers (`sg13g2_Clamp_[NP]2N2D`, `_[NP]8N8D` and `_[NP]15N15D`) and gates it: they keep every rule, and `doc/io_qa_drivers.md` lists the run. All four targets are part of `make`. `make block-qa` runs the decks on the routed block with its DEF and fails on any finding.

## Planted copies

Each planted copy is a patch in `tests/faults/` that sign-off applies to a copy of the project, followed by a build that remakes only the cell it touches.

| Patch | Cell | Caught by |
|---|---|---|
| `ring_gap.patch`: a 5 nm slot through the ptap ring | `kahv_inv_1` | `run_qa.py`, `open_ring` |
| `diffusion_gap.patch`: both devices one grid unit inside `ring.diffusion_gap` | `kahv_inv_1` | `run_qa.py`, `diffusion_gap` |
| `no_thick_oxide.patch`: ThickGateOx cut away from the NMOS | `kahv_inv_1` | `run_qa.py`, `no_thick_oxide`, and sign-off `lvs:kahv_inv_1` |
| `ring_wrong_supply.patch`: rail labels swapped in the template | `kahv_fill_1` | `run_qa.py`, `wrong_supply` on both rings |
| `pc_to_vdd.patch`: the PC bar carried up on Metal2 onto the VDD rail | `kahv_pfal_inv_1` | `run_qa.py`, `to_supply` (and `to_rail`) |
| `yn_extra_metal.patch`: a 1.5 um Metal1 stub on the Y_N pin alone | `kahv_pfal_inv_1` | `run_qa.py`, `unbalanced` (Y_N 6.5% above Y) and `unbalanced_pc` |
| `block_pc0_vdd.patch`: a Via3 from the lowest PC0 strap to the first VDD Metal4 stripe, in `block/flow.tcl` | the central block | `run_qa.py` on the block, `to_supply` |
| `block_pair_extra_metal.patch`: y1_n's trim stub 3 um longer, in `block/flow.tcl` | the central block | `run_qa.py` on the block, `unbalanced` and `unbalanced_pc` on y1/y1_n |

`tests/faults/qa_deck_wrong_activ_layer.patch` is a test bug in the guard-ring deck itself, and `balance_wrong_label_purpose.patch` and `nets_wrong_label_purpose.patch` make the balance deck and the two LVS decks read their labels from the pin purpose. The tests apply each to a copy of `decks/` and expect exit 2.

## Test cases

`tests/cases/qa_layouts.py` draws the cases into one library, so the tests need a single run of each deck. Every guard-ring rule has a case exactly at its table value, which must be clean, and one a grid unit past it, which must give that one finding with the drawn distance. Two cells hold two findings of each spacing rule with different distances, the smaller on the left in one and on the right in the other, and the least must be printed first in both. The ring-tie cases cover a label on Metal2 through Via1, a ring with no contact under a labelled strip, a signal name, VDD on a ptap, VSS on an ntap, both names on one net, and the IO names with and without their own table. A case of `kahv_inv_1`, `kahv_tap` and `kahv_fill_1` abutted in two rows that share a VSS rail must be clean, with three merged rings. A second run with both ring limits one grid unit wider in the table shows that the deck takes its limits from the table. A tie whose only label sits in a mirrored subcell away from the origin must be clean, which holds the label placement through the instance path.

`tests/cases/clock_layouts.py` draws the power-clock and balance cases. A PC strip lies one grid unit from a VDD strip, from an unlabelled strip over a contacted ptap and from an unlabelled Metal1 rail across the cell boundary, which must all be clean, and touches each of them, which must give one finding. PC also reaches VSS on Metal2 through a Via1, VSS through N+ diffusion and VDD through GatPoly. A block cell has Metal3 straps PC0 to PC3 and VDD, with PC0 bridged to PC1, PC2 touching VDD, PC3 one grid unit from it, and a subcell's PC bar on PC3 through a Via2. The balance cases are pairs of 20 um Metal1 stubs in a cell with a distant PC strip, one of them longer by 36 to 44 grid units, first on Y_N and then on Y, so that the last clean pair and the first finding lie one grid unit apart for both figures; the step where the limit falls must agree with the hand figure within two grid units. Pairs of 1 um stubs do the same for the floor. The charge figure is held just inside and just past its limit with the larger coupling on X and then on X_N, for the own clock and for the anti-phase clock, in `tests/test_82_clock_balance.py`. In `pc_beside` Y runs beside a VSS strip and Y_N beside the PC strip at M1.b, so the totals agree and only the charge figure finds the pair. The same Q/Q_N stubs are no pair in a cell without PC and two findings in a cell with it. A routed case has Metal3 straps PC0 to PC3 and a DEF whose instance on PC1 drives y beside the PC2 strap and y_n beside the PC3 strap, so only the phase-weighted figure finds it, while its static z/z_n stay unpaired. The same block without its DEF, DEF files with a Y or Y_N on no net, a PC pin on an unknown clock, an unlabelled routed net, a design that is no top cell, a missing NETS section or an unreadable net statement, a power-clocked cell with Y and no Y_N, and a garbled figures file or `equiv` line must each exit 2. In the block, PC0 joined to VDD through a Via3 cell is found as `to_supply` in the same way. A PC strip that touches a VDD strip gives `to_supply`, and the balance deck still judges the pair beside it. A label beside its strip, a cell without labels, a missing GDS, a garbled power-clock or rule table and a missing Magic must each exit 2.

## Limits of the decks

- A ring gap wider than 1.2 um, or a ring with a whole side missing, is marked on the device rather than on the gap.
- Supply and power-clock names on the TEXT layer are read, but the balance deck takes its pair labels from the label purpose of each metal only.
- Supply labels are read from the label purpose of each metal only. A layout that labels its supplies on the pin purpose gives `not_tied` on every ring, a false finding and never a silent pass.
- A device's type comes from pSD alone, as in the kit's LVS. An NMOS drawn inside NWell has its source and drain read as ntap, which then show as untied rings.
- Cells are checked flat. A large block has not been tried.
- In a routed block the balance deck needs the block's DEF, and it pairs only the Y and Y_N pins of power-clocked instances. A block from another flow, with other output names, is not paired.
- The charge figure takes the clocks that hold or wait as ground and the anti-phase clock as falling at the same rate as PCk rises, as in the four-phase trapezoid.
- A power-clock label that sits on a metal pin purpose only, without a label-purpose text, is not read, and the runner stops with exit 2 rather than passing.
