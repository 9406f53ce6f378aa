import math
import re
from pathlib import Path

import numpy as np
import pytest

from char import characterise, functions, liberty
from char import power_clocked as pc
from char import setup_hold as sh
from char.characterise import CharError
from char.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "setup_hold"
CELLS = functions.read()
INVERTER, AND2 = CELLS["kahv_pfal_inv_1"], CELLS["kahv_pfal_and2_1"]
TYPICAL = characterise.typical()
CORNERS = ["typ_3p30V_25C", "slow_3p00V_125C"]
KINDS = sh.KINDS

# The stand-ins draw (5/3)·V²·Q/R_BASE from PC over the window with settled rails, and V²·Q/(3·R_EXTRA)·x³
# more where a rail spoils a share x of PC's ramp, so every edge sits where x³ = 0.25·R_EXTRA/R_BASE.
R_BASE, R_EXTRA = 1e6, 108e3
SPOILED = (0.25 * R_EXTRA / R_BASE) ** (1 / 3)


@pytest.fixture(scope="module")
def data():
    return pc.settings()


@pytest.fixture(scope="module")
def rules(data):
    return sh.rules(data)


def expected_edge(kind, ratio):
    """The stand-in's edge in shares of PC's ramp, with the rail crossing half the supply half its own ramp in."""
    if kind == "setup_rising":
        return SPOILED + ratio / 2
    if kind == "hold_rising":
        return (1 - SPOILED ** 3) ** (1 / 3) - ratio / 2
    return 1 - SPOILED - ratio / 2


# the Liberty values, against a hand calculation

@pytest.mark.parametrize("kind,share,ns", [
    # PC at 3 ns is a 10 ns ramp and a rail at 0.06 ns a 0.2 ns ramp; the delay threshold is 75%
    ("setup_rising", 0.0, 7.5 + 0.05),
    ("hold_rising", 1.0, 2.5 + 0.05),
    ("hold_falling", 1.0, 7.5 + 0.15),
    ("setup_rising", 0.13, 6.2 + 0.05),
    ("hold_rising", 0.6, -1.5 + 0.05),
])
def test_constraint_values_by_hand(data, kind, share, ns):
    assert pc.constraint_value(kind, share, 3.0, 0.06, data["shares"]) == pytest.approx(ns)
    assert pc.constraint_share(kind, ns, 3.0, 0.06, data["shares"]) == pytest.approx(share)


def test_an_unknown_constraint_fails(data):
    with pytest.raises(CharError):
        pc.constraint_value("recovery", 0.0, 3.0, 0.06, data["shares"])
    with pytest.raises(CharError):
        pc.constraint_share("recovery", 1.0, 3.0, 0.06, data["shares"])


@pytest.mark.parametrize("kind,worst", [("setup_rising", 0.1), ("hold_rising", 0.7), ("hold_falling", 0.7)])
@pytest.mark.parametrize("order", [1, -1])
def test_worst_edge_is_the_safest_in_either_order(kind, worst, order):
    assert pc.worst_edge(kind, [0.1, 0.4, 0.7][::order]) == worst


def test_worst_of_nothing_fails():
    with pytest.raises(CharError):
        pc.worst_edge("setup_rising", [])


def four_points(shares):
    return {("c", "k", kind, point): value for kind in KINDS
            for point, value in zip([(3.0, 0.06), (3.0, 3.0), (15.0, 0.06), (15.0, 15.0)], shares[kind])}


SHARES = {"setup_rising": [0.1, 0.3, 0.2, 0.5], "hold_rising": [0.6, 0.5, 0.8, 0.4], "hold_falling": [0.9, 0.7, 0.8, 0.6]}


def test_edges_at_the_points_and_between(data):
    edges, points = four_points(SHARES), data["constraints"]["points"]
    assert pc.edge_at(edges, "c", "k", "setup_rising", 3.0, 0.06, points) == pytest.approx(0.1)
    assert pc.edge_at(edges, "c", "k", "setup_rising", 15.0, 15.0, points) == pytest.approx(0.5)
    # halfway in PC: 0.15 with the fastest rail and 0.4 with a rail as slow as PC, then halfway in the rail
    assert pc.edge_at(edges, "c", "k", "setup_rising", 9.0, 9.0, points) == pytest.approx(0.4)
    assert pc.edge_at(edges, "c", "k", "setup_rising", 9.0, 4.53, points) == pytest.approx(0.275)


