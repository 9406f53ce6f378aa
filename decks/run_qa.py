#!/usr/bin/env python3
"""Runs the QA decks in batch on a library GDS and prints what they found.

Exit status: 0 clean, 1 findings, 2 could not run. With --listed the findings are listed and not
gated: 0 when the decks found something, 2 when they found nothing or could not run. A deck named
with --ungated has its findings listed while the others stay gated.
"""

import argparse
import csv
import hashlib
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from decks import balance  # noqa: E402
from decks.balance import CouldNotRun  # noqa: E402
from layout.template import LAYERS  # noqa: E402
from rules import table  # noqa: E402

DECKS = Path(__file__).resolve().parent
SUPPLIES = DECKS / "ring_supplies.csv"
STALE = "STALE.txt"
CLOCKS = DECKS / "power_clocks.csv"


@dataclass(frozen=True)
class Deck:
    name: str
    script: str
    counts: tuple
    rules: tuple


GUARD_RING = Deck("guard_ring", "guard_ring.drc", ("rings", "gates", "pairs"),
                  ("open_ring", "gate_gap", "diffusion_gap", "no_thick_oxide"))
RING_TIES = Deck("ring_ties", "ring_ties.lvs", ("rings", "checked"), ("not_tied", "wrong_supply"))
POWER_CLOCK = Deck("power_clock", "power_clock.lvs", ("labels", "nets"), ("to_supply", "to_rail", "to_clock"))
BALANCE = Deck("balance", "balance.py", ("dual",), balance.RULES)
ALL = (GUARD_RING, RING_TIES, POWER_CLOCK, BALANCE)

# what each count is called in the summary
COUNT_WORDS = {"rings": "rings", "gates": "gates", "pairs": "diffusion pairs", "checked": "rings on nets",
               "labels": "power-clock labels", "nets": "power-clock nets", "dual": "dual-rail pairs"}
# what every marker says besides its shape, each as a "key: value" string
MARKER_FIELDS = ("cell", "path", "measured", "limit")
# the census entry that tells whether a deck had anything to check in a library
APPLIES = {"power_clock": ("clock_labels", "power-clock label"), "balance": ("dual_pairs", "dual-rail pair")}


@dataclass(frozen=True)
class Finding:
    deck: str
    cell: str
    rule: str
    x: float
    y: float
    figure: float = None
    text: str = ""
    inner: str = ""
    path: str = ""
    measured: str = ""
    limit: str = ""

    def line(self):
        note = f": {self.text}" if self.text else ""
        return (f"{self.deck} {self.cell} {self.rule} at ({self.x:.3f}, {self.y:.3f}) in {self.inner} ({self.path}), "
                f"measured {self.measured}, limit {self.limit}{note}")

    def order(self, rules):
        # worst first: the least spacing of a rule leads
        return (self.cell, rules.index(self.rule), self.figure if self.figure is not None else 0.0, self.x, self.y)


@dataclass
class Result:
    cells: list
    counts: dict
    findings: list
    held: dict = None
    figures: list = None

    def applies(self, deck):
        """False for a deck whose kind of net no cell of the library holds."""
        if deck.name not in APPLIES or self.held is None:
            return True
        key = APPLIES[deck.name][0]
        return any(held[key] for held in self.held.values())

    def for_cell(self, cell, rule=None):
        return [f for f in self.findings if f.cell == cell and rule in (None, f.rule)]


# Library

def read_inputs(gds_files):
    """[(path, layout)] for every input; every input that cannot be read is named, each on a line of its own."""
    problems, layouts = [], []
    for path in map(Path, gds_files):
        if not path.exists():
            problems.append(f"input {path}: no such file")
            continue
        if not path.is_file():
            problems.append(f"input {path}: not a file")
            continue
        layout = db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            problems.append(f"input {path} is no readable layout: {str(error).splitlines()[0]}")
            continue
        if not list(layout.top_cells()):
            problems.append(f"input {path} holds no cell: an empty layout")
            continue
        layouts.append((path, layout))
    if problems:
        raise CouldNotRun("\n".join(problems))
    return layouts


