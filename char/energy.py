#!/usr/bin/env python3
"""Energy per cycle of the PFAL cells against their static references, with cross-check and sizing."""

import argparse
import functools
import itertools
import json
import math
import os
import re
import shutil
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from char import characterise, functions, waveform  # noqa: E402
from char.characterise import CharError  # noqa: E402
from char.waveform import MeasureError  # noqa: E402
from rules import table  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SETTINGS = ROOT / "char" / "energy.toml"
SIGNOFF = ROOT / "signoff" / "kahv.toml"
PHASES = ("rise", "hold", "fall", "wait")
ROLES = ("clamp", "latch", "function", "pmos")
TERMINALS = ("d", "g", "s", "b")
# true-rail inputs of the PFAL cells that a bench takes, and their rows of the function table
PFAL_CELLS = {("A",): "kahv_pfal_inv_1", ("A", "B"): "kahv_pfal_and2_1"}
SWEEP_OVERRIDES = ("ramp_ns", "measured_cycles")
OUTPUTS = ("Y", "Y_N")
FEMTO, NANO, MICRO = 1e-15, 1e-9, 1e-6
# the input rails fall in T/20 from PC's peak, as in the trapezoid bench
RAIL_FALL = 0.05
# ngspice substitutes $&stop with six digits, so every run goes a little past its last window
STOP_MARGIN = 0.01
ESTIMATE = re.compile(r"^estimate (\w+) (.*)$", re.M)
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", re.I)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class EnergyError(Exception):
    pass


# settings and limits

def settings(path=SETTINGS):
    data = tomllib.loads(Path(path).read_text())
    pairs = data.get("pairs")
    if not isinstance(pairs, list) or not pairs:
        raise EnergyError(f"{path}: no [[pairs]] of a PFAL cell and its static reference")
    counts = (("crosscheck", "static_steps_per_input_ramp"), ("crosscheck", "warmup_cycles"),
              ("crosscheck", "measured_cycles"), ("sizing", "variants_per_run"))
    for group, name in counts:
        whole(path, f"{group}.{name}", data[group][name])
    for pair in pairs:
        unknown = sorted(set(pair) - {"pfal", "static", "static_netlist", "sizing", *SWEEP_OVERRIDES})
        if unknown or not {"pfal", "static"} <= set(pair):
            raise EnergyError(f"{path}: a pair takes pfal, static, static_netlist, sizing and "
                              f"{', '.join(SWEEP_OVERRIDES)}, not {', '.join(unknown) or 'fewer'}")
        if pair["pfal"] not in PFAL_CELLS.values():
            raise EnergyError(f"{path}: no bench takes the PFAL cell {pair['pfal']}")
        sweep = pair_sweep(data, pair)
        ramps = sweep["ramp_ns"]
        if not ramps or ramps[0] <= 0 or any(b <= a for a, b in zip(ramps, ramps[1:])):
            raise EnergyError(f"{path}: the ramp_ns of {pair['pfal']} must be positive and increasing")
        for name in ("warmup_cycles", "measured_cycles", "steps_per_ramp", "static_steps_per_input_ramp"):
            whole(path, f"the {name} of {pair['pfal']}", sweep[name])
    names = [pair["pfal"] for pair in pairs]
    if len(set(names)) != len(names):
        raise EnergyError(f"{path}: a PFAL cell is paired twice")
    if sum(bool(pair.get("sizing")) for pair in pairs) > 1:
        raise EnergyError(f"{path}: sizing is run on one pair at most")
    return data


def whole(path, name, value):
    if not isinstance(value, int) or isinstance(value, bool) or value < 1:
        raise EnergyError(f"{path}: {name} must be a whole number of at least 1")


def pair_sweep(data, pair):
    """The sweep settings of one pair: the common [sweep] with the pair's own overrides."""
    return data["sweep"] | {name: pair[name] for name in SWEEP_OVERRIDES if name in pair}


def width_limits(rules=None):
    """{role: (least, greatest)} in um: a contacted device up to the height of its band."""
    rules = rules or table.load()
    least = rules["Cnt.a"] + 2 * rules["Cnt.c"]
    return {"clamp": (least, rules["template.wn"]), "latch": (least, rules["template.wn"]),
            "function": (least, rules["template.wn"]), "pmos": (least, rules["template.wp"])}


def check_widths(sizing, limits):
    for role in ROLES:
        for width in sizing[f"{role}_um"]:
            if role == "clamp" and width == 0:
                continue
            least, greatest = limits[role]
            if not least - 1e-9 <= width <= greatest + 1e-9:
                raise EnergyError(f"sizing.{role}_um: {width} um lies outside {least:.2f} to {greatest:.2f} um")


def bounds(path=SIGNOFF):
    """Least peak and greatest residual of kahv_pfal_inv_1, from the trapezoid bench's [[spec]] rows."""
    specs = tomllib.loads(Path(path).read_text()).get("spec", [])
    found = {}
    for key, figure, limit in (("peak_pct", "pfal_trapezoid.inv_peak_pct", "min"),
                               ("residual_v", "pfal_trapezoid.inv_residual_v", "max")):
        values = [spec[limit] for spec in specs if spec.get("figure") == figure and limit in spec]
        if len(values) != 1:
            raise EnergyError(f"{path}: {len(values)} [[spec]] rows give the {limit} of {figure}")
        found[key] = float(values[0])
    return found


# data patterns and source shapes

@dataclass(frozen=True)
class Pattern:
    """Data per cycle: a bit of A, or an (A, B) pair for a two-input cell."""
    name: str
    bits: tuple


@dataclass(frozen=True)
class LateRail:
    """The rail of one pin that rises for one cycle, completing at a share of that cycle's PC rise after
    a ramp given as a share of T. It falls as any rail does."""
    pin: str
    cycle: int
    share: float
    ramp: float


def patterns(cycles, seed, pins=("A",)):
    """Constant, alternating and random data on every input. Both inputs of a two-input cell hold the
    same constant and alternate together, while their random bits are drawn independently."""
    if len(pins) == 1:
        random = [int(bit) for bit in np.random.default_rng(seed).integers(0, 2, cycles)]
    else:
        random = [tuple(int(bit) for bit in row)
                  for row in np.random.default_rng(seed).integers(0, 2, (cycles, len(pins)))]
    return [Pattern("same_1", (every(1, pins),) * cycles), Pattern("same_0", (every(0, pins),) * cycles),
            Pattern("alternating", tuple(every(cycle % 2, pins) for cycle in range(cycles))),
            Pattern("random", tuple(random))]


def every(bit, pins):
    """One bit for a one-input cell, or the same bit on each input of a wider one."""
    return bit if len(pins) == 1 else (bit,) * len(pins)


@dataclass
class Source:
    """A shaped source whose times are scale·T + fixed; value entries have scale 0."""
    name: str
    node: str
    kind: str
    scale: list
    fixed: list

    @property
    def placeholder(self):
        return "0 1 1n 1n 1n 1n 4n" if self.kind == "pulse" else "0 0 1 0"


def power_clock(level):
    """PC waits, rises, holds and falls for T each, so cycle k rises from (1 + 4k)T."""
    return Source("pc", "pc", "pulse", [0, 0, 1, 1, 1, 1, 4], [0, level, 0, 0, 0, 0, 0])


def pwl(name, points):
    scale, fixed = [], []
    for times, offset, volts in points:
        scale += [times, 0]
        fixed += [offset, volts]
    return Source(name, name, "pwl", scale, fixed)


