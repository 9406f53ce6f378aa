import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from char import characterise, functions, liberty
from char import power_clocked as pc
from char.characterise import CharError
from char.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "pc_char"
STANDIN = CASES / "standin.spice"
TYPICAL = characterise.typical()
PEAK = TYPICAL.vdd
HIGHEST_ZERO = 1.32
CELLS = functions.read()
INVERTER = CELLS["kahv_pfal_inv_1"]
AND2 = CELLS["kahv_pfal_and2_1"]

# the stand-in's own values, as in standin.spice
CHARGING, DISCHARGING = 10e3, 4e3
PC_CAPACITANCE, A_CAPACITANCE, A_N_CAPACITANCE = 5e-15, 1e-15, 2e-15
PC_LEAK, VDD_LEAK, OUTPUT_LEAK = 100e9, 200e9, 1e12


@pytest.fixture(scope="module")
def data():
    return pc.settings()


def corner(vdd):
    return characterise.Corner("test", "tt", vdd, 25)


# settings

def test_highest_zero_is_the_residual_plus_margin_rounded_up():
    assert pc.highest_zero(1.166, 0.15) == pytest.approx(1.32)
    assert pc.highest_zero(1.17, 0.15) == pytest.approx(1.32)
    assert pc.highest_zero(1.171, 0.15) == pytest.approx(1.33)


def thresholds(tmp_path, lower, delay=75, upper=90):
    text = (ROOT / "char" / "power_clocked.toml").read_text()
    text = re.sub(r"slew_lower_pct = \d+", f"slew_lower_pct = {lower}", text)
    text = re.sub(r"delay_pct = \d+", f"delay_pct = {delay}", text)
    text = re.sub(r"slew_upper_pct = \d+", f"slew_upper_pct = {upper}", text)
    (tmp_path / "pc.toml").write_text(text)
    return tmp_path / "pc.toml"


@pytest.mark.parametrize("lower,good", [(44, False), (45, True)])
def test_lower_threshold_just_at_and_just_above_the_highest_zero(tmp_path, lower, good):
    # 44% of the slow corner's 3.0 V is 1.32 V, which is the highest 0 itself
    path = thresholds(tmp_path, lower)
    if good:
        assert pc.settings(path, margin=0.15)["highest_zero"] == pytest.approx(HIGHEST_ZERO)
    else:
        with pytest.raises(CharError, match="slow_3p00V_125C"):
            pc.settings(path, margin=0.15)


@pytest.mark.parametrize("lower,delay,upper", [(75, 60, 90), (60, 95, 90), (60, 75, 100)])
def test_thresholds_out_of_order_fail(tmp_path, lower, delay, upper):
    with pytest.raises(CharError, match="thresholds"):
        pc.settings(thresholds(tmp_path, lower, delay, upper), margin=0.15)


def test_quarter_is_the_full_ramp_of_the_slew(data):
    point = pc.points(data, [3.0], [0.05])[0]
    assert point.quarter == pytest.approx(10e-9, rel=1e-9, abs=0)
    assert point.switch + point.edge < 5 * point.quarter < point.end < point.stop


# instances of the deck

def label(values):
    return tuple(sorted(values.items()))


def test_every_pair_follows_every_pair_of_the_other_output():
    for cell, count in ((INVERTER, 2), (AND2, 6)):
        found = pc.cases(cell)
        assert len(found) == count and len({case.name for case in found}) == count
        assert {label(case.values) for case in found} == {label(case.before) for case in found} == {
            label(values) for values in pc.legal_values(cell)}
        for case in found:
            assert functions.evaluate(cell.functions["Y"], case.before) != functions.evaluate(cell.functions["Y"], case.values)
            assert case.output == ("Y" if functions.evaluate(cell.functions["Y"], case.values) else "Y_N")
    assert [(case.values, case.before) for case in pc.cases(AND2)][3] == ({"A": 1, "B": 1}, {"A": 0, "B": 0})


