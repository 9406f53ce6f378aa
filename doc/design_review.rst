Design review
=============

The kahv library is a row of guard-ringed 3.3 V cells, mostly PFAL and ECRL
gates on four power clocks, together with the QA decks that check such rows.
The plan for it was read against the requirements, and its cases were worked
with schematic ngspice runs on the kit's hv models and with the kit's DRC on
small drawn models. Each finding below changed the plan. The last column names
the test or run that covers the finding, or marks it ``open`` with the step of
the plan (the plan, Order of work) that will bring that test. Every open
finding has a row in ``signoff/pending``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - DR1
     - A floating power-clocked output keeps 1.2 to 1.4 V after PC falls. A
       PFAL inverter with Y high is left at 1.39 V at the end of the fall
       (ss) and 1.19 to 1.26 V through the wait. Sign-off reads 0 only
       within 0.30 V of ground at ss, so clean cells fail the logic check.
     - Blocks
     - Power-clocked outputs are reduced-swing on the low side. The highest
       0 in ``levels`` is the worst extracted residual at both corners plus
       ``levels.residual_margin``, and the lowest 1 is 90% of the peak.
       [[spec]] rows bound the residual and keep every static reader's
       switching point above the highest 0.
     - For the PFAL cells, the residual rows of the trapezoid bench
       (``char/benches/pfal_trapezoid.sp``) hold at both corners in
       ``signoff run``, below a highest 0 of 1.32 V, and sign-off's logic
       check passes both cells at both corners with ``levels`` of 1.32 V and
       90% of the peak. The reader-threshold row
       (``char/benches/reader_threshold.sp``) holds ``kahv_inv_1``, redrawn
       with an NMOS of 0.30 um, at 1.517 V (typical) and 1.410 V (slow).
       ``open``: step 7 for ``kahv_ecrl_inv_1`` and its reader
       ``kahv_buf_2``
   * - DR2
     - The characteriser and sign-off drive PC differently. With a 5 ns
       index taken as the full ramp the bench gives a Y transition of
       3.06 ns, while sign-off ramps 8.33 ns between its 20% and 80%
       thresholds and gets 5.06 ns. A clear arc with a (0,0) pair never
       reaches the 20% point.
     - Blocks
     - ``index_1`` is PC's transition between the library's slew
       thresholds. Clear arcs are characterised with the evaluated pair held
       through the fall, and (0,0) falls are left to our own benches. This
       fix does not reach ECRL cells (see R4).
     - Sign-off's arcs check on ``kahv_pfal_inv_1`` and
       ``kahv_pfal_and2_1`` at both corners in ``signoff run``: every
       rising-edge and clear delay and slew of the power-clocked files
       agrees with its fresh ngspice run, with index_1 as PC's transition
       between the files' slew thresholds and the clear arcs measured with
       the pair held
   * - DR3
     - Hold behaviour differs by family. A pair that flips 2.5 ns into the
       hold is followed completely by an ECRL gate, while PFAL Y_N rises to
       0.68 V (21%). A (0,0) pair while PC rises leaves an ECRL gate at
       2.68 V on both outputs.
     - Blocks
     - PFAL cells are ``ff`` groups and ECRL cells ``latch`` groups enabled
       by PC. ``legal`` allows exclusive pairs only and ``vectors`` follow
       the four-phase discipline. Setup and hold come from our own benches,
       and block inputs change only while PC0 is low. R1 and R2 show that
       the latch model and the hold bound still need work.
     - The power-clocked files carry ``setup_rising``, ``hold_rising`` and
       ``hold_falling`` on every rail, bisected under the disturbance rule
       (see M1 to M5), and the setup and hold benches
       ``pfal_setup_hold_inv`` and ``pfal_setup_hold_and2`` hold each
       value and its disturbance 10% of PC's ramp past it at both corners
       in ``signoff run``. ``open``: step 8 for the block bench on input
       timing
   * - DR4
     - Evaluation depends on the previous cycle. At ss with T = 1 ns and
       20 fF, a cycle with Y = 1 leaves 1.6 V, and the next cycle of
       opposite data ends a PFAL inverter at Y = 1.85 V and Y_N = 0.76 V
       (wrong) and an ECRL Y_N at 66% of the peak. At T = 5 ns every case
       was clean.
     - Blocks if the table reaches 1 ns
     - Every bench runs one cycle of opposite data before the measured one,
       and the index range ends where ss still reaches 90% of the peak.
     - The trapezoid bench and the power-clocked characteriser run a
       cycle of opposite data before every measured cycle, and the
       trapezoid rows hold at tt and ss in ``signoff run``. The tables'
       range starts at T = 10 ns, where the AND2 at ss with 50 fF still
       reaches 91.2% of the peak (``run_trapezoid.py --netlists``)
   * - DR5
     - The template fails the kit's DRC. ``kahv_fill_1`` as first drawn had
       ThickGateOx 0.48 um wide (TGO.f 0.86 um), a ring hole of 0.18 um
       (Act.b 0.21 um) and a pSD notch of 0.12 um (pSD.b 0.31 um). A gate
       contact in a 0.43 um gap fails Cnt.e and Gat.d.
     - Blocks step 1
     - ThickGateOx reaches 0.42 um beyond every cell edge, narrow cells draw
       solid ring bands, and each band has a 0.44 um gate-contact gap on one
       side, so Wn + Wp is at most 1.16 um. The gate pad meets M1.d.
     - Sign-off drc and abutment items on ``kahv_fill_1`` and
       ``kahv_inv_1`` in CI (``make check``), with the height budget table
       in ``doc/template.md`` and the budget tests in
       ``tests/test_20_template.py``
   * - DR6
     - A QA run that checks nothing can pass. A wrong GDS path or a crashed
       deck leaves the ungated ``sg13g2_stdcell`` listing empty and CI
       green, and a power-clock deck looking for a net named PC finds
       nothing on a block whose nets are PC0 to PC3.
     - Costs a redesign
     - The runner exits 1 on findings and 2 when it could not run. Each deck
       prints what it checked and fails on a count of zero where the layout
       has such shapes. The stdcell run fails on could-not-run and on zero
       findings. PC and PC0 to PC3 both match, and a block fault joins the
       PC0 strap to VDD.
     - ``tests/test_80_decks.py`` and ``tests/test_82_clock_balance.py``
       in CI: a missing GDS, a garbled rule, supply or power-clock table, an
       empty layout, a cell without labels, a power-clock label beside its
       strip, an unknown marker category and a deck patched to read the
       wrong Activ layer all exit 2, and ``make stdcell-qa`` fails when it
       finds nothing. The block cases match PC0 to PC3, and the
       ``block_pc0_vdd`` [[fault]] is caught on the routed block.
   * - DR7
     - The CI budget does not close on 2 cores. The first plan added up to
       51 min on 8 cores, and on 2 cores characterisation takes about
       40 min and sign-off up to 120 min.
     - Blocks
     - The budget is written for 2 cores and 50 min. Each cell and corner
       gets one ngspice process and each library one KLayout run. Every
       [[fault]] rebuilds only its cell and names CHECK:ITEM, and every step
       prints its time.
     - The step times printed by ``.ci/run`` at every landing
   * - DR8
     - The energy estimates cannot catch a factor of 2. A schematic PFAL
       inverter with 5 fF draws 44 fJ at T = 2 ns and 98 fJ at 32 ns (tt),
       while (RC/T)·C·V² with R = 12.1 kOhm gives 1.4 fJ at 2 ns. The
       estimate is 29 to 650 times low and falls where the measurement
       rises.
     - Costs a redesign
     - A second simulation, the sum over every device of the integral of
       Vds·Id plus the change in stored energy, must agree with the energy
       drawn from the PC source within 10%, and a test with the sign of the
       PC current flipped must fail. The estimates stay printed comparisons.
     - ``tests/test_85_energy.py`` in CI: at T = 10 ns on alternating data
       the device sum plus the stored energy agrees with the sources within
       1% for ``kahv_pfal_inv_1`` and ``kahv_inv_1`` at both corners, and
       the copy with the PC current's sign flipped
       (``tests/faults/energy_pc_sign.patch``) fails. The estimates are
       printed beside the figures of ``doc/energy.md`` (``make energy``)

