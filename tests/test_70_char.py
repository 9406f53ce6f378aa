import importlib
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from char import characterise, figures, functions, liberty, waveform
from char.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "char"
SUMMARY = ROOT / "build" / "char" / "summary.json"
TYPICAL = "typ_3p30V_25C"


def ramp(start, stop, low, high, times):
    return np.interp(times, [start, stop], [low, high])


# waveform helpers

def test_crossing_at_the_level():
    t = np.array([0.0, 1.0])
    assert waveform.crossing(t, np.array([0.0, 1.0]), 0.5, "rise") == pytest.approx(0.5)
    assert waveform.crossing(t, np.array([1.0, 0.0]), 0.25, "fall") == pytest.approx(0.75)


@pytest.mark.parametrize("peak,found", [(0.499, False), (0.501, True)])
def test_crossing_just_short_of_and_just_past_the_level(peak, found):
    t = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, peak, 0.0])
    if found:
        assert waveform.crossing(t, value, 0.5, "rise") < 1.0
    else:
        with pytest.raises(MeasureError):
            waveform.crossing(t, value, 0.5, "rise")


def test_crossing_just_past_the_window_end_is_not_found():
    t = np.array([0.0, 1.0])
    value = np.array([0.0, 1.0])
    assert waveform.crossing(t, value, 0.5, "rise", stop=0.501) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        waveform.crossing(t, value, 0.5, "rise", stop=0.499)


def test_crossing_keeps_to_its_window_and_edge():
    t = np.linspace(0, 4, 401)
    value = np.where(t < 2, ramp(0, 1, 0, 1, t), ramp(2, 3, 1, 0, t))
    assert waveform.crossing(t, value, 0.5, "fall") == pytest.approx(2.5)
    assert waveform.crossing(t, value, 0.5, "rise", start=0.2) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        waveform.crossing(t, value, 0.5, "rise", start=0.6)
    with pytest.raises(MeasureError):
        waveform.crossing(t, value, 0.5, "up")


def test_delay_and_transition_of_ideal_ramps():
    t = np.linspace(0, 10, 10001)
    source = ramp(1, 2, 0, 3.3, t)
    sink = ramp(2, 4, 3.3, 0, t)
    assert waveform.delay(t, source, sink, 3.3, "rise", "fall", 0, 10) == pytest.approx(1.5, abs=1e-3)
    assert waveform.transition(t, sink, 3.3, "fall", 0, 10) == pytest.approx(0.6 * 2, abs=1e-3)
    assert waveform.transition(t, source, 3.3, "rise", 0, 10) == pytest.approx(0.6, abs=1e-3)


@pytest.mark.parametrize("top,found", [(0.79, False), (0.81, True)])
def test_transition_needs_the_upper_threshold(top, found):
    t = np.linspace(0, 2, 2001)
    value = ramp(0, 1, 0, top, t)
    if found:
        assert waveform.transition(t, value, 1.0, "rise", 0, 2) == pytest.approx(0.6 / top, rel=1e-3)
    else:
        with pytest.raises(MeasureError):
            waveform.transition(t, value, 1.0, "rise", 0, 2)


def test_delay_may_be_negative():
    t = np.linspace(0, 10, 10001)
    source = ramp(1, 9, 0, 3.3, t)
    sink = ramp(3, 4, 3.3, 0, t)
    assert waveform.delay(t, source, sink, 3.3, "rise", "fall", 0, 10) == pytest.approx(3.5 - 5.0, abs=1e-3)


@pytest.mark.parametrize("reached,good", [(3.3 - 0.0329, True), (3.3 - 0.0331, False), (3.3 + 0.0331, False)])
def test_settled_just_inside_and_just_past_the_tolerance(reached, good):
    t = np.array([0.0, 1.0])
    value = np.array([0.0, reached])
    if good:
        waveform.settled(t, value, 3.3, 0.033, 1.0)
    else:
        with pytest.raises(MeasureError):
            waveform.settled(t, value, 3.3, 0.033, 1.0)


def test_integral_interpolates_the_window_ends():
    t = np.array([0.0, 1.0, 2.0])
    assert waveform.integral(t, np.array([2.0, 2.0, 2.0]), 0.25, 1.5) == pytest.approx(2.5)
    assert waveform.integral(t, np.array([0.0, 1.0, 2.0]), 0.0, 2.0) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        waveform.integral(t, np.array([2.0, 2.0, 2.0]), 0.5, 2.01)
    with pytest.raises(MeasureError):
        waveform.integral(t, np.array([2.0, 2.0, 2.0]), -0.01, 1.0)


