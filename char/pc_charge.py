#!/usr/bin/env python3
"""Charge drawn from PC in each data value of the PFAL cells, on the extracted netlists with and without their wiring."""

import argparse
import itertools
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "char" / "benches"))
import run_trapezoid as trapezoid  # noqa: E402
from char import characterise, energy, functions  # noqa: E402

CELLS = ("kahv_pfal_inv_1", "kahv_pfal_and2_1")
NETLISTS = ROOT / "build" / "extracted"
WORK = ROOT / "build" / "pc_charge"
CLOCK, HIGH_SIDE, LOW_SIDE = "PC", "Y", "Y_N"
VARIANTS = ("wired", "devices")
HISTORIES = ("steady", "alternating")
CYCLES = 3
MEASURED = CYCLES - 1
WIRING = re.compile(r"(?im)^cw\S*\s.*\n?")
FEMTO, NANO = 1e-15, 1e-9
AGREEMENT = 0.2

BenchError = trapezoid.BenchError


# cases

@dataclass(frozen=True)
class Case:
    variant: str
    data: tuple
    history: str
    load_ff: float

    @property
    def name(self):
        return f"{self.variant}_{label(self.data)}_{self.history}_{self.load_ff:g}f"

    @property
    def cycles(self):
        other = tuple(1 - bit for bit in self.data)
        if self.history == "steady":
            return (self.data,) * CYCLES
        # the complement and the data take turns, ending on the data
        return tuple(self.data if (CYCLES - 1 - cycle) % 2 == 0 else other for cycle in range(CYCLES))


def label(data):
    return "".join(f"{chr(ord('a') + index)}{bit}" for index, bit in enumerate(data))


def shown(data, inputs):
    return " ".join(f"{pin}={bit}" for pin, bit in zip(inputs, data))


def cases(inputs, loads_ff):
    values = list(itertools.product((0, 1), repeat=len(inputs)))
    return [Case(variant, data, history, load)
            for variant in VARIANTS for load in loads_ff for history in HISTORIES for data in values]


# netlists

def devices_only(text, cell):
    """The cell renamed CELL_devices, with every Cw line dropped."""
    dropped = WIRING.findall(text)
    if not dropped:
        raise BenchError(f"{cell}: the netlist has no Cw line")
    stripped = WIRING.sub("", text)
    stripped, opened = re.subn(rf"(?im)^(\.subckt\s+){cell}(\s)", rf"\g<1>{cell}_devices\2", stripped)
    stripped, closed = re.subn(rf"(?im)^(\.ends)\s+{cell}\s*$", rf"\1 {cell}_devices", stripped)
    if opened != 1 or closed != 1:
        raise BenchError(f"{cell}: {opened} .subckt and {closed} .ends lines to rename")

    _, wired_devices, _ = energy.parse_cell(text, cell)
    _, kept, capacitors = energy.parse_cell(stripped, f"{cell}_devices")
    if len(kept) != len(wired_devices) or any(c.name.lower().startswith("cw") for c in capacitors):
        raise BenchError(f"{cell}: dropping the Cw lines changed the devices")
    return stripped


def wiring(text, cell):
    return [c for c in energy.parse_cell(text, cell)[2] if c.name.lower().startswith("cw")]


def read_netlist(folder, cell):
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise BenchError(f"{path} is missing: run make extract first")
    return trapezoid.for_ngspice(path.read_text())


# hand figures from the wiring capacitors

def between(capacitors, first, second):
    pair = {first.upper(), second.upper()}
    return sum(c.farads for c in capacitors if {node.upper() for node in c.nodes} == pair)


def touching(capacitors, node):
    return sum(c.farads for c in capacitors
               if node.upper() in {end.upper() for end in c.nodes} and c.nodes[0].upper() != c.nodes[1].upper())


def hand_charge(capacitors, volts, high=HIGH_SIDE, low=LOW_SIDE, clock=CLOCK):
    """Wiring charge from PC while high rises with it to volts and low stays at 0."""
    common = touching(capacitors, clock) - between(capacitors, clock, high) - between(capacitors, clock, low)
    return volts * (touching(capacitors, high) - between(capacitors, high, clock)
                    + between(capacitors, low, clock) + common)


def hand_difference(capacitors, volts, high=HIGH_SIDE, low=LOW_SIDE, clock=CLOCK):
    """Wiring charge with high rising less that with low rising."""
    totals = touching(capacitors, high) - touching(capacitors, low)
    to_clock = between(capacitors, high, clock) - between(capacitors, low, clock)
    return volts * (totals - 2 * to_clock)


