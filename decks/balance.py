#!/usr/bin/env python3
"""Dual-rail output balance: extracted wiring capacitance of each X and X_N pin pair, by Magic.

Exit status: 0 balanced, 1 findings, 2 could not run. With --report the findings go to the marker
database, and the status is 0 once the run has worked, so that any other status is a crash.
"""

import argparse
import csv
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
from rules import table  # noqa: E402

CLOCKS = Path(__file__).resolve().parent / "power_clocks.csv"
MAGICRC = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
LABEL_PURPOSE = 25
METAL_LAYERS = (8, 10, 30, 50, 67, 126, 134)
SUFFIXES = ("_N", "_n")
UNITS = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9, "m": 1e12}
DEVICE = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", re.I)
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([afpnum]?)f?(?:\s+\*\*FLOATING)?\s*$", re.I)
# about one round-off of the fF figures apart
EPSILON_FF = 1e-9


class CouldNotRun(Exception):
    pass


@dataclass(frozen=True)
class Pair:
    cell: str
    first: str
    second: str
    first_ff: float
    second_ff: float
    allowed_ff: float
    output: bool = True
    clock_ff: tuple = None
    where: tuple = (0.0, 0.0, 0.0, 0.0)

    @property
    def difference_ff(self):
        return abs(self.first_ff - self.second_ff)

    @property
    def difference_pct(self):
        larger = max(self.first_ff, self.second_ff)
        return 100.0 * self.difference_ff / larger if larger > 0 else 0.0

    @property
    def finding(self):
        return self.output and self.difference_ff > self.allowed_ff + EPSILON_FF

    def describe(self):
        larger = self.first if self.first_ff >= self.second_ff else self.second
        kind = "output" if self.output else "input"
        text = (f"{kind} {self.first}/{self.second} {self.first_ff:.3f} fF {self.second_ff:.3f} fF: "
                f"{self.difference_pct:.2f}% ({self.difference_ff:.3f} fF) more on {larger}, "
                f"allowed {self.allowed_ff:.3f} fF")
        if self.clock_ff is not None:
            text += f"; to the power clock {self.clock_ff[0]:.3f} fF and {self.clock_ff[1]:.3f} fF"
        return text

    def line(self):
        return f"balance {self.cell} {self.describe()}" + (" UNBALANCED" if self.finding else "")


def allowed(first_ff, second_ff, percent, floor_ff):
    """The difference a pair may have: the table's percent of the larger, or its floor for small nets."""
    return max(percent / 100.0 * max(first_ff, second_ff), floor_ff)


def limits(rules_path=table.TABLE):
    try:
        rules = table.load(rules_path)
        return rules["balance.output_cap_pct"], rules["balance.output_cap_ff"]
    except table.RuleError as error:
        raise CouldNotRun(f"rule table: {error}") from None


def clock_names(path=CLOCKS):
    path = Path(path)
    if not path.is_file():
        raise CouldNotRun(f"no power-clock table at {path}")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != ["net", "where"]:
        raise CouldNotRun(f"{path}: header is {rows[0] if rows else 'missing'}")
    names = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 2 or not row[0].strip():
            raise CouldNotRun(f"{path} line {number} is not understood: {row}")
        net, use = (field.strip() for field in row)
        if use not in ("cell", "block"):
            raise CouldNotRun(f"{path} line {number}: use {use!r} is neither cell nor block")
        if net in names:
            raise CouldNotRun(f"{path} line {number}: {net} is named twice")
        names.append(net)
    if not names:
        raise CouldNotRun(f"{path} names no power clock")
    return names


# pairs, from the labels of each top cell's own level

def labels(cell, layout):
    """{name: (x, y)} of the labels in the cell itself on the label purpose of each metal, in um."""
    found = {}
    for layer in METAL_LAYERS:
        index = layout.find_layer(layer, LABEL_PURPOSE)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text_string, (shape.text_dpos.x, shape.text_dpos.y))
    return found