Not covered by this review are the balance tolerance against the unequal
networks of an AND2, current density in the PC bar, Via2 and Metal3 straps,
mismatch, and the block flow beyond reading it. The balance of the AND2 was
worked later with the balance deck and the charge drawn from PC per data value
(QA decks, section Dual-rail balance). As first drawn, its outputs agreed to
0.24% in total wiring capacitance while Y_N's larger coupling to PC made the
wiring charge differ by 3.2% between data values, and its input pair B/B_N
differed by 16.9%. R5 (M3) settled how the deck judges both, and the AND2 was
redrawn to meet them. The devices' own data dependence has no limit, for the
reason given in that section.

Cases against the plan
----------------------

The second review filed four cases against the plan. We checked the three that
concern circuit behaviour with schematic netlists of a PFAL and an ECRL
inverter (``char/study/adiabatic_inv.sp``). Both use ``sg13_hv_nmos`` and
``sg13_hv_pmos`` with L = 0.45 um, Wn = 0.5 um and Wp = 0.66 um, a trapezoid
PC with T = 5 ns for each of rise, hold, fall and wait, ideal input sources
and 5 fF on each output unless a figure says otherwise. Every deck runs one
ngspice thread with a fixed 10 ps step limit, and
``python3 char/study/run_study.py`` runs all of them and prints their
figures.

