# Energy study of the PFAL cells

The energy study compares each PFAL cell with a static CMOS cell of the same function on the same data. `kahv_pfal_inv_1` is compared with the static `kahv_inv_1`, and `kahv_pfal_and2_1` with `static_and2`, a static AND2 schematic (section Static AND2). The PFAL cells and `kahv_inv_1` are the netlists that `signoff extract signoff/kahv.toml` writes to `build/extracted/`. Both pairs run at both corners of the specification, over the ramp time T of the power clock. `make energy` runs `char/energy.py --netlists build/extracted --work build/energy` with the settings in `char/energy.toml`, where each pair is one `[[pairs]]` entry. It writes the run folders, `summary.json`, a generated report with every figure and every sizing candidate (`energy.md`) and a plot of energy per cycle against T with one row per pair (`energy.png`, 92 kB) to `build/energy/`. CI runs only the cross-check, one point per cell and corner, inside `tests/test_85_energy.py`.

The inverter studied is the redrawn `kahv_pfal_inv_1` (clamps 0.50 um, latch and function NMOS 0.30 um, PMOS pair 0.66 um, rows `pfal.*` of `rules/kahv_rules.csv`), and the AND2 has the same widths. Every figure below comes from one run of `taskset -c 2-7 make energy JOBS=6` on this tree, except the figures of the first drawing and the few that name their own command. The inverter's energies, ratios and estimates in that run are the same to the last printed digit as in the run on the tree before the AND2 joined the study. The run folders are named in each section. Within a sweep folder, `point_N` is the waveform of the N-th ramp time in the order of the tables (`point_0` is 10 ns and `point_6` is 50 ns).

## Benches

The PFAL inverter is driven as in the trapezoid bench (Characterisation of the kahv cells, section Trapezoid bench). PC waits, rises, holds and falls for T each, so a cycle lasts 4T. Each input rail rises while PC waits, holds through PC's rise and falls in T/20 from PC's peak, so the pair is valid through the rise and (0,0) from the peak on. The rails come from ideal sources, and each instance reaches every data rail through its own zero-volt meter. Each output carries 10 fF.

The PFAL AND2 is driven in the same way, with a rail and a meter on each of A, A_N, B and B_N. Y is its high output when A & B is 1.

The static cell sees the same data and the same 10 fF on Y. Each of its inputs switches once, at the start of each cycle whose data on that input differs from the last one, in a ramp of 0.33 ns. That is the entry slew of the static characteriser (0.2 ns from 20 to 80%). When A and B of the static AND2 both change, they switch together. Its cycle is also 4T, so the cells of a pair are compared cycle by cycle.

| Pattern | Inverter, data of A | AND2, data of (A, B) |
|---|---|---|
| same | All 1 and all 0, run separately. The tables give the worse of the two, which is all 0 in every case | All (1, 1) and all (0, 0), run separately. The worse of the two is (1, 1) at T = 10 ns (typical) and 10 to 15 ns (slow), and (0, 0) at the longer T |
| alternating | 0, 1, 0, 1, ... | (0, 0), (1, 1), (0, 0), ..., so Y changes in every cycle |
| random | numpy `default_rng(1).integers(0, 2, 18)`: 0 1 1 1 0 0 1 1 0 0 1 0 0 1 0 0 1 1, so the 16 measured cycles hold 8 changes | numpy `default_rng(1).integers(0, 2, (18, 2))`, one row per cycle: (0, 1) (1, 1) (0, 0) (1, 1) (0, 0) (1, 0) (0, 1) (0, 0) (1, 1) (0, 0) (1, 1) (1, 1) (1, 0) (0, 1) (0, 0) (0, 0) (1, 0) (0, 0). Y changes in 7 of the 16 measured cycles, and A and B each in 11 |

Every pattern runs 18 cycles in one transient, and the first two are warm-up. Energies are per cycle, averaged over the 16 measured cycles.

| Figure | Measured as |
|---|---|
| PFAL energy per cycle | Integral of V(PC)·I into the cell over one cycle. What PC takes back during the fall counts negative |
| Split by phase | The same integral over the rise, hold, fall and wait of the cell's own PC |
| Charge into VSS | Integral of the cell's VSS current, per phase |
| VDD share | Energy from VDD, which only biases the NWell and the ntap ring of a PFAL cell |
| Static energy per cycle | Integral of VDD·I over the same cycle of 4T |
| Ratio | PFAL energy over static energy, on the same data at the same corner and T |

The input sources' energy is left out on both sides. Each cell sits behind its own zero-volt meters on PC, VDD and VSS (and the PFAL cells on every data rail), and the waveforms are read and integrated in Python with the characteriser's helpers. The largest time step is T/200. The static cells switch in well under a nanosecond whatever T is, so their step is also held to a tenth of the input ramp.

One instance can also have a late rail. The rail that rises in a chosen cycle then completes at a given share of that cycle's PC rise (0.3, for example) after a ramp given as a share of T (0.02), and it comes from the instance's own source. `window_energy` returns the energy that PC and each data rail deliver into one instance over a window, with what a source takes back counted negative. The study itself uses neither of these.

