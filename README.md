# karingdeck

karingdeck checks guard-ringed 3.3 V adiabatic cell rows on IHP SG13G2 before they go on an open shuttle. It has two halves. The `kahv` cells (PFAL and ECRL gates with their static buffers, taps and fills) are drawn by klayout.db scripts from one rule table, on a 5.04 um thick-oxide row in which every device sits inside closed guard rings. The QA decks, in KLayout's DRC and LVS languages and one Python deck on Magic's extraction, find open or wrongly tied rings, short diffusion gaps, devices outside ThickGateOx, power clocks joined to a rail and unbalanced dual-rail outputs, on our cells and on any GDS a shuttle team brings.

The template, its height budget and the cells drawn so far are described in `doc/template.md`, the characteriser behind the Liberty files and the PFAL trapezoid bench in `doc/characterisation.md`, the energy study in `doc/energy.md`, the routed central block in `doc/block.md`, and the QA decks and their runner in `doc/qa_decks.md`. Each cell has a one-page datasheet in `doc/cells/` (pins, function, size, timing, energy and, for the power-clocked cells, setup, hold and the trapezoid and PC-charge figures). The design review and its open cases are in `doc/design_review.rst`, and everything not built or not met yet is listed in `signoff/pending`.

## Setting up

`PDK_ROOT` must name the folder that holds `ihp-sg13g2`, and `FLOW_HOME` the `flow` folder of OpenROAD-flow-scripts, whose `platforms/ihp-sg13g2` gives `make block` the technology LEF and the GDS layer map. Then two commands, from the repository root:

```
make          # installs the Python packages, builds every cell and its views, runs the QA decks and routes the central block
make check    # runs the tests (pytest), then signoff run signoff/kahv.toml
```

Before anything else, `make` installs the pinned packages of `requirements.txt` with `python3 -m pip` and leaves the stamp `build/.requirements`, so it installs them again only when `requirements.txt` changes. A Debian system Python refuses such an install, so on those machines we point `PYTHON` at a virtual environment (`make PYTHON=venv/bin/python`, and the same for `make check`). From a fresh clone, `make` took 300 s on 2 cores of an 8-core machine (the build step of `taskset -c 0,1 bash .ci/run`), of which the power-clocked characterisation took 118 s and the two QA runs on the IO library 64 and 59 s. `make check` took 810 s more there (443 s of tests and 365 s of sign-off).

The characterisers start several ngspice runs at once, one for each core that the process may use unless `JOBS` says otherwise. `make`, `make constraints`, `make energy`, `make pc-charge` and `make trapezoid` all pass it on, so `make JOBS=2` keeps them to two runs on a shared machine.

`make` also prints the FO4 delay, area and input capacitance of `kahv_inv_1` beside the kit's `sg13g2_inv_1`. It runs the QA decks on every project cell (`make qa`, which fails on any finding) and on the kit's `sg13g2_stdcell` and `sg13g2_io` GDS (`make stdcell-qa` and `make io-qa`, whose findings are listed in `doc/stdcell_qa.md` and `doc/io_qa.md` and not gated). It also places and routes the central block with OpenROAD (`make block`) and runs the QA decks on it (`make block-qa`). It writes a datasheet for every cell of `cells/kahv_cells.csv` into `build/doc/cells/` (`make datasheets`, about a second), with a plot of the energy per cycle beside each power-clocked cell's sheet. `make views` copies the rebuilt LEF, Liberty, Verilog, the three listings and the datasheets over the committed files in `lef/`, `lib/`, `verilog/`, `doc/` and `doc/cells/`. `make study` reruns the schematic study behind the design review's cases, and `make energy` the energy study (Energy study of the PFAL cells; 7 to 8 minutes on 6 cores with `JOBS=6`). `make pc-charge` measures how much of the charge drawn from PC depends on the data (QA decks, section Dual-rail balance; about a minute) and writes the spreads to `char/pc_charge.toml`. `make trapezoid` runs the PFAL trapezoid bench on the extracted netlists and writes each cell's worst peak, residual and held figures to `char/trapezoid.toml` (Characterisation of the kahv cells, section Trapezoid bench; about 40 s with both corners at once). `make constraints` bisects the setup and hold edges of the power-clocked cells into `char/constraints.toml`, from which the power-clocked Liberty files are built (Characterisation of the kahv cells, section Setup and hold; about 5 minutes on 8 cores). None of these three is part of `make`, and the datasheets read the two files they write, so whenever a power-clocked cell changes we rerun `make constraints`, `make pc-charge` and `make trapezoid`, commit the three files and then run `make views`. A datasheet that finds its cell missing from either file stops `make` with an error naming the file, so a new power-clocked cell needs both runs (and its place in the trapezoid bench) before its first `make`.

`signoff` is a tool the project needs: the project's sign-off command, which runs the kit's DRC, abutment, LVS, extraction, LEF and model checks on the cells. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

### Checking a GDS

To check your own layout, run `python3 decks/run_qa.py --work DIR LIBRARY.gds`. A routed block also needs `--def BLOCK.def`, so that the balance deck finds its dual-rail pairs, and a library whose rings are tied to names other than VDD and VSS needs its own supply table (`--supplies TABLE.csv`, such as `decks/io_supplies.csv`).

| Exit | Meaning |
|---|---|
| 0 | Clean |
| 1 | Findings |
| 2 | Could not run |

