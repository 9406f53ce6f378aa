#!/usr/bin/env python3
"""Characterise the power-clocked cells on the netlists of signoff extract and write their Liberty files."""

import itertools
import math
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from char import characterise, functions, waveform  # noqa: E402
from char.characterise import NANO, PICO, CharError, number, rows  # noqa: E402
from char.waveform import MeasureError  # noqa: E402
from rules import table as rule_table  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SETTINGS = ROOT / "char" / "power_clocked.toml"
KINDS = ("pfal",)
OUTPUTS = ("Y", "Y_N")
NODES = {"Y": "y", "Y_N": "yn"}
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
EDGES = ROOT / "char" / "constraints.toml"
# timing type of each constraint group and the edge of the data rail that it holds
CONSTRAINTS = (("setup_rising", "rise_constraint"), ("hold_rising", "fall_constraint"), ("hold_falling", "rise_constraint"))
# a share of PC's ramp moves toward the unsafe side of a constraint with this sign
UNSAFE_SIGN = {"setup_rising": 1.0, "hold_rising": -1.0, "hold_falling": -1.0}
# ngspice substitutes $&stop with six digits, so every run goes a little past its last window
STOP_MARGIN = 0.02


@dataclass
class Thresholds:
    lower: float
    upper: float
    delay: float


@dataclass
class Case:
    """One instance of the cell in the deck: the measured pair after a cycle of data that gives the opposite output."""
    name: str
    values: dict
    before: dict
    output: str

    @property
    def other(self):
        return OUTPUTS[1 - OUTPUTS.index(self.output)]


@dataclass
class Point:
    slew: float
    load: float
    capacitance: float
    quarter: float
    edge: float
    step: float

    @property
    def switch(self):
        return 4.5 * self.quarter

    @property
    def back(self):
        return 8.5 * self.quarter

    @property
    def clear(self):
        return 10 * self.quarter

    @property
    def end(self):
        return 13 * self.quarter

    @property
    def stop(self):
        return self.end + STOP_MARGIN * self.quarter


def highest_zero(worst, margin):
    """The highest level read as 0 on a power-clocked output, rounded up to 10 mV."""
    return math.ceil(round((worst + margin) * 100, 6)) / 100


def settings(path=SETTINGS, corners=None, margin=None):
    data = tomllib.loads(Path(path).read_text())
    slews, loads = data["table"]["slew_ns"], data["table"]["load_pf"]
    for name, index in (("slew_ns", slews), ("load_pf", loads)):
        if len(index) < 2 or index[0] <= 0 or any(b <= a for a, b in zip(index, index[1:])):
            raise CharError(f"{path}: table.{name} must be positive and increasing")
        if data["entry"][name] not in index:
            raise CharError(f"{path}: entry.{name} {data['entry'][name]} is not an index point")

    given = data["thresholds"]
    shares = Thresholds(given["slew_lower_pct"] / 100, given["slew_upper_pct"] / 100, given["delay_pct"] / 100)
    if not 0 < shares.lower < shares.delay < shares.upper < 1:
        raise CharError(f"{path}: the thresholds must rise from slew_lower_pct through delay_pct to slew_upper_pct")
    if margin is None:
        margin = rule_table.load()["levels.residual_margin"]
    zero = highest_zero(data["residual"]["worst_v"], margin)
    for corner in corners or characterise.corners():
        if shares.lower * corner.vdd <= zero:
            raise CharError(f"{path}: {given['slew_lower_pct']}% of {corner.vdd} V at {corner.name} is not above "
                            f"the highest 0 of {zero:.2f} V")

    given = data["constraints"]
    rails = given["rail_slew_ns"]
    if len(rails) < 2 or rails[0] <= 0 or any(b <= a for a, b in zip(rails, rails[1:])):
        raise CharError(f"{path}: constraints.rail_slew_ns must be positive and increasing")
    points = [tuple(point) for point in given["points"]]
    expected = [(clock, rail) for clock in (slews[0], slews[-1]) for rail in (rails[0], clock)]
    if sorted(points) != sorted(expected):
        raise CharError(f"{path}: constraints.points must be the fastest and slowest PC, each with the fastest rail "
                        "and a rail as slow as PC")
    slow = tuple(given["slow_rail"])
    if slow[0] not in slews or slow[1] not in rails or slow[1] <= slow[0]:
        raise CharError(f"{path}: constraints.slow_rail must be an entry whose rail is slower than PC")
    if tuple(given["cases_point"]) not in points:
        raise CharError(f"{path}: constraints.cases_point must be one of the points")
    if given["halvings"] < 1 or given["steps_per_quarter"] < 10 or not 0 < given["edge_share"] < 0.5:
        raise CharError(f"{path}: constraints.halvings must be at least 1, steps_per_quarter at least 10 and "
                        "edge_share in (0, 0.5)")
    for name in ("loads_pf", "c1_loads_pf", "c2_loads_pf"):
        if not given[name] or any(load not in given["loads_pf"] for load in given[name]):
            raise CharError(f"{path}: constraints.{name} must name loads of constraints.loads_pf")
    given["points"], given["slow_rail"], given["cases_point"] = points, slow, tuple(given["cases_point"])

    bench = data["bench"]
    if not 0 < bench["data_edge_share"] < 0.5 or bench["steps_per_quarter"] < 10:
        raise CharError(f"{path}: bench.data_edge_share lies in (0, 0.5) and bench.steps_per_quarter is at least 10")
    data["shares"], data["highest_zero"] = shares, zero
    return data