def spread(values):
    """(largest - least)/largest in percent."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    largest, least = max(values), min(values)
    if not largest > 0:
        raise ValueError(f"the largest value {largest:g} is not positive")
    return 100 * (largest - least) / largest


# decks

def source_text(source, period):
    """A shaped source of char/energy.py as an ngspice pulse or pwl at period T."""
    numbers = [scale * period + fixed for scale, fixed in zip(source.scale, source.fixed)]
    return f"{source.kind}({' '.join(f'{number:.10g}' for number in numbers)})"


def rail_name(bits):
    return "rail_" + "".join(str(bit) for bit in bits)


def windows(period):
    window = energy.cycle_windows(period, MEASURED)
    return {"rise": window["rise"], "cycle": (window["rise"][0], window["wait"][1])}


def stop_time(period):
    return (4 * CYCLES + 1.05) * period


@dataclass
class Bench:
    cell: str
    corner: dict
    folder: Path
    inputs: list
    ports: list
    function: tuple
    cases: list
    period: float
    steps: int

    def high_output(self, data):
        """Y when the cell's function is 1 for data, else Y_N."""
        value = functions.evaluate(self.function, dict(zip(self.inputs, data)))
        return (HIGH_SIDE, LOW_SIDE) if value else (LOW_SIDE, HIGH_SIDE)

    @property
    def series_node(self):
        return "n1" if len(self.inputs) > 1 else None


def bench_for(cell, corner, netlist, folder, loads_ff, period, steps, table=None):
    entry = (table or functions.read())[cell]
    inputs = [pin for pin in entry.inputs if pin != CLOCK and not pin.endswith(functions.COMPLEMENT)]
    ports = energy.parse_cell(netlist, cell)[0]
    return Bench(cell, corner, Path(folder), inputs, ports, entry.functions[HIGH_SIDE],
                 cases(inputs, loads_ff), period, steps)


def nets(bench, case):
    mapped = {CLOCK: f"pc_{case.name}", HIGH_SIDE: f"y_{case.name}", LOW_SIDE: f"yn_{case.name}",
              "VDD": "vdd", "VSS": "vss"}
    for index, pin in enumerate(bench.inputs):
        bits = [data[index] for data in case.cycles]
        mapped[pin] = rail_name(bits)
        mapped[pin + functions.COMPLEMENT] = rail_name([1 - bit for bit in bits])
    if {port.upper() for port in bench.ports} != set(mapped):
        raise BenchError(f"{bench.cell} has ports {' '.join(bench.ports)}, expected {' '.join(sorted(mapped))}")
    return [mapped[port.upper()] for port in bench.ports]


def figure_names(bench, case):
    names = [f"rise_fc_{case.name}", f"cycle_fc_{case.name}"]
    for side in ("y", "yn"):
        names += [f"{side}_start_v_{case.name}", f"{side}_end_v_{case.name}", f"{side}_held_v_{case.name}"]
    if bench.series_node:
        names += [f"n1_start_v_{case.name}", f"n1_end_v_{case.name}"]
    return names


