import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from decks import run_qa
from decks.run_qa import CouldNotRun, Finding, Result
from layout.template import LAYERS
from rules import table
from tests.cases import qa_layouts

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "qa"
RUNNER = ROOT / "decks" / "run_qa.py"


def run_main(*args):
    done = subprocess.run([sys.executable, str(RUNNER), *map(str, args)], capture_output=True, text=True, cwd=ROOT)
    return done.returncode, done.stdout + done.stderr


def rules_found(result, cell, deck=None):
    return sorted(f.rule for f in result.findings if f.cell == cell and deck in (None, f.deck))


@pytest.fixture(scope="module")
def case_gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("qa_cases") / "cases.gds"
    qa_layouts.draw(path)
    return path


@pytest.fixture(scope="module")
def cases(case_gds, tmp_path_factory):
    return run_qa.run([case_gds], tmp_path_factory.mktemp("qa_run"))


@pytest.fixture(scope="module")
def variant(case_gds, tmp_path_factory):
    """The same cases with both ring gaps one grid unit wider in the table and the IO supply names."""
    folder = tmp_path_factory.mktemp("qa_variant")
    rules = folder / "rules.csv"
    text = table.TABLE.read_text()
    for name in ("ring.gate_gap", "ring.diffusion_gap"):
        value = table.read()[name][0]
        text = text.replace(f"{name},{value:.2f},", f"{name},{value + 0.005:.3f},")
    rules.write_text(text)
    assert table.load(rules)["ring.gate_gap"] == pytest.approx(table.load()["ring.gate_gap"] + 0.005)
    return run_qa.run([case_gds], folder / "run", rules=rules, supplies=CASES / "io_supplies.csv")


# guard-ring rules at and one grid unit past the table value

@pytest.mark.parametrize("cell", ["nmos_at", "pmos_at", "oxide_at", "solid_band", "tie_ptap_vss", "tie_ntap_vdd",
                                  "tie_ptap_metal2_vss", "project_rows"])
def test_at_the_table_value_is_clean(cases, cell):
    assert rules_found(cases, cell) == []


@pytest.mark.parametrize("cell,rule,figure", [
    ("nmos_gate_gap_past", "gate_gap", 0.425),
    ("pmos_gate_gap_past", "gate_gap", 0.425),
    ("nmos_diffusion_gap_past", "diffusion_gap", 0.205),
    ("pmos_diffusion_gap_past", "diffusion_gap", 0.205),
    ("nmos_ring_gap", "open_ring", None),
    ("pmos_ring_gap", "open_ring", None),
    ("oxide_past", "no_thick_oxide", None),
])
def test_one_grid_unit_past_is_found_with_its_drawn_figure(cases, cell, rule, figure):
    found = cases.for_cell(cell)
    assert [f.rule for f in found] == [rule]
    assert found[0].figure == (None if figure is None else pytest.approx(figure, abs=1e-4))


@pytest.mark.parametrize("cell", ["nmos_wrong_ring", "pmos_wrong_ring"])
def test_ring_of_the_other_type_is_an_open_ring(cases, cell):
    assert rules_found(cases, cell, "guard_ring") == ["open_ring"]
    # The device sits in the well of the other type, so its source and drain read as untied ties, as
    # the kit's LVS derives them.
    assert rules_found(cases, cell, "ring_ties") == ["not_tied", "not_tied"]


def test_the_deck_takes_its_limits_from_the_table(variant):
    # the unit keeps ring.gate_gap above and below its gate, and ring.diffusion_gap on its left
    assert rules_found(variant, "nmos_at", "guard_ring") == ["diffusion_gap", "gate_gap", "gate_gap"]
    figures = sorted(f.figure for f in variant.for_cell("nmos_at") if f.deck == "guard_ring")
    assert figures == [pytest.approx(value, abs=1e-4) for value in (0.21, 0.43, 0.43)]


