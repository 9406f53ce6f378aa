# Energy study of the central inverters

The energy study compares `kahv_pfal_inv_1` with the static `kahv_inv_1` on the netlists that `signoff extract signoff/kahv.toml` writes to `build/extracted/`, at both corners of the specification, over the ramp time T of the power clock. `make energy` runs `char/energy.py --netlists build/extracted --work build/energy` with the settings in `char/energy.toml`. It writes the run folders, `summary.json`, a generated report with every figure and every sizing candidate (`energy.md`) and a plot of energy per cycle against T (`energy.png`, 48 kB) to `build/energy/`. CI runs only the cross-check, one point per cell and corner, inside `tests/test_85_energy.py`.

The cell studied is the redrawn `kahv_pfal_inv_1` (clamps 0.50 um, latch and function NMOS 0.30 um, PMOS pair 0.66 um, rows `pfal.*` of `rules/kahv_rules.csv`). Every figure below comes from one run of `python3 char/energy.py --netlists build/extracted --work build/energy --jobs 4` on this tree, which is `make energy` with four ngspice runs at once, except the figures of the first drawing and the few that name their own command. The run folders are named in each section. Within a sweep folder, `point_N` is the waveform of the N-th ramp time in the order of the tables (`point_0` is 10 ns and `point_6` is 50 ns).

## Benches

The PFAL inverter is driven as in the trapezoid bench (Characterisation of the kahv cells, section Trapezoid bench). PC waits, rises, holds and falls for T each, so a cycle lasts 4T. Each input rail rises while PC waits, holds through PC's rise and falls in T/20 from PC's peak, so the pair is valid through the rise and (0,0) from the peak on. The rails come from ideal sources, and each instance reaches every data rail through its own zero-volt meter. Each output carries 10 fF.

The static inverter sees the same data and the same 10 fF on Y. Its input switches once, at the start of each cycle whose data differs from the last one, in a ramp of 0.33 ns. That is the entry slew of the static characteriser (0.2 ns from 20 to 80%). Its cycle is also 4T, so the two cells are compared cycle by cycle.

| Pattern | Data of A, cycle by cycle |
|---|---|
| same | All 1 and all 0, run separately. The tables give the worse of the two, which is all 0 in every case |
| alternating | 0, 1, 0, 1, ... |
| random | numpy `default_rng(1)`: 0 1 1 1 0 0 1 1 0 0 1 0 0 1 0 0 1 1, so the 16 measured cycles hold 8 changes |

Every pattern runs 18 cycles in one transient, and the first two are warm-up. Energies are per cycle, averaged over the 16 measured cycles.

| Figure | Measured as |
|---|---|
| PFAL energy per cycle | Integral of V(PC)·I into the cell over one cycle. What PC takes back during the fall counts negative |
| Split by phase | The same integral over the rise, hold, fall and wait of the cell's own PC |
| Charge into VSS | Integral of the cell's VSS current, per phase |
| VDD share | Energy from VDD, which only biases the NWell and the ntap ring of a PFAL cell |
| Static energy per cycle | Integral of VDD·I over the same cycle of 4T |
| Ratio | PFAL energy over static energy, on the same data at the same corner and T |

The input sources' energy is left out on both sides. Each cell sits behind its own zero-volt meters on PC, VDD and VSS (and the PFAL inverter on A and A_N), and the waveforms are read and integrated in Python with the characteriser's helpers. The largest time step is T/200. The static inverter switches in well under a nanosecond whatever T is, so its step is also held to a tenth of its input ramp.

The bench also takes `kahv_pfal_and2_1`. Its data are (A, B) pairs, each of A, A_N, B and B_N gets a rail and a meter, and Y is the high output when A & B is 1. One instance can also have a late rail. The rail that rises in a chosen cycle then completes at a given share of that cycle's PC rise (0.3, for example) after a ramp given as a share of T (0.02), and it comes from the instance's own source. `window_energy` returns the energy that PC and each data rail deliver into one instance over a window, with what a source takes back counted negative. The study itself uses none of these.