def rail(name, bits, level, high, late=None):
    """A PFAL input rail, high in every cycle whose data is level: it rises while PC waits, holds
    through PC's rise and falls from PC's peak. A late rail rises later in its own cycle."""
    if late is not None:
        if not 0 <= late.cycle < len(bits) or bits[late.cycle] != level:
            raise EnergyError(f"{name} does not rise in cycle {late.cycle}")
        if not 0 <= late.share < 1:
            raise EnergyError(f"{name}: a late rail completes at a share of PC's rise from 0 up to 1, not {late.share}")
        if not 0 < late.ramp <= 1 + late.share:
            raise EnergyError(f"{name}: a ramp of {late.ramp} T does not fit between the cycle's start and "
                              f"{late.share} of PC's rise")
    points = [(0, 0, 0.0)]
    for cycle, bit in enumerate(bits):
        if bit != level:
            continue
        start = 4 * cycle
        if late is not None and late.cycle == cycle:
            begin, end = start + 1 + late.share - late.ramp, start + 1 + late.share
        else:
            begin, end = start, start + 1
        if begin > 0:
            points.append((begin, 0, 0.0))
        points += [(end, 0, high), (start + 2, 0, high), (start + 2 + RAIL_FALL, 0, 0.0)]
    points.append((4 * len(bits) + 2, 0, 0.0))
    return pwl(name, points)


def static_input(name, bits, high, ramp):
    """A static cell's input, switching once at the start of each cycle whose data differs."""
    points = [(0, 0, bits[0] * high)]
    for cycle in range(1, len(bits)):
        if bits[cycle] != bits[cycle - 1]:
            start = 1 + 4 * cycle
            points += [(start, characterise.DELAY, bits[cycle - 1] * high),
                       (start, characterise.DELAY + ramp, bits[cycle] * high)]
    points.append((4 * len(bits) + 2, 0, bits[-1] * high))
    return pwl(name, points)


def cycle_windows(period, cycle):
    start = (1 + 4 * cycle) * period
    return {phase: (start + index * period, start + (index + 1) * period) for index, phase in enumerate(PHASES)}


# netlists

@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: list

    def line(self, nodes=None, name=None):
        params = [f"{key}={value}" for key, value in self.params]
        return " ".join([name or self.name, *(nodes or self.nodes), self.model, *params])

    def param(self, key):
        for name, value in self.params:
            if name == key:
                return value
        raise EnergyError(f"device {self.name} has no {key}")


@dataclass
class Capacitor:
    name: str
    nodes: list
    farads: float


def spice_number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise EnergyError(f"{text!r} is no SPICE number")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def parse_cell(text, cell):
    """(ports, devices, capacitors) of one .subckt; any other element fails."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    start = [index for index, line in enumerate(lines)
             if line.lower().startswith(".subckt ") and line.split()[1:2] == [cell]]
    if len(start) != 1:
        raise EnergyError(f"{len(start)} .subckt {cell} in the netlist")
    ports = lines[start[0]].split()[2:]
    devices, capacitors = [], []
    for line in lines[start[0] + 1:]:
        if line.lower().startswith(".ends"):
            return ports, devices, capacitors
        words = line.split()
        if words[0][0] in "xX" and len(words) >= 6 and all("=" in word for word in words[6:]):
            devices.append(Device(words[0], words[1:5], words[5], [tuple(word.split("=", 1)) for word in words[6:]]))
        elif words[0][0] in "cC" and len(words) == 4:
            capacitors.append(Capacitor(words[0], words[1:3], spice_number(words[3])))
        else:
            raise EnergyError(f"{cell}: element {line!r} is neither a device nor a capacitor")
    raise EnergyError(f".subckt {cell} has no .ends")


def roles(devices):
    """{device name: role} of a PFAL cell, found from where each device connects."""
    found = {}
    for device in devices:
        drain, gate, source, _ = (node.upper() for node in device.nodes)
        channel = {drain, source}
        others = [output for output in OUTPUTS if output != gate]
        if device.model == "sg13_hv_pmos" and gate in OUTPUTS and channel == {"PC", others[0]}:
            role = "pmos"
        elif device.model != "sg13_hv_nmos":
            role = None
        elif gate in OUTPUTS and channel == {gate, "PC"}:
            role = "clamp"
        elif gate in OUTPUTS and channel == {others[0], "VSS"}:
            role = "latch"
        elif (gate not in (*OUTPUTS, "PC", "VSS", "VDD") and not channel & {"VSS", "VDD"}
              and len(channel & set(OUTPUTS)) <= 1 and channel & {"PC", *OUTPUTS}):
            # a series network reaches PC or its output through an inner node (n1 in the AND2)
            role = "function"
        else:
            role = None
        if role is None:
            raise EnergyError(f"device {device.name} ({device.model} {' '.join(device.nodes)}) has no PFAL role")
        found[device.name] = role
    missing = [role for role in ROLES if role not in found.values()]
    if missing:
        raise EnergyError(f"no {', '.join(missing)} device in the netlist")
    return found


def drawn_sizes(devices):
    """The drawn width of each role in um; every device of a role must have the same width."""
    by_role = roles(devices)
    sizes = {}
    for role in ROLES:
        widths = {round(spice_number(device.param("w")) / MICRO, 4)
                  for device in devices if by_role[device.name] == role}
        if len(widths) != 1:
            raise EnergyError(f"the {role} devices have widths {sorted(widths)} um")
        sizes[role] = widths.pop()
    return Sizes(**sizes)


def scaled(device, width):
    """The device at a new width in um: ad and as keep their diffusion length, and pd and ps their two
    diffusion-length sides, while the rest of each perimeter follows the width."""
    old = spice_number(device.param("w"))
    factor = width * MICRO / old
    if math.isclose(factor, 1.0, abs_tol=1e-9):
        return Device(device.name, list(device.nodes), device.model, list(device.params))
    values = {key: spice_number(value) for key, value in device.params if key in ("ad", "as", "pd", "ps", "w")}
    params = []
    for key, value in device.params:
        if key == "w":
            value = f"{width:.6g}u"
        elif key in ("ad", "as"):
            value = f"{values[key] * factor:.6g}"
        elif key in ("pd", "ps"):
            area = values["ad" if key == "pd" else "as"]
            sides = 2 * area / old
            value = f"{sides + max(values[key] - sides, 0.0) * factor:.6g}"
        params.append((key, value))
    return Device(device.name, list(device.nodes), device.model, params)


@dataclass(frozen=True)
class Sizes:
    clamp: float
    latch: float
    function: float
    pmos: float

    @property
    def key(self):
        return "".join(f"{role[0]}{round(getattr(self, role) * 100):02d}" for role in ROLES)


@dataclass(frozen=True)
class Variant:
    """A rewritten kahv_pfal_inv_1: new widths per role, and optionally one other change."""
    sizes: Sizes
    change: str = ""

    @property
    def name(self):
        return self.sizes.key + (f"_{self.change}" if self.change else "")


CHANGES = {
    "stacked_latch": "each latch NMOS as two devices in series",
    "clamp_fingers": "each clamp as two parallel fingers of the clamp width",
}


def variant_cell(text, cell, variant):
    """The .subckt of a variant, named CELL_VARIANT, with the extracted wiring capacitance kept as it is."""
    ports, devices, capacitors = parse_cell(text, cell)
    by_role = roles(devices)
    if variant.change and variant.change not in CHANGES:
        raise EnergyError(f"unknown change {variant.change}")
    lines = [f".subckt {cell}_{variant.name} {' '.join(ports)}"]
    for device in devices:
        role = by_role[device.name]
        width = getattr(variant.sizes, role)
        if width == 0:
            if role != "clamp":
                raise EnergyError(f"only the clamps may be left out, not the {role} devices")
            continue
        device = scaled(device, width)
        if role == "latch" and variant.change == "stacked_latch":
            # We take the middle diffusion to be drawn like the output's, so it gets the output
            # side's area and perimeter on both devices.
            drain, gate, source, body = device.nodes
            params = dict(device.params)
            if source.upper() == "VSS":
                output, ground, near, far = drain, source, ("ad", "pd"), ("as", "ps")
            else:
                output, ground, near, far = source, drain, ("as", "ps"), ("ad", "pd")
            middle = f"stack_{device.name}"
            upper = {"ad": params[near[0]], "pd": params[near[1]], "as": params[near[0]], "ps": params[near[1]]}
            lower = {"ad": params[near[0]], "pd": params[near[1]], "as": params[far[0]], "ps": params[far[1]]}
            lines.append(Device(f"{device.name}A", [output, gate, middle, body], device.model,
                                [(key, upper.get(key, value)) for key, value in device.params]).line())
            lines.append(Device(f"{device.name}B", [middle, gate, ground, body], device.model,
                                [(key, lower.get(key, value)) for key, value in device.params]).line())
            continue
        if role == "clamp" and variant.change == "clamp_fingers":
            device.params.append(("m", "2"))
        lines.append(device.line())
    lines += [f"{capacitor.name} {' '.join(capacitor.nodes)} {capacitor.farads:.6g}" for capacitor in capacitors]
    lines.append(f".ends {cell}_{variant.name}")
    return "\n".join(lines) + "\n"


def output_capacitance(text, cell):
    """Greatest extracted wiring capacitance on one output: every capacitor that touches it, counted once."""
    _, _, capacitors = parse_cell(text, cell)
    totals = {output: sum(c.farads for c in capacitors if output in (node.upper() for node in c.nodes))
              for output in OUTPUTS}
    return max(totals.values())


# benches

@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    kind: str
    pattern: Pattern
    load: float
    late: LateRail = None


def data_pins(pattern):
    """The true-rail inputs that a pattern drives: A for bits, A and B for (A, B) pairs."""
    shapes = {len(value) if isinstance(value, tuple) else 1 for value in pattern.bits}
    values = [bit for value in pattern.bits for bit in (value if isinstance(value, tuple) else (value,))]
    if len(shapes) != 1 or not shapes <= {1, 2} or any(bit not in (0, 1) for bit in values):
        raise EnergyError(f"pattern {pattern.name} gives neither one bit nor one (A, B) pair in every cycle")
    return ("A", "B")[:shapes.pop()]


def cycle_values(pattern, cycle):
    value = pattern.bits[cycle]
    return dict(zip(data_pins(pattern), value if isinstance(value, tuple) else (value,)))


def rail_pins(pattern):
    return [pin for true in data_pins(pattern) for pin in (true, true + functions.COMPLEMENT)]


def rail_nodes(instance, pin):
    """(source net, pin net, meter) of one data rail of a PFAL instance. A late rail has its own source."""
    key, name = pin.lower().replace("_", ""), instance.name
    own = instance.late is not None and instance.late.pin == pin
    source = f"late_{key}_{name}" if own else f"{key}_{instance.pattern.name}"
    return source, f"in_{key}_{name}", f"vin_{key}_{name}"


@functools.cache
def pfal_function(pins):
    """The function of Y for a PFAL cell with these true-rail inputs, from the function table."""
    if pins not in PFAL_CELLS:
        raise EnergyError(f"no PFAL cell takes inputs {' '.join(pins)}")
    cell = functions.read()[PFAL_CELLS[pins]]
    if tuple(pin for pin in cell.inputs if pin != functions.CLOCK and not pin.endswith(functions.COMPLEMENT)) != pins:
        raise EnergyError(f"{cell.name} has inputs {' '.join(cell.inputs)} in the function table")
    return cell.functions["Y"]


def y_high(instance, cycle):
    """Whether Y, rather than Y_N, should be the high output in one cycle."""
    pins = data_pins(instance.pattern)
    return bool(functions.evaluate(pfal_function(pins), cycle_values(instance.pattern, cycle)))


def nets(instance):
    name, pattern = instance.name, instance.pattern.name
    if instance.kind == "pfal":
        mapped = {"PC": f"pc_{name}", "Y": f"y_{name}", "Y_N": f"yn_{name}", "VDD": f"vdd_{name}", "VSS": f"vss_{name}"}
        return mapped | {pin: rail_nodes(instance, pin)[1] for pin in rail_pins(instance.pattern)}
    inputs = {pin: f"{pin.lower()}_{pattern}" for pin in data_pins(instance.pattern)}
    return inputs | {"Y": f"y_{name}", "VDD": f"vdd_{name}", "VSS": f"vss_{name}"}


def rail_meter(instance, pin):
    """The zero-volt meter from a rail's source to the pin; its current flows into the cell."""
    source, net, meter = rail_nodes(instance, pin)
    return f"{meter} {source} {net} 0"


