#!/usr/bin/env python3
"""Write a one-page datasheet of every cell in the function table, with an energy plot beside each power-clocked one."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from char import characterise, figures, functions, liberty  # noqa: E402
from char import power_clocked as pc  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
STATIC_SETTINGS = ROOT / "char" / "static.toml"
CLOCKED_SETTINGS = ROOT / "char" / "power_clocked.toml"
PC_CHARGE = ROOT / "char" / "pc_charge.toml"
TRAPEZOID = ROOT / "char" / "trapezoid.toml"
UNITS = {"time_unit": "1ns", "leakage_power_unit": "1pW", "capacitive_load_unit": ["1", "pf"]}
PICO_PER_NANO, FEMTO_PER_PICO = 1e3, 1e3
RAILS = {"setup_rising": "rising rail", "hold_rising": "falling rail", "hold_falling": "next rising rail"}


class SheetError(Exception):
    pass


def shown(path):
    """A path as the sheets name it: relative to the repository where it lies inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SheetError(f"{where} is {value!r}, not a finite number")
    return float(value)


# Liberty

class Library:
    """One Liberty file, whose errors name it."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise SheetError(f"{self.path} is missing: run make lib")
        try:
            self.top = liberty.read(self.path)
        except liberty.LibertyError as error:
            raise SheetError(f"{self.path}: {error}") from None
        for name, unit in UNITS.items():
            if self.top.attributes.get(name) != unit:
                raise SheetError(f"{self.path}: {name} is {self.top.attributes.get(name)!r}, expected {unit!r}")

    @property
    def name(self):
        return self.path.name

    def cell(self, name):
        found = [group for group in self.top.find("cell") if group.args[:1] == [name]]
        if len(found) != 1:
            raise SheetError(f"{self.path} holds {len(found)} cells named {name}")
        return found[0]

    def number(self, group, attribute):
        try:
            value = group.value(attribute)
            return finite(float(value[0] if isinstance(value, list) else value), f"{attribute} of {group.args}")
        except (liberty.LibertyError, ValueError, SheetError) as error:
            raise SheetError(f"{self.path}: {error}") from None

    def pin(self, cell, name):
        try:
            return self.cell(cell).find("pin", name)
        except liberty.LibertyError as error:
            raise SheetError(f"{self.path}: {error}") from None

    def tables(self, cell, output, related, timing_type=None):
        """{table kind: Table} of the one timing group from related to output, of that type if given."""
        try:
            found = liberty.arc(self.top, cell, output, related, timing_type)
        except liberty.LibertyError as error:
            raise SheetError(f"{self.path}: {error}") from None
        return self.finite_tables(found)

    def power(self, cell, pin, related=None):
        """{rise_power, fall_power: Table} of the pin's internal_power group (related to a pin, if given)."""
        groups = [group for group in self.pin(cell, pin).find("internal_power")
                  if group.attributes.get("related_pin") == related]
        if len(groups) != 1:
            raise SheetError(f"{self.path}: {cell} pin {pin} has {len(groups)} internal_power groups"
                             + (f" related to {related}" if related else ""))
        found = self.read_tables(groups[0])
        if {"rise_power", "fall_power"} - set(found):
            raise SheetError(f"{self.path}: {cell} pin {pin} has no rise_power and fall_power")
        return found

    def read_tables(self, group):
        try:
            found = {item.kind: liberty.table(self.top, item) for item in group.groups}
        except liberty.LibertyError as error:
            raise SheetError(f"{self.path}: {error}") from None
        return self.finite_tables(found)

    def finite_tables(self, found):
        for kind, table in found.items():
            if not np.isfinite(table.values).all():
                raise SheetError(f"{self.path}: {kind} holds a value that is not a finite number")
        return found

    def at(self, table, slew, load, what):
        try:
            return table.at(slew, load)
        except liberty.LibertyError as error:
            raise SheetError(f"{self.path}: {what}: {error}") from None

    def thresholds(self):
        names = ("output_threshold_pct_rise", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise")
        return tuple(self.number(self.top, name) for name in names)


def libraries(folder, corners, prefix):
    return {corner.name: Library(Path(folder) / f"{prefix}{corner.name}.lib") for corner in corners}


# LEF

def lef_cell(folder, cell):
    """Size, site and pins ({name: (direction, use)}, in LEF order) of the cell's macro."""
    path = Path(folder) / f"{cell}.lef"
    if not path.is_file():
        raise SheetError(f"{path} is missing")
    macro = re.search(rf"(?ms)^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", path.read_text())
    if not macro:
        raise SheetError(f"{path} has no MACRO {cell}")
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", macro[1])
    site = re.search(r"^\s*SITE (\S+) ;", macro[1], re.M)
    if not size or not site:
        raise SheetError(f"{path}: MACRO {cell} gives no SIZE or no SITE")
    pins = {}
    for name, body in re.findall(r"(?ms)^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", macro[1]):
        direction = re.search(r"DIRECTION (\w+) ;", body)
        use = re.search(r"USE (\w+) ;", body)
        if not direction or not use:
            raise SheetError(f"{path}: pin {name} has no DIRECTION or USE")
        pins[name] = (direction[1].lower(), use[1].upper())
    return {"path": path, "width": float(size[1]), "height": float(size[2]), "site": site[1], "pins": pins}


def lef_site(folder, site):
    path = Path(folder) / f"{site}.lef"
    if not path.is_file():
        raise SheetError(f"{path} is missing")
    match = re.search(rf"(?ms)^SITE {re.escape(site)}\s*$.*?SIZE ([\d.]+) BY ([\d.]+) ;", path.read_text())
    if not match:
        raise SheetError(f"{path} gives no SIZE for SITE {site}")
    return float(match[1]), float(match[2])


# committed figure files

def figure_file(path, array):
    path = Path(path)
    if not path.is_file():
        raise SheetError(f"{path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SheetError(f"{path}: {error}") from None
    if not isinstance(data.get(array), list):
        raise SheetError(f"{path} has no [[{array}]] entries")
    return data


def record(path, data, array, target, **keys):
    found = [entry for entry in data[array] if all(entry.get(key) == value for key, value in keys.items())]
    given = ", ".join(f"{key} {value:g}" if isinstance(value, float) else f"{key} {value}" for key, value in keys.items())
    if len(found) != 1:
        raise SheetError(f"{path} has {len(found)} entries for {given}; rerun {target}")
    return found[0], f"{path}, {given}"


def trapezoid(path, cell, corners):
    data = figure_file(path, "figure")
    sweep = {}
    for name in ("periods_ns", "loads_ff"):
        if not isinstance(data.get(name), list) or not data[name]:
            raise SheetError(f"{path} has no list {name}; rerun make trapezoid")
        sweep[name] = [finite(value, f"{path}: {name}") for value in data[name]]
    found = {}
    for corner in corners:
        entry, where = record(path, data, "figure", "make trapezoid", cell=cell, corner=corner.name)
        found[corner.name] = {name: finite(entry.get(name), f"{where}: {name}")
                              for name in ("peak_pct", "residual_v", "held_ok")}
        if not 0 < found[corner.name]["peak_pct"] <= 100 or found[corner.name]["held_ok"] not in (0, 1):
            raise SheetError(f"{where}: peak_pct or held_ok out of range")
    return sweep, found


def pc_charge(path, cell, corners):
    data = figure_file(path, "spread")
    period = finite(data.get("period_ns"), f"{path}: period_ns")
    loads = [entry.get("load_ff") for entry in data["spread"] if entry.get("cell") == cell]
    if not loads:
        raise SheetError(f"{path} has no spreads of {cell}; rerun make pc-charge")
    loads = sorted({finite(load, f"{path}: load_ff of {cell}") for load in loads})
    found = {}
    for load in loads:
        for corner in corners:
            entry, where = record(path, data, "spread", "make pc-charge", cell=cell, corner=corner.name, load_ff=load,
                                  history="steady")
            values = {part: finite(entry.get(f"{part}_pct"), f"{where}: {part}_pct")
                      for part in ("whole", "devices", "wiring")}
            if not all(0 <= value <= 100 for value in values.values()):
                raise SheetError(f"{where}: a spread lies outside 0 to 100%")
            found[load, corner.name] = values
    return period, loads, found


# figures

def expression(tree):
    text = functions.write(tree, "liberty")
    return text[1:-1] if tree[0] in ("and", "or", "xor") else text


def pin_rows(cell, lef, libraries_, corners):
    """Pins in LEF order, each with its direction, use and what each corner's Liberty file gives it."""
    signal = cell.inputs + cell.outputs
    supplies = [name for name, (_, use) in lef["pins"].items() if use in ("POWER", "GROUND")]
    if sorted(set(lef["pins"]) - set(supplies)) != sorted(signal):
        raise SheetError(f"{lef['path']}: pins {' '.join(lef['pins'])} against {' '.join(signal)} in the function table")
    rows = []
    for name, (direction, use) in lef["pins"].items():
        values = []
        for corner in corners:
            library = libraries_[corner.name]
            if name in supplies:
                found = [group for group in library.cell(cell.name).find("pg_pin") if group.args[:1] == [name]]
                if len(found) != 1:
                    raise SheetError(f"{library.path}: {cell.name} has no pg_pin {name}")
                power = found[0].attributes.get("pg_type") == "primary_power"
                values.append(f"{library.number(library.top, 'nom_voltage'):.2f} V" if power else "0 V")
                continue
            pin = library.pin(cell.name, name)
            if pin.attributes.get("direction") != direction:
                raise SheetError(f"{library.path}: {cell.name} pin {name} is no {direction} as in {lef['path']}")
            if direction == "input":
                values.append(f"{library.number(pin, 'capacitance') * FEMTO_PER_PICO:.2f} fF")
            else:
                values.append(f"max. {library.number(pin, 'max_capacitance') * FEMTO_PER_PICO:.0f} fF")
        if name in supplies:
            role = "supply"
        elif cell.kind == "pfal" and name == functions.CLOCK:
            role = "power clock"
        else:
            role = "signal"
        rows.append({"name": name, "direction": direction, "use": role, "values": values})
    return rows


def size(cell, lef, site, library_area):
    site_width, site_height = site
    sites = lef["width"] / site_width
    if abs(sites - round(sites)) > 1e-6 or abs(lef["height"] - site_height) > 1e-6:
        raise SheetError(f"{lef['path']}: {cell} is {lef['width']} by {lef['height']} um, no whole number of sites "
                         f"of {site_width} by {site_height} um")
    area = lef["width"] * lef["height"]
    for name, value in library_area.items():
        if abs(value - area) > 1e-3:
            raise SheetError(f"{name}: area {value} of {cell} against {area:.4f} um2 in {lef['path']}")
    return {"sites": round(sites), "site": lef["site"], "width": f"{lef['width']:.2f}", "height": f"{lef['height']:.2f}",
            "area": f"{area:.2f}"}


def ps(value):
    return f"{value * PICO_PER_NANO:.0f} ps"


def static_figures(cell, libraries_, corners, entry):
    slew, load = entry["slew_ns"], entry["load_pf"]

    def look(tables, kind, what):
        found = []
        for corner in corners:
            library = libraries_[corner.name]
            if kind not in tables[corner.name]:
                raise SheetError(f"{library.path}: {cell.name} {what} has no {kind}")
            found.append(library.at(tables[corner.name][kind], slew, load, f"{cell.name} {kind}"))
        return found

    rows = []
    for output in cell.outputs:
        for pin in sorted(functions.pins(cell.functions[output])):
            what = f"arc from {pin} to {output}"
            arcs = {c.name: libraries_[c.name].tables(cell.name, output, pin) for c in corners}
            power = {c.name: libraries_[c.name].power(cell.name, output, pin) for c in corners}
            energy = [rise + fall for rise, fall in zip(look(power, "rise_power", what), look(power, "fall_power", what))]
            slews = zip(look(arcs, "rise_transition", what), look(arcs, "fall_transition", what))
            rows += [{"label": f"{pin} to {output}, {output} rising", "values": [ps(value) for value in
                                                                                 look(arcs, "cell_rise", what)],
                      "source": "`cell_rise`"},
                     {"label": f"{pin} to {output}, {output} falling", "values": [ps(value) for value in
                                                                                  look(arcs, "cell_fall", what)],
                      "source": "`cell_fall`"},
                     {"label": f"{output} transition, rise / fall", "source": "`rise_transition`, `fall_transition`",
                      "values": [f"{rise * PICO_PER_NANO:.0f} / {fall * PICO_PER_NANO:.0f} ps" for rise, fall in slews]},
                     {"label": f"Internal energy of a rise and a fall of {output}",
                      "source": "`rise_power` + `fall_power`",
                      "values": [f"{value * FEMTO_PER_PICO:.1f} fJ" for value in energy]}]

    pin, output = cell.inputs[0], cell.outputs[0]
    fo4 = []
    for corner in corners:
        library = libraries_[corner.name]
        try:
            rise, fall, _ = figures.fo4(library.top, cell.name, pin, output)
        except liberty.LibertyError as error:
            raise SheetError(f"{library.path}: FO4 of {cell.name}: {error}") from None
        fo4.append(f"{rise * PICO_PER_NANO:.0f} / {fall * PICO_PER_NANO:.0f} ps")
    rows.append({"label": f"FO4 delay, {output} rising / falling", "values": fo4,
                 "source": "`cell_rise`, `cell_fall`"})
    return rows


def leakage(cell, libraries_, corners):
    values, states = [], set()
    for corner in corners:
        library = libraries_[corner.name]
        group = library.cell(cell.name)
        values.append(f"{library.number(group, 'cell_leakage_power'):.3g} pW")
        states.add(len(group.find("leakage_power")))
    count = states.pop() if len(states) == 1 else 0
    label = f"Leakage, mean of {count} states" if count > 1 else "Leakage"
    return {"label": label, "values": values, "source": "`cell_leakage_power`"}


def clocked_figures(cell, libraries_, corners, entry):
    slew, load = entry["slew_ns"], entry["load_pf"]
    rows, transitions = [], []
    for output in cell.outputs:
        rising, clear, rise_slews, fall_slews = [], [], [], []
        for corner in corners:
            library = libraries_[corner.name]
            edge = library.tables(cell.name, output, functions.CLOCK, "rising_edge")
            fall = library.tables(cell.name, output, functions.CLOCK, "clear")
            for found, kinds, timing in ((edge, ("cell_rise", "rise_transition"), "rising_edge"),
                                         (fall, ("cell_fall", "fall_transition"), "clear")):
                if set(kinds) - set(found):
                    raise SheetError(f"{library.path}: {cell.name} {timing} arc to {output} lacks {' or '.join(kinds)}")
            rising.append(library.at(edge["cell_rise"], slew, load, f"{cell.name} cell_rise"))
            clear.append(library.at(fall["cell_fall"], slew, load, f"{cell.name} cell_fall"))
            rise_slews.append(library.at(edge["rise_transition"], slew, load, f"{cell.name} rise_transition"))
            fall_slews.append(library.at(fall["fall_transition"], slew, load, f"{cell.name} fall_transition"))
        rows += [{"label": f"PC to {output} rising", "values": [ps(value) for value in rising],
                  "source": "`rising_edge` `cell_rise`"},
                 {"label": f"PC to {output} falling", "values": [ps(value) for value in clear],
                  "source": "`clear` `cell_fall`"}]
        transitions.append({"label": f"{output} transition, rise / fall",
                            "values": [f"{rise:.2f} / {fall:.2f} ns" for rise, fall in zip(rise_slews, fall_slews)],
                            "source": "`rise_transition`, `fall_transition`"})
    return rows + transitions


def energy_per_cycle(cell, libraries_, corners, load):
    """{corner: [(PC transition, energy per cycle in fJ)]} over the index of PC's internal_power."""
    found = {}
    for corner in corners:
        library = libraries_[corner.name]
        power = library.power(cell.name, functions.CLOCK)
        slews = power["rise_power"].index_1
        found[corner.name] = [(slew, FEMTO_PER_PICO * sum(library.at(power[kind], slew, load, f"{cell.name} PC {kind}")
                                                          for kind in ("rise_power", "fall_power")))
                              for slew in slews]
        if [slew for slew, _ in found[corner.name]] != [slew for slew, _ in next(iter(found.values()))]:
            raise SheetError(f"{library.path}: PC's energy table of {cell.name} has another index_1 than "
                             f"{corners[0].name}")
    return found


def constraints(cell, libraries_, corners, points):
    """Rows of the constraint kinds, each with a 'typical / slow' entry at every point."""
    kinds = dict(pc.CONSTRAINTS)
    rails = [pin for pin in cell.inputs if pin != functions.CLOCK]
    rows = []
    for kind, table_kind in pc.CONSTRAINTS:
        entries = []
        for corner in corners:
            library = libraries_[corner.name]
            reference = None
            for rail in rails:
                found = library.tables(cell.name, rail, functions.CLOCK, kind)
                if kinds[kind] not in found:
                    raise SheetError(f"{library.path}: {cell.name} pin {rail} {kind} has no {table_kind}")
                table = found[kinds[kind]]
                if reference is not None and not np.array_equal(reference.values, table.values):
                    raise SheetError(f"{library.path}: {cell.name} rails differ in {kind}")
                reference = table
            entries.append([library.at(reference, clock, rail, f"{cell.name} {kind}") for clock, rail in points])
        values = [" / ".join(f"{value:.2f}" for value in column) for column in zip(*entries)]
        rows.append({"kind": kind, "rail": RAILS[kind], "values": values})
    return rows


def listed(items):
    return " and ".join(filter(None, [", ".join(items[:-1]), items[-1]])) if items else ""


def entry_view(cell, entry):
    return {"entry_slew": f"{entry['slew_ns']:g}", "entry_load": f"{entry['load_pf'] * FEMTO_PER_PICO:g}",
            "functions": listed([f"{output} = {expression(cell.functions[output])}" for output in cell.outputs])}


def percent(value):
    return f"{value:.2f}%"


# sheets

def settings(path, *keys):
    try:
        data = tomllib.loads(Path(path).read_text())
        for key in keys:
            data = data[key]
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SheetError(f"{path}: {error}") from None
    except KeyError:
        raise SheetError(f"{path} has no {'.'.join(keys)}") from None
    return data


def clocked_sheet(cell, libraries_, corners, sources, view):
    entry = settings(sources["clocked_settings"], "entry")
    points = settings(sources["clocked_settings"], "constraints", "points")
    thresholds = {library.thresholds() for library in libraries_.values()}
    if len(thresholds) != 1:
        raise SheetError(f"the thresholds of {' and '.join(library.name for library in libraries_.values())} differ")
    delay, lower, upper = thresholds.pop()
    ramp_share = (upper - lower) / 100

    sweep, bench = trapezoid(sources["trapezoid"], cell.name, corners)
    period, loads, spreads = pc_charge(sources["pc_charge"], cell.name, corners)
    rows = clocked_figures(cell, libraries_, corners, entry)
    rows.append(leakage(cell, libraries_, corners))
    trapezoid_source = "trapezoid bench, `char/trapezoid.toml`"
    rows += [{"label": "Least peak of a 1 at the end of PC's rise", "source": trapezoid_source,
              "values": [percent(bench[c.name]["peak_pct"]) for c in corners]},
             {"label": "Greatest residual of a floating 1", "source": trapezoid_source,
              "values": [f"{bench[c.name]['residual_v']:.3f} V" for c in corners]},
             {"label": "Value held through a (0,0) pair", "source": trapezoid_source,
              "values": ["yes" if bench[c.name]["held_ok"] else "no" for c in corners]}]
    for load in loads:
        rows.append({"label": f"Spread of PC's charge over the data, {load:g} fF", "source": "`char/pc_charge.toml`",
                     "values": [f"{percent(spreads[load, c.name]['whole'])} (devices "
                                f"{percent(spreads[load, c.name]['devices'])}, wiring "
                                f"{percent(spreads[load, c.name]['wiring'])})" for c in corners]})

    energy = energy_per_cycle(cell, libraries_, corners, entry["load_pf"])
    view.update(
        delay_pct=f"{delay:g}", lower_pct=f"{lower:g}", upper_pct=f"{upper:g}",
        entry_period=f"{entry['slew_ns'] / ramp_share:g}", rows=rows,
        sweep_periods=listed([f"{value:g}" for value in sweep["periods_ns"]]),
        sweep_loads=listed([f"{value:g}" for value in sweep["loads_ff"]]), charge_period=f"{period:g}",
        energy_header=[f"{slew:g} ns (T = {slew / ramp_share:g} ns)" for slew, _ in energy[corners[0].name]],
        energy=[{"corner": c.name, "values": [f"{value:.1f}" for _, value in energy[c.name]]} for c in corners],
        points=[f"PC {clock:g} ns, rail {rail:g} ns" for clock, rail in points],
        constraints=constraints(cell, libraries_, corners, points),
        plot=f"{cell.name}_energy.svg", state=expression(cell.functions["Y"]), **entry_view(cell, entry))
    return energy


def sheet(cell, folders, corners, sources):
    """(Markdown text, SVG text or None) of one cell."""
    if cell.kind not in ("static", "tap", "fill", "pfal"):
        raise SheetError(f"no datasheet for a cell of kind {cell.kind} ({cell.name})")
    lef = lef_cell(folders["lef"], cell.name)
    site = lef_site(folders["lef"], lef["site"])
    prefix = "kahv_pc_" if cell.kind == "pfal" else "kahv_"
    libraries_ = libraries(folders["lib"], corners, prefix)
    for library in libraries_.values():
        library.cell(cell.name)
    view = {"cell": cell, "corners": [corner.name for corner in corners],
            "libraries": [library.name for library in libraries_.values()],
            "footprint": libraries_[corners[0].name].cell(cell.name).attributes.get("cell_footprint", cell.footprint),
            "size": size(cell.name, lef, site, {library.path: library.number(library.cell(cell.name), "area")
                                                for library in libraries_.values()}),
            "pins": pin_rows(cell, lef, libraries_, corners),
            "pin_figures": listed(["an input's `capacitance`"] * bool(cell.inputs)
                                  + ["an output's `max_capacitance`"] * bool(cell.outputs) + ["a supply's voltage"]),
            "sources": [shown(sources["table"]), shown(folders["lef"]), shown(folders["lib"])]}
    plot = None
    if cell.kind == "pfal":
        view["sources"] += [shown(sources[name]) for name in ("clocked_settings", "trapezoid", "pc_charge")]
        energy = clocked_sheet(cell, libraries_, corners, sources, view)
        plot = characterise.TEMPLATES.get_template("energy.svg.j2").render(cell=cell.name, **plot_view(energy))
    elif cell.kind == "static":
        entry = settings(sources["static_settings"], "entry")
        view["sources"].append(shown(sources["static_settings"]))
        view.update(rows=static_figures(cell, libraries_, corners, entry) + [leakage(cell, libraries_, corners)],
                    **entry_view(cell, entry))
    else:
        group = libraries_[corners[0].name].cell(cell.name)
        marks = [f"`{name}`" for name in ("dont_touch", "dont_use", "is_filler_cell")
                 if group.attributes.get(name) == "true"]
        view.update(rows=[leakage(cell, libraries_, corners)],
                    marks=f" The Liberty files mark it {listed(marks)}." if marks else "")
    return characterise.TEMPLATES.get_template("datasheet.md.j2").render(**view), plot


# energy plot

WIDTH, HEIGHT = 480, 300
LEFT, RIGHT, TOP, BOTTOM = 60, 150, 20, 50
COLOURS = ("#1f5fa8", "#c0392b", "#2e8b57", "#8e44ad")


def plot_view(energy):
    slews = [slew for slew, _ in next(iter(energy.values()))]
    values = [value for points in energy.values() for _, value in points]
    low, high = math.floor(min(values) / 2) * 2, math.ceil(max(values) / 2) * 2
    if high == low:
        high = low + 2
    step = max(1, math.ceil((high - low) / 6))
    plot_width, plot_height = WIDTH - LEFT - RIGHT, HEIGHT - TOP - BOTTOM

    def x(slew):
        return LEFT + plot_width * (slew - slews[0]) / (slews[-1] - slews[0])

    def y(value):
        return TOP + plot_height * (high - value) / (high - low)

    lines = [{"corner": corner, "colour": COLOURS[index % len(COLOURS)],
              "points": [(f"{x(slew):.1f}", f"{y(value):.1f}") for slew, value in points],
              "legend_y": TOP + 10 + 20 * index}
             for index, (corner, points) in enumerate(energy.items())]
    return {"width": WIDTH, "height": HEIGHT, "left": LEFT, "right": WIDTH - RIGHT, "top": TOP,
            "bottom": HEIGHT - BOTTOM, "lines": lines,
            "x_ticks": [(f"{x(slew):.1f}", f"{slew:g}") for slew in slews],
            "y_ticks": [(f"{y(value):.1f}", f"{value:g}") for value in range(low, high + 1, step)]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lib", type=Path, default=Path("build/lib"), help="folder of the Liberty files")
    parser.add_argument("--lef", type=Path, default=Path("build/lef"), help="folder of the LEF files")
    parser.add_argument("--out", type=Path, default=Path("build/doc/cells"))
    parser.add_argument("--table", type=Path, default=functions.TABLE, help="the cell function table")
    parser.add_argument("--trapezoid", type=Path, default=TRAPEZOID, help="figures of make trapezoid")
    parser.add_argument("--pc-charge", type=Path, default=PC_CHARGE, help="spreads of make pc-charge")
    parser.add_argument("--cell", action="append", help="only this cell (default: every cell of the table)")
    args = parser.parse_args(argv)
    sources = {"table": args.table, "trapezoid": args.trapezoid, "pc_charge": args.pc_charge,
               "static_settings": STATIC_SETTINGS, "clocked_settings": CLOCKED_SETTINGS}
    try:
        table = functions.read(args.table)
        names = args.cell or list(table)
        if unknown := [name for name in names if name not in table]:
            raise SheetError(f"{', '.join(unknown)} not in {args.table}")
        corners = characterise.corners()
        sheets = {name: sheet(table[name], {"lib": args.lib, "lef": args.lef}, corners, sources) for name in names}
    except (SheetError, functions.FunctionError, characterise.CharError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    for name, (text, plot) in sheets.items():
        (args.out / f"{name}.md").write_text(text)
        if plot:
            (args.out / f"{name}_energy.svg").write_text(plot)
    print(f"datasheets of {', '.join(names)} in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
