import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from decks import balance, run_qa
from decks.balance import Pair
from rules import table
from tests.cases import clock_layouts

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "balance"
QA_CASES = Path(__file__).parent / "cases" / "qa"


def run_main(*args, script="decks/run_qa.py"):
    done = subprocess.run([sys.executable, str(ROOT / script), *map(str, args)], capture_output=True, text=True, cwd=ROOT)
    return done.returncode, done.stdout + done.stderr


def found(result, cell, deck):
    return sorted(f.rule for f in result.findings if f.cell == cell and f.deck == deck)


def figures(result, cell):
    return [row for row in result.figures if row["cell"] == cell]


@pytest.fixture(scope="module")
def clock_cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clock_cases")
    clock_layouts.draw(folder / "cases.gds", which=("clock",))
    return run_qa.run([folder / "cases.gds"], folder / "run")


@pytest.fixture(scope="module")
def balance_gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("balance_cases") / "cases.gds"
    clock_layouts.draw(path, which=("balance",))
    return path


@pytest.fixture(scope="module")
def balance_cases(balance_gds, tmp_path_factory):
    return run_qa.run([balance_gds], tmp_path_factory.mktemp("balance_run"))


# power-clock isolation

@pytest.mark.parametrize("cell", ["pc_apart_vdd", "pc_apart_tie", "pc_apart_rail"])
def test_one_grid_unit_apart_is_clean(clock_cases, cell):
    assert found(clock_cases, cell, "power_clock") == []
    assert clock_cases.counts["power_clock"][cell] == {"labels": 1, "nets": 1}


@pytest.mark.parametrize("cell,rule,text", [
    ("pc_touch_vdd", "to_supply", "PC joined to VDD"),
    ("pc_touch_vss_metal2", "to_supply", "PC joined to VSS"),
    ("pc_touch_tie", "to_rail", "PC joined to a ptap tie"),
    ("pc_touch_rail", "to_rail", "PC joined to a Metal1 rail"),
    ("pc_through_diffusion", "to_supply", "PC joined to VSS"),
    ("pc_through_poly", "to_supply", "PC joined to VDD"),
])
def test_touching_is_found_on_any_layer(clock_cases, cell, rule, text):
    [finding] = [f for f in clock_cases.findings if f.cell == cell and f.deck == "power_clock"]
    assert (finding.rule, finding.text) == (rule, text)


def test_block_power_clocks_pc0_to_pc3(clock_cases):
    findings = sorted((f.rule, f.text) for f in clock_cases.findings if f.cell == "block_straps" and f.deck == "power_clock")
    assert findings == [("to_clock", "PC0 joined to PC1"), ("to_supply", "PC2 joined to VDD")]
    # PC0 and PC1 are one net; the subcell's PC under PC3 adds a label and no finding
    assert clock_cases.counts["power_clock"]["block_straps"] == {"labels": 5, "nets": 3}


def test_power_clock_names_come_from_the_table(tmp_path):
    clock_layouts.draw(tmp_path / "cases.gds", which=("clock",))
    clocks = tmp_path / "clocks.csv"
    clocks.write_text("net,where\nPC0,block\n")
    result = run_qa.run([tmp_path / "cases.gds"], tmp_path / "run", clocks=clocks)
    assert found(result, "pc_touch_vdd", "power_clock") == []
    assert result.counts["power_clock"]["pc_touch_vdd"] == {"labels": 0, "nets": 0}
    # PC1 is no power clock here, so its bridge to PC0 is only a name on the PC0 net
    assert found(result, "block_straps", "power_clock") == []
    assert result.counts["power_clock"]["block_straps"] == {"labels": 1, "nets": 1}


def test_a_library_without_power_clocks_is_not_applicable(tmp_path):
    # Q and Q_N of a static cell, as in a flip-flop, are no dual-rail pair
    lib = clock_layouts.Library()
    clock_layouts.stub_pair(lib, "static_q", 5000, 9000, names=("Q", "Q_N"), clock=None)
    lib.write(tmp_path / "static.gds")
    result = run_qa.run([tmp_path / "static.gds"], tmp_path / "run")
    lines = run_qa.summary(result)
    assert "power_clock: 1 cell, no power-clock label in any; not applicable" in lines
    assert "balance: 1 cell, no dual-rail pair in any; not applicable" in lines
    assert result.findings == [] and result.figures == []