def instance_lines(instance, ports, body=None):
    """Meters, the cell (an instance line or a flattened body) and the load of one instance."""
    name, mapped = instance.name, nets(instance)
    if {port.upper() for port in ports} != set(mapped):
        raise EnergyError(f"{instance.cell} has ports {' '.join(ports)}, expected {' '.join(sorted(mapped))}")
    lines = [f"vdd_{name} vdd vdd_{name} 0", f"vss_{name} vss_{name} 0 0"]
    if instance.kind == "pfal":
        lines.insert(0, f"vpc_{name} pc pc_{name} 0")
        lines += [rail_meter(instance, pin) for pin in rail_pins(instance.pattern)]
    lines += body or [f"x{name} {' '.join(mapped[port.upper()] for port in ports)} {instance.cell}"]
    lines.append(f"cy_{name} y_{name} 0 {instance.load:.6g}")
    if instance.kind == "pfal":
        lines.append(f"cyn_{name} yn_{name} 0 {instance.load:.6g}")
    return lines


def instance_probes(instance):
    name = instance.name
    if instance.kind == "pfal":
        names = [f"i(vpc_{name})", f"i(vdd_{name})", f"i(vss_{name})", f"v(y_{name})", f"v(yn_{name})"]
        for pin in rail_pins(instance.pattern):
            _, net, meter = rail_nodes(instance, pin)
            names += [f"v({net})", f"i({meter})"]
        return names
    return [f"i(vdd_{name})", f"i(vss_{name})", f"v(y_{name})"]


@dataclass
class Metered:
    """A cell flattened onto one instance's nets, with a zero-volt meter on every device terminal.
    Each rail is (pin, net, current vector, sign of the current into the cell)."""
    lines: list
    meters: list
    capacitors: list
    rails: list


def metered(text, cell, instance):
    ports, devices, capacitors = parse_cell(text, cell)
    mapped = nets(instance)
    node = {port: mapped[port.upper()] for port in ports}
    for outer in {outer for element in (*devices, *capacitors) for outer in element.nodes} - set(node):
        node[outer] = f"{outer.lower()}_{instance.name}"
    lines, meters, caps = [], [], []
    for device in devices:
        name = device.name.lower()
        inner = [f"m_{name}_{terminal}" for terminal in TERMINALS]
        for terminal, outer, net in zip(TERMINALS, device.nodes, inner):
            meters.append((name, terminal, node[outer], f"vm_{name}_{terminal}"))
            lines.append(f"vm_{name}_{terminal} {node[outer]} {net} 0")
        lines.append(device.line(inner, f"x{name}"))
    for capacitor in capacitors:
        ends = [node[end] for end in capacitor.nodes]
        lines.append(f"c{capacitor.name.lower()} {' '.join(ends)} {capacitor.farads:.6g}")
        caps.append((ends[0], ends[1], capacitor.farads))
    caps.append((mapped["Y"], "0", instance.load))
    if instance.kind == "pfal":
        caps.append((mapped["Y_N"], "0", instance.load))
    if instance.kind == "pfal":
        rails = [(pin, net, f"i({meter})", 1) for pin in rail_pins(instance.pattern)
                 for _, net, meter in [rail_nodes(instance, pin)]]
    else:
        # a source's own current counts from its plus node through it, into the source
        rails = [(pin, mapped[pin], f"i(v{mapped[pin]})", -1) for pin in data_pins(instance.pattern)]
    return Metered(lines, meters, caps, rails)


@dataclass
class Bench:
    title: str
    folder: Path
    corner: object
    netlist: str
    instances: list
    periods: list
    warmup: int
    measured: int
    steps: int
    ports: dict
    metered: Metered = None
    input_ramp: float = 0.0
    tolerance: float = 0.0
    step_cap: float = math.inf
    seconds: float = 0.0

    @property
    def cycles(self):
        return self.warmup + self.measured

    def probes(self):
        names = ["v(pc)"] if any(instance.kind == "pfal" for instance in self.instances) else []
        for instance in self.instances:
            names += instance_probes(instance)
        if self.metered:
            names += [f"v({net})" for _, net, _, _ in self.metered.rails]
            names += [current for _, _, current, _ in self.metered.rails]
            nets = {net for _, _, net, _ in self.metered.meters}
            nets |= {end for first, second, _ in self.metered.capacitors for end in (first, second) if end != "0"}
            names += [f"v({net})" for net in sorted(nets)]
            names += [f"i({meter})" for *_, meter in self.metered.meters]
        return list(dict.fromkeys(names))