WRDATA = "time v(a) v(y)\n0 0 3.3\n1e-9 1.65 1.65\n2e-9 3.3 0\n"


def test_wrdata_is_read(tmp_path):
    (tmp_path / "point").write_text(WRDATA)
    wave = waveform.read_wrdata(tmp_path / "point", ["v(a)", "v(y)"])
    assert list(wave["v(y)"]) == [3.3, 1.65, 0.0]


@pytest.mark.parametrize("text", [
    "",
    "time v(a)\n0 0\n1 1\n2 2\n",
    WRDATA.replace("1.65 1.65", "1.65 nan"),
    WRDATA.replace("1.65 1.65", "1.65 1.6.5"),
    WRDATA.replace("1.65 1.65", "1.65"),
    WRDATA.replace("2e-9", "1e-9"),
    "time v(a) v(y)\n0 0 3.3\n",
    "time v(a) v(y)\n0 0 3.3\n1e-9 3.3 0\n",
])
def test_garbled_wrdata_fails(tmp_path, text):
    (tmp_path / "point").write_text(text)
    with pytest.raises(MeasureError):
        waveform.read_wrdata(tmp_path / "point", ["v(a)", "v(y)"])


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(MeasureError):
        waveform.read_wrdata(tmp_path / "point_0", ["v(a)"])


# ngspice logs

def test_clean_log_gives_every_leakage_state():
    text = (CASES / "ngspice_clean.txt").read_text()
    characterise.check_log(text, "deck")
    assert characterise.leakage(text, ["a_0", "a_1"]) == {"a_0": 6.2167068368e-14, "a_1": 9.374282632e-14}


@pytest.mark.parametrize("log", ["ngspice_timestep.txt", "ngspice_cut.txt", "ngspice_error.txt"])
def test_failed_or_cut_log_fails(log):
    with pytest.raises(characterise.CharError):
        characterise.check_log((CASES / log).read_text(), log)


def test_ngspice_exit_code_fails(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text("#!/bin/sh\necho 'deck complete'\nexit 3\n")
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    deck = tmp_path / "run" / "deck.sp"
    deck.parent.mkdir()
    deck.write_text("* empty\n.end\n")
    with pytest.raises(characterise.CharError, match="exit 3"):
        characterise.run_deck(deck)


def test_garbled_leakage_fails():
    with pytest.raises(characterise.CharError, match="a_1"):
        characterise.leakage((CASES / "ngspice_garbled_leakage.txt").read_text(), ["a_0", "a_1"])


# one table point on made-up waveforms

LEAKAGE = [1e-6, 3e-6]


def synthetic_point(tmp_path, vdd=3.0, rise_time=3e-9):
    """An inverter point with known answers: 1 fC into the input on each edge, 2 pJ from the supply on the rising output."""
    point = characterise.points(characterise.settings(), [0.6], [0.01])[0]
    middle = characterise.DELAY + point.ramp + point.width
    t = np.linspace(0, point.stop, 20001)
    vin = np.where(t < middle, ramp(characterise.DELAY, characterise.DELAY + point.ramp, 0, vdd, t),
                   ramp(middle, middle + point.ramp, vdd, 0, t))
    vout = np.where(t < middle, ramp(0.6e-9, 1.6e-9, vdd, 0, t), ramp(middle + 0.6e-9, middle + 0.6e-9 + rise_time, 0, vdd, t))
    pulse = 1e-9

    def current(start, charge):
        return np.where((t >= start) & (t < start + pulse), -charge / pulse, 0.0)

    supply = current(middle + 0.5e-9, 2e-12 / vdd) - np.where(t < middle, LEAKAGE[1], LEAKAGE[0])
    source = current(characterise.DELAY, 1e-15) - current(middle, 1e-15)
    rows = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in zip(t, vin, vout, supply, source))
    (tmp_path / "point").write_text("time v(a) v(y) i(vvdd) i(vin)\n" + rows + "\n")
    corner = characterise.Corner("test", "tt", vdd, 25)
    return characterise.measure_point(tmp_path / "point", point, corner, ("A", "Y", "negative_unate"), LEAKAGE, 0.01)


