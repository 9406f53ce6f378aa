import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from decks import run_qa
from rules import table
from tests.cases import clock_layouts, qa_layouts

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "qa"
DECKS = ROOT / "decks"


def run_main(*args):
    done = subprocess.run([sys.executable, str(DECKS / "run_qa.py"), *map(str, args)], capture_output=True,
                          text=True, cwd=ROOT)
    return done.returncode, done.stdout + done.stderr


def deck_alone(deck, *settings):
    command = ["klayout", "-b", "-r", str(DECKS / deck)]
    for setting in settings:
        command += ["-rd", setting]
    done = subprocess.run(command, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


@pytest.fixture(scope="module")
def chip(tmp_path_factory):
    path = tmp_path_factory.mktemp("chip") / "chip.gds"
    qa_layouts.chip(path)
    return path


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    path = tmp_path_factory.mktemp("cases") / "cases.gds"
    qa_layouts.draw(path)
    return path, run_qa.run([path], path.parent / "run")


# scope

@pytest.mark.parametrize("scope,found", [(None, 2), ("row_bad", 2), ("row_b?d", 2), ("row_ba", 0), ("row_good", 0),
                                         ("block", 2)])
def test_only_devices_inside_matching_cells_are_judged(chip, tmp_path, scope, found):
    result = run_qa.run([chip], tmp_path, scope=[scope] if scope else ["*"])
    assert [f.rule for f in result.findings] == ["open_ring"] * found
    # the ties are judged whatever the scope, the devices only inside it
    assert result.counts["guard_ring"]["chip"]["gates"] == {None: 3, "row_bad": 2, "row_b?d": 2, "row_ba": 0,
                                                            "row_good": 1, "block": 3}[scope]


@pytest.mark.parametrize("scope", ["", " "])
def test_an_empty_scope_pattern_exits_2(chip, tmp_path, scope):
    status, said = run_main("--work", tmp_path, "--scope", scope, chip)
    assert status == 2 and "empty pattern" in said


def test_a_deck_alone_refuses_an_empty_scope_pattern(chip, tmp_path):
    status, said = deck_alone("guard_ring.drc", f"input={chip}", "scope=row_bad,", f"report={tmp_path / 'g.lyrdb'}",
                              f"counts={tmp_path / 'g.txt'}")
    assert status == 2 and "empty pattern" in said


def test_a_scoped_deck_alone_matches_the_runner(chip, tmp_path):
    status, said = deck_alone("guard_ring.drc", f"input={chip}", "scope=row_good", f"report={tmp_path / 'g.lyrdb'}",
                              f"counts={tmp_path / 'g.txt'}")
    assert status == 0 and "guard_ring: 1 cell, 0 findings" in said


# where a finding lies

def test_a_finding_names_its_innermost_cell_and_path(chip, tmp_path):
    result = run_qa.run([chip], tmp_path)
    paths = sorted(f.path for f in result.findings)
    assert {f.inner for f in result.findings} == {"row_bad"} and {f.cell for f in result.findings} == {"chip"}
    assert all(path.startswith("chip/block@(10.000,20.000)/row_bad@(") for path in paths)
    assert len(set(paths)) == 2


def test_an_open_ring_marker_sits_on_its_gap(cases):
    _, result = cases
    lib = qa_layouts.Library()
    grid, ring = lib.nm("grid"), lib.nm("ring.width")
    outer = lib.ringed(lib.cell("probe"), "n")
    [finding] = result.for_cell("nmos_ring_gap", "open_ring")
    middle = outer.center().y
    assert 0 < finding.x * 1000 < ring
    assert middle <= finding.y * 1000 <= middle + grid
    assert finding.measured == f"a gap {grid / 1000:.3f} um wide"


def test_a_ring_with_no_tie_at_all_marks_the_device(tmp_path):
    lib = qa_layouts.Library()
    cell = lib.cell("bare")
    outer = lib.ringed(cell, "n")
    activ = lib.layout.layer(1, 0)
    for shape in list(cell.shapes(activ).each()):
        if shape.bbox().width() == outer.width():
            cell.shapes(activ).erase(shape)
    lib.write(tmp_path / "bare.gds")
    result = run_qa.run([tmp_path / "bare.gds"], tmp_path / "run")
    [finding] = result.for_cell("bare", "open_ring")
    assert finding.measured == "no closed ring" and finding.text == "no ptap ring around the device"


@pytest.mark.parametrize("cell,rule,name", [("nmos_gate_gap_past", "gate_gap", "ring.gate_gap"),
                                            ("nmos_diffusion_gap_past", "diffusion_gap", "ring.diffusion_gap")])
def test_a_spacing_finding_gives_its_distance_and_the_table_limit(cases, cell, rule, name):
    _, result = cases
    [finding] = result.for_cell(cell, rule)
    limit = table.load()[name]
    assert finding.limit == f"{limit:.3f} um"
    assert finding.measured == f"{limit - 0.005:.3f} um"
    assert f"measured {finding.measured}, limit {finding.limit}" in finding.line()


# names from the TEXT layer

def test_a_text_layer_name_ties_a_ring(cases):
    _, result = cases
    assert result.for_cell("tie_text_vss") == []
    [finding] = result.for_cell("tie_text_tie")
    assert (finding.rule, finding.text) == ("not_tied", "ptap ring on a net named TIE")


# decks run alone

@pytest.mark.parametrize("deck", ["guard_ring.drc", "ring_ties.lvs", "power_clock.lvs"])
def test_a_deck_alone_exits_0_when_clean(deck, tmp_path):
    status, said = deck_alone(deck, f"input={ROOT / 'build/gds/kahv_pfal_inv_1.gds'}",
                              f"report={tmp_path / 'r.lyrdb'}", f"counts={tmp_path / 'c.txt'}")
    assert status == 0 and f"{deck.split('.')[0]}: 1 cell, 0 findings" in said


@pytest.mark.parametrize("deck,case,count", [("guard_ring.drc", "chip", "2 findings"),
                                             ("ring_ties.lvs", "tie", "1 finding"),
                                             ("power_clock.lvs", "clock", "1 finding")])
def test_a_deck_alone_prints_its_count_and_exits_1_on_findings(deck, case, count, chip, tmp_path):
    if case == "chip":
        gds = chip
    elif case == "tie":
        lib = qa_layouts.Library()
        lib.tie(lib.cell("tie_text_tie"), "p", ["TIE"], text_layer=True)
        gds = tmp_path / "tie.gds"
        lib.write(gds)
    else:
        lib = clock_layouts.Library()
        cell = lib.cell("pc_touch_vdd")
        lib.strip(cell, "PC", 0, 0)
        lib.strip(cell, "VDD", 0, clock_layouts.WIDTH)
        gds = tmp_path / "clock.gds"
        lib.write(gds)
    status, said = deck_alone(deck, f"input={gds}", f"report={tmp_path / 'r.lyrdb'}", f"counts={tmp_path / 'c.txt'}")
    assert status == 1 and f"1 cell, {count}" in said


@pytest.mark.parametrize("deck", ["guard_ring.drc", "ring_ties.lvs", "power_clock.lvs"])
def test_a_deck_alone_without_a_layout_exits_2(deck, tmp_path):
    status, said = deck_alone(deck, f"report={tmp_path / 'r.lyrdb'}")
    assert status == 2 and "no input layout" in said


def test_a_deck_alone_on_an_unreadable_layout_exits_2(tmp_path):
    (tmp_path / "cut.gds").write_bytes(b"\x00\x06\x00\x02\x00")
    status, said = deck_alone("guard_ring.drc", f"input={tmp_path / 'cut.gds'}", f"report={tmp_path / 'r.lyrdb'}")
    assert status == 2 and "is no readable layout" in said


# the Tools menu

@pytest.fixture(scope="module")
def menu(tmp_path_factory):
    home = tmp_path_factory.mktemp("klayout_home")
    subprocess.run(["make", "--no-print-directory", "gui", f"KLAYOUT_HOME={home}"], cwd=ROOT, check=True,
                   capture_output=True)
    return home


def open_and_trigger(home, gds, entry):
    environment = {**os.environ, "KLAYOUT_HOME": str(home), "QT_QPA_PLATFORM": "offscreen"}
    done = subprocess.run(["klayout", "-z", "-nc", str(gds), "-rd", f"entry={entry}", "-r",
                           str(CASES / "menu_probe.rb")], capture_output=True, text=True, env=environment, timeout=300)
    return done.returncode, done.stdout + done.stderr


def test_make_gui_installs_the_macro_with_this_deck_folder(menu):
    text = (menu / "macros" / "kahv_qa.lym").read_text()
    [loaded] = re.findall(r"load '([^']+)'", text)
    assert Path(loaded) == DECKS / "gui" / "qa.rb" and Path(loaded).is_file()
    assert "<autorun>true</autorun>" in text


def test_the_menu_entry_finds_a_planted_gap_on_the_open_layout(menu, chip):
    status, said = open_and_trigger(menu, chip, "kahv_qa_guard_ring")
    markers = [line for line in said.splitlines() if line.startswith("marker ")]
    assert status == 0 and "databases 1" in said and len(markers) == 2
    assert all("cell: row_bad" in line and "ptap ring broken here" in line for line in markers)


def test_the_menu_runs_every_klayout_deck(menu, chip):
    status, said = open_and_trigger(menu, chip, "kahv_qa_all")
    assert status == 0 and "databases 3" in said and "ERROR" not in said and "warning" not in said


# the runner's inputs and run folder

def test_every_unreadable_input_is_named_on_a_line_of_its_own(chip, tmp_path):
    (tmp_path / "empty.gds").write_bytes(b"")
    (tmp_path / "cut.gds").write_bytes(chip.read_bytes()[:300])
    status, said = run_main("--work", tmp_path / "run", chip, tmp_path / "empty.gds", tmp_path / "cut.gds")
    lines = said.splitlines()
    assert status == 2 and "Traceback" not in said
    assert [line for line in lines if "empty.gds" in line and line.startswith("QA could not run: input")]
    assert [line for line in lines if "cut.gds" in line and line.startswith("QA could not run: input")]


def test_a_work_that_is_a_file_exits_2(chip, tmp_path):
    (tmp_path / "work").write_text("not a folder\n")
    status, said = run_main("--work", tmp_path / "work", chip)
    assert status == 2 and "is not a folder" in said and "Traceback" not in said


def test_a_failed_run_keeps_the_earlier_markers_and_marks_them_stale(chip, tmp_path):
    work = tmp_path / "run"
    assert run_main("--work", work, chip)[0] == 1
    earlier = (work / "guard_ring.lyrdb").read_bytes()
    (tmp_path / "empty.gds").write_bytes(b"")
    status, said = run_main("--work", work, tmp_path / "empty.gds")
    assert status == 2 and (work / "guard_ring.lyrdb").read_bytes() == earlier
    assert (work / run_qa.STALE).is_file() and "from an earlier run" in said
    assert run_main("--work", work, chip)[0] == 1 and not (work / run_qa.STALE).exists()


# wording

def test_one_finding_is_one_finding(tmp_path):
    lib = qa_layouts.Library()
    lib.ringed(lib.cell("one"), "n", ring_gap=lib.nm("grid"))
    lib.write(tmp_path / "one.gds")
    status, said = run_main("--work", tmp_path / "run", tmp_path / "one.gds")
    assert status == 1 and "QA found 1 finding\n" in said and "1 findings" not in said


@pytest.mark.parametrize("listed,wording", [(True, "listed and not gated"), (False, "gated: any one fails the run")])
def test_the_listing_says_whether_its_findings_are_gated(chip, tmp_path, listed, wording):
    markdown = tmp_path / "listing.md"
    run_main(*(["--listed"] if listed else []), "--work", tmp_path / "run", "--markdown", markdown, chip)
    assert wording in markdown.read_text()


@pytest.mark.parametrize("scope,cells", [("stub", ["stub"]), ("stu", []), ("two_pairs_*", ["two_pairs_worse_first",
                                                                                             "two_pairs_worse_last"])])
def test_the_balance_deck_judges_the_top_cells_in_the_scope(tmp_path, scope, cells):
    lib = clock_layouts.Library()
    clock_layouts.balance_cases(lib)
    lib.write(tmp_path / "balance.gds")
    result = run_qa.run([tmp_path / "balance.gds"], tmp_path / "run", scope=[scope])
    assert sorted({row["cell"] for row in result.figures}) == cells


def test_the_listing_counts_findings_in_the_cell_that_holds_them(chip, tmp_path):
    markdown = tmp_path / "listing.md"
    run_main("--listed", "--work", tmp_path / "run", "--markdown", markdown, "--made-by", "make chip-qa",
             "--note", "A note.", chip)
    text = markdown.read_text()
    section = text.split("## open_ring (guard_ring)")[1].split("##")[0]
    assert "2 findings in 1 cell" in section and "| row_bad | 2 |" in section
    assert ", in `make chip-qa`; rerun it" in text and "\n\nA note.\n\n" in text


def test_a_cell_outside_the_scope_is_not_paired(tmp_path):
    # a power-clocked Y without its Y_N stops a run that judges it, and only that one
    lone = tmp_path / "lone.gds"
    clock_layouts.lone_output(lone)
    lib = clock_layouts.Library()
    clock_layouts.stub_pair(lib, "stub", clock_layouts.STUB_LENGTH, clock_layouts.STUB_LENGTH)
    lib.write(tmp_path / "stub.gds")
    result = run_qa.run([lone, tmp_path / "stub.gds"], tmp_path / "scoped", scope=["stub"])
    assert [row["cell"] for row in result.figures] == ["stub"]
    status, said = run_main("--work", tmp_path / "every", lone, tmp_path / "stub.gds")
    assert status == 2 and "has the output Y but no Y_N" in said
