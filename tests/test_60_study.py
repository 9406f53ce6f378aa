import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("run_study", Path(__file__).resolve().parents[1] / "char" / "study" / "run_study.py")
run_study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_study)

LOG = """
eh_end_fall         =  1.311000e+00
ph_end_fall         =  1.510000e-02
"""


def test_figures_are_read():
    figures, missing = run_study.read_figures(LOG, ["eh_end_fall", "ph_end_fall"])
    assert figures == {"eh_end_fall": 1.311, "ph_end_fall": 0.0151}
    assert missing == []


def test_missing_figure_is_reported():
    _, missing = run_study.read_figures(LOG, ["eh_end_fall", "ez_end_fall"])
    assert missing == ["ez_end_fall"]


@pytest.mark.parametrize("line", ["ez_end_fall = 1.2.3", "ez_end_fall = nan", "ez_end_fall = failed", "ez_end_fall ="])
def test_garbled_figure_counts_as_missing(line):
    _, missing = run_study.read_figures(LOG + line + "\n", ["ez_end_fall"])
    assert missing == ["ez_end_fall"]


def test_expected_figures_follow_includes():
    names = run_study.expected_figures(run_study.STUDY / "clear_residual_tt.sp")
    assert "eh_end_fall" in names and "ez_low_dip" in names


# the second review's cases, as the design review states them

@pytest.fixture(scope="module")
def study():
    results = run_study.run_all()
    assert all(code == 0 and not missing for _, code, _, missing in results), results
    return {name: figures for name, _, figures, _ in results}


def test_ecrl_holds_both_values_through_a_zero_pair(study):
    figures = study["ecrl_hold.sp"]
    assert figures["c1_y_max_hold"] < 0.1 * 3.3 and figures["c1_yn_min_hold"] > 0.9 * 3.3
    assert figures["c2_yn_max_hold"] < 0.1 * 3.3 and figures["c2_y_min_hold"] > 0.9 * 3.3


def test_pfal_stage_holds_while_its_high_input_falls(study):
    figures = study["pfal_two_stage.sp"]
    for cycle, high, low in (("c1", "y1", "y1n"), ("c2", "y1n", "y1")):
        assert figures[f"{cycle}_in_high_at_fall"] < 0.5 * 3.3
        assert figures[f"{cycle}_{high}_min_hold"] > 0.9 * 3.3
        assert figures[f"{cycle}_{low}_max_hold"] < 0.1 * 3.3


@pytest.mark.parametrize("deck", ["clear_residual_tt.sp", "clear_residual_ss.sp"])
def test_held_ecrl_output_stays_above_the_lower_slew_threshold(study, deck):
    figures = study[deck]
    assert figures["eh_end_wait"] > figures["th20"] and figures["eh20_end_wait"] > figures["th20"]
    assert figures["ph_end_fall"] < figures["th20"]


def test_study_agrees_with_the_design_review(study):
    # DR1 reports 1.19 to 1.26 V on a floating PFAL output through the wait at ss, and an ECRL low output dipping to -0.47 V
    assert 1.17 <= study["clear_residual_ss.sp"]["pz_end_wait"] <= 1.28
    assert study["clear_residual_tt.sp"]["ez_low_dip"] == pytest.approx(-0.47, abs=0.05)