def sources(bench):
    found = {}
    high = bench.corner.vdd

    def add(source):
        if found.setdefault(source.name, source) != source:
            raise EnergyError(f"two instances shape {source.name} differently")

    for instance in bench.instances:
        pattern = instance.pattern
        if len(pattern.bits) != bench.cycles:
            raise EnergyError(f"pattern {pattern.name} has {len(pattern.bits)} cycles, the bench {bench.cycles}")
        pins = rail_pins(pattern)
        if instance.late is not None and (instance.kind != "pfal" or instance.late.pin not in pins):
            raise EnergyError(f"{instance.name} has no rail {instance.late.pin} to make late")
        if instance.kind == "pfal":
            add(power_clock(high))
            for pin in pins:
                true = pin.removesuffix(functions.COMPLEMENT)
                bits = tuple(cycle_values(pattern, cycle)[true] for cycle in range(len(pattern.bits)))
                late = instance.late if instance.late is not None and instance.late.pin == pin else None
                add(rail(rail_nodes(instance, pin)[0], bits, int(pin == true), high, late))
        else:
            inputs = nets(instance)
            for pin in data_pins(pattern):
                bits = tuple(cycle_values(pattern, cycle)[pin] for cycle in range(len(pattern.bits)))
                add(static_input(inputs[pin], bits, high, bench.input_ramp))
    return list(found.values())


def write_deck(bench):
    lines = []
    for instance in bench.instances:
        body = bench.metered.lines if bench.metered and instance.name == "check" else None
        lines += instance_lines(instance, bench.ports[instance.cell], body)
    netlist = bench.folder / "cells.spice"
    text = characterise.render("energy.sp.j2", bench.corner, netlist, title=bench.title, cell=bench.title,
                               sources=sources(bench), lines=lines, probes=bench.probes(),
                               periods=[f"{period:.10g}" for period in bench.periods],
                               steps=[f"{min(period / bench.steps, bench.step_cap):.6g}" for period in bench.periods],
                               stop_periods=f"{4 * bench.cycles + 1 + STOP_MARGIN:.10g}")
    deck = characterise.prepare(bench.folder, text)
    netlist.write_text(f"* cells of the {bench.title}, written by char/energy.py\n" + bench.netlist)
    return deck


def point_wave(bench, point):
    """The waveform of the bench's point-th ramp time, after it has run."""
    return waveform.read_wrdata(bench.folder / f"point_{point}", bench.probes())


def run(bench):
    """Run one bench and measure every instance at every ramp time: ({instance: {ramp in ns: figures}}, log)."""
    deck = write_deck(bench)
    text, bench.seconds = characterise.run_deck(deck)
    results = {instance.name: {} for instance in bench.instances}
    for point, period in enumerate(bench.periods):
        wave = point_wave(bench, point)
        if wave["time"][-1] < (4 * bench.cycles + 1) * period:
            raise EnergyError(f"{bench.folder / f'point_{point}'} stops at {wave['time'][-1]:.4g} s")
        for instance in bench.instances:
            measure = measure_pfal if instance.kind == "pfal" else measure_static
            try:
                figures = measure(wave, instance, period, bench.corner.vdd, bench.warmup)
            except MeasureError as error:
                raise EnergyError(f"{bench.title}, {instance.name} at T = {period / NANO:g} ns: {error}") from None
            figures["run"] = f"{run_name(bench.folder)}/point_{point}"
            results[instance.name][round(period / NANO, 6)] = figures
        if bench.metered:
            results["crosscheck"] = crosscheck_figures(wave, bench, period)
    return results, text


# measurements

def drawn(time, volts, amps, start, stop):
    """Energy into the cell through one terminal at volts, with amps flowing into the cell."""
    return waveform.integral(time, np.broadcast_to(volts, np.shape(amps)) * amps, start, stop)


def pc_current(wave, name):
    """Current from the PC source into one instance."""
    return wave[f"i(vpc_{name})"]


def window_energy(wave, instance, start, stop):
    """Energy in J that PC ("PC") and each data rail (by pin) delivered into one PFAL instance over
    [start, stop]; what a source takes back counts negative."""
    if instance.kind != "pfal":
        raise EnergyError(f"{instance.name} is no PFAL instance")
    rails = {pin: (f"v({net})", f"i({meter})") for pin in rail_pins(instance.pattern)
             for _, net, meter in [rail_nodes(instance, pin)]}
    names = ["time", "v(pc)", f"i(vpc_{instance.name})", *(name for pair in rails.values() for name in pair)]
    missing = [name for name in names if name not in wave]
    if missing:
        raise MeasureError(f"the waveform of {instance.name} has no {', '.join(missing)}")
    if len({np.shape(wave[name]) for name in names}) != 1 or not all(np.all(np.isfinite(wave[name])) for name in names):
        raise MeasureError(f"the waveform of {instance.name} is garbled")
    t = wave["time"]
    found = {"PC": drawn(t, wave["v(pc)"], pc_current(wave, instance.name), start, stop)}
    for pin, (volts, amps) in rails.items():
        found[pin] = drawn(t, wave[volts], wave[amps], start, stop)
    return found


def window_max(time, value, start, stop):
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, value)
    return float(max(edges.max(), value[inside].max() if inside.any() else -np.inf))


def measure_pfal(wave, instance, period, level, warmup):
    """Energy from PC per cycle and per phase, charge into VSS per phase, the well's share, and the
    peak, residual and evaluation of each measured cycle."""
    t, name, bits = wave["time"], instance.name, instance.pattern.bits
    pc, current = wave["v(pc)"], pc_current(wave, name)
    supply, sink = wave[f"i(vdd_{name})"], wave[f"i(vss_{name})"]
    y, y_n = wave[f"v(y_{name})"], wave[f"v(yn_{name})"]
    if not 0 <= warmup < len(bits):
        raise MeasureError(f"{warmup} warm-up cycles leave none of {len(bits)} to measure")
    energy = {phase: [] for phase in PHASES}
    charge = {phase: [] for phase in PHASES}
    well, peaks, residuals, wrong = [], [], [], 0
    for cycle in range(warmup, len(bits)):
        window = cycle_windows(period, cycle)
        for phase, (start, stop) in window.items():
            energy[phase].append(drawn(t, pc, current, start, stop))
            charge[phase].append(waveform.integral(t, sink, start, stop))
        well.append(drawn(t, level, supply, window["rise"][0], window["wait"][1]))
        high, low = (y, y_n) if y_high(instance, cycle) else (y_n, y)
        peaks.append(window_max(t, high, *window["rise"]))
        residuals.append(window_max(t, high, window["fall"][1], window["wait"][1]))
        end = window["hold"][1]
        if not np.interp(end, t, high) > level / 2 > np.interp(end, t, low):
            wrong += 1
    phases = {phase: float(np.mean(values)) for phase, values in energy.items()}
    return {"energy": sum(phases.values()), "phases": phases,
            "vss_charge": {phase: float(np.mean(values)) for phase, values in charge.items()},
            "vdd_energy": float(np.mean(well)), "peak_pct": 100 * min(peaks) / level,
            "residual_v": max(residuals), "wrong_cycles": wrong}


def measure_static(wave, instance, period, level, warmup, tolerance=0.01):
    """Energy from VDD per cycle; the output must have settled at the end of every measured cycle to the
    value that Y of the PFAL cell on the same inputs takes."""
    t, name, bits = wave["time"], instance.name, instance.pattern.bits
    supply = wave[f"i(vdd_{name})"]
    if not 0 <= warmup < len(bits):
        raise MeasureError(f"{warmup} warm-up cycles leave none of {len(bits)} to measure")
    energies = []
    for cycle in range(warmup, len(bits)):
        start, stop = (1 + 4 * cycle) * period, (5 + 4 * cycle) * period
        energies.append(drawn(t, level, supply, start, stop))
        waveform.settled(t, wave[f"v(y_{name})"], level * y_high(instance, cycle), tolerance * level, stop)
    return {"energy": float(np.mean(energies))}