def constraint_value(kind, share, clock, rail, shares):
    """A Liberty setup or hold in ns, between the delay-threshold crossings, of a rail whose edge sits at a share
    of PC's ramp: where a rising rail completes after PC starts to rise (setup_rising), where a falling rail
    starts after PC starts to rise (hold_rising), or where the next rising rail starts after PC starts to fall
    (hold_falling). clock and rail are transitions between the slew thresholds, in ns."""
    span, d = shares.upper - shares.lower, shares.delay
    ramp, edge = clock / span, rail / span
    if kind == "setup_rising":
        return (d - share) * ramp + (1 - d) * edge
    if kind == "hold_rising":
        return (share - d) * ramp + (1 - d) * edge
    if kind == "hold_falling":
        return (share - (1 - d)) * ramp + d * edge
    raise CharError(f"unknown constraint {kind}")


def constraint_share(kind, value, clock, rail, shares):
    """The share of PC's ramp at which a rail sits for a Liberty value: the inverse of constraint_value."""
    span, d = shares.upper - shares.lower, shares.delay
    ramp, edge = clock / span, rail / span
    if kind == "setup_rising":
        return d - (value - (1 - d) * edge) / ramp
    if kind == "hold_rising":
        return (value - (1 - d) * edge) / ramp + d
    if kind == "hold_falling":
        return (value - d * edge) / ramp + 1 - d
    raise CharError(f"unknown constraint {kind}")


def worst_edge(kind, edges):
    """The safest of several edges: the earliest completion of a rising rail, the latest start of the others."""
    if not edges:
        raise CharError(f"no {kind} edge to take the worst of")
    return min(edges) if UNSAFE_SIGN[kind] > 0 else max(edges)