def test_rails_turn_over_while_pc_is_low():
    case = pc.cases(AND2)[1]
    assert (case.values, case.before) == ({"A": 0, "B": 1}, {"A": 1, "B": 1})
    ports = characterise.ports(ROOT / "build" / "extracted" / "kahv_pfal_and2_1.spice", AND2.name)
    nets, ammeters = pc.wiring(AND2, case.name, ports, case.before, case.values)
    sources = {line.split()[2]: line.split()[1] for line in ammeters}
    assert sources[f"a_{case.name}"] == "rail_fall" and sources[f"a_n_{case.name}"] == "rail_rise"
    assert sources[f"b_{case.name}"] == "rail_held" and sources[f"b_n_{case.name}"] == "rail_low"
    assert sources[f"pc_{case.name}"] == "pc" and sources[f"vdd_{case.name}"] == "vdd"
    assert nets == [f"{net}_{case.name}" if net != "vss" else net
                    for net in [port.lower().replace("y_n", "yn") for port in ports]]


# one table point on made-up waveforms

QUARTER = 10e-9


def made_up(data, y=None, y_n=None, pc_current=0.0, charges=(0.0, 0.0)):
    """Waveforms of the inverter's case A=0 after A=1 at slew 3 ns, 50 fF: PC, outputs given as corners."""
    point = pc.points(data, [3.0], [0.05])[0]
    case = pc.cases(INVERTER)[0]
    t = np.linspace(0, point.stop, 90001)
    q = QUARTER
    clock = [(0, 0)] + [corner for start in (q, 5 * q, 9 * q) for corner in
                        ((start, 0), (start + q, PEAK), (start + 2 * q, PEAK), (start + 3 * q, 0))] + [(point.stop, 0)]
    y = y or [(0, 0), (5 * q, 0), (6 * q, PEAK), (7 * q, PEAK), (8 * q, 0), (point.stop, 0)]
    y_n = y_n or [(0, 0), (point.stop, 0)]
    wave = {"time": t}
    for name, corners in (("v(pc)", clock), (f"v(y_{case.name})", y), (f"v(yn_{case.name})", y_n)):
        times, values = zip(*corners)
        wave[name] = np.interp(t, times, values)
    measured = (t >= 5 * q) & (t < 13 * q)
    wave[f"i(vpc_{case.name})"] = np.where(measured, pc_current, 0.0)
    edge = (t >= point.switch) & (t < point.switch + point.edge)
    # A falls and A_N rises as the pair turns over
    wave[f"i(va_{case.name})"] = np.where(edge, -charges[0] / point.edge, 0.0)
    wave[f"i(va_n_{case.name})"] = np.where(edge, charges[1] / point.edge, 0.0)
    return wave, case, point


def measure(data, **given):
    wave, case, point = made_up(data, **given)
    return pc.measure_case(wave, case, INVERTER, point, PEAK, data["shares"], HIGHEST_ZERO)


def shifted(rise, fall, stop):
    q = QUARTER
    return [(0, 0), (5 * q + rise, 0), (6 * q + rise, PEAK), (7 * q + fall, PEAK), (8 * q + fall, 0), (stop + 2 * q, 0)]


def test_delays_and_transitions_of_set_edges(data):
    stop = pc.points(data, [3.0], [0.05])[0].stop
    found = measure(data, y=shifted(0.4e-9, 1.5e-9, stop))
    assert found["cell_rise"] == pytest.approx(0.4e-9, rel=1e-3, abs=0)
    assert found["cell_fall"] == pytest.approx(1.5e-9, rel=1e-3, abs=0)
    assert found["rise_transition"] == pytest.approx(3e-9, rel=1e-3, abs=0)
    assert found["fall_transition"] == pytest.approx(3e-9, rel=1e-3, abs=0)