| Run folder under `build/energy/` | Contents |
|---|---|
| `PFAL/CORNER` | The extracted PFAL cell (`kahv_pfal_inv_1` or `kahv_pfal_and2_1`) on the four patterns, one ngspice process for the whole T sweep |
| `PFAL/CORNER_unclamped` | The same netlist without its two clamps, likewise |
| `STATIC/CORNER` | The static cell (`kahv_inv_1` or `static_and2`) on the four patterns |
| `PFAL/CORNER_estimate` | The DC runs behind the estimates |
| `CELL/CORNER_crosscheck` | The cross-check point of each of the four cells |
| `sizing/CORNER/grid_check_N`, `grid_energy_N` | The sizing candidates, 14 to a run |
| `sizing/CORNER/change_check_0`, `change_energy_0` | The other changes |

### Static AND2

The library has no static AND2, so the PFAL AND2 is compared with `static_and2`, a CMOS NAND2 followed by an inverter. It is a schematic reference, not a drawn cell. It is written as source in `char/static_and2.spice` with the kit's device names, and it has no layout, no extraction and no wiring capacitance. Every device is an `sg13_hv_nmos` or `sg13_hv_pmos` with L = 0.45 um, sized as in `kahv_inv_1` and given the diffusion areas and perimeters of that cell's extracted devices.

| Device | Type | W, um | Drain, gate, source |
|---|---|---|---|
| X0, X1 | `sg13_hv_pmos` | 0.66 each | NAND output, A or B, VDD (in parallel) |
| X2, X3 | `sg13_hv_nmos` | 0.30 each | NAND output to the stack node to VSS (in series), gates A and B |
| X4 | `sg13_hv_pmos` | 0.66 | Y, NAND output, VDD |
| X5 | `sg13_hv_nmos` | 0.30 | Y, NAND output, VSS |

The two series NMOS of the NAND2 are 0.30 um each, the width of the inverter's NMOS, and are not doubled to 0.60 um as a NAND2 would usually be to pull down as strongly as the inverter. We keep them narrow because the NMOS band of the kahv template holds at most `template.wn` = 0.50 um, so a drawn kahv NAND2 could not take a 0.60 um device without fingers. The PFAL AND2's own series function NMOS are 0.30 um as well. The narrow stack only slows the fall of the NAND output, and the bench requires Y to settle within each cycle of 4T (at least 40 ns), which it does at every point of the sweep. A wider stack would add gate and junction capacitance on the inputs and the NAND output, and so raise the reference's energy. Note that the stack node takes a contacted diffusion's area and perimeter on both devices, where a drawn NAND2 would share one smaller diffusion.

## Energy per cycle of the inverter

All figures in fJ per cycle. The last two columns are the estimates described below, printed for comparison and never used as limits.

`typ_3p30V_25C`:

| T, ns | PFAL, same | PFAL, alternating | PFAL, random | Static, alternating | Static, random | Ratio, alternating | Ratio, random | (RC/T)·C·V² | C·\|Vtp\|²/2 |
|---|---|---|---|---|---|---|---|---|---|
| 10 | 23.9 | 26.0 | 25.0 | 65.9 | 33.0 | 0.39 | 0.76 | 1.41 | 14.1 |
| 12 | 22.9 | 24.9 | 23.9 | 65.9 | 33.0 | 0.38 | 0.72 | 1.17 | 14.1 |
| 15 | 21.8 | 23.6 | 22.7 | 65.9 | 33.0 | 0.36 | 0.69 | 0.94 | 14.1 |
| 20 | 20.6 | 22.3 | 21.4 | 65.9 | 33.0 | 0.34 | 0.65 | 0.70 | 14.1 |
| 25 | 19.8 | 21.4 | 20.6 | 65.9 | 33.0 | 0.33 | 0.63 | 0.56 | 14.1 |
| 35 | 18.8 | 20.3 | 19.6 | 65.9 | 33.0 | 0.31 | 0.59 | 0.40 | 14.1 |
| 50 | 18.0 | 19.4 | 18.7 | 65.9 | 33.0 | 0.29 | 0.57 | 0.28 | 14.1 |

`slow_3p00V_125C`:

| T, ns | PFAL, same | PFAL, alternating | PFAL, random | Static, alternating | Static, random | Ratio, alternating | Ratio, random | (RC/T)·C·V² | C·\|Vtp\|²/2 |
|---|---|---|---|---|---|---|---|---|---|
| 10 | 23.3 | 25.7 | 24.5 | 53.5 | 26.8 | 0.48 | 0.91 | 1.95 | 12.5 |
| 12 | 22.0 | 24.2 | 23.1 | 53.5 | 26.8 | 0.45 | 0.86 | 1.63 | 12.5 |
| 15 | 20.7 | 22.7 | 21.7 | 53.5 | 26.8 | 0.42 | 0.81 | 1.30 | 12.5 |
| 20 | 19.3 | 21.1 | 20.2 | 53.5 | 26.8 | 0.39 | 0.75 | 0.98 | 12.5 |
| 25 | 18.4 | 20.1 | 19.2 | 53.5 | 26.8 | 0.37 | 0.72 | 0.78 | 12.5 |
| 35 | 17.3 | 18.7 | 18.0 | 53.5 | 26.8 | 0.35 | 0.67 | 0.56 | 12.5 |
| 50 | 16.3 | 17.6 | 17.0 | 53.5 | 26.8 | 0.33 | 0.63 | 0.39 | 12.5 |