def deck_text(bench):
    corner, period, level = bench.corner, bench.period, bench.corner["vdd"]
    rise, cycle = windows(period)["rise"], windows(period)["cycle"]
    held = rise[1] + period
    step = period / bench.steps
    lines = [f"* PC charge of {bench.cell} at {corner['name']}",
             f".lib cornerMOShv.lib mos_{corner['process']}",
             ".option seed=1",
             ".option klu method=gear reltol=1e-4",
             f".temp {corner['temp']}",
             ".include cells.spice",
             "",
             "* supplies and power clock",
             f"vvdd vdd 0 {level}",
             "vvss vss 0 0",
             f"vpc pc 0 {source_text(energy.power_clock(level), period)}",
             "",
             "* input rails"]
    rails = {}
    for case in bench.cases:
        for index in range(len(bench.inputs)):
            bits = tuple(data[index] for data in case.cycles)
            for rail in (bits, tuple(1 - bit for bit in bits)):
                rails[rail_name(rail)] = rail
    for name, bits in sorted(rails.items()):
        lines.append(f"v{name} {name} 0 {source_text(energy.rail(name, bits, 1, level), period)}")

    for case in bench.cases:
        subckt = bench.cell if case.variant == "wired" else f"{bench.cell}_devices"
        lines += ["", f"* {case.variant}, {shown(case.data, bench.inputs)}, {case.history}, {case.load_ff:g} fF",
                  f"vpc_{case.name} pc pc_{case.name} 0",
                  f"x{case.name} {' '.join(nets(bench, case))} {subckt}"]
        if case.load_ff:
            lines += [f"cy_{case.name} y_{case.name} 0 {case.load_ff:g}f",
                      f"cyn_{case.name} yn_{case.name} 0 {case.load_ff:g}f"]

    lines += ["", ".control", "set num_threads=1", "set numdgt=10",
              f"tran {step:.10g} {stop_time(period):.10g} 0 {step:.10g}",
              "let reached_ns = 1e9*vecmax(time)"]
    # Every figure is printed under a name of its own, so the reader never takes a meas line for it.
    printed = ["reached_ns"]
    for case in bench.cases:
        name = case.name
        lines += [f"meas tran qr_{name} integ i(vpc_{name}) from={rise[0]:.10g} to={rise[1]:.10g}",
                  f"meas tran qc_{name} integ i(vpc_{name}) from={cycle[0]:.10g} to={cycle[1]:.10g}",
                  f"let rise_fc_{name} = qr_{name}/{FEMTO:g}",
                  f"let cycle_fc_{name} = qc_{name}/{FEMTO:g}"]
        probes = [("y", f"v(y_{name})"), ("yn", f"v(yn_{name})")]
        if bench.series_node:
            probes.append(("n1", f"v(x{name}.{bench.series_node})"))
        for side, probe in probes:
            marks = [("start", rise[0]), ("end", rise[1])] + ([("held", held)] if side != "n1" else [])
            for mark, at in marks:
                lines += [f"meas tran m{side}{mark}_{name} find {probe} at={at:.10g}",
                          f"let {side}_{mark}_v_{name} = m{side}{mark}_{name}"]
        printed += figure_names(bench, case)
    lines += [f"print {name}" for name in printed]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def write_bench(bench, wired):
    folder = Path(bench.folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / trapezoid.MODELS / ".spiceinit", folder)
    (folder / "cells.spice").write_text(wired + devices_only(wired, bench.cell))
    deck = folder / "pc_charge.sp"
    deck.write_text(deck_text(bench))
    return deck


# reading

def read_results(bench, text):
    """{case: figures} from one log; a short run, a missing or garbled figure, or a case that does not
    evaluate its data raises."""
    names = ["reached_ns"] + [name for case in bench.cases for name in figure_names(bench, case)]
    figures = trapezoid.read_figures(text, names)
    if figures["reached_ns"] < stop_time(bench.period) / NANO * (1 - 1e-6):
        raise BenchError(f"the run stops at {figures['reached_ns']:g} ns")

    level = bench.corner["vdd"]
    results = {}
    for case in bench.cases:
        found = {name.replace(f"_{case.name}", ""): figures[name] for name in figure_names(bench, case)}
        high, low = bench.high_output(case.data)
        keys = {HIGH_SIDE: "y", LOW_SIDE: "yn"}
        if not (found[f"{keys[high]}_held_v"] > 0.9 * level and found[f"{keys[low]}_held_v"] < 0.1 * level):
            raise BenchError(f"{bench.cell} {case.name}: {high} and {low} hold {found[keys[high] + '_held_v']:.3f} "
                             f"and {found[keys[low] + '_held_v']:.3f} V, so it did not evaluate its data")
        found["high"], found["low"] = keys[high], keys[low]
        results[case] = found
    return results


def run_bench(bench, wired):
    deck = write_bench(bench, wired)
    start = time.monotonic()
    text = trapezoid.run(deck)
    try:
        results = read_results(bench, text)
    except BenchError as error:
        raise BenchError(f"{bench.cell} at {bench.corner['name']}: {error}; see {deck.parent / 'ngspice.log'}") from None
    return results, time.monotonic() - start


# report

def percent(values):
    try:
        return f"{spread(values):.2f}"
    except ValueError:
        return "n/a"


def history_label(case, inputs):
    if case.history == "steady":
        return "steady"
    return "after " + shown(case.cycles[-2], inputs)


def row(cells):
    return "| " + " | ".join(cells) + " |"


