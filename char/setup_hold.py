#!/usr/bin/env python3
"""Setup and hold of the power-clocked cells under the disturbance rule: the bisections behind the Liberty
constraints (make constraints) and the check runs of sign-off's setup and hold benches."""

import argparse
import itertools
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from char import characterise, functions, liberty, waveform  # noqa: E402
from char import power_clocked as pc  # noqa: E402
from char.characterise import NANO, PICO, CharError  # noqa: E402
from char.waveform import MeasureError  # noqa: E402
from rules import table as rule_table  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
KINDS = tuple(kind for kind, _ in pc.CONSTRAINTS)
# The bisection's safe end is the four-phase discipline's bound, which is also the settled rail of the
# energy rule. Its unsafe end is a share of PC's ramp plus a multiple of the rail's ramp over PC's.
SAFE = {"setup_rising": 0.0, "hold_rising": 1.0, "hold_falling": 1.0}
UNSAFE = {"setup_rising": (1.0, 0.0), "hold_rising": (0.0, 0.0), "hold_falling": (0.0, -1.0)}
STOP_MARGIN = 0.02


# settings

@dataclass(frozen=True)
class Rules:
    """The limits of the disturbance rule, from the rule table and the power-clocked settings."""
    energy: float
    margin: float
    zero: float
    lowest_one: float
    span: float

    @property
    def tight(self):
        # an edge may move by the margin either way before a check fails
        return 2 * self.margin


def rules(data=None, table=None):
    data = data or pc.settings()
    table = table or rule_table.load()
    shares = data["shares"]
    found = Rules(table["pc.disturb_energy_pct"] / 100, table["pc.constraint_margin"], data["highest_zero"],
                  shares.upper, shares.upper - shares.lower)
    if not 0 < found.energy < 1 or not 0 < found.margin < 0.5:
        raise CharError("pc.disturb_energy_pct must lie in (0, 100) and pc.constraint_margin in (0, 0.5)")
    return found


# instances

@dataclass(frozen=True)
class Case:
    """One instance: its tested rail, the output that rail drives high, the other pairs it holds, its load."""
    name: str
    pin: str
    partner: str
    drives: str
    held: tuple
    load: float

    @property
    def other(self):
        return "Y_N" if self.drives == "Y" else "Y"


def cases(cell, loads):
    """An instance for every data rail and load, with the other pairs held where the tested rail alone decides."""
    pins = pc.data_pins(cell)
    found = []
    for pin in pins:
        others = [other for other in pins if other != pin]
        for values in itertools.product((1, 0), repeat=len(others)):
            held = dict(zip(others, values))
            high = functions.evaluate(cell.functions["Y"], {pin: 1, **held})
            if high != functions.evaluate(cell.functions["Y"], {pin: 0, **held}):
                break
        else:
            raise CharError(f"{cell.name}: Y does not depend on {pin}")
        for tested, level in ((pin, 1), (pin + functions.COMPLEMENT, 0)):
            partner = pin + functions.COMPLEMENT if level else pin
            drives = "Y" if functions.evaluate(cell.functions["Y"], {pin: level, **held}) else "Y_N"
            rails = tuple(sorted((name, value) for other, bit in held.items()
                                 for name, value in ((other, bit), (other + functions.COMPLEMENT, 1 - bit))))
            for load in loads:
                found.append(Case(f"{tested.lower().replace('_', '')}_{load * 1e3:g}f", tested, partner, drives, rails, load * PICO))
    return found


def prefix(cell_name):
    return cell_name.removeprefix("kahv_pfal_").removesuffix("_1")


# runs

@dataclass(frozen=True)
class Point:
    clock: float
    rail: float
    quarter: float
    ramp: float

    @property
    def label(self):
        return f"{self.clock:g}/{self.rail:g}"

    @property
    def start(self):
        # a rail slower than three quarters starts before PC's first rise when it is settled
        return max(0.0, self.ramp - 3 * self.quarter)

    @property
    def measured(self):
        return self.start + 4 * self.quarter

    @property
    def window(self):
        """From the start of the wait before the measured rise, or of a settled rail slower than PC, through
        the end of the measured wait, or of the latest edge a tested rail can make."""
        extra = max(0.0, self.ramp - self.quarter)
        return self.measured - self.quarter - extra, self.measured + 4 * self.quarter + extra

    @property
    def stop(self):
        return self.window[1] + STOP_MARGIN * self.quarter