def test_energy_and_charges_of_set_currents(data):
    current, charges = 2e-6, (1.2e-15, 1.3e-15)
    found = measure(data, pc_current=current, charges=(charges[0] * PEAK, charges[1] * PEAK))
    q = QUARTER
    # the current flows from 5 to 13 quarters: the charges come from the measured cycle and the energy
    # from the last, in each of which PC ramps in the rise and the fall and holds in between
    assert found["rise_power"] == pytest.approx(current * PEAK * 1.5 * q, rel=1e-3, abs=0)
    assert found["fall_power"] == pytest.approx(current * PEAK * 0.5 * q, rel=1e-3, abs=0)
    load = 0.05e-12
    assert found["pc_rise_capacitance"] == pytest.approx((current * 2 * q - load * PEAK) / PEAK, rel=1e-3, abs=0)
    assert found["pc_fall_capacitance"] == pytest.approx((-current * 2 * q - load * PEAK) / PEAK, rel=1e-3, abs=0)
    # the rail currents are steps, which the sampling blurs by one sample at each end
    assert found["A_fall_capacitance"] == pytest.approx(charges[0], rel=5e-3, abs=0)
    assert found["A_N_rise_capacitance"] == pytest.approx(charges[1], rel=5e-3, abs=0)
    assert "A_rise_capacitance" not in found and "A_N_fall_capacitance" not in found


@pytest.mark.parametrize("share,good", [(0.899, False), (0.901, True)])
def test_output_that_peaks_just_under_and_over_the_upper_threshold(data, share, good):
    q = QUARTER
    y = [(0, 0), (5 * q, 0), (6 * q - 1e-10, share * PEAK), (7 * q, share * PEAK), (8 * q, 0), (10 * q, 0)]
    if good:
        measure(data, y=y)
    else:
        with pytest.raises(MeasureError, match="no rise"):
            measure(data, y=y)


@pytest.mark.parametrize("lag,good", [(0.099, True), (0.101, False)])
def test_upper_threshold_just_before_and_after_the_end_of_pc_rise(data, lag, good):
    # a shifted copy of PC passes 90% at 0.9 quarter after the rise starts, plus the lag
    stop = pc.points(data, [3.0], [0.05])[0].stop
    y = shifted(lag * QUARTER, 0, stop)
    if good:
        assert measure(data, y=y)["cell_rise"] == pytest.approx(lag * QUARTER, rel=1e-3)
    else:
        with pytest.raises(MeasureError, match="no rise"):
            measure(data, y=y)


@pytest.mark.parametrize("lag,good", [(1.59, True), (1.61, False)])
def test_lower_threshold_just_before_and_after_the_end_of_the_wait(data, lag, good):
    # the falling copy passes 60% at 0.4 quarter after the fall starts at 7 quarters, plus the lag
    stop = pc.points(data, [3.0], [0.05])[0].stop
    y = shifted(0, lag * QUARTER, stop)
    if good:
        assert measure(data, y=y)["fall_transition"] == pytest.approx(0.3 * QUARTER, rel=1e-3)
    else:
        with pytest.raises(MeasureError, match="no fall"):
            measure(data, y=y)


@pytest.mark.parametrize("level,good", [(1.319, True), (1.321, False)])
def test_low_output_at_and_just_above_the_highest_zero(data, level, good):
    q = QUARTER
    y_n = [(0, 0), (5.5 * q, 0), (6 * q, level), (6.5 * q, 0), (10 * q, 0)]
    if good:
        measure(data, y_n=y_n)
    else:
        with pytest.raises(MeasureError, match="highest 0"):
            measure(data, y_n=y_n)


def test_rise_delay_may_not_be_read_off_the_wrong_edge(data):
    # an output that never rises in the measured cycle has no rise delay, whatever it does elsewhere
    q = QUARTER
    y = [(0, 0), (1 * q, 0), (2 * q, PEAK), (3 * q, PEAK), (4 * q, 0), (10 * q, 0)]
    with pytest.raises(MeasureError, match="rise"):
        measure(data, y=y)


# the worst over the instances