| Run folder under `build/energy/` | Contents |
|---|---|
| `kahv_pfal_inv_1/CORNER` | The extracted cell on the four patterns, one ngspice process for the whole T sweep |
| `kahv_pfal_inv_1/CORNER_unclamped` | The same netlist without its two clamps, likewise |
| `kahv_inv_1/CORNER` | The static inverter on the four patterns |
| `kahv_pfal_inv_1/CORNER_estimate` | The DC runs behind the estimates |
| `CELL/CORNER_crosscheck` | The cross-check point |
| `sizing/CORNER/grid_check_N`, `grid_energy_N` | The sizing candidates, 14 to a run |
| `sizing/CORNER/change_check_0`, `change_energy_0` | The other changes |

## Energy per cycle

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

## Split by phase

At typical with T = 50 ns, per measured cycle (energy from PC in fJ, charge into VSS in fC, run folders `kahv_pfal_inv_1/typ_3p30V_25C/point_6` and `kahv_pfal_inv_1/typ_3p30V_25C_unclamped/point_6`):

| Phase | Random | Into VSS | Alternating | Into VSS | Unclamped random | Into VSS | Unclamped alternating | Into VSS |
|---|---|---|---|---|---|---|---|---|
| rise | 103.47 | 21.47 | 104.15 | 25.41 | 155.50 | 117.16 | 211.43 | 219.16 |
| hold | 5.87 | -1.21 | 5.87 | -1.21 | 5.85 | -1.21 | 5.85 | -1.21 |
| fall | -90.61 | -15.50 | -90.61 | -15.50 | -86.17 | -12.35 | -86.17 | -12.35 |
| wait | 0.00 | -0.22 | 0.00 | 0.30 | 0.00 | 0.06 | 0.00 | 1.45 |

PC lends about 104 fJ during the rise and takes back 91 fJ during the fall. The contention shows in the rise. Without clamps, 117 fC (random) and 219 fC (alternating) reach VSS while PC rises, against 21 and 25 fC with clamps. With clamps, most of that charge flows through the low output's latch NMOS, which holds the low output at 0 V while PC and the rising output pull it up, through their coupling capacitance and, early in the rise, through the low side's PMOS. About half of it comes back in the fall, when the same coupling pulls the low output below 0 V. The device meters of the cross-check point (`kahv_pfal_inv_1/typ_3p30V_25C_crosscheck`, T = 10 ns) show 19 fC into VSS through that device during the rise, of 26 fC for the whole cell, and 9 fC back during the fall. The wait draws no energy, because PC is at 0 V. The slow corner has the same shape (`build/energy/energy.md`).

## Estimates

| Corner | C, fF | R, kOhm | Residual, V (PFAL / unclamped) | \|Vtp\|, V (PFAL / unclamped) |
|---|---|---|---|---|
| `typ_3p30V_25C` | 3.48 + 10 | 7.11 | 0.871 / 1.297 | 1.448 / 1.330 |
| `slow_3p00V_125C` | 3.48 + 10 | 11.95 | 0.922 / 1.242 | 1.360 / 1.262 |

C is the sum of every extracted capacitor on one output (to PC, VSS, VDD, the other output and both inputs, the larger of Y and Y_N) plus the load. Device capacitance is in the models and is not counted. R is 50 mV over the current that PC drives into the output through the on PMOS, with PC at the peak, the output 50 mV below it and the other output at 0 V (`kahv_pfal_inv_1/CORNER_estimate`). |Vtp| is the gate-source voltage at which a 0.66 um `sg13_hv_pmos` carries 100 nA per square with |Vds| = 0.1 V, the body on VDD and the source at the greatest residual that the cell's own sweep measured.