def point(clock, rail, rules_):
    return Point(clock, rail, clock * NANO / rules_.span, rail * NANO / rules_.span)


@dataclass(frozen=True)
class Run:
    kind: str
    point: Point
    share: float
    role: str


def settled_run(run):
    return Run(run.kind, run.point, SAFE[run.kind], "settled")


def shapes(run, level, edge_share):
    """Times and levels of PC, the tested rail and its partner for one run.

    PC runs two cycles of four quarters from the point's start and then stays at 0 V. The tested rail's
    edges in the measured cycle last the rail's ramp, and every other edge a twentieth of a quarter. The
    first cycle carries the opposite data, so the measured cycle follows a cycle that left the other output's
    residual behind. For hold_falling the partner carries the measured cycle's data.
    """
    p, kind, share = run.point, run.kind, run.share
    q, ramp, edge, start, m = p.quarter, p.ramp, edge_share * p.quarter, p.start, p.measured
    clock = [(0, 0), (start, 0), (start + q, level), (start + 2 * q, level), (start + 3 * q, 0),
             (m, 0), (m + q, level), (m + 2 * q, level), (m + 3 * q, 0)]
    before = [(0, level), (start + q, level), (start + q + edge, 0)]
    if kind == "setup_rising":
        complete = m + share * q
        falls = max(m + q, complete + edge)
        tested = [(0, 0), (complete - ramp, 0), (complete, level), (falls, level), (falls + ramp, 0)]
        partner = before
    elif kind == "hold_rising":
        rises = m - ramp
        falls = m + share * q
        if falls < m:
            raise CharError(f"hold_rising at share {share:g} falls before its rise completes")
        tested = [(0, 0), (rises, 0), (m, level), (falls, level), (falls + ramp, 0)]
        partner = before
    elif kind == "hold_falling":
        rises = m + 2 * q + share * q
        if rises < m + q:
            raise CharError(f"hold_falling at share {share:g} rises before its partner starts to fall")
        tested = before + [(rises, 0), (rises + ramp, level)]
        partner = [(0, 0), (m - q / 2 - edge, 0), (m - q / 2, level), (m + q, level), (m + q + edge, 0)]
    else:
        raise CharError(f"unknown constraint {kind}")
    found = {}
    for name, shape in (("pc", clock), ("test", tested), ("partner", partner)):
        # a corner that repeats its predecessor is dropped
        shape = [corner for index, corner in enumerate(shape) if index == 0 or corner != shape[index - 1]]
        times = [when for when, _ in shape]
        if times[0] != 0 or any(b <= a for a, b in zip(times, times[1:])):
            raise CharError(f"{kind} at {p.label} ns, share {share:g}: the times of {name} do not increase")
        found[name] = shape
    return found


def pwl(shape):
    return " ".join(f"{when:.6e} {volts:.6g}" for when, volts in shape)


# deck and measurements

def probes(found, held):
    names = ["v(pc)", "v(test)", "v(partner)"] + (["v(high)"] if held else [])
    for case in found:
        names += [f"v(y_{case.name})", f"v(yn_{case.name})", f"i(vpc_{case.name})", f"i(vtest_{case.name})",
                  f"i(vpartner_{case.name})"]
        names += [f"i(vhigh_{case.name})"] if any(value for _, value in case.held) else []
    return names


def instance_lines(case, ports):
    nets, lines = [], [f"vpc_{case.name} pc pc_{case.name} 0", f"vtest_{case.name} test test_{case.name} 0",
                        f"vpartner_{case.name} partner partner_{case.name} 0"]
    held = dict(case.held)
    if any(held.values()):
        lines.append(f"vhigh_{case.name} high high_{case.name} 0")
    for port in ports:
        pin = port.upper()
        if pin == "Y":
            nets.append(f"y_{case.name}")
        elif pin == "Y_N":
            nets.append(f"yn_{case.name}")
        elif pin == functions.CLOCK:
            nets.append(f"pc_{case.name}")
        elif pin == case.pin:
            nets.append(f"test_{case.name}")
        elif pin == case.partner:
            nets.append(f"partner_{case.name}")
        elif pin in held:
            nets.append(f"high_{case.name}" if held[pin] else "vss")
        elif pin in ("VDD", "VSS"):
            nets.append(pin.lower())
        else:
            raise CharError(f"port {port} is no pin of the function table")
    return lines, nets