def read_edge_rows(path=EDGES):
    """The rows of the generated edge file, each checked."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{path} is missing: run make constraints")
    try:
        rows = tomllib.loads(path.read_text()).get("edge", [])
    except tomllib.TOMLDecodeError as error:
        raise CharError(f"{path}: {error}") from None
    fields = {"cell": str, "corner": str, "constraint": str, "pc_slew_ns": float, "rail_slew_ns": float,
              "share": float, "fails": float, "by": str}
    checked = []
    for row in rows:
        if sorted(row) != sorted(fields):
            raise CharError(f"{path}: an edge row has the keys {', '.join(sorted(row))}")
        if any(kind is float and isinstance(row[key], (str, bool)) for key, kind in fields.items()):
            raise CharError(f"{path}: an edge row has a text where a number belongs")
        checked.append({key: kind(row[key]) for key, kind in fields.items()})
        if checked[-1]["constraint"] not in UNSAFE_SIGN or not math.isfinite(checked[-1]["share"]):
            raise CharError(f"{path}: {checked[-1]['constraint']} is no constraint with a finite share")
    return checked


def read_edges(path=EDGES):
    """{(cell, corner, constraint, (PC, rail)): edge share} from the generated edge file."""
    found = {}
    for row in read_edge_rows(path):
        key = (row["cell"], row["corner"], row["constraint"], (row["pc_slew_ns"], row["rail_slew_ns"]))
        if key in found:
            raise CharError(f"{path}: {key} is given twice")
        found[key] = row["share"]
    return found


def edge_at(edges, cell, corner, kind, clock, rail, points):
    """The edge at any table entry. Between the bisected points it is linear in PC's transition and, at one PC
    transition, in the rail's, from the fastest rail to a rail as slow as PC. A rail slower than PC takes the
    worst edge of the four points."""
    def at(point):
        key = (cell, corner, kind, point)
        if key not in edges:
            raise CharError(f"no {kind} edge of {cell} at {corner}, {point[0]:g} and {point[1]:g} ns: run make constraints")
        return edges[key]

    if rail > clock:
        return worst_edge(kind, [at(point) for point in points])
    fast, slow = sorted({clock for clock, _ in points})
    fastest = min(rail for _, rail in points)
    along = (clock - fast) / (slow - fast)
    quick = at((fast, fastest)) + along * (at((slow, fastest)) - at((fast, fastest)))
    even = at((fast, fast)) + along * (at((slow, slow)) - at((fast, fast)))
    return quick + (rail - fastest) / (clock - fastest) * (even - quick)


def constraint_tables(data, edges, cell, corner, margin):
    """{constraint: ns array} of one cell at one corner, PC's transition down the rows and the rail's across,
    from the bisected edges moved by the margin toward the safe side."""
    given = data["constraints"]
    found = {}
    for kind, _ in CONSTRAINTS:
        grid = np.zeros((len(data["table"]["slew_ns"]), len(given["rail_slew_ns"])))
        for row, clock in enumerate(data["table"]["slew_ns"]):
            for column, rail in enumerate(given["rail_slew_ns"]):
                edge = edge_at(edges, cell, corner, kind, clock, rail, given["points"]) - UNSAFE_SIGN[kind] * margin
                grid[row, column] = constraint_value(kind, edge, clock, rail, data["shares"])
        found[kind] = grid
    return found


def power_clocked_cells(table=functions.TABLE):
    return [cell for cell in functions.read(table).values() if cell.kind in KINDS]


def data_pins(cell):
    """The true-rail inputs, in table order."""
    return [pin for pin in cell.inputs if pin != functions.CLOCK and not pin.endswith(functions.COMPLEMENT)]


def label(values):
    return "".join(f"{pin.lower()}{value}" for pin, value in values.items())


def legal_values(cell):
    pins = data_pins(cell)
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def cases(cell):
    """Every legal pair after every legal pair that drives the other output high."""
    every = legal_values(cell)
    found = []
    for values in every:
        high = functions.evaluate(cell.functions["Y"], values)
        for before in every:
            if functions.evaluate(cell.functions["Y"], before) != high:
                found.append(Case(f"{label(values)}_after_{label(before)}", values, before, "Y" if high else "Y_N"))
    return found


def rail(before, after):
    return {(0, 0): "rail_low", (1, 1): "rail_held", (0, 1): "rail_rise", (1, 0): "rail_fall"}[before, after]


def level(pin, values):
    """A rail's level for the true-rail values."""
    if pin.endswith(functions.COMPLEMENT):
        return 1 - values[pin[:-len(functions.COMPLEMENT)]]
    return values[pin]