`--scope PATTERN`, repeated as needed, judges only the devices inside instances of the cells whose names match, such as `--scope 'kahv_*'` for the guard-ringed row of a chip. Each finding line names the innermost cell that holds it, its instance path from the top, the measured value and the limit. With `--listed`, as for the kit's libraries, findings are expected, so the run exits 0 when it lists some and 2 when it finds none. Each deck leaves its markers in one file in the `--work` folder (`guard_ring.lyrdb`, `ring_ties.lyrdb`, `power_clock.lyrdb` and `balance.lyrdb`), and `klayout LIBRARY.gds -m DIR/guard_ring.lyrdb` opens them in KLayout's marker browser. A run that could not run keeps the last good run's files and leaves `STALE.txt` beside them.

`make gui` installs a macro that puts the KLayout decks in KLayout's Tools menu (into `~/.klayout/macros`, or `$KLAYOUT_HOME/macros`). After a restart of KLayout, each entry runs on the open layout and shows its markers in the marker browser (QA decks, section Decks alone and in KLayout).

### The IO library

The rings of the kit's `sg13g2_io` cells are tied to iovss or vss (ptap) and to iovdd or vdd (ntap), because the IO cells carry the core supply as well as their own. `decks/io_supplies.csv` names all four. The library has one top cell, its gallery `sg12g2_Gallery`, and each finding names the innermost cell that holds it, which is how `doc/io_qa.md` counts them. The markers of `make io-qa` lie in these cells:

| Rule | Findings | Where |
|---|---|---|
| `open_ring` | 160 | The level shifters and the core-voltage gates of the pad logic |
| `no_thick_oxide` | 104 | The core-voltage gates (897 of the 1001 gates are under ThickGateOx) |
| `not_tied` | 2 | The two ntap strips of `sg13g2_Filler200` at the gallery's left edge, on nets without a name |

The pads' 3.3 V output drivers hold no finding. They are the thick-oxide devices on the pad in `sg13g2_Clamp_N2N2D` and `sg13g2_Clamp_P2N2D` (4 mA), `_N8N8D` and `_P8N8D` (16 mA) and `_N15N15D` and `_P15N15D` (30 mA). `make io-qa-drivers` checks them alone and fails on any finding, with the `--scope` patterns `sg13g2_Clamp_[NP]2N2D`, `sg13g2_Clamp_[NP]8N8D` and `sg13g2_Clamp_[NP]15N15D`, and lists its clean run in `doc/io_qa_drivers.md`. The ESD clamps `sg13g2_Clamp_[NP]20N0D` and the supply clamp `sg13g2_Clamp_N43N43D4R` are left out, because their gates are tied off or driven by the RC trigger rather than by the pad logic.

The whole-library run took 72 s on 2 cores (`taskset -c 0,1 /usr/bin/time -v make io-qa`), with 0.87 GiB in its largest process. Its four decks run at once and held 1.8 GiB together at their peak in a second, sampled run. CI has 60 minutes on 2 cores, so `make io-qa` and `make io-qa-drivers`, which takes about as long, are part of `make`.

## Designing a block with the cells

To place and route the cells, read the technology LEF first (`sg13g2_tech.lef`, which `block/flow.tcl` takes from `$FLOW_HOME/platforms/ihp-sg13g2/lef`), then `lef/kahv_site.lef` for the row site, then the cell LEFs in `lef/`. Each corner has two Liberty files, and both must be read: `lib/kahv_CORNER.lib` for the static and row cells and `lib/kahv_pc_CORNER.lib` for the power-clocked cells.

The power clocks PC0 to PC3 are special nets, which the placer and router leave alone, so the flow draws them itself. `block/flow.tcl` draws four Metal3 straps in each row, a Metal4 spine for each phase and one Via2 where a cell's PC bar crosses the strap of its own phase (Central block). For timing, each power clock is a clock of its own, a quarter period after the one before, and `set_clock_transition` must give each its transition, because the setup and hold values of the power-clocked files grow with PC's transition (Characterisation of the kahv cells, section Setup and hold). OpenSTA also needs `sta::set_preset_clr_arcs_enabled 1`, or it ignores the clear arcs on which the outputs fall. `block/sta.tcl` does both.

## Dependencies

| Dependency | Used for |
|---|---|
| IHP SG13G2 PDK at `$PDK_ROOT/ihp-sg13g2` | Rule values, devices, DRC and extraction decks, ngspice models |
| Python 3.11 with `klayout` (PyPI, the standalone module) | Generators, LEF writer, QA runner, tests |
| `numpy`, `jinja2` | Characteriser: waveform measurements, deck and Liberty templates; the datasheets |
| `matplotlib` | The energy study's plot of energy per cycle against T |
| pytest | Tests |
| KLayout, Magic, netgen, ngspice | Used by `signoff`; KLayout also runs the QA decks, Magic the balance deck's extraction, and ngspice the characteriser, `make study`, `make pc-charge` and `make trapezoid` |
| OpenROAD, OpenSTA | The central block's place and route and its timing |
| OpenROAD-flow-scripts at `$FLOW_HOME` | The technology LEF and layer map of `make block` |
| `signoff` | Sign-off |
| GNU make | Build |

`requirements.txt` pins the Python packages, and `make` installs them. The EDA tools, the kit and OpenROAD-flow-scripts come with the machine image, so CI installs no Debian package.
