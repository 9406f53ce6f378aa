# Characterisation of the kahv cells

The static cells are characterised on the netlists that `signoff extract signoff/kahv.toml` writes to `build/extracted/`, never on the schematics, so the tables see the same devices and wiring capacitance that sign-off simulates again. `char/characterise.py` writes one ngspice deck per cell and corner from `char/templates/static.sp.j2`. Each deck loads the kit's hv models once, solves the leakage of every input state with `op`, and then runs one transient per table point inside a single `.control` loop. The waveforms go to `build/char/CELL/CORNER/point_N`, and the measurements are made in Python (`char/waveform.py`). Every deck runs in its own folder with one ngspice thread and `.option seed=1`, and the decks run in a pool as wide as the machine's cores. The Liberty files come out of `char/templates/static.lib.j2` as `build/lib/kahv_typ_3p30V_25C.lib` and `build/lib/kahv_slow_3p00V_125C.lib`, and `make views` copies them to `lib/`.

The process, supply and temperature of each corner are read from the specification's locked limits file, the same file that sign-off reads.

| Corner | Models | VDD | Temperature |
|---|---|---|---|
| `typ_3p30V_25C` | `mos_tt` | 3.30 V | 25 C |
| `slow_3p00V_125C` | `mos_ss` | 3.00 V | 125 C |

## Measurements

The input is a straight ramp from rail to rail whose 20 to 80% time is the table's slew, so the full ramp lasts slew / 0.6. This is the driver that sign-off's arcs check uses by default. Each transient holds a rising and a falling input edge, and each half period lasts twice the ramp plus a settling time of 2 ns + 0.25 ns per fF of load. A point fails, and with it the whole run, if the input or the output is more than 1% of VDD away from its rail at the end of its half period.

| Liberty figure | Measured as |
|---|---|
| `cell_rise`, `cell_fall` | 50% of the input to 50% of the output, named by the output edge |
| `rise_transition`, `fall_transition` | 20 to 80% of the output |
| `rise_power`, `fall_power` | Energy from VDD over the half period, less the leakage of the final state, less C·V² of the load when the output rises |
| `rise_capacitance`, `fall_capacitance` | Charge delivered by the input source over the half period, divided by VDD, at the entry point below; the `_range` pairs give the least and greatest over the table |
| `leakage_power` | VDD times the supply current from `op`, one group per input state; `cell_leakage_power` is their mean |

A slow input into a light load moves the output before the input reaches 50%, so `cell_fall` turns negative at the slow end of the table (-0.49 ns at 5 ns and 1 fF, typical corner). That is the real behaviour of the inverter, whose switching point sits below VDD/2, and the tables keep it.

The internal energy of a falling output is slightly negative at the fast end of the table (-4 to -6 fJ at the typical corner). While the input rises it pushes charge through the PMOS gate and the A to VDD wiring into the supply, so VDD takes energy back. The input source supplies that energy, and it comes back out of VDD on the next rising output, so `rise_power` plus `fall_power` is the figure that matters.

## Table points

A 3.3 V row sees loads from one input of our own (3.3 fF) to a long route. The load index runs from 1 fF to 0.16 pF, with FO4 (13 fF) near its middle, and the slew index from 20 ps to 5 ns, which covers what `kahv_inv_1` drives into 0.16 pF at the slow corner (4.4 ns). Both indexes are denser than a plain doubling below 20 fF and above 1 ns, because that is where `cell_fall` bends and changes sign. The points are in `char/static.toml`.

| Index | Points |
|---|---|
| `index_1`, input slew (ns) | 0.02, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.4, 2, 2.8, 4, 5 |
| `index_2`, load (pF) | 0.001, 0.002, 0.0035, 0.005, 0.0075, 0.01, 0.015, 0.02, 0.04, 0.08, 0.16 |