def wiring(cell, name, ports, before, after):
    """The nets of one instance in port order, and the zero-volt sources that measure the current of each input and VDD."""
    nets, ammeters = [], []
    for port in ports:
        pin = port.upper()
        if pin in OUTPUTS:
            nets.append(f"{NODES[pin]}_{name}")
        elif pin == "VSS":
            nets.append("vss")
        elif pin == "VDD":
            nets.append(f"vdd_{name}")
            ammeters.append(f"vvdd_{name} vdd vdd_{name} 0")
        elif pin == functions.CLOCK:
            nets.append(f"pc_{name}")
            ammeters.append(f"vpc_{name} pc pc_{name} 0")
        elif pin in cell.inputs:
            nets.append(f"{pin.lower()}_{name}")
            ammeters.append(f"v{pin.lower()}_{name} {rail(level(pin, before), level(pin, after))} {pin.lower()}_{name} 0")
        else:
            raise CharError(f"{cell.name}: port {port} is no pin of the function table")
    return nets, ammeters


def leaking(cell, found):
    """For each legal pair, an instance that holds it through the first cycle, with its power from every source."""
    view = []
    for values in legal_values(cell):
        case = next(case for case in found if case.before == values)
        terms = [f"v(pc)*i(vpc_{case.name})", f"v(vdd)*i(vvdd_{case.name})"]
        terms += [f"v({rail(level(pin, case.before), level(pin, case.values))})*i(v{pin.lower()}_{case.name})"
                  for pin in cell.inputs if pin != functions.CLOCK]
        view.append({"name": case.name, "values": values, "power": " + ".join(terms),
                     "high": f"{NODES[case.other]}_{case.name}", "low": f"{NODES[case.output]}_{case.name}"})
    return view


def points(data, slews=None, loads=None):
    """One transient per (slew, load): PC's full ramp from its 60 to 90% slew, which is also each quarter."""
    shares, bench = data["shares"], data["bench"]
    result = []
    for slew in slews or data["table"]["slew_ns"]:
        for load in loads or data["table"]["load_pf"]:
            quarter = slew * NANO / (shares.upper - shares.lower)
            result.append(Point(slew, load, load * PICO, quarter, bench["data_edge_share"] * quarter,
                                quarter / bench["steps_per_quarter"]))
    return result


def vectors(cell, found):
    names = ["v(pc)"]
    for case in found:
        names += [f"v(y_{case.name})", f"v(yn_{case.name})", f"i(vpc_{case.name})"]
        names += [f"i(v{pin.lower()}_{case.name})" for pin in cell.inputs if pin != functions.CLOCK]
    return names


def write_deck(cell, corner, netlist, folder, sweep):
    found = cases(cell)
    ports = characterise.ports(netlist, cell.name)
    view = []
    for case in found:
        nets, ammeters = wiring(cell, case.name, ports, case.before, case.values)
        given = " ".join(f"{pin}={value}" for pin, value in case.values.items())
        before = " ".join(f"{pin}={value}" for pin, value in case.before.items())
        view.append({"name": case.name, "nets": nets, "ammeters": ammeters,
                     "about": f"{given} after {before}: {case.output} rises and falls"})
    text = characterise.render("pc.sp.j2", corner, netlist, cell=cell.name, cases=view, leaking=leaking(cell, found),
                               points=sweep, vectors=vectors(cell, found))
    return characterise.prepare(folder, text)