A case is *not built yet* when the part it concerns has still to be written,
*wrong* when the simulation contradicts it, and *still open* when it holds
and the plan has no fix for it yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 45 20

   * - No.
     - Case
     - What the simulation showed
     - State
   * - R1
     - An ECRL inverter whose pair returns to (0,0) while PC is high keeps
       its outputs, but the planned Liberty and Verilog model, a latch
       enabled by PC alone, would be transparent and flip.
     - The pair was taken to (0,0) 1 ns into the hold, once with A = 1 and
       then with A = 0 (tt, 3.3 V, 25 C). Both values were held to the
       start of the fall. With A = 1, Y stayed at or below -0.049 V and Y_N
       at or above 3.299 V, and with A = 0 the same figures held with Y and
       Y_N swapped. The low output floats a little below ground through the
       (0,0) hold, because the input's fall couples through the pull-down
       that has just turned off. The circuit holds, so the model must hold
       its state on (0,0) too (``char/study/ecrl_hold.sp``).
     - Not built yet, step 7 (Liberty and Verilog of ``kahv_ecrl_inv_1``)
   * - R2
     - The plan's hold bound, to the start of PC falling, forbids the
       ordinary four-phase return. A PC1 gate's high input comes from a PC0
       gate whose rail starts to fall at 2T, while PC1 starts to fall only
       at 3T.
     - A PFAL inverter on PC0 drove a PFAL inverter on PC1 through two
       cycles of opposite data (tt, 3.3 V, 25 C). The second stage's high
       input was 3.30 V at PC1's peak and had fallen to 1.33 V when PC1
       started to fall, and its low input stayed below 5 mV. The second
       stage evaluated to 3.26 V at the peak, its high output never dropped
       below 3.26 V through the hold and its low output stayed below 4.7 mV,
       in both cycles (``char/study/pfal_two_stage.sp``). The bound in the
       plan is therefore too strict. The high input may fall once PC has
       reached its peak, and the low input must not rise until PC starts to
       fall, since a rising low input disturbs the outputs as in DR3. The
       run shows a fall at the peak only and does not look for the earliest
       safe point.
     - Covered. The hold is split by rail edge: ``hold_rising`` bounds a
       falling rail against PC rising and ``hold_falling`` a rising rail
       against PC falling, each bisected on the extracted cells (see M1 to
       M5). A falling rail may leave 23 to 60% into PC's rise, so the
       return at the peak has room to spare, and the central block meets
       both holds in ``block/sta.tcl`` at both corners.
       ``tests/test_88_sta.py`` finds both hold checks at the second stage
       of a PC0 to PC1 chain in OpenSTA
   * - R3
     - The ring-tie deck reports a ring whose net has no VDD or VSS label,
       so a ptap ring tied to VDD passes.
     - No simulation. The deck has to check that a ptap ring is on VSS and
       an ntap ring on VDD, with a planted copy of a ptap ring on VDD.
     - Covered. ``decks/ring_ties.lvs`` reports a ptap ring on a net
       without a ground name or with a supply name as ``wrong_supply``, and
       an ntap ring the other way round, with the names taken from
       ``decks/ring_supplies.csv``. The planted copy
       ``tests/faults/ring_wrong_supply.patch`` is caught in ``signoff
       run`` (faults), and the deck tests cover VDD on a ptap, VSS on an
       ntap, both names on one net and the IO names iovss and iovdd.
   * - R4
     - With the evaluated pair held through PC's fall, an ECRL high output
       only falls to its residual, so ECRL clear arcs have no fall
       transition at the library's 20% threshold. The suggested fix is a
       lower fall-slew threshold above the worst ECRL residual, set before
       the first Liberty is written.
     - The residual on the falling high output was measured at both
       corners after a cycle of opposite data (table below,
       ``char/study/clear_residual_tt.sp`` and
       ``char/study/clear_residual_ss.sp``). The held ECRL output stops at
       1.26 to 1.44 V at the end of the fall and stays above 1.17 V through
       the wait, well above 20% of the peak, so the case holds. Holding the
       pair works for PFAL, whose output falls to 0.02 V through the
       function network. The suggested fix does not work. The worst held
       ECRL residual is already 46.8% of the peak (ss, 20 fF) and grows with
       load, so the lower threshold would land on the 50% delay threshold,
       and it would apply to the static cells as well.
     - Covered for the PFAL cells. ``kahv_pc_typ_3p30V_25C.lib`` and
       ``kahv_pc_slow_3p00V_125C.lib`` put their slew thresholds at 60% and
       90% and their delay thresholds at 75% on both edges, above the
       worst extracted residual plus ``levels.residual_margin`` (1.32 V),
       and sign-off's arcs check passes on them. The static files keep
       20%, 50% and 80%. Open for ``kahv_ecrl_inv_1`` (step 7).