@pytest.mark.parametrize("kind,worst", [("setup_rising", 0.1), ("hold_rising", 0.8), ("hold_falling", 0.9)])
@pytest.mark.parametrize("order", [1, -1])
def test_a_rail_slower_than_pc_takes_the_worst_edge(data, kind, worst, order):
    shares = {name: values[::order] for name, values in SHARES.items()}
    assert pc.edge_at(four_points(shares), "c", "k", kind, 3.0, 15.0, data["constraints"]["points"]) == worst


def test_a_missing_point_fails(data):
    edges = four_points(SHARES)
    del edges["c", "k", "hold_falling", (15.0, 15.0)]
    with pytest.raises(CharError, match="no hold_falling edge"):
        pc.edge_at(edges, "c", "k", "hold_falling", 12.0, 9.0, data["constraints"]["points"])


def test_tables_take_the_edges_moved_to_the_safe_side(data):
    tables = pc.constraint_tables(data, four_points(SHARES), "c", "k", 0.05)
    row, column = data["table"]["slew_ns"].index(3.0), data["constraints"]["rail_slew_ns"].index(0.06)
    assert tables["setup_rising"][row, column] == pytest.approx(pc.constraint_value("setup_rising", 0.05, 3.0, 0.06, data["shares"]))
    assert tables["hold_rising"][row, column] == pytest.approx(pc.constraint_value("hold_rising", 0.65, 3.0, 0.06, data["shares"]))
    assert tables["hold_falling"][row, column] == pytest.approx(pc.constraint_value("hold_falling", 0.95, 3.0, 0.06, data["shares"]))


# the generated edge file

GOOD_ROW = 'cell = "c"\ncorner = "k"\nconstraint = "setup_rising"\npc_slew_ns = 3\nrail_slew_ns = 0.06\nshare = 0.1\nfails = 0.11\nby = "a_1f: energy +6%"\n'


@pytest.mark.parametrize("text,complaint", [
    (None, "missing"),
    ("[[edge]]\ncell = \n", "Invalid|invalid|Expected|expected"),
    ("[[edge]]\n" + GOOD_ROW.replace('by = "a_1f: energy +6%"\n', ""), "keys"),
    ("[[edge]]\n" + GOOD_ROW.replace("share = 0.1", 'share = "0.1"'), "text"),
    ("[[edge]]\n" + GOOD_ROW.replace("share = 0.1", "share = nan"), "finite"),
    ("[[edge]]\n" + GOOD_ROW.replace('"setup_rising"', '"recovery"'), "no constraint"),
    ("[[edge]]\n" + GOOD_ROW + "[[edge]]\n" + GOOD_ROW, "twice"),
])
def test_a_missing_or_garbled_edge_file_fails(tmp_path, text, complaint):
    path = tmp_path / "edges.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CharError, match=complaint):
        pc.read_edges(path)


def test_the_committed_edges_cover_every_cell_corner_constraint_and_point(data):
    edges = pc.read_edges()
    expected = {(cell.name, corner, kind, point) for cell in (INVERTER, AND2) for corner in CORNERS
                for kind in KINDS for point in data["constraints"]["points"]}
    assert set(edges) == expected


@pytest.mark.parametrize("corner", CORNERS)
def test_files_hold_each_cells_constraints_on_every_data_rail(data, corner):
    library = liberty.read(ROOT / "lib" / f"kahv_pc_{corner}.lib")
    margin = sh.rules(data).margin
    checked = 0
    for cell in (INVERTER, AND2):
        expected = pc.constraint_tables(data, pc.read_edges(), cell.name, corner, margin)
        for pin in (pin for pin in cell.inputs if pin != functions.CLOCK):
            groups = {group.attributes["timing_type"]: group for group in library.find("cell", cell.name).find("pin", pin).find("timing")}
            assert sorted(groups) == sorted(KINDS), (cell.name, pin)
            for kind, edge in pc.CONSTRAINTS:
                assert groups[kind].attributes["related_pin"] == functions.CLOCK
                [table] = groups[kind].groups
                assert table.kind == edge
                found = liberty.table(library, table)
                assert found.index_1 == data["table"]["slew_ns"]
                assert found.index_2 == data["constraints"]["rail_slew_ns"]
                assert found.values == pytest.approx(expected[kind], rel=1e-5, abs=1e-6)
                checked += 1
    assert checked == 3 * 6