The best ratio on random data is 0.57 at typical and 0.63 at slow, both at T = 50 ns, the end of the sweep. The ratio is still falling there, so a longer T would do a little better. On random and alternating data the PFAL inverter draws less than the static inverter at every T and both corners. It comes closest at the slow corner with T = 10 ns, the start of the range, where it draws 0.91 of the static figure on random data. On constant data the PFAL inverter is far above the static one at every point. The static inverter then draws only its leakage over 4T, 6.1e-6 to 3.0e-5 fJ at typical and 5.4e-4 to 2.7e-3 fJ at slow, so that ratio is formed against leakage alone and comes out at 5.9e5 to 3.9e6 (typical) and 6.0e3 to 4.3e4 (slow).

The clamped cell's energy falls with T on every pattern, by 24 to 31% from 10 to 50 ns, and barely depends on the data (alternating is at most 10% above constant data). The VDD share is -0.06 to +0.02 fJ per cycle.

### Without the clamps

The same extracted netlist with its two clamps removed and all wiring capacitance kept:

| T, ns | typ same | typ alternating | typ random | Ratio alt. / random | slow same | slow alternating | slow random | Ratio alt. / random |
|---|---|---|---|---|---|---|---|---|
| 10 | 24.6 | 76.1 | 50.3 | 1.15 / 1.53 | 23.4 | 61.1 | 42.2 | 1.14 / 1.58 |
| 12 | 23.6 | 78.6 | 51.1 | 1.19 / 1.55 | 22.3 | 61.0 | 41.6 | 1.14 / 1.56 |
| 15 | 22.6 | 82.7 | 52.7 | 1.26 / 1.60 | 21.0 | 61.8 | 41.4 | 1.16 / 1.55 |
| 20 | 21.5 | 89.9 | 55.7 | 1.36 / 1.69 | 19.7 | 64.1 | 41.9 | 1.20 / 1.57 |
| 25 | 20.8 | 97.1 | 59.0 | 1.47 / 1.79 | 18.9 | 66.7 | 42.8 | 1.25 / 1.60 |
| 35 | 20.0 | 111.2 | 65.6 | 1.69 / 1.99 | 17.9 | 72.4 | 45.1 | 1.35 / 1.69 |
| 50 | 19.3 | 131.1 | 75.2 | 1.99 / 2.28 | 17.0 | 80.9 | 48.9 | 1.51 / 1.83 |

Without clamps the inverter is above the static inverter on alternating and random data at every T and both corners. When the data changes, its energy grows with T (from 15 ns on at the slow corner). The clamps save 50 to 112 fJ per cycle on alternating data and 25 to 56 fJ on random data at typical. On constant data they change little (within 1.2 fJ).

The schematic figures quoted in karingdeck architecture (section Cells) are reproduced in form. At typical the schematic gave 26, 19 and 17 fJ with clamps (T = 5, 20 and 50 ns), where the extracted cell draws 22.3 and 19.4 fJ on alternating data at 20 and 50 ns. It carries 3.5 fF of wiring on each output besides the 10 fF load, which keeps it above the schematic. Without clamps the narrower latch and function NMOS of the redrawn cell cut the contention, and on alternating data it draws 89.9 and 131.1 fJ at 20 and 50 ns against the schematic's 89 and 141 fJ (the first drawing drew 183.7 fJ at 50 ns in its own `make energy`). The static inverter drew 62 fJ on the schematic and 65.9 fJ here.

## Energy per cycle of the AND2

The AND2 runs the same sweep as the inverter, with all seven ramp times and 16 measured cycles (run folders `kahv_pfal_and2_1/CORNER` and `static_and2/CORNER`). All figures in fJ per cycle, with the estimates as for the inverter (section Estimates).

`typ_3p30V_25C`:

| T, ns | PFAL, same | PFAL, alternating | PFAL, random | Static, alternating | Static, random | Ratio, alternating | Ratio, random | (RC/T)·C·V² | C·\|Vtp\|²/2 |
|---|---|---|---|---|---|---|---|---|---|
| 10 | 25.6 | 27.8 | 26.2 | 85.8 | 37.2 | 0.32 | 0.70 | 1.31 | 13.7 |
| 12 | 24.5 | 26.6 | 25.1 | 85.8 | 37.2 | 0.31 | 0.68 | 1.09 | 13.7 |
| 15 | 23.6 | 25.4 | 24.0 | 85.8 | 37.2 | 0.30 | 0.65 | 0.87 | 13.7 |
| 20 | 22.5 | 24.1 | 22.8 | 85.8 | 37.2 | 0.28 | 0.61 | 0.66 | 13.7 |
| 25 | 21.8 | 23.3 | 22.1 | 85.8 | 37.2 | 0.27 | 0.59 | 0.52 | 13.7 |
| 35 | 21.0 | 22.2 | 21.1 | 85.8 | 37.2 | 0.26 | 0.57 | 0.37 | 13.7 |
| 50 | 20.3 | 21.3 | 20.3 | 85.8 | 37.2 | 0.25 | 0.55 | 0.26 | 13.7 |