@pytest.mark.parametrize("case,complaint", [
    ("off_metal", "has 1 power-clock labels but power_clock found 0 on nets"),
    ("unlabelled", "carries no label"),
    ("missing", "no such file"),
])
def test_could_not_run_exits_2(tmp_path, case, complaint):
    gds = tmp_path / "lib.gds"
    if case == "off_metal":
        clock_layouts.label_off_metal(gds)
    elif case == "unlabelled":
        clock_layouts.unlabelled(gds)
    status, said = run_main("--work", tmp_path / "run", gds)
    assert status == 2 and complaint in said


@pytest.mark.parametrize("text,complaint", [
    ("net,where\nPC,cell\nPC,block\n", "named twice"),
    ("net,use\nPC,cell\n", "header"),
    ("net,where\nPC,pad\n", "neither cell nor block"),
    ("net,where\n", "names no power clock"),
])
def test_garbled_clock_table_exits_2(tmp_path, text, complaint):
    clock_layouts.draw(tmp_path / "cases.gds", which=("clock",))
    (tmp_path / "clocks.csv").write_text(text)
    status, said = run_main("--work", tmp_path / "run", "--clocks", tmp_path / "clocks.csv", tmp_path / "cases.gds")
    assert status == 2 and complaint in said


def test_a_clock_also_named_a_supply_stops_the_deck(tmp_path):
    clock_layouts.draw(tmp_path / "cases.gds", which=("clock",))
    (tmp_path / "clocks.csv").write_text("net,where\nPC,cell\nVDD,block\n")
    status, said = run_main("--work", tmp_path / "run", "--clocks", tmp_path / "clocks.csv", tmp_path / "cases.gds")
    assert status == 2 and "both a power clock and a supply" in said


# dual-rail balance

@pytest.mark.parametrize("longer", ["y_n_longer", "y_longer"])
def test_balance_limit_is_met_at_the_tolerance_and_found_one_step_over(balance_cases, longer):
    percent, floor_ff = balance.limits()
    # plain stubs with no coupling to PC: the charge figure is the totals' difference
    flagged = [steps for steps in clock_layouts.BALANCE_STEPS
               if found(balance_cases, f"{longer}_{steps}", "balance") == ["unbalanced", "unbalanced_pc"]]
    first = flagged[0]
    assert first > clock_layouts.BALANCE_STEPS[0]
    assert flagged == list(range(first, clock_layouts.BALANCE_STEPS[-1] + 1))
    [at] = figures(balance_cases, f"{longer}_{first - 1}")
    [over] = figures(balance_cases, f"{longer}_{first}")
    assert at["difference_pct"] <= percent < over["difference_pct"]
    assert at["pc_difference_pct"] <= percent < over["pc_difference_pct"]
    assert at["allowed_ff"] > floor_ff
    larger = "first" if longer == "y_longer" else "second"
    assert over[f"{larger}_ff"] > over[f"{'second' if larger == 'first' else 'first'}_ff"]
    # one grid step along a 20 um stub is 5 nm of Metal1: the tolerance falls where the hand figure puts it
    step_ff = clock_layouts.stub_capacitance_ff(clock_layouts.BALANCE_LENGTH + clock_layouts.GRID) - \
        clock_layouts.stub_capacitance_ff(clock_layouts.BALANCE_LENGTH)
    predicted = percent / 100 * clock_layouts.stub_capacitance_ff(clock_layouts.BALANCE_LENGTH) / step_ff
    assert abs(first - predicted) <= 2


def test_balance_floor_holds_for_small_nets(balance_cases):
    percent, floor_ff = balance.limits()
    flagged = [steps for steps in clock_layouts.FLOOR_STEPS if found(balance_cases, f"short_{steps}", "balance")]
    first = flagged[0]
    [at] = figures(balance_cases, f"short_{first - 1}")
    [over] = figures(balance_cases, f"short_{first}")
    assert at["difference_pct"] > percent and over["difference_pct"] > percent
    assert at["difference_ff"] <= floor_ff < over["difference_ff"]


def test_stub_capacitance_matches_the_hand_calculation(balance_cases):
    [row] = figures(balance_cases, "stub")
    hand = clock_layouts.stub_capacitance_ff(clock_layouts.STUB_LENGTH)
    assert hand == pytest.approx(0.860, abs=0.001)
    assert row["first_ff"] == pytest.approx(hand, rel=0.05)
    assert row["second_ff"] == pytest.approx(hand, rel=0.05)