def library(gds_files, work):
    """One GDS whose top cells are the cells to check: the file itself, or the inputs merged."""
    layouts = read_inputs(gds_files)
    if len(layouts) == 1:
        return layouts[0][0]
    merged = db.Layout()
    merged.dbu = 0.001
    for path, source in layouts:
        for top in source.top_cells():
            if merged.cell(top.name) is not None:
                raise CouldNotRun(f"cell {top.name} of {path} is in another input too")
            merged.create_cell(top.name).copy_tree(top)
    target = Path(work) / "library.gds"
    merged.write(str(target))
    return target


def scoped_cells(layout, scope):
    """Indexes of the cells that match a scope pattern and of every cell below them; None for every cell."""
    if scope == ["*"]:
        return None
    wanted = set()
    for cell in layout.each_cell():
        if balance.in_scope(cell.name, scope):
            wanted.add(cell.cell_index())
            wanted.update(cell.called_cells())
    return sorted(wanted)


def scoped_shapes(top, index, selection):
    """Recursive shapes below top, only those inside the selected cells when a selection is given."""
    shapes = top.begin_shapes_rec(index)
    if selection is not None:
        # a selected cell's children stay unselected unless named too
        shapes.unselect_all_cells()
        shapes.select_cells(selection)
    return shapes


def census(gds, clocks=CLOCKS, routed=None, scope=("*",)):
    """{cell: what the layout holds} for every top cell, found here without the decks. routed is the
    (design, pairs) of a routed block's DEF, whose pairs replace those of its labels."""
    scope = list(scope)
    clock_names = set(balance.clock_names(clocks))
    layout = balance.read_layout(gds)
    selection = scoped_cells(layout, scope)
    found = {}
    for top in layout.top_cells():
        def region(name, within=None):
            index = layout.find_layer(*LAYERS[name])
            return db.Region() if index is None else db.Region(scoped_shapes(top, index, within))

        activ, gatpoly, psd, nwell = (region(name) for name in ("Activ", "GatPoly", "pSD", "NWell"))
        scoped = region("Activ", selection) & activ
        nactiv, pactiv = activ - psd, activ & psd
        ties = ((pactiv - nwell) - gatpoly) + ((nactiv & nwell) - gatpoly)
        shapes = any(not top.begin_shapes_rec(index).at_end() for index in layout.layer_indexes())
        # texts on any layer: of the whole hierarchy, those in the scope, and those of the cell's own level
        texts, clock_texts, own = [], 0, set()
        for index in layout.layer_indexes():
            for found_text in top.begin_shapes_rec(index).each():
                if found_text.shape().is_text():
                    texts.append(found_text.shape().text_string)
                    if found_text.path() == []:
                        own.add(found_text.shape().text_string)
            if selection is not None:
                for found_text in scoped_shapes(top, index, selection).each():
                    if found_text.shape().is_text() and found_text.shape().text_string in clock_names:
                        clock_texts += 1
        if selection is None:
            clock_texts = sum(text in clock_names for text in texts)
        if not balance.in_scope(top.name, scope):
            pairs = []
        elif routed and top.name == routed[0]:
            pairs = routed[1]
        else:
            pairs = balance.cell_pairs(own, clock_names, top.name)
        found[top.name] = {
            "shapes": shapes,
            "texts": len(texts),
            "gates": not (region("GatPoly", selection) & scoped).is_empty(),
            "rings": not ties.interacting(scoped).is_empty(),
            "pairs": not (nactiv & scoped).is_empty() and not pactiv.is_empty()
            or not (pactiv & scoped).is_empty() and not nactiv.is_empty(),
            "clock_labels": clock_texts,
            "dual_pairs": len(pairs),
        }
    if not found:
        raise CouldNotRun(f"{gds} holds no cell: an empty layout")
    empty = sorted(name for name, held in found.items() if not held["shapes"])
    if empty:
        raise CouldNotRun(f"{gds}: cell {', '.join(empty)} holds no shape: an empty layout")
    unlabelled = sorted(name for name, held in found.items() if not held["texts"])
    if unlabelled:
        raise CouldNotRun(f"{gds}: cell {', '.join(unlabelled)} carries no label, so none of its nets has a name")
    return found