`slow_3p00V_125C`:

| T, ns | PFAL, same | PFAL, alternating | PFAL, random | Static, alternating | Static, random | Ratio, alternating | Ratio, random | (RC/T)·C·V² | C·\|Vtp\|²/2 |
|---|---|---|---|---|---|---|---|---|---|
| 10 | 24.8 | 26.9 | 25.1 | 68.7 | 29.3 | 0.39 | 0.86 | 1.82 | 12.1 |
| 12 | 23.4 | 25.5 | 23.8 | 68.7 | 29.3 | 0.37 | 0.81 | 1.52 | 12.1 |
| 15 | 22.0 | 24.0 | 22.5 | 68.7 | 29.3 | 0.35 | 0.77 | 1.21 | 12.1 |
| 20 | 20.5 | 22.4 | 21.1 | 68.7 | 29.3 | 0.33 | 0.72 | 0.91 | 12.1 |
| 25 | 19.7 | 21.4 | 20.1 | 68.7 | 29.3 | 0.31 | 0.69 | 0.73 | 12.1 |
| 35 | 18.7 | 20.1 | 19.0 | 68.7 | 29.3 | 0.29 | 0.65 | 0.52 | 12.1 |
| 50 | 17.8 | 19.0 | 18.0 | 68.7 | 29.3 | 0.28 | 0.61 | 0.36 | 12.1 |

On random data the PFAL AND2 draws 26.17, 22.83 and 20.28 fJ at T = 10, 20 and 50 ns at typical, against 37.20 to 37.21 fJ for `static_and2`, a ratio of 0.703, 0.614 and 0.545. At slow it draws 25.11, 21.07 and 18.01 fJ against 29.29 to 29.31 fJ, a ratio of 0.857, 0.719 and 0.615. The AND2 pair behaves much like the inverter pair. The PFAL AND2 draws 1.21 to 1.56 fJ (typical) and 0.64 to 1.05 fJ (slow) more than the PFAL inverter on random data, while `static_and2` draws 4.3 fJ (typical) and 2.5 fJ (slow) more than `kahv_inv_1`, because its NAND output switches as well. Its ratios are therefore a little lower than the inverter's. The clamped AND2's energy falls by 21 to 23% from 10 to 50 ns at typical and by 28 to 30% at slow, and alternating data is at most 9.3% above constant data. The VDD share is -0.045 to +0.043 fJ per cycle. On constant data the static AND2 draws only its leakage over 4T, 2.8e-5 to 1.2e-4 fJ at typical and 3.6e-3 to 9.0e-3 fJ at slow, so that ratio comes out at 1.7e5 to 8.7e5 (typical) and 2.0e3 to 6.3e3 (slow).

Without its clamps, with all wiring capacitance kept:

| T, ns | typ same | typ alternating | typ random | Ratio alt. / random | slow same | slow alternating | slow random | Ratio alt. / random |
|---|---|---|---|---|---|---|---|---|
| 10 | 26.3 | 83.6 | 50.6 | 0.97 / 1.36 | 24.9 | 67.5 | 42.7 | 0.98 / 1.46 |
| 12 | 25.3 | 86.0 | 51.2 | 1.00 / 1.38 | 23.7 | 67.1 | 41.9 | 0.98 / 1.43 |
| 15 | 24.5 | 90.2 | 52.5 | 1.05 / 1.41 | 22.3 | 67.5 | 41.5 | 0.98 / 1.42 |
| 20 | 23.5 | 97.6 | 55.1 | 1.14 / 1.48 | 21.0 | 69.4 | 41.7 | 1.01 / 1.42 |
| 25 | 22.9 | 105.0 | 58.0 | 1.22 / 1.56 | 20.2 | 72.0 | 42.4 | 1.05 / 1.45 |
| 35 | 22.1 | 119.5 | 63.9 | 1.39 / 1.72 | 19.3 | 77.5 | 44.3 | 1.13 / 1.51 |
| 50 | 21.5 | 140.1 | 72.5 | 1.63 / 1.95 | 18.6 | 85.9 | 47.5 | 1.25 / 1.62 |

Without clamps the AND2 is above `static_and2` on random data at every T and both corners. On alternating data it is just below the static AND2 at T = 10 ns at typical (0.97) and up to 15 ns at slow (0.98), where the unclamped inverter was above `kahv_inv_1` at every point. The difference lies in the static side, since `static_and2` draws 85.8 fJ on alternating data at typical against 65.9 fJ for `kahv_inv_1`. The clamps save 56 to 119 fJ per cycle on alternating data and 24.5 to 52 fJ on random data at typical, and 0.7 to 1.2 fJ on constant data.