# instances and rails

def test_instances_of_both_cells():
    inverter = sh.cases(INVERTER, [0.001])
    assert [(case.name, case.pin, case.partner, case.drives, case.held) for case in inverter] == [
        ("a_1f", "A", "A_N", "Y_N", ()), ("an_1f", "A_N", "A", "Y", ())]
    and2 = {case.name: case for case in sh.cases(AND2, [0.001, 0.05])}
    assert sorted(and2) == sorted(f"{pin}_{load}f" for pin in ("a", "an", "b", "bn") for load in (1, 50))
    assert and2["a_1f"].drives == "Y" and and2["an_1f"].drives == "Y_N"
    assert and2["bn_50f"].held == (("A", 1), ("A_N", 0)) and and2["bn_50f"].load == pytest.approx(50e-15)


def crossing_of(shape, level, rising):
    times = [when for when, _ in shape]
    volts = [value for _, value in shape]
    for (t0, v0), (t1, v1) in zip(zip(times, volts), zip(times[1:], volts[1:])):
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return None


@pytest.mark.parametrize("pair", [(3.0, 0.06), (15.0, 15.0), (3.0, 15.0)])
def test_each_tested_rail_sits_at_its_share(rules, pair):
    p = sh.point(*pair, rules)
    m, q, r = p.measured, p.quarter, p.ramp
    setup = sh.shapes(sh.Run("setup_rising", p, 0.3, ""), 3.3, 0.05)["test"]
    assert crossing_of(setup, 3.3, True) == pytest.approx(m + 0.3 * q)
    assert crossing_of(setup, 1e-9, True) == pytest.approx(m + 0.3 * q - r)
    hold = sh.shapes(sh.Run("hold_rising", p, 0.6, ""), 3.3, 0.05)["test"]
    assert crossing_of(hold, 3.3 - 1e-9, False) == pytest.approx(m + 0.6 * q)
    following = sh.shapes(sh.Run("hold_falling", p, 0.4, ""), 3.3, 0.05)["test"]
    assert crossing_of(following, 1e-9, True) == pytest.approx(m + 2.4 * q)
    clock = sh.shapes(sh.Run("hold_falling", p, 0.4, ""), 3.3, 0.05)["pc"]
    assert crossing_of(clock, 1e-9, True) == pytest.approx(p.start)
    assert clock[-1] == (m + 3 * q, 0)
    assert p.window[0] >= 0 and p.window[1] >= m + 4 * q


def test_the_settled_rails_of_setup_and_of_hold_rising_simulate_once(rules):
    p = sh.point(3.0, 3.0, rules)
    setup, hold = sh.Run("setup_rising", p, 0.0, "settled"), sh.Run("hold_rising", p, 1.0, "settled")
    assert sh.signature(setup, 3.3, 0.05) == sh.signature(hold, 3.3, 0.05)
    assert sh.signature(setup, 3.3, 0.05) != sh.signature(sh.Run("setup_rising", p, 0.01, ""), 3.3, 0.05)


@pytest.mark.parametrize("kind,share", [("hold_rising", -0.01), ("hold_falling", -1.01)])
def test_a_rail_out_of_order_fails(rules, kind, share):
    with pytest.raises(CharError):
        sh.shapes(sh.Run(kind, sh.point(3.0, 3.0, rules), share, ""), 3.3, 0.05)


# the disturbance rule on set waveforms

