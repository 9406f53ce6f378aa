# karingdeck

karingdeck checks guard-ringed 3.3 V adiabatic cell rows on IHP SG13G2 before they go on an open shuttle. It has two halves. The `kahv` cells (PFAL and ECRL gates with their static buffers, taps and fills) are drawn by klayout.db scripts from one rule table, on a 5.04 um thick-oxide row in which every device sits inside closed guard rings. The QA decks, in KLayout's DRC and LVS languages and one Python deck on Magic's extraction, find open or wrongly tied rings, short diffusion gaps, devices outside ThickGateOx, power clocks joined to a rail and unbalanced dual-rail outputs, on our cells and on any GDS a shuttle team brings.

The template, its height budget and the cells drawn so far are described in `doc/template.md`, the characteriser behind the Liberty files and the PFAL trapezoid bench in `doc/characterisation.md`, the energy study in `doc/energy.md`, the routed central block in `doc/block.md`, and the QA decks and their runner in `doc/qa_decks.md`. The design review and its open cases are in `doc/design_review.rst`, and everything not built or not met yet is listed in `signoff/pending`.

## Setting up

`PDK_ROOT` must name the folder that holds `ihp-sg13g2`. Then two commands, from the repository root:

```
make          # builds every cell and its views (GDS, LEF, extracted netlists, Liberty, Verilog) and runs the QA decks
make check    # runs the tests (pytest), then signoff run signoff/kahv.toml
```

`make` also prints the FO4 delay, area and input capacitance of `kahv_inv_1` beside the kit's `sg13g2_inv_1`. It runs the QA decks on every project cell (`make qa`, which fails on any finding) and on the kit's `sg13g2_stdcell` GDS (`make stdcell-qa`, whose findings are listed in `doc/stdcell_qa.md` and not gated). It also places and routes the central block with OpenROAD (`make block`) and runs the QA decks on it (`make block-qa`). `make views` copies the rebuilt LEF, Liberty, Verilog and stdcell listing over the committed files in `lef/`, `lib/`, `verilog/` and `doc/`. To check your own GDS, run `python3 decks/run_qa.py --work DIR LIBRARY.gds`, with `--def BLOCK.def` for a routed block so that the balance deck finds its dual-rail pairs. `make study` reruns the schematic study behind the design review's cases, and `make energy` the energy study of `doc/energy.md` (about 5 minutes on 8 cores). `make pc-charge` measures how much of the charge drawn from PC depends on the data (QA decks, section Dual-rail balance; about a minute). `make constraints` bisects the setup and hold edges of the power-clocked cells into `char/constraints.toml`, from which the power-clocked Liberty files are built (Characterisation of the kahv cells, section Setup and hold; about 5 minutes on 8 cores). It is not part of `make`, so rerun it and commit the file whenever a power-clocked cell changes.

`signoff` is a tool the project needs: the project's sign-off command, which runs the kit's DRC, abutment, LVS, extraction, LEF and model checks on the cells. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Dependencies

| Dependency | Used for |
|---|---|
| IHP SG13G2 PDK at `$PDK_ROOT/ihp-sg13g2` | Rule values, devices, DRC and extraction decks, ngspice models |
| Python 3.11 with `klayout` (PyPI, the standalone module) | Generators, LEF writer, QA runner, tests |
| `numpy`, `jinja2` | Characteriser: waveform measurements, deck and Liberty templates |
| `matplotlib` | The energy study's plot of energy per cycle against T |
| pytest | Tests |
| KLayout, Magic, netgen, ngspice | Used by `signoff`; KLayout also runs the QA decks, Magic the balance deck's extraction, and ngspice the characteriser, `make study` and `make pc-charge` |
| OpenROAD, OpenSTA | The central block's place and route and its timing |
| `signoff` | Sign-off |
| GNU make | Build |

`requirements.txt` pins the Python packages. The EDA tools and the kit come with the machine image, so CI installs no Debian package.
