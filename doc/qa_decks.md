# QA decks

The QA decks check what the kit's DRC and LVS do not: that every device of a thick-oxide row sits in a closed guard ring of its type, keeps its distance from that ring and from diffusion of the other type, lies under ThickGateOx, and that every ring is tied to the right supply. They run on our cells, and on any GDS a shuttle team brings, in batch or in KLayout's GUI.

| Deck | Language | Finds |
|---|---|---|
| `decks/guard_ring.drc` | KLayout DRC | `open_ring`, `gate_gap`, `diffusion_gap`, `no_thick_oxide` |
| `decks/ring_ties.lvs` | KLayout LVS (klayout.db netlist extraction) | `not_tied`, `wrong_supply` |

Both decks read a library GDS and check each top cell flat, on its own. A routed block is one top cell, so it is checked as a whole, with the rings of abutted cells merged into ladders.

## Guard rings and spacing

Diffusion types follow the kit's LVS. N+ Activ is Activ outside pSD and P+ Activ is Activ inside it. A gate is GatPoly over Activ, and its device is the N+ or P+ Activ shape it sits in. A ptap is P+ Activ outside NWell and an ntap is N+ Activ inside NWell, in both cases off the gates.

| Rule | Finding | Marker |
|---|---|---|
| `open_ring` | An NMOS diffusion not inside a hole of a ptap, or a PMOS diffusion not inside a hole of an ntap | The device diffusion |
| `gate_gap` | A gate closer than `ring.gate_gap` to a tie of its type | The edge pair, with its distance |
| `diffusion_gap` | N+ and P+ Activ closer than `ring.diffusion_gap` | The edge pair, with its distance |
| `no_thick_oxide` | A gate not wholly inside ThickGateOx | The gate |

A ring with a gap, even of one grid unit, has no hole, so the device inside it is an `open_ring`. A tie with no device in it, such as the solid ring bands of `kahv_fill_1` and `kahv_tap`, is only a tie and gives no finding. N+ and P+ Activ that meet inside one Activ shape form a butted tie and are not a `diffusion_gap` finding. Both limits are read by name from `rules/kahv_rules.csv`, as the kit's decks read their JSON. The deck types no dimension.

## Ring ties

`ring_ties.lvs` extracts each cell from the ties through Cont, Metal1 to TopMetal2 and the vias between them, and names each net from the labels (the label purpose, datatype 25, of each metal) that land on it. The names that tie each ring type come from `decks/ring_supplies.csv`.

| Ring | Its net carries | Finding |
|---|---|---|
| ptap | a ground name and no supply name | none |
| ptap | no ground or supply name | `not_tied` |
| ptap | a supply name, with or without a ground name | `wrong_supply` |
| ntap | the same with ground and supply swapped | |

The default table names VSS for ptap rings and VDD for ntap rings. A layout with other names, such as the kit's IO cells on iovss and iovdd, is checked with a table of its own (`-rd supplies=FILE` in KLayout, `--supplies FILE` for the runner). Names are matched exactly, case included.

## Running the decks

```
python3 decks/run_qa.py --work build/qa/mine my_library.gds
python3 decks/run_qa.py --work build/qa/mine cell_a.gds cell_b.gds     # merged into one library first
```

The runner starts one KLayout per deck, both at once, each over the whole library. It prints one line per finding (deck, cell, rule, the distance where there is one, the marker's centre in um) and, for each deck, how many rings, gates and N+/P+ diffusion pairs it checked. The markers stay in `guard_ring.lyrdb` and `ring_ties.lyrdb` in the run folder, so `klayout my_library.gds -m build/qa/mine/guard_ring.lyrdb` opens them in the marker browser. The decks can also be run alone, for example `klayout -b -r decks/guard_ring.drc -rd input=my_library.gds`.

| Exit | Meaning |
|---|---|
| 0 | Both decks ran and found nothing |
| 1 | Findings |
| 2 | Could not run |

A run could not run when an input or deck is missing, the rule or supply table is garbled, KLayout stops with an error, a marker database or count line is not understood, a marker falls in a category that its deck does not write, or the layout is empty. It could not run either when a deck checked no gate, ring or diffusion pair in a cell where the runner's own reading of the GDS finds such shapes, because a deck that reads the wrong layer or the wrong cell would otherwise pass.

A diffusion pair is one N+ and one P+ Activ shape of the same cell, so a cell with n of one and p of the other counts n·p pairs. The spacing check weighs all of them, although only those nearer than the limit can give a finding.

`make qa` runs the decks on every project cell and fails on any finding. `make stdcell-qa` runs them on the kit's `sg13g2_stdcell` GDS with `--listed`, which turns the verdict round: those cells have no guard rings, so the run must find something, and a run that finds nothing exits 2. Its findings per rule and cell are written to `build/doc/stdcell_qa.md`, which `make views` copies to `doc/stdcell_qa.md` and sign-off compares with the committed copy. Both targets are part of `make`.

## Planted copies

Each planted copy is a patch in `tests/faults/` that sign-off applies to a copy of the project, followed by a build that remakes only the cell it touches.

| Patch | Cell | Caught by |
|---|---|---|
| `ring_gap.patch`: a 5 nm slot through the ptap ring | `kahv_inv_1` | `run_qa.py`, `open_ring` |
| `diffusion_gap.patch`: both devices one grid unit inside `ring.diffusion_gap` | `kahv_inv_1` | `run_qa.py`, `diffusion_gap` |
| `no_thick_oxide.patch`: ThickGateOx cut away from the NMOS | `kahv_inv_1` | `run_qa.py`, `no_thick_oxide`, and sign-off `lvs:kahv_inv_1` |
| `ring_wrong_supply.patch`: rail labels swapped in the template | `kahv_fill_1` | `run_qa.py`, `wrong_supply` on both rings |

`tests/faults/qa_deck_wrong_activ_layer.patch` is a test bug in the guard-ring deck itself. The tests apply it to a copy of `decks/` and expect exit 2.

## Test cases

`tests/cases/qa_layouts.py` draws the cases into one library, so the tests need a single run of each deck. Every guard-ring rule has a case exactly at its table value, which must be clean, and one a grid unit past it, which must give that one finding with the drawn distance. Two cells hold two findings of each spacing rule with different distances, the smaller on the left in one and on the right in the other, and the least must be printed first in both. The ring-tie cases cover a label on Metal2 through Via1, a ring with no contact under a labelled strip, a signal name, VDD on a ptap, VSS on an ntap, both names on one net, and the IO names with and without their own table. A case of `kahv_inv_1`, `kahv_tap` and `kahv_fill_1` abutted in two rows that share a VSS rail must be clean, with three merged rings. A second run with both ring limits one grid unit wider in the table shows that the deck takes its limits from the table.

## Limits of the decks

- An `open_ring` marker shows the device, not where its ring is broken.
- Supply labels are read from the label purpose of each metal only. A layout that labels its supplies on the pin purpose gives `not_tied` on every ring, a false finding and never a silent pass.
- A device's type comes from pSD alone, as in the kit's LVS. An NMOS drawn inside NWell has its source and drain read as ntap, which then show as untied rings.
- Cells are checked flat. A large block has not been tried.