# cross-check

def balance(devices, stored, supplied, tolerance):
    """Devices' energy plus the change in stored energy against what the sources delivered."""
    total = sum(supplied.values())
    ratio = (devices + stored) / total if total > 0 else -math.inf
    return {"supplied": supplied, "devices": devices, "stored": stored, "ratio": ratio,
            "ok": bool(abs(ratio - 1) <= tolerance)}


def crosscheck_windows(kind, period, warmup, measured):
    windows = []
    for cycle in range(warmup, warmup + measured):
        window = cycle_windows(period, cycle)
        windows.append((f"cycle_{cycle}", window["rise"][0], window["wait"][1]))
    if kind == "pfal":
        window = cycle_windows(period, warmup)
        windows.append(("rise_and_hold", window["rise"][0], window["hold"][1]))
    windows.append(("all", windows[0][1], cycle_windows(period, warmup + measured - 1)["wait"][1]))
    return windows


def crosscheck_figures(wave, bench, period):
    """Sum of every device's terminal power plus the change of every capacitor's ½CV², against the energy
    of every source, in each window: the measured cycles, the whole span and, for PFAL, one rise and hold."""
    t, meter = wave["time"], bench.metered
    instance = next(instance for instance in bench.instances if instance.name == "check")
    voltage = {net: wave[f"v({net})"] for _, _, net, _ in meter.meters}
    voltage.update({end: wave[f"v({end})"] for a, b, _ in meter.capacitors for end in (a, b) if end != "0"})
    voltage["0"] = np.zeros_like(t)
    by_device = {}
    for device, terminal, net, name in meter.meters:
        by_device.setdefault(device, {})[terminal] = (voltage[net], wave[f"i({name})"])
    result = {}
    for window, start, stop in crosscheck_windows(instance.kind, period, bench.warmup, bench.measured):
        supplied = {"VDD": drawn(t, voltage[f"vdd_{instance.name}"], wave[f"i(vdd_{instance.name})"], start, stop)}
        if instance.kind == "pfal":
            supplied["PC"] = drawn(t, wave["v(pc)"], pc_current(wave, instance.name), start, stop)
        for label, net, current, sign in meter.rails:
            supplied[label] = sign * drawn(t, wave[f"v({net})"], wave[current], start, stop)
        devices = vds_id = 0.0
        for terminals in by_device.values():
            devices += sum(drawn(t, volts, amps, start, stop) for volts, amps in terminals.values())
            drain, source = terminals["d"], terminals["s"]
            vds_id += drawn(t, drain[0] - source[0], drain[1], start, stop)
        stored = 0.0
        for a, b, farads in meter.capacitors:
            across = np.interp([start, stop], t, voltage[a] - voltage[b])
            stored += farads * (across[1] ** 2 - across[0] ** 2) / 2
        result[window] = balance(devices, stored, supplied, bench.tolerance) | {"vds_id": vds_id}
    return result


# the study

@dataclass
class Study:
    """One PFAL cell and its static reference. data holds the settings with the pair's own sweep."""
    data: dict
    pair: dict
    corners: list
    work: Path
    texts: dict
    ports: dict
    drawn: Sizes
    length: float
    patterns: list
    input_ramp: float

    @property
    def pfal(self):
        return self.pair["pfal"]

    @property
    def static(self):
        return self.pair["static"]

    @property
    def pins(self):
        return pfal_pins(self.pfal)


def pfal_pins(cell):
    (pins,) = [pins for pins, name in PFAL_CELLS.items() if name == cell]
    return pins


def expected_ports(pins, kind):
    if kind == "pfal":
        return {*pins, *(pin + functions.COMPLEMENT for pin in pins), "PC", *OUTPUTS, "VDD", "VSS"}
    return {*pins, "Y", "VDD", "VSS"}


def open_study(netlists, work, data, pfal=None):
    """The study of one pair, by its PFAL cell; the first pair of the settings when none is named."""
    chosen = [pair for pair in data["pairs"] if pfal in (None, pair["pfal"])]
    if not chosen:
        raise EnergyError(f"no pair of {pfal} in the settings")
    pair = chosen[0]
    texts, ports = {}, {}
    for kind in ("pfal", "static"):
        cell = pair[kind]
        if kind == "static" and "static_netlist" in pair:
            path, hint = ROOT / pair["static_netlist"], "the static reference's schematic"
        else:
            path, hint = Path(netlists) / f"{cell}.spice", "run make extract first"
        if not path.is_file():
            raise EnergyError(f"{path} is missing: {hint}")
        texts[cell] = path.read_text()
        ports[cell] = parse_cell(texts[cell], cell)[0]
        expected = expected_ports(pfal_pins(pair["pfal"]), kind)
        if {port.upper() for port in ports[cell]} != expected:
            raise EnergyError(f"{path}: ports {' '.join(ports[cell])}, expected {' '.join(sorted(expected))}")
    _, devices, _ = parse_cell(texts[pair["pfal"]], pair["pfal"])
    lengths = {round(spice_number(device.param("l")) / MICRO, 4) for device in devices}
    if len(lengths) != 1:
        raise EnergyError(f"the PFAL devices have lengths {sorted(lengths)} um")
    sweep = pair_sweep(data, pair)
    slew = characterise.settings()["entry"]["slew_ns"] * NANO
    return Study(data | {"sweep": sweep}, pair, characterise.corners(), Path(work), texts, ports,
                 drawn_sizes(devices), lengths.pop(),
                 patterns(sweep["warmup_cycles"] + sweep["measured_cycles"], sweep["seed"], pfal_pins(pair["pfal"])),
                 slew / (characterise.UPPER - characterise.LOWER))


def open_studies(netlists, work, data):
    return [open_study(netlists, work, data, pair["pfal"]) for pair in data["pairs"]]


def variant_ports(study, variants):
    return {f"{study.pfal}_{variant.name}": study.ports[study.pfal] for variant in variants}


def unclamped(study):
    return Variant(Sizes(0.0, study.drawn.latch, study.drawn.function, study.drawn.pmos))


def pfal_sweep(study, corner, tag):
    """The drawn cell ('drawn') or the drawn cell without its clamps ('unclamped') on every pattern."""
    sweep = study.data["sweep"]
    if tag == "drawn":
        cell, netlist, ports = study.pfal, study.texts[study.pfal], {study.pfal: study.ports[study.pfal]}
    else:
        variant = unclamped(study)
        cell, netlist = f"{study.pfal}_{variant.name}", variant_cell(study.texts[study.pfal], study.pfal, variant)
        ports = variant_ports(study, [variant])
    load = sweep["load_ff"] * FEMTO
    instances = [Instance(f"{tag}_{pattern.name}", cell, "pfal", pattern, load) for pattern in study.patterns]
    folder = study.work / study.pfal / (corner.name if tag == "drawn" else f"{corner.name}_{tag}")
    return Bench(f"{study.pfal} energy sweep ({tag})", folder, corner, netlist, instances,
                 [ramp * NANO for ramp in sweep["ramp_ns"]], sweep["warmup_cycles"], sweep["measured_cycles"],
                 sweep["steps_per_ramp"], ports)


def run_estimates(study, corner):
    """Charging-path current and PMOS threshold curve of one corner, from their own small deck."""
    estimate = study.data["estimate"]
    folder = study.work / study.pfal / f"{corner.name}_estimate"
    nodes = {"PC": "path_pc", "Y": "path_y", "Y_N": "path_yn", "VDD": "vdd", "VSS": "0"}
    rails = []
    for pin, bit in high_data(study.pins).items():
        for name, value in ((pin, bit), (pin + functions.COMPLEMENT, 1 - bit)):
            nodes[name] = f"path_{name.lower().replace('_', '')}"
            rails.append((nodes[name], value * corner.vdd))
    width = study.drawn.pmos
    text = characterise.render(
        "energy_estimate.sp.j2", corner, folder / "cells.spice", cell=study.pfal, rails=rails,
        path_nodes=" ".join(nodes[port.upper()] for port in study.ports[study.pfal]), path_vds=estimate["path_vds"],
        width=width, length=study.length, levels=estimate["vtp_source_v"], vtp_vds=estimate["vtp_vds"],
        gate=estimate["vtp_gate_v"], vtp_current=f"{estimate['vtp_current_per_square'] * width / study.length:.6g}")
    deck = characterise.prepare(folder, text)
    (folder / "cells.spice").write_text(f"* {study.pfal} for its energy estimates, written by char/energy.py\n"
                                        + study.texts[study.pfal])
    log, seconds = characterise.run_deck(deck)
    return estimates(log, estimate["vtp_source_v"]) | {"seconds": seconds, "run": run_name(folder)}