def test_point_sorts_delays_by_output_edge(tmp_path):
    figures = synthetic_point(tmp_path)
    ramp_time = 0.6e-9 / 0.6
    assert figures["cell_fall"] == pytest.approx(1.1e-9 - (characterise.DELAY + ramp_time / 2), rel=1e-3, abs=0)
    assert figures["cell_rise"] == pytest.approx(2.1e-9 - ramp_time / 2, rel=1e-3, abs=0)
    assert figures["fall_transition"] == pytest.approx(0.6e-9, rel=1e-3, abs=0)
    assert figures["rise_transition"] == pytest.approx(1.8e-9, rel=1e-3, abs=0)


def test_point_energy_and_input_charge(tmp_path):
    figures = synthetic_point(tmp_path)
    point = characterise.points(characterise.settings(), [0.6], [0.01])[0]
    half = point.ramp + point.width
    load_energy = 0.01e-12 * 3.0 ** 2
    # the output rises in the second half, where the input is low and the supply leaks LEAKAGE[0]
    assert figures["rise_supply"] == pytest.approx(2e-12 + LEAKAGE[0] * 3.0 * half, rel=1e-3, abs=0)
    assert figures["rise_power"] == pytest.approx(2e-12 - load_energy, rel=1e-3, abs=0)
    assert figures["fall_supply"] == pytest.approx(LEAKAGE[1] * 3.0 * half, rel=1e-3, abs=0)
    assert figures["fall_power"] == pytest.approx(0, abs=1e-18)
    assert figures["rise_capacitance"] == pytest.approx(1e-15 / 3.0, rel=1e-3, abs=0)
    assert figures["fall_capacitance"] == pytest.approx(1e-15 / 3.0, rel=1e-3, abs=0)


def test_point_that_does_not_settle_fails(tmp_path):
    point = characterise.points(characterise.settings(), [0.6], [0.01])[0]
    with pytest.raises(MeasureError, match="not within"):
        synthetic_point(tmp_path, rise_time=1.1 * point.width)


# settings, arcs and the Liberty view

def test_ramp_is_the_slew_over_the_thresholds():
    point = characterise.points(characterise.settings(), [0.3], [0.01])[0]
    assert point.ramp == pytest.approx(0.5e-9, rel=1e-9, abs=0)
    assert point.width > point.ramp and point.stop > point.end


def test_entry_off_the_grid_fails(tmp_path):
    text = (ROOT / "char" / "static.toml").read_text()
    (tmp_path / "static.toml").write_text(re.sub(r"(\[entry\]\nslew_ns = )[\d.]+", r"\g<1>0.21", text))
    with pytest.raises(characterise.CharError, match="entry.slew_ns"):
        characterise.settings(tmp_path / "static.toml")


def test_unsorted_index_fails(tmp_path):
    text = (ROOT / "char" / "static.toml").read_text()
    (tmp_path / "static.toml").write_text(text.replace("load_pf = [0.001, 0.002", "load_pf = [0.002, 0.001"))
    with pytest.raises(characterise.CharError, match="increasing"):
        characterise.settings(tmp_path / "static.toml")


def cell(function, inputs="A", outputs="Y"):
    tree = {output: functions.parse(part) for output, part in zip(outputs.split(), function.split(";"))}
    return functions.Cell("test", "static", "test", inputs.split(), outputs.split(), tree)


def test_senses():
    assert characterise.sense(cell("!A")) == ("A", "Y", "negative_unate")
    assert characterise.sense(cell("A")) == ("A", "Y", "positive_unate")
    assert characterise.sense(cell("A | !A")) is None
    with pytest.raises(characterise.CharError):
        characterise.sense(cell("A & B", "A B"))


