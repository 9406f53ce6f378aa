#!/usr/bin/env python3
"""Run the schematic study decks in ngspice and print their figures."""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

STUDY = Path(__file__).resolve().parent
BUILD = STUDY.parents[1] / "build" / "study"
DECKS = ["ecrl_hold.sp", "pfal_two_stage.sp", "clear_residual_tt.sp", "clear_residual_ss.sp"]

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)")
MEAS = re.compile(r"^\s*meas\s+tran\s+(\w+)", re.IGNORECASE)
ECHO = re.compile(r'^\s*echo\s+"(\w+)\s*=', re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)


def expected_figures(deck):
    names = []
    for line in deck.read_text().splitlines():
        match = MEAS.match(line) or ECHO.match(line)
        if match:
            names.append(match.group(1).lower())
        include = INCLUDE.match(line)
        if include:
            names += expected_figures(deck.parent / include.group(1))
    return names


def run(name):
    deck = STUDY / name
    folder = BUILD / deck.stem
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=env,
                                stdout=log, stderr=subprocess.STDOUT)
    figures, missing = read_figures((folder / "ngspice.log").read_text(errors="replace"), expected_figures(deck))
    return name, result.returncode, figures, missing


def read_figures(text, expected):
    """({figure: value} printed as 'name = number', [expected figures that are missing or garbled])."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures, [figure for figure in expected if figure not in figures]


def run_all():
    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set")

    # two ngspice runs at once on the shared machine
    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(run, DECKS))


def main():
    results = run_all()

    failed = False
    for name, code, figures, missing in results:
        print(name)
        for figure, value in figures.items():
            print(f"  {figure:20s} {value: .4g}")
        if code != 0 or missing:
            failed = True
            print(f"  FAILED: exit {code}, missing {' '.join(missing) or 'none'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