def made_wave(p, level, case, one, zero, residual=0.5, current=1e-6):
    """One instance whose 1 is high_share of PC through the hold and then residual, whose 0 peaks at zero,
    and which draws a set current from PC whenever PC is above 0 V."""
    t = np.linspace(0, p.stop, 40001)
    m, q = p.measured, p.quarter
    clock = np.interp(t, [0, m, m + q, m + 2 * q, m + 3 * q, p.stop], [0, 0, level, level, 0, 0])
    high = np.where(t < m + 2.5 * q, one * clock, residual)
    low = zero * np.exp(-((t - m - 3 * q) / q) ** 2)
    names = {"Y": high, "Y_N": low} if case.drives == "Y" else {"Y": low, "Y_N": high}
    wave = {"time": t, "v(pc)": clock, "v(test)": np.zeros_like(t), "v(partner)": np.zeros_like(t),
            f"v(y_{case.name})": names["Y"], f"v(yn_{case.name})": names["Y_N"],
            f"i(vpc_{case.name})": np.where(clock > 0, current, 0.0),
            f"i(vtest_{case.name})": np.zeros_like(t), f"i(vpartner_{case.name})": np.zeros_like(t)}
    return wave


def outcome_of(rules, one=1.0, zero=0.2, residual=0.5, settled=None, kind="setup_rising"):
    p = sh.point(3.0, 0.06, rules)
    case = sh.cases(INVERTER, [0.01])[1]
    run = sh.Run(kind, p, 0.1, "")
    return sh.measure(made_wave(p, 3.3, case, one, zero, residual), case, run, 3.3, rules, settled)


@pytest.mark.parametrize("one,works", [(0.901, True), (0.899, False)])
def test_a_one_just_above_and_below_the_lowest_one(rules, one, works):
    assert outcome_of(rules, one=one).works is works


@pytest.mark.parametrize("zero,works", [(1.319, True), (1.321, False)])
def test_a_zero_just_below_and_above_the_highest_zero(rules, zero, works):
    assert outcome_of(rules, zero=zero).works is works


@pytest.mark.parametrize("residual,works", [(1.319, True), (1.321, False)])
def test_a_residual_just_below_and_above_the_highest_zero(rules, residual, works):
    assert outcome_of(rules, residual=residual).works is works


def test_energy_by_hand(rules):
    # 1 uA from PC over its rise, hold and fall: 1 uA · 3.3 V · (Q/2 + Q + Q/2)
    assert outcome_of(rules).energy == pytest.approx(1e-6 * 3.3 * 2 * 10e-9, rel=1e-4)


@pytest.mark.parametrize("ratio,works", [(1.0499, True), (1.0501, False)])
def test_energy_just_inside_and_past_the_rule(rules, ratio, works):
    energy = outcome_of(rules).energy
    found = outcome_of(rules, settled=energy / ratio)
    assert found.works is works
    assert found.rise == pytest.approx(ratio - 1)


def test_a_settled_cycle_that_draws_nothing_fails(rules):
    with pytest.raises(MeasureError):
        outcome_of(rules, settled=0.0)


def test_hold_falling_reads_the_partners_output(rules):
    # with the partner's data the 1 is the other output, so a set wave built for the tested rail fails
    assert not outcome_of(rules, kind="hold_falling").works


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_reason_is_the_greatest_rise_in_either_order(order):
    first = sh.Outcome(3.3, 0.1, 0.5, 1.2, 1.0, settled=1.0, reasons=["energy +20.0%"])
    second = sh.Outcome(3.3, 0.1, 0.5, 1.5, 1.0, settled=1.0, reasons=["energy +50.0%"])
    result = dict(list({"a": first, "b": second}.items())[::order])
    assert sh.worst_reason(result) == "b: energy +50.0%"
    assert sh.worst_reason({"a": sh.Outcome(3.3, 0.1, 0.5, 1.0, 1.0, settled=1.0)}) == ""


# whole runs on stand-ins with edges in closed form

def standins(folder, extra=R_EXTRA):
    # a run folder is emptied before its deck is written, so the netlist keeps a folder of its own
    path = Path(folder) / "netlist" / "cells.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text((CASES / "standins.sp").read_text() + f".param r_base={R_BASE:g}\n.param r_extra={extra:g}\n")
    return path


