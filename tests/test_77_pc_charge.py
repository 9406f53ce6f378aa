import re
from pathlib import Path

import pytest

from char import functions
from char import pc_charge as pc

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "pc_charge"
EXTRACTED = ROOT / "build" / "extracted"
INVERTER = "kahv_pfal_inv_1"
TYPICAL = pc.trapezoid.corners()["typ_3p30V_25C"]
PERIOD = 10e-9
FEMTO = 1e-15


def extracted(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make first")
    return pc.read_netlist(EXTRACTED, cell)


def inverter_bench(folder, loads=(0.0,), steps=40):
    return pc.bench_for(INVERTER, TYPICAL, extracted(INVERTER), folder, list(loads), PERIOD, steps)


@pytest.fixture(scope="module")
def live(tmp_path_factory):
    """A short real run of the extracted inverter: (bench, log)."""
    bench = inverter_bench(tmp_path_factory.mktemp("inverter"))
    deck = pc.write_bench(bench, extracted(INVERTER))
    return bench, pc.trapezoid.run(deck)


# the run and its reader

def test_a_short_run_reads_every_case(live):
    bench, text = live
    results = pc.read_results(bench, text)
    assert set(results) == set(bench.cases) and len(results) == 8
    for case, found in results.items():
        assert found["rise_fc"] > 5
        if case.variant == "wired":
            bare = results[pc.Case("devices", case.data, case.history, case.load_ff)]
            assert found["rise_fc"] > bare["rise_fc"] + 10


def first_line(text, prefix, edit):
    line = next(line for line in text.splitlines() if line.startswith(prefix))
    return text.replace(line, edit(line))


CASE = "wired_a0_steady_0f"


@pytest.mark.parametrize("garble,complaint", [
    (lambda text: "", "printed 0 times"),
    (lambda text: text[:text.index(f"rise_fc_{CASE} = ")], "printed 0 times"),
    (lambda text: first_line(text, f"rise_fc_{CASE} = ", lambda line: ""), "printed 0 times"),
    (lambda text: first_line(text, f"rise_fc_{CASE} = ", lambda line: line + "\n" + line), "printed 2 times"),
    (lambda text: first_line(text, f"rise_fc_{CASE} = ", lambda line: f"rise_fc_{CASE} = nan"), "nan"),
    (lambda text: first_line(text, f"rise_fc_{CASE} = ", lambda line: f"rise_fc_{CASE} = 2.8.1e+01"), "no number"),
    (lambda text: first_line(text, f"cycle_fc_{CASE} = ", lambda line: f"cycle_fc_{CASE} = failed"), "no number"),
    (lambda text: text + "Error: measure  qr_x  : out of interval\n", "ngspice"),
    (lambda text: text + "doAnalyses: TRAN:  Timestep too small; time = 9e-08\n", "ngspice"),
    (lambda text: first_line(text, "reached_ns = ", lambda line: "reached_ns = 1.1e+02"), "stops at"),
    (lambda text: first_line(text, f"y_held_v_{CASE} = ", lambda line: f"y_held_v_{CASE} = 1.5"), "did not evaluate"),
])
def test_a_broken_log_gives_no_charges(live, garble, complaint):
    bench, text = live
    pc.read_results(bench, text)
    with pytest.raises(pc.BenchError, match=complaint):
        pc.read_results(bench, garble(text))


def test_a_run_that_cannot_start_raises(tmp_path):
    bench = inverter_bench(tmp_path)
    broken = extracted(INVERTER).replace("sg13_hv_nmos", "sg13_no_such_model")
    with pytest.raises(pc.BenchError, match="ngspice"):
        pc.run_bench(bench, broken)


# data patterns and the deck

def test_steady_data_repeats_and_alternating_data_toggles_into_the_measured_cycle():
    steady = pc.Case("wired", (1, 0), "steady", 0.0)
    alternating = pc.Case("wired", (1, 0), "alternating", 0.0)
    assert steady.cycles == ((1, 0),) * 3
    assert alternating.cycles == ((1, 0), (0, 1), (1, 0))


def test_deck_steps_by_count_on_one_thread(tmp_path):
    bench = pc.Bench(INVERTER, TYPICAL, tmp_path, ["A"], ["A", "A_N", "PC", "Y", "Y_N", "VDD", "VSS"],
                     functions.parse("!A"), pc.cases(["A"], [10.0]), PERIOD, 250)
    text = pc.deck_text(bench)
    assert "set num_threads=1" in text
    assert re.search(r"(?m)^tran 4e-11 1\.305e-07 0 4e-11$", text)
    assert "from=9e-08 to=1e-07" in text and "from=9e-08 to=1.3e-07" in text
    assert "timeout" not in text.lower()


def test_devices_only_drops_every_wiring_capacitor():
    text = (CASES / "tiny.spice").read_text()
    bare = pc.devices_only(text, "tiny")
    _, devices, capacitors = pc.energy.parse_cell(bare, "tiny_devices")
    assert [device.name for device in devices] == ["X0", "X1"]
    assert [capacitor.name for capacitor in capacitors] == ["Cload"]
    with pytest.raises(pc.BenchError, match="no Cw"):
        pc.devices_only(bare.replace("tiny_devices", "tiny"), "tiny")


# arithmetic

@pytest.mark.parametrize("values,expected", [
    ([10.0, 9.0], 10.0), ([9.0, 10.0], 10.0),
    ([8.0, 10.0, 9.0], 20.0), ([9.0, 10.0, 8.0], 20.0), ([12.5, 12.5], 0.0),
])
def test_spread_is_of_the_largest_and_least(values, expected):
    assert pc.spread(values) == pytest.approx(expected)


@pytest.mark.parametrize("values", [[], [-1.0, -2.0], [0.0, -1.0]])
def test_spread_without_a_positive_largest_has_no_value(values):
    with pytest.raises(ValueError):
        pc.spread(values)
    assert pc.percent(values) == "n/a"


def test_hand_figures_of_a_made_up_cell():
    capacitors = pc.wiring((CASES / "tiny.spice").read_text(), "tiny")
    assert len(capacitors) == 7
    assert pc.hand_charge(capacitors, 2.0, "Y", "Y_N") / FEMTO == pytest.approx(11.7)
    assert pc.hand_charge(capacitors, 2.0, "Y_N", "Y") / FEMTO == pytest.approx(5.5)
    assert pc.hand_difference(capacitors, 2.0) / FEMTO == pytest.approx(6.2)


def test_hand_difference_changes_sign_when_the_share_to_pc_outweighs_the_total():
    capacitors = pc.wiring((CASES / "swapped.spice").read_text(), "swapped")
    assert pc.touching(capacitors, "Y") > pc.touching(capacitors, "Y_N")
    assert pc.hand_difference(capacitors, 2.0) / FEMTO == pytest.approx(-1.0)
    rising = pc.hand_charge(capacitors, 2.0, "Y", "Y_N") - pc.hand_charge(capacitors, 2.0, "Y_N", "Y")
    assert rising / FEMTO == pytest.approx(-1.0)


def made_up_results(bench, wiring):
    """Charges whose wiring part is wiring[data] and whose device part is 10 fC."""
    results = {}
    for case in bench.cases:
        charge = 10.0 + (wiring[case.data] if case.variant == "wired" else 0.0)
        high, low = ("y", "yn") if case.data == (0,) else ("yn", "y")
        results[case] = {"rise_fc": charge, "cycle_fc": 1.0, "high": high, "low": low,
                         f"{high}_start_v": 0.0, f"{high}_end_v": 3.3, f"{low}_start_v": 0.0, f"{low}_end_v": 0.0}
    return results


@pytest.mark.parametrize("share,agrees", [(1.1, "yes"), (0.85, "yes"), (-1.0, "no"), (0.5, "no"), (2.0, "no")])
def test_comparison_catches_a_swapped_sign_and_a_factor_of_two(tmp_path, share, agrees):
    capacitors = pc.wiring((CASES / "tiny.spice").read_text(), "tiny")
    bench = pc.Bench(INVERTER, TYPICAL, tmp_path, ["A"], ["A", "A_N", "PC", "Y", "Y_N", "VDD", "VSS"],
                     functions.parse("!A"), pc.cases(["A"], [0.0]), PERIOD, 40)
    hand = pc.hand_difference(capacitors, TYPICAL["vdd"]) / FEMTO
    results = made_up_results(bench, {(0,): 16.0 + share * hand, (1,): 16.0})
    lines, pairs = pc.comparison(bench, results, capacitors, 0.0)
    (rising, falling, simulated, by_hand), = pairs
    assert (rising, falling) == ((0,), (1,))
    assert simulated == pytest.approx(share * hand) and by_hand == pytest.approx(hand)
    assert lines[-1].endswith(f"within 20%: {agrees}")


def test_the_simulated_wiring_difference_agrees_with_the_hand_figure(live):
    # the one point the figure is held at: the inverter at typ with no load, steady data
    bench, text = live
    capacitors = pc.wiring(extracted(INVERTER), INVERTER)
    lines, [(rising, falling, simulated, by_hand)] = pc.comparison(bench, pc.read_results(bench, text), capacitors, 0.0)
    assert (rising, falling) == ((0,), (1,))
    assert by_hand == pytest.approx(0.1031, abs=0.002)
    assert simulated == pytest.approx(by_hand, rel=0.2)


def test_the_balance_decks_charge_figure_is_the_simulated_wiring_charge(live, tmp_path):
    # the deck's own extraction and sign: positive means PC delivers more with Y high (A = 0)
    from decks import balance
    _, pairs = balance.run(ROOT / "build" / "gds" / f"{INVERTER}.gds", tmp_path)
    [output] = [pair for pair in pairs if pair.output]
    bench, text = live
    capacitors = pc.wiring(extracted(INVERTER), INVERTER)
    _, [(rising, _, simulated, _)] = pc.comparison(bench, pc.read_results(bench, text), capacitors, 0.0)
    assert rising == (0,) and (output.first, output.second) == ("Y", "Y_N")
    assert output.pc_ff * TYPICAL["vdd"] == pytest.approx(simulated, rel=0.2)


# command line

def test_one_ngspice_run_is_taken():
    with pytest.raises(SystemExit, match="unknown corner nokit_corner"):
        pc.main(["--jobs", "1", "--corner", "nokit_corner"])
