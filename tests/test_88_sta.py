import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "sta"
CORNERS = ["typ_3p30V_25C", "slow_3p00V_125C"]
STAGES = ["u0", "u1"]


def edges(tmp_path, corner, enabled):
    """OpenSTA's report_edges from PC of each PFAL stage in the two-phase chain, as text."""
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    script = tmp_path / "edges.tcl"
    lines = [f"read_liberty {ROOT / 'lib' / f'kahv_{corner}.lib'}", f"read_liberty {ROOT / 'lib' / f'kahv_pc_{corner}.lib'}",
             f"read_verilog {CASES / 'pc_chain.v'}", "link_design pc_chain"]
    if enabled:
        lines.append("sta::set_preset_clr_arcs_enabled 1")
    for stage in STAGES:
        lines += [f'puts "stage {stage}"', f"report_edges -from [get_pins {stage}/PC]"]
    script.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, cwd=tmp_path)
    if done.returncode or re.search(r"^(Error|Warning)", done.stdout + done.stderr, re.M):
        pytest.fail(f"OpenSTA did not read the files cleanly:\n{done.stdout}{done.stderr}")
    return done.stdout


def arcs(text):
    """{(stage, output, role): (transition, disabled)} from report_edges."""
    found, stage = {}, None
    blocks = re.split(r"^(?=stage \w+$|PC -> )", text, flags=re.M)
    for block in blocks:
        if block.startswith("stage "):
            stage = block.split()[1]
            continue
        head = re.match(r"PC -> (\S+) (Reg Set/Clr|Reg Clk to Q)\n", block)
        if head:
            transition = re.search(r"^\s+([\^v] -> [\^v])", block, re.M)
            found[stage, head[1], head[2]] = (transition[1] if transition else None, "Disabled by" in block)
    return found


@pytest.mark.parametrize("enabled", [True, False])
@pytest.mark.parametrize("corner", CORNERS)
def test_clear_arcs_of_both_outputs_only_with_the_switch(tmp_path, corner, enabled):
    found = arcs(edges(tmp_path, corner, enabled))
    for stage in STAGES:
        for output in ("Y", "Y_N"):
            assert found[stage, output, "Reg Set/Clr"] == ("v -> v", not enabled), (stage, output)
            assert found[stage, output, "Reg Clk to Q"] == ("^ -> ^", False), (stage, output)


@pytest.mark.parametrize("corner", CORNERS)
def test_hold_check_of_the_falling_rail_at_the_second_stage(tmp_path, corner):
    script = tmp_path / "checks.tcl"
    script.write_text("\n".join([
        f"read_liberty {ROOT / 'lib' / f'kahv_{corner}.lib'}", f"read_liberty {ROOT / 'lib' / f'kahv_pc_{corner}.lib'}",
        f"read_verilog {CASES / 'pc_chain.v'}", "link_design pc_chain", "sta::set_preset_clr_arcs_enabled 1",
        "report_edges -to [get_pins u1/A]", ""]))
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, cwd=tmp_path)
    holds = re.findall(r"^PC -> A hold\n\s+([\^v] -> [\^v])", done.stdout, re.M)
    # the falling rail against PC rising, and the rising rail against PC falling
    assert sorted(holds) == ["^ -> v", "v -> ^"], done.stdout