@pytest.fixture(scope="module")
def bisected(tmp_path_factory, data, rules):
    folder = tmp_path_factory.mktemp("bisect")
    netlist = standins(folder)
    return sh.bisect(INVERTER, TYPICAL, netlist, folder, sh.own_header(TYPICAL, netlist), data, rules, log=lambda text: None)


def test_bisection_finds_the_standins_edges(bisected, rules):
    assert len(bisected) == 12
    for row in bisected:
        p = sh.point(row["pc_slew_ns"], row["rail_slew_ns"], rules)
        kind, ratio = row["constraint"], p.ramp / p.quarter
        far, per_rail = sh.UNSAFE[kind]
        resolution = abs(far + per_rail * ratio - sh.SAFE[kind]) / 2 ** 7
        edge = expected_edge(kind, ratio)
        # the share found works and the nearest that failed lies beyond the edge
        assert abs(row["fails"] - row["share"]) == pytest.approx(resolution)
        assert min(row["share"], row["fails"]) - 0.002 <= edge <= max(row["share"], row["fails"]) + 0.002, row
        assert "energy" in row["by"], row


def standin_values(data, rules, shift=0.0):
    """Liberty tables of the stand-in's closed-form edges, shifted toward the unsafe side by a share."""
    edges = {}
    for clock, rail in data["constraints"]["points"]:
        for kind in KINDS:
            p = sh.point(clock, rail, rules)
            edges["c", "k", kind, (clock, rail)] = expected_edge(kind, p.ramp / p.quarter) + pc.UNSAFE_SIGN[kind] * shift
    tables = pc.constraint_tables(data, edges, "c", "k", rules.margin)
    return {kind: liberty.Table(data["table"]["slew_ns"], data["constraints"]["rail_slew_ns"], tables[kind]) for kind in KINDS}


@pytest.fixture(scope="module")
def checked(tmp_path_factory, data, rules):
    found = {}
    for name, shift in (("exact", 0.0), ("unsafe", 0.06), ("safe", -0.06)):
        folder = tmp_path_factory.mktemp(name)
        netlist = standins(folder)
        found[name] = sh.check(INVERTER, TYPICAL, netlist, folder, sh.own_header(TYPICAL, netlist),
                               standin_values(data, rules, shift), data, rules)
    return found


def test_check_at_the_standins_own_edges_passes_every_row(checked):
    figures, lines = checked["exact"]
    assert figures == {"inv_setup_rising_works": 1, "inv_setup_rising_tight": 1, "inv_hold_rising_works": 1,
                       "inv_hold_rising_tight": 1, "inv_hold_falling_works": 1, "inv_hold_falling_tight": 1,
                       "inv_slow_rail_works": 1, "inv_c2_disturbed": 1, "inv_c1_disturbed": 1}
    assert len(lines) == 4 * 3 * 2 + 2 + 3


def test_values_past_the_margin_toward_the_unsafe_side_fail_works(checked):
    figures, _ = checked["unsafe"]
    assert all(figures[f"inv_{kind}_works"] == 0 for kind in KINDS)
    assert all(figures[f"inv_{kind}_tight"] == 1 for kind in KINDS)


def test_values_past_the_margin_toward_the_safe_side_fail_tight(checked):
    figures, _ = checked["safe"]
    assert all(figures[f"inv_{kind}_works"] == 1 for kind in KINDS)
    assert all(figures[f"inv_{kind}_tight"] == 0 for kind in KINDS)


@pytest.mark.parametrize("edit,complaint", [
    # a 1 at 85% of PC fails even with settled rails
    (lambda text: text.replace("V = v(PC)*max(", "V = 0.85*v(PC)*max("), "fails with settled rails"),
    # with no extra energy a late rail disturbs nothing, so the unsafe end works
    (lambda text: text.replace(f"r_extra={R_EXTRA:g}", "r_extra=1e15"), "works at the unsafe end"),
])
def test_a_bisection_without_both_ends_fails(tmp_path, data, rules, edit, complaint):
    netlist = standins(tmp_path)
    netlist.write_text(edit(netlist.read_text()))
    with pytest.raises(CharError, match=complaint):
        sh.bisect(INVERTER, TYPICAL, netlist, tmp_path, sh.own_header(TYPICAL, netlist), data, rules, log=lambda text: None)