@pytest.mark.parametrize("cell,worse", [("two_pairs_worse_first", "A"), ("two_pairs_worse_last", "Z")])
def test_the_worse_pair_comes_first_in_either_order(balance_cases, cell, worse):
    rows = figures(balance_cases, cell)
    assert [row["first"] for row in rows] == [worse, "Z" if worse == "A" else "A"]
    assert rows[0]["difference_pct"] > rows[1]["difference_pct"]


@pytest.mark.parametrize("order", [1, -1])
def test_pairs_equal_as_reported_fall_back_to_the_cell_name_in_either_order(order):
    # the second total differs in its last bits, below the reported 0.0001%
    pairs = [Pair("sg13g2_sdfrbp_2", "Q", "Q_N", 0.86451, 0.75546, 0.01, True),
             Pair("sg13g2_dfrbp_2", "Q", "Q_N", 0.86451, 0.75546 - 1e-15, 0.01, True),
             Pair("sg13g2_dlhr_1", "Q", "Q_N", 1.127, 0.611, 0.01, True)]
    assert [pair.cell for pair in balance.worst_first(pairs[::order])] == ["sg13g2_dlhr_1", "sg13g2_dfrbp_2", "sg13g2_sdfrbp_2"]


def test_balance_counts_every_pair(balance_cases):
    assert balance_cases.counts["balance"]["stub"] == {"dual": 1}
    assert balance_cases.counts["balance"]["two_pairs_worse_first"] == {"dual": 2}
    assert sum(row["kind"] == "output" for row in balance_cases.figures) == len(balance_cases.figures)


@pytest.mark.parametrize("first,second,finding", [
    (1.0, 0.99, False), (1.0, 0.989, True), (0.99, 1.0, False), (0.989, 1.0, True),
    (0.5, 0.49, False), (0.5, 0.489, True), (0.489, 0.5, True),
])
def test_judging_at_the_limits(first, second, finding):
    allowed = balance.allowed(first, second, 1.0, 0.01)
    assert Pair("cell", "Y", "Y_N", first, second, allowed).finding is finding


def test_input_pairs_are_judged_on_their_totals_alone():
    totals, coupling, inputs = balance.capacitances(CASES / "inputs.spice")
    assert inputs == {"A", "A_N"}
    assert totals["Y"] == pytest.approx(1.5 + 0.25)
    assert coupling[("Y", "PC")] == pytest.approx(0.25)
    # A_N far nearer PC than A: the cell's own PC holds or waits while its inputs move
    pair = Pair("cell", "A", "A_N", 1.0, 1.0, 0.01, output=False, clock="PC", first_clock_ff=0.0, second_clock_ff=0.5)
    assert pair.pc_ff is None and not pair.finding
    assert Pair("cell", "A", "A_N", 1.0, 0.989, 0.01, output=False).total_finding


def charge_pair(first_clock=0.2, second_clock=0.2, first_anti=0.0, second_anti=0.0, anti="PC3"):
    # equal totals of 1 fF, so 1% is the 0.01 fF floor
    return Pair("block", "y", "y_n", 1.0, 1.0, balance.allowed(1.0, 1.0, 1.0, 0.01), True, "PC1", first_clock,
                second_clock, anti, first_anti, second_anti)


@pytest.mark.parametrize("larger", ["first", "second"])
@pytest.mark.parametrize("extra,finding", [(0.0049, False), (0.0051, True)])
def test_charge_figure_at_its_limit_on_either_net(larger, extra, finding):
    # twice the extra coupling to the own clock
    pair = charge_pair(**{f"{larger}_clock": 0.2 + extra})
    assert abs(pair.pc_ff) == pytest.approx(2 * extra)
    assert (pair.pc_ff < 0) is (larger == "first")
    assert not pair.total_finding and pair.pc_finding is finding and pair.finding is finding


@pytest.mark.parametrize("larger", ["first", "second"])
@pytest.mark.parametrize("extra,finding", [(0.0099, False), (0.0101, True)])
def test_anti_phase_coupling_counts_once_on_either_net(larger, extra, finding):
    pair = charge_pair(**{f"{larger}_anti": extra})
    assert abs(pair.pc_ff) == pytest.approx(extra)
    assert (pair.pc_ff > 0) is (larger == "first")
    assert pair.pc_finding is finding