def table_lines(bench, results, load_ff):
    series = bench.series_node is not None
    header = ["data", "history", "rise (a)", "rise (b)", "rise wiring", "cycle (a)", "cycle (b)", "cycle wiring"]
    if series:
        header.append("n1 over the rise in (a), V")
    lines = [row(header), "|" + "---|" * len(header)]
    values = {(window, part): {history: [] for history in HISTORIES}
              for window in ("rise", "cycle") for part in ("a", "b", "wiring")}
    for history in HISTORIES:
        for data in itertools.product((0, 1), repeat=len(bench.inputs)):
            case = Case("wired", data, history, load_ff)
            wired, bare = results[case], results[Case("devices", data, history, load_ff)]
            cells = [shown(data, bench.inputs), history_label(case, bench.inputs)]
            for window in ("rise", "cycle"):
                a, b = wired[f"{window}_fc"], bare[f"{window}_fc"]
                for part, value in (("a", a), ("b", b), ("wiring", a - b)):
                    values[(window, part)][history].append(value)
                    cells.append(f"{value:.3f}")
            if series:
                cells.append(f"{wired['n1_start_v']:.2f} to {wired['n1_end_v']:.2f}")
            lines.append(row(cells))

    for history in (*HISTORIES, "either"):
        cells = ["spread %", history]
        for window in ("rise", "cycle"):
            for part in ("a", "b", "wiring"):
                found = values[(window, part)]
                cells.append(percent(sum(found.values(), []) if history == "either" else found[history]))
        lines.append(row(cells + [""] * series))
    return lines


def comparison(bench, results, capacitors, load_ff):
    """Wiring part with Y rising less that with Y_N rising at steady data, simulated and by hand:
    ([lines], [(Y data, Y_N data, simulated fC, hand fC)])."""
    level = bench.corner["vdd"]
    by_side = {HIGH_SIDE: [], LOW_SIDE: []}
    for data in itertools.product((0, 1), repeat=len(bench.inputs)):
        wired = results[Case("wired", data, "steady", load_ff)]
        bare = results[Case("devices", data, "steady", load_ff)]
        by_side[bench.high_output(data)[0]].append((data, wired, bare))
    if not all(by_side.values()):
        raise BenchError(f"{bench.cell}: Y or Y_N rises in no steady case")

    lines = []
    for high, low in ((HIGH_SIDE, LOW_SIDE), (LOW_SIDE, HIGH_SIDE)):
        hand = hand_charge(capacitors, level, high, low) / FEMTO
        for data, wired, bare in by_side[high]:
            side, other = wired["high"], wired["low"]
            part = wired["rise_fc"] - bare["rise_fc"]
            lines.append(f"  {shown(data, bench.inputs)} ({high} rises): wiring part {part:.3f} fC, "
                         f"by hand {hand:.3f} fC; in (a) {high} goes {wired[side + '_start_v']:.3f} to "
                         f"{wired[side + '_end_v']:.3f} V and {low} {wired[other + '_start_v']:.3f} to "
                         f"{wired[other + '_end_v']:.3f} V")

    hand = hand_difference(capacitors, level) / FEMTO
    pairs = []
    for rising, wired, bare in by_side[HIGH_SIDE]:
        for falling, other_wired, other_bare in by_side[LOW_SIDE]:
            simulated = (wired["rise_fc"] - bare["rise_fc"]) - (other_wired["rise_fc"] - other_bare["rise_fc"])
            agree = abs(simulated - hand) <= AGREEMENT * abs(hand)
            ratio = f"{simulated / hand:.2f}" if hand else "n/a"
            lines.append(f"  {shown(rising, bench.inputs)} less {shown(falling, bench.inputs)}: "
                         f"simulated {simulated:.4f} fC, by hand {hand:.4f} fC, ratio {ratio}, "
                         f"within {AGREEMENT:.0%}: {'yes' if agree else 'no'}")
            pairs.append((rising, falling, simulated, hand))
    return lines, pairs


def rise_spreads(bench, results, load_ff, history):
    """Spread in percent of the charge over PC's rise for the whole cell, its devices and its wiring."""
    parts = {"whole": [], "devices": [], "wiring": []}
    for data in itertools.product((0, 1), repeat=len(bench.inputs)):
        wired = results[Case("wired", data, history, load_ff)]["rise_fc"]
        bare = results[Case("devices", data, history, load_ff)]["rise_fc"]
        for part, value in (("whole", wired), ("devices", bare), ("wiring", wired - bare)):
            parts[part].append(value)
    try:
        return {part: spread(values) for part, values in parts.items()}
    except ValueError as error:
        raise BenchError(f"{bench.cell} at {bench.corner['name']}, {load_ff:g} fF, {history}: {error}") from None