def high_data(pins):
    """The first inputs, counting up from all 0, on which Y is the high output."""
    for bits in itertools.product((0, 1), repeat=len(pins)):
        if functions.evaluate(pfal_function(pins), dict(zip(pins, bits))):
            return dict(zip(pins, bits))
    raise EnergyError(f"Y is never high on {' '.join(pins)}")


def static_sweep(study, corner):
    sweep = study.data["sweep"]
    instances = [Instance(f"static_{pattern.name}", study.static, "static", pattern, sweep["load_ff"] * FEMTO)
                 for pattern in study.patterns]
    return Bench(f"{study.static} energy sweep", study.work / study.static / corner.name, corner,
                 study.texts[study.static], instances, [ramp * NANO for ramp in sweep["ramp_ns"]],
                 sweep["warmup_cycles"], sweep["measured_cycles"], sweep["steps_per_ramp"],
                 {study.static: study.ports[study.static]}, input_ramp=study.input_ramp,
                 step_cap=study.input_ramp / sweep["static_steps_per_input_ramp"])


def crosscheck_bench(study, kind, corner, folder=None):
    """The cell flattened with a meter on every device terminal, on alternating data at one ramp time."""
    check, sweep = study.data["crosscheck"], study.data["sweep"]
    cell = study.pfal if kind == "pfal" else study.static
    cycles = check["warmup_cycles"] + check["measured_cycles"]
    pattern = Pattern("alternating", tuple(every(cycle % 2, study.pins) for cycle in range(cycles)))
    instance = Instance("check", cell, kind, pattern, sweep["load_ff"] * FEMTO)
    return Bench(f"{cell} energy cross-check", Path(folder or study.work / cell / f"{corner.name}_crosscheck"), corner,
                 "", [instance], [check["ramp_ns"] * NANO], check["warmup_cycles"], check["measured_cycles"],
                 sweep["steps_per_ramp"], {cell: study.ports[cell]}, metered=metered(study.texts[cell], cell, instance),
                 input_ramp=study.input_ramp, tolerance=check["tolerance"],
                 step_cap=study.input_ramp / check["static_steps_per_input_ramp"] if kind == "static" else math.inf)


def sizing_variants(study):
    sizing = study.data["sizing"]
    grid = [Variant(Sizes(*widths)) for widths in itertools.product(
        sizing["clamp_um"], sizing["latch_um"], sizing["function_um"], sizing["pmos_um"])]
    for variant in (Variant(study.drawn), unclamped(study)):
        if variant not in grid:
            grid.append(variant)
    return grid


def chunks(items, size):
    return [items[index:index + size] for index in range(0, len(items), size)]


def sizing_benches(study, corner, variants, mode, period=None, label="grid"):
    """Benches for a list of variants: 'check' runs the peak and residual cases at the trapezoid bench's
    shortest ramp, 'energy' runs the random data at one ramp time."""
    sizing, sweep = study.data["sizing"], study.data["sweep"]
    text = study.texts[study.pfal]
    benches = []
    for index, group in enumerate(chunks(variants, sizing["variants_per_run"])):
        netlist = "".join(variant_cell(text, study.pfal, variant) for variant in group)
        if mode == "check":
            cases = [Pattern("a0", (1, 0)), Pattern("a1", (0, 1))]
            instances = [Instance(f"{variant.name}_{pattern.name}_{load}f", f"{study.pfal}_{variant.name}", "pfal",
                                  pattern, load * FEMTO)
                         for variant in group for pattern in cases for load in sizing["check_load_ff"]]
            periods, warmup, measured = [sizing["check_ramp_ns"] * NANO], 1, 1
        else:
            random = next(pattern for pattern in study.patterns if pattern.name == "random")
            instances = [Instance(f"{variant.name}_random", f"{study.pfal}_{variant.name}", "pfal", random,
                                  sweep["load_ff"] * FEMTO) for variant in group]
            periods, warmup, measured = [period], sweep["warmup_cycles"], sweep["measured_cycles"]
        benches.append(Bench(f"{study.pfal} sizing {label} {mode} {index}",
                             study.work / "sizing" / corner.name / f"{label}_{mode}_{index}",
                             corner, netlist, instances, periods, warmup, measured, sweep["steps_per_ramp"],
                             variant_ports(study, group)))
    return benches


def run_name(folder):
    folder = Path(folder).resolve()
    return str(folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder)


def timed_run(bench):
    results, text = run(bench)
    return results, text, bench


# figures from the runs

def estimates(text, levels):
    """Charging-path current and the PMOS threshold gate voltage at each source level, from the log."""
    found = ESTIMATE.findall(text)
    unknown = sorted({name for name, _ in found} - {"path_current", "vtp_gate"})
    if unknown:
        raise EnergyError(f"unknown estimate {', '.join(unknown)} in the log")
    currents = [value for name, value in found if name == "path_current"]
    gates = [value.split() for name, value in found if name == "vtp_gate"]
    if len(currents) != 1:
        raise EnergyError(f"the charging-path current is printed {len(currents)} times")
    if len(gates) != len(levels):
        raise EnergyError(f"{len(gates)} threshold points printed for {len(levels)} source levels")
    try:
        current = float(currents[0])
        points = [(float(source), float(gate)) for source, gate in gates]
    except ValueError as error:
        raise EnergyError(f"an estimate is no number: {error}") from None
    for (source, _), level in zip(points, levels):
        if not math.isclose(source, level, abs_tol=1e-6):
            raise EnergyError(f"threshold printed at {source} V where {level} V was stepped")
    if not current > 0 or not all(math.isfinite(value) for point in points for value in point):
        raise EnergyError(f"the charging path carries {current} A")
    return {"path_current": current, "vtp": [(source, source - gate) for source, gate in points]}


def vtp_at(points, source):
    levels = [level for level, _ in points]
    if not levels[0] <= source <= levels[-1]:
        raise EnergyError(f"residual {source:.3f} V lies outside the threshold sweep, {levels[0]} to {levels[-1]} V")
    return float(np.interp(source, levels, [vtp for _, vtp in points]))


def ratio(pfal, static):
    return pfal / static if static > 0 else math.inf


def best_ratio(ratios):
    """(ramp, ratio) of the least ratio; the shorter ramp wins a tie."""
    if not ratios:
        raise EnergyError("no ratio to choose from")
    return min(ratios.items(), key=lambda item: (item[1], item[0]))


def worse_same(pfal, static, ramp):
    """The constant-data figure with more PFAL energy, and the static figure on the same data value."""
    name = max(("same_1", "same_0"), key=lambda pattern: pfal[pattern][ramp]["energy"])
    return name, pfal[name][ramp], static[name][ramp]


