import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "trapezoid"

spec = importlib.util.spec_from_file_location("run_trapezoid", ROOT / "char" / "benches" / "run_trapezoid.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

TYPICAL = bench.corners()["typ_3p30V_25C"]
PEAK = TYPICAL["vdd"]
OFFSETS = {"inv": 0.0, "and2": 0.01, "inv_unclamped": 0.02, "and2_unclamped": 0.03}
PLAIN = {"peak_y": 3.0, "peak_yn": 3.0, "fall_y": 1.2, "fall_yn": 1.2, "bump1_y": 1.0, "bump1_yn": 1.0,
         "bump2_y": 1.0, "bump2_yn": 1.0, "base": 0.9, "low": 0.05}


def standins(**changes):
    values = PLAIN | changes
    return (CASES / "standins.sp").read_text() + "".join(f".param {name}={value}\n" for name, value in values.items())


def run(folder, cells, periods=(10e-9,), waveforms=False):
    return bench.run(bench.write_wrapper(folder, TYPICAL, cells, list(periods), waveforms))


def figures(folder, **changes):
    return bench.read_figures(run(folder, standins(**changes)))


def printed_figures(text):
    return [name for name in re.findall(r"(?m)^(\w+) = ", text) if name in bench.FIGURES]


@pytest.fixture(scope="module")
def plain_log(tmp_path_factory):
    return run(tmp_path_factory.mktemp("plain"), standins())


# measurements on stand-in waveforms

def test_each_figure_comes_from_its_own_cell(plain_log):
    found = bench.read_figures(plain_log)
    for group, offset in OFFSETS.items():
        assert found[f"{group}_peak_pct"] == pytest.approx(100 * (3.0 + offset) / PEAK, abs=1e-4)
        assert found[f"{group}_residual_v"] == pytest.approx(1.2 + offset, abs=1e-5)
    assert found["inv_residual_pct"] == pytest.approx(100 * 1.2 / PEAK, abs=1e-4)
    assert found["and2_residual_pct"] == pytest.approx(100 * 1.21 / PEAK, abs=1e-4)
    assert found["inv_held_ok"] == 1 and found["and2_held_ok"] == 1


@pytest.mark.parametrize("share,held", [(0.899, 0), (0.901, 1)])
def test_peak_just_under_and_over_90_percent(tmp_path, share, held):
    found = figures(tmp_path, peak_y=share * PEAK, peak_yn=share * PEAK)
    assert found["inv_peak_pct"] == pytest.approx(100 * share, abs=1e-3)
    assert found["inv_held_ok"] == held


@pytest.mark.parametrize("share,held", [(0.101, 0), (0.099, 1)])
def test_low_output_just_above_and_below_10_percent(tmp_path, share, held):
    found = figures(tmp_path, low=share * PEAK)
    assert found["inv_held_ok"] == held


@pytest.mark.parametrize("first,second", [(1.3, 1.1), (1.1, 1.3)])
def test_greatest_residual_in_the_wait_in_either_order(tmp_path, first, second):
    found = figures(tmp_path, bump1_y=first, bump1_yn=first, bump2_y=second, bump2_yn=second)
    assert found["inv_residual_v"] == pytest.approx(1.3, abs=1e-5)
    assert found["and2_unclamped_residual_v"] == pytest.approx(1.33, abs=1e-5)


@pytest.mark.parametrize("y,y_n", [(1.3, 1.1), (1.1, 1.3)])
def test_greatest_residual_over_the_data_values_in_either_order(tmp_path, y, y_n):
    found = figures(tmp_path, fall_y=y, fall_yn=y_n)
    assert found["inv_residual_v"] == pytest.approx(1.3, abs=1e-5)
    assert found["and2_residual_v"] == pytest.approx(1.31, abs=1e-5)


def test_residual_is_the_end_of_the_fall_not_a_late_sample(tmp_path):
    # the waveform is still falling from 3.0 V just before 80 ns and decays to 0.9 V in the wait
    found = figures(tmp_path, fall_y=1.35, fall_yn=1.35)
    assert found["inv_residual_v"] == pytest.approx(1.35, abs=1e-5)


# runs that must not pass

def test_a_period_that_cannot_run_voids_the_sweep(tmp_path):
    text = run(tmp_path, standins(), periods=(10e-9, 0))
    assert printed_figures(text) == []
    assert "Error: pfal_trapezoid measured 24 cases in 2 periods, with 1 failures" in text
    with pytest.raises(bench.BenchError):
        bench.read_figures(text)


def test_a_missing_cell_prints_no_figure(tmp_path):
    cells = standins()
    cells = re.sub(r"(?ms)^\.subckt kahv_pfal_and2_1 .*?^\.ends\n", "", cells)
    text = run(tmp_path, cells)
    assert printed_figures(text) == []
    with pytest.raises(bench.BenchError):
        bench.read_figures(text)


def first_figure(text, edit):
    line = next(line for line in text.splitlines() if line.startswith("inv_peak_pct = "))
    return text.replace(line, edit(line))


@pytest.mark.parametrize("garble,complaint", [
    (lambda text: first_figure(text, lambda line: ""), "printed 0 times"),
    (lambda text: text[:text.index("inv_peak_pct = ")], "printed 0 times"),
    (lambda text: first_figure(text, lambda line: line + "\n" + line), "printed 2 times"),
    (lambda text: first_figure(text, lambda line: "inv_peak_pct = nan"), "nan"),
    (lambda text: first_figure(text, lambda line: "inv_peak_pct = 9.1.2e+01"), "no number"),
    (lambda text: first_figure(text, lambda line: "inv_peak_pct = failed"), "no number"),
    (lambda text: text + "Error: measure  peak  : out of interval\n", "ngspice"),
    (lambda text: text + "doAnalyses: TRAN:  Timestep too small; time = 5e-08\n", "ngspice"),
    (lambda text: "", "printed 0 times"),
])
def test_a_broken_log_gives_no_figures(plain_log, garble, complaint):
    bench.read_figures(plain_log)
    with pytest.raises(bench.BenchError, match=complaint):
        bench.read_figures(garble(plain_log))


# the deck's own circuits

def devices(text, cell):
    body = re.search(rf"(?ims)^\.subckt {cell} .*?$(.*?)^\.ends", text)[1]
    return [line.split() for line in body.splitlines() if line.strip() and not line.startswith("*")]


@pytest.mark.parametrize("cell,variant", [("kahv_pfal_inv_1", "pfal_inv_unclamped"),
                                          ("kahv_pfal_and2_1", "pfal_and2_unclamped")])
def test_unclamped_variants_are_the_cells_without_their_clamps(cell, variant):
    drawn = devices((ROOT / "cells" / f"{cell}.cdl").read_text(), cell)
    clamps = [words for words in drawn if words[1] == words[2] and words[3] == "PC"]
    assert len(clamps) == 2
    deck = devices(bench.BENCH.read_text(), variant)
    assert [[words[0][1:], *words[1:]] for words in deck] == [words for words in drawn if words not in clamps]


def test_cdl_devices_get_an_x_for_ngspice():
    text = "MP0 Y Y_N PC VDD sg13_hv_pmos m=1 w=0.66u l=0.45u\nXU1 A Y inv\nMN0 Y A VSS VSS sg13_hv_nmos w=0.5u\n"
    assert bench.for_ngspice(text) == "XMP0 Y Y_N PC VDD sg13_hv_pmos m=1 w=0.66u l=0.45u\nXU1 A Y inv\nXMN0 Y A VSS VSS sg13_hv_nmos w=0.5u\n"


# a second reading of the schematic run

def test_peak_and_residual_agree_with_the_written_waveforms(tmp_path):
    period = 9e-9
    found = bench.read_figures(run(tmp_path, bench.schematics(), periods=(period,), waveforms=True))

    peaks, residuals = [], []
    for path in sorted(tmp_path.glob("inv_a[01]_*")):
        data = np.loadtxt(path)
        time, pc, high = data[:, 0], data[:, 1], data[:, 3]
        rise = (time >= 5 * period * (1 - 1e-9)) & (time <= 6 * period * (1 + 1e-9))
        wait = (time >= 8 * period * (1 - 1e-9)) & (time <= 9 * period * (1 + 1e-9))
        peaks.append(100 * max(high[rise].max(), np.interp(6 * period, time, high)) / pc.max())
        residuals.append(max(high[wait].max(), np.interp(8 * period, time, high)))
        assert pc.max() == pytest.approx(PEAK, rel=1e-6)
    assert len(peaks) == 4

    # at 9 ns the output still lags PC at the end of the rise, so the hold or the fall would read higher
    assert min(peaks) < 97
    assert found["inv_peak_pct"] == pytest.approx(min(peaks), abs=0.01)
    assert found["inv_residual_v"] == pytest.approx(max(residuals), abs=1e-4)
