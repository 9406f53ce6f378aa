import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from char import functions, liberty
from char import power_clocked as pc
from char.characterise import CharError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "setup_hold"

spec = importlib.util.spec_from_file_location("run_setup_hold", ROOT / "char" / "benches" / "run_setup_hold.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

TYPICAL = bench.trapezoid.corners()["typ_3p30V_25C"]
CORNERS = ["typ_3p30V_25C", "slow_3p00V_125C"]

# the bench at its check point: a quarter of 10 ns, a rail ramp of 0.2 ns, and the values it states there
QUARTER, RAIL = 10.0, 0.2
SETUP, HOLD_RISING, HOLD_FALLING = 7.55, 2.55, 7.65
# where the tested rail crosses 50% at each bound, in ns
SETUP_AT = 4.75 * QUARTER - SETUP - 0.25 * RAIL
HOLD_RISING_AT = 4.75 * QUARTER + HOLD_RISING + 0.25 * RAIL
HOLD_FALLING_AT = 6.25 * QUARTER + HOLD_FALLING - 0.25 * RAIL
# A stand-in reads its pair from 1 to 11 ps after its strobe, so a strobe 20 ps clear of a crossing
# reads the rail on one side of it.
CLEAR, WINDOW = 0.02, 0.011
RESOLUTION = (SETUP + 0.25 * QUARTER - 0.25 * RAIL) / 2 ** 6

PLAIN = {"strobe_setup": 41.0, "strobe_hold_rising": 49.8, "strobe_hold_falling": 69.0,
         "high_share": 1.0, "residual": 0.9, "low": 0.05, "lift": 2.0}
INSIDE = {"strobe_setup": SETUP_AT + CLEAR, "strobe_hold_rising": HOLD_RISING_AT - CLEAR - WINDOW,
          "strobe_hold_falling": HOLD_FALLING_AT - CLEAR - WINDOW}
STROBES = ("strobe_setup", "strobe_hold_rising", "strobe_hold_falling")


def standins(**changes):
    values = PLAIN | changes
    lines = [f".param {name}={value}n" if name in STROBES else f".param {name}={value}" for name, value in values.items()]
    return (CASES / "standins.sp").read_text() + "\n".join(lines) + "\n"


def run(folder, cell="inv", cells=None, pc_slew=None, **changes):
    wrapper = bench.write_wrapper(folder, TYPICAL, cell, cells or standins(**changes), pc_slew)
    return bench.trapezoid.run(wrapper)


def figures(folder, cell="inv", **changes):
    found = bench.read_figures(run(folder, cell, **changes), cell)
    return {name.removeprefix(f"{cell}_"): value for name, value in found.items()}


def flags(found, **expected):
    return {name: found[name] for name in bench.FLAGS} == {name: expected.get(name, 1) for name in bench.FLAGS}


def printed_figures(text):
    return [name for name in re.findall(r"(?m)^(\w+) = ", text) if name.split("_", 1)[1] in bench.FLAGS + bench.VALUES]


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    return {cell: run(tmp_path_factory.mktemp(cell), cell) for cell in bench.CELLS}


# measurements on stand-ins

@pytest.mark.parametrize("cell", list(bench.CELLS))
def test_every_figure_of_both_cells(plain, cell):
    found = {name.removeprefix(f"{cell}_"): value for name, value in bench.read_figures(plain[cell], cell).items()}
    assert flags(found)
    assert found["setup_rising_ns"] == pytest.approx(SETUP)
    assert found["hold_rising_ns"] == pytest.approx(HOLD_RISING)
    assert found["hold_falling_ns"] == pytest.approx(HOLD_FALLING)

    # the stand-in takes the rail when it has crossed 50% by 1 ps after the strobe
    edge = 4.75 * QUARTER - 0.25 * RAIL - (PLAIN["strobe_setup"] + 0.001)
    assert edge <= found["setup_rising_edge_ns"] < edge + RESOLUTION


def test_every_bound_just_met(tmp_path):
    found = figures(tmp_path, **INSIDE)
    assert flags(found)
    assert found["setup_rising_edge_ns"] == pytest.approx(SETUP)


@pytest.mark.parametrize("strobe,late,name", [
    ("strobe_hold_rising", HOLD_RISING_AT + CLEAR, "hold_rising_works"),
    ("strobe_hold_falling", HOLD_FALLING_AT + CLEAR, "hold_falling_works"),
])
def test_hold_just_past_its_bound(tmp_path, strobe, late, name):
    found = figures(tmp_path, **(INSIDE | {strobe: late}))
    assert flags(found, **{name: 0})


def test_setup_just_past_its_bound_voids_the_run(tmp_path):
    # the bound is also the near end of the bisection
    text = run(tmp_path, **(INSIDE | {"strobe_setup": SETUP_AT - CLEAR - WINDOW}))
    assert printed_figures(text) == []
    assert "the setup bisection failed to bracket 1 times" in text
    with pytest.raises(bench.BenchError):
        bench.read_figures(text, "inv")


def test_a_cell_that_takes_a_rail_complete_at_the_peak_voids_the_run(tmp_path):
    text = run(tmp_path, strobe_setup=51.0, strobe_hold_rising=52.0)
    assert printed_figures(text) == []
    assert "the setup bisection failed to bracket 1 times" in text


@pytest.mark.parametrize("residual,works", [(1.321, 0), (1.319, 1)])
def test_residual_just_above_and_below_the_highest_zero(tmp_path, residual, works):
    found = figures(tmp_path, residual=residual)
    assert flags(found, hold_falling_works=works)


@pytest.mark.parametrize("lift,disturbed", [(1.33, 1), (1.31, 0)])
def test_lifted_output_just_above_and_below_the_highest_zero(tmp_path, lift, disturbed):
    found = figures(tmp_path, lift=lift)
    assert flags(found, hold_falling_short_disturbed=disturbed, c1_disturbed=disturbed)


@pytest.mark.parametrize("changes,printed", [
    ({"high_share": 0.899}, False), ({"low": 1.321}, False), ({"high_share": 0.901, "low": 1.319}, True),
])
def test_levels_just_either_side_of_the_declared_ones(tmp_path, changes, printed):
    # a cell that misses a level misses it at the setup bound too, where the bisection starts
    text = run(tmp_path, **changes)
    if printed:
        assert flags({name.removeprefix("inv_"): value for name, value in bench.read_figures(text, "inv").items()})
    else:
        assert printed_figures(text) == []


# runs that must not pass

def test_a_run_whose_analysis_fails_prints_no_figure(tmp_path):
    # two sources in parallel leave ngspice no operating point
    cells = re.sub(r"(?ms)(^\.subckt kahv_pfal_inv_1 .*?)^\.ends", r"\1Vloop loop 0 1\nVclash loop 0 2\n.ends", standins())
    text = run(tmp_path, cells=cells)
    assert printed_figures(text) == []
    assert re.search(r"Error: pfal_setup_hold inv ran 15 of 15 runs with \d+ failures", text)
    with pytest.raises(bench.BenchError):
        bench.read_figures(text, "inv")


def test_a_missing_cell_prints_no_figure(tmp_path):
    cells = re.sub(r"(?ms)^\.subckt kahv_pfal_inv_1 .*?^\.ends\n", "", standins())
    text = run(tmp_path, cells=cells)
    assert printed_figures(text) == []
    with pytest.raises(bench.BenchError):
        bench.read_figures(text, "inv")


def first_figure(text, edit, name="inv_c1_disturbed"):
    line = next(line for line in text.splitlines() if line.startswith(f"{name} = "))
    return text.replace(line, edit(line))


@pytest.mark.parametrize("garble,complaint", [
    (lambda text: first_figure(text, lambda line: ""), "printed 0 times"),
    (lambda text: text[:text.index("inv_hold_falling_works = ")], "printed 0 times"),
    (lambda text: first_figure(text, lambda line: line + "\n" + line), "printed 2 times"),
    (lambda text: first_figure(text, lambda line: "inv_c1_disturbed = nan"), "nan"),
    (lambda text: first_figure(text, lambda line: "inv_c1_disturbed = 1.0.0e+00"), "no number"),
    (lambda text: first_figure(text, lambda line: "inv_c1_disturbed = failed"), "no number"),
    (lambda text: first_figure(text, lambda line: "inv_c1_disturbed = 5.000000e-01"), "neither 0 nor 1"),
    (lambda text: text + "Error: measure  d_end  find(AT) : out of interval\n", "ngspice"),
    (lambda text: text + "doAnalyses: TRAN:  Timestep too small; time = 5e-08\n", "ngspice"),
    (lambda text: "", "printed 0 times"),
])
def test_a_broken_log_gives_no_figures(plain, garble, complaint):
    bench.read_figures(plain["inv"], "inv")
    with pytest.raises(bench.BenchError, match=complaint):
        bench.read_figures(garble(plain["inv"]), "inv")


def test_each_cell_reads_only_its_own_figures(plain):
    with pytest.raises(bench.BenchError, match="and2_setup_rising_works is printed 0 times"):
        bench.read_figures(plain["inv"], "and2")


# the Liberty constraints

@pytest.fixture(scope="module")
def data():
    return pc.settings()


def test_constraints_follow_the_bounds(data):
    found = pc.constraint_tables(data)
    clock = np.array(data["table"]["slew_ns"])[:, None] / 0.3
    rail = np.array(data["constraints"]["rail_slew_ns"])[None, :] / 0.3
    assert found["setup_rising"] == pytest.approx(0.75 * clock + 0.25 * rail)
    assert found["hold_rising"] == pytest.approx(0.25 * clock + 0.25 * rail)
    assert found["hold_falling"] == pytest.approx(0.75 * clock + 0.75 * rail)
    row, column = data["table"]["slew_ns"].index(3.0), data["constraints"]["rail_slew_ns"].index(0.06)
    assert [found[name][row, column] for name in ("setup_rising", "hold_rising", "hold_falling")] == \
        pytest.approx([SETUP, HOLD_RISING, HOLD_FALLING])


def test_setup_takes_the_bisected_edge_where_it_is_larger(data):
    # 9 ns at the check point is 0.895 of PC's full ramp beyond the rail's quarter, plus the margin of 0.1
    changed = data | {"constraints": data["constraints"] | {"setup_edge_ns": 9.0}}
    found = pc.constraint_tables(changed)
    clock = np.array(data["table"]["slew_ns"])[:, None] / 0.3
    rail = np.array(data["constraints"]["rail_slew_ns"])[None, :] / 0.3
    assert found["setup_rising"] == pytest.approx(0.995 * clock + 0.25 * rail)
    assert found["hold_rising"] == pytest.approx(pc.constraint_tables(data)["hold_rising"])


def settings_with(tmp_path, old, new):
    text = (ROOT / "char" / "power_clocked.toml").read_text()
    assert old in text
    (tmp_path / "pc.toml").write_text(text.replace(old, new))
    return tmp_path / "pc.toml"


@pytest.mark.parametrize("old,new", [
    ("rail_slew_ns = [0.06, 0.5,", "rail_slew_ns = [0.5, 0.06,"),
    ("check_pc_slew_ns = 3.0", "check_pc_slew_ns = 3.5"),
    ("check_rail_slew_ns = 0.06", "check_rail_slew_ns = 0.07"),
    ("setup_margin_share = 0.1", "setup_margin_share = -0.1"),
])
def test_settings_refuse_a_broken_constraint_table(tmp_path, old, new):
    with pytest.raises(CharError):
        pc.settings(settings_with(tmp_path, old, new), margin=0.15)


def constraint_groups(library, cell, pin):
    groups = library.find("cell", cell).find("pin", pin).find("timing")
    return {group.attributes["timing_type"]: group for group in groups}


@pytest.mark.parametrize("corner", CORNERS)
def test_files_hold_the_constraints_on_every_data_rail(data, corner):
    library = liberty.read(ROOT / "lib" / f"kahv_pc_{corner}.lib")
    expected = pc.constraint_tables(data)
    checked = 0
    for cell in pc.power_clocked_cells():
        for pin in (pin for pin in cell.inputs if pin != functions.CLOCK):
            groups = constraint_groups(library, cell.name, pin)
            assert sorted(groups) == sorted(kind for kind, _ in pc.CONSTRAINTS), (cell.name, pin)
            for kind, edge in pc.CONSTRAINTS:
                assert groups[kind].attributes["related_pin"] == functions.CLOCK
                [table] = groups[kind].groups
                assert table.kind == edge
                found = liberty.table(library, table)
                assert found.index_1 == data["table"]["slew_ns"]
                assert found.index_2 == data["constraints"]["rail_slew_ns"]
                assert found.values == pytest.approx(expected[kind], rel=1e-5)
                checked += 1
    assert checked == 3 * 6


def test_bench_states_the_files_values_at_its_check_point(plain, data):
    stated = bench.read_figures(plain["inv"], "inv")
    given = data["constraints"]
    for corner in CORNERS:
        library = liberty.read(ROOT / "lib" / f"kahv_pc_{corner}.lib")
        groups = constraint_groups(library, "kahv_pfal_inv_1", "A")
        for kind, _ in pc.CONSTRAINTS:
            table = liberty.table(library, groups[kind].groups[0])
            assert table.at(given["check_pc_slew_ns"], given["check_rail_slew_ns"]) == pytest.approx(stated[f"inv_{kind}_ns"])