def corner_summary(study, corner, pfal_results, static_results, found):
    sweep, load = study.data["sweep"], study.data["sweep"]["load_ff"] * FEMTO
    pfal = {tag: {pattern.name: pfal_results[f"{tag}_{pattern.name}"] for pattern in study.patterns}
            for tag in ("drawn", "unclamped")}
    static = {pattern.name: static_results[f"static_{pattern.name}"] for pattern in study.patterns}
    wiring = output_capacitance(study.texts[study.pfal], study.pfal)
    capacitance = wiring + load
    resistance = study.data["estimate"]["path_vds"] / found["path_current"]
    vtp = {}
    for tag in pfal:
        residual = max(figures["residual_v"] for by_ramp in pfal[tag].values() for figures in by_ramp.values())
        vtp[tag] = {"residual_v": residual, "vtp_v": vtp_at(found["vtp"], residual)}
    rows = []
    ratios = {}
    for ramp in sweep["ramp_ns"]:
        period = ramp * NANO
        adiabatic = resistance * capacitance / period * capacitance * corner.vdd ** 2
        for name in ("same", "alternating", "random"):
            row = {"ramp_ns": ramp, "pattern": name, "estimate_rc": adiabatic}
            for tag in ("drawn", "unclamped"):
                if name == "same":
                    data_value, figures, reference = worse_same(pfal[tag], static, ramp)
                    row[f"{tag}_data"] = data_value
                else:
                    figures, reference = pfal[tag][name][ramp], static[name][ramp]
                row[tag] = figures["energy"]
                row[f"{tag}_ratio"] = ratio(figures["energy"], reference["energy"])
                row[f"{tag}_static"] = reference["energy"]
                row[f"{tag}_estimate_vtp"] = capacitance * vtp[tag]["vtp_v"] ** 2 / 2
                if figures["wrong_cycles"]:
                    raise EnergyError(f"{study.pfal} ({tag}) at {corner.name}, T = {ramp} ns, {name} data: "
                                      f"{figures['wrong_cycles']} cycles evaluated the wrong value")
            row["static"] = row["drawn_static"]
            rows.append(row)
            if name == "random":
                ratios[ramp] = row["drawn_ratio"]
    best = best_ratio(ratios)
    return {"pfal": pfal, "static": static, "rows": rows,
            "estimates": {"wiring_f": wiring, "capacitance_f": capacitance, "resistance_ohm": resistance,
                          "path_current_a": found["path_current"], "vtp_curve": found["vtp"], "vtp": vtp,
                          "run": found["run"]},
            "best": {"ramp_ns": best[0], "ratio": best[1]}}


def sizing_candidates(variants, checks, energies, corners, limits):
    """One row per variant with its worst peak and residual and its energy at each corner."""
    rows = []
    for variant in variants:
        row = {"name": variant.name, "change": variant.change,
               **{role: getattr(variant.sizes, role) for role in ROLES},
               "eligible": variant.sizes.clamp > 0 and not variant.change, "corners": {}}
        for corner in corners:
            cases = [figures for key, by_ramp in checks[corner].items() if key.startswith(f"{variant.name}_")
                     and key[len(variant.name) + 1:].startswith(("a0_", "a1_")) for figures in by_ramp.values()]
            if not cases:
                raise EnergyError(f"no peak and residual cases for {variant.name} at {corner}")
            (energy,) = energies[corner][f"{variant.name}_random"].values()
            row["corners"][corner] = {
                "peak_pct": min(case["peak_pct"] for case in cases),
                "residual_v": max(case["residual_v"] for case in cases),
                "wrong_cycles": sum(case["wrong_cycles"] for case in cases) + energy["wrong_cycles"],
                "energy": energy["energy"], "run": energy["run"]}
        row["meets"] = all(figures["peak_pct"] >= limits["peak_pct"] and figures["residual_v"] <= limits["residual_v"]
                           and figures["wrong_cycles"] == 0 for figures in row["corners"].values())
        rows.append(row)
    return rows


def choose(candidates, corner):
    """The eligible candidate that meets every constraint with the least energy at the corner; a tie goes
    to the smaller total width."""
    meeting = [row for row in candidates if row["eligible"] and row["meets"]]
    if not meeting:
        return None
    return min(meeting, key=lambda row: (row["corners"][corner]["energy"], sum(row[role] for role in ROLES),
                                         row["name"]))


# report

def write_report(summary, path):
    report = characterise.TEMPLATES.get_template("energy.md.j2").render(summary=summary, phases=PHASES, roles=ROLES)
    Path(path).write_text(report)