def test_charge_figure_follows_the_totals_with_no_coupling():
    pair = Pair("cell", "Y", "Y_N", 1.0, 0.989, 0.01, True, "PC")
    assert pair.pc_ff == pytest.approx(0.011) and pair.total_finding and pair.pc_finding


@pytest.mark.parametrize("order", [1, -1])
def test_the_worse_of_the_two_figures_orders_the_pairs(order):
    by_total = Pair("a", "Y", "Y_N", 1.0, 0.97, 0.01, True, "PC")
    by_charge = Pair("b", "Y", "Y_N", 1.0, 1.0, 0.01, True, "PC", 0.3, 0.32)
    assert [pair.cell for pair in balance.worst_first([by_total, by_charge][::order])] == ["b", "a"]


def test_only_the_charge_figure_finds_metal_beside_pc(balance_cases):
    [row] = figures(balance_cases, "pc_beside")
    assert row["difference_pct"] < 0.2 and not row["total_finding"]
    assert row["second_to_clock_ff"] > 0.1 and row["first_to_clock_ff"] < 0.01 * row["second_to_clock_ff"]
    # Y_N follows PC up, so PC charges the coupling only while Y is the high one
    assert row["pc_difference_ff"] == pytest.approx(row["difference_ff"] * (1 if row["first_ff"] > row["second_ff"]
                                                                            else -1)
                                                    + 2 * (row["second_to_clock_ff"] - row["first_to_clock_ff"]))
    assert row["pc_finding"] and row["pc_difference_ff"] > 0
    assert found(balance_cases, "pc_beside", "balance") == ["unbalanced_pc"]


def test_a_static_cells_q_and_q_n_are_no_pair(balance_cases):
    assert figures(balance_cases, "static_q") == [] and balance_cases.counts["balance"]["static_q"] == {"dual": 0}
    assert found(balance_cases, "static_q", "balance") == []
    assert found(balance_cases, "clocked_q", "balance") == ["unbalanced", "unbalanced_pc"]


def test_an_output_without_its_twin_exits_2(tmp_path):
    clock_layouts.lone_output(tmp_path / "lib.gds")
    status, said = run_main("--work", tmp_path / "run", tmp_path / "lib.gds")
    assert status == 2 and "has the output Y but no Y_N" in said


# routed block

@pytest.fixture(scope="module")
def block_case(tmp_path_factory):
    folder = tmp_path_factory.mktemp("block_pair")
    clock_layouts.block_pair(folder / "block.gds", lengths={"z_n": 2 * clock_layouts.BLOCK_LENGTH})
    clock_layouts.block_def(folder / "block.def")
    return folder


def test_only_the_phase_weighted_figure_finds_a_net_beside_the_anti_phase_strap(block_case):
    result = run_qa.run([block_case / "block.gds"], block_case / "run", routed_def=block_case / "block.def")
    # z and z_n are static outputs, so y/y_n is the one pair
    [row] = result.figures
    assert (row["first"], row["second"], row["clock"], row["anti_clock"]) == ("y", "y_n", "PC1", "PC3")
    assert not row["total_finding"] and row["pc_finding"]
    own_clock_only = (row["first_ff"] - row["second_ff"]) - 2 * (row["first_to_clock_ff"] - row["second_to_clock_ff"])
    assert abs(own_clock_only) <= row["allowed_ff"]
    assert row["second_to_anti_ff"] > 5 * row["allowed_ff"]
    assert row["pc_difference_ff"] == pytest.approx(own_clock_only - row["second_to_anti_ff"] + row["first_to_anti_ff"])
    assert [(f.rule, f.cell) for f in result.findings] == [("unbalanced_pc", clock_layouts.BLOCK)]


def test_a_block_without_its_def_exits_2(block_case, tmp_path):
    status, said = run_main("--work", tmp_path, block_case / "block.gds")
    assert status == 2 and "phase of its pairs is unknown" in said


@pytest.mark.parametrize("edit,complaint", [
    (lambda text: text.replace("( s1 Y_N ) ", ""), "s1's Y is on net y but its Y_N is on no net"),
    (lambda text: text.replace("( s1 Y ) ", ""), "s1's Y_N is on net y_n but its Y is on no net"),
    (lambda text: text.replace("- PC1 ", "- PCX "), "on net PCX, which the power-clock table does not name"),
    (lambda text: text.replace("- y_n ", "- q "), "the routed net q carries no label"),
    (lambda text: text.replace("DESIGN block_pair", "DESIGN other"), "design other is not a top cell"),
    (lambda text: text[:text.index("NETS 5")], "is no routed DEF"),
    (lambda text: text.replace("- y ( s1 Y )", "- ( s1 Y )", 1), "net statement is not understood"),
])
def test_def_faults_exit_2(block_case, tmp_path, edit, complaint):
    clock_layouts.block_def(tmp_path / "block.def", edit)
    status, said = run_main("--work", tmp_path / "run", "--def", tmp_path / "block.def", block_case / "block.gds")
    assert status == 2 and complaint in said


