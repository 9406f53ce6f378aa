#!/usr/bin/env python3
"""Characterise the static and row cells on the netlists of signoff extract and write their Liberty files."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from char import functions, waveform  # noqa: E402
from char.waveform import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "kahv.limits.toml"
SETTINGS = ROOT / "char" / "static.toml"
TEMPLATES = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT / "char" / "templates"),
                               undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True,
                               keep_trailing_newline=True)
MODELS = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"
LOWER, MIDDLE, UPPER = 0.2, 0.5, 0.8
DELAY = 0.1e-9
PICO, NANO = 1e-12, 1e-9
STATIC_KINDS = ("static", "tap", "fill")
NGSPICE_ERROR = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|no such command|simulation\(s\) aborted", re.I | re.M)
PRINTED = re.compile(r"^(leakage_\w+) = ([-+]?\d\.\d+e[-+]\d+)$", re.M)


class CharError(Exception):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Point:
    slew: float
    load: float
    capacitance: float
    ramp: float
    width: float
    step: float

    @property
    def end(self):
        return DELAY + 2 * (self.ramp + self.width)

    @property
    def stop(self):
        # ngspice substitutes $&stop with six digits, so run a little past the last window
        return self.end + 0.01 * self.width


def corners(path=LIMITS):
    """The locked corners of the specification, in its order."""
    data = tomllib.loads(Path(path).read_text())
    found = [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"])) for c in data.get("corner", [])]
    if not found:
        raise CharError(f"{path} names no corner")
    return found


def typical(path=LIMITS):
    """The one corner at the typical process."""
    found = [corner for corner in corners(path) if corner.process == "tt"]
    if len(found) != 1:
        raise CharError(f"{len(found)} typical corners in {path}")
    return found[0]


def settings(path=SETTINGS):
    data = tomllib.loads(Path(path).read_text())
    slews, loads = data["table"]["slew_ns"], data["table"]["load_pf"]
    for name, index in (("slew_ns", slews), ("load_pf", loads)):
        if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])) or index[0] <= 0:
            raise CharError(f"{path}: table.{name} must be positive and increasing")
    for name, index in (("slew_ns", slews), ("load_pf", loads)):
        if data["entry"][name] not in index:
            raise CharError(f"{path}: entry.{name} {data['entry'][name]} is not an index point")
    return data


def static_cells(table=functions.TABLE):
    """The cells of the static Liberty files, in table order. The PFAL cells will get Liberty files of their own."""
    return [cell for cell in functions.read(table).values() if cell.kind in STATIC_KINDS]


def points(data, slews=None, loads=None):
    """One transient per (slew, load): the input's full ramp from a 20 to 80% slew, and a settling window."""
    settle = data["settle"]
    result = []
    for slew in slews or data["table"]["slew_ns"]:
        for load in loads or data["table"]["load_pf"]:
            ramp = slew * NANO / (UPPER - LOWER)
            width = ramp + (settle["base_ns"] + settle["per_ff_ns"] * load * 1e3) * NANO
            step = min(ramp / 10, (ramp + width) / 500)
            result.append(Point(slew, load, load * PICO, ramp, width, step))
    return result


def ports(netlist, cell):
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", Path(netlist).read_text(), re.M | re.I)
    if not match:
        raise CharError(f"{netlist} has no .subckt {cell}")
    return match[1].split()


def sense(cell):
    """(input, output, 'negative_unate' or 'positive_unate') of a one-input static cell, or None without an arc."""
    if not cell.inputs:
        return None
    if len(cell.inputs) != 1 or len(cell.outputs) != 1:
        raise CharError(f"{cell.name}: the static characteriser takes one input and one output")
    pin, output = cell.inputs[0], cell.outputs[0]
    tree = cell.functions[output]
    low, high = functions.evaluate(tree, {pin: 0}), functions.evaluate(tree, {pin: 1})
    if low == high:
        return None
    return pin, output, "negative_unate" if low else "positive_unate"


def states(arc):
    """Leakage state names: the input low and high, or one state for a cell without an arc."""
    return [f"{arc[0].lower()}_{level}" for level in (0, 1)] if arc else ["all"]


def render(template, corner, netlist, **values):
    return TEMPLATES.get_template(template).render(
        corner=corner, models=Path(os.environ["PDK_ROOT"]) / MODELS, netlist=Path(netlist).resolve(), **values)