def figures(delay, energy):
    found = {name: delay for name in pc.TABLES}
    found.update(rise_power=energy[0], fall_power=energy[1], pc_rise_capacitance=delay, pc_fall_capacitance=delay)
    for pin in ("A", "A_N", "B", "B_N"):
        found.update({f"{pin}_rise_capacitance": delay, f"{pin}_fall_capacitance": delay})
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_the_instances_in_either_order(order):
    found = pc.cases(AND2)
    # two instances switch Y_N: the later one is slower, the first draws more per cycle from a smaller rise
    measured = [(found[0], figures(1.0, (5.0, -1.0))), (found[1], figures(2.0, (6.0, -3.0))),
                (found[2], figures(1.5, (1.0, -0.5))), (found[3], figures(0.5, (2.0, -1.0)))]
    combined = pc.combine(AND2, measured[::order])
    assert combined["Y_N_cell_rise"] == 2.0 and combined["Y_N_fall_transition"] == 2.0
    assert combined["Y_cell_rise"] == 0.5
    assert (combined["rise_power"], combined["fall_power"]) == (5.0, -1.0)
    assert combined["pc_rise_capacitance"] == 2.0 and combined["B_N_fall_capacitance"] == 2.0


def test_worst_of_nothing_fails():
    with pytest.raises(CharError):
        pc.worst([], float)


# the stand-in against a hand calculation

def follow(corners, times, start):
    """The exact output of a first-order follower of a piecewise-linear PC, with its time constant per segment."""
    values = np.empty_like(times)
    level = start
    for (t0, pc0, tau), (t1, pc1, _) in zip(corners, corners[1:]):
        slope = (pc1 - pc0) / (t1 - t0)
        inside = (times >= t0) & (times <= t1)
        s = times[inside] - t0
        values[inside] = pc0 + slope * s - slope * tau + (level - pc0 + slope * tau) * np.exp(-s / tau)
        s = t1 - t0
        level = pc0 + slope * s - slope * tau + (level - pc0 + slope * tau) * np.exp(-s / tau)
    return values


def first(times, values, level, rising):
    """The first crossing of level, between the samples on either side."""
    sign = 1 if rising else -1
    at = np.flatnonzero(sign * (values - level) >= 0)[0]
    t0, t1, v0, v1 = times[at - 1], times[at], values[at - 1], values[at]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def hand(slew, load, edge_share):
    """Delays, transitions and energy of the stand-in at one point, in closed form.

    The arcs come from the measured cycle. In the last cycle the output that the first pair enables
    charges until its rail passes half the peak on the way down, and keeps that charge.
    """
    q = slew * 1e-9 / 0.3
    up, down = CHARGING * load, DISCHARGING * load
    corners = [(5 * q, 0, up), (6 * q, PEAK, up), (7 * q, PEAK, down), (8 * q, 0, down), (9 * q, 0, down)]
    times = np.linspace(5 * q, 9 * q, 400001)
    y = follow(corners, times, 0.0)
    rising, falling = times < 7 * q, times >= 7 * q

    def rises_through(share):
        return first(times[rising], y[rising], share * PEAK, True)

    def falls_through(share):
        return first(times[falling], y[falling], share * PEAK, False)

    found = {"cell_rise": rises_through(0.75) - 5.75 * q, "rise_transition": rises_through(0.9) - rises_through(0.6),
             "cell_fall": falls_through(0.75) - 7.25 * q, "fall_transition": falls_through(0.6) - falls_through(0.9)}

    off = 10 * q + 0.5 * edge_share * q
    times = np.linspace(9 * q, 13 * q, 400001)
    clock = np.interp(times, [9 * q, 10 * q, 11 * q, 12 * q, 13 * q], [0, PEAK, PEAK, 0, 0])
    charging = times <= off
    y = np.where(charging, follow([(9 * q, 0, up), (10 * q, PEAK, up), (13 * q, PEAK, up)], times, 0.0), 0.0)
    current = np.where(charging, load * (clock - y) / up, 0.0) + PC_CAPACITANCE * np.gradient(clock, times) + clock / PC_LEAK
    power = clock * current
    held = times < 11 * q
    found["rise_power"] = np.trapezoid(power[held], times[held])
    found["fall_power"] = np.trapezoid(power[~held], times[~held])
    return found


@pytest.fixture(scope="module")
def standin(tmp_path_factory, data):
    folder = tmp_path_factory.mktemp("standin")
    result = pc.characterise_cell(INVERTER, TYPICAL, STANDIN, folder, data, [3.0, 9.0], [0.01, 0.05])
    return result, folder