def test_a_missing_def_exits_2(block_case, tmp_path):
    status, said = run_main("--work", tmp_path / "run", "--def", tmp_path / "none.def", block_case / "block.gds")
    assert status == 2 and "no DEF at" in said


@pytest.mark.parametrize("name,complaint", [
    ("garbled.spice", "line 3 is not understood"),
    ("no_capacitor.spice", "holds no capacitor"),
    ("missing.spice", "no extracted netlist"),
])
def test_extracted_netlist_faults(name, complaint):
    with pytest.raises(balance.CouldNotRun, match=complaint):
        balance.capacitances(CASES / name)


def test_labels_joined_on_one_node_share_its_name():
    # equiv lines join labels of one cell, merge lines nodes joined through a subcell such as a via
    joined = balance.aliases(CASES / "joined.ext")
    names = {"VDD", "PC", "VDD2", "via_1/m3_n29_n20#", "VSS_PAD"}
    assert joined["PC"] == joined["VDD"] == joined["VSS_PAD"] == names
    assert "Y" not in joined


@pytest.mark.parametrize("name,complaint", [("garbled.ext", "line 2 is not understood"),
                                            ("missing.ext", "no Magic extraction file")])
def test_extraction_file_faults(name, complaint):
    with pytest.raises(balance.CouldNotRun, match=complaint):
        balance.aliases(CASES / name)


def test_a_clock_joined_to_a_supply_is_found_and_the_pair_still_judged(tmp_path):
    # the PC strip touches a VDD strip, so Magic names their one net VDD
    lib = clock_layouts.Library()
    cell = clock_layouts.beside(lib, "pc_on_vdd")
    lib.strip(cell, "VDD", 0, 10000 + 2 * clock_layouts.WIDTH + 180, clock_layouts.PC_LENGTH)
    lib.write(tmp_path / "lib.gds")
    status, said = run_main("--work", tmp_path / "run", tmp_path / "lib.gds")
    assert status == 1 and "power_clock pc_on_vdd to_supply" in said
    assert "figure balance pc_on_vdd output Y/Y_N" in said and "charge from PC" in said


def test_a_pair_label_off_metal_exits_2(tmp_path):
    clock_layouts.label_off_metal(tmp_path / "lib.gds", name="Y_N")
    status, said = run_main("--work", tmp_path / "run", tmp_path / "lib.gds")
    assert status == 2 and "label Y_N names no extracted net" in said


@pytest.mark.parametrize("edit,complaint", [
    (lambda text: text.replace("balance.output_cap_pct,1.0,", "balance.output_cap_pct,one,"), "is no number"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("balance.output_cap_ff")),
     "unknown rule balance.output_cap_ff"),
])
def test_balance_with_a_garbled_table_exits_2(tmp_path, balance_gds, edit, complaint):
    rules = tmp_path / "rules.csv"
    rules.write_text(edit(table.TABLE.read_text()))
    status, said = run_main("--input", balance_gds, "--work", tmp_path, "--rules", rules, script="decks/balance.py")
    assert status == 2 and complaint in said