def write_deck(folder, cell, found, ports, runs, level, header, edge_share, steps):
    held = any(value for case in found for _, value in case.held)
    instances = []
    for case in found:
        lines, nets = instance_lines(case, ports)
        instances.append({"case": case, "lines": lines, "nets": nets})
    sequence = []
    for index, run in enumerate(runs):
        shape = shapes(run, level, edge_share)
        sequence.append({"index": index, "about": f"{run.kind} at {run.point.label} ns, share {run.share:.4f} ({run.role})",
                         "shapes": {name: pwl(points) for name, points in shape.items()},
                         "step": f"{run.point.quarter / steps:.6e}", "stop": f"{run.point.stop:.6e}"})
    text = characterise.TEMPLATES.get_template("setup_hold.sp.j2").render(
        cell=cell.name, header=header, level=level, held=held, instances=instances, runs=sequence,
        vectors=probes(found, held))
    return characterise.prepare(Path(folder), text)


@dataclass
class Outcome:
    """How one instance came through one run."""
    high: float
    low_most: float
    residual: float
    energy: float
    from_pc: float
    settled: float = math.nan
    reasons: list = field(default_factory=list)

    @property
    def rise(self):
        return self.energy / self.settled - 1

    @property
    def works(self):
        return not self.reasons


def measure(wave, case, run, level, rules_, settled=None):
    """The levels and the energy of one instance in one run, and the rules it breaks.

    The output meant to be 1 must end the hold above the lowest 1 and stay at or below the highest 0 from
    the end of the fall through the wait. The other must stay at or below the highest 0 from the start of
    the measured rise to the end of the wait. The energy from PC and every rail over the window must not
    exceed the same instance's with settled rails by more than the rule's share.
    """
    t, p = wave["time"], run.point
    m, q = p.measured, p.quarter
    names = {"Y": f"v(y_{case.name})", "Y_N": f"v(yn_{case.name})"}
    one, zero = (case.other, case.drives) if run.kind == "hold_falling" else (case.drives, case.other)
    high = float(np.interp(m + 2 * q, t, wave[names[one]]))
    low_most = window_max(t, wave[names[zero]], m, m + 4 * q)
    residual = window_max(t, wave[names[one]], m + 3 * q, m + 4 * q)
    clock = wave["v(pc)"] * wave[f"i(vpc_{case.name})"]
    power = clock + wave["v(test)"] * wave[f"i(vtest_{case.name})"] + wave["v(partner)"] * wave[f"i(vpartner_{case.name})"]
    if f"i(vhigh_{case.name})" in wave:
        power = power + wave["v(high)"] * wave[f"i(vhigh_{case.name})"]
    outcome = Outcome(high, low_most, residual, waveform.integral(t, power, *p.window), waveform.integral(t, clock, *p.window))

    if not high > rules_.lowest_one * level:
        outcome.reasons.append(f"{one} ends the hold at {high:.3f} V")
    if low_most > rules_.zero:
        outcome.reasons.append(f"{zero} reaches {low_most:.3f} V")
    if residual > rules_.zero:
        outcome.reasons.append(f"{one} keeps {residual:.3f} V in the wait")
    if settled is not None:
        if not settled > 0:
            raise MeasureError(f"{case.name}: the settled cycle draws {settled * 1e15:.3f} fJ")
        outcome.settled = settled
        if outcome.energy > (1 + rules_.energy) * settled:
            outcome.reasons.append(f"energy {100 * outcome.rise:+.1f}%")
    return outcome


def window_max(t, value, start, stop):
    inside = (t > start) & (t < stop)
    ends = np.interp([start, stop], t, value)
    return float(max(ends.max(), value[inside].max() if inside.any() else -np.inf))


def signature(run, level, edge_share):
    """Runs with the same rails simulate once: the settled rail of hold_rising is the settled rail of setup."""
    shape = shapes(run, level, edge_share)
    return run.kind == "hold_falling", run.point, tuple(pwl(shape[name]) for name in ("pc", "test", "partner"))