@pytest.mark.parametrize("row,column", [(0, 1), (1, 0)])
def test_rising_and_clear_delays_against_a_hand_calculation(standin, row, column):
    result, _ = standin
    expected = hand(result["slews"][row], result["loads"][column] * 1e-12, pc.settings()["bench"]["data_edge_share"])
    tables = result["tables"]
    # the outputs charge through 10 kOhm and discharge through 4, so a swapped edge is 2.5 times off
    for output in ("Y", "Y_N"):
        for name in pc.TABLES:
            assert tables[f"{output}_{name}"][row][column] == pytest.approx(expected[name], rel=0.01, abs=0), (output, name)
    assert expected["cell_rise"] / expected["cell_fall"] == pytest.approx(2.5, rel=0.01)
    for name in ("rise_power", "fall_power"):
        assert tables[name][row][column] == pytest.approx(expected[name], rel=0.01, abs=0), name


def test_capacitances_and_leakage_of_the_standin(standin):
    result, _ = standin
    tables = {name: np.array(values) for name, values in result["tables"].items()}
    for name, farads in (("pc_rise", PC_CAPACITANCE), ("pc_fall", PC_CAPACITANCE), ("A_rise", A_CAPACITANCE),
                         ("A_fall", A_CAPACITANCE), ("A_N_rise", A_N_CAPACITANCE), ("A_N_fall", A_N_CAPACITANCE)):
        assert tables[f"{name}_capacitance"] == pytest.approx(np.full((2, 2), farads), rel=0.02), name
    for state in result["leakage"]:
        # PC high also holds one output at the peak across its 1 TOhm
        expected = PEAK ** 2 / VDD_LEAK + state["clock"] * (PEAK ** 2 / PC_LEAK + PEAK ** 2 / OUTPUT_LEAK)
        assert state["watts"] == pytest.approx(expected, rel=1e-3), state
    assert len(result["leakage"]) == 4


# broken runs

def rerun(standin, tmp_path, data, garble):
    result, folder = standin
    copy = tmp_path / "run"
    shutil.copytree(folder, copy)
    text = (copy / "ngspice.log").read_text()
    text = garble(copy, text)
    sweep = pc.points(data, [3.0, 9.0], [0.01, 0.05])
    return pc.collect(INVERTER, TYPICAL, copy, data, sweep, text)


def remove(name):
    def garble(folder, text):
        (folder / name).unlink()
        return text
    return garble


def rewrite(name, edit):
    def garble(folder, text):
        path = folder / name
        path.write_text(edit(path.read_text()))
        return text
    return garble


def test_a_clean_copy_reads_back_the_same(standin, tmp_path, data):
    again = rerun(standin, tmp_path, data, lambda folder, text: text)
    assert again["tables"] == standin[0]["tables"]


@pytest.mark.parametrize("garble,complaint", [
    (remove("point_2"), "point_2 is missing"),
    (rewrite("point_1", lambda text: ""), "empty"),
    (rewrite("point_0", lambda text: text.replace("v(pc)", "v(pc_other)", 1)), "columns"),
    (rewrite("point_3", lambda text: "\n".join(text.splitlines()[:40])), "no rise"),
    (rewrite("point_3", lambda text: text.replace("e-", "e+", 1)), "time does not increase"),
    (lambda folder, text: re.sub(r"(?m)^leakage_a0_after_a1_pc1 = .*$", "", text), "a0_after_a1_pc1"),
    (lambda folder, text: re.sub(r"(?m)^(leakage_a1_after_a0_pc0 = )\S+$", r"\g<1>nan", text), "a1_after_a0_pc0"),
    (lambda folder, text: text.replace("deck complete", ""), "stopped before the end"),
    (lambda folder, text: text + "doAnalyses: TRAN:  Timestep too small; time = 5e-08\n", "ngspice says"),
])
def test_a_garbled_or_missing_output_fails(standin, tmp_path, data, garble, complaint):
    with pytest.raises(CharError, match=complaint):
        rerun(standin, tmp_path, data, garble)


# the committed files

def library(corner):
    return liberty.read(ROOT / "lib" / f"kahv_pc_{corner.name}.lib")