def pairs_of(names):
    """(X, X_N) for every label X_N whose X is a label too."""
    found = []
    for name in sorted(names):
        for suffix in SUFFIXES:
            if name.endswith(suffix) and name[:-len(suffix)] in names:
                found.append((name[:-len(suffix)], name))
    return found


def read_layout(gds):
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CouldNotRun(f"{gds} is no readable layout: {error}") from None
    return layout


def census(gds):
    """{cell: {"pairs": [(X, X_N)], "labels": {name: (x, y)}}} for every top cell."""
    layout = read_layout(gds)
    found = {}
    for top in layout.top_cells():
        named = labels(top, layout)
        found[top.name] = {"pairs": pairs_of(named), "labels": named}
    return found


# extraction

def magic_script(gds, cells):
    lines = ["gds readonly true", f"gds read {{{Path(gds).resolve()}}}"]
    for cell in cells:
        lines += [f"load {{{cell}}}", "select top cell", "extract do local", "extract all",
                  "ext2spice hierarchy off", "ext2spice cthresh 0", f"ext2spice -o {{{cell}.spice}}"]
    return "\n".join(lines + ["quit -noprompt", ""])


def extract(gds, cells, work):
    """Magic with the kit's tech file, flat, in its own folder: {cell: netlist path}."""
    magic = shutil.which("magic")
    if not magic:
        raise CouldNotRun("magic is not on PATH")
    if "PDK_ROOT" not in os.environ:
        raise CouldNotRun("PDK_ROOT is not set")
    rcfile = Path(os.environ["PDK_ROOT"]) / MAGICRC
    if not rcfile.is_file():
        raise CouldNotRun(f"no Magic start-up file at {rcfile}")
    folder = Path(work) / "balance_magic"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    script = folder / "extract.tcl"
    script.write_text(magic_script(gds, cells))
    log = folder / "magic.out"
    with log.open("w") as handle:
        status = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script.name)],
                                cwd=folder, stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    if status:
        raise CouldNotRun(f"magic exited with {status}; see {log}")
    netlists = {cell: folder / f"{cell}.spice" for cell in cells}
    if missing := sorted(cell for cell, path in netlists.items() if not path.is_file()):
        raise CouldNotRun(f"magic wrote no netlist for {', '.join(missing)}; see {log}")
    return netlists


def capacitances(path):
    """({net: fF}, {(net, other): fF}, nets that reach MOS gates only) from a flat netlist; every
    capacitor counts on both of its nets."""
    path = Path(path)
    if not path.is_file():
        raise CouldNotRun(f"no extracted netlist at {path}")
    totals, coupling, driven, gated = {}, {}, set(), set()
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line[:1] in ("X", "x"):
            device = DEVICE.match(line)
            if device and "mos" in device.group(5).lower():
                driven.update((device.group(1), device.group(3)))
                gated.add(device.group(2))
            continue
        if not line[:1] in ("C", "c"):
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise CouldNotRun(f"{path.name} line {number} is not understood: {line!r}")
        first, second, value, unit = match.groups()
        femto = float(value) * UNITS[unit.lower()] if unit else float(value) * 1e15
        for net, other in ((first, second), (second, first)):
            totals[net] = totals.get(net, 0.0) + femto
            coupling[(net, other)] = coupling.get((net, other), 0.0) + femto
    if not totals:
        raise CouldNotRun(f"{path.name} holds no capacitor")
    return totals, coupling, gated - driven


# judging