@pytest.mark.parametrize("cell", ["two_findings_small_left", "two_findings_large_left"])
def test_two_findings_come_least_first_in_either_order(cases, cell):
    for rule, least, other in (("gate_gap", 0.38, 0.425), ("diffusion_gap", 0.16, 0.205)):
        figures = [f.figure for f in cases.for_cell(cell, rule)]
        assert figures == [pytest.approx(least, abs=1e-4), pytest.approx(other, abs=1e-4)]
    lefts = {rule: [f.x for f in cases.for_cell(cell, rule)] for rule in ("gate_gap", "diffusion_gap")}
    ascending = cell == "two_findings_small_left"
    assert all((xs[0] < xs[1]) == ascending for xs in lefts.values())


def test_counts_are_those_drawn(cases):
    guard, ties = cases.counts["guard_ring"], cases.counts["ring_ties"]
    assert guard["nmos_at"] == {"rings": 1, "gates": 1, "pairs": 1}
    assert guard["two_findings_small_left"] == {"rings": 2, "gates": 2, "pairs": 4}
    assert guard["solid_band"] == {"rings": 1, "gates": 0, "pairs": 0}
    assert ties["tie_ptap_vss"] == {"rings": 1, "checked": 1}
    # Abutted rings merge into one ladder per row: two ptap ladders meet on the shared VSS rail.
    assert guard["project_rows"]["gates"] == 2 * 5
    assert guard["project_rows"]["rings"] == ties["project_rows"]["checked"] == 3


# ring ties

@pytest.mark.parametrize("cell,rule", [
    ("tie_ptap_unlabelled", "not_tied"),
    ("tie_ptap_signal", "not_tied"),
    ("tie_ptap_uncontacted", "not_tied"),
    ("tie_ptap_iovss", "not_tied"),
    ("tie_ntap_iovdd", "not_tied"),
    ("tie_ptap_vdd", "wrong_supply"),
    ("tie_ntap_vss", "wrong_supply"),
    ("tie_ptap_both", "wrong_supply"),
])
def test_ring_ties(cases, cell, rule):
    assert rules_found(cases, cell) == [rule]


def test_a_subcell_label_is_placed_through_its_instance(cases):
    assert rules_found(cases, "tie_in_subcell") == []
    assert cases.counts["ring_ties"]["tie_in_subcell"] == {"rings": 1, "checked": 1}


def test_supply_names_come_from_the_table(variant):
    assert rules_found(variant, "tie_ptap_iovss") == []
    assert rules_found(variant, "tie_ntap_iovdd") == []
    assert rules_found(variant, "tie_ptap_vss") == ["not_tied"]
    assert rules_found(variant, "tie_ntap_vdd") == ["not_tied"]


# could not run

def test_missing_gds_exits_2(tmp_path):
    status, said = run_main("--work", tmp_path, tmp_path / "none.gds")
    assert status == 2 and "no such file" in said


def test_garbled_rule_table_exits_2(tmp_path, case_gds):
    status, said = run_main("--work", tmp_path, "--rules", ROOT / "tests/cases/rules/not_a_number.csv", case_gds)
    assert status == 2 and "rule table" in said


@pytest.mark.parametrize("with_cell", [True, False])
def test_empty_layout_exits_2(tmp_path, with_cell):
    qa_layouts.draw_empty(tmp_path / "empty.gds", with_cell)
    status, said = run_main("--work", tmp_path, tmp_path / "empty.gds")
    assert status == 2 and "empty layout" in said


def test_garbled_supply_table_stops_the_deck(tmp_path, case_gds):
    status, said = run_main("--work", tmp_path, "--supplies", CASES / "supplies_unknown_ring.csv", case_gds)
    assert status == 2 and "ring_ties exited with" in said and "neither ptap nor ntap" in said