@pytest.mark.parametrize("corner", characterise.corners(), ids=lambda corner: corner.name)
def test_thresholds_sit_above_the_highest_zero(corner):
    found = library(corner)
    assert float(found.value("nom_voltage")) == corner.vdd
    kinds = ("input", "output", "slew_lower", "slew_upper")
    for name in [f"{kind}_threshold_pct_{edge}" for kind in kinds for edge in ("rise", "fall")]:
        assert float(found.value(name)) / 100 * corner.vdd > HIGHEST_ZERO, name
    assert float(found.value("slew_lower_threshold_pct_rise")) == 60 and float(found.value("slew_upper_threshold_pct_fall")) == 90
    assert float(found.value("input_threshold_pct_rise")) == 75 and float(found.value("output_threshold_pct_fall")) == 75


@pytest.mark.parametrize("corner", characterise.corners(), ids=lambda corner: corner.name)
def test_power_clocked_cells_are_flip_flops_cleared_by_pc_low(corner):
    found = library(corner)
    assert [cell.args[0] for cell in found.find("cell")] == [name for name, cell in CELLS.items() if cell.kind == "pfal"]
    for name, next_state in (("kahv_pfal_inv_1", "!A"), ("kahv_pfal_and2_1", "(A & B)")):
        cell = found.find("cell", name)
        flop = cell.find("ff")
        assert len(flop) == 1 and flop[0].args == ["IQ", "IQN"]
        assert flop[0].attributes == {"clocked_on": "PC", "next_state": next_state, "clear": "!PC", "preset": "!PC",
                                      "clear_preset_var1": "L", "clear_preset_var2": "L"}
        assert cell.find("pin", "PC").value("clock") == "true"
        assert {pin.args[0]: pin.value("direction") for pin in cell.find("pin")} == {
            **{pin: "input" for pin in CELLS[name].inputs}, "Y": "output", "Y_N": "output"}
        assert cell.find("pin", "Y").value("function") == "IQ" and cell.find("pin", "Y_N").value("function") == "IQN"
        assert [pg.args[0] for pg in cell.find("pg_pin")] == ["VDD", "VSS"]
        assert {group.kind for group in cell.find("pin", "PC").find("internal_power")[0].groups} == {"rise_power", "fall_power"}


@pytest.mark.parametrize("corner", characterise.corners(), ids=lambda corner: corner.name)
def test_four_arcs_per_cell_with_their_own_tables(corner):
    found = library(corner)
    for name in ("kahv_pfal_inv_1", "kahv_pfal_and2_1"):
        arcs = []
        for output in ("Y", "Y_N"):
            for timing in found.find("cell", name).find("pin", output).find("timing"):
                tables = {group.kind: liberty.table(found, group) for group in timing.groups}
                arcs.append((output, timing.value("related_pin"), timing.value("timing_type"),
                             timing.attributes.get("timing_sense"), sorted(tables)))
                for table in tables.values():
                    assert table.index_1[0] == 3 and table.index_1[-1] == 15 and table.index_2[-1] == 0.05
                    assert np.all(table.values > 0)
        assert sorted(arcs) == sorted(
            [(output, "PC", "rising_edge", None, ["cell_rise", "rise_transition"]) for output in ("Y", "Y_N")]
            + [(output, "PC", "clear", "positive_unate", ["cell_fall", "fall_transition"]) for output in ("Y", "Y_N")])


def modules(text):
    return dict(re.findall(r"^module (\w+) .*?$(.*?)^endmodule", text, re.M | re.S))


def test_pfal_specify_delays_are_the_stated_entry_of_the_typical_file(data):
    text = (ROOT / "verilog" / "kahv.v").read_text()
    entry = data["entry"]
    assert f"kahv_pc_{TYPICAL.name}.lib" in text
    assert f"at index_1 = {entry['slew_ns']} ns (PC's transition" in text and f"index_2 = {entry['load_pf']} pF" in text
    found = library(TYPICAL)
    bodies = modules(text)
    for name in ("kahv_pfal_inv_1", "kahv_pfal_and2_1"):
        for output in ("Y", "Y_N"):
            rise, fall = map(float, re.search(rf"\(PC => {output}\) = \(([\d.]+), ([\d.]+)\);", bodies[name]).groups())
            timings = {timing.value("timing_type"): {group.kind: liberty.table(found, group) for group in timing.groups}
                       for timing in found.find("cell", name).find("pin", output).find("timing")}
            assert rise == round(timings["rising_edge"]["cell_rise"].at(entry["slew_ns"], entry["load_pf"]), 3)
            assert fall == round(timings["clear"]["cell_fall"].at(entry["slew_ns"], entry["load_pf"]), 3)