def write_toml(path, benches, results, loads_ff, period):
    lines = ["# Generated by char/pc_charge.py (make pc-charge) from the extracted netlists; do not edit.",
             "# Spread of the charge that PC delivers over its rise across the data values, (largest - least) / largest",
             "# in percent: whole_pct on the extracted netlist, devices_pct on the same netlist without its Cw wiring",
             "# capacitors and wiring_pct on their difference. steady: the data held for the two cycles before;",
             "# alternating: the complement in the cycle before.",
             f"period_ns = {period / NANO:g}",
             ""]
    for bench in benches:
        found = results[(bench.cell, bench.corner["name"])]
        for load in loads_ff:
            for history in HISTORIES:
                figures = rise_spreads(bench, found, load, history)
                lines += ["[[spread]]", f'cell = "{bench.cell}"', f'corner = "{bench.corner["name"]}"',
                          f"load_ff = {load:g}", f'history = "{history}"']
                lines += [f"{part}_pct = {value:.2f}" for part, value in figures.items()] + [""]
    Path(path).write_text("\n".join(lines))


def report(benches, results, capacitors, loads_ff, period):
    lines = []
    for bench in benches:
        found = results[(bench.cell, bench.corner["name"])]
        for load in loads_ff:
            lines += ["", f"{bench.cell} at {bench.corner['name']}, {load:g} fF on each output, "
                          f"T = {period / NANO:g} ns, charge from PC in fC", ""]
            lines += table_lines(bench, found, load)
    lines += ["", "Wiring part over PC's rise at steady data, (a) - (b) against the Cw capacitors at full swing"]
    for bench in benches:
        found = results[(bench.cell, bench.corner["name"])]
        for load in loads_ff:
            lines.append(f"{bench.cell} at {bench.corner['name']}, {load:g} fF")
            lines += comparison(bench, found, capacitors[bench.cell], load)[0]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", action="append", choices=CELLS, help="a PFAL cell (default: both)")
    parser.add_argument("--corner", action="append", help="a corner of signoff/kahv.limits.toml (default: every corner)")
    parser.add_argument("--netlists", type=Path, default=NETLISTS, help="folder of the extracted netlists")
    parser.add_argument("--work", type=Path, default=WORK)
    parser.add_argument("--period-ns", type=float, default=10.0, help="PC's rise, hold, fall and wait time T")
    parser.add_argument("--loads-ff", type=float, nargs="+", default=[0.0, 10.0], help="load on each output")
    parser.add_argument("--steps", type=int, default=400, help="time steps per T, the largest step being T/steps")
    parser.add_argument("--jobs", type=characterise.ngspice_runs, default=3, help="ngspice runs at once")
    parser.add_argument("--toml", type=Path, help="also write the spreads to this file (every cell and corner only)")
    args = parser.parse_args(argv)
    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set")
    if shutil.which("ngspice") is None:
        sys.exit("ngspice is not on the path")
    if args.steps < 10 or args.period_ns <= 0 or any(load < 0 for load in args.loads_ff):
        sys.exit("--steps must be at least 10, the period positive and the loads not negative")
    if args.toml and (args.cell or args.corner):
        sys.exit("--toml needs every cell and corner")

    known = trapezoid.corners()
    names = args.corner or list(known)
    if unknown := [name for name in names if name not in known]:
        sys.exit(f"unknown corner {', '.join(unknown)}; the corners are {', '.join(known)}")
    table = functions.read()
    period = args.period_ns * NANO

    benches, netlists, capacitors = [], {}, {}
    for cell in args.cell or CELLS:
        try:
            netlists[cell] = read_netlist(args.netlists, cell)
            capacitors[cell] = wiring(netlists[cell], cell)
            devices_only(netlists[cell], cell)
            benches += [bench_for(cell, known[name], netlists[cell], args.work / f"{cell}_{name}",
                                  args.loads_ff, period, args.steps, table) for name in names]
        except (BenchError, energy.EnergyError) as error:
            sys.exit(str(error))

    def one(bench):
        found, seconds = run_bench(bench, netlists[bench.cell])
        print(f"{bench.cell} at {bench.corner['name']}: {len(found)} cases in {seconds:.0f} s", file=sys.stderr)
        return found

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {(bench.cell, bench.corner["name"]): pool.submit(one, bench) for bench in benches}
    results, failed = {}, []
    for key, future in futures.items():
        try:
            results[key] = future.result()
        except BenchError as error:
            failed.append(str(error))
    if failed:
        for error in failed:
            print(f"FAILED: {error}", file=sys.stderr)
        return 1

    text = "\n".join(report(benches, results, capacitors, args.loads_ff, period)) + "\n"
    (args.work / "report.md").write_text(text)
    print(text, end="")
    if args.toml:
        try:
            write_toml(args.toml, benches, results, args.loads_ff, period)
        except BenchError as error:
            sys.exit(str(error))
        print(f"wrote {args.toml}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