Later review rounds
-------------------

Two more rounds followed. One read the plan as changed for R1 to R4 and
worked its cases with schematic ngspice runs and OpenSTA on placeholder
Liberty files (C1 to C5). The other worked the output clamps that the plan
added to every PFAL gate (K1 to K3).

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Case
     - Fix in the plan
     - Covered by
   * - C1
     - A rail that rises as PC starts to fall disturbs the outputs. An ECRL
       inverter's low output rises to 2.82 V (tt, 5 fF) when A_N rises in
       0.2 ns at the start of PC's fall, and the next stage flips in its
       hold.
     - A rising rail may rise only after PC has finished falling.
     - The rows ``pfal_*_c1_disturbed`` of the setup and hold benches show
       the disturbance on every instance with 1 fF at both corners in
       ``signoff run``. The inverter's low output rises to 2.05 V (typ),
       and the AND2's series pair, which lifts Y less, still breaks the
       energy rule
   * - C2
     - A setup of "rail high before PC's threshold" evaluates the wrong
       value. A rail complete with PC at 70 to 72% of its rise leaves
       ``kahv_pfal_inv_1`` inverted at both corners.
     - The rail is complete before PC starts to rise, and the Liberty value
       comes from bisection on the extracted netlist after opposite data.
     - The rows ``pfal_*_c2_disturbed`` show the disturbance on every
       instance with 10 fF with the rail complete at 70% of PC's rise at
       both corners. The bound "complete before PC starts to rise" flagged
       an ordinary four-phase pipeline in OpenSTA and gave way to the
       bisected edge (see M1 to M5)
   * - C3
     - OpenSTA times no falling power-clocked output by default. Clear arcs
       are ignored unless ``sta::set_preset_clr_arcs_enabled 1``, and a
       preset arc with a fall table is dropped without a warning.
     - Both output falls are clear arcs, and every OpenSTA and OpenROAD
       script sets the switch.
     - ``tests/test_88_sta.py`` reads both files of each corner into
       OpenSTA with a PC0 to PC1 chain and finds the clear arcs of both
       outputs with the switch and disabled without it, and both hold
       checks of the second stage. ``block/sta.tcl`` times
       ``block/central.v`` on PC0 to PC3 with the switch, and
       ``tests/test_90_block_sta.py`` finds the clear arcs and the
       falling-rail hold checks of every stage at both corners. The
       block's OpenROAD flow (``block/flow.tcl``) sets the switch too
   * - C4
     - The residual grows as T shortens and the load grows (ss, 20 fF: 47%
       of the peak at 5 ns, 57% at 1.5 ns; 59% with 50 fF at 3 ns), so
       thresholds taken at 5 ns would be crossed.
     - The worst residual is taken at the corners of the table, whose range
       ends where ss with the largest load still reaches 90%.
     - The trapezoid bench finds the worst residual at the table's
       corner (1.166 V, AND2, ss, T = 10 ns, 50 fF), and the [[spec]] rows
       ``pfal_*_residual_below_slew`` hold it plus the margin below the
       60% slew threshold at both corners in ``signoff run``
   * - C5
     - Ring supply names are not always VDD and VSS. The kit's IO cells tie
       their rings to iovss and iovdd.
     - The ground and supply names of each ring type come from a table that
       defaults to VSS and VDD.
     - ``decks/ring_supplies.csv``, and the deck tests in
       ``tests/test_80_decks.py`` that run the IO names with the default
       table (not tied) and with a table of their own (clean)
   * - K1
     - The clamps do not fit in 10 sites. Each adds a gate pitch to the NMOS
       chain.
     - The area aims become 13 sites for the inverter and 16 for the AND2.
     - Met. ``kahv_pfal_inv_1`` is 13 sites (31.45 um\ :sup:`2`) and
       ``kahv_pfal_and2_1`` 16 sites (38.71 um\ :sup:`2`), the figures
       CELL.area_um2 of ``signoff run signoff/kahv.toml``, where both cells
       pass drc, abutment, lvs, pex, lef and original
   * - K2
     - A residual quoted late in the wait understates the level. A clamped
       output holds 1.03 to 1.35 V at the end of the fall (tt, T = 5 ns,
       10 to 50 fF) and 0.56 to 0.79 V in mid-wait.
     - The residual rows and the highest 0 take the maximum over the end of
       the fall and the whole wait.
     - The trapezoid bench ``char/benches/pfal_trapezoid.sp``, whose
       residual figures are that maximum, held by its [[spec]] rows at both
       corners in ``signoff run``
   * - K3
     - An ECRL gate behind a clamped PFAL stops higher, because its
       returning input rail sits at 0.64 to 0.81 V while it falls.
     - The ECRL residual bench drives the returning rail from a clamped PFAL
       and keeps the worse result.
     - ``open``, step 7 (with ``kahv_ecrl_inv_1``)