def measure_case(wave, case, cell, point, peak, shares, zero):
    """Delays, transitions, energy and charges of one instance at one table point, in SI units.

    The measured cycle rises from 5 to 6 quarters, holds to 7, falls to 8 and waits to 9 with its pair
    held. The output that the pair makes 1 must pass the upper slew threshold before PC's rise ends,
    which is what sets the short end of the table, and the other must stay at or below the highest 0.
    The energy is taken over the last cycle, 9 to 13 quarters, whose rails fall from PC's peak.
    """
    t, pc = wave["time"], wave["v(pc)"]
    high, low = wave[f"v({NODES[case.output]}_{case.name})"], wave[f"v({NODES[case.other]}_{case.name})"]
    quarter = point.quarter
    wait, rise, hold, fall, done = (count * quarter for count in (4, 5, 6, 7, 9))
    figures = {
        "cell_rise": waveform.delay(t, pc, high, peak, "rise", "rise", rise, fall, shares.delay),
        "rise_transition": waveform.transition(t, high, peak, "rise", rise, hold, shares.lower, shares.upper),
        "cell_fall": waveform.delay(t, pc, high, peak, "fall", "fall", fall, done, shares.delay),
        "fall_transition": waveform.transition(t, high, peak, "fall", fall, done, shares.lower, shares.upper),
    }
    during = (t >= rise) & (t <= done)
    if (worst := float(low[during].max())) > zero:
        raise MeasureError(f"{case.other} of {case.name} reached {worst:.4g} V, above the highest 0 of {zero:.4g} V")

    # energy of the four-phase cycle and PC's own charge in the measured one
    current = wave[f"i(vpc_{case.name})"]
    figures["rise_power"] = waveform.integral(t, pc * current, done, done + 2 * quarter)
    figures["fall_power"] = waveform.integral(t, pc * current, done + 2 * quarter, point.end)
    outputs = [wave[f"v({node}_{case.name})"] for node in NODES.values()]
    charged = sum(float(np.interp(fall, t, out) - np.interp(rise, t, out)) for out in outputs) * point.capacitance
    returned = sum(float(np.interp(fall, t, out) - np.interp(done, t, out)) for out in outputs) * point.capacitance
    figures["pc_rise_capacitance"] = (waveform.integral(t, current, rise, fall) - charged) / peak
    figures["pc_fall_capacitance"] = (-waveform.integral(t, current, fall, done) - returned) / peak

    # data pins, while the pair turns over with PC low
    for pin in cell.inputs:
        if pin == functions.CLOCK:
            continue
        before, after = level(pin, case.before), level(pin, case.values)
        if before != after:
            charge = waveform.integral(t, wave[f"i(v{pin.lower()}_{case.name})"], wait, rise)
            edge = "rise" if after else "fall"
            figures[f"{pin}_{edge}_capacitance"] = (charge if after else -charge) / peak
    return figures


def worst(values, key):
    """The entry with the greatest key; the first such entry on a tie."""
    if not values:
        raise CharError("nothing to take the worst of")
    return max(values, key=key)


def combine(cell, measured):
    """The figures of the Liberty file at one point, from every instance's figures there.

    Delays and transitions are the greatest over the instances that switch that output. The energy is
    that of the instance with the greatest energy per cycle, and each capacitance the greatest.
    """
    found = {}
    for output in OUTPUTS:
        switching = [figures for case, figures in measured if case.output == output]
        for name in TABLES:
            found[f"{output}_{name}"] = worst([figures[name] for figures in switching], float)
    energetic = worst([figures for _, figures in measured], lambda figures: figures["rise_power"] + figures["fall_power"])
    found["rise_power"], found["fall_power"] = energetic["rise_power"], energetic["fall_power"]
    for name in ("pc_rise_capacitance", "pc_fall_capacitance"):
        found[name] = worst([figures[name] for _, figures in measured], float)
    for pin in cell.inputs:
        if pin == functions.CLOCK:
            continue
        for edge in ("rise", "fall"):
            key = f"{pin}_{edge}_capacitance"
            found[key] = worst([figures[key] for _, figures in measured if key in figures], float)
    return found