## Best ratio

The best ratio is the least PFAL energy per cycle over the static cell's on random data over the sweep. `make energy` prints it for every pair and corner.

| Pair | Corner | Best ratio | At T, ns | PFAL, fJ | Static, fJ |
|---|---|---|---|---|---|
| `kahv_pfal_inv_1` / `kahv_inv_1` | `typ_3p30V_25C` | 0.568 | 50 | 18.73 | 32.95 |
| `kahv_pfal_inv_1` / `kahv_inv_1` | `slow_3p00V_125C` | 0.634 | 50 | 16.96 | 26.76 |
| `kahv_pfal_and2_1` / `static_and2` | `typ_3p30V_25C` | 0.545 | 50 | 20.28 | 37.21 |
| `kahv_pfal_and2_1` / `static_and2` | `slow_3p00V_125C` | 0.615 | 50 | 18.01 | 29.31 |

Every best ratio lies at the end of the sweep, and the ratio is still falling there for both cells.

## Split by phase

At typical with T = 50 ns, per measured cycle (energy from PC in fJ, charge into VSS in fC, run folders `kahv_pfal_inv_1/typ_3p30V_25C/point_6` and `kahv_pfal_inv_1/typ_3p30V_25C_unclamped/point_6`):

| Phase | Random | Into VSS | Alternating | Into VSS | Unclamped random | Into VSS | Unclamped alternating | Into VSS |
|---|---|---|---|---|---|---|---|---|
| rise | 103.47 | 21.47 | 104.15 | 25.41 | 155.50 | 117.16 | 211.43 | 219.16 |
| hold | 5.87 | -1.21 | 5.87 | -1.21 | 5.85 | -1.21 | 5.85 | -1.21 |
| fall | -90.61 | -15.50 | -90.61 | -15.50 | -86.17 | -12.35 | -86.17 | -12.35 |
| wait | 0.00 | -0.22 | 0.00 | 0.30 | 0.00 | 0.06 | 0.00 | 1.45 |

PC lends about 104 fJ during the rise and takes back 91 fJ during the fall. The contention shows in the rise. Without clamps, 117 fC (random) and 219 fC (alternating) reach VSS while PC rises, against 21 and 25 fC with clamps. With clamps, most of that charge flows through the low output's latch NMOS, which holds the low output at 0 V while PC and the rising output pull it up, through their coupling capacitance and, early in the rise, through the low side's PMOS. About half of it comes back in the fall, when the same coupling pulls the low output below 0 V. The device meters of the cross-check point (`kahv_pfal_inv_1/typ_3p30V_25C_crosscheck`, T = 10 ns) show 19 fC into VSS through that device during the rise, of 26 fC for the whole cell, and 9 fC back during the fall. The wait draws no energy, because PC is at 0 V. The slow corner has the same shape (`build/energy/energy.md`).

The AND2 has the same shape (run folders `kahv_pfal_and2_1/typ_3p30V_25C/point_6` and `kahv_pfal_and2_1/typ_3p30V_25C_unclamped/point_6`):

| Phase | Random | Into VSS | Alternating | Into VSS | Unclamped random | Into VSS | Unclamped alternating | Into VSS |
|---|---|---|---|---|---|---|---|---|
| rise | 109.41 | 23.88 | 110.31 | 28.14 | 157.55 | 108.56 | 225.06 | 225.08 |
| hold | 6.32 | -2.58 | 6.37 | -2.37 | 6.31 | -2.58 | 6.36 | -2.37 |
| fall | -95.45 | -18.36 | -95.38 | -18.39 | -91.41 | -15.60 | -91.34 | -15.63 |
| wait | 0.00 | 0.90 | 0.00 | 1.41 | 0.00 | 1.12 | 0.00 | 2.68 |

PC lends about 6 fJ more than to the inverter during the rise and takes back about 5 fJ more during the fall. Without clamps, 109 fC (random) and 225 fC (alternating) reach VSS during the rise, against 24 and 28 fC with clamps.

## Estimates

| Cell | Corner | C, fF | R, kOhm | Residual, V (PFAL / unclamped) | \|Vtp\|, V (PFAL / unclamped) |
|---|---|---|---|---|---|
| `kahv_pfal_inv_1` | `typ_3p30V_25C` | 3.48 + 10 | 7.11 | 0.871 / 1.297 | 1.448 / 1.330 |
| `kahv_pfal_inv_1` | `slow_3p00V_125C` | 3.48 + 10 | 11.95 | 0.922 / 1.242 | 1.360 / 1.262 |
| `kahv_pfal_and2_1` | `typ_3p30V_25C` | 3.01 + 10 | 7.11 | 0.866 / 1.288 | 1.449 / 1.332 |
| `kahv_pfal_and2_1` | `slow_3p00V_125C` | 3.01 + 10 | 11.95 | 0.915 / 1.232 | 1.362 / 1.265 |