def write_deck(cell, arc, corner, netlist, folder, sweep):
    levels = [{"name": name, "volts": level * corner.vdd} for level, name in enumerate(states(arc))]
    text = render("static.sp.j2", corner, netlist, cell=cell.name, ports=[port.lower() for port in ports(netlist, cell.name)],
                  pin=arc[0].lower() if arc else None, output=arc[1].lower() if arc else None,
                  states=levels, points=sweep if arc else [], delay=DELAY)
    return prepare(folder, text)


def run_deck(deck):
    """Run ngspice on one deck in its own folder with one thread; the log's text and the wall time."""
    env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(deck.parent), PDK="ihp-sg13g2")
    start = time.monotonic()
    with open(deck.parent / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=env, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    text = (deck.parent / "ngspice.log").read_text(errors="replace")
    if done.returncode != 0:
        raise CharError(f"ngspice exit {done.returncode} on {deck}")
    check_log(text, deck)
    return text, seconds


def check_log(text, deck):
    if error := NGSPICE_ERROR.search(text):
        raise CharError(f"{deck}: ngspice says {error.group(0).strip()!r}")
    if "deck complete" not in text:
        raise CharError(f"{deck}: ngspice stopped before the end of the deck")


def leakage(text, states):
    """{state: supply current in A} from the printed leakage lines; every state must be there."""
    found = {name[len("leakage_"):]: float(value) for name, value in PRINTED.findall(text)}
    missing = [state for state in states if state not in found]
    if missing:
        raise CharError(f"no leakage printed for {', '.join(missing)}")
    return {state: found[state] for state in states}


def measure_point(path, point, corner, arc, currents, tolerance):
    """Delay, transition, energy and input charge of both edges of one table point.

    Energy is what the supply delivers in each half period, less leakage, and less the load's C·V² on the
    half in which the supply charges the load.
    """
    pin, output, unate = (name.lower() for name in arc)
    wave = waveform.read_wrdata(path, [f"v({pin})", f"v({output})", "i(vvdd)", "i(vin)"])
    t, vin, vout, vdd = wave["time"], wave[f"v({pin})"], wave[f"v({output})"], corner.vdd
    middle = DELAY + point.ramp + point.width
    figures = {}
    for input_edge, start, end, state in (("rise", DELAY, middle, 1), ("fall", middle, point.end, 0)):
        output_edge = input_edge if unate == "positive_unate" else {"rise": "fall", "fall": "rise"}[input_edge]
        waveform.settled(t, vin, vdd if input_edge == "rise" else 0.0, tolerance * vdd, end)
        waveform.settled(t, vout, vdd if output_edge == "rise" else 0.0, tolerance * vdd, end)
        supply = -vdd * waveform.integral(t, wave["i(vvdd)"], start, end)
        energy = supply - currents[state] * vdd * (end - start)
        if output_edge == "rise":
            energy -= point.capacitance * vdd ** 2
        figures[f"cell_{output_edge}"] = waveform.delay(t, vin, vout, vdd, input_edge, output_edge, start, end, MIDDLE)
        figures[f"{output_edge}_transition"] = waveform.transition(t, vout, vdd, output_edge, start, end, LOWER, UPPER)
        figures[f"{output_edge}_power"] = energy
        figures[f"{output_edge}_supply"] = supply
        # ngspice counts source current from + to - inside the source: a charging input draws negative current
        charge = -waveform.integral(t, wave["i(vin)"], start, end)
        figures[f"{input_edge}_capacitance"] = (charge if input_edge == "rise" else -charge) / vdd
    return figures


def characterise(cell, corner, netlist, folder, data, slews=None, loads=None):
    """All figures of one cell at one corner, from one ngspice run, in SI units."""
    arc = sense(cell)
    sweep = points(data, slews, loads)
    deck = write_deck(cell, arc, corner, netlist, folder, sweep)
    text, seconds = run_deck(deck)
    names = states(arc)
    current = leakage(text, names)
    result = {"cell": cell.name, "corner": corner.name, "seconds": seconds, "points": len(sweep) if arc else 0,
              "leakage": {state: amps * corner.vdd for state, amps in current.items()}}
    if not arc:
        return result
    slews, loads = sorted({p.slew for p in sweep}), sorted({p.load for p in sweep})
    tables = {}
    for index, point in enumerate(sweep):
        try:
            figures = measure_point(folder / f"point_{index}", point, corner, arc,
                                    [current[name] for name in names], data["settle"]["tolerance"])
        except MeasureError as error:
            raise CharError(f"{cell.name} at {corner.name}, slew {point.slew} ns, load {point.load} pF: {error}") from None
        row, column = slews.index(point.slew), loads.index(point.load)
        for name, value in figures.items():
            tables.setdefault(name, np.full((len(slews), len(loads)), np.nan))[row, column] = value
    result.update(pin=arc[0], output=arc[1], unate=arc[2], slews=slews, loads=loads,
                  tables={name: table.tolist() for name, table in tables.items()})
    return result


def fo4_chain(cell, corner, netlist, folder, stages=5, measured=2):
    """Rise and fall delay of one stage deep in a chain where every stage drives four copies of the cell."""
    arc = sense(cell)
    if not arc or arc[2] != "negative_unate":
        raise CharError(f"{cell.name}: an FO4 chain needs an inverting cell")
    names = [port.lower() for port in ports(netlist, cell.name)]
    if sorted(names) != sorted([arc[0].lower(), arc[1].lower(), "vdd", "vss"]):
        raise CharError(f"{netlist}: ports {names} are not {arc[0]}, {arc[1]}, VDD and VSS")

    def instance(name, pin, output):
        nets = {arc[0].lower(): pin, arc[1].lower(): output, "vdd": "vdd", "vss": "vss"}
        return f"x{name} {' '.join(nets[port] for port in names)} {cell.name}"

    instances = []
    for stage in range(stages):
        instances.append(instance(f"stage{stage}", f"n{stage}", f"n{stage + 1}"))
        instances += [instance(f"load{stage}_{copy}", f"n{stage + 1}", f"open{stage}_{copy}") for copy in range(3)]
    ramp, width = 0.2 * NANO / (UPPER - LOWER), 5 * NANO
    text = render("fo4.sp.j2", corner, netlist, cell=cell.name, instances=instances, delay=DELAY, ramp=ramp,
                  width=width, step=ramp / 10, stop=DELAY + 2 * (ramp + width), measured=measured)
    deck = prepare(folder, text)
    run_deck(deck)
    wave = waveform.read_wrdata(folder / "chain", [f"v(n{measured})", f"v(n{measured + 1})"])
    t, before, after = wave["time"], wave[f"v(n{measured})"], wave[f"v(n{measured + 1})"]
    middle = DELAY + ramp + width
    # the measured stage's input rises in the first half when an even number of stages precede it
    first = "fall" if measured % 2 else "rise"
    second = {"rise": "fall", "fall": "rise"}[first]
    return {
        f"cell_{second}": waveform.delay(t, before, after, corner.vdd, first, second, DELAY, middle, MIDDLE),
        f"cell_{first}": waveform.delay(t, before, after, corner.vdd, second, first, middle, t[-1], MIDDLE),
    }


def prepare(folder, text):
    """A clean run folder holding the deck and an ngspice start-up file that loads the kit's OSDI models."""
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.iterdir():
        if old.is_file():
            old.unlink()
    osdi = sorted((Path(os.environ["PDK_ROOT"]) / OSDI).glob("*.osdi"))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi '{path}'\n" for path in osdi))
    (folder / "deck.sp").write_text(text)
    return folder / "deck.sp"


def area(lef, cell):
    match = re.search(rf"MACRO {re.escape(cell)}\b.*?SIZE ([\d.]+) BY ([\d.]+) ;", Path(lef).read_text(), re.S)
    if not match:
        raise CharError(f"{lef} gives no SIZE for {cell}")
    return round(float(match[1]) * float(match[2]), 6)


def number(value):
    return f"{value:.6g}"


def rows(table, scale):
    return ", \\\n".join(f'            "{", ".join(number(value * scale) for value in row)}"' for row in table)


def liberty_cell(cell, result, lef, entry):
    """What the Liberty template needs of one cell, in the library's units."""
    leakage = result["leakage"]
    view = {"name": cell.name, "kind": cell.kind, "footprint": cell.footprint, "area": number(area(lef, cell.name)),
            "leakage": number(sum(leakage.values()) / len(leakage) / PICO), "states": [], "arc": None}
    if "tables" not in result:
        return view
    pin, output = result["pin"], result["output"]
    view["states"] = [{"when": ("" if level else "!") + pin, "value": number(leakage[name] / PICO)}
                      for level, name in enumerate(states((pin, output)))]
    tables = {name: np.array(values) for name, values in result["tables"].items()}
    row, column = result["slews"].index(entry["slew_ns"]), result["loads"].index(entry["load_pf"])
    rise, fall = tables["rise_capacitance"], tables["fall_capacitance"]
    view["arc"] = {
        "pin": pin, "output": output, "unate": result["unate"],
        "function": functions.write(cell.functions[output], "liberty"),
        "capacitance": number((rise[row, column] + fall[row, column]) / 2 / PICO),
        "rise_capacitance": number(rise[row, column] / PICO),
        "fall_capacitance": number(fall[row, column] / PICO),
        "rise_range": f"{number(rise.min() / PICO)}, {number(rise.max() / PICO)}",
        "fall_range": f"{number(fall.min() / PICO)}, {number(fall.max() / PICO)}",
        "tables": {name: rows(tables[name], 1 / (NANO if "power" not in name else PICO))
                   for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")},
    }
    return view


def write_liberty(path, corner, cells, results, lef_folder, data):
    slews, loads = data["table"]["slew_ns"], data["table"]["load_pf"]
    text = TEMPLATES.get_template("static.lib.j2").render(
        library=path.stem, corner=corner, size=f"{len(slews)}x{len(loads)}",
        slews=", ".join(map(number, slews)), loads=", ".join(map(number, loads)),
        max_slew=number(slews[-1]), max_load=number(loads[-1]),
        cells=[liberty_cell(cell, results[cell.name], Path(lef_folder) / f"{cell.name}.lef", data["entry"]) for cell in cells])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def ngspice_runs(text):
    runs = int(text)
    if runs < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1, not {runs}")
    return runs


def arguments(description, work, argv=None):
    """The command line that both characterisers share."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--netlists", default="build/extracted", help="folder of CELL.spice from signoff extract")
    parser.add_argument("--lef", default="build/lef", help="folder of CELL.lef, for the areas")
    parser.add_argument("--work", default=work, help="run folders, one per cell and corner")
    parser.add_argument("--out", default="build/lib", help="folder for the Liberty files")
    parser.add_argument("--jobs", type=ngspice_runs, default=len(os.sched_getaffinity(0)), help="ngspice runs at once")
    return parser.parse_args(argv)


def check_tools():
    if "PDK_ROOT" not in os.environ:
        raise CharError("PDK_ROOT is not set")
    if shutil.which("ngspice") is None:
        raise CharError("ngspice is not on PATH")


def main(argv=None):
    args = arguments(__doc__, "build/char", argv)
    start = time.monotonic()
    work = Path(args.work)
    (work / "summary.json").unlink(missing_ok=True)
    try:
        check_tools()
        cells = static_cells()
        data, found = settings(), corners()
        jobs = {}
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            for corner in found:
                for cell in cells:
                    netlist = Path(args.netlists) / f"{cell.name}.spice"
                    if not netlist.is_file():
                        raise CharError(f"{netlist} is missing: run signoff extract first")
                    jobs[cell.name, corner.name] = pool.submit(characterise, cell, corner, netlist,
                                                               work / cell.name / corner.name, data)
                    arc = sense(cell)
                    if corner.process == "tt" and arc and arc[2] == "negative_unate":
                        jobs[cell.name, corner.name, "fo4"] = pool.submit(fo4_chain, cell, corner, netlist,
                                                                          work / cell.name / f"{corner.name}_fo4")
            results = {key: job.result() for key, job in jobs.items()}

        summary = {"corners": {}, "seconds": 0.0}
        for corner in found:
            by_cell = {cell.name: results[cell.name, corner.name] for cell in cells}
            write_liberty(Path(args.out) / f"kahv_{corner.name}.lib", corner, cells, by_cell, args.lef, data)
            summary["corners"][corner.name] = {
                "cells": by_cell,
                "fo4": {cell.name: results[cell.name, corner.name, "fo4"] for cell in cells
                        if (cell.name, corner.name, "fo4") in results},
            }
    except (CharError, MeasureError, functions.FunctionError, OSError, KeyError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1

    finish(summary, found, cells, work, start, args.jobs, "char")
    return 0


def finish(summary, found, cells, work, start, jobs, step):
    """Print each run's time and the step's, and keep the summary."""
    for corner in found:
        by_cell = summary["corners"][corner.name]["cells"]
        for cell in cells:
            result = by_cell[cell.name]
            if result["points"]:
                print(f"time {step} {cell.name} {corner.name}: {result['seconds']:.1f} s for {result['points']} points, "
                      f"{result['seconds'] / result['points']:.3f} s a point")
    summary["seconds"] = time.monotonic() - start
    (work / "summary.json").write_text(json.dumps(summary, indent=1))
    print(f"time {step}: {summary['seconds']:.1f} s with {jobs} ngspice runs at once")


if __name__ == "__main__":
    sys.exit(main())