Residual on the falling high output
-----------------------------------

The figures are taken at the end of PC's fall and at the end of the wait,
in the second of two cycles of opposite data. A held pair stays valid
through the fall and changes in the wait, and a (0,0) pair follows the
four-phase discipline.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Cell, pair, load
     - tt end of fall (V)
     - tt end of wait (V)
     - ss end of fall (V)
     - ss end of wait (V)
   * - ECRL, held, 5 fF
     - 1.311
     - 1.242
     - 1.255
     - 1.173
   * - ECRL, held, 20 fF
     - 1.436
     - 1.314
     - 1.404
     - 1.264
   * - ECRL, (0,0), 5 fF
     - 0.966
     - 0.915
     - 0.959
     - 0.887
   * - PFAL, held, 5 fF
     - 0.015
     - -0.030
     - 0.022
     - -0.030
   * - PFAL, (0,0), 5 fF
     - 1.328
     - 1.259
     - 1.275
     - 1.193
   * - PFAL, (0,0), 20 fF
     - 1.446
     - 1.323
     - 1.415
     - 1.274
   * - 20% of the peak
     - 0.66
     - 0.66
     - 0.60
     - 0.60
   * - 50% of the peak
     - 1.65
     - 1.65
     - 1.50
     - 1.50

The tt corner is 3.3 V at 25 C and the ss corner 3.0 V at 125 C. The held
ECRL residual at the end of the fall is 39.7% (tt) and 41.8% (ss) of the
peak with 5 fF, and 43.5% (tt) and 46.8% (ss) with 20 fF. An ECRL output
with a (0,0) pair ends lower than a held one, because its floating low
output dips to -0.49 V (tt) and -0.43 V (ss) while PC falls and keeps the
other PMOS on for longer.