def test_balance_without_magic_exits_2(tmp_path, balance_gds, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    assert balance.main(["--input", str(balance_gds), "--work", str(tmp_path)]) == 2


def test_balance_alone_exits_1_on_findings_and_0_when_clean(tmp_path):
    lib = clock_layouts.Library()
    clock_layouts.stub_pair(lib, "even", 5000, 5000)
    lib.write(tmp_path / "even.gds")
    lib = clock_layouts.Library()
    clock_layouts.stub_pair(lib, "uneven", 5000, 6000)
    lib.write(tmp_path / "uneven.gds")
    assert balance.main(["--input", str(tmp_path / "even.gds"), "--work", str(tmp_path / "a")]) == 0
    assert balance.main(["--input", str(tmp_path / "uneven.gds"), "--work", str(tmp_path / "b")]) == 1


FIGURES_HEADER = ",".join(balance.FIGURES) + "\n"
GOOD_OUTPUT = "c,output,Y,Y_N,1.0,0.9,0.1,10,0.01,PC,0.2,0.3,,,,0.3,30,1,1"


@pytest.mark.parametrize("row", [
    "c,output,Y,Y_N,1.0,x,0.1,10,0.01,PC,0.2,0.3,,,,0.3,30,1,1",      # not a number
    "c,output,Y,Y_N,1.0,0.9,0.1,10,0.01,PC,0.2,,,,,0.3,30,1,1",       # a clock with one coupling
    "c,output,Y,Y_N,1.0,0.9,0.1,10,0.01,,0.2,0.3,,,,0.3,30,1,1",      # couplings with no clock
    "c,output,Y,Y_N,1.0,0.9,0.1,10,0.01,PC,0.2,0.3,PC2,0.1,,0.3,30,1,1",  # anti-phase half given
    "c,output,Y,Y_N,1.0,0.9,0.1,10,0.01,PC,0.2,0.3,,,,,30,1,1",       # charge without its percent
    "c,output,Y,Y_N,1.0,0.9,0.1,10,0.01,PC,0.2,0.3,,,,,,1,0",         # an output with no charge figure
    "c,input,A,A_N,1.0,0.9,0.1,10,0.01,PC,0.2,0.3,,,,0.3,30,1,0",     # an input with one
    "c,input,A,A_N,1.0,0.9,0.1,10,0.01,PC,0.2,0.3,,,,,,1,1",          # an input found on its charge
    "c,both,Y,Y_N,1.0,0.9,0.1,10,0.01,PC,0.2,0.3,,,,0.3,30,1,1",      # neither kind
    "c,output,Y,Y_N,1.0,0.9,0.1,10,0.01,PC,0.2,0.3,,,,0.3,30,1,2",    # not a flag
    "c,output,Y,Y_N,1.0,0.9,0.1,10,0.01,PC,0.2,0.3,,,,0.3,30,1",      # short row
])
def test_figures_file_faults(tmp_path, row):
    (tmp_path / "balance.csv").write_text(FIGURES_HEADER + row + "\n")
    with pytest.raises(run_qa.CouldNotRun, match="line 2 is not understood"):
        run_qa.read_figures(tmp_path / "balance.csv")


def test_figures_file_with_an_old_header_is_refused(tmp_path):
    (tmp_path / "balance.csv").write_text("cell,kind,first,second,first_ff,second_ff\n")
    with pytest.raises(run_qa.CouldNotRun, match="header is not understood"):
        run_qa.read_figures(tmp_path / "balance.csv")


def test_figures_file_is_read(tmp_path):
    (tmp_path / "balance.csv").write_text(FIGURES_HEADER + GOOD_OUTPUT + "\n"
                                          "d,input,A,A_N,0.5,0.5,0,0,0.01,PC,0.1,0.1,,,,,,0,0\n")
    first, second = run_qa.read_figures(tmp_path / "balance.csv")
    assert (first["first_to_clock_ff"], second["pc_difference_ff"], first["finding"], second["finding"]) == \
        (0.2, None, 1, 0)
    assert run_qa.figure_line(first).endswith("10.00% more on Y; charge from PC 30.00% more with Y high; "
                                              "allowed 0.010 fF")
    assert run_qa.figure_line(second).endswith("0.00% more on A; allowed 0.010 fF")


def test_figures_file_missing(tmp_path):
    with pytest.raises(run_qa.CouldNotRun, match="wrote no"):
        run_qa.read_figures(tmp_path / "none.csv")


@pytest.mark.parametrize("patch,complaint", [
    ("balance_wrong_label_purpose.patch", "dual-rail pairs but balance checked 0"),
    ("nets_wrong_label_purpose.patch", "power-clock labels but power_clock found 0 on nets"),
])
def test_a_deck_that_reads_no_label_exits_2(tmp_path, patch, complaint):
    decks = tmp_path / "decks"
    shutil.copytree(ROOT / "decks", decks, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "--batch", "-i", str(ROOT / "tests/faults" / patch)], cwd=tmp_path, check=True,
                   capture_output=True)
    status, said = run_main("--work", tmp_path / "run", "--decks", decks, *sorted((ROOT / "build/gds").glob("kahv_pfal_*.gds")))
    assert status == 2 and complaint in said