def simulate(folder, cell, found, ports, runs, corner, header, data, rules_, known=None):
    """Run a list of runs, with the settled run of each, in one ngspice process; {run: {case name: Outcome}},
    with the energy rule applied against the settled run of the same kind and point. known holds the settled
    energies of earlier calls by signature, so a bisection simulates its settled runs once."""
    given = data["constraints"]
    known = {} if known is None else known
    references = [settled_run(run) for run in runs]
    needed = list(runs) + [run for run in references if signature(run, corner.vdd, given["edge_share"]) not in known]
    index, order = {}, []
    for run in needed:
        key = signature(run, corner.vdd, given["edge_share"])
        if key not in index:
            index[key] = len(order)
            order.append(run)
    deck = write_deck(folder, cell, found, ports, order, corner.vdd, header, given["edge_share"], given["steps_per_quarter"])
    characterise.run_deck(deck)
    held = any(value for case in found for _, value in case.held)
    names = probes(found, held)
    waves = []
    for number, run in enumerate(order):
        wave = waveform.read_wrdata(deck.parent / f"run_{number}", names)
        if wave["time"][-1] < run.point.window[1]:
            raise MeasureError(f"run {number} ({run.kind} at {run.point.label} ns) stops at {wave['time'][-1]:.4g} s")
        waves.append(wave)

    def wave_of(run):
        return waves[index[signature(run, corner.vdd, given["edge_share"])]]

    outcomes = {}
    for run in runs:
        reference = settled_run(run)
        key = signature(reference, corner.vdd, given["edge_share"])
        if key not in known:
            known[key] = {case.name: measure(wave_of(reference), case, reference, corner.vdd, rules_).energy for case in found}
        outcomes[run] = {case.name: measure(wave_of(run), case, run, corner.vdd, rules_, known[key][case.name])
                         for case in found}
    return outcomes


def works(result):
    return all(outcome.works for outcome in result.values())


def worst_reason(result):
    """The first broken rule of the instance with the greatest energy rise among those that broke one."""
    broken = [(name, outcome) for name, outcome in result.items() if not outcome.works]
    if not broken:
        return ""
    name, outcome = max(broken, key=lambda item: item[1].rise)
    return f"{name}: {outcome.reasons[0]}"


# Liberty values

def library_values(folder, corner, cell):
    return liberty_values(Path(folder) / f"kahv_pc_{corner.name}.lib", cell.name, pc.data_pins(cell) +
                          [pin + functions.COMPLEMENT for pin in pc.data_pins(cell)])


def liberty_values(path, cell_name, pins, kinds=KINDS):
    """{kind: liberty Table} of the cell's constraints, which every data pin must carry alike."""
    library = liberty.read(path)
    cell = library.find("cell", cell_name)
    found = {}
    for pin in pins:
        groups = {group.attributes.get("timing_type"): group for group in cell.find("pin", pin).find("timing")}
        for kind in kinds:
            if kind not in groups:
                raise CharError(f"{path}: {cell_name} pin {pin} has no {kind}")
            table = liberty.table(library, groups[kind].groups[0])
            if kind in found and not np.array_equal(found[kind].values, table.values):
                raise CharError(f"{path}: {cell_name} pins differ in {kind}")
            found[kind] = table
    return found


# make constraints

