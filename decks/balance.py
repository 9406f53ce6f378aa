#!/usr/bin/env python3
"""Dual-rail balance: extracted wiring capacitance of each X and X_N pair of a power-clocked cell, by Magic.

Exit status: 0 balanced, 1 findings, 2 could not run.
"""

import argparse
import csv
import fnmatch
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
# the output pins of the power-clocked cells, each with its _N twin
OUTPUT_PINS = ("Y",)
UNITS = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9, "m": 1e12}
DEVICE = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", re.I)
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([afpnum]?)f?(?:\s+\*\*FLOATING)?\s*$", re.I)
# about one round-off of the fF figures apart
EPSILON_FF = 1e-9
RULES = ("unbalanced", "unbalanced_pc")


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
    clock: str = None
    first_clock_ff: float = 0.0
    second_clock_ff: float = 0.0
    anti: str = None
    first_anti_ff: float = 0.0
    second_anti_ff: float = 0.0
    where: tuple = (0.0, 0.0, 0.0, 0.0)

    @property
    def larger_ff(self):
        return max(self.first_ff, self.second_ff)

    @property
    def difference_ff(self):
        return abs(self.first_ff - self.second_ff)

    @property
    def difference_pct(self):
        return 100.0 * self.difference_ff / self.larger_ff if self.larger_ff > 0 else 0.0

    @property
    def pc_ff(self):
        """Charge PC delivers to the wiring with first high less that with second high, over V; None for inputs.

        The output that rises moves with its own clock, so its coupling to it takes no charge, while the
        anti-phase clock falls against it and doubles its share."""
        if not self.output or self.clock is None:
            return None
        return ((self.first_ff - self.second_ff) - 2 * (self.first_clock_ff - self.second_clock_ff)
                + (self.first_anti_ff - self.second_anti_ff))

    @property
    def pc_pct(self):
        if self.pc_ff is None:
            return None
        return 100.0 * abs(self.pc_ff) / self.larger_ff if self.larger_ff > 0 else 0.0

    @property
    def total_finding(self):
        return self.difference_ff > self.allowed_ff + EPSILON_FF

    @property
    def pc_finding(self):
        return self.pc_ff is not None and abs(self.pc_ff) > self.allowed_ff + EPSILON_FF

    @property
    def finding(self):
        return self.total_finding or self.pc_finding

    @property
    def worst_pct(self):
        return max(self.difference_pct, self.pc_pct or 0.0)

    def describe_total(self):
        larger = self.first if self.first_ff >= self.second_ff else self.second
        kind = "output" if self.output else "input"
        return (f"{kind} {self.first}/{self.second} total {self.first_ff:.3f} fF {self.second_ff:.3f} fF: "
                f"{self.difference_pct:.2f}% ({self.difference_ff:.3f} fF) more on {larger}, "
                f"allowed {self.allowed_ff:.3f} fF")

    def charge_text(self):
        higher = self.first if self.pc_ff >= 0 else self.second
        clocks = self.clock + (f" against {self.anti}" if self.anti else "")
        return (f"charge from {clocks} {self.pc_pct:.2f}% ({abs(self.pc_ff):.3f} fF) more with {higher} high, "
                f"allowed {self.allowed_ff:.3f} fF")

    def describe_pc(self):
        return f"output {self.first}/{self.second} {self.charge_text()}"

    def describe(self):
        return self.describe_total() + (f"; {self.charge_text()}" if self.pc_ff is not None else "")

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