# Decks

def klayout():
    program = shutil.which("klayout")
    if not program:
        raise CouldNotRun("klayout is not on PATH")
    return program


def launch(deck, gds, work, rules, supplies, clocks, decks, routed_def=None, scope=("*",)):
    """Start one batch run of a deck into a fresh run folder."""
    script = Path(decks) / deck.script
    if not script.is_file():
        raise CouldNotRun(f"no deck at {script}")
    report, counts, figures, log = (Path(work) / f"{deck.name}{suffix}" for suffix in (".lyrdb", ".txt", ".csv", ".out"))
    for path in (report, counts, figures, log):
        path.unlink(missing_ok=True)
    if script.suffix == ".py":
        command = [sys.executable, str(script), "--input", str(gds), "--work", str(work), "--rules", str(rules),
                   "--clocks", str(clocks), "--report", str(report), "--counts", str(counts), "--figures", str(figures)]
        if routed_def:
            command += ["--def", str(routed_def)]
        command += [item for pattern in scope for item in ("--scope", pattern)]
    else:
        command = [klayout(), "-b", "-r", str(script), "-rd", f"input={gds}", "-rd", f"report={report}",
                   "-rd", f"counts={counts}", "-rd", f"rules={rules}", "-rd", f"supplies={supplies}",
                   "-rd", f"clocks={clocks}", "-rd", f"scope={','.join(scope)}"]
    # a deck folder given from elsewhere still imports the project's rule table
    env = {**os.environ, "PYTHONPATH": os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))}
    handle = log.open("w")
    return subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT, env=env), handle, (report, counts, log)


def finish(deck, process, handle, outputs, cells):
    # each deck exits 0 when clean and 1 on findings, as the runner does
    status = process.wait()
    handle.close()
    report, counts, log = outputs
    if status not in (0, 1):
        said = log.read_text(errors="replace").strip().splitlines()
        errors = [line for line in said if line.startswith(("ERROR", "balance could not run"))]
        raise CouldNotRun(f"{deck.name} exited with {status}: {errors[0] if errors else ' | '.join(said[-3:])}")
    for path in (report, counts):
        if not path.is_file():
            raise CouldNotRun(f"{deck.name} wrote no {path.name}")
    found = read_report(deck, report, cells)
    if bool(found) != (status == 1):
        raise CouldNotRun(f"{deck.name} exited with {status} but wrote {len(found)} markers")
    return read_counts(deck, counts, cells), found


def read_counts(deck, path, cells):
    """{cell: {count: n}} from the deck's counts file, which must name every cell once."""
    pattern = re.compile(r"(\S+)" + "".join(rf" {key} (\d+)" for key in deck.counts))
    counts = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        match = pattern.fullmatch(line)
        if not match:
            raise CouldNotRun(f"{deck.name} counts line {number} is not understood: {line!r}")
        cell = match.group(1)
        if cell in counts or cell not in cells:
            raise CouldNotRun(f"{deck.name} counts line {number} names {cell}, which is " +
                              ("there twice" if cell in counts else "not a cell of the layout"))
        counts[cell] = dict(zip(deck.counts, map(int, match.groups()[1:])))
    if missing := sorted(set(cells) - set(counts)):
        raise CouldNotRun(f"{deck.name} gave no counts for {', '.join(missing)}")
    return counts