def bisect(cell, corner, netlist, folder, header, data, rules_, log=print):
    """Every edge of one cell at one corner: the last share at which every instance works, after the halvings."""
    given = data["constraints"]
    found = cases(cell, given["loads_pf"])
    ports = characterise.ports(netlist, cell.name)
    searches = {}
    for pair in data["constraints"]["points"]:
        p = point(*pair, rules_)
        for kind in KINDS:
            far, per_rail = UNSAFE[kind]
            searches[kind, p] = {"safe": SAFE[kind], "unsafe": far + per_rail * p.ramp / p.quarter, "by": ""}

    # both ends: the settled rails must work and the unsafe end must not
    ends = {key: (Run(*key, search["safe"], "settled"), Run(*key, search["unsafe"], "unsafe end"))
            for key, search in searches.items()}
    known = {}
    outcomes = simulate(Path(folder) / "ends", cell, found, ports, [run for pair in ends.values() for run in pair],
                        corner, header, data, rules_, known)
    for (kind, p), (safe, unsafe) in ends.items():
        where = f"{cell.name} at {corner.name}, {kind} at {p.label} ns"
        if not works(outcomes[safe]):
            raise CharError(f"{where}: the cell fails with settled rails ({worst_reason(outcomes[safe])})")
        if works(outcomes[unsafe]):
            raise CharError(f"{where}: the cell works at the unsafe end, share {unsafe.share:g}, so no edge is bracketed")
        searches[kind, p]["by"] = worst_reason(outcomes[unsafe])

    # halvings, every search in one ngspice process each time
    for step in range(given["halvings"]):
        middles = {key: Run(*key, (search["safe"] + search["unsafe"]) / 2, f"halving {step + 1}")
                   for key, search in searches.items()}
        outcomes = simulate(Path(folder) / f"halving_{step + 1}", cell, found, ports, list(middles.values()),
                            corner, header, data, rules_, known)
        for key, run in middles.items():
            if works(outcomes[run]):
                searches[key]["safe"] = run.share
            else:
                searches[key].update(unsafe=run.share, by=worst_reason(outcomes[run]))
        log(f"{cell.name} {corner.name}: halving {step + 1} of {given['halvings']}")
    return [{"cell": cell.name, "corner": corner.name, "constraint": kind, "pc_slew_ns": p.clock, "rail_slew_ns": p.rail,
             "share": search["safe"], "fails": search["unsafe"], "by": search["by"]} for (kind, p), search in searches.items()]


def write_edges(path, rows, data):
    given = data["constraints"]
    lines = ["# Generated by char/setup_hold.py (make constraints) from the extracted netlists; do not edit.",
             "# share: the last share of PC's ramp at which every instance worked, measured where the rising rail",
             "# completes (setup_rising, from the start of PC's rise) or where the falling rail (hold_rising, from the",
             "# start of PC's rise) or the next rising rail (hold_falling, from the start of PC's fall) starts.",
             "# fails: the nearest share that did not work; by: what disturbed the cell there.",
             f"# Loads of {', '.join(f'{load:g}' for load in given['loads_pf'])} pF on each output, "
             f"{given['halvings']} halvings.",
             ""]
    for row in sorted(rows, key=lambda row: (row["cell"], row["corner"], KINDS.index(row["constraint"]),
                                             row["pc_slew_ns"], row["rail_slew_ns"])):
        lines += ["[[edge]]", f'cell = "{row["cell"]}"', f'corner = "{row["corner"]}"', f'constraint = "{row["constraint"]}"',
                  f"pc_slew_ns = {row['pc_slew_ns']:g}", f"rail_slew_ns = {row['rail_slew_ns']:g}",
                  f"share = {row['share']:.6f}", f"fails = {row['fails']:.6f}", f'by = "{row["by"]}"', ""]
    Path(path).write_text("\n".join(lines))


# sign-off's bench

def check_runs(data, rules_, values):
    """At each point the Liberty value and the value moved toward the unsafe side, then the review cases C1
    and C2, and the slow-rail entry at its Liberty values."""
    given = data["constraints"]
    runs = []
    for pair in given["points"]:
        p = point(*pair, rules_)
        for kind in KINDS:
            at = pc.constraint_share(kind, values[kind].at(*pair), *pair, data["shares"])
            runs += [Run(kind, p, at, "value"), Run(kind, p, at + pc.UNSAFE_SIGN[kind] * rules_.tight, "tight")]
    p = point(*given["cases_point"], rules_)
    runs += [Run("setup_rising", p, given["c2_share"], "C2"), Run("hold_falling", p, given["c1_share"], "C1")]
    slow = given["slow_rail"]
    p = point(*slow, rules_)
    runs += [Run(kind, p, pc.constraint_share(kind, values[kind].at(*slow), *slow, data["shares"]), "slow rail")
             for kind in KINDS]
    return runs