# second simulation of the PC energy that sign-off does not compare

def stated_pc_energy(cell):
    """Rise plus fall energy of PC at 3 ns and 10 fF in the typical file, in J."""
    library = liberty.read(ROOT / "lib" / f"kahv_pc_{TYPICAL.name}.lib")
    [power] = library.find("cell", cell).find("pin", "PC").find("internal_power")
    assert {group.kind for group in power.groups} == {"rise_power", "fall_power"}
    return sum(liberty.table(library, group).at(3.0, 0.01) for group in power.groups) * 1e-12


def studied_pc_energy(folder, cell, values):
    """Energy per cycle from PC in the energy study's bench at T = 10 ns, one instance on each constant value."""
    from char import energy

    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run make first")
    text = netlist.read_text()
    sweep = energy.settings()["sweep"]
    cycles = sweep["warmup_cycles"] + 4
    instances = []
    for value in values:
        name = "same_" + "".join(map(str, value if isinstance(value, tuple) else (value,)))
        instances.append(energy.Instance(name, cell, "pfal", energy.Pattern(name, (value,) * cycles), 10e-15))
    bench = energy.Bench("PC energy against the Liberty", folder, TYPICAL, text, instances, [10e-9],
                         sweep["warmup_cycles"], 4, sweep["steps_per_ramp"], {cell: energy.parse_cell(text, cell)[0]})
    results, _ = energy.run(bench)
    return {name: figures[10.0]["energy"] for name, figures in results.items()}


def test_pc_energy_per_cycle_agrees_with_the_energy_study(tmp_path):
    """The inverter's rise plus fall energy of PC at 3 ns and 10 fF against the energy study's bench at T = 10 ns.

    The study drives constant data through the four-phase discipline on its own deck and integrates V(PC)·I in
    Python, so it is an independent simulation of the same figure. A factor of 2 or a swapped sign fails here.
    """
    studied = studied_pc_energy(tmp_path / "point", "kahv_pfal_inv_1", [0, 1])
    stated = stated_pc_energy("kahv_pfal_inv_1")
    for value in studied.values():
        assert value == pytest.approx(stated, rel=0.05)


def test_and2_pc_energy_per_cycle_agrees_with_the_energy_study(tmp_path):
    """The AND2's rise plus fall energy of PC at 3 ns and 10 fF against the greatest of the energy study's
    bench on each constant data pair at T = 10 ns.

    The Liberty energy is the cycle from 9 to 13 quarters of whichever instance draws the most. The pair of
    the cycle before it is held until the middle of the wait, so PC's fall clears the high output through the
    function NMOS and both outputs start that cycle at 0 V. The study's rails fall from PC's peak instead,
    which leaves the residual on the high output. When the next pair makes the same output high, its function
    NMOS dumps that residual into PC while PC is low, so the cycle again starts from 0 V on both outputs. When
    the pair makes the other output high, the latch has to pull the residual down during PC's rise, which the
    Liberty bench never does. So each pair runs constant, and the greatest of the four stands for the
    greatest instance of the Liberty bench.
    """
    studied = studied_pc_energy(tmp_path / "point", "kahv_pfal_and2_1", [(0, 0), (0, 1), (1, 0), (1, 1)])
    assert max(studied.values()) == pytest.approx(stated_pc_energy("kahv_pfal_and2_1"), rel=0.05), studied


# command line

def test_one_ngspice_run_is_taken(tmp_path, capsys):
    # an empty netlist folder stops the run just after the command line
    assert pc.main(["--jobs", "1", "--netlists", str(tmp_path), "--work", str(tmp_path / "work")]) == 1
    assert "is missing: run signoff extract first" in capsys.readouterr().err