Measured constraints, the reader and the balance figure
-------------------------------------------------------

After the central cells landed, sign-off stayed open on the reader's
switching point and on the fixed setup and hold bounds. The plan was changed
and one more review read the change and ran schematic ngspice cases.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - M1
     - A table corner has no edge to bisect. With PC at 3 ns (a 10 ns ramp)
       and the rail at 15 ns (a 50 ns ramp), the cell works at every far end
       and the energy is lower than with settled rails, so no bisection
       brackets.
     - Blocks
     - Bisect only where a four-phase rail can occur, with the rail no
       slower than PC, store each edge as a share of the ramps, and give
       entries with a slower rail the worst share, with a case that shows
       the cell working there.
     - ``make constraints`` bisects at 3 and 0.06, 3 and 3, 15 and 0.06,
       and 15 and 15 ns (``char/constraints.toml``), and every search
       brackets. The rows ``pfal_*_slow_rail_works`` hold both cells at the
       three values of the 3 ns PC and 15 ns rail entry at both corners in
       ``signoff run``
   * - M2
     - The bisections do not fit the CI budget: 96 transients per cell and
       corner.
     - Blocks
     - The edges are committed as generated settings with their generator,
       and CI runs only the checks.
     - ``make constraints`` writes ``char/constraints.toml`` (323 s on 8
       cores with four runs at once). The benches run 39 transients per
       cell and corner, 59 s for the inverter and 146 s for the AND2 on 8
       cores, both corners at once
   * - M3
     - The balance deck's PC figure is wrong outside a cell's own outputs.
       In a block the opposite phase falls while PC rises, and an input
       pair's own PC delivers the same charge whatever the data.
     - Serious
     - The figure weights the couplings by phase, with the clocks that
       hold or wait as ground, and input pairs are judged on their totals.
     - ``decks/balance.py`` prints both figures for every pair and marks
       ``unbalanced`` and ``unbalanced_pc``, takes pairs only in cells with a
       power-clock label, and pairs a routed block's Y and Y_N nets from its
       DEF. ``tests/test_82_clock_balance.py`` holds a pair with one net
       beside PC and equal totals, and a routed pair beside the anti-phase
       strap that only the weighted figure finds. The redrawn
       ``kahv_pfal_and2_1`` meets both figures on every pair (``make qa``)
   * - M4
     - ECRL outputs raise a library-wide highest 0 above the resized
       reader.
     - Serious
     - Each family has its own highest 0, static cells read PFAL outputs
       only, and ``kahv_buf_2`` reads either family.
     - ``open``, step 7: the ECRL levels with ``kahv_ecrl_inv_1`` (its
       views, its (0,0) hold and the residual bench driven from a clamped
       PFAL) and the reader with ``kahv_buf_2``. For the PFAL cells,
       ``kahv_inv_1`` with an NMOS of 0.30 um switches at
       1.517 V (typ) and 1.410 V (slow) on the extracted cell, above the
       highest 0 of 1.32 V (row ``reader_above_highest_zero``)
   * - M5
     - The energy rule must not meter PC alone. With 1 fF a late rail lowers
       the energy from PC while the total from PC and the rails rises.
     - Serious
     - The rule sums PC and every rail source over the cycle, against the
       same sum with settled rails.
     - Each instance of the setup and hold benches sits behind its own
       zero-volt sources on PC and each rail. On the extracted inverter
       (typ, 3 ns PC) a rail complete at 30% of PC's rise drew 14.37 fJ
       from PC with 1 fF against 15.35 fJ settled, and 9.70 against
       9.03 fJ in all, which the rule reads as +7.4%
       (``char/setup_hold.py sweep``). ``tests/test_74_setup_hold.py``
       compares the bench's energy at that point with the energy study's
       bench with the same late rail, within 5% (24.51 against 24.47 fJ in
       all, 29.44 against 29.66 fJ from PC)