@dataclass(frozen=True)
class Clocks:
    cell: tuple
    block: tuple

    @property
    def names(self):
        return self.cell + self.block

    def anti(self, name):
        """The block clock in anti-phase with name: half the phases on."""
        phases = len(self.block)
        if phases < 2 or phases % 2:
            raise CouldNotRun(f"the power-clock table names {phases} block clocks; the phase-weighted figure "
                              "needs an even number of them")
        return self.block[(self.block.index(name) + phases // 2) % phases]


def clock_table(path=CLOCKS):
    path = Path(path)
    if not path.is_file():
        raise CouldNotRun(f"no power-clock table at {path}")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != ["net", "where"]:
        raise CouldNotRun(f"{path}: header is {rows[0] if rows else 'missing'}")
    found = {"cell": [], "block": []}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 2 or not row[0].strip():
            raise CouldNotRun(f"{path} line {number} is not understood: {row}")
        net, use = (field.strip() for field in row)
        if use not in found:
            raise CouldNotRun(f"{path} line {number}: use {use!r} is neither cell nor block")
        if net in found["cell"] + found["block"]:
            raise CouldNotRun(f"{path} line {number}: {net} is named twice")
        found[use].append(net)
    if not found["cell"] + found["block"]:
        raise CouldNotRun(f"{path} names no power clock")
    return Clocks(tuple(found["cell"]), tuple(found["block"]))


def clock_names(path=CLOCKS):
    return list(clock_table(path).names)


# pairs of a cell, from the labels of its own level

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


def cell_pairs(names, clocks, cell="the cell"):
    """The pairs of a cell that carries a power-clock label; a static cell's Q and Q_N are no pair."""
    if not any(name in clocks for name in names):
        return []
    for output in OUTPUT_PINS:
        if (output in names) != (output + "_N" in names):
            named, missing = (output, output + "_N") if output in names else (output + "_N", output)
            raise CouldNotRun(f"{cell} is power-clocked and has the output {named} but no {missing}, so the pair "
                              "has no partner")
    return pairs_of(names)


# pairs of a routed block, from its DEF

def def_statements(text, section):
    """The statements of a DEF section, each without its closing semicolon."""
    match = re.search(rf"(?ms)^\s*{section}\s+\d+\s*;(.*?)^\s*END\s+{section}\b", text)
    if not match:
        return None
    return [statement.strip() for statement in match.group(1).split(";") if statement.strip()]


@dataclass(frozen=True)
class Routed:
    first: str
    second: str
    clock: str
    anti: str
    instance: str


def def_pairs(path, clocks):
    """(design, [Routed]) for the Y and Y_N nets of every power-clocked instance of a routed DEF."""
    path = Path(path)
    if not path.is_file():
        raise CouldNotRun(f"no DEF at {path}")
    text = path.read_text(errors="replace")
    design = re.search(r"(?m)^\s*DESIGN\s+(\S+)\s*;", text)
    nets = def_statements(text, "NETS")
    if not design or nets is None or def_statements(text, "COMPONENTS") is None:
        raise CouldNotRun(f"{path} is no routed DEF: it lacks a DESIGN, COMPONENTS or NETS section")
    pins = {}
    for statement in nets + (def_statements(text, "SPECIALNETS") or []):
        head = re.match(r"-\s+([^\s(]\S*)\s*(.*)", statement, re.S)
        if not head:
            raise CouldNotRun(f"{path}: a net statement is not understood: {statement[:60]!r}")
        net, rest = head.groups()
        for instance, pin in re.findall(r"\(\s*(\S+)\s+(\S+)\s*\)", rest.split("+", 1)[0]):
            if instance not in ("PIN", "*"):
                pins.setdefault(instance, {})[pin] = net
    found = []
    for instance in sorted(pins):
        clock_pins = [pin for pin in pins[instance] if pin in clocks.cell]
        if not clock_pins:
            continue
        clock = pins[instance][clock_pins[0]]
        if clock not in clocks.block:
            raise CouldNotRun(f"{path}: {instance}'s {clock_pins[0]} is on net {clock}, which the power-clock table "
                              "does not name for a block")
        for output in OUTPUT_PINS:
            twin = output + "_N"
            first, second = pins[instance].get(output), pins[instance].get(twin)
            if first is None and second is None:
                continue
            if first is None or second is None:
                named, missing = (output, twin) if second is None else (twin, output)
                raise CouldNotRun(f"{path}: {instance}'s {named} is on net {pins[instance][named]} but its "
                                  f"{missing} is on no net, so the pair has no partner")
            found.append(Routed(first, second, clock, clocks.anti(clock), instance))
    return design.group(1), found


def read_layout(gds):
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CouldNotRun(f"{gds} is no readable layout: {error}") from None
    return layout


def in_scope(name, scope):
    return any(fnmatch.fnmatchcase(name, pattern) for pattern in scope)


def census(gds, clocks=None, routed=None, scope=("*",)):
    """{cell: {"pairs": [...], "labels": {name: (x, y)}}} for every top cell. The routed block's pairs
    come from its DEF, given as (design, [Routed]), and those of every other cell from its labels. A top
    cell outside the scope has no pairs, since the pairs are a top cell's own labels."""
    clocks = clocks or clock_table()
    layout = read_layout(gds)
    found = {}
    for top in layout.top_cells():
        named = labels(top, layout)
        if not in_scope(top.name, scope):
            pairs = []
        elif routed and top.name == routed[0]:
            pairs = routed[1]
        else:
            pairs = cell_pairs(named, clocks.names, top.name)
        found[top.name] = {"pairs": pairs, "labels": named}
    if routed and routed[0] not in found:
        raise CouldNotRun(f"the DEF's design {routed[0]} is not a top cell of {gds}")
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


def aliases(path):
    """{name: every name of its node} from the equiv and merge lines of a Magic .ext file. Two labels on one net,
    such as a power clock joined to a supply, leave the netlist with one of the names only."""
    path = Path(path)
    if not path.is_file():
        raise CouldNotRun(f"no Magic extraction file at {path}")
    parent = {}

    def root(name):
        parent.setdefault(name, name)
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.startswith(("equiv ", "merge ")):
            continue
        names = re.findall(r'"([^"]*)"', line)
        if len(names) != 2:
            raise CouldNotRun(f"{path.name} line {number} is not understood: {line!r}")
        parent[root(names[0])] = root(names[1])
    groups = {}
    for name in parent:
        groups.setdefault(root(name), set()).add(name)
    return {name: groups[root(name)] for name in parent}


# judging

def own_clock(cell, names, clocks):
    """The one power clock a cell's own labels name."""
    found = sorted({name for name in names if name in clocks.names})
    if len(found) != 1:
        raise CouldNotRun(f"{cell} carries the power-clock labels {', '.join(found)}, so the phase of its pairs is "
                          "unknown; a routed block is checked with its DEF")
    return found[0]


def judge(held, netlists, percent, floor_ff, clocks=None):
    """Every pair of every cell, worst first."""
    clocks = clocks or clock_table()
    pairs = []
    for cell, found in held.items():
        if not found["pairs"]:
            continue
        totals, coupling, inputs = capacitances(netlists[cell])
        joined = aliases(Path(netlists[cell]).with_suffix(".ext"))

        def extracted(name):
            """The netlist's name for a label's net."""
            found = sorted(other for other in joined.get(name, {name}) if other in totals)
            if not found:
                raise CouldNotRun(f"{cell}: label {name} names no extracted net")
            return found[0]

        def net(name):
            return totals[extracted(name)]

        def to(name, clock):
            return coupling.get((extracted(name), extracted(clock)), 0.0) if clock else 0.0

        for entry in found["pairs"]:
            if isinstance(entry, Routed):
                first, second, clock, anti, output = entry.first, entry.second, entry.clock, entry.anti, True
                for name in (first, second):
                    if name not in found["labels"]:
                        raise CouldNotRun(f"{cell}: the routed net {name} carries no label, so it has no name in the "
                                          "extraction")
            else:
                first, second = entry
                clock, anti = own_clock(cell, found["labels"], clocks), None
                # a pair whose nets both reach gates only is an input pair; a plain wire counts as an output
                output = not {extracted(first), extracted(second)} <= inputs
            first_ff, second_ff = net(first), net(second)
            for name in filter(None, (clock, anti)):
                net(name)
            (x1, y1), (x2, y2) = found["labels"][first], found["labels"][second]
            pairs.append(Pair(cell, first, second, first_ff, second_ff, allowed(first_ff, second_ff, percent, floor_ff),
                              output, clock, to(first, clock), to(second, clock), anti, to(first, anti),
                              to(second, anti), (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))
    return worst_first(pairs)


def worst_first(pairs):
    """Outputs before inputs, the greater of the two figures first."""
    # Equal pairs in different cells can differ in the last bits of their sums from run to run, so the order
    # takes the figure as it is reported and breaks ties by name.
    return sorted(pairs, key=lambda pair: (not pair.output, -round(pair.worst_pct, 4), pair.cell, pair.first))


def run(gds, work, rules=table.TABLE, clocks=CLOCKS, routed_def=None, scope=("*",)):
    """(census, pairs) for a library GDS, and for a routed block with its DEF; raises CouldNotRun."""
    if not Path(gds).is_file():
        raise CouldNotRun(f"no layout at {gds}")
    percent, floor_ff = limits(rules)
    names = clock_table(clocks)
    routed = def_pairs(routed_def, names) if routed_def else None
    held = census(gds, names, routed, scope)
    wanted = sorted(cell for cell, found in held.items() if found["pairs"])
    netlists = extract(gds, wanted, work) if wanted else {}
    return held, judge(held, netlists, percent, floor_ff, names)


# reports

def write_report(pairs, cells, path, gds):
    markers = rdb.ReportDatabase("balance")
    markers.description = f"Dual-rail balance on {Path(gds).name}"
    markers.original_file = str(gds)
    total = markers.create_category("unbalanced")
    total.description = "Dual-rail pair whose extracted capacitances differ by more than the table allows"
    charge = markers.create_category("unbalanced_pc")
    charge.description = "Dual-rail output pair whose wiring charge from its power clock differs by more than the table allows"
    ids = {cell: markers.create_cell(cell).rdb_id() for cell in cells}
    for pair in pairs:
        for category, found, text, difference in ((total, pair.total_finding, pair.describe_total,
                                                   pair.difference_ff),
                                                  (charge, pair.pc_finding, pair.describe_pc, pair.pc_ff)):
            if not found:
                continue
            item = markers.create_item(ids[pair.cell], category.rdb_id())
            item.add_value(db.DBox(*pair.where).enlarged(0.1, 0.1))
            # the pair's labels are the cell's own, so the cell itself holds the finding
            item.add_value(f"cell: {pair.cell}")
            item.add_value(f"path: {pair.cell}")
            item.add_value(f"measured: {abs(difference):.3f} fF ({100 * abs(difference) / pair.larger_ff:.2f}%)")
            item.add_value(f"limit: {pair.allowed_ff:.3f} fF")
            item.add_value(text())
    markers.save(str(path))


FIGURES = ["cell", "kind", "first", "second", "first_ff", "second_ff", "difference_ff", "difference_pct", "allowed_ff",
           "clock", "first_to_clock_ff", "second_to_clock_ff", "anti_clock", "first_to_anti_ff", "second_to_anti_ff",
           "pc_difference_ff", "pc_difference_pct", "total_finding", "pc_finding"]


def write_figures(pairs, path):
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIGURES)
        for pair in pairs:
            clock = [pair.clock, f"{pair.first_clock_ff:.5f}", f"{pair.second_clock_ff:.5f}"] if pair.clock \
                else ["", "", ""]
            anti = [pair.anti, f"{pair.first_anti_ff:.5f}", f"{pair.second_anti_ff:.5f}"] if pair.anti else ["", "", ""]
            charge = [f"{pair.pc_ff:.5f}", f"{pair.pc_pct:.4f}"] if pair.pc_ff is not None else ["", ""]
            writer.writerow([pair.cell, "output" if pair.output else "input", pair.first, pair.second,
                             f"{pair.first_ff:.5f}", f"{pair.second_ff:.5f}", f"{pair.difference_ff:.5f}",
                             f"{pair.difference_pct:.4f}", f"{pair.allowed_ff:.5f}", *clock, *anti, *charge,
                             int(pair.total_finding), int(pair.pc_finding)])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--input", required=True, help="library GDS")
    parser.add_argument("--work", required=True, help="run folder for Magic")
    parser.add_argument("--def", dest="routed_def", help="routed DEF of the block among the GDS's top cells")
    parser.add_argument("--rules", default=str(table.TABLE))
    parser.add_argument("--clocks", default=str(CLOCKS), help="power-clock names table")
    parser.add_argument("--report", help="marker database to write")
    parser.add_argument("--counts", help="pairs checked per cell, to write")
    parser.add_argument("--figures", help="every pair's figures, to write as CSV")
    parser.add_argument("--scope", action="append", default=[], metavar="PATTERN",
                        help="judge only top cells whose names match (glob, repeatable)")
    args = parser.parse_args(argv)

    try:
        if any(not pattern.strip() for pattern in args.scope):
            raise CouldNotRun(f"scope {args.scope} holds an empty pattern")
        held, pairs = run(args.input, args.work, args.rules, args.clocks, args.routed_def, args.scope or ["*"])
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
    found = sum(pair.total_finding + pair.pc_finding for pair in pairs)
    words = [f"{count} {word}" + ("" if count == 1 else "s")
             for count, word in ((len(cells), "cell"), (len(pairs), "dual-rail pair"), (found, "finding"))]
    print(f"balance: {words[0]}, {words[1]}; {words[2]}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
