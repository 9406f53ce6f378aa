#!/usr/bin/env python3
"""Run the PFAL trapezoid bench by hand on the schematics or the extracted netlists, at the corners of the specification."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "char" / "benches" / "pfal_trapezoid.sp"
LIMITS = ROOT / "signoff" / "kahv.limits.toml"
GROUPS = {"kahv_pfal_inv_1": "inv", "kahv_pfal_and2_1": "and2"}
CELLS = tuple(GROUPS)
WORK = ROOT / "build" / "trapezoid_dev"
MODELS = "ihp-sg13g2/libs.tech/ngspice"

FIGURES = (
    "inv_peak_pct", "inv_residual_v", "inv_residual_pct", "inv_held_ok",
    "and2_peak_pct", "and2_residual_v", "and2_residual_pct", "and2_held_ok",
    "inv_unclamped_peak_pct", "inv_unclamped_residual_v", "and2_unclamped_peak_pct", "and2_unclamped_residual_v",
)
PRINTED = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
ERROR = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such command|failed!", re.I | re.M)


class BenchError(Exception):
    pass


def corners(path=LIMITS):
    found = tomllib.loads(Path(path).read_text()).get("corner", [])
    if not found:
        raise BenchError(f"{path} names no corner")
    return {corner["name"]: corner for corner in found}


def for_ngspice(text):
    """The kit's MOSFETs are subcircuits in ngspice, so a CDL device line needs an X in front."""
    return re.sub(r"(?im)^(m\S*\s(?:\S+\s+){4}sg13_)", r"X\1", text)


def write_wrapper(folder, corner, cells, periods=None, waveforms=False):
    """Write the run folder: the kit's start-up file, the cells as ngspice reads them, and the wrapper deck."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / MODELS / ".spiceinit", folder)
    (folder / "cells.spice").write_text(cells)

    lines = [f"* PFAL trapezoid at {corner['name']}",
             f".lib cornerMOShv.lib mos_{corner['process']}",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}",
             ".include cells.spice"]
    if periods or waveforms:
        lines.append(".control")
        if periods:
            lines.append("set periods = ( " + " ".join(f"{period:g}" for period in periods) + " )")
        if waveforms:
            lines.append("set waveforms")
        lines.append(".endc")
    lines += [f".include {BENCH}", ".end"]
    deck = folder / "wrapper.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def schematics():
    return "".join(for_ngspice((ROOT / "cells" / f"{cell}.cdl").read_text()) for cell in CELLS)


def extracted(folder):
    """The netlists of signoff extract, whose devices are already subcircuit calls."""
    paths = [Path(folder) / f"{cell}.spice" for cell in CELLS]
    if missing := [str(path) for path in paths if not path.is_file()]:
        sys.exit(f"no extracted netlist {', '.join(missing)}: run make extract first")
    return "".join(path.read_text() for path in paths)


def run(deck):
    """Run ngspice on the wrapper in its folder and return the log's text."""
    folder = Path(deck).parent
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        subprocess.run(["ngspice", "-b", Path(deck).name], cwd=folder, env=environment,
                       stdout=log, stderr=subprocess.STDOUT, check=False)
    return (folder / "ngspice.log").read_text(errors="replace")