def test_a_missing_cell_fails_in_ngspice(tmp_path, data, rules):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt kahv_pfal_inv_1 A A_N PC Y Y_N VDD VSS\n.ends\n")
    runs = [sh.Run("setup_rising", sh.point(3.0, 0.06, rules), 0.1, "")]
    header = sh.own_header(TYPICAL, netlist)
    netlist.write_text("* nothing\n")
    with pytest.raises(CharError):
        sh.simulate(tmp_path, INVERTER, sh.cases(INVERTER, [0.001]), ["A", "A_N", "PC", "Y", "Y_N", "VDD", "VSS"],
                    runs, TYPICAL, header, data, rules)


def test_a_garbled_waveform_fails(tmp_path, data, rules, monkeypatch):
    netlist = standins(tmp_path)
    runs = [sh.Run("setup_rising", sh.point(3.0, 0.06, rules), 0.1, "")]
    real = characterise.run_deck

    def garbled(deck):
        result = real(deck)
        path = deck.parent / "run_0"
        path.write_text(path.read_text().replace("e-", "x-", 3))
        return result

    monkeypatch.setattr(characterise, "run_deck", garbled)
    with pytest.raises(MeasureError):
        sh.simulate(tmp_path, INVERTER, sh.cases(INVERTER, [0.001]), characterise.ports(netlist, INVERTER.name),
                    runs, TYPICAL, sh.own_header(TYPICAL, netlist), data, rules)


# the Liberty values read back, and sign-off's command

def test_pins_that_differ_in_a_constraint_fail(tmp_path):
    text = (ROOT / "lib" / "kahv_pc_typ_3p30V_25C.lib").read_text()
    head, tail = text.split("pin (A_N)", 1)
    tail = re.sub(r"(timing_type : setup_rising;\s*rise_constraint \(\w+\) \{\s*values \(\s*\\?\s*\")([-\d.]+)",
                  lambda match: match[1] + "99", tail, count=1)
    (tmp_path / "changed.lib").write_text(head + "pin (A_N)" + tail)
    with pytest.raises(CharError, match="differ"):
        sh.liberty_values(tmp_path / "changed.lib", "kahv_pfal_inv_1", ["A", "A_N"])


def test_a_pin_without_a_constraint_fails(tmp_path):
    text = (ROOT / "lib" / "kahv_pc_typ_3p30V_25C.lib").read_text().replace("timing_type : hold_falling;", "timing_type : recovery_falling;", 1)
    (tmp_path / "changed.lib").write_text(text)
    with pytest.raises(CharError, match="no hold_falling"):
        sh.liberty_values(tmp_path / "changed.lib", "kahv_pfal_inv_1", ["A", "A_N"])


@pytest.mark.parametrize("environment,complaint", [({}, "SIGNOFF_CORNER is not set"),
                                                    ({"SIGNOFF_CORNER": "nokit_corner"}, "does not have")])
def test_signoff_command_needs_a_known_corner(monkeypatch, capsys, environment, complaint):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    assert sh.main(["check", "--signoff", "--cell", "kahv_pfal_inv_1"]) == 1
    assert complaint in capsys.readouterr().err


def test_an_unknown_cell_fails(capsys):
    assert sh.main(["check", "--cell", "kahv_pfal_nothing_1"]) == 1
    assert "unknown power-clocked cell" in capsys.readouterr().err


@pytest.mark.parametrize("old,new,complaint", [
    ("[15.0, 15.0]]", "[15.0, 9.0]]", "points"),
    ("slow_rail = [3.0, 15.0]", "slow_rail = [15.0, 15.0]", "slow_rail"),
    ("halvings = 7", "halvings = 0", "halvings"),
    ("edge_share = 0.05", "edge_share = 0.5", "edge_share"),
    ("c1_loads_pf = [0.001]", "c1_loads_pf = [0.002]", "c1_loads_pf"),
    ("cases_point = [3.0, 0.06]", "cases_point = [3.0, 0.5]", "cases_point"),
])
def test_settings_refuse_a_broken_constraints_section(tmp_path, old, new, complaint):
    text = (ROOT / "char" / "power_clocked.toml").read_text()
    assert old in text
    (tmp_path / "pc.toml").write_text(text.replace(old, new))
    with pytest.raises(CharError, match=complaint):
        pc.settings(tmp_path / "pc.toml", margin=0.15)