def read_report(deck, path, cells):
    """Findings from a marker database; a category, cell or value the deck does not write is refused."""
    markers = rdb.ReportDatabase()
    try:
        markers.load(str(path))
    except RuntimeError as error:
        raise CouldNotRun(f"{deck.name} marker database {path} is unreadable: {error}") from None
    categories = {category.rdb_id(): category.name() for category in markers.each_category()}
    if unknown := sorted(set(categories.values()) - set(deck.rules)):
        raise CouldNotRun(f"{deck.name} marker category {', '.join(unknown)} is not one of its rules")
    names = {cell.rdb_id(): cell.name() for cell in markers.each_cell()}
    if foreign := sorted(set(names.values()) - set(cells)):
        raise CouldNotRun(f"{deck.name} markers name {', '.join(foreign)}, which is not a cell of the layout")
    findings = []
    for item in markers.each_item():
        rule, cell = categories.get(item.category_id()), names.get(item.cell_id())
        if rule is None or cell is None:
            raise CouldNotRun(f"{deck.name} has a marker with no category or cell")
        shapes, texts, fields = [], [], {}
        for value in item.each_value():
            if value.is_edge_pair():
                shapes.append((value.edge_pair().bbox(), value.edge_pair().distance()))
            elif value.is_polygon():
                shapes.append((value.polygon().bbox(), None))
            elif value.is_box():
                shapes.append((value.box(), None))
            elif value.is_string():
                key, _, rest = value.string().partition(": ")
                if key in MARKER_FIELDS and rest:
                    fields[key] = rest
                else:
                    texts.append(value.string())
            else:
                raise CouldNotRun(f"{deck.name} {rule} marker in {cell} holds a value that is not understood: {value}")
        if len(shapes) != 1:
            raise CouldNotRun(f"{deck.name} {rule} marker in {cell} has {len(shapes)} shapes, not one")
        if missing := [key for key in MARKER_FIELDS if key not in fields]:
            raise CouldNotRun(f"{deck.name} {rule} marker in {cell} gives no {', '.join(missing)}")
        box, figure = shapes[0]
        centre = box.center()
        findings.append(Finding(deck.name, cell, rule, round(centre.x, 4), round(centre.y, 4),
                                None if figure is None else round(figure, 4), "; ".join(texts), fields["cell"],
                                fields["path"], fields["measured"], fields["limit"]))
    return findings


