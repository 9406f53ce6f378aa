#!/usr/bin/env python3
"""Run the PFAL setup and hold benches by hand on the schematics or the extracted netlists, at the corners of the specification."""

import argparse
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run_trapezoid as trapezoid  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
BENCHES = Path(__file__).resolve().parent
CELLS = {"inv": "kahv_pfal_inv_1", "and2": "kahv_pfal_and2_1"}
WORK = ROOT / "build" / "setup_hold_dev"

FLAGS = ("setup_rising_works", "setup_rising_short_disturbed", "c2_disturbed",
         "hold_rising_works", "hold_rising_short_disturbed",
         "hold_falling_works", "hold_falling_short_disturbed", "c1_disturbed")
VALUES = ("setup_rising_edge_ns", "setup_rising_ns", "hold_rising_ns", "hold_falling_ns")
PRINTED = re.compile(r"^(\w+) = (\S+)\s*$", re.M)

BenchError = trapezoid.BenchError


def deck(cell):
    return BENCHES / f"pfal_setup_hold_{cell}.sp"


def figures_of(cell):
    return [f"{cell}_{name}" for name in FLAGS + VALUES]


def write_wrapper(folder, corner, cell, cells, pc_slew=None, rail_slew=None):
    """Write the run folder: the kit's start-up file, the cell as ngspice reads it, and the wrapper deck."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / trapezoid.MODELS / ".spiceinit", folder)
    (folder / "cells.spice").write_text(cells)

    lines = [f"* PFAL setup and hold of {CELLS[cell]} at {corner['name']}",
             f".lib cornerMOShv.lib mos_{corner['process']}",
             ".option seed=1",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}",
             ".include cells.spice"]
    if pc_slew or rail_slew:
        lines.append(".control")
        if pc_slew:
            lines.append(f"set pc_slew = {pc_slew:g}")
        if rail_slew:
            lines.append(f"set rail_slew = {rail_slew:g}")
        lines.append(".endc")
    lines += [f".include {deck(cell)}", ".end"]
    wrapper = folder / "wrapper.sp"
    wrapper.write_text("\n".join(lines) + "\n")
    return wrapper


def netlist(cell, folder=None):
    """The extracted netlist of signoff extract, or the schematic with its devices as subcircuit calls."""
    name = CELLS[cell]
    if folder is None:
        return trapezoid.for_ngspice((ROOT / "cells" / f"{name}.cdl").read_text())
    path = Path(folder) / f"{name}.spice"
    if not path.is_file():
        sys.exit(f"no extracted netlist {path}: run make extract first")
    return path.read_text()


def read_figures(text, cell):
    """Every figure of the cell printed exactly once as a finite number, each flag 0 or 1, in a log with no ngspice error."""
    figures = trapezoid.read_figures(text, figures_of(cell))
    for name, value in figures.items():
        if name.removeprefix(f"{cell}_") in FLAGS and value not in (0, 1):
            raise BenchError(f"{name} = {value:g} is neither 0 nor 1")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", action="append", choices=list(CELLS), help="inv or and2 (default: both)")
    parser.add_argument("--corner", action="append", help="a corner of signoff/kahv.limits.toml (default: every corner)")
    parser.add_argument("--pc-slew", type=float, help="PC's 60 to 90%% transition in ns, in place of the bench's 3 ns")
    parser.add_argument("--rail-slew", type=float, help="the rails' 60 to 90%% transition in ns, in place of 0.06 ns")
    parser.add_argument("--netlists", type=Path, help="folder of the extracted netlists, in place of the schematics")
    parser.add_argument("--work", type=Path, default=WORK)
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args()
    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set")

    known = trapezoid.corners()
    if unknown := [name for name in args.corner or [] if name not in known]:
        sys.exit(f"unknown corner {', '.join(unknown)}; the corners are {', '.join(known)}")
    runs = [(cell, name) for cell in args.cell or list(CELLS) for name in args.corner or list(known)]
    pc_slew = args.pc_slew * 1e-9 if args.pc_slew else None
    rail_slew = args.rail_slew * 1e-9 if args.rail_slew else None

    def one(cell, name):
        wrapper = write_wrapper(args.work / cell / name, known[name], cell, netlist(cell, args.netlists), pc_slew, rail_slew)
        start = time.monotonic()
        return wrapper, trapezoid.run(wrapper), time.monotonic() - start

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        done = {key: pool.submit(one, *key) for key in runs}
    failed = False
    for (cell, name), job in done.items():
        wrapper, text, seconds = job.result()
        failed |= not trapezoid.show(f"{CELLS[cell]} at {name} ({seconds:.0f} s)",
                                     lambda: read_figures(text, cell), wrapper.parent, width=36)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
