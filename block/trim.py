#!/usr/bin/env python3
"""Find the trim stubs of block/flow.tcl from the balance deck's figures, and print the table for it."""

import argparse
import itertools
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from decks import balance  # noqa: E402

KINDS = ("quiet", "ground", "clock", "anti")
# a stub that starts on a Via2 is held to the Metal3 minimum area
SHORTEST = {"quiet": 0.0, "ground": 0.5, "clock": 0.5, "anti": 0.5}
PROBE_UM = 2.0
# aim well inside the deck's allowance, so that a small change elsewhere does not tip a pair over
TARGET = 0.25
ROUNDS = 4


class NoRoom(Exception):
    """A trim the flow could not draw."""

    def __init__(self, net):
        super().__init__(net)
        self.net = net


def figures(trims, work):
    """{first net: (second net, total difference, charge difference, allowed)} in fF, for one run of the flow."""
    work.mkdir(parents=True, exist_ok=True)
    table = " ".join(f"{net} {kind} {length:.2f}" for net, kind, length in trims)
    environment = dict(os.environ, BLOCK_OUT=str(work), TRIMS=table)
    done = subprocess.run(["openroad", "-exit", str(ROOT / "block/flow.tcl")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    if done.returncode:
        room = re.search(r"(\S+): no room for", done.stdout + done.stderr)
        if room:
            raise NoRoom(room[1])
        raise SystemExit(f"the flow failed with trims '{table}':\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    subprocess.run([sys.executable, str(ROOT / "block/stream.py"), "--def", str(work / "central.def"),
                    "--gds", str(ROOT / "build/gds"), "--out", str(work / "central.gds")], check=True,
                   capture_output=True)
    try:
        _, pairs = balance.run(work / "central.gds", work, routed_def=work / "central.def")
    except balance.CouldNotRun as error:
        raise SystemExit(f"balance could not run: {error}")
    return {pair.first: (pair.second, pair.first_ff - pair.second_ff, pair.pc_ff, pair.allowed_ff) for pair in pairs}


def probe(base, work):
    """{(net, kind): (total, charge) per um of stub}, with one kind on one side of every pair at a time."""
    slopes = {}
    for kind, side in itertools.product(KINDS, (0, 1)):
        nets = {(first, second)[side]: first for first, (second, *_) in base.items()}
        while nets:
            try:
                found = figures([(net, kind, PROBE_UM) for net in nets], work / f"{kind}_{side}")
                break
            except NoRoom as missing:
                del nets[missing.net]
        for net, first in nets.items():
            slopes[net, kind] = tuple((found[first][index] - base[first][index]) / PROBE_UM for index in (1, 2))
    return slopes


def cancel(residual, pair):
    """Lengths of two stubs that cancel a residual, or None when their slopes are parallel."""
    (a1, b1), (a2, b2) = pair
    determinant = a1 * b2 - a2 * b1
    if abs(determinant) < 1e-6:
        return None
    return (-residual[0] * b2 + residual[1] * a2) / determinant, (-residual[1] * a1 + residual[0] * b1) / determinant


def solve(residual, stubs, slopes):
    """Lengths that cancel a residual exactly, the third stub stepped through its lengths, or None."""
    steps = [SHORTEST[stubs[2][1]] + 0.05 * index for index in range(100)] if len(stubs) > 2 else [0.0]
    for extra in steps:
        left = [residual[index] + (slopes[stubs[2]][index] * extra if len(stubs) > 2 else 0) for index in (0, 1)]
        lengths = cancel(left, (slopes[stubs[0]], slopes[stubs[1]]))
        if lengths and all(length >= SHORTEST[stub[1]] for stub, length in zip(stubs, lengths)):
            return [*lengths, extra][:len(stubs)]
    return None


def choose(residual, allowed, candidates, slopes):
    """The fewest stubs, then the least added capacitance, that bring both figures within TARGET of allowed."""
    options = []
    for stub in candidates:
        for step in range(1, 2000):
            length = step * 0.01
            left = [residual[index] + slopes[stub][index] * length for index in (0, 1)]
            if length >= SHORTEST[stub[1]] and max(map(abs, left)) <= TARGET * allowed:
                options.append(([stub], [length]))
    for stubs in [*itertools.combinations(candidates, 2), *itertools.permutations(candidates, 3)]:
        if len(stubs) == 3 and stubs[0] > stubs[1]:
            continue
        lengths = solve(residual, stubs, slopes)
        if lengths:
            options.append((list(stubs), lengths))
    if not options:
        return None

    def added(option):
        return sum(length * (abs(slopes[stub][0]) + abs(slopes[stub][1])) for stub, length in zip(*option))

    return min(options, key=lambda option: (len(option[0]), added(option)))


def refine(residual, stubs, lengths, slopes):
    """The lengths moved by one step against a measured residual."""
    if len(stubs) == 1:
        total, charge = slopes[stubs[0]]
        moved = [lengths[0] - (residual[0] * total + residual[1] * charge) / (total ** 2 + charge ** 2)]
    else:
        step = cancel(residual, (slopes[stubs[0]], slopes[stubs[1]]))
        moved = [lengths[0] + step[0], lengths[1] + step[1], *lengths[2:]]
    return [max(length, SHORTEST[stub[1]]) for stub, length in zip(stubs, moved)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=ROOT / "build/trim", help="run folder")
    args = parser.parse_args()

    base = figures([], args.work / "base")
    slopes = probe(base, args.work)
    plan = {}
    for first, (second, total, charge, allowed) in base.items():
        candidates = [stub for stub in slopes if stub[0] in (first, second)]
        plan[first] = choose((total, charge), allowed, candidates, slopes)
        if plan[first] is None:
            raise SystemExit(f"{first}: no set of trims balances the pair")

    for round_number in range(ROUNDS):
        trims = [(stub[0], stub[1], length) for stubs, lengths in plan.values() for stub, length in zip(stubs, lengths)]
        found = figures(trims, args.work / f"round_{round_number}")
        worst = max(max(abs(total), abs(charge)) / allowed for _, total, charge, allowed in found.values())
        print(f"round {round_number}: the worst figure is {100 * worst:.0f}% of its allowance")
        if worst <= TARGET:
            break
        for first, (stubs, lengths) in plan.items():
            _, total, charge, allowed = found[first]
            if max(abs(total), abs(charge)) > TARGET * allowed:
                plan[first] = (stubs, refine((total, charge), stubs, lengths, slopes))

    print("set trims {")
    for net, kind, length in sorted(trims):
        print(f"  {net} {kind} {length:.2f}")
    print("}")
    for first, (second, total, charge, allowed) in sorted(found.items()):
        print(f"{first}/{second}: total {total:+.3f} fF, charge {charge:+.3f} fF, allowed {allowed:.3f} fF")
    return 0 if worst <= 1 else 1


if __name__ == "__main__":
    sys.exit(main())