def characterise_cell(cell, corner, netlist, folder, data, slews=None, loads=None):
    """All figures of one power-clocked cell at one corner, from one ngspice run, in SI units."""
    sweep = points(data, slews, loads)
    deck = write_deck(cell, corner, netlist, folder, sweep)
    text, seconds = characterise.run_deck(deck)
    return {**collect(cell, corner, folder, data, sweep, text), "seconds": seconds}


def collect(cell, corner, folder, data, sweep, text):
    """The figures of one run, from its ngspice log and the waveform of each table point."""
    characterise.check_log(text, folder / "deck.sp")
    found = cases(cell)
    view = leaking(cell, found)
    printed = characterise.leakage(text, [f"{state['name']}_pc{clock}" for state in view for clock in (0, 1)])
    leakage = [{"values": state["values"], "clock": clock, "watts": printed[f"{state['name']}_pc{clock}"]}
               for state in view for clock in (0, 1)]

    slews, loads = sorted({p.slew for p in sweep}), sorted({p.load for p in sweep})
    tables, per_case = {}, {}
    names = vectors(cell, found)
    for index, point in enumerate(sweep):
        try:
            wave = waveform.read_wrdata(folder / f"point_{index}", names)
            measured = [(case, measure_case(wave, case, cell, point, corner.vdd, data["shares"], data["highest_zero"]))
                        for case in found]
            figures = combine(cell, measured)
        except (MeasureError, CharError) as error:
            raise CharError(f"{cell.name} at {corner.name}, slew {point.slew} ns, load {point.load} pF: {error}") from None
        row, column = slews.index(point.slew), loads.index(point.load)
        for name, value in figures.items():
            tables.setdefault(name, np.full((len(slews), len(loads)), np.nan))[row, column] = value
        for case, values in measured:
            for name in TABLES:
                table = per_case.setdefault(case.name, {}).setdefault(name, np.full((len(slews), len(loads)), np.nan))
                table[row, column] = values[name]
    return {"cell": cell.name, "corner": corner.name, "points": len(sweep), "leakage": leakage,
            "slews": slews, "loads": loads, "tables": {name: table.tolist() for name, table in tables.items()},
            "cases": {name: {kind: table.tolist() for kind, table in kinds.items()} for name, kinds in per_case.items()}}


def when(cell, values, clock):
    levels = {pin: level(pin, values) for pin in cell.inputs if pin != functions.CLOCK}
    levels[functions.CLOCK] = clock
    return "&".join(("" if levels[pin] else "!") + pin for pin in cell.inputs)


def liberty_cell(cell, result, lef, entry, constraints=None):
    """What the Liberty template needs of one power-clocked cell, in the library's units."""
    tables = {name: np.array(values) for name, values in result["tables"].items()}
    row, column = result["slews"].index(entry["slew_ns"]), result["loads"].index(entry["load_pf"])
    watts = [state["watts"] for state in result["leakage"]]

    def capacitance(rise, fall):
        return {"capacitance": number((rise[row, column] + fall[row, column]) / 2 / PICO),
                "rise_capacitance": number(rise[row, column] / PICO), "fall_capacitance": number(fall[row, column] / PICO),
                "rise_range": f"{number(rise.min() / PICO)}, {number(rise.max() / PICO)}",
                "fall_range": f"{number(fall.min() / PICO)}, {number(fall.max() / PICO)}"}

    checks = [{"type": kind, "table": table, "values": rows(constraints[kind], 1)} for kind, table in CONSTRAINTS] if constraints else []
    inputs = []
    for pin in cell.inputs:
        if pin == functions.CLOCK:
            continue
        inputs.append({"name": pin, **capacitance(tables[f"{pin}_rise_capacitance"], tables[f"{pin}_fall_capacitance"]),
                       "constraints": checks})
    outputs = [{"name": output, "function": "IQ" if output == "Y" else "IQN",
                "tables": {name: rows(tables[f"{output}_{name}"], 1 / NANO) for name in TABLES}} for output in OUTPUTS]
    return {
        "name": cell.name, "footprint": cell.footprint, "area": number(characterise.area(lef, cell.name)),
        "leakage": number(sum(watts) / len(watts) / PICO),
        "states": [{"when": when(cell, state["values"], state["clock"]), "value": number(state["watts"] / PICO)}
                   for state in result["leakage"]],
        "next_state": functions.write(cell.functions["Y"], "liberty"),
        "inputs": inputs,
        "clock": {"name": functions.CLOCK,
                  **capacitance(tables["pc_rise_capacitance"], tables["pc_fall_capacitance"]),
                  "rise_power": rows(tables["rise_power"], 1 / PICO), "fall_power": rows(tables["fall_power"], 1 / PICO)},
        "outputs": outputs,
    }