The measured energy is 17 to 69 times (RC/T)·C·V² at typical and 12 to 45 times at slow. The estimate falls as 1/T, while the measurement falls by only 24 to 31% over the sweep. C·|Vtp|²/2 is 0.49 to 0.78 of the clamped figures, so neither estimate could stand in for the cross-check (design review DR8).

## Cross-check

For one point per cell and corner (T = 10 ns, alternating data, two warm-up and two measured cycles) the cell is flattened with a zero-volt meter on every terminal of every device. The sum over all devices of the integral of every terminal voltage times its current, plus the change of ½CV² on every capacitor (the extracted wiring and the loads), must agree with the energy of every source within 10%. The sources are PC, VDD and the two input rails, which the PFAL inverter reads through its own rail meters. VSS sits at 0 V and delivers nothing. With the terminal voltages taken against the source, the device sum is Vds·Id plus the gate and body terms, and the generated report lists the Vds·Id part apart. The check is made over each measured cycle, over both together, and for the PFAL cell over one rise and hold as well, where most of PC's energy is stored rather than lost.

| Cell | Corner | Energy per cycle, fJ | Worst window, (devices + stored) / sources | Seconds |
|---|---|---|---|---|
| `kahv_pfal_inv_1` | `typ_3p30V_25C` | 26.03 | 1.0027 | 1.2 |
| `kahv_inv_1` | `typ_3p30V_25C` | 66.03 | 0.9936 | 0.8 |
| `kahv_pfal_inv_1` | `slow_3p00V_125C` | 25.68 | 1.0003 | 1.2 |
| `kahv_inv_1` | `slow_3p00V_125C` | 53.58 | 0.9933 | 0.5 |

The metered runs draw the same energy per cycle as the sweeps at the same point (26.03 fJ against 26.0 fJ at typical on alternating data with T = 10 ns), so the meters do not disturb the cells. The static inverter's worst window is the cycle whose output falls. At typical the sources deliver only 14 fJ net there while 69 fJ is spent in the devices, so a small integration error weighs more. Its time step in the cross-check is therefore a twentieth of the input ramp. At T/200 alone that window comes out at 0.90 (typical) and 0.94 (slow), from `char/energy.py --crosscheck --kind static` with `crosscheck.static_steps_per_input_ramp = 1` in a copy of the settings.

The test `tests/test_85_energy.py` runs the same four points as the CI point. It also applies `tests/faults/energy_pc_sign.patch` to a copy of `char/`, which reads the PC meter with its sign flipped, and the cross-check of `kahv_pfal_inv_1` must then fail.

## Sizing

The extracted netlist is rewritten with new widths for each device role (the clamps, the latch NMOS, the function NMOS and the PMOS pair). ad and as scale with the width at the same diffusion length. pd and ps keep their two diffusion-length sides, and the rest of each perimeter follows the width. All wiring capacitance is kept as extracted from the drawn cell, which is an approximation, since a redrawn cell would move some of it. The widths stay inside the template. A contacted device needs at least Cnt.a + 2·Cnt.c = 0.30 um, an NMOS at most `template.wn` = 0.50 um and a PMOS at most `template.wp` = 0.66 um.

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

The run above took 499 s with 4 ngspice runs at once, on an 8-core machine that other ngspice runs shared:

| Run | Seconds (typ, slow) |
|---|---|
| `kahv_pfal_inv_1` sweep, 7 ramp times | 91, 95 |
| Unclamped sweep | 81, 98 |
| `kahv_inv_1` sweep | 66, 70 |
| Estimates | 6.3, 5.4 |
| Cross-check point, PFAL and static | 1.2 and 0.8, 1.2 and 0.5 |
| Sizing, 8 peak and residual runs per corner | 21 to 33 each |
| Sizing, 8 energy runs per corner | 32 to 63 each |

The whole of `tests/test_85_energy.py` took 12.2 s on 2 cores (`taskset -c 0,1 python3 -m pytest -q tests/test_85_energy.py`), including the four cross-check points, the flipped-sign copy and the short benches of the rail meters, the late rail and the AND2.