@pytest.mark.parametrize("order", [1, -1])
def test_liberty_view_picks_entry_ranges_and_units(order):
    # three slews by two loads, entry at the third slew and the first load
    rise = np.array([[3.0e-15, 3.4e-15], [3.1e-15, 3.3e-15], [3.2e-15, 3.5e-15]])
    fall = rise + 1e-16
    tables = {name: np.full((3, 2), 1e-10) for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    tables["cell_rise"][2, 0] = 2e-10
    tables.update(rise_power=np.full((3, 2), 5e-15), fall_power=np.full((3, 2), -1e-15),
                  rise_capacitance=rise[::order], fall_capacitance=fall[::order])
    result = {"leakage": {"a_0": 1e-12, "a_1": 3e-12}, "pin": "A", "output": "Y", "unate": "negative_unate",
              "slews": [0.1, 0.2, 0.4], "loads": [0.01, 0.02], "tables": {k: v.tolist() for k, v in tables.items()}}
    view = characterise.liberty_cell(functions.read()["kahv_inv_1"], result, ROOT / "lef" / "kahv_inv_1.lef",
                                     {"slew_ns": 0.4, "load_pf": 0.01})["arc"]
    entry = rise[::order][2, 0]
    assert view["rise_capacitance"] == characterise.number(entry / 1e-12)
    assert view["fall_capacitance"] == characterise.number((entry + 1e-16) / 1e-12)
    assert view["capacitance"] == characterise.number((entry + 0.5e-16) / 1e-12)
    assert view["rise_range"] == "0.003, 0.0035"
    assert view["fall_range"] == "0.0031, 0.0036"
    assert '"0.1, 0.1", \\\n            "0.1, 0.1", \\\n            "0.2, 0.1"' in view["tables"]["cell_rise"]
    assert '"0.005, 0.005"' in view["tables"]["rise_power"] and '"-0.001, -0.001"' in view["tables"]["fall_power"]


def test_liberty_view_leakage_states():
    result = {"leakage": {"a_0": 1e-12, "a_1": 3e-12}}
    view = characterise.liberty_cell(functions.read()["kahv_tap"], result, ROOT / "lef" / "kahv_tap.lef", {})
    assert view["leakage"] == "2" and view["arc"] is None and view["area"] == "2.4192"


# function table

def test_function_precedence_and_verilog():
    tree = functions.parse("A & !B | C ^ D")
    assert tree[0] == "or"
    assert functions.write(tree, "verilog") == "((A & ~B) | (C ^ D))"
    assert functions.evaluate(tree, {"A": 1, "B": 0, "C": 0, "D": 0}) == 1
    assert functions.evaluate(tree, {"A": 1, "B": 1, "C": 1, "D": 1}) == 0


@pytest.mark.parametrize("text", ["A +", "(A", "A B", "!", "A & & B", ""])
def test_garbled_function_fails(text):
    with pytest.raises(functions.FunctionError):
        functions.parse(text)


@pytest.mark.parametrize("case", ["wrong_header", "unknown_kind", "undriven_output", "foreign_pin", "row_with_pins",
                                  "garbled", "repeated", "missing"])
def test_garbled_function_table_fails(case):
    with pytest.raises(functions.FunctionError):
        functions.read(CASES / f"functions_{case}.csv")


def test_function_table_has_the_central_static_cells():
    cells = functions.read()
    assert set(cells) >= {"kahv_inv_1", "kahv_tap", "kahv_fill_1"}
    assert functions.write(cells["kahv_inv_1"].functions["Y"], "liberty") == "!A"


@pytest.mark.parametrize("case,complaint", [
    ("no_clock", "power clock PC is not among the inputs"),
    ("unpaired", "input B has no partner B_N"),
    ("orphan_complement", "input B_N has no partner B"),
    ("complement_read", "Y reads A_N"),
    ("clock_read", "Y reads PC"),
    ("not_complement", "Y_N is not the complement of Y at A=1 B=0"),
    ("one_output", "outputs of a pfal cell are Y Y_N, not Y$"),
])
def test_garbled_pfal_row_fails(case, complaint):
    with pytest.raises(functions.FunctionError, match=complaint):
        functions.read(CASES / f"functions_pfal_{case}.csv")


def test_pfal_rows_just_inside_the_rules():
    # inputs in any order, and Y_N may be any expression of the complement
    cells = functions.read(CASES / "functions_pfal_good.csv")
    assert functions.write(cells["kahv_pfal_and2_1"].functions["Y_N"], "liberty") == "(!A | !B)"
    assert cells["kahv_pfal_inv_1"].inputs == ["PC", "A_N", "A"]


def test_function_table_has_the_pfal_cells():
    cells = functions.read()
    rows = {name: (cell.kind, cell.footprint, cell.inputs, cell.outputs) for name, cell in cells.items()}
    assert rows["kahv_pfal_inv_1"] == ("pfal", "pfal_inv", ["A", "A_N", "PC"], ["Y", "Y_N"])
    assert rows["kahv_pfal_and2_1"] == ("pfal", "pfal_and2", ["A", "A_N", "B", "B_N", "PC"], ["Y", "Y_N"])


def test_characteriser_leaves_the_pfal_cells_out():
    cells = functions.read()
    kept = [cell.name for cell in characterise.static_cells()]
    assert kept == [name for name, cell in cells.items() if cell.kind != "pfal"]
    assert {"kahv_inv_1", "kahv_tap", "kahv_fill_1"} <= set(kept)
    assert characterise.static_cells(CASES / "functions_pfal_good.csv") == []


# Liberty reader and FO4

def test_fo4_settles_on_the_chain_slews():
    rise, fall, load = figures.fo4(liberty.read(CASES / "fixed_point.lib"), "inv")
    assert load == pytest.approx(0.004)
    assert rise == pytest.approx(0.29) and fall == pytest.approx(0.21)


def test_fo4_that_never_settles_fails():
    with pytest.raises(liberty.LibertyError, match="did not settle"):
        figures.fo4(liberty.read(CASES / "swinging.lib"), "inv")


@pytest.mark.parametrize("case", ["short_table.lib", "unclosed.lib", "missing.lib"])
def test_garbled_liberty_fails(case):
    with pytest.raises(liberty.LibertyError):
        liberty.arc(liberty.read(CASES / case), "inv", "Y", "A")


def test_lookup_outside_the_index_fails():
    tables = liberty.arc(liberty.read(CASES / "fixed_point.lib"), "inv", "Y", "A")
    assert tables["cell_rise"].at(1.1, 0.011) == pytest.approx(1.2)
    with pytest.raises(liberty.LibertyError):
        tables["cell_rise"].at(1.2, 0.011)


# the characterised inverter against hand calculations and a second simulation

def built():
    if not SUMMARY.is_file():
        pytest.fail(f"{SUMMARY} is missing: run make first")
    return json.loads(SUMMARY.read_text())["corners"]


def oxide_capacitance(device):
    """F/m2 of gate oxide, from the kit model's toxo and epsroxo at the typical corner."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    cards = (models / "sg13g2_moshv_parm.lib").read_text()
    thickness = float(re.search(rf"toxo\s*=\s*'([\d.e+-]+)\*sg13g2_hv_{device}_toxo'", cards)[1])
    corner = (models / "cornerMOShv.lib").read_text().split(".LIB mos_tt\n")[1]
    factor = float(re.search(rf"sg13g2_hv_{device}_toxo\s*=\s*([\d.]+)", corner)[1])
    return 3.9 * 8.854e-12 / (thickness * factor)


def test_input_capacitance_against_gate_area():
    # gate area times the oxide capacitance, plus the extracted wiring on A with the A-Y coupling doubled,
    # since Y swings the other way
    gates = oxide_capacitance("nmos") * 0.3e-6 * 0.45e-6 + oxide_capacitance("pmos") * 0.66e-6 * 0.45e-6
    netlist = (ROOT / "build" / "extracted" / "kahv_inv_1.spice").read_text()
    wiring = 0.0
    for first, second, value in re.findall(r"^Cw\d+ (\S+) (\S+) ([\d.e+-]+)$", netlist, re.M):
        if "A" in (first, second):
            wiring += float(value) * (2 if "Y" in (first, second) else 1)
    hand = gates + wiring
    library = liberty.read(ROOT / "lib" / f"kahv_{TYPICAL}.lib")
    measured = float(library.find("cell", "kahv_inv_1").find("pin", "A").value("capacitance")) * 1e-12
    assert 0.75 < measured / hand < 1.25, (measured, hand)


def test_switching_energy_against_cv2_of_the_load():
    result = built()[TYPICAL]["cells"]["kahv_inv_1"]
    row = result["slews"].index(0.2)
    column = len(result["loads"]) - 1
    load_energy = result["loads"][column] * 1e-12 * 3.3 ** 2
    # the supply charges the load when the output rises, and gives almost nothing when it falls
    assert 1.0 < result["tables"]["rise_supply"][row][column] / load_energy < 1.15
    assert abs(result["tables"]["fall_supply"][row][column]) < 0.1 * load_energy

    # the committed Liberty holds the same energy in pJ, less the load's C·V²
    library = liberty.read(ROOT / "lib" / f"kahv_{TYPICAL}.lib")
    power = library.find("cell", "kahv_inv_1").find("pin", "Y").find("internal_power")[0].find("rise_power")[0]
    internal = liberty.table(library, power).values[row][column] * 1e-12
    assert internal + load_energy == pytest.approx(result["tables"]["rise_supply"][row][column], rel=0.01, abs=0)


@pytest.mark.parametrize("edge", ["cell_rise", "cell_fall"])
def test_fo4_from_the_tables_against_an_fo4_chain(edge):
    chain = built()[TYPICAL]["fo4"]["kahv_inv_1"][edge]
    rise, fall, _ = figures.fo4(liberty.read(ROOT / "lib" / f"kahv_{TYPICAL}.lib"), "kahv_inv_1")
    tables = {"cell_rise": rise, "cell_fall": fall}[edge] * 1e-9
    assert math.isclose(tables, chain, rel_tol=0.1), (tables, chain)


def test_specify_delays_are_the_stated_table_entry():
    text = (ROOT / "verilog" / "kahv.v").read_text()
    entry = characterise.settings()["entry"]
    assert f"index_1 = {entry['slew_ns']} ns, index_2 = {entry['load_pf']} pF" in text
    rise, fall = map(float, re.search(r"\(A => Y\) = \(([\d.]+), ([\d.]+)\);", text).groups())
    tables = liberty.arc(liberty.read(ROOT / "lib" / f"kahv_{TYPICAL}.lib"), "kahv_inv_1", "Y", "A")
    assert rise == round(tables["cell_rise"].at(entry["slew_ns"], entry["load_pf"]), 3)
    assert fall == round(tables["cell_fall"].at(entry["slew_ns"], entry["load_pf"]), 3)


# Verilog models

def modules(text):
    return dict(re.findall(r"^module (\w+) .*?$(.*?)^endmodule", text, re.M | re.S))


def test_only_the_cells_with_arcs_have_specify_blocks():
    found = modules((ROOT / "verilog" / "kahv.v").read_text())
    assert set(found) == set(functions.read())
    for name in ("kahv_inv_1", "kahv_pfal_inv_1", "kahv_pfal_and2_1"):
        assert "specify" in found[name]
    assert "specify" not in found["kahv_tap"] and "specify" not in found["kahv_fill_1"]


def test_yosys_reads_the_models():
    done = subprocess.run(["yosys", "-q", "-p", f"read_verilog {ROOT / 'verilog' / 'kahv.v'}; proc; check -assert"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


# PFAL models in iverilog

# true-rail inputs and the function of Y, written here apart from the function table
PFAL = {
    "kahv_pfal_inv_1": (["A"], lambda values: 1 - values["A"]),
    "kahv_pfal_and2_1": (["A", "B"], lambda values: values["A"] & values["B"]),
}
HOLDS = ("hold at (0,0)", "hold at the opposite pair")


def generate(root, out):
    """verilog.py of the tree at root, on the committed typical Liberty."""
    done = subprocess.run([sys.executable, str(root / "char" / "verilog.py"), "--lib", str(ROOT / "lib"), "--out", str(out)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return out


def bench(cell, pins, function):
    """A testbench that walks every legal input value through one PC cycle, and the (step, Y, Y_N) it must print."""
    ports = [name for pin in pins for name in (pin, pin + "_N")] + ["PC"]
    connections = ", ".join(f".{port}({port})" for port in ports + ["Y", "Y_N"])
    lines = ["`timescale 1ns/1ps", "module bench;", f"  reg {', '.join(ports)};", "  wire Y, Y_N;",
             f"  {cell} under_test ({connections});", "", "  initial begin"]
    expected = []

    def step(name, given, drives, outputs):
        lines.append("    " + " ".join(f"{port} = {value};" for port, value in drives.items()))
        lines.append(f'    #5 $display("{len(expected)} %b %b", Y, Y_N);')
        lines.append("    #5;")
        expected.append((f"{name} at {given}", outputs))

    for bits in itertools.product((0, 1), repeat=len(pins)):
        values = dict(zip(pins, bits))
        given = " ".join(f"{pin}={bit}" for pin, bit in values.items())
        pair = {name: value for pin in pins for name, value in ((pin, values[pin]), (pin + "_N", 1 - values[pin]))}
        opposite = {name: 1 - value for name, value in pair.items()}
        cleared = {name: 0 for name in pair}
        y = function(values)
        step("PC low", given, {**pair, "PC": 0}, (0, 0))
        step("PC rise", given, {"PC": 1}, (y, 1 - y))
        step(HOLDS[0], given, cleared, (y, 1 - y))
        step(HOLDS[1], given, opposite, (y, 1 - y))
        step("PC fall", given, {"PC": 0}, (0, 0))
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines), expected


def pfal_mismatches(model, folder):
    """Every step of every PFAL cell whose outputs differ from the expected ones, run in iverilog."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    found = []
    for cell, (pins, function) in PFAL.items():
        text, expected = bench(cell, pins, function)
        (folder / f"{cell}_bench.v").write_text(text)
        compiled = subprocess.run(["iverilog", "-g2001", "-s", "bench", "-o", str(folder / f"{cell}.vvp"),
                                   str(folder / f"{cell}_bench.v"), str(model)], capture_output=True, text=True)
        assert compiled.returncode == 0, compiled.stderr
        run = subprocess.run(["vvp", "-n", str(folder / f"{cell}.vvp")], capture_output=True, text=True)
        assert run.returncode == 0, run.stderr
        printed = re.findall(r"^(\d+) (\S) (\S)$", run.stdout, re.M)
        assert [int(index) for index, _, _ in printed] == list(range(len(expected))), run.stdout
        for (name, outputs), (_, y, y_n) in zip(expected, printed):
            if (y, y_n) != tuple(map(str, outputs)):
                found.append(f"{cell} {name}: Y Y_N = {y} {y_n}, expected {outputs[0]} {outputs[1]}")
    return found


def test_pfal_bench_covers_every_pfal_cell():
    assert set(PFAL) == {name for name, cell in functions.read().items() if cell.kind == "pfal"}


@pytest.mark.parametrize("source", ["committed", "generated"])
def test_pfal_models_evaluate_on_pc_rise_and_hold_while_pc_is_high(tmp_path, source):
    model = ROOT / "verilog" / "kahv.v" if source == "committed" else generate(ROOT, tmp_path / "kahv.v")
    assert pfal_mismatches(model, tmp_path / "sim") == []


def test_a_latch_model_fails_the_hold_steps(tmp_path):
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "char", tree / "char", ignore=shutil.ignore_patterns("__pycache__", "benches", "study"))
    for name in ("cells/kahv_cells.csv", "signoff/kahv.limits.toml"):
        (tree / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tree / name)
    patch = ROOT / "tests" / "faults" / "pfal_latch.patch"
    subprocess.run(["patch", "-p1", "--batch", "-i", str(patch)], cwd=tree, check=True, capture_output=True)
    model = generate(tree, tmp_path / "kahv.v")
    assert "deliberate test bug" in model.read_text()

    found = pfal_mismatches(model, tmp_path / "sim")
    assert {line.split()[0] for line in found} == set(PFAL)
    assert all(any(hold in line for hold in HOLDS) for line in found), found


# command line

@pytest.mark.parametrize("jobs", ["0", "-1"])
@pytest.mark.parametrize("script,head", [("characterise", []), ("power_clocked", []), ("pc_charge", []), ("energy", []),
                                         ("setup_hold", ["bisect"])])
def test_fewer_than_one_ngspice_run_is_refused(script, head, jobs, capsys):
    # every characteriser that make starts takes JOBS through the same option type
    module = importlib.import_module(f"char.{script}")
    with pytest.raises(SystemExit) as stopped:
        module.main([*head, "--jobs", jobs])
    assert stopped.value.code == 2
    assert f"--jobs: must be at least 1, not {jobs}" in capsys.readouterr().err


def test_one_ngspice_run_is_taken(tmp_path, capsys):
    # an empty netlist folder stops the run just after the command line
    assert characterise.main(["--jobs", "1", "--netlists", str(tmp_path), "--work", str(tmp_path / "work")]) == 1
    assert "is missing: run signoff extract first" in capsys.readouterr().err