def check_figures(cell, found, runs, outcomes, data):
    """Each constraint works at its value and is disturbed past it at every point, C1 and C2 disturb every
    instance at their loads, and the slow-rail entry works; with one line per run."""
    name, given = prefix(cell.name), data["constraints"]
    figures, lines, by_role = {}, [], {}
    for run in runs:
        result = outcomes[run]
        by_role.setdefault((run.kind, run.role), []).append(works(result))
        rise = max(outcome.rise for outcome in result.values())
        lines.append(f"  {run.kind:13s} {run.point.label:>8s} ns  {run.role:9s} share {run.share:7.4f}  "
                     f"{'works' if works(result) else 'disturbed'}, energy at most {100 * rise:+.1f}%"
                     f"{'; ' + worst_reason(result) if not works(result) else ''}")
    for kind in KINDS:
        figures[f"{name}_{kind}_works"] = int(all(by_role[kind, "value"]))
        figures[f"{name}_{kind}_tight"] = int(not any(by_role[kind, "tight"]))
    figures[f"{name}_slow_rail_works"] = int(all(by_role[kind, "slow rail"][0] for kind in KINDS))
    for review, loads in (("C2", given["c2_loads_pf"]), ("C1", given["c1_loads_pf"])):
        run = next(run for run in runs if run.role == review)
        chosen = [case.name for case in found if round(case.load / PICO, 9) in loads]
        if not chosen:
            raise CharError(f"{cell.name}: no instance at the loads of {review}")
        figures[f"{name}_{review.lower()}_disturbed"] = int(not any(outcomes[run][case].works for case in chosen))
    return figures, lines


def check(cell, corner, netlist, folder, header, values, data, rules_):
    """The bench's figures and lines for one cell at one corner, at the Liberty values given as tables."""
    given = data["constraints"]
    found = cases(cell, given["loads_pf"])
    runs = check_runs(data, rules_, values)
    outcomes = simulate(folder, cell, found, characterise.ports(netlist, cell.name), runs, corner, header, data, rules_)
    return check_figures(cell, found, runs, outcomes, data)


def sweep(cell, corner, netlist, folder, pair, kind, shares, data, rules_):
    """Every instance's levels and energy at a list of shares of one constraint, as lines of text."""
    if not netlist.is_file():
        raise CharError(f"{netlist} is missing: run make extract first")
    found = cases(cell, data["constraints"]["loads_pf"])
    p = point(*pair, rules_)
    runs = [Run(kind, p, share, "sweep") for share in shares]
    outcomes = simulate(folder, cell, found, characterise.ports(netlist, cell.name), runs, corner,
                        own_header(corner, netlist), data, rules_)
    lines = [f"{cell.name} at {corner.name}, {kind} at {p.label} ns; energy from PC and the rails over the window, "
             "and from PC alone, in fJ"]
    for run in runs:
        lines.append(f"share {run.share:.4f}")
        for name, outcome in outcomes[run].items():
            lines.append(f"  {name:8s} 1 at {outcome.high:.3f} V, 0 up to {outcome.low_most:.3f} V, residual {outcome.residual:.3f} V, "
                         f"energy {outcome.energy * 1e15:.2f} ({100 * outcome.rise:+.1f}% on {outcome.settled * 1e15:.2f}), "
                         f"PC {outcome.from_pc * 1e15:.2f}  {'works' if outcome.works else '; '.join(outcome.reasons)}")
    return lines


def own_header(corner, netlist):
    return characterise.render("header.sp.j2", corner, netlist).splitlines()


