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


def test_a_library_without_power_clocks_is_not_applicable(balance_cases, tmp_path, monkeypatch):
    lines = run_qa.summary(balance_cases)
    assert f"power_clock: {len(balance_cases.cells)} cells, no power-clock label in any; not applicable" in lines
    monkeypatch.setattr(run_qa, "run", lambda *args: balance_cases)
    assert run_qa.main(["--work", str(tmp_path), "--ungated", "balance", "lib.gds"]) == 0


@pytest.mark.parametrize("case,complaint", [
    ("off_metal", "has 1 power-clock labels but power_clock found 0 on nets"),
    ("unlabelled", "carries no label"),
    ("missing", "no layout at"),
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
    flagged = [steps for steps in clock_layouts.BALANCE_STEPS
               if found(balance_cases, f"{longer}_{steps}", "balance") == ["unbalanced"]]
    first = flagged[0]
    assert first > clock_layouts.BALANCE_STEPS[0]
    assert flagged == list(range(first, clock_layouts.BALANCE_STEPS[-1] + 1))
    [at] = figures(balance_cases, f"{longer}_{first - 1}")
    [over] = figures(balance_cases, f"{longer}_{first}")
    assert at["difference_pct"] <= percent < over["difference_pct"]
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


def test_input_pairs_are_listed_not_judged():
    totals, coupling, inputs = balance.capacitances(CASES / "inputs.spice")
    assert inputs == {"A", "A_N"}
    assert totals["Y"] == pytest.approx(1.5 + 0.25)
    assert coupling[("Y", "PC")] == pytest.approx(0.25)
    pair = Pair("cell", "A", "A_N", 1.0, 0.5, balance.allowed(1.0, 0.5, 1.0, 0.01), output=False)
    assert not pair.finding


@pytest.mark.parametrize("name,complaint", [
    ("garbled.spice", "line 3 is not understood"),
    ("no_capacitor.spice", "holds no capacitor"),
    ("missing.spice", "no extracted netlist"),
])
def test_extracted_netlist_faults(name, complaint):
    with pytest.raises(balance.CouldNotRun, match=complaint):
        balance.capacitances(CASES / name)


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


FIGURES_HEADER = ("cell,kind,first,second,first_ff,second_ff,difference_ff,difference_pct,allowed_ff,finding,"
                  "first_to_clock_ff,second_to_clock_ff\n")


@pytest.mark.parametrize("row", ["c,output,Y,Y_N,1.0,x,0,0,0.01,0,,", "c,output,Y,Y_N,1.0,1.0,0,0,0.01,0,0.2,",
                                 "c,both,Y,Y_N,1.0,1.0,0,0,0.01,0,,", "c,output,Y,Y_N,1.0,1.0,0,0,0.01,0"])
def test_figures_file_faults(tmp_path, row):
    (tmp_path / "balance.csv").write_text(FIGURES_HEADER + row + "\n")
    with pytest.raises(run_qa.CouldNotRun, match="line 2 is not understood"):
        run_qa.read_figures(tmp_path / "balance.csv")


def test_figures_file_is_read(tmp_path):
    (tmp_path / "balance.csv").write_text(FIGURES_HEADER + "c,output,Y,Y_N,1.0,0.9,0.1,10,0.01,1,0.2,0.3\n"
                                          "d,input,A,A_N,0.5,0.5,0,0,0.01,0,,\n")
    first, second = run_qa.read_figures(tmp_path / "balance.csv")
    assert (first["first_to_clock_ff"], second["first_to_clock_ff"]) == (0.2, None)
    assert run_qa.figure_line(first).endswith("10.00% more on Y, allowed 0.010 fF; to the power clock 0.200 fF and 0.300 fF")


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