C is the sum of every extracted capacitor on one output (to PC, VSS, VDD, the other output, the inputs and, in the AND2, the series node n1, the larger of Y and Y_N) plus the load. Device capacitance is in the models and is not counted. R is 50 mV over the current that PC drives into the output through the on PMOS, with PC at the peak, the output 50 mV below it, the other output at 0 V and the inputs that make Y high (A = 0 for the inverter, A = B = 1 for the AND2), from the run folders `PFAL/CORNER_estimate`. Both cells charge Y through the same PMOS, so they have the same R. |Vtp| is the gate-source voltage at which a 0.66 um `sg13_hv_pmos` carries 100 nA per square with |Vds| = 0.1 V, the body on VDD and the source at the greatest residual that the cell's own sweep measured.

The measured energy is 17 to 69 times (RC/T)·C·V² at typical and 12 to 45 times at slow for the inverter, and 20 to 81 and 14 to 52 times for the AND2. The estimate falls as 1/T, while the measurement falls by only 21 to 31% over the sweep. C·|Vtp|²/2 is 0.49 to 0.78 of the inverter's clamped figures and 0.45 to 0.68 of the AND2's, so neither estimate could stand in for the cross-check (design review DR8).

## Cross-check

For one point per cell and corner (T = 10 ns, alternating data, two warm-up and two measured cycles) the cell is flattened with a zero-volt meter on every terminal of every device. The sum over all devices of the integral of every terminal voltage times its current, plus the change of ½CV² on every capacitor (the extracted wiring and the loads), must agree with the energy of every source within 10%. The sources are PC, VDD and the input rails (A and A_N for the inverter, A, A_N, B and B_N for the AND2), which the PFAL cells read through their own rail meters, and VDD and the inputs for a static cell. VSS sits at 0 V and delivers nothing. An inner node (n1 of the PFAL AND2, the NAND output and the stack node of `static_and2`) becomes a net of its own for the instance, and its devices are metered like the rest. With the terminal voltages taken against the source, the device sum is Vds·Id plus the gate and body terms, and the generated report lists the Vds·Id part apart. The check is made over each measured cycle, over both together, and for the PFAL cell over one rise and hold as well, where most of PC's energy is stored rather than lost.

| Cell | Corner | Energy per cycle, fJ | Worst window, (devices + stored) / sources | Seconds |
|---|---|---|---|---|
| `kahv_pfal_inv_1` | `typ_3p30V_25C` | 26.03 | 1.0027 | 1.2 |
| `kahv_inv_1` | `typ_3p30V_25C` | 66.03 | 0.9936 | 0.8 |
| `kahv_pfal_inv_1` | `slow_3p00V_125C` | 25.68 | 1.0003 | 1.2 |
| `kahv_inv_1` | `slow_3p00V_125C` | 53.58 | 0.9933 | 0.5 |
| `kahv_pfal_and2_1` | `typ_3p30V_25C` | 27.80 | 1.0019 | 0.9 |
| `static_and2` | `typ_3p30V_25C` | 85.88 | 0.9960 | 1.9 |
| `kahv_pfal_and2_1` | `slow_3p00V_125C` | 26.94 | 0.9992 | 1.0 |
| `static_and2` | `slow_3p00V_125C` | 68.61 | 0.9965 | 1.4 |

The metered runs draw the same energy per cycle as the sweeps at the same point (26.03 fJ against 26.0 fJ for the inverter and 27.80 fJ against 27.8 fJ for the AND2, at typical on alternating data with T = 10 ns), so the meters do not disturb the cells. The worst window of both static cells is the cycle whose output falls. At typical the sources deliver only 14 fJ net there while 69 fJ is spent in the devices, so a small integration error weighs more. Its time step in the cross-check is therefore a twentieth of the input ramp. At T/200 alone that window comes out at 0.90 (typical) and 0.94 (slow), from `char/energy.py --crosscheck --kind static` with `crosscheck.static_steps_per_input_ramp = 1` in a copy of the settings.

The test `tests/test_85_energy.py` runs the same eight points as the CI point. It also applies `tests/faults/energy_pc_sign.patch` to a copy of `char/`, which reads the PC meter with its sign flipped, and the cross-checks of both PFAL cells must then fail.

## Sizing

Only the inverter pair is sized (`sizing = true` in its `[[pairs]]` entry). The extracted netlist is rewritten with new widths for each device role (the clamps, the latch NMOS, the function NMOS and the PMOS pair). ad and as scale with the width at the same diffusion length. pd and ps keep their two diffusion-length sides, and the rest of each perimeter follows the width. All wiring capacitance is kept as extracted from the drawn cell, which is an approximation, since a redrawn cell would move some of it. The widths stay inside the template. A contacted device needs at least Cnt.a + 2·Cnt.c = 0.30 um, an NMOS at most `template.wn` = 0.50 um and a PMOS at most `template.wp` = 0.66 um.