def signoff_corner():
    """The corner that sign-off names in the environment of a command bench."""
    try:
        name = os.environ["SIGNOFF_CORNER"]
    except KeyError:
        raise CharError("SIGNOFF_CORNER is not set: sign-off runs this bench") from None
    corners = {corner.name: corner for corner in characterise.corners()}
    if name not in corners:
        raise CharError(f"sign-off names corner {name}, which the limits file does not have")
    return corners[name]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("bisect", "check", "sweep"))
    parser.add_argument("--cell", action="append", help="a power-clocked cell (default: every one)")
    parser.add_argument("--corner", action="append", help="a corner of the limits file (default: every one)")
    parser.add_argument("--netlists", default="build/extracted", help="folder of CELL.spice from signoff extract")
    parser.add_argument("--signoff", action="store_true", help="check: run as sign-off's command bench, from its environment")
    parser.add_argument("--lib", default="lib", help="check: folder of the power-clocked Liberty files")
    parser.add_argument("--work", default="build/setup_hold", help="run folders, one per cell and corner")
    parser.add_argument("--out", default=str(pc.EDGES), help="bisect: the generated edge file")
    parser.add_argument("--jobs", type=characterise.ngspice_runs, default=len(os.sched_getaffinity(0)),
                        help="ngspice runs at once")
    parser.add_argument("--point", type=float, nargs=2, metavar=("PC", "RAIL"), help="sweep: transitions in ns")
    parser.add_argument("--constraint", choices=KINDS, help="sweep: the constraint whose rail moves")
    parser.add_argument("--shares", type=float, nargs="+", help="sweep: shares of PC's ramp to run")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        characterise.check_tools()
        data = pc.settings()
        rules_ = rules(data)
        known = {cell.name: cell for cell in pc.power_clocked_cells()}
        if unknown := [name for name in args.cell or [] if name not in known]:
            raise CharError(f"unknown power-clocked cell {', '.join(unknown)}")
        cells = [known[name] for name in args.cell or known]

        if args.signoff:
            if args.mode != "check" or len(cells) != 1:
                raise CharError("--signoff runs the check of one --cell")
            corner = signoff_corner()
            netlist = Path(os.environ["SIGNOFF_NETLIST"])
            header = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {netlist}"]
            figures, lines = check(cells[0], corner, netlist, Path(os.environ["SIGNOFF_DIR"]) / "setup_hold", header,
                                   library_values(args.lib, corner, cells[0]), data, rules_)
            print(f"setup and hold of {cells[0].name} at {corner.name}")
            print("\n".join(lines))
            for name, figure in figures.items():
                print(f"{name} = {figure}")
            return 0

        if args.mode == "sweep":
            if not (args.point and args.constraint and args.shares) or len(cells) != 1 or len(args.corner or []) != 1:
                raise CharError("sweep runs one --cell at one --corner with --point, --constraint and --shares")
            corner = {corner.name: corner for corner in characterise.corners()}.get(args.corner[0])
            if corner is None:
                raise CharError(f"unknown corner {args.corner[0]}")
            netlist = Path(args.netlists) / f"{cells[0].name}.spice"
            for line in sweep(cells[0], corner, netlist, Path(args.work) / "sweep" / cells[0].name / corner.name,
                              tuple(args.point), args.constraint, args.shares, data, rules_):
                print(line)
            return 0

        corners = [corner for corner in characterise.corners() if not args.corner or corner.name in args.corner]
        if args.corner and len(corners) != len(args.corner):
            raise CharError(f"unknown corner among {', '.join(args.corner)}")
        jobs = {}
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            for cell in sorted(cells, key=lambda cell: -len(pc.data_pins(cell))):
                for corner in corners:
                    netlist = Path(args.netlists) / f"{cell.name}.spice"
                    if not netlist.is_file():
                        raise CharError(f"{netlist} is missing: run make extract first")
                    folder = Path(args.work) / args.mode / cell.name / corner.name
                    header = own_header(corner, netlist)
                    if args.mode == "bisect":
                        jobs[cell.name, corner.name] = pool.submit(bisect, cell, corner, netlist, folder, header, data, rules_)
                    else:
                        jobs[cell.name, corner.name] = pool.submit(check, cell, corner, netlist, folder, header,
                                                                   library_values(args.lib, corner, cell), data, rules_)
            results = {key: job.result() for key, job in jobs.items()}
    except (CharError, MeasureError, liberty.LibertyError, functions.FunctionError, rule_table.RuleError, OSError, KeyError) as error:
        print(f"setup_hold: {error}", file=sys.stderr)
        return 1

    if args.mode == "bisect":
        rows = [row for result in results.values() for row in result]
        if args.cell or args.corner:
            rows += [row for row in pc.read_edge_rows(args.out) if (row["cell"], row["corner"]) not in results] \
                if Path(args.out).is_file() else []
        write_edges(args.out, rows, data)
        for row in rows:
            print(f"{row['cell']} {row['corner']} {row['constraint']} at {row['pc_slew_ns']:g}/{row['rail_slew_ns']:g} ns: "
                  f"share {row['share']:.4f} ({row['by']})")
        print(f"time constraints: {time.monotonic() - start:.1f} s; wrote {args.out}")
        return 0
    for (cell, corner), (figures, lines) in results.items():
        print(f"{cell} at {corner}")
        print("\n".join(lines))
        for name, figure in figures.items():
            print(f"  {name} = {figure}")
    print(f"time setup and hold check: {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