def test_rule_rows_must_lie_in_range(data):
    from rules import table

    rows = table.load()
    with pytest.raises(CharError):
        sh.rules(data, {"pc.disturb_energy_pct": 150, "pc.constraint_margin": 0.05})
    with pytest.raises(CharError):
        sh.rules(data, {"pc.disturb_energy_pct": 5, "pc.constraint_margin": 0.5})
    assert sh.rules(data, rows).tight == pytest.approx(2 * rows["pc.constraint_margin"])
    assert math.isclose(sh.rules(data, rows).energy, rows["pc.disturb_energy_pct"] / 100)


def test_sweep_prints_every_instance_at_every_share(tmp_path, data, rules):
    netlist = standins(tmp_path)
    lines = sh.sweep(INVERTER, TYPICAL, netlist, tmp_path / "sweep", (3.0, 0.06), "setup_rising", [0.0, 0.5], data, rules)
    instances = [line for line in lines if line.startswith("  ")]
    assert len(instances) == 2 * 6
    assert all(line.endswith("works") for line in instances[:6])
    assert all("energy +" in line.split("  ")[-1] for line in instances[6:])
    with pytest.raises(CharError, match="missing"):
        sh.sweep(INVERTER, TYPICAL, tmp_path / "none.spice", tmp_path / "sweep", (3.0, 0.06), "setup_rising", [0.0], data, rules)


# second simulation of the bench's energy, a figure that sign-off does not simulate

def test_bench_energy_agrees_with_the_energy_studys_bench(tmp_path, data, rules):
    """The bench's energy at one point, a rail complete at 30% of PC's rise (typ, 10 fF, a quarter of 10 ns),
    against the energy study's own bench and its window_energy with the same late rail over the same window,
    from the wait before the measured rise to the end of the measured wait. A factor of 2, a rail left out
    or a swapped sign fails here."""
    from char import energy

    netlist = ROOT / "build" / "extracted" / "kahv_pfal_inv_1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run make first")
    [case] = [case for case in sh.cases(INVERTER, [0.01]) if case.pin == "A"]
    run = sh.Run("setup_rising", sh.point(3.0, 0.06, rules), 0.3, "cross-check")
    outcome = sh.simulate(tmp_path / "bench", INVERTER, [case], characterise.ports(netlist, INVERTER.name), [run], TYPICAL,
                          sh.own_header(TYPICAL, netlist), data, rules)[run][case.name]

    study = energy.open_study(netlist.parent, tmp_path / "study", energy.settings())
    quarter = run.point.quarter
    instance = energy.Instance("late", study.pfal, "pfal", energy.Pattern("data", (0, 1)), case.load,
                               energy.LateRail("A", 1, 0.3, run.point.ramp / quarter))
    bench = energy.Bench("late rail", tmp_path / "study", TYPICAL, study.texts[study.pfal], [instance], [quarter], 1, 1,
                         study.data["sweep"]["steps_per_ramp"], {study.pfal: study.ports[study.pfal]})
    energy.run(bench)
    parts = energy.window_energy(energy.point_wave(bench, 0), instance, 4 * quarter, 9 * quarter)
    assert outcome.from_pc == pytest.approx(parts["PC"], rel=0.05)
    assert outcome.energy == pytest.approx(sum(parts.values()), rel=0.05)
    # the late rail costs energy in both, against the bench's settled rails
    assert outcome.energy > outcome.settled * (1 + rules.energy)


def test_a_cell_missing_from_the_file_fails():
    with pytest.raises(liberty.LibertyError):
        sh.liberty_values(ROOT / "lib" / "kahv_pc_typ_3p30V_25C.lib", "kahv_pfal_nothing_1", ["A"])


# command line

def test_one_ngspice_run_is_taken(capsys):
    assert sh.main(["bisect", "--jobs", "1", "--cell", "kahv_pfal_nothing_1"]) == 1
    assert "unknown power-clocked cell" in capsys.readouterr().err