The entry at 0.2 ns and 0.015 pF gives the pin capacitance and the Verilog `specify` delays (`char/verilog.py`, which states the entry in the file's header).

## Row cells

`kahv_tap` and `kahv_fill_1` have no signal pin, so their Liberty entries hold the area, a footprint, `dont_touch`, `dont_use`, the power pins and the leakage from their own `op` deck. Sign-off takes a bench in place of its logic and arcs checks for them. `char/benches/row_cells.sp` (bench `row_cells`) powers both cells from the corner's supply, and two [[spec]] rows hold their supply current at or below 1 pA. Magic extracts no well diode from either cell, so that bench sees the wiring capacitance only.

## Power-clocked cells

The PFAL cells have rows of kind `pfal` in `cells/kahv_cells.csv`. Their inputs are the dual-rail data pairs and the power clock (`A A_N PC` for `kahv_pfal_inv_1`), their outputs are Y and Y_N, and their functions are written over the true rails only (`Y=A&B;Y_N=!(A&B)` for `kahv_pfal_and2_1`). `char/functions.py` refuses a row without PC, an input without its partner, a function that reads PC or an `_N` input, and a Y_N that is not the complement of Y for every input value.

The static characteriser leaves these cells out, so the static Liberty files hold the static and row cells only. The PFAL cells have Liberty files of their own (section Power-clocked Liberty files). Each Verilog model loads the function of Y into a register on the rising edge of PC and drives Y and Y_N from it while PC is high, whatever the inputs do, including a (0,0) pair. While PC is low both outputs read 0. `tests/test_70_char.py` drives both models through every legal input value in iverilog, and shows that a latch planted by `tests/faults/pfal_latch.patch` fails the hold steps. The delays of their `specify` blocks come from the typical power-clocked file.

## Trapezoid bench

`char/benches/pfal_trapezoid.sp` (bench `pfal_trapezoid`) drives both PFAL cells with a trapezoid PC that rises, holds, falls and waits for T each. Every input pair is valid through PC's rise and (0,0) from just after its peak, and every measured cycle follows one cycle of the opposite data. The sweep covers T = 10, 15, 25 and 50 ns with 10 and 50 fF on each output and every legal data value, all in one ngspice process. T = 10 ns is the shortest ramp, rounded up, at which the extracted AND2 at ss with 50 fF still reaches 90% of the PC peak by the end of the rise (89.25% at 9 ns, 90.32% at 9.5 ns and 91.20% at 10 ns, each from `python3 char/benches/run_trapezoid.py --netlists build/extracted --corner slow_3p00V_125C --periods T`).

| Figure | Meaning |
|---|---|
| `inv_peak_pct`, `and2_peak_pct` | Least share of the PC peak that the output meant to be high reaches by the end of PC's rise |
| `inv_residual_v`, `and2_residual_v` | Greatest voltage on the output that was high, from the end of PC's fall through the whole wait |
| `inv_held_ok`, `and2_held_ok` | 1 when, at the end of every hold, the output that the Verilog model makes 1 is above 90% of the peak and the other is within 10% of ground |

The same deck runs the two cells without their clamps, as subcircuits of its own with the schematic's sizes, so that the clamps' effect stands beside the cells' figures. These are the worst figures of `signoff sim signoff/kahv.toml pfal_trapezoid` on the extracted netlists, with the schematics beside them from `python3 char/benches/run_trapezoid.py` (no `--netlists`):

| Figure | typ_3p30V_25C | slow_3p00V_125C | Schematic, typ / slow |
|---|---|---|---|
| `inv_peak_pct` | 95.67 | 91.98 | 95.85 / 92.43 |
| `inv_residual_v` | 1.097 | 1.165 | 1.090 / 1.159 |
| `and2_peak_pct` | 95.71 | 91.38 | 95.84 / 91.92 |
| `and2_residual_v` | 1.095 | 1.163 | 1.091 / 1.159 |
| Unclamped inverter (a schematic subcircuit in every run), peak / residual | 95.88 / 1.466 | 91.53 / 1.439 | |
| Unclamped AND2 (likewise), peak / residual | 95.83 / 1.467 | 82.24 / 1.440 | |

`make trapezoid` runs the same bench on the extracted netlists, both corners at once, and writes each cell's worst peak, residual and held figures at each corner to `char/trapezoid.toml`, which is committed and which the datasheets read. The clamps take 0.27 to 0.37 V off the residual. Without them the AND2 does not reach 90% at the slow corner, because the old high output's residual keeps the opposite latch NMOS on while PC rises. The highest 0 of a power-clocked output is declared as the worst extracted residual plus `levels.residual_margin`, 1.165 + 0.15 V, rounded up to 1.32 V, and the residual rows of `signoff/kahv.toml` hold both cells below it at both corners. `tests/test_75_trapezoid.py` checks the measurements on stand-in cells with set waveforms, a case just past each limit, a run that stops, a missing cell and garbled logs, and reads one run's waveforms in Python as a second measurement.

## Power-clocked Liberty files

The PFAL cells go into `kahv_pc_typ_3p30V_25C.lib` and `kahv_pc_slow_3p00V_125C.lib`. `char/power_clocked.py` writes them to `build/lib/` from the extracted netlists with the settings in `char/power_clocked.toml`, `make lib` runs it, and `make views` copies both files to `lib/` beside the static ones. Each corner of `signoff/kahv.toml` lists its static and its power-clocked file.

Each cell is an `ff (IQ, IQN)` clocked on PC, whose `next_state` is the function of Y over the true rails (`!A` for the inverter, `(A & B)` for the AND2). `clear` and `preset` are both `!PC` with both `clear_preset_var` at `L`, so Y (`IQ`) and Y_N (`IQN`) read 0 together while PC is low. PC is the clock pin, and each output has two arcs from it:

| Arc | `timing_type` | Tables | Measured while |
|---|---|---|---|
| Output rises with PC | `rising_edge` | `cell_rise`, `rise_transition` | PC rises with a valid pair |
| Output falls with PC | `clear`, `positive_unate` | `cell_fall`, `fall_transition` | PC falls with the pair still held |

A rising PC can only raise an output, so the rising-edge arcs have no fall tables. The falls are clear arcs because OpenSTA drops a preset arc with a fall table without a warning (Design review, C3). The energy per cycle goes into the `internal_power` of PC. Every data rail also carries setup and hold against PC (section Setup and hold).

### Thresholds

When PC falls with the pair at (0,0), as in four-phase operation, the output that was high is left floating at its residual. The worst residual on the extracted netlists is 1.165 V (section Trapezoid bench), so the highest 0 is 1.32 V, which is 44% of the slow corner's 3.0 V peak. Thresholds hold for a whole file, and every threshold of the power-clocked files, on both edges, must sit above that level:

| Threshold | Share of the PC peak | `typ_3p30V_25C` | `slow_3p00V_125C` |
|---|---|---|---|
| Slew, lower | 60% | 1.98 V | 1.80 V |
| Delay, input and output | 75% | 2.475 V | 2.25 V |
| Slew, upper | 90% | 2.97 V | 2.70 V |

The upper slew threshold is also the lowest 1 that sign-off is given. The characteriser takes the residual from its settings and `levels.residual_margin` from the rule table, and refuses a lower slew threshold that is not above the highest 0 at every corner. The static files keep 20, 50 and 80%.

### Bench

PC is a trapezoid of four equal quarters (rise, hold, fall and wait), as in the trapezoid bench. Its straight ramps take `index_1` between 60 and 90%, which is how sign-off drives PC, so a quarter lasts `index_1` / 0.3 (10 ns at 3 ns). Each table point is one transient of three cycles after a quarter at 0 V:

| Cycle | Quarters | Pair |
|---|---|---|
| First | 1 to 5 | A pair that drives the other output high, held throughout |
| Measured | 5 to 9 | The measured pair, set at 4.5 while PC is low and held through the rise, the hold and the fall |
| Energy | 9 to 13 | The first pair again, set at 8.5, and (0,0) from PC's peak on |

Each rail switches in a twentieth of a quarter. The measured cycle follows a cycle of opposite data (Design review, DR4) and keeps its pair as the `vectors` of `signoff/kahv.toml` do, so it is the cycle that sign-off simulates again. With the pair held through the fall the outputs follow PC back to 0 V, so the measured cycle starts from empty outputs. The energy cycle follows four-phase order instead, and its output keeps its residual.

The deck holds one instance of the cell for every legal pair after every pair that drives the other output high, which is 2 instances for the inverter and 6 for the AND2. Each instance has its own loads (the same on Y and Y_N) and zero-volt meters on PC, VDD and every rail, and all of them share one PC source. One ngspice process per cell and corner loads the kit's models once, solves the leakage states and then runs every table point in one `.control` loop, with one thread, `.option seed=1` and a largest time step of a hundredth of a quarter. The runs work in `build/char_pc/CELL/CORNER/`, where `point_N` is the waveform of the N-th point (slews outer, loads inner). They run in a pool as wide as the machine's cores, the AND2 first.

| Liberty figure | Measured as |
|---|---|
| `cell_rise` | 75% of PC rising to 75% of the output rising |
| `rise_transition` | 60 to 90% of the output, where 90% must come before PC's rise ends |
| `cell_fall` | 75% of PC falling to 75% of the output falling, before the measured cycle ends |
| `fall_transition` | 90 to 60% of the output, likewise |
| PC `rise_power`, `fall_power` | Energy into PC over the energy cycle's rise and hold, and over its fall and wait |
| PC `rise_capacitance`, `fall_capacitance` | Charge into PC over the measured cycle's rise and hold, or its fall and wait, less the charge on both loads, over the peak |
| Data pin `rise_capacitance`, `fall_capacitance` | Charge into the rail while it switches with PC low, over the peak |
| `leakage_power` | Power from PC, VDD and the rails at the operating point, one group for each legal pair with PC at 0 V and at its peak |

Every percentage is of the corner's PC peak, and delays and transitions come from the measured cycle. Each table entry is the worst over the instances that switch that output. The energy is that of the instance with the greatest energy per cycle, and each capacitance is the greatest. The sum of `rise_power` and `fall_power` is the energy per cycle, and it includes what charging the load costs, because PC takes most of the load's charge back as it falls. A point fails, and with it the whole run, if the output does not reach 90% before PC's rise ends, if a crossing falls outside its cycle, or if the output that should stay low passes the highest 0 in the measured cycle. With PC at its peak the cross-coupled latch also has a balanced solution near mid-rail that draws about 0.1 mA, so each leakage state starts from a `.nodeset` of the state that its pair evaluates.

### Table points

| Index | Points |
|---|---|
| `index_1`, PC transition (ns) | 3, 4.5, 6, 9, 12, 15 (T = 10 to 50 ns) |
| `index_2`, load on each output (pF) | 0.001, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05 |

The range ends at 3 ns and 50 fF because T = 10 ns is the shortest ramp, rounded up, at which the trapezoid bench finds the extracted AND2 at the slow corner with 50 fF still reaching 90% of the peak by the end of PC's rise. The delays grow almost linearly with the load and barely change with the ramp, and the transitions follow PC's own, so no table bends sharply (sign-off's arcs check found no bend to simulate). Pin capacitance and the `specify` delays of the PFAL models are taken at 3 ns and 0.01 pF, which is T = 10 ns with the trapezoid bench's smaller load. Each PFAL model gets `(PC => Y)` and `(PC => Y_N)`, with the rise from the rising-edge `cell_rise` and the fall from the clear `cell_fall` of the typical file, and `char/verilog.py` states the entry in the header of `verilog/kahv.v`.

These are the entries at the corners of the range from `make lib` on this tree (`build/char_pc/summary.json`), in ps:

| Cell | Corner | Output, table | 3 ns, 1 fF | 3 ns, 50 fF | 15 ns, 1 fF | 15 ns, 50 fF |
|---|---|---|---|---|---|---|
| `kahv_pfal_inv_1` | `typ_3p30V_25C` | Y, `cell_rise` | 69 | 615 | 68 | 609 |
| | | Y, `cell_fall` | 67 | 573 | 68 | 591 |
| | | Y_N, `cell_rise` | 69 | 615 | 68 | 609 |
| | | Y_N, `cell_fall` | 67 | 573 | 68 | 591 |
| `kahv_pfal_inv_1` | `slow_3p00V_125C` | Y, `cell_rise` | 111 | 1018 | 108 | 979 |
| | | Y, `cell_fall` | 106 | 902 | 108 | 934 |
| | | Y_N, `cell_rise` | 110 | 1017 | 108 | 978 |
| | | Y_N, `cell_fall` | 106 | 901 | 107 | 934 |
| `kahv_pfal_and2_1` | `typ_3p30V_25C` | Y, `cell_rise` | 62 | 643 | 62 | 604 |
| | | Y, `cell_fall` | 60 | 567 | 61 | 585 |
| | | Y_N, `cell_rise` | 63 | 609 | 62 | 603 |
| | | Y_N, `cell_fall` | 61 | 567 | 62 | 586 |
| `kahv_pfal_and2_1` | `slow_3p00V_125C` | Y, `cell_rise` | 100 | 1117 | 98 | 970 |
| | | Y, `cell_fall` | 96 | 893 | 97 | 924 |
| | | Y_N, `cell_rise` | 101 | 1009 | 99 | 969 |
| | | Y_N, `cell_fall` | 97 | 893 | 98 | 925 |

The transitions lie within 0.6 ns of the PC transition everywhere (2.43 to 3.56 ns at 3 ns, 14.43 to 15.53 ns at 15 ns). The AND2's Y, whose function network is two NMOS in series, is the slowest output. At 3 ns and 10 fF the energy per cycle is 23.8 fJ (typical) and 23.2 fJ (slow) for the inverter and 25.6 and 24.8 fJ for the AND2. The inverter's figures agree with the energy study's constant-data figures at T = 10 ns (23.9 and 23.3 fJ, from `make energy`), which is expected, because the energy cycle starts from empty outputs. The study's alternating data costs 9% more. PC's own capacitance, the mean of its rise and fall figures, is 8.2 to 8.3 fF for the inverter and 9.6 to 9.7 fF for the AND2, and each data rail carries 1.0 to 1.3 fF.

### Sign-off and checks

`signoff run signoff/kahv.toml --only logic,liberty,arcs` passes every delay, slew, capacitance and leakage item of both PFAL cells at both corners, and the logic check passes with the configured `legal`, `levels` and `vectors`. Sign-off takes PC's capacitance as charge over swing at its lightest load (1 fF), 9.2 to 10.9 fF, against 8.2 to 10.1 fF in the files, which leave the loads out. It does not compare PC's energy ('not simulated, since no allowed input sequence shows them: kahv_pfal_inv_1 energy/PC, kahv_pfal_and2_1 energy/PC'). The liberty check finds no arc, setup or hold missing now that the files hold the constraints of section Setup and hold, and it asks for no `$setup` or `$hold` in the Verilog models.

`tests/test_72_pc_char.py` checks the characteriser's own measurements. Made-up waveforms place each crossing just inside and just outside its window, including an output that peaks at 89.9% and at 90.1% and a low output just under and over the highest 0. The tests also take the worst over instances given in either order and feed garbled or missing ngspice output, which must fail. The stand-in in `tests/cases/pc_char/standin.spice` has closed-form answers:

| Figure | Stand-in | Hand calculation | Test window |
|---|---|---|---|
| `cell_rise`, `rise_transition` | Each output follows PC through 10 kOhm while it charges | Exact response of an RC to a ramp | 1% |
| `cell_fall`, `fall_transition` | The same output discharges through 4 kOhm | Likewise, so a swapped edge is 2.5 times off | 1% |
| PC energy | 5 fF on PC, and the output keeps its charge from its rail's fall on | Integral of V(PC)·I over the energy cycle | 1% |
| Capacitance | 5, 1 and 2 fF on PC, A and A_N | The capacitors themselves | 2% |
| Leakage | 100 GOhm on PC, 200 GOhm on VDD and 1 TOhm on each output | V²/R | 0.1% |

On this 8-core machine `make lib` took 113 s for the power-clocked files, with 101 and 109 s for the two AND2 runs (2.4 and 2.6 s a point) and 28 s for each inverter run. Held to two cores (`taskset -c 0,1`), the step took 135 s.

## Setup and hold

A PFAL gate takes its value while PC rises, so its data rails must be settled before the rise and must not move again too early. The power-clocked files carry three constraints against PC on every data rail (A, A_N, B and B_N), split by the edge of the rail, because the four-phase return is a falling rail while PC is still high (Design review, R2). Both rails of a pair get the same constraints, since a falling A_N is as real a path as a falling A and OpenSTA checks a rail only where its pin has the group.

| `timing_type` | Table | Rail | Edge found by bisection |
|---|---|---|---|
| `setup_rising` | `rise_constraint` | Rising | The latest completion of the rail, after PC has started to rise, at which the cell is not disturbed |
| `hold_rising` | `fall_constraint` | Falling | The earliest start of the rail's fall, before PC has peaked, at which the cell is not disturbed |
| `hold_falling` | `rise_constraint` | Rising | The earliest start of the next rail's rise, while PC falls, at which the cell is not disturbed |

A cell is disturbed when, in the measured cycle, the output that its Verilog model makes 1 ends the hold below 90% of the peak (which also catches a wrong value), when the output that should be 0 passes the highest 0 (1.32 V) between the start of PC's rise and the end of the wait, when the 1 is still above the highest 0 after the fall, or when the energy that the instance draws from PC and from its rail sources over the cycle exceeds the same instance's energy with settled rails by more than `pc.disturb_energy_pct` (5%). The energy rule is what makes the constraints adiabatic. A late rail lets the function network switch with PC already part way up, and the step is paid as non-adiabatic loss long before the logic fails. The rails count as well as PC, because in a pipeline each rail is the previous stage's output, and the charge a late rail leaves behind is paid by the previous PC (Design review, M5). The settled rails are the bounds of the four-phase discipline: a rising rail complete as PC starts to rise, a falling rail that leaves as PC peaks, and a next rail that starts to rise as PC ends its fall.

An edge is stored as a share of PC's full ramp: where the rising rail completes (setup), or where the falling rail or the next rising rail starts (holds), counted from the start of PC's rise, or of its fall for `hold_falling`. The rail's own ramp enters through that definition. A full ramp lasts the 60 to 90% transition over 0.3, and every Liberty value runs between 75% crossings, so with d = 0.75, T<sub>PC</sub> and T<sub>rail</sub> the full ramps and s the share:

| `timing_type` | Value between 75% crossings |
|---|---|
| `setup_rising` | (d − s)·T<sub>PC</sub> + (1 − d)·T<sub>rail</sub> |
| `hold_rising` | (s − d)·T<sub>PC</sub> + (1 − d)·T<sub>rail</sub> |
| `hold_falling` | (s − (1 − d))·T<sub>PC</sub> + d·T<sub>rail</sub> |

For example, with PC at its fastest (3 ns, so T<sub>PC</sub> = 10 ns) and a rail that switches in 0.2 ns (0.06 ns), a setup edge at s = 0 is 7.55 ns. The Liberty value is the edge moved by `pc.constraint_margin` (5% of PC's ramp) toward the safe side. Note that `hold_falling` is a check against the falling edge of PC on a rising-edge `ff`. OpenSTA and sign-off's liberty check both read it without a complaint.

### Bisection

The edges are bisected on the extracted netlists at both corners, after a cycle of opposite data, at the four points where a four-phase rail can occur: the fastest and the slowest PC (3 and 15 ns), each with the fastest rail (0.06 ns) and with a rail as slow as PC. A rail slower than PC has no edge to find, because its own ramp spans several of PC's quarters (Design review, M1). `make constraints` runs `char/setup_hold.py bisect` and writes the edges to `char/constraints.toml`, which is committed, and `char/power_clocked.py` builds the constraint tables from that file. The bisections take about 100 transients per cell and corner, too many for every build. On this 8-core machine with four runs at once the step took 323 s, with the AND2 runs last, and a second run on the same netlists (`python3 char/setup_hold.py bisect --out` to another file, 341 s) wrote the same file byte for byte.

Each cell and corner is one ngspice process per step, with one thread, `.option seed=1` and a largest step of a hundredth of PC's quarter. PC runs two cycles of four equal quarters and then stays at 0 V. The first cycle carries the opposite data, so that the measured cycle follows a cycle that left the other output's residual behind (Design review, DR4). The tested rail's edges in the measured cycle take the rail's ramp, and every other edge a twentieth of a quarter. Each instance sits behind its own zero-volt sources on PC and on each rail, and the energy is the integral of V·I of all of them from the start of the wait before the measured rise to the end of the measured wait, widened where a rail is slower than a quarter. The waveforms are read and judged in Python.

| Cell | Tested rails | Other pair | Loads on each output | Instances |
|---|---|---|---|---|
| `kahv_pfal_inv_1` | A, A_N | | 1, 10 and 50 fF | 6 |
| `kahv_pfal_and2_1` | A, A_N, B, B_N | (1,0), so the tested rail alone decides | 1, 10 and 50 fF | 12 |

The edges bound a late rail only where it alone decides the output. With A at 0, a B rail that completes at the AND2's `setup_rising` value can draw more than `pc.disturb_energy_pct` over its settled cycle, and there only the logic and level rules hold.

A first step runs both ends of every search with the settled rails. The safe end is the settled rail itself and must work. The unsafe end must be disturbed: a rising rail complete at PC's peak, a falling rail that starts as PC starts to rise, and a next rail that completes as PC starts to fall. Seven halvings follow, each with one run per search, so every edge is known to 1/128 of its bracket, which is 0.8 to 1.6% of PC's ramp. The cell's edge is the last share at which every instance worked. If an end does not hold, or a run stops short, the step fails and no file is written.

### Edges

These are the edges of `make constraints` on this tree (`char/constraints.toml`), as shares of PC's ramp, at PC and rail transitions of 3 and 0.06, 3 and 3, 15 and 0.06, and 15 and 15 ns:

| Cell | Corner | `setup_rising` | `hold_rising` | `hold_falling` |
|---|---|---|---|---|
| `kahv_pfal_inv_1` | `typ_3p30V_25C` | 0.156, 0.508, 0.109, 0.594 | 0.531, 0.422, 0.438, 0.234 | 0.904, 0.641, 0.937, 0.703 |
| | `slow_3p00V_125C` | 0.172, 0.477, 0.125, 0.539 | 0.586, 0.492, 0.461, 0.305 | 0.888, 0.594, 0.922, 0.672 |
| `kahv_pfal_and2_1` | `typ_3p30V_25C` | 0.141, 0.508, 0.109, 0.594 | 0.531, 0.422, 0.445, 0.234 | 0.904, 0.641, 0.937, 0.703 |
| | `slow_3p00V_125C` | 0.156, 0.469, 0.117, 0.539 | 0.594, 0.492, 0.461, 0.305 | 0.888, 0.609, 0.922, 0.688 |

The energy rule set every one of these edges (the `by` column of the file). With the fastest rail a rising rail may complete 11 to 17% into PC's rise. A rail as slow as PC crosses half the supply half a ramp before it completes, so its edge lies about half a ramp later. The holds leave wide room. A falling rail may leave once PC is 23 to 59% up, where the four-phase return leaves at the peak, and the next rail may start to rise 59 to 94% into PC's fall, where the return starts it at the end.

On the inverter at the typical corner with 10 fF and a quarter of 10 ns, a rail complete at 30% of PC's rise drew 29.47 fJ from PC against 25.93 fJ with settled rails, and 24.51 fJ against 19.60 fJ from PC and the rails together (+25.0%). With 1 fF the same rail drew less from PC alone (14.37 against 15.35 fJ) and more in all (9.70 against 9.03 fJ, +7.4%), which is why the rails are metered (`python3 char/setup_hold.py sweep --cell kahv_pfal_inv_1 --corner typ_3p30V_25C --point 3 0.06 --constraint setup_rising --shares 0 0.3`).

An early falling rail costs energy in these cells too, since the PMOS whose body sits on VDD takes over the charging only once PC is well up, so the energy rule sets the `hold_rising` edges as well. The energy can also fall. With 1 fF a rail that left 10% into PC's rise drew 10.5% less than with settled rails, and there only the logic and level rules bound it, because the cell had already evaluated the wrong value (`... --constraint hold_rising --shares 0.3 0.1`).

### Liberty values

`index_1` of the constraint tables is PC's transition and `index_2` the rail's (0.06, 0.5, 3, 9 and 15 ns). At the four points each value comes from its own edge. Between them the edge is linear in PC's transition, and at one PC transition linear in the rail's, from the fastest rail to a rail as slow as PC. Entries with a rail slower than PC take the worst of the four edges: the earliest setup completion and the latest hold start. Because the values grow with PC's transition, a timing script must give each power clock its transition (`set_clock_transition`).

### Bench

Sign-off does not simulate constraints for cells with `vectors`, so the benches `pfal_setup_hold_inv` and `pfal_setup_hold_and2` of `signoff/kahv.toml` hold them on the extracted netlists at both corners. Each is a command bench, `python3 char/setup_hold.py check --signoff --cell CELL`, which reads the corner, the models and the netlist from sign-off's environment and the values from the committed power-clocked file of that corner, then runs the instances above in one ngspice process. At each of the four points and for each constraint it runs the Liberty value and the value moved 10% of PC's ramp toward the unsafe side, which is twice the margin, so a row fails when an edge moves past the margin either way. It also runs the design review's cases C2 and C1 at the fastest PC and rail, and the three values of the entry with PC at 3 ns and a 15 ns rail, which take the worst edge (Design review, M1). The settled runs of each kind and point come with them, 39 transients in all.

| Figure (prefix `inv_` or `and2_`) | Meaning |
|---|---|
| `setup_rising_works`, `hold_rising_works`, `hold_falling_works` | 1 when every instance works at the Liberty value at each of the four points |
| `setup_rising_tight`, `hold_rising_tight`, `hold_falling_tight` | 1 when some instance is disturbed at the value moved 10% toward the unsafe side, at each of the four points |
| `slow_rail_works` | 1 when every instance works at all three values of the 3 ns PC and 15 ns rail entry |
| `c2_disturbed` | 1 when every instance with 10 fF is disturbed by a rail complete at 70% of PC's rise (C2) |
| `c1_disturbed` | 1 when every instance with 1 fF is disturbed by the next rail rising in 0.2 ns as PC starts to fall (C1) |

Every figure was 1 for both cells at both corners in `signoff sim signoff/kahv.toml pfal_setup_hold_inv` and `... pfal_setup_hold_and2`, whose command logs list each run with its worst energy rise. At the Liberty values the energy rose by at most 3.7%, and 10% past them by 6.7 to 35.6% (inverter, typical). C2 and C1 leave the wrong value or lift the low output to 2.05 V. On this 8-core machine the inverter bench took 59 s and the AND2 bench 146 s, both corners at once.

`python3 char/setup_hold.py check --cell CELL` runs the same check outside sign-off, and `sweep` runs any shares of one constraint at one point and prints every instance's levels and energies.

### Checks

`tests/test_74_setup_hold.py` checks the measurements on set waveforms: a 1 just above and below 90% of the peak, a 0 and a residual just either side of 1.32 V, an energy 4.99 and 5.01% over the settled one, and the energy of a set current against its hand calculation. It also checks the Liberty formulas at hand-calculated points, the worst edge and the worst instance taken in either order, the interpolation between the points, the slow-rail entries, and missing or garbled edge files. Stand-ins in `tests/cases/setup_hold/standins.sp` draw extra energy from PC while it rises with the pair at (0,0) or falls with a rail high, so each of their edges is known in closed form. The bisection must find every one within its resolution, and the check must pass at those edges and fail `works` and `tight` with the edges moved past the margin each way. A bisection whose settled rails fail or whose unsafe end works, a missing cell and a garbled waveform must fail. The module also checks that both committed files hold each cell's tables on every data rail, built from the committed edges.

Sign-off does not simulate the bench's energy, so the same module compares it at one point with a second simulation. On the extracted inverter at the typical corner, with 10 fF and a rail complete at 30% of a 10 ns rise, the bench's instance drew 24.51 fJ from PC and the rails over its window (29.44 fJ from PC). The energy study's bench, with the same late rail (Energy study of the PFAL cells, section Benches) and its own meters over the same window, drew 24.47 fJ (29.66 fJ from PC). The test holds both within 5%.

The central block meets every setup and hold check with a quarter of 10 ns: `block/sta.tcl` reports a worst setup slack of 3.14 ns (typical) and 3.22 ns (slow), and a worst hold slack of 3.15 and 3.69 ns, and `tests/test_90_block_sta.py` holds both at zero or above.

## Figures

`make` prints the FO4 delay, the area and the input capacitance of `kahv_inv_1` beside the kit's `sg13g2_inv_1` at its nominal corner (`char/figures.py`). The FO4 delay is read from the tables at the chain's fixed point: each stage drives four copies of itself, and its input slew is the transition of a stage like it. These are the figures of `make` on this tree:

| Cell | Library | FO4 delay, ps (rise, fall) | Area, um2 | Input capacitance, fF |
|---|---|---|---|---|
| `kahv_inv_1` | `kahv_typ_3p30V_25C` | 209 (224, 195) | 9.68 | 2.88 |
| `sg13g2_inv_1` | `sg13g2_stdcell_typ_1p20V_25C` | 61 (62, 61) | 5.44 | 2.87 |

The thick-oxide inverter is about 3.4 times slower than the kit's 1.2 V inverter and 1.8 times larger, which is what the 0.45 um gates, the 7 nm oxide and the guard rings cost. Its narrow NMOS (0.30 um, for the switching point) slows the fall and the smaller input speeds the rise. The NMOS of 0.50 um drawn before gave 200 ps (239, 161) and 3.31 fF in the same flow.

## Checks on the characteriser

Three figures are compared with something other than the tables themselves, in `tests/test_70_char.py`, on the output of the same `make`:

| Figure | Compared with | Result |
|---|---|---|
| Input capacitance, typical | Gate area times ε0·3.9 / `toxo` of the kit's models, plus the extracted wiring on A with the A to Y coupling counted twice: 2.10 + 1.24 = 3.34 fF | 2.88 fF, 0.86 of the estimate (test window 0.75 to 1.25) |
| Supply energy of a rising output into 0.16 pF, 0.2 ns slew | C·V² of the load: 1.742 pJ (typical), 1.440 pJ (slow) | 1.769 and 1.461 pJ; a falling output draws -4.0 and -3.1 fJ |
| FO4 delay from the tables, typical | A five-stage FO4 chain of the extracted inverter in ngspice (`char/templates/fo4.sp.j2`, run by the characteriser) | Rise 224 against 239 ps, fall 195 against 194 ps (test window 10% for each edge) |

The characterisation step prints its wall time and the time of one table point for each deck, and `.ci/run` shows both in its build step. A `make` on an 8-core machine took 12 s for the step, with 9 s for each of the two 143-point inverter decks, about 0.06 s a point.