def write_plot(summary, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    pairs = list(summary["pairs"].items())
    corners = list(pairs[0][1]["corners"])
    figure, axes = pyplot.subplots(len(pairs), len(corners), figsize=(9, 1.0 + 3.4 * len(pairs)), sharey="row",
                                   dpi=90, squeeze=False)
    for row_axes, (cell, pair) in zip(axes, pairs):
        for axis, corner in zip(row_axes, corners):
            rows = pair["corners"][corner]["rows"]
            for pattern, style in (("random", "-"), ("alternating", "--"), ("same", ":")):
                picked = [row for row in rows if row["pattern"] == pattern]
                ramps = [row["ramp_ns"] for row in picked]
                axis.plot(ramps, [row["drawn"] / FEMTO for row in picked], "C0" + style, marker="o", ms=3,
                          label=f"PFAL, {pattern}")
                axis.plot(ramps, [row["unclamped"] / FEMTO for row in picked], "C1" + style, marker="s", ms=3,
                          label=f"PFAL unclamped, {pattern}")
                if pattern != "same":
                    axis.plot(ramps, [row["static"] / FEMTO for row in picked], "C2" + style,
                              label=f"static, {pattern}")
            picked = [row for row in rows if row["pattern"] == "random"]
            ramps = [row["ramp_ns"] for row in picked]
            axis.plot(ramps, [row["estimate_rc"] / FEMTO for row in picked], "k-.", lw=0.8, label="(RC/T)·C·V²")
            axis.plot(ramps, [row["drawn_estimate_vtp"] / FEMTO for row in picked], "k:", lw=0.8, label="C·|Vtp|²/2")
            axis.set_title(f"{cell} against {pair['static']}, {corner}", fontsize=8)
            axis.set_xlabel("T, ns")
            axis.grid(alpha=0.3)
        row_axes[0].set_ylabel("energy per cycle, fJ")
    handles, labels = axes[0][0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=5, fontsize=7, frameon=False)
    figure.tight_layout(rect=(0, 0.9 / (1.0 + 3.4 * len(pairs)), 1, 1))
    figure.savefig(path)
    pyplot.close(figure)


# runs

def run_crosschecks(study, pool, kinds, corners, work=None):
    jobs = {}
    for corner in corners:
        for kind in kinds:
            cell = study.pfal if kind == "pfal" else study.static
            folder = Path(work) / cell / f"{corner.name}_crosscheck" if work else None
            jobs[kind, corner.name] = pool.submit(timed_run, crosscheck_bench(study, kind, corner, folder))
    return jobs


def crosscheck_result(results, bench):
    check = results["crosscheck"]
    (figures,) = results["check"].values()
    return {"windows": check, "ok": all(window["ok"] for window in check.values()), "energy": figures["energy"],
            "ramp_ns": bench.periods[0] / NANO, "seconds": bench.seconds, "run": run_name(bench.folder)}


def study_all(studies, jobs):
    """Every pair's sweep, estimates and cross-check, and the sizing study on its own pair, in a pool of
    jobs ngspice runs."""
    timing = {}
    sized = next((study for study in studies if study.pair.get("sizing")), None)
    # the sized pair comes first, so its sizing runs queue as early as they can
    studies = sorted(studies, key=lambda study: study is not sized)
    if sized:
        limits = bounds()
        check_widths(sized.data["sizing"], width_limits())
        variants = sizing_variants(sized)
    pool = ThreadPoolExecutor(max_workers=max(1, jobs))
    try:
        sweeps = {}
        for study in studies:
            for corner in study.corners:
                for tag in ("drawn", "unclamped"):
                    sweeps[study.pfal, tag, corner.name] = pool.submit(timed_run, pfal_sweep(study, corner, tag))
        for study in studies:
            for corner in study.corners:
                sweeps[study.pfal, "static", corner.name] = pool.submit(timed_run, static_sweep(study, corner))
                sweeps[study.pfal, "estimate", corner.name] = pool.submit(run_estimates, study, corner)
        checks = {study.pfal: run_crosschecks(study, pool, ("pfal", "static"), study.corners) for study in studies}
        if sized:
            sizing_checks = {corner.name: [pool.submit(timed_run, bench)
                                           for bench in sizing_benches(sized, corner, variants, "check")]
                             for corner in sized.corners}

        settings_used = {group: studies[0].data[group] for group in ("crosscheck", "estimate", "sizing")}
        summary = {"settings": settings_used | {"input_ramp_ns": studies[0].input_ramp / NANO,
                                                "limits": limits if sized else None},
                   "pairs": {}, "sizing": None, "seconds": timing}
        for study in studies:
            pair = {"static": study.static, "pins": study.pins, "rails": rail_pins(study.patterns[0]),
                    "sweep": study.data["sweep"],
                    "patterns": {pattern.name: pattern.bits for pattern in study.patterns},
                    "drawn": study.drawn.__dict__, "corners": {}}
            summary["pairs"][study.pfal] = pair
            for corner in study.corners:
                pfal_results = {}
                for tag in ("drawn", "unclamped"):
                    results, _, bench = sweeps[study.pfal, tag, corner.name].result()
                    pfal_results.update(results)
                    timing[f"{study.pfal} {tag} sweep {corner.name}"] = bench.seconds
                static_results, _, static_bench = sweeps[study.pfal, "static", corner.name].result()
                found = sweeps[study.pfal, "estimate", corner.name].result()
                pair["corners"][corner.name] = corner_summary(study, corner, pfal_results, static_results, found)
                timing[f"{study.static} sweep {corner.name}"] = static_bench.seconds
                timing[f"{study.pfal} estimates {corner.name}"] = found["seconds"]
            if study is sized:
                best = {name: figures["best"]["ramp_ns"] * NANO for name, figures in pair["corners"].items()}
                energy_runs = {corner.name: [pool.submit(timed_run, bench) for bench in
                                             sizing_benches(sized, corner, variants, "energy", best[corner.name])]
                               for corner in sized.corners}

        for study in studies:
            for corner in study.corners:
                cell_checks = {}
                for kind in ("pfal", "static"):
                    results, _, bench = checks[study.pfal][kind, corner.name].result()
                    cell_checks[study.pfal if kind == "pfal" else study.static] = crosscheck_result(results, bench)
                    timing[f"{bench.instances[0].cell} cross-check {corner.name}"] = bench.seconds
                summary["pairs"][study.pfal]["corners"][corner.name]["crosscheck"] = cell_checks

        if sized:
            summary["sizing"] = sizing_study(sized, pool, variants, sizing_checks, energy_runs, best, limits, timing)
    except BaseException:
        # a failed run stops the study at once rather than after every queued run
        pool.shutdown(wait=False, cancel_futures=True)
        raise
    pool.shutdown()
    return summary


def sizing_study(study, pool, variants, sizing_checks, energy_runs, best, limits, timing):
    """The choice among the sizing candidates, and the other changes run on it."""
    def collect(jobs, label):
        merged = {}
        for corner, runs in jobs.items():
            merged[corner] = {}
            for index, job in enumerate(runs):
                results, _, bench = job.result()
                merged[corner].update(results)
                timing[f"sizing {label} {corner} {index}"] = bench.seconds
        return merged

    checked, energies = collect(sizing_checks, "check"), collect(energy_runs, "energy")
    corners = [corner.name for corner in study.corners]
    candidates = sizing_candidates(variants, checked, energies, corners, limits)
    chosen = choose(candidates, characterise.typical().name)

    base = Sizes(**{role: chosen[role] for role in ROLES}) if chosen else study.drawn
    others = [Variant(base, change) for change in CHANGES]
    other_checks = {corner.name: [pool.submit(timed_run, bench)
                                  for bench in sizing_benches(study, corner, others, "check", label="change")]
                    for corner in study.corners}
    other_energies = {corner.name: [pool.submit(timed_run, bench) for bench in
                                    sizing_benches(study, corner, others, "energy", best[corner.name], "change")]
                      for corner in study.corners}
    changed = sizing_candidates(others, collect(other_checks, "change check"),
                                collect(other_energies, "change energy"), corners, limits)
    return {"cell": study.pfal, "candidates": candidates, "chosen": chosen, "changes": changed, "base": base.key,
            "drawn": Variant(study.drawn).name, "objective_corner": characterise.typical().name,
            "ramp_ns": {name: period / NANO for name, period in best.items()}, "descriptions": CHANGES}


def print_crosscheck(cell, corner, result):
    worst = max(result["windows"].values(), key=lambda window: abs(window["ratio"] - 1))
    verdict = "agrees" if result["ok"] else "DISAGREES"
    print(f"cross-check {cell} {corner}: {verdict}, worst window {worst['ratio']:.4f} of the sources' energy "
          f"({result['seconds']:.1f} s)")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlists", default="build/extracted", help="folder of CELL.spice from signoff extract")
    parser.add_argument("--work", default="build/energy", help="run folders, the summary, the report and the plot")
    parser.add_argument("--jobs", type=characterise.ngspice_runs, default=len(os.sched_getaffinity(0)),
                        help="ngspice runs at once")
    parser.add_argument("--settings", default=SETTINGS, help="the study's settings")
    parser.add_argument("--crosscheck", action="store_true", help="only the cross-check, one point per cell and corner")
    parser.add_argument("--kind", choices=("pfal", "static"), action="append",
                        help="with --crosscheck: these cells only")
    parser.add_argument("--corner", action="append", help="with --crosscheck: these corners only")
    parser.add_argument("--cell", action="append", help="with --crosscheck: the pairs of these PFAL cells only")
    args = parser.parse_args(argv)

    start = time.monotonic()
    work = Path(args.work)
    try:
        if "PDK_ROOT" not in os.environ:
            raise EnergyError("PDK_ROOT is not set")
        if shutil.which("ngspice") is None:
            raise EnergyError("ngspice is not on PATH")
        data = settings(args.settings)
        if args.crosscheck:
            names = [pair["pfal"] for pair in data["pairs"]]
            unknown = sorted(set(args.cell or ()) - set(names))
            if unknown:
                raise EnergyError(f"no pair of {', '.join(unknown)} in the settings")
            studies = [open_study(args.netlists, work, data, name) for name in names
                       if not args.cell or name in args.cell]
            corners = [corner for corner in studies[0].corners if not args.corner or corner.name in args.corner]
            if args.corner and len(corners) != len(args.corner):
                raise EnergyError(f"unknown corner among {', '.join(args.corner)}")
            failed = False
            with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
                jobs = [(study, run_crosschecks(study, pool, args.kind or ("pfal", "static"), corners, work))
                        for study in studies]
                for study, by_kind in jobs:
                    for (kind, corner), job in by_kind.items():
                        results, _, bench = job.result()
                        result = crosscheck_result(results, bench)
                        print_crosscheck(study.pfal if kind == "pfal" else study.static, corner, result)
                        failed |= not result["ok"]
            print(f"time energy cross-check: {time.monotonic() - start:.1f} s")
            return 1 if failed else 0

        studies = open_studies(args.netlists, work, data)
        work.mkdir(parents=True, exist_ok=True)
        for name in ("summary.json", "energy.md", "energy.png"):
            (work / name).unlink(missing_ok=True)
        summary = study_all(studies, args.jobs)
    except (EnergyError, CharError, MeasureError, functions.FunctionError, OSError, KeyError) as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1

    summary["seconds"]["total"] = time.monotonic() - start
    (work / "summary.json").write_text(json.dumps(summary, indent=1))
    write_report(summary, work / "energy.md")
    write_plot(summary, work / "energy.png")
    failed = False
    for cell, pair in summary["pairs"].items():
        for corner, figures in pair["corners"].items():
            best = figures["best"]
            print(f"energy {cell} against {pair['static']} {corner}: best ratio on random data {best['ratio']:.3f} "
                  f"at T = {best['ramp_ns']:g} ns")
            for checked, result in figures["crosscheck"].items():
                print_crosscheck(checked, corner, result)
                failed |= not result["ok"]
    if summary["sizing"]:
        chosen = summary["sizing"]["chosen"]
        print(f"energy sizing of {summary['sizing']['cell']}: "
              f"{chosen['name'] if chosen else 'no candidate meets the constraints'}")
    print(f"time energy: {summary['seconds']['total']:.1f} s with {args.jobs} ngspice runs at once; "
          f"report in {work / 'energy.md'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
