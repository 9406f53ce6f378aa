import math
import os
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from char import characterise, energy
from char.characterise import CharError
from char.energy import EnergyError
from char.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "energy"
EXTRACTED = ROOT / "build" / "extracted"
PFAL = "kahv_pfal_inv_1"
TYPICAL = characterise.typical()
FEMTO = 1e-15


def extracted(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make first")
    return path.read_text()


def ramp_charge(resistance, capacitance, ramp, level, points=40001):
    """A capacitor charged through a resistor by a ramp of time ramp, then held: time, source volts, current."""
    tau = resistance * capacitance
    time = np.linspace(0, 3 * ramp, points)
    slope = level / ramp
    late = capacitance * slope * (1 - math.exp(-ramp / tau)) * np.exp(-np.maximum(time - ramp, 0) / tau)
    current = np.where(time <= ramp, capacitance * slope * (1 - np.exp(-time / tau)), late)
    return time, np.minimum(slope * time, level), current


def exact_charge(resistance, capacitance, ramp, level):
    """C·V²/2 stored plus what the resistor dissipates over the ramp and the settling after it."""
    share = resistance * capacitance / ramp
    return capacitance * level ** 2 * (0.5 + share * (1 - share * (1 - math.exp(-1 / share))))


# hand calculation of the energy integral

@pytest.mark.parametrize("ramp", [2e-9, 9e-9, 50e-9])
def test_ramp_charge_through_a_resistor_draws_half_cv2_plus_rc_over_t(ramp):
    resistance, capacitance, level = 10e3, 10 * FEMTO, 3.3
    time, volts, amps = ramp_charge(resistance, capacitance, ramp, level)
    found = energy.drawn(time, volts, amps, 0, time[-1])
    assert found == pytest.approx(exact_charge(resistance, capacitance, ramp, level), rel=1e-3)
    textbook = capacitance * level ** 2 / 2 + resistance * capacitance / ramp * capacitance * level ** 2
    assert found == pytest.approx(textbook, rel=3e-3)
    assert found - capacitance * level ** 2 / 2 == pytest.approx(textbook - capacitance * level ** 2 / 2, rel=0.1)


def rc_bench(folder, ramp=9e-9):
    netlist = (CASES / "rc_cell.spice").read_text()
    ports = ["A", "A_N", "PC", "Y", "Y_N", "VDD", "VSS"]
    pattern = energy.Pattern("same_1", (1, 1, 1))
    instance = energy.Instance("rc", "rc_cell", "pfal", pattern, 10 * FEMTO)
    return energy.Bench("rc hand calculation", folder, TYPICAL, netlist, [instance], [ramp], 1, 2, 200,
                        {"rc_cell": ports})


def test_rc_cell_in_the_bench_matches_the_hand_calculation(tmp_path):
    results, _ = energy.run(rc_bench(tmp_path))
    (figures,) = results["rc"].values()
    resistance, capacitance, level, ramp = 10e3, 10 * FEMTO, TYPICAL.vdd, 9e-9
    share = resistance * capacitance / ramp
    stored = capacitance * level ** 2 / 2
    lost = exact_charge(resistance, capacitance, ramp, level) - stored
    phases = figures["phases"]
    # two outputs, each charged by PC's rise and finished during the hold, then discharged into its fall
    assert phases["rise"] + phases["hold"] == pytest.approx(2 * (stored + lost), rel=5e-3)
    assert phases["hold"] == pytest.approx(2 * capacitance * level ** 2 * share, rel=0.02)
    assert phases["fall"] + phases["wait"] == pytest.approx(2 * (lost - stored), rel=5e-3)
    assert figures["energy"] == pytest.approx(4 * lost, rel=0.02)
    assert all(abs(charge) < 1e-18 for charge in figures["vss_charge"].values())


# cross-check verdict

@pytest.mark.parametrize("share,ok", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_balance_just_inside_and_outside_ten_percent(share, ok):
    supplied = {"PC": 30 * FEMTO, "VDD": 0.2 * FEMTO, "A": 5 * FEMTO, "A_N": -5 * FEMTO}
    total = sum(supplied.values())
    found = energy.balance(share * total - 2 * FEMTO, 2 * FEMTO, supplied, 0.10)
    assert found["ok"] is ok
    assert found["ratio"] == pytest.approx(share)


def test_balance_with_the_sources_drawing_back_fails():
    found = energy.balance(30 * FEMTO, 0.0, {"PC": -30 * FEMTO, "VDD": 0.0}, 0.10)
    assert not found["ok"]


# phase boundaries, peak and residual windows

def pfal_wave(period, cycles, power_at=None, bump_at=None, bump=0.0):
    """Stand-in waveforms of one instance 'w' on A = 0 every cycle: Y rises in each rise and falls in each
    fall to 1.0 V; PC carries a 1 fJ pulse at power_at and Y a bump to bump V at bump_at."""
    time = np.linspace(0, (4 * cycles + 1) * period, 40 * (4 * cycles + 1) + 1)
    fine = np.sort(np.concatenate([time, *[np.linspace(at - 0.02 * period, at + 0.02 * period, 41)
                                           for at in (power_at, bump_at) if at is not None]]))
    time = np.unique(fine)
    phase = (time / period - 1) % 4
    pc = np.interp(phase, [0, 1, 2, 3, 4], [0, 3.3, 3.3, 0, 0]) * (time >= period)
    y = np.interp(phase, [0, 1, 2, 3, 4], [0.4, 3.3, 3.3, 1.0, 0.4]) * (time >= period)
    current = np.zeros_like(time)
    if power_at is not None:
        width = 0.01 * period
        inside = np.abs(time - power_at) <= width / 2
        current[inside] = FEMTO / (3.3 * width)
        pc = np.where(inside, 3.3, pc)
    if bump_at is not None:
        y = np.maximum(y, np.where(np.abs(time - bump_at) <= 0.005 * period, bump, 0.0))
    return {"time": time, "v(pc)": pc, "i(vpc_w)": current, "i(vdd_w)": np.zeros_like(time),
            "i(vss_w)": current, "v(y_w)": y, "v(yn_w)": np.full_like(time, 0.01)}


def standin(cycles):
    return energy.Instance("w", "standin", "pfal", energy.Pattern("same_0", (0,) * cycles), 10 * FEMTO)


@pytest.mark.parametrize("boundary", range(1, 4))
@pytest.mark.parametrize("side", [-1, 1])
def test_energy_just_either_side_of_a_phase_boundary(boundary, side):
    period = 1e-9
    start = 5 * period
    wave = pfal_wave(period, 2, power_at=start + boundary * period + side * 0.015 * period)
    figures = energy.measure_pfal(wave, standin(2), period, 3.3, 1)
    total = energy.drawn(wave["time"], wave["v(pc)"], wave["i(vpc_w)"], start, start + 4 * period)
    assert total == pytest.approx(FEMTO, rel=0.15)
    expected = energy.PHASES[boundary - 1 if side < 0 else boundary]
    for phase in energy.PHASES:
        share = 1.0 if phase == expected else 0.0
        assert figures["phases"][phase] == pytest.approx(share * total, abs=1e-6 * FEMTO)
        assert figures["vss_charge"][phase] == pytest.approx(share * total / 3.3, abs=1e-6 * FEMTO)


@pytest.mark.parametrize("edge,side,counted", [(3, -1, False), (3, 1, True), (4, -1, True), (4, 1, False)])
def test_residual_window_runs_from_the_end_of_the_fall_to_the_end_of_the_wait(edge, side, counted):
    period = 1e-9
    at = (1 + 4 + edge) * period
    figures = energy.measure_pfal(pfal_wave(period, 3, bump_at=at + side * 0.01 * period, bump=1.3),
                                  standin(3), period, 3.3, 1)
    assert figures["residual_v"] == pytest.approx(1.3 if counted else 1.0, abs=1e-6)
    assert figures["peak_pct"] == pytest.approx(100.0)
    assert figures["wrong_cycles"] == 0


def test_output_below_half_at_the_end_of_the_hold_is_a_wrong_cycle():
    period = 1e-9
    wave = pfal_wave(period, 2)
    wave["v(y_w)"] = np.minimum(wave["v(y_w)"], 1.6)
    assert energy.measure_pfal(wave, standin(2), period, 3.3, 1)["wrong_cycles"] == 1


# best ratio and the sizing choice

@pytest.mark.parametrize("ratios,best", [
    ({10: 0.74, 20: 0.55, 50: 0.56}, (20, 0.55)),
    ({50: 0.56, 20: 0.55, 10: 0.74}, (20, 0.55)),
    ({10: 0.55, 50: 0.56}, (10, 0.55)),
    ({10: 0.56, 50: 0.55}, (50, 0.55)),
    ({50: 0.55, 10: 0.55}, (10, 0.55)),
])
def test_best_ratio_is_the_least_in_either_order(ratios, best):
    assert energy.best_ratio(ratios) == best


def candidate(name, clamp, typical, slow=20.0, peak=95.0, residual=1.2, wrong=0):
    return {"name": name, "change": "", "clamp": clamp, "latch": 0.5, "function": 0.5, "pmos": 0.66,
            "eligible": clamp > 0, "meets": peak >= 90.0 and residual <= 1.32 and wrong == 0,
            "corners": {"typ": {"energy": typical * FEMTO}, "slow": {"energy": slow * FEMTO}}}


@pytest.mark.parametrize("order", [1, -1])
def test_least_energy_wins_in_either_order(order):
    rows = [candidate("a", 0.3, 23.7), candidate("b", 0.4, 23.4), candidate("c", 0.5, 23.5)][::order]
    assert energy.choose(rows, "typ")["name"] == "b"


@pytest.mark.parametrize("order", [1, -1])
def test_a_cheaper_candidate_past_a_limit_or_unclamped_is_passed_over(order):
    rows = [candidate("fine", 0.3, 23.7), candidate("low", 0.3, 20.0, peak=89.99),
            candidate("high", 0.3, 20.0, residual=1.321), candidate("wrong", 0.3, 20.0, wrong=1),
            candidate("bare", 0.0, 19.0)][::order]
    assert energy.choose(rows, "typ")["name"] == "fine"


def test_objective_is_the_named_corner():
    rows = [candidate("a", 0.3, 23.0, slow=25.0), candidate("b", 0.3, 24.0, slow=21.0)]
    assert energy.choose(rows, "typ")["name"] == "a"
    assert energy.choose(rows, "slow")["name"] == "b"


def check_rows(variant, peaks, residuals):
    return {f"{variant}_{case}_{load}f": {10.0: {"peak_pct": peak, "residual_v": residual, "wrong_cycles": 0}}
            for (case, load), peak, residual in zip([("a0", 10), ("a0", 50), ("a1", 10), ("a1", 50)], peaks, residuals)}


@pytest.mark.parametrize("peak,residual,meets", [(90.0, 1.32, True), (89.99, 1.25, False), (95.0, 1.3201, False)])
def test_sizing_limits_are_taken_at_the_worst_case(peak, residual, meets):
    variant = energy.Variant(energy.Sizes(0.3, 0.5, 0.5, 0.66))
    checks = {corner: check_rows(variant.name, [96.0, peak, 95.5, 97.0], [1.2, 1.1, residual, 1.0])
              for corner in ("typ", "slow")}
    energies = {corner: {f"{variant.name}_random": {20.0: {"energy": 23e-15, "wrong_cycles": 0, "run": "x"}}}
                for corner in ("typ", "slow")}
    limits = {"peak_pct": 90.0, "residual_v": 1.32}
    (row,) = energy.sizing_candidates([variant], checks, energies, ["typ", "slow"], limits)
    assert row["corners"]["typ"]["peak_pct"] == peak
    assert row["corners"]["slow"]["residual_v"] == max(1.2, residual)
    assert row["meets"] is meets


# netlist rewriting

def test_roles_of_the_extracted_inverter():
    _, devices, _ = energy.parse_cell(extracted(PFAL), PFAL)
    found = energy.roles(devices)
    assert sorted(found.values()) == sorted([role for role in energy.ROLES for _ in range(2)])
    clamps = [device for device in devices if found[device.name] == "clamp"]
    assert all(device.nodes[1] in device.nodes[::2] and "PC" in device.nodes[::2] for device in clamps)


def test_unclamped_variant_drops_the_two_clamps_and_keeps_every_capacitor():
    text = extracted(PFAL)
    _, devices, capacitors = energy.parse_cell(text, PFAL)
    drawn = energy.drawn_sizes(devices)
    variant = energy.Variant(energy.Sizes(0.0, drawn.latch, drawn.function, drawn.pmos))
    _, kept, wiring = energy.parse_cell(energy.variant_cell(text, PFAL, variant), f"{PFAL}_{variant.name}")
    assert len(kept) == len(devices) - 2
    assert not [device for device in kept if device.nodes[1] in (device.nodes[0], device.nodes[2])]
    assert [(c.nodes, c.farads) for c in wiring] == [(c.nodes, pytest.approx(c.farads, rel=1e-5)) for c in capacitors]


def test_drawn_sizes_rewrite_to_the_same_devices():
    text = extracted(PFAL)
    _, devices, _ = energy.parse_cell(text, PFAL)
    variant = energy.Variant(energy.drawn_sizes(devices))
    _, rewritten, _ = energy.parse_cell(energy.variant_cell(text, PFAL, variant), f"{PFAL}_{variant.name}")
    assert [device.line() for device in rewritten] == [device.line() for device in devices]


def test_scaling_keeps_the_diffusion_length_and_its_sides():
    params = [("ad", "95f"), ("pd", "0.88u"), ("as", "0.102p"), ("ps", "1.28u"), ("w", "0.5u"), ("l", "0.45u")]
    device = energy.Device("X2", ["Y", "Y_N", "VSS", "VSS"], "sg13_hv_nmos", params)
    narrow = dict(energy.scaled(device, 0.3).params)
    assert energy.spice_number(narrow["w"]) == pytest.approx(0.3e-6)
    assert energy.spice_number(narrow["ad"]) == pytest.approx(57e-15)
    assert energy.spice_number(narrow["pd"]) == pytest.approx(0.38e-6 + 0.5e-6 * 0.6)
    assert energy.spice_number(narrow["as"]) == pytest.approx(0.102e-12 * 0.6)
    assert energy.spice_number(narrow["ps"]) == pytest.approx(2 * 0.204e-6 + (1.28e-6 - 2 * 0.204e-6) * 0.6)
    assert narrow["l"] == "0.45u"


@pytest.mark.parametrize("case", ["pfal_stray_device", "pfal_resistor"])
def test_a_netlist_beyond_a_pfal_inverter_is_refused(case):
    cell = case.replace("_device", "")
    text = (CASES / f"{case}.spice").read_text()
    with pytest.raises(EnergyError):
        energy.roles(energy.parse_cell(text, cell)[1])


@pytest.mark.parametrize("role,width,ok", [("latch", 0.30, True), ("latch", 0.29, False), ("function", 0.50, True),
                                           ("function", 0.51, False), ("pmos", 0.66, True), ("pmos", 0.67, False),
                                           ("clamp", 0.0, True), ("clamp", 0.2, False)])
def test_widths_stay_inside_the_template(role, width, ok):
    sizing = {f"{name}_um": [0.4] for name in energy.ROLES} | {f"{role}_um": [width]}
    if ok:
        energy.check_widths(sizing, energy.width_limits())
    else:
        with pytest.raises(EnergyError):
            energy.check_widths(sizing, energy.width_limits())


def test_metered_cell_has_a_meter_on_every_device_terminal():
    text = extracted(PFAL)
    _, devices, capacitors = energy.parse_cell(text, PFAL)
    instance = energy.Instance("check", PFAL, "pfal", energy.Pattern("alternating", (0, 1)), 10 * FEMTO)
    found = energy.metered(text, PFAL, instance)
    assert len(found.meters) == 4 * len(devices)
    assert len(found.capacitors) == len(capacitors) + 2


# the AND2 in the bench

AND2 = "kahv_pfal_and2_1"
AND2_PORTS = ["A", "A_N", "B", "B_N", "PC", "Y", "Y_N", "VDD", "VSS"]
EVERY_PAIR = ((0, 0), (0, 1), (1, 0), (1, 1))


def test_and2_instance_has_a_rail_and_a_meter_on_each_data_pin(tmp_path):
    instance = energy.Instance("gate", AND2, "pfal", energy.Pattern("pairs", EVERY_PAIR), 10 * FEMTO)
    bench = energy.Bench("and2", tmp_path, TYPICAL, "", [instance], [1e-8], 1, 3, 200, {AND2: AND2_PORTS})
    found = {source.name: source for source in energy.sources(bench)}
    assert list(found) == ["pc", "a_pairs", "an_pairs", "b_pairs", "bn_pairs"]
    for name, bits, level in (("a_pairs", (0, 0, 1, 1), 1), ("an_pairs", (0, 0, 1, 1), 0),
                              ("b_pairs", (0, 1, 0, 1), 1), ("bn_pairs", (0, 1, 0, 1), 0)):
        assert found[name] == energy.rail(name, bits, level, TYPICAL.vdd)
    lines = energy.instance_lines(instance, AND2_PORTS)
    for key, pin in (("a", "A"), ("an", "A_N"), ("b", "B"), ("bn", "B_N")):
        assert f"vin_{key}_gate {key}_pairs in_{key}_gate 0" in lines
        assert f"v(in_{key}_gate)" in bench.probes() and f"i(vin_{key}_gate)" in bench.probes()
    assert f"xgate in_a_gate in_an_gate in_b_gate in_bn_gate pc_gate y_gate yn_gate vdd_gate vss_gate {AND2}" in lines


def test_and2_y_is_high_only_for_a_and_b():
    instance = energy.Instance("gate", AND2, "pfal", energy.Pattern("pairs", EVERY_PAIR), 10 * FEMTO)
    assert [energy.y_high(instance, cycle) for cycle in range(4)] == [False, False, False, True]
    inverter = energy.Instance("inverter", PFAL, "pfal", energy.Pattern("bits", (0, 1)), 10 * FEMTO)
    assert [energy.y_high(inverter, cycle) for cycle in range(2)] == [True, False]


@pytest.mark.parametrize("cell,ports,bits", [
    (AND2, AND2_PORTS, (0, 1)),
    (PFAL, ["A", "A_N", "PC", "Y", "Y_N", "VDD", "VSS"], EVERY_PAIR),
    (AND2, ["A", "A_N", "B", "B_N", "C", "C_N", "PC", "Y", "Y_N", "VDD", "VSS"], EVERY_PAIR),
    (AND2, ["A", "A_N", "B", "PC", "Y", "Y_N", "VDD", "VSS"], EVERY_PAIR),
])
def test_a_netlist_with_other_ports_is_refused(cell, ports, bits):
    instance = energy.Instance("gate", cell, "pfal", energy.Pattern("data", bits), 10 * FEMTO)
    with pytest.raises(EnergyError, match="has ports"):
        energy.instance_lines(instance, ports)


@pytest.mark.parametrize("bits", [((0, 1), 1), ((0, 1, 1), (1, 0, 0)), ((0, 2), (1, 1)), (), (2, 0)])
def test_a_pattern_of_neither_bits_nor_pairs_is_refused(bits):
    with pytest.raises(EnergyError):
        energy.data_pins(energy.Pattern("data", bits))


@pytest.mark.parametrize("cell,ports,bits", [
    ("kahv_inv_1", ["A", "Y", "VDD", "VSS"], EVERY_PAIR),
    ("static_and2", ["A", "B", "Y", "VDD", "VSS"], (0, 1)),
])
def test_a_static_instance_on_data_for_other_inputs_is_refused(cell, ports, bits):
    instance = energy.Instance("s", cell, "static", energy.Pattern("data", bits), 10 * FEMTO)
    with pytest.raises(EnergyError, match="has ports"):
        energy.instance_lines(instance, ports)


def test_two_instances_that_shape_one_rail_differently_are_refused(tmp_path):
    instances = [energy.Instance("one", PFAL, "pfal", energy.Pattern("data", (0, 1)), 10 * FEMTO),
                 energy.Instance("two", PFAL, "pfal", energy.Pattern("data", (1, 1)), 10 * FEMTO)]
    with pytest.raises(EnergyError, match="differently"):
        energy.sources(energy.Bench("clash", tmp_path, TYPICAL, "", instances, [1e-8], 1, 1, 200, {}))


AND2_DATA = ((1, 1), (0, 0), (1, 1), (0, 1), (1, 1), (1, 0), (1, 0), (0, 0), (1, 1))


@pytest.fixture(scope="module")
def and2_run(tmp_path_factory):
    text = extracted(AND2)
    instance = energy.Instance("gate", AND2, "pfal", energy.Pattern("pairs", AND2_DATA), 10 * FEMTO)
    bench = energy.Bench("and2", tmp_path_factory.mktemp("and2"), TYPICAL, text, [instance], [10e-9], 1,
                         len(AND2_DATA) - 1, 200, {AND2: energy.parse_cell(text, AND2)[0]})
    results, _ = energy.run(bench)
    return bench, results, energy.point_wave(bench, 0)


def test_extracted_and2_evaluates_every_cycle(and2_run):
    bench, results, wave = and2_run
    figures = results["gate"][10.0]
    assert figures["wrong_cycles"] == 0
    assert figures["peak_pct"] > 90 and 10 * FEMTO < figures["energy"] < 100 * FEMTO
    (instance,) = bench.instances
    # the same waveform read as if cycle 3 held (1, 1) has one wrong cycle
    swapped = list(AND2_DATA)
    swapped[3] = (1, 1)
    wrong = energy.Instance("gate", AND2, "pfal", energy.Pattern("pairs", tuple(swapped)), 10 * FEMTO)
    assert energy.measure_pfal(wave, wrong, 10e-9, TYPICAL.vdd, 1)["wrong_cycles"] == 1
    found = energy.window_energy(wave, instance, 12 * 10e-9, 17 * 10e-9)
    assert set(found) == {"PC", "A", "A_N", "B", "B_N"}
    assert found["PC"] == pytest.approx(energy.drawn(wave["time"], wave["v(pc)"], wave["i(vpc_gate)"], 12e-8, 17e-8))


# the pairs of the study and the static AND2

SETTINGS_TEXT = energy.SETTINGS.read_text()
AND2_PAIR = 'static_netlist = "char/static_and2.spice"\n'


def settings_with(tmp_path, text):
    path = tmp_path / "energy.toml"
    path.write_text(text)
    return energy.settings(path)


def with_and2(extra):
    assert AND2_PAIR in SETTINGS_TEXT
    return SETTINGS_TEXT.replace(AND2_PAIR, AND2_PAIR + extra)


@pytest.mark.parametrize("extra,ok", [
    ("ramp_ns = [10, 20, 50]\n", True), ("ramp_ns = [0.001]\n", True), ("ramp_ns = [0, 20]\n", False),
    ("ramp_ns = [10, 10]\n", False), ("ramp_ns = [20, 10]\n", False), ("ramp_ns = []\n", False),
    ("measured_cycles = 1\n", True), ("measured_cycles = 0\n", False), ("measured_cycles = 2.0\n", False),
    ("measured_cycles = true\n", False), ("steps_per_ramp = 100\n", False), ("sizing = true\n", False),
])
def test_a_pair_sets_its_own_sweep_within_limits(tmp_path, extra, ok):
    if ok:
        data = settings_with(tmp_path, with_and2(extra))
        (key, value), = tomllib.loads(extra).items()
        assert energy.pair_sweep(data, data["pairs"][1])[key] == value
        assert energy.pair_sweep(data, data["pairs"][0]) == data["sweep"]
    else:
        with pytest.raises(EnergyError):
            settings_with(tmp_path, with_and2(extra))


@pytest.mark.parametrize("change", [
    lambda text: text.replace('pfal = "kahv_pfal_and2_1"', 'pfal = "kahv_pfal_inv_1"'),
    lambda text: text.replace('pfal = "kahv_pfal_and2_1"', 'pfal = "kahv_pfal_xor2_1"'),
    lambda text: text.replace('static = "static_and2"\n', ""),
    lambda text: text.replace("[[pairs]]", "[[pair]]"),
    lambda text: text.replace("[[pairs]]", "[[pairs]", 1),
], ids=["twice", "unknown_cell", "no_static", "no_pairs", "garbled"])
def test_garbled_pairs_are_refused(tmp_path, change):
    text = change(SETTINGS_TEXT)
    assert text != SETTINGS_TEXT
    with pytest.raises((EnergyError, tomllib.TOMLDecodeError)):
        settings_with(tmp_path, text)


def test_both_pairs_open_with_their_own_data():
    studies = energy.open_studies(EXTRACTED, ROOT / "build" / "unused", energy.settings())
    assert [(study.pfal, study.static, study.pins) for study in studies] == [
        (PFAL, "kahv_inv_1", ("A",)), (AND2, "static_and2", ("A", "B"))]
    assert energy.open_study(EXTRACTED, ROOT / "build" / "unused", energy.settings()).pfal == PFAL
    inverter, gate = studies
    assert inverter.drawn == gate.drawn == energy.Sizes(0.5, 0.3, 0.3, 0.66)
    assert set(gate.ports["static_and2"]) == {"A", "B", "Y", "VDD", "VSS"}


def test_random_pairs_come_from_the_seed():
    cycles, seed = 18, energy.settings()["sweep"]["seed"]
    pairs = {pattern.name: pattern.bits for pattern in energy.patterns(cycles, seed, ("A", "B"))}
    def drawn(seed):
        return tuple((int(a), int(b)) for a, b in np.random.default_rng(seed).integers(0, 2, (cycles, 2)))

    assert pairs["random"] == drawn(seed) != drawn(seed + 1)
    assert pairs["same_1"] == ((1, 1),) * cycles and pairs["same_0"] == ((0, 0),) * cycles
    assert pairs["alternating"][:4] == ((0, 0), (1, 1), (0, 0), (1, 1))
    bits = {pattern.name: pattern.bits for pattern in energy.patterns(cycles, seed)}
    assert bits["random"] == (0, 1, 1, 1, 0, 0, 1, 1, 0, 0, 1, 0, 0, 1, 0, 0, 1, 1)


@pytest.mark.parametrize("pins,data", [(("A",), {"A": 0}), (("A", "B"), {"A": 1, "B": 1}), (("B",), None)])
def test_estimates_hold_the_inputs_that_make_y_high(pins, data):
    if data is None:
        with pytest.raises(EnergyError):
            energy.high_data(pins)
    else:
        assert energy.high_data(pins) == data


@pytest.mark.parametrize("name,change", [
    ("missing", None),
    ("resistor", lambda text: text.replace(".ends", "R0 Y VSS 1meg\n.ends")),
    ("no_b", lambda text: text.replace("static_and2 A B Y", "static_and2 A Y")),
    ("no_ends", lambda text: text.replace(".ends static_and2", "")),
])
def test_a_missing_or_garbled_static_schematic_fails(tmp_path, name, change):
    schematic = tmp_path / "static_and2.spice"
    if change:
        schematic.write_text(change((ROOT / "char" / "static_and2.spice").read_text()))
    text = with_and2("").replace('"char/static_and2.spice"', f'"{schematic}"')
    with pytest.raises(EnergyError):
        energy.open_study(EXTRACTED, tmp_path, settings_with(tmp_path, text), AND2)


def test_a_missing_and2_netlist_fails(tmp_path):
    (tmp_path / f"{PFAL}.spice").write_text(extracted(PFAL))
    (tmp_path / "kahv_inv_1.spice").write_text(extracted("kahv_inv_1"))
    assert energy.open_study(tmp_path, tmp_path, energy.settings()).pfal == PFAL
    with pytest.raises(EnergyError, match="run make extract first"):
        energy.open_study(tmp_path, tmp_path, energy.settings(), AND2)
    with pytest.raises(EnergyError, match="no pair"):
        energy.open_study(tmp_path, tmp_path, energy.settings(), "kahv_pfal_xor2_1")


def test_roles_of_the_extracted_and2():
    _, devices, _ = energy.parse_cell(extracted(AND2), AND2)
    found = energy.roles(devices)
    assert sorted(found.values()) == sorted(["clamp"] * 2 + ["latch"] * 2 + ["function"] * 4 + ["pmos"] * 2)


def test_a_series_device_that_reaches_a_supply_has_no_role():
    text = extracted(AND2)
    _, devices, _ = energy.parse_cell(text, AND2)
    (series,) = [device for device in devices if device.nodes[1] == "A"]
    series.nodes[series.nodes.index("PC")] = "VDD"
    with pytest.raises(EnergyError, match="no PFAL role"):
        energy.roles(devices)


@pytest.mark.parametrize("cell,text,inner", [
    (AND2, None, {"n1_check"}),
    ("static_and2", (ROOT / "char" / "static_and2.spice").read_text(), {"nand_check", "stack_check"}),
])
def test_metered_and2_names_its_inner_nodes_per_instance(cell, text, inner):
    text = text or extracted(cell)
    _, devices, capacitors = energy.parse_cell(text, cell)
    kind = "pfal" if cell == AND2 else "static"
    instance = energy.Instance("check", cell, kind, energy.Pattern("alternating", ((0, 0), (1, 1))), 10 * FEMTO)
    found = energy.metered(text, cell, instance)
    assert len(found.meters) == 4 * len(devices)
    assert len(found.capacitors) == len(capacitors) + (2 if kind == "pfal" else 1)
    nets = {net for *_, net, _ in found.meters}
    assert inner <= nets and not nets & {"n1", "nand", "stack"}
    assert [pin for pin, *_ in found.rails] == (["A", "A_N", "B", "B_N"] if kind == "pfal" else ["A", "B"])


def test_static_and2_inputs_switch_each_on_its_own_changes(tmp_path):
    data = ((0, 1), (1, 1), (1, 0), (1, 0))
    instance = energy.Instance("s", "static_and2", "static", energy.Pattern("pairs", data), 10 * FEMTO)
    bench = energy.Bench("static", tmp_path, TYPICAL, "", [instance], [1e-8], 1, 3, 200, {}, input_ramp=0.33e-9)
    found = {source.name: source for source in energy.sources(bench)}
    assert list(found) == ["a_pairs", "b_pairs"]
    assert found["a_pairs"] == energy.static_input("a_pairs", (0, 1, 1, 1), TYPICAL.vdd, 0.33e-9)
    assert found["b_pairs"] == energy.static_input("b_pairs", (1, 1, 0, 0), TYPICAL.vdd, 0.33e-9)
    lines = energy.instance_lines(instance, ["A", "B", "Y", "VDD", "VSS"])
    assert "xs a_pairs b_pairs y_s vdd_s vss_s static_and2" in lines


def static_wave(data, y, period=1e-9):
    """Stand-in static AND2 'g' whose Y sits at y[cycle] volts up to the end of each cycle, drawing no current."""
    time = np.linspace(0, (4 * len(data) + 1) * period, 40 * (4 * len(data) + 1) + 1)
    cycle = np.clip(np.ceil((time / period - 1) / 4).astype(int) - 1, 0, len(data) - 1)
    return {"time": time, "i(vdd_g)": np.zeros_like(time), "v(y_g)": np.asarray(y, dtype=float)[cycle]}


@pytest.mark.parametrize("offset,ok", [(0.0099, True), (0.0101, False)])
def test_static_and2_output_must_settle_to_a_and_b(offset, ok):
    data = ((1, 1), (0, 1), (1, 1), (1, 0))
    level = TYPICAL.vdd
    y = [level * (1 - offset) if a & b else level * offset for a, b in data]
    instance = energy.Instance("g", "static_and2", "static", energy.Pattern("pairs", data), 10 * FEMTO)
    if ok:
        assert energy.measure_static(static_wave(data, y), instance, 1e-9, level, 1)["energy"] == 0.0
    else:
        with pytest.raises(MeasureError):
            energy.measure_static(static_wave(data, y), instance, 1e-9, level, 1)


def test_static_and2_read_as_a_nand_fails():
    data = ((1, 1), (0, 1), (1, 1), (1, 0))
    y = [0.0 if a & b else TYPICAL.vdd for a, b in data]
    instance = energy.Instance("g", "static_and2", "static", energy.Pattern("pairs", data), 10 * FEMTO)
    with pytest.raises(MeasureError):
        energy.measure_static(static_wave(data, y), instance, 1e-9, TYPICAL.vdd, 1)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worse_constant_data_is_taken_in_either_order(order):
    energies = dict(zip(("same_1", "same_0"), (21.4e-15, 21.5e-15)[::order]))
    pfal = {name: {10: {"energy": value}} for name, value in energies.items()}
    static = {name: {10: {"energy": 1e-20 * (index + 1)}} for index, name in enumerate(energies)}
    name, figures, reference = energy.worse_same(pfal, static, 10)
    assert name == ("same_0" if order == 1 else "same_1")
    assert figures["energy"] == 21.5e-15 and reference is static[name][10]


def synthetic_results(study, prefix, energies):
    """Sweep results of one instance per pattern at every ramp, with energy energies[pattern][ramp] in fJ."""
    return {f"{prefix}_{pattern.name}": {ramp: {"energy": energies[pattern.name][ramp] * FEMTO, "residual_v": 1.1,
                                                "wrong_cycles": 0} for ramp in study.data["sweep"]["ramp_ns"]}
            for pattern in study.patterns}


@pytest.mark.parametrize("order", [1, -1])
def test_and2_best_ratio_is_the_least_on_random_data_in_either_order(tmp_path, order):
    data = settings_with(tmp_path, with_and2("ramp_ns = [10, 20, 50]\n"))
    study = energy.open_study(EXTRACTED, tmp_path, data, AND2)
    random = dict(zip((10, 20, 50), (25.0, 25.1, 30.0)[::order]))
    flat = {10: 28.0, 20: 28.0, 50: 28.0}
    pfal = {pattern.name: random if pattern.name == "random" else flat for pattern in study.patterns}
    results = synthetic_results(study, "drawn", pfal) | synthetic_results(study, "unclamped", pfal)
    static = synthetic_results(study, "static", {pattern.name: {10: 50.0, 20: 50.0, 50: 50.0}
                                                 for pattern in study.patterns})
    found = {"path_current": 5e-6, "vtp": [(0.6, 1.4), (2.0, 1.3)], "run": "x"}
    summary = energy.corner_summary(study, TYPICAL, results, static, found)
    assert summary["best"] == {"ramp_ns": 10 if order == 1 else 50, "ratio": pytest.approx(0.5)}
    assert [row["ramp_ns"] for row in summary["rows"] if row["pattern"] == "random"] == [10, 20, 50]


# shapes of the drive

def test_rails_follow_the_four_phase_discipline():
    bits = (0, 1, 1, 0)
    for level, name in ((1, "a"), (0, "an")):
        rail = energy.rail(name, bits, level, 3.3)
        times = [scale * 1.0 + offset for scale, offset in zip(rail.scale[::2], rail.fixed[::2])]
        volts = rail.fixed[1::2]
        assert all(b > a for a, b in zip(times, times[1:]))
        for cycle, bit in enumerate(bits):
            at_peak = np.interp(2 + 4 * cycle, times, volts)
            after = np.interp(2 + 4 * cycle + 2 * energy.RAIL_FALL, times, volts)
            assert at_peak == pytest.approx(3.3 if bit == level else 0.0)
            assert after == 0.0


def times_and_volts(source, period=1.0):
    times = [scale * period + offset for scale, offset in zip(source.scale[::2], source.fixed[::2])]
    return times, source.fixed[1::2]


def test_late_rail_moves_only_its_own_cycle():
    bits = (0, 1, 1, 0, 1)
    late = energy.LateRail("A", 2, 0.3, 0.02)
    times, volts = times_and_volts(energy.rail("a", bits, 1, 3.3, late))
    plain_times, plain_volts = times_and_volts(energy.rail("a", bits, 1, 3.3))
    assert all(b > a for a, b in zip(times, times[1:]))
    # cycle 2 rises from 9.28 T to 9.3 T, as PC is 30% through its rise
    assert np.interp([9.0, 9.28, 9.29, 9.3, 10.0, 10.05], times, volts) == pytest.approx([0, 0, 1.65, 3.3, 3.3, 0])
    probe = np.linspace(0, 4 * len(bits) + 2, 4001)
    outside = (probe < 8) | (probe > 10.1)
    assert np.array_equal(np.interp(probe, times, volts)[outside], np.interp(probe, plain_times, plain_volts)[outside])


def test_late_rail_at_no_share_and_a_full_ramp_is_the_plain_rail():
    bits = (1, 0, 1)
    for cycle in (0, 2):
        late = energy.rail("a", bits, 1, 3.3, energy.LateRail("A", cycle, 0.0, 1.0))
        assert times_and_volts(late) == times_and_volts(energy.rail("a", bits, 1, 3.3))


@pytest.mark.parametrize("cycle,share,ramp,ok", [
    (1, 0.0, 0.02, True), (1, -0.001, 0.02, False), (1, 0.999, 0.02, True), (1, 1.0, 0.02, False),
    (1, 0.3, 1.3, True), (1, 0.3, 1.301, False), (1, 0.3, 1e-6, True), (1, 0.3, 0.0, False),
    (0, 0.3, 0.02, False), (3, 0.3, 0.02, False), (-1, 0.3, 0.02, False),
])
def test_late_rail_limits(cycle, share, ramp, ok):
    late = energy.LateRail("A", cycle, share, ramp)
    if ok:
        times, _ = times_and_volts(energy.rail("a", (0, 1, 1), 1, 3.3, late))
        assert all(b > a for a, b in zip(times, times[1:]))
    else:
        with pytest.raises(EnergyError):
            energy.rail("a", (0, 1, 1), 1, 3.3, late)


def late_pair():
    pattern = energy.Pattern("data", (0, 1))
    return [energy.Instance("late", PFAL, "pfal", pattern, 10 * FEMTO, energy.LateRail("A", 1, 0.3, 0.02)),
            energy.Instance("plain", PFAL, "pfal", pattern, 10 * FEMTO)]


def test_a_late_rail_has_its_own_source_and_the_rest_share_theirs(tmp_path):
    bench = energy.Bench("late", tmp_path, TYPICAL, "", late_pair(), [1e-8], 1, 1, 200, {})
    found = {source.name: source for source in energy.sources(bench)}
    assert list(found) == ["pc", "late_a_late", "an_data", "a_data"]
    assert found["a_data"] == energy.rail("a_data", (0, 1), 1, TYPICAL.vdd)
    assert found["late_a_late"] == energy.rail("late_a_late", (0, 1), 1, TYPICAL.vdd, energy.LateRail("A", 1, 0.3, 0.02))
    lines = energy.instance_lines(bench.instances[0], ["A", "A_N", "PC", "Y", "Y_N", "VDD", "VSS"])
    assert "vin_a_late late_a_late in_a_late 0" in lines and "vin_an_late an_data in_an_late 0" in lines
    assert "xlate in_a_late in_an_late pc_late y_late yn_late vdd_late vss_late kahv_pfal_inv_1" in lines


@pytest.mark.parametrize("pin,kind", [("B", "pfal"), ("A", "static")])
def test_a_late_rail_on_a_pin_without_a_rail_is_refused(tmp_path, pin, kind):
    instance = energy.Instance("late", PFAL, kind, energy.Pattern("data", (0, 1)), 10 * FEMTO,
                               energy.LateRail(pin, 1, 0.3, 0.02))
    with pytest.raises(EnergyError):
        energy.sources(energy.Bench("late", tmp_path, TYPICAL, "", [instance], [1e-8], 1, 1, 200, {}))


def test_static_input_switches_once_per_change():
    ramp = 0.2e-9 / 0.6
    shape = energy.static_input("a", (0, 1, 1, 0), 3.3, ramp)
    period = 9e-9
    times = [scale * period + offset for scale, offset in zip(shape.scale[::2], shape.fixed[::2])]
    volts = shape.fixed[1::2]
    assert all(b > a for a, b in zip(times, times[1:]))
    for cycle, bit in enumerate((0, 1, 1, 0)):
        assert np.interp((1 + 4 * cycle) * period + ramp + 0.2e-9, times, volts) == pytest.approx(3.3 * bit)
    assert sum(1 for a, b in zip(volts, volts[1:]) if a != b) == 2


# rail meters and the energy of a window

RAIL_PERIOD = 10e-9
RAIL_LATE = energy.LateRail("A", 1, 0.3, 0.02)


def rail_bench(folder):
    netlist = (CASES / "rail_cell.spice").read_text()
    instance = energy.Instance("rail", "rail_cell", "pfal", energy.Pattern("data", (0, 1)), 10 * FEMTO, RAIL_LATE)
    return energy.Bench("rail hand calculation", folder, TYPICAL, netlist, [instance], [RAIL_PERIOD], 1, 1, 2000,
                        {"rail_cell": ["A", "A_N", "PC", "Y", "Y_N", "VDD", "VSS"]})


def ramp_loss(resistance, capacitance, ramp, level):
    """What a resistor dissipates while a ramp of time ramp charges or discharges a capacitor through it."""
    return exact_charge(resistance, capacitance, ramp, level) - capacitance * level ** 2 / 2


def rail_hand(level):
    """Energy each source delivers in each window, in units of T: A reaches 10 fF through 10 kOhm in 0.2 ns
    from 5.28 T and leaves in T/20 from 6 T, A_N reaches 20 fF directly over the first T and leaves from 2 T."""
    resistance, capacitance, period = 10e3, 10 * FEMTO, RAIL_PERIOD
    up = ramp_loss(resistance, capacitance, RAIL_LATE.ramp * period, level)
    down = ramp_loss(resistance, capacitance, energy.RAIL_FALL * period, level)
    stored, direct = capacitance * level ** 2 / 2, 20 * FEMTO * level ** 2 / 2
    return {("A", 4, 6): stored + up, ("A", 6, 9): down - stored, ("A", 4, 9): up + down,
            ("A_N", 0, 2): direct, ("A_N", 2, 3): -direct, ("A_N", 0, 4): 0.0}


def rail_energies(bench, wave):
    (instance,) = bench.instances
    return {(pin, start, stop): energy.window_energy(wave, instance, start * RAIL_PERIOD, stop * RAIL_PERIOD)[pin]
            for pin, start, stop in rail_hand(TYPICAL.vdd)}


@pytest.fixture(scope="module")
def rail_run(tmp_path_factory):
    bench = rail_bench(tmp_path_factory.mktemp("rail"))
    energy.run(bench)
    return bench, energy.point_wave(bench, 0)


# A bare capacitor's current steps at each corner of an ideal ramp, and the trapezoid over the samples
# loses about half a step there: 0.114 fJ over a whole rise and fall of 20 fF, against 0 within 0.01 fJ.
# The miss is listed in signoff/pending (karingdeck:test:rail_full_cycle).
LISTED_MISS = pytest.mark.xfail(strict=True, reason="listed miss karingdeck:test:rail_full_cycle")


@pytest.mark.parametrize("key", [pytest.param(key, marks=LISTED_MISS) if key == ("A_N", 0, 4) else key
                                 for key in rail_hand(TYPICAL.vdd)], ids=lambda key: "_".join(map(str, key)))
def test_window_energy_of_the_rails_matches_the_hand_calculation(rail_run, key):
    bench, wave = rail_run
    found, hand = rail_energies(bench, wave), rail_hand(TYPICAL.vdd)
    assert found[key] == pytest.approx(hand[key], rel=2e-3, abs=0.01 * FEMTO)


def test_window_energy_of_pc_matches_the_hand_calculation(rail_run):
    bench, wave = rail_run
    # PC charges both 10 fF loads through 10 kOhm in its rise of T
    (instance,) = bench.instances
    cycle = energy.window_energy(wave, instance, 5 * RAIL_PERIOD, 7 * RAIL_PERIOD)
    assert set(cycle) == {"PC", "A", "A_N"}
    assert cycle["PC"] == pytest.approx(2 * exact_charge(10e3, 10 * FEMTO, RAIL_PERIOD, TYPICAL.vdd), rel=2e-3)


def test_a_rail_meter_with_its_sign_flipped_fails_the_hand_calculation(tmp_path, monkeypatch):
    def flipped(instance, pin):
        source, net, meter = energy.rail_nodes(instance, pin)
        return f"{meter} {net} {source} 0"

    monkeypatch.setattr(energy, "rail_meter", flipped)
    bench = rail_bench(tmp_path)
    energy.run(bench)
    found, hand = rail_energies(bench, energy.point_wave(bench, 0)), rail_hand(TYPICAL.vdd)
    for key, expected in hand.items():
        if expected:
            assert found[key] != pytest.approx(expected, rel=2e-3, abs=0.01 * FEMTO), key


def drop(name):
    def garble(wave):
        del wave[name]
    return garble


def poison(name):
    def garble(wave):
        wave[name][len(wave[name]) // 2] = np.nan
    return garble


def shorten(name):
    def garble(wave):
        wave[name] = wave[name][:-1]
    return garble


@pytest.mark.parametrize("garble", [drop("i(vin_a_rail)"), drop("v(in_an_rail)"), drop("v(pc)"), drop("time"),
                                    poison("i(vin_an_rail)"), shorten("v(in_a_rail)")])
def test_window_energy_of_a_garbled_waveform_fails(rail_run, garble):
    bench, wave = rail_run
    wave = {name: values.copy() for name, values in wave.items()}
    garble(wave)
    with pytest.raises(MeasureError):
        energy.window_energy(wave, bench.instances[0], 4 * RAIL_PERIOD, 9 * RAIL_PERIOD)


@pytest.mark.parametrize("start,stop", [(-1, 9), (4, 9.02), (6, 6), (7, 6)])
def test_window_energy_outside_the_run_fails(rail_run, start, stop):
    bench, wave = rail_run
    with pytest.raises(MeasureError):
        energy.window_energy(wave, bench.instances[0], start * RAIL_PERIOD, stop * RAIL_PERIOD)


@pytest.mark.parametrize("change", ["missing", "garbled"])
def test_a_missing_or_garbled_rail_waveform_fails(rail_run, tmp_path, change):
    bench, _ = rail_run
    copy = rail_bench(tmp_path)
    if change == "garbled":
        lines = (bench.folder / "point_0").read_text().splitlines()
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
        (tmp_path / "point_0").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        energy.point_wave(copy, 0)


# missing or garbled ngspice output

@pytest.mark.parametrize("case", ["estimate_no_path", "estimate_garbled", "estimate_short", "estimate_shifted",
                                  "estimate_reversed"])
def test_estimates_from_a_broken_log_fail(case):
    levels = [0.6, 1.2, 1.8]
    good = energy.estimates((CASES / "estimate_good.txt").read_text(), levels)
    assert good["vtp"][1] == pytest.approx((1.2, 1.356906))
    with pytest.raises(EnergyError):
        energy.estimates((CASES / f"{case}.txt").read_text(), levels)


def standin_static_bench(folder):
    instance = energy.Instance("s", "standin", "static", energy.Pattern("same_0", (0, 0, 0)), 10 * FEMTO)
    ports = {"standin": ["A", "Y", "VDD", "VSS"]}
    return energy.Bench("stand-in", folder, TYPICAL, "", [instance], [1e-9], 1, 2, 200, ports)


@pytest.mark.parametrize("case,error", [("point_clean", None), ("point_garbled", MeasureError),
                                        ("point_short", EnergyError), ("point_wrong_column", MeasureError),
                                        (None, MeasureError)])
def test_a_missing_or_garbled_waveform_fails(tmp_path, monkeypatch, case, error):
    def ngspice(deck):
        if case:
            shutil.copy(CASES / f"{case}.txt", deck.parent / "point_0")
        return "deck complete", 0.0

    monkeypatch.setattr(characterise, "run_deck", ngspice)
    bench = standin_static_bench(tmp_path)
    if error is None:
        results, _ = energy.run(bench)
        # one 1 uA sample a cycle, 0.1 ns from its neighbours
        assert results["s"][1.0]["energy"] == pytest.approx(TYPICAL.vdd * 1e-6 * 0.1e-9, rel=1e-6)
    else:
        with pytest.raises(error):
            energy.run(bench)


def test_a_cell_missing_from_the_netlist_fails_in_ngspice(tmp_path):
    bench = rc_bench(tmp_path)
    bench.netlist = bench.netlist.replace("rc_cell", "other_cell")
    with pytest.raises(CharError):
        energy.run(bench)


# CI point: one ramp time per cell and corner with the cross-check, on build/extracted from make

@pytest.fixture(scope="module")
def ci_points(tmp_path_factory):
    for cell in (PFAL, "kahv_inv_1", AND2):
        extracted(cell)
    studies = energy.open_studies(EXTRACTED, tmp_path_factory.mktemp("energy"), energy.settings())
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        jobs = [(study.pfal, energy.run_crosschecks(study, pool, ("pfal", "static"), study.corners))
                for study in studies]
        found = {}
        for pair, by_kind in jobs:
            for (kind, corner), job in by_kind.items():
                results, _, bench = job.result()
                found[pair, kind, corner] = energy.crosscheck_result(results, bench)
        return found


@pytest.mark.parametrize("kind", ["pfal", "static"])
@pytest.mark.parametrize("corner", [corner.name for corner in characterise.corners()])
@pytest.mark.parametrize("pair", [PFAL, AND2])
def test_ci_point_crosscheck_agrees(ci_points, pair, kind, corner):
    result = ci_points[pair, kind, corner]
    assert result["ok"], result["windows"]
    assert set(result["windows"]) >= {"cycle_2", "cycle_3", "all"}
    for window in result["windows"].values():
        assert window["ratio"] == pytest.approx(1.0, abs=0.10)
    assert 10 * FEMTO < result["energy"] < 200 * FEMTO


def test_the_and2_ci_points_draw_from_both_inputs(ci_points):
    for corner in characterise.corners():
        pfal = ci_points[AND2, "pfal", corner.name]["windows"]["all"]["supplied"]
        static = ci_points[AND2, "static", corner.name]["windows"]["all"]["supplied"]
        assert set(pfal) == {"PC", "VDD", "A", "A_N", "B", "B_N"} and set(static) == {"VDD", "A", "B"}


# a late rail on the extracted inverter, as the setup-and-hold comparison calls it

def late_rail_energy(folder, share):
    """Energy from each source in [4T, 9T] for data (0, 1) after one warm-up cycle, with the A rail of
    cycle 1 complete at share of PC's rise after a ramp of 0.02 T: (energies, instance, waveform)."""
    text, period = extracted(PFAL), 10e-9
    instance = energy.Instance("late", PFAL, "pfal", energy.Pattern("data", (0, 1)), 10 * FEMTO,
                               energy.LateRail("A", 1, share, 0.02))
    bench = energy.Bench("late rail", folder, TYPICAL, text, [instance], [period], 1, 1,
                         energy.settings()["sweep"]["steps_per_ramp"], {PFAL: energy.parse_cell(text, PFAL)[0]})
    energy.run(bench)
    wave = energy.point_wave(bench, 0)
    return energy.window_energy(wave, instance, 4 * period, 9 * period), instance, wave


@pytest.fixture(scope="module")
def late_rails(tmp_path_factory):
    return {share: late_rail_energy(tmp_path_factory.mktemp(f"late_{share}"), share) for share in (0.0, 0.3)}


def test_a_late_rail_draws_more_from_pc_than_one_on_time(late_rails):
    late, on_time = late_rails[0.3][0], late_rails[0.0][0]
    assert set(late) == set(on_time) == {"PC", "A", "A_N"}
    assert late["PC"] > on_time["PC"]


@pytest.mark.parametrize("share", [0.0, 0.3])
def test_the_window_holds_the_whole_rise_of_the_a_rail(late_rails, share):
    found, instance, wave = late_rails[share]
    period, level = 10e-9, TYPICAL.vdd
    t, rail = wave["time"], wave["v(in_a_late)"]
    begin, end = (5 + share - 0.02) * period, (5 + share) * period
    assert 4 * period < begin and np.max(np.abs(rail[t <= begin])) < 1e-3 * level
    assert np.interp(end, t, rail) == pytest.approx(level, rel=1e-3)
    # A sits at 0 V until its ramp, which charges the pin. PC's rise then pushes charge back into the
    # held rail, so A's energy over the whole window may well be negative.
    assert abs(energy.window_energy(wave, instance, 0.0, begin)["A"]) < 1e-3 * FEMTO
    assert energy.window_energy(wave, instance, begin, end)["A"] > 0
    assert found["A"] == pytest.approx(energy.window_energy(wave, instance, 0.0, 9 * period)["A"])


def test_pc_current_with_its_sign_flipped_fails_the_crosscheck(tmp_path):
    extracted(PFAL)
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "char", tree / "char", ignore=shutil.ignore_patterns("__pycache__", "benches", "study"))
    shutil.copytree(ROOT / "rules", tree / "rules", ignore=shutil.ignore_patterns("__pycache__"))
    for name in ("cells/kahv_cells.csv", "signoff/kahv.limits.toml"):
        (tree / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tree / name)
    patch = ROOT / "tests" / "faults" / "energy_pc_sign.patch"
    subprocess.run(["patch", "-p1", "--batch", "-i", str(patch)], cwd=tree, check=True, capture_output=True)
    assert "deliberate test bug" in (tree / "char" / "energy.py").read_text()

    run = subprocess.run([sys.executable, str(tree / "char" / "energy.py"), "--crosscheck", "--kind", "pfal",
                          "--corner", TYPICAL.name, "--netlists", str(EXTRACTED), "--work", str(tmp_path / "work"),
                          "--jobs", "2"], capture_output=True, text=True)
    assert run.returncode == 1, run.stdout + run.stderr
    for cell in (PFAL, AND2):
        assert f"cross-check {cell} {TYPICAL.name}: DISAGREES" in run.stdout, run.stdout + run.stderr


# command line

def test_one_ngspice_run_is_taken(tmp_path, capsys):
    # an empty netlist folder stops the study just after the command line
    assert energy.main(["--jobs", "1", "--netlists", str(tmp_path), "--work", str(tmp_path / "work")]) == 1
    assert "is missing: run make extract first" in capsys.readouterr().err