| Role | Widths tried, um |
|---|---|
| Clamp | 0 (unclamped), 0.30, 0.40, 0.50 |
| Latch NMOS | 0.30, 0.40, 0.50 |
| Function NMOS | 0.30, 0.40, 0.50 |
| PMOS pair | 0.30, 0.48, 0.66 |

Each of the 108 candidates runs the random data at the T of the best ratio (50 ns at both corners), and the peak and residual cases of the trapezoid bench at its shortest ramp with 10 and 50 fF after a cycle of opposite data, for both data values. The limits are read from the trapezoid bench's [[spec]] rows in `signoff/kahv.toml`, a peak of at least 90% of the PC peak and a residual of at most the highest 0, at both corners. A candidate must also evaluate every measured cycle correctly. The choice is the clamped candidate with the least energy at typical that meets the limits.

### Choice on the first drawing

The sizes were chosen by `make energy` on the first drawing (commit 034a5a3, clamps 0.30 um, latch and function NMOS 0.50 um, PMOS pair 0.66 um). That run checked the peak and residual at T = 9 ns against a highest 0 of 1.41 V. Its decisive rows:

| Clamp | Latch | Function | PMOS | typ, fJ | slow, fJ | Peak typ / slow, % | Residual typ / slow, V | Meets |
|---|---|---|---|---|---|---|---|---|
| 0.30 | 0.50 | 0.50 | 0.66 | 21.49 | 19.04 | 95.07 / 91.04 | 1.210 / 1.259 | yes (drawn) |
| 0.50 | 0.30 | 0.30 | 0.66 | 18.83 | 17.06 | 95.10 / 90.64 | 1.121 / 1.189 | yes (chosen) |
| 0.50 | 0.30 | 0.50 | 0.66 | 20.75 | 18.48 | 95.11 / 90.98 | 1.121 / 1.189 | yes |
| 0.50 | 0.50 | 0.30 | 0.66 | 19.28 | 17.45 | 95.06 / 90.79 | 1.123 / 1.192 | yes |
| 0.30 | 0.30 | 0.30 | 0.66 | 19.07 | 17.20 | 95.11 / 90.61 | 1.207 / 1.256 | yes |
| 0.50 | 0.30 | 0.30 | 0.48 | 19.09 | 17.46 | 93.23 / 86.68 | 1.128 / 1.206 | no, peak |
| 0 | 0.30 | 0.50 | 0.66 | 73.23 | 48.58 | 95.14 / 89.81 | 1.482 / 1.458 | no, residual and peak |
| 0 | 0.50 | 0.50 | 0.66 | 102.73 | 63.50 | 95.10 / 90.42 | 1.485 / 1.462 | no, residual |

The peak at the slow corner decides the PMOS. Every candidate with a PMOS pair narrower than 0.66 um stayed below 90% there (79.8 to 87.5% with clamps), so the pair keeps the full band. Every unclamped candidate failed the residual (1.46 to 1.66 V). Among the rest, the function NMOS matters most. At 0.30 um instead of 0.50 um it saved 1.9 fJ at typical (9%), at a cost of 0.34 points of peak at slow. A 0.30 um latch NMOS saved 0.45 fJ more. A 0.50 um clamp saved only 0.24 fJ against 0.30 um, but it lowered the residual by 0.09 V (typical) and 0.07 V (slow). The choice was a clamp of 0.50 um, a latch NMOS of 0.30 um, a function NMOS of 0.30 um and the PMOS pair at 0.66 um, 12% less than the first drawing at typical (18.83 against 21.49 fJ) and 10% less at slow. Both PFAL cells have been redrawn with these widths.

### Rerun on the redrawn cell

The rerun on the redrawn cell confirms the choice. It checks the peak and residual at T = 10 ns against a highest 0 of 1.32 V, and it chooses the drawn sizes again (energy runs `sizing/CORNER/grid_energy_5/point_0`). The drawn point reproduces the trapezoid bench's extracted figures for the inverter exactly (Characterisation of the kahv cells, section Trapezoid bench).

| Clamp | Latch | Function | PMOS | typ, fJ | slow, fJ | Peak typ / slow, % | Residual typ / slow, V | Meets |
|---|---|---|---|---|---|---|---|---|
| 0.50 | 0.30 | 0.30 | 0.66 | 18.73 | 16.96 | 95.67 / 91.98 | 1.097 / 1.165 | yes (drawn, chosen) |
| 0.40 | 0.30 | 0.30 | 0.66 | 18.81 | 17.02 | 95.67 / 91.97 | 1.138 / 1.198 | yes |
| 0.30 | 0.30 | 0.30 | 0.66 | 18.95 | 17.09 | 95.68 / 91.97 | 1.183 / 1.232 | yes |
| 0.50 | 0.50 | 0.30 | 0.66 | 19.17 | 17.35 | 95.63 / 92.01 | 1.100 / 1.168 | yes |
| 0.50 | 0.30 | 0.50 | 0.66 | 20.64 | 18.38 | 95.67 / 92.15 | 1.098 / 1.166 | yes |
| 0.30 | 0.50 | 0.50 | 0.66 | 21.37 | 18.93 | 95.64 / 92.16 | 1.186 / 1.235 | yes |
| 0.50 | 0.30 | 0.30 | 0.48 | 18.98 | 17.35 | 94.04 / 88.51 | 1.103 / 1.180 | no, peak |
| 0 | 0.30 | 0.30 | 0.66 | 75.18 | 48.93 | 95.69 / 90.21 | 1.464 / 1.437 | no, residual |