def read_figures(path):
    """Every pair's row from balance.py's figures file, in its order (the worst first)."""
    path = Path(path)
    if not path.is_file():
        raise CouldNotRun(f"balance wrote no {path.name}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        rows = list(reader)
        header = reader.fieldnames
    if header != balance.FIGURES:
        raise CouldNotRun(f"balance figures header is not understood: {header}")
    numbers = ("first_ff", "second_ff", "difference_ff", "difference_pct", "allowed_ff")
    optional = ("first_to_clock_ff", "second_to_clock_ff", "first_to_anti_ff", "second_to_anti_ff",
                "pc_difference_ff", "pc_difference_pct")
    figures = []
    for number, row in enumerate(rows, start=2):
        try:
            if None in row or None in row.values() or row["kind"] not in ("output", "input"):
                raise ValueError
            # a clock and its two couplings come together, and only an output has the charge figure
            for group in (("clock", *optional[:2]), ("anti_clock", *optional[2:4])):
                if len({row[key] == "" for key in group}) != 1:
                    raise ValueError
            charge = {row[key] == "" for key in optional[4:]}
            if len(charge) != 1 or charge != {row["kind"] == "input" or row["clock"] == ""}:
                raise ValueError
            flags = {key: int(row[key]) for key in ("total_finding", "pc_finding")}
            if set(flags.values()) - {0, 1} or (flags["pc_finding"] and row["kind"] == "input"):
                raise ValueError
            figures.append({**row, **{key: float(row[key]) for key in numbers},
                            **{key: float(row[key]) if row[key] else None for key in optional}, **flags,
                            "finding": flags["total_finding"] or flags["pc_finding"]})
        except (KeyError, TypeError, ValueError):
            raise CouldNotRun(f"balance figures line {number} is not understood: {row}") from None
    return figures


def unchecked(deck, counts, held):
    """Cells where the deck counted none of something the layout holds (a deck that checks nothing)."""
    missing = []
    for cell, numbers in counts.items():
        for key, number in numbers.items():
            if key in held[cell] and held[cell][key] and number == 0:
                missing.append(f"{cell} has {COUNT_WORDS[key]} but {deck.name} checked none")
        if deck is RING_TIES and numbers["checked"] != numbers["rings"]:
            missing.append(f"{cell}: {deck.name} found {numbers['rings']} rings but {numbers['checked']} on nets")
        if deck is POWER_CLOCK and numbers["labels"] != held[cell]["clock_labels"]:
            missing.append(f"{cell} has {held[cell]['clock_labels']} power-clock labels but {deck.name} found "
                           f"{numbers['labels']} on nets")
        if deck is POWER_CLOCK and held[cell]["clock_labels"] and numbers["nets"] == 0:
            missing.append(f"{cell} has power-clock labels but {deck.name} checked no net")
        if deck is BALANCE and numbers["dual"] != held[cell]["dual_pairs"]:
            missing.append(f"{cell} has {held[cell]['dual_pairs']} dual-rail pairs but {deck.name} checked "
                           f"{numbers['dual']}")
    return missing


def run(gds_files, work, rules=table.TABLE, supplies=SUPPLIES, decks=DECKS, clocks=CLOCKS, routed_def=None,
        scope=("*",)):
    """Every deck on one library in one run each, with a routed block's DEF where there is one; raises CouldNotRun.

    The decks write into a fresh folder inside work, whose outputs replace those of the last run only once the
    run has worked. A run that could not run leaves the earlier outputs and a STALE.txt that says so."""
    work = Path(work)
    if work.exists() and not work.is_dir():
        raise CouldNotRun(f"--work {work} is not a folder")
    scope = list(scope)
    if not scope or any(not pattern.strip() for pattern in scope):
        raise CouldNotRun(f"scope {scope} holds an empty pattern")
    if any("," in pattern for pattern in scope):
        raise CouldNotRun(f"scope {scope}: a pattern holds a comma, which the decks read as a separator")
    work.mkdir(parents=True, exist_ok=True)
    fresh = work / ".run"
    if fresh.exists():
        shutil.rmtree(fresh)
    fresh.mkdir()
    try:
        result = run_in(gds_files, fresh, rules, supplies, decks, clocks, routed_def, scope)
    except CouldNotRun as error:
        (work / STALE).write_text("The last run in this folder could not run, so any markers here come from an "
                                  f"earlier run:\n{error}\n")
        raise
    for made in sorted(fresh.iterdir()):
        target = work / made.name
        if target.is_dir() and not target.is_symlink():
            shutil.rmtree(target)
        elif target.exists():
            target.unlink()
        made.rename(target)
    fresh.rmdir()
    (work / STALE).unlink(missing_ok=True)
    return result


def run_in(gds_files, work, rules, supplies, decks, clocks, routed_def, scope):
    for path, what in ((rules, "rule table"), (supplies, "supply table"), (clocks, "power-clock table")):
        if not Path(path).is_file():
            raise CouldNotRun(f"no {what} at {path}")
    try:
        table.load(rules)
    except table.RuleError as error:
        raise CouldNotRun(f"rule table: {error}") from None
    gds = library([str(path) for path in gds_files], work)
    routed = balance.def_pairs(routed_def, balance.clock_table(clocks)) if routed_def else None
    held = census(gds, clocks, routed, scope)
    if routed and routed[0] not in held:
        raise CouldNotRun(f"the DEF's design {routed[0]} is not a top cell of the layout")
    cells = sorted(held)

    # every deck at once, each a process of its own
    paths = (gds.resolve(), work.resolve(), Path(rules).resolve(), Path(supplies).resolve(), Path(clocks).resolve())
    routed_def = Path(routed_def).resolve() if routed_def else None
    started = [(deck, *launch(deck, *paths, decks, routed_def, scope)) for deck in ALL]
    counts, findings, failures = {}, [], []
    for deck, process, handle, outputs in started:
        try:
            counts[deck.name], found = finish(deck, process, handle, outputs, cells)
            findings += found
        except CouldNotRun as error:
            failures.append(str(error))
    if failures:
        raise CouldNotRun("; ".join(failures))
    if missing := [line for deck in ALL for line in unchecked(deck, counts[deck.name], held)]:
        raise CouldNotRun("; ".join(missing))
    rules_in_order = [rule for deck in ALL for rule in deck.rules]
    findings.sort(key=lambda finding: finding.order(rules_in_order))
    figures = read_figures(work / f"{BALANCE.name}.csv")
    if sum(row["total_finding"] + row["pc_finding"] for row in figures) != sum(f.deck == BALANCE.name for f in findings):
        raise CouldNotRun("balance figures and markers disagree on the findings")
    return Result(cells, counts, findings, held, figures)


def counted(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def findings_word(count):
    return counted(count, "finding")


# Reports

def summary(result):
    lines = []
    for deck in ALL:
        if not result.applies(deck):
            lines.append(f"{deck.name}: {counted(len(result.cells), 'cell')}, no {APPLIES[deck.name][1]} in any; "
                         "not applicable")
            continue
        totals = {key: sum(numbers[key] for numbers in result.counts[deck.name].values()) for key in deck.counts}
        found = [f for f in result.findings if f.deck == deck.name]
        checked = ", ".join(f"{totals[key]} {COUNT_WORDS[key]}" for key in deck.counts)
        lines.append(f"{deck.name}: {counted(len(result.cells), 'cell')}, checked {checked}; {findings_word(len(found))}")
    return lines


def figure_line(row):
    larger = row["first"] if row["first_ff"] >= row["second_ff"] else row["second"]
    line = (f"figure balance {row['cell']} {row['kind']} {row['first']}/{row['second']} total {row['first_ff']:.3f} fF "
            f"{row['second_ff']:.3f} fF: {row['difference_pct']:.2f}% more on {larger}")
    if row["pc_difference_ff"] is not None:
        higher = row["first"] if row["pc_difference_ff"] >= 0 else row["second"]
        clocks = row["clock"] + (f" against {row['anti_clock']}" if row["anti_clock"] else "")
        line += f"; charge from {clocks} {row['pc_difference_pct']:.2f}% more with {higher} high"
    return line + f"; allowed {row['allowed_ff']:.3f} fF"


def markdown(result, gds, title, listed=True, scope=("*",), made_by=None, note=None):
    """The findings per rule with a count per cell."""
    digest = hashlib.sha256(Path(gds).read_bytes()).hexdigest()[:16]
    version = subprocess.run([klayout(), "-v"], capture_output=True, text=True).stdout.strip()
    magic = subprocess.run([shutil.which("magic") or "magic", "--version"], capture_output=True, text=True).stdout.strip()
    lines = [
        f"# QA findings on {title}",
        "",
        f"Generated by decks/run_qa.py ({version}, Magic {magic}) from `{Path(gds).name}` (sha256 {digest}...)"
        + ("" if list(scope) == ["*"] else f", scoped to {', '.join(f'`{pattern}`' for pattern in scope)}")
        + (f", in `{made_by}`" if made_by else "") + "; rerun it rather than edit this file.",
        "",
        *([note, ""] if note else []),
        ("These findings are listed and not gated." if listed else "These findings are gated: any one fails the run.")
        + " A ring here is any tie diffusion, closed or not: P+ Activ outside NWell or N+ Activ inside it. "
        "A dual-rail pair is two labels X and X_N of a cell that carries a power-clock label.",
        "",
        "| Deck | Checked |",
        "|---|---|",
    ]
    for line in summary(result):
        deck, checked = line.split(": ", 1)
        lines.append(f"| {deck} | {checked} |")
    for deck in ALL:
        for rule in deck.rules:
            if not result.applies(deck):
                lines += ["", f"## {rule} ({deck.name})", "", f"Not applicable: no {APPLIES[deck.name][1]} in any cell."]
                continue
            # counted in the innermost cell that holds each finding, so a library under one gallery cell
            # still shows which of its cells they are in
            per_cell = {}
            for finding in result.findings:
                if finding.rule == rule:
                    holder = finding.inner or finding.cell
                    per_cell[holder] = per_cell.get(holder, 0) + 1
            lines += ["", f"## {rule} ({deck.name})", ""]
            if not per_cell:
                lines.append("No finding.")
                continue
            lines += [f"{findings_word(sum(per_cell.values()))} in {counted(len(per_cell), 'cell')}.", "",
                      "| Cell | Findings |", "|---|---|"]
            lines += [f"| {cell} | {count} |" for cell, count in sorted(per_cell.items())]
    if result.figures:
        lines += ["", "## Balance figures", "", "Every dual-rail pair of a power-clocked cell, the worst first. Input "
                  "pairs (both nets on MOS gates only) are judged on their totals alone.", "",
                  "| Cell | Kind | Pair | C first (fF) | C second (fF) | Totals | Charge from PC | Allowed (fF) |",
                  "|---|---|---|---|---|---|---|---|"]
        for row in result.figures:
            charge = "" if row["pc_difference_pct"] is None else f"{row['pc_difference_pct']:.2f}%"
            lines.append(f"| {row['cell']} | {row['kind']} | {row['first']}/{row['second']} | {row['first_ff']:.3f} | "
                         f"{row['second_ff']:.3f} | {row['difference_pct']:.2f}% | {charge} | "
                         f"{row['allowed_ff']:.3f}{' (finding)' if row['finding'] else ''} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+", help="library GDS, or one GDS per cell to merge")
    parser.add_argument("--work", required=True, help="run folder for the merged library, marker databases and logs")
    parser.add_argument("--rules", default=str(table.TABLE))
    parser.add_argument("--supplies", default=str(SUPPLIES), help="ring type to net names table")
    parser.add_argument("--clocks", default=str(CLOCKS), help="power-clock names table")
    parser.add_argument("--decks", default=str(DECKS), help="folder of the deck scripts")
    parser.add_argument("--def", dest="routed_def", help="routed DEF of a block among the inputs' top cells, whose "
                        "power-clocked instances give the balance deck its pairs")
    parser.add_argument("--scope", action="append", default=[], metavar="PATTERN",
                        help="judge only devices inside instances of cells whose names match (glob, repeatable); "
                        "every cell by default")
    parser.add_argument("--markdown", help="write the findings per rule and cell to this file")
    parser.add_argument("--title", default="the library", help="library name for --markdown")
    parser.add_argument("--made-by", help="the command that makes the --markdown file, named in its note")
    parser.add_argument("--note", help="a paragraph for the --markdown file, below its note")
    parser.add_argument("--listed", action="store_true",
                        help="for a library without guard rings: findings are expected, and none is a failure")
    parser.add_argument("--ungated", action="append", default=[], choices=[deck.name for deck in ALL],
                        help="list this deck's findings without failing on them")
    args = parser.parse_args(argv)

    scope = args.scope or ["*"]
    try:
        result = run(args.gds, args.work, args.rules, args.supplies, args.decks, args.clocks, args.routed_def, scope)
    except CouldNotRun as error:
        for line in str(error).splitlines():
            print(f"QA could not run: {line}")
        if (Path(args.work) / STALE).is_file():
            print(f"the markers in {args.work}, if any, are from an earlier run ({Path(args.work) / STALE})")
        return 2
    for finding in result.findings:
        print(finding.line())
    for row in result.figures or []:
        print(figure_line(row))
    for line in summary(result):
        print(line)
    print("markers in " + ", ".join(str(Path(args.work) / f"{deck.name}.lyrdb") for deck in ALL))
    if args.listed and not result.findings:
        print("QA could not run: it found nothing on a library whose findings are expected")
        return 2
    if args.markdown:
        Path(args.markdown).parent.mkdir(parents=True, exist_ok=True)
        gds = args.gds[0] if len(args.gds) == 1 else Path(args.work) / "library.gds"
        Path(args.markdown).write_text(markdown(result, gds, args.title, args.listed, scope, args.made_by, args.note))
    if args.listed:
        print(f"QA listed {findings_word(len(result.findings))}")
        return 0
    listed = [f for f in result.findings if f.deck in args.ungated]
    if listed:
        print(f"QA listed {findings_word(len(listed))} of {', '.join(sorted(set(args.ungated)))}, not gated")
    if gated := [f for f in result.findings if f.deck not in args.ungated]:
        print(f"QA found {findings_word(len(gated))}")
        return 1
    idle = [f"{deck.name} (no {APPLIES[deck.name][1]})" for deck in ALL if not result.applies(deck)]
    print(("QA clean apart from the listed findings" if listed else "QA clean") +
          (f"; not applicable: {', '.join(idle)}" if idle else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