def read_figures(text, names=FIGURES):
    """Every figure printed exactly once as a finite number, in a log with no ngspice error."""
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if errors:
        raise BenchError(f"ngspice: {errors[0]}")

    printed = {}
    for name, value in PRINTED.findall(text):
        if name in names:
            printed.setdefault(name, []).append(value)
    figures = {}
    for name in names:
        values = printed.get(name, [])
        if len(values) != 1:
            raise BenchError(f"{name} is printed {len(values)} times")
        try:
            figures[name] = float(values[0])
        except ValueError:
            raise BenchError(f"{name} = {values[0]} is no number") from None
        if not math.isfinite(figures[name]):
            raise BenchError(f"{name} = {values[0]}")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help="a corner of signoff/kahv.limits.toml (default: every corner)")
    parser.add_argument("--periods", type=float, nargs="+", help="ramp times in seconds, in place of the bench's sweep")
    parser.add_argument("--netlists", type=Path, help="folder of the extracted netlists, in place of the schematics")
    parser.add_argument("--work", type=Path, default=WORK)
    parser.add_argument("--jobs", type=int, default=1, help="corners run at once, one ngspice process each")
    parser.add_argument("--toml", type=Path, help="also write the cells' worst figures to this file (extracted netlists, "
                                                  "the bench's own sweep and every corner only)")
    args = parser.parse_args()
    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set")
    if args.jobs < 1:
        sys.exit("--jobs must be at least 1")
    if args.toml and (not args.netlists or args.periods or args.corner):
        sys.exit("--toml needs --netlists, the bench's own sweep and every corner")

    known = corners()
    names = args.corner or list(known)
    if unknown := [name for name in names if name not in known]:
        sys.exit(f"unknown corner {', '.join(unknown)}; the corners are {', '.join(known)}")
    cells = extracted(args.netlists) if args.netlists else schematics()

    def one(name):
        deck = write_wrapper(args.work / name, known[name], cells, args.periods)
        start = time.monotonic()
        return deck, run(deck), time.monotonic() - start

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        runs = dict(zip(names, pool.map(one, names)))

    failed = False
    for name, (deck, text, seconds) in runs.items():
        failed |= not show(f"{name} ({seconds:.0f} s)", lambda: read_figures(text), deck.parent)
    if failed:
        return 1
    if args.toml:
        try:
            write_toml(args.toml, {name: read_figures(text) for name, (_, text, _) in runs.items()})
        except BenchError as error:
            sys.exit(str(error))
        print(f"wrote {args.toml}")
    return 0


def sweep():
    """(periods in ns, loads in fF) of the bench's own sweep, as its deck states them."""
    text = BENCH.read_text()
    periods = re.search(r"(?m)^\s*set periods = \(([^)]*)\)", text)
    loads = sorted({float(load) for load in re.findall(r"(?m)^X\w+_load .* c=([\d.]+)f\s*$", text)})
    if not periods or not loads:
        raise BenchError(f"{BENCH} states no sweep of periods and loads")
    return [float(period) * 1e9 for period in periods[1].split()], loads


def write_toml(path, found):
    periods, loads = sweep()
    lines = ["# Generated by char/benches/run_trapezoid.py (make trapezoid) from the extracted netlists; do not edit.",
             "# Worst of the bench pfal_trapezoid over its periods T and loads on each output, every legal data value",
             "# after the opposite data, as signoff sim signoff/kahv.toml pfal_trapezoid finds it.",
             "# peak_pct: least share of the PC peak that the output meant to be high reaches by the end of PC's rise.",
             "# residual_v: greatest voltage on the output that was high, from the end of PC's fall through the wait.",
             "# held_ok: 1 when at the end of every hold the output the Verilog model makes 1 is above 90% of the peak",
             "# and the other within 10% of ground. unclamped_: the bench's copy of the cell without its clamps, with the",
             "# schematic's sizes.",
             f"periods_ns = [{', '.join(f'{period:g}' for period in periods)}]",
             f"loads_ff = [{', '.join(f'{load:g}' for load in loads)}]",
             ""]
    for cell, group in GROUPS.items():
        for corner, figures in found.items():
            lines += ["[[figure]]", f'cell = "{cell}"', f'corner = "{corner}"',
                      f"peak_pct = {figures[group + '_peak_pct']:.2f}",
                      f"residual_v = {figures[group + '_residual_v']:.3f}",
                      f"held_ok = {figures[group + '_held_ok']:.0f}",
                      f"unclamped_peak_pct = {figures[group + '_unclamped_peak_pct']:.2f}",
                      f"unclamped_residual_v = {figures[group + '_unclamped_residual_v']:.3f}", ""]
    Path(path).write_text("\n".join(lines))


def show(title, figures, folder, width=28):
    """Print a run's figures under its title, or why it has none; True when it has them."""
    print(title)
    try:
        for figure, value in figures().items():
            print(f"  {figure:{width}s} {value:.4f}")
    except BenchError as error:
        print(f"  FAILED: {error}; see {folder / 'ngspice.log'}")
        return False
    return True


if __name__ == "__main__":
    sys.exit(main())