def judge(held, netlists, percent, floor_ff, clocks=()):
    """Every pair of every cell, worst first."""
    pairs = []
    for cell, found in held.items():
        if not found["pairs"]:
            continue
        totals, coupling, inputs = capacitances(netlists[cell])
        clock = [name for name in clocks if name in found["labels"] and name in totals]
        for first, second in found["pairs"]:
            for name in (first, second):
                if name not in totals:
                    raise CouldNotRun(f"{cell}: label {name} names no extracted net")
            first_ff, second_ff = totals[first], totals[second]
            to_clock = None
            if clock:
                to_clock = tuple(sum(coupling.get((name, pc), 0.0) for pc in clock) for name in (first, second))
            # A pair whose nets both reach gates only is an input pair. A plain wire counts as an output.
            output = not {first, second} <= inputs
            (x1, y1), (x2, y2) = found["labels"][first], found["labels"][second]
            pairs.append(Pair(cell, first, second, first_ff, second_ff, allowed(first_ff, second_ff, percent, floor_ff),
                              output, to_clock, (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))
    return worst_first(pairs)


def worst_first(pairs):
    """Outputs before inputs, the greatest difference first."""
    # Equal pairs in different cells can differ in the last bits of their sums from run to run, so the order
    # takes the difference as it is reported and breaks ties by name.
    return sorted(pairs, key=lambda pair: (not pair.output, -round(pair.difference_pct, 4), pair.cell, pair.first))


def run(gds, work, rules=table.TABLE, clocks=CLOCKS):
    """(census, pairs) for a library GDS; raises CouldNotRun."""
    if not Path(gds).is_file():
        raise CouldNotRun(f"no layout at {gds}")
    percent, floor_ff = limits(rules)
    names = clock_names(clocks)
    held = census(gds)
    wanted = sorted(cell for cell, found in held.items() if found["pairs"])
    netlists = extract(gds, wanted, work) if wanted else {}
    return held, judge(held, netlists, percent, floor_ff, names)


# reports

def write_report(pairs, cells, path, gds):
    markers = rdb.ReportDatabase("balance")
    markers.description = f"Dual-rail output balance on {Path(gds).name}"
    markers.original_file = str(gds)
    category = markers.create_category("unbalanced")
    category.description = "Dual-rail output pair whose extracted capacitance differs by more than the table allows"
    ids = {cell: markers.create_cell(cell).rdb_id() for cell in cells}
    for pair in pairs:
        if not pair.finding:
            continue
        item = markers.create_item(ids[pair.cell], category.rdb_id())
        item.add_value(db.DBox(*pair.where).enlarged(0.1, 0.1))
        item.add_value(pair.describe())
    markers.save(str(path))


def write_figures(pairs, path):
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "kind", "first", "second", "first_ff", "second_ff", "difference_ff",
                         "difference_pct", "allowed_ff", "finding", "first_to_clock_ff", "second_to_clock_ff"])
        for pair in pairs:
            clock = [f"{value:.5f}" for value in pair.clock_ff] if pair.clock_ff is not None else ["", ""]
            writer.writerow([pair.cell, "output" if pair.output else "input", pair.first, pair.second,
                             f"{pair.first_ff:.5f}", f"{pair.second_ff:.5f}", f"{pair.difference_ff:.5f}",
                             f"{pair.difference_pct:.4f}", f"{pair.allowed_ff:.5f}", int(pair.finding), *clock])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--input", required=True, help="library GDS")
    parser.add_argument("--work", required=True, help="run folder for Magic")
    parser.add_argument("--rules", default=str(table.TABLE))
    parser.add_argument("--clocks", default=str(CLOCKS), help="power-clock names table")
    parser.add_argument("--report", help="marker database to write")
    parser.add_argument("--counts", help="pairs checked per cell, to write")
    parser.add_argument("--figures", help="every pair's figures, to write as CSV")
    args = parser.parse_args(argv)

    try:
        held, pairs = run(args.input, args.work, args.rules, args.clocks)
    except CouldNotRun as error:
        print(f"balance could not run: {error}")
        return 2
    cells = sorted(held)
    if args.report:
        write_report(pairs, cells, args.report, args.input)
    if args.counts:
        Path(args.counts).write_text("".join(f"{cell} dual {len(held[cell]['pairs'])}\n" for cell in cells))
    if args.figures:
        write_figures(pairs, args.figures)
    for pair in pairs:
        print(pair.line())
    found = [pair for pair in pairs if pair.finding]
    print(f"balance: {len(cells)} cells, {len(pairs)} dual-rail pairs; {len(found)} findings")
    return 1 if found and not args.report else 0


if __name__ == "__main__":
    sys.exit(main())
