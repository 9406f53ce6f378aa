import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["typ_3p30V_25C", "slow_3p00V_125C"]
STAGES = {"s0": ["A", "A_N", "B", "B_N"], "s1": ["A", "A_N"], "s2": ["A", "A_N"], "s3": ["A", "A_N", "B", "B_N"]}


@pytest.fixture(scope="module", params=CORNERS)
def report(request, tmp_path_factory):
    """The block's STA report at one corner, T = 10 ns a quarter."""
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    environment = dict(os.environ, CORNER=request.param, RAMP_NS="10", LIB_DIR=str(ROOT / "lib"))
    done = subprocess.run(["sta", "-no_init", "-exit", str(ROOT / "block" / "sta.tcl")], capture_output=True, text=True,
                          env=environment, cwd=tmp_path_factory.mktemp("sta"))
    text = done.stdout + done.stderr
    if done.returncode or re.search(r"^(Error|Warning)", text, re.M):
        pytest.fail(f"block/sta.tcl did not run cleanly:\n{text}")
    return text


def stage_blocks(text):
    """{stage: its report_edges text}."""
    parts = re.split(r"^stage (\w+)$", text, flags=re.M)
    return dict(zip(parts[1::2], parts[2::2]))


def edges(block, head):
    """Transitions of every edge whose heading starts with head, with whether OpenSTA disabled it."""
    found = []
    for match in re.finditer(rf"^{re.escape(head)}\n((?:\s+.*\n)+)", block, re.M):
        transitions = re.findall(r"^\s+([\^v] -> [\^v])", match[1], re.M)
        found += [(transition, "Disabled" in match[1]) for transition in transitions]
    return found


def test_every_stage_has_the_clear_arcs_of_both_outputs(report):
    blocks = stage_blocks(report)
    assert sorted(blocks) == sorted(STAGES)
    for stage, block in blocks.items():
        for output in ("Y", "Y_N"):
            assert edges(block, f"PC -> {output} Reg Set/Clr") == [("v -> v", False)], (stage, output)


def test_every_stage_checks_the_falling_rail_hold(report):
    for stage, block in stage_blocks(report).items():
        for pin in STAGES[stage]:
            holds = [transition for transition, _ in edges(block, f"PC -> {pin} hold")]
            # a falling rail against PC rising, and a rising rail against PC falling
            assert set(holds) == {"^ -> v", "v -> ^"}, (stage, pin)


def worst_slacks(text):
    """{max: ns, min: ns} from report_worst_slack; a missing or garbled line fails."""
    found = {}
    for kind in ("max", "min"):
        lines = re.findall(rf"^worst slack {kind} (\S+)$", text, re.M)
        if len(lines) != 1 or not re.fullmatch(r"-?\d+\.\d+", lines[0]):
            raise ValueError(f"worst {kind} slack: {lines}")
        found[kind] = float(lines[0])
    return found


@pytest.mark.parametrize("text,met", [
    ("worst slack max 0.00\nworst slack min 2.50\n", True),
    ("worst slack max 1.00\nworst slack min -0.01\n", False),
    ("worst slack max -0.01\nworst slack min 1.00\n", False),
])
def test_slacks_just_at_and_past_zero(text, met):
    assert (min(worst_slacks(text).values()) >= 0) is met


@pytest.mark.parametrize("text", ["worst slack max 1.00\n", "worst slack max 1.00\nworst slack min inf\n", ""])
def test_a_missing_or_garbled_slack_fails(text):
    with pytest.raises(ValueError):
        worst_slacks(text)


def test_worst_setup_and_hold_slacks_are_met(report):
    # a quarter of 10 ns, at each corner
    slacks = worst_slacks(report)
    assert slacks["max"] >= 0 and slacks["min"] >= 0, slacks


def test_every_stage_is_timed_against_its_own_clock(report):
    groups = re.findall(r"^(max_delay/setup|min_delay/hold) group (PC\d)$", report, re.M)
    assert sorted(set(groups)) == sorted((check, f"PC{phase}") for check in ("max_delay/setup", "min_delay/hold") for phase in range(4))