def write_liberty(path, corner, cells, results, lef_folder, data, edges, margin):
    slews, loads = data["table"]["slew_ns"], data["table"]["load_pf"]
    given = data["constraints"]
    rails, shares = given["rail_slew_ns"], data["shares"]
    text = characterise.TEMPLATES.get_template("pc.lib.j2").render(
        library=path.stem, corner=corner, size=f"{len(slews)}x{len(loads)}",
        slews=", ".join(map(number, slews)), loads=", ".join(map(number, loads)),
        constraint_size=f"{len(slews)}x{len(rails)}", rails=", ".join(map(number, rails)),
        points="; ".join(f"{number(clock)} and {number(rail)} ns" for clock, rail in given["points"]),
        margin=round(100 * margin), loads_ff=", ".join(number(load * 1e3) for load in given["loads_pf"]),
        first_slew=number(slews[0]), max_slew=number(slews[-1]), max_load=number(loads[-1]), entry=data["entry"],
        lower=round(100 * shares.lower), upper=round(100 * shares.upper), delay=round(100 * shares.delay),
        zero=f"{data['highest_zero']:.2f}", residual=f"{data['residual']['worst_v']:.3f}",
        cells=[liberty_cell(cell, results[cell.name], Path(lef_folder) / f"{cell.name}.lef", data["entry"],
                            constraint_tables(data, edges, cell.name, corner.name, margin)) for cell in cells])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def main(argv=None):
    args = characterise.arguments(__doc__, "build/char_pc", argv)
    start = time.monotonic()
    work = Path(args.work)
    (work / "summary.json").unlink(missing_ok=True)
    try:
        characterise.check_tools()
        cells, found = power_clocked_cells(), characterise.corners()
        data = settings(corners=found)
        edges, margin = read_edges(), rule_table.load()["pc.constraint_margin"]
        jobs = {}
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            # the cells with the most instances first, so that a small pool ends with the short runs
            for cell in sorted(cells, key=lambda cell: -len(cases(cell))):
                for corner in found:
                    netlist = Path(args.netlists) / f"{cell.name}.spice"
                    if not netlist.is_file():
                        raise CharError(f"{netlist} is missing: run signoff extract first")
                    jobs[cell.name, corner.name] = pool.submit(characterise_cell, cell, corner, netlist,
                                                               work / cell.name / corner.name, data)
            results = {key: job.result() for key, job in jobs.items()}

        summary = {"corners": {}, "highest_zero": data["highest_zero"], "seconds": 0.0}
        for corner in found:
            by_cell = {cell.name: results[cell.name, corner.name] for cell in cells}
            write_liberty(Path(args.out) / f"kahv_pc_{corner.name}.lib", corner, cells, by_cell, args.lef, data, edges, margin)
            summary["corners"][corner.name] = {"cells": by_cell}
    except (CharError, MeasureError, functions.FunctionError, rule_table.RuleError, OSError, KeyError) as error:
        print(f"power_clocked: {error}", file=sys.stderr)
        return 1

    characterise.finish(summary, found, cells, work, start, args.jobs, "char_pc")
    return 0


if __name__ == "__main__":
    sys.exit(main())