@pytest.mark.parametrize("name", ["supplies_short_row.csv", "supplies_repeated.csv"])
def test_supply_table_faults_stop_the_deck(tmp_path, case_gds, name):
    done = subprocess.run(["klayout", "-b", "-r", str(ROOT / "decks/ring_ties.lvs"), "-rd", f"input={case_gds}",
                           "-rd", f"supplies={CASES / name}", "-rd", f"report={tmp_path / 'r.lyrdb'}",
                           "-rd", f"counts={tmp_path / 'c.txt'}"], capture_output=True, text=True)
    assert done.returncode != 0 and not (tmp_path / "r.lyrdb").exists()


def test_the_deck_refuses_a_garbled_rule_table_of_its_own(tmp_path, case_gds):
    done = subprocess.run(["klayout", "-b", "-r", str(ROOT / "decks/guard_ring.drc"), "-rd", f"input={case_gds}",
                           "-rd", f"rules={ROOT / 'tests/cases/rules/not_a_number.csv'}",
                           "-rd", f"report={tmp_path / 'g.lyrdb'}", "-rd", f"counts={tmp_path / 'g.txt'}"],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "is not a size" in done.stdout + done.stderr


def test_a_deck_that_checks_nothing_exits_2(tmp_path, case_gds):
    decks = tmp_path / "decks"
    shutil.copytree(ROOT / "decks", decks, ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests/faults/qa_deck_wrong_activ_layer.patch"
    subprocess.run(["patch", "-p1", "--batch", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    status, said = run_main("--work", tmp_path / "run", "--decks", decks, case_gds)
    assert status == 2 and "has gates but guard_ring checked none" in said


# marker databases and counts

def test_marker_figure_is_the_edge_pair_distance():
    [found] = run_qa.read_report(run_qa.GUARD_RING, CASES / "marker_diffusion_gap.lyrdb", ["nmos_at"])
    assert (found.rule, found.cell, found.figure) == ("diffusion_gap", "nmos_at", pytest.approx(0.205))
    assert (found.x, found.y) == (pytest.approx(0.2525), pytest.approx(1.0))
    assert (found.inner, found.path, found.measured, found.limit) == ("nmos_at", "nmos_at", "0.205 um", "0.210 um")


def test_counts_are_read():
    counts = run_qa.read_counts(run_qa.GUARD_RING, CASES / "counts_good.txt", ["nmos_at", "pmos_at"])
    assert counts["pmos_at"] == {"rings": 1, "gates": 1, "pairs": 1}


@pytest.mark.parametrize("reader,name,complaint", [
    (run_qa.read_report, "marker_unknown_category.lyrdb", "ring_spacing is not one of its rules"),
    (run_qa.read_report, "marker_foreign_cell.lyrdb", "not a cell of the layout"),
    (run_qa.read_report, "marker_two_shapes.lyrdb", "2 shapes"),
    (run_qa.read_report, "marker_text_only.lyrdb", "0 shapes"),
    (run_qa.read_report, "marker_no_fields.lyrdb", "gives no cell, path, measured, limit"),
    (run_qa.read_report, "marker_garbled.lyrdb", "unreadable"),
    (run_qa.read_report, "no_such.lyrdb", "unreadable"),
    (run_qa.read_counts, "counts_garbled.txt", "line 2 is not understood"),
    (run_qa.read_counts, "counts_repeated.txt", "there twice"),
    (run_qa.read_counts, "counts_missing_cell.txt", "no counts for pmos_at"),
    (run_qa.read_counts, "counts_foreign_cell.txt", "not a cell of the layout"),
])
def test_deck_output_faults(reader, name, complaint):
    with pytest.raises(CouldNotRun, match=complaint):
        reader(run_qa.GUARD_RING, CASES / name, ["nmos_at", "pmos_at"])


@pytest.mark.parametrize("held,counted,complaint", [
    ({"gates": True, "rings": True, "pairs": True}, {"rings": 1, "gates": 0, "pairs": 1}, "gates but"),
    ({"gates": True, "rings": True, "pairs": True}, {"rings": 0, "gates": 1, "pairs": 1}, "rings but"),
    ({"gates": True, "rings": True, "pairs": True}, {"rings": 1, "gates": 1, "pairs": 0}, "diffusion pairs but"),
    ({"gates": False, "rings": True, "pairs": False}, {"rings": 1, "gates": 0, "pairs": 0}, None),
])
def test_zero_checked_where_the_layout_has_shapes(held, counted, complaint):
    missing = run_qa.unchecked(run_qa.GUARD_RING, {"cell": counted}, {"cell": held})
    assert (missing == []) if complaint is None else (len(missing) == 1 and complaint in missing[0])


def test_rings_off_every_net_cannot_pass():
    held = {"cell": {"rings": True}}
    assert run_qa.unchecked(run_qa.RING_TIES, {"cell": {"rings": 2, "checked": 2}}, held) == []
    assert "1 on nets" in run_qa.unchecked(run_qa.RING_TIES, {"cell": {"rings": 2, "checked": 1}}, held)[0]


@pytest.mark.parametrize("found,listed,status", [(0, True, 2), (1, True, 0), (0, False, 0), (1, False, 1)])
def test_exit_status_with_and_without_listed(monkeypatch, tmp_path, found, listed, status):
    counts = {"guard_ring": {"cell": {"rings": 2, "gates": 2, "pairs": 4}}, "ring_ties": {"cell": {"rings": 2, "checked": 2}},
              "power_clock": {"cell": {"labels": 1, "nets": 1}}, "balance": {"cell": {"dual": 1}}}
    findings = [Finding("guard_ring", "cell", "open_ring", 0, 0)] * found
    monkeypatch.setattr(run_qa, "run", lambda *args: Result(["cell"], counts, findings))
    assert run_qa.main(["--listed"] * listed + ["--work", str(tmp_path), "lib.gds"]) == status


def test_listing_counts_findings_per_rule_and_cell(tmp_path):
    gds = tmp_path / "lib.gds"
    qa_layouts.draw_empty(gds)
    findings = [Finding("guard_ring", "b", "open_ring", 0, 0), Finding("guard_ring", "a", "open_ring", 1, 0),
                Finding("guard_ring", "b", "open_ring", 2, 0)]
    counts = {"guard_ring": {name: {"rings": 1, "gates": 1, "pairs": 1} for name in "abc"},
              "ring_ties": {name: {"rings": 1, "checked": 1} for name in "abc"},
              "power_clock": {name: {"labels": 0, "nets": 0} for name in "abc"},
              "balance": {name: {"dual": 0} for name in "abc"}}
    text = run_qa.markdown(Result(["a", "b", "c"], counts, findings), gds, "lib")
    section = text.split("## open_ring (guard_ring)")[1].split("##")[0]
    assert "3 findings in 2 cells" in section
    assert re.findall(r"\| (\w) \| (\d) \|", section) == [("a", "1"), ("b", "2")]
    assert "## gate_gap (guard_ring)\n\nNo finding." in text


def layers_read(deck, call):
    pattern = rf"^\s*(\w+) = {re.escape(call)}\((\d+), (\d+)\)"
    return {name: (int(layer), int(datatype)) for name, layer, datatype in re.findall(pattern, deck.read_text(), re.M)}


def test_the_decks_read_the_kit_layers_the_template_draws():
    names = {"activ": "Activ", "gatpoly": "GatPoly", "psd": "pSD", "nwell": "NWell", "thick_oxide": "ThickGateOx",
             "cont": "Cont"}
    drc = layers_read(ROOT / "decks/guard_ring.drc", "layer.")
    ties = layers_read(ROOT / "decks/ring_ties.lvs", "shapes.")
    clocks = layers_read(ROOT / "decks/power_clock.lvs", "shapes.")
    stack = layers_read(ROOT / "decks/nets.rb", "shapes.")
    assert set(drc) == {"activ", "gatpoly", "psd", "nwell", "thick_oxide"}
    assert set(ties) == set(clocks) == {"activ", "gatpoly", "psd", "nwell"}
    assert set(stack) == {"cont"}
    for name, spec in {**drc, **ties, **clocks, **stack}.items():
        assert spec == LAYERS[names[name]], name