The full table of all 108 candidates is in `build/energy/energy.md`, and each candidate's energy names its run in `summary.json`.

The redrawn cell draws 18.73 fJ at typical and 16.96 fJ at slow, 0.10 fJ below what the first drawing's grid predicted for these sizes, so keeping the old wiring was a fair approximation. The first drawing's sizes on the new wiring likewise come out within 0.12 fJ of what that cell drew. The reasons hold as before. No PMOS pair below 0.66 um reaches 90% at slow (82.1 to 89.0% with clamps), no unclamped candidate meets the residual (1.44 to 1.63 V), and the function NMOS at 0.30 um saves 1.9 fJ. The 0.40 and 0.30 um clamps come within 0.22 fJ of the chosen one, which keeps the lowest residual and 0.15 V of margin to the highest 0 at slow. The peak margin at slow is 1.98 points at T = 10 ns.

`kahv_pfal_and2_1` uses the same widths, with its four function NMOS at 0.30 um. Its peak at the slow corner with 50 fF sets the start of the power-clocked range. On the extracted AND2, as drawn for the balance deck's charge figure, it is 89.48% at T = 9 ns, 90.53% at 9.5 ns and 91.38% at 10 ns, so the range starts at T = 10 ns (`python3 char/benches/run_trapezoid.py --netlists build/extracted --corner slow_3p00V_125C --periods T`, Characterisation of the kahv cells, section Trapezoid bench). The worst residual of both cells, 1.165 V (the inverter at slow, `signoff sim signoff/kahv.toml pfal_trapezoid`), plus `levels.residual_margin` gives the highest 0 of 1.32 V. The AND2 reaches 1.163 V there.

### Other changes

Two changes that keep a PFAL gate on one PC pin were run on the chosen sizes in the same way (`sizing/CORNER/change_check_0` and `change_energy_0`):

| Change | typ, fJ | slow, fJ | Peak typ / slow, % | Residual typ / slow, V | Meets |
|---|---|---|---|---|---|
| None (chosen sizes) | 18.73 | 16.96 | 95.67 / 91.98 | 1.097 / 1.165 | yes |
| Each latch NMOS as two devices in series | 19.34 | 17.58 | 95.58 / 91.18 | 1.100 / 1.166 | yes |
| Each clamp as two parallel fingers of 0.50 um | 18.78 | 17.01 | 95.64 / 91.93 | 0.971 / 1.042 | yes |

Neither helps the energy. The stacked latch costs 0.6 fJ. It meets the peak at slow in this run, which checks at T = 10 ns (on the first drawing at 9 ns it reached only 89.40%). The two-finger clamp takes another 0.12 to 0.13 V off the residual for 0.05 fJ, and it would cost two more gate pitches in the NMOS chain.

## Run times

The run above took 446 s with 6 ngspice runs at once on cores 2 to 7 of an 8-core machine, which other ngspice runs shared (`taskset -c 2-7 make energy JOBS=6`). An earlier run, which gave the same figures, took 492 s on those cores. The same command on the tree before the AND2 joined the study took 394 s, so the AND2 pair adds about one to one and a half minutes. The static AND2 sweep is the longest run, because its time step is held to a tenth of the input ramp over the whole transient. The AND2 runs the full sweep, as the inverter does, because the added time stays under two minutes.

| Run | Seconds (typ, slow) |
|---|---|
| `kahv_pfal_inv_1` sweep, 7 ramp times | 84, 94 |
| Unclamped inverter sweep | 82, 98 |
| `kahv_inv_1` sweep | 63, 67 |
| `kahv_pfal_and2_1` sweep, 7 ramp times | 114, 117 |
| Unclamped AND2 sweep | 92, 97 |
| `static_and2` sweep | 170, 158 |
| Estimates, inverter and AND2 | 6.0 and 5.5, 5.4 and 6.3 |
| Cross-check points | See section Cross-check |
| Sizing, 8 peak and residual runs per corner | 17 to 35 each |
| Sizing, 8 energy runs per corner | 32 to 53 each |

The whole of `tests/test_85_energy.py` took 13.2 to 17.0 s in three runs on 2 cores (`taskset -c 2,3 python3 -m pytest -q tests/test_85_energy.py`), including the eight cross-check points, the flipped-sign copy and the short benches of the rail meters, the late rail and the AND2. The tree before the AND2 joined the study took 9.8 to 10.5 s in three runs on the same cores. Most of the difference is the AND2's four cross-check points, which took the set-up of the cross-check tests from 1.8 to 5.7 s.
