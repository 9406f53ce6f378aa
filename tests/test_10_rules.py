import json
import math
import os
from pathlib import Path

import pytest

from rules import table

CASES = Path(__file__).parent / "cases" / "rules"


def kit_json():
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / table.KIT_RULES["ihp-sg13g2"]
    return json.loads(path.read_text())["drc_rules"]


def kit_rows():
    return [(name, value, source) for name, (value, source, _) in table.read().items() if source != "own"]


@pytest.mark.parametrize("name,value,source", kit_rows())
def test_kit_row_equals_the_kit_json(name, value, source):
    key = source if source == "grid" else source.replace(".", "_", 1)
    assert key in kit_json(), f"{name}: the kit has no {source}"
    assert math.isclose(value, kit_json()[key], abs_tol=1e-9)


def test_table_loads():
    rules = table.load()
    assert rules.nm("template.height") == 5040
    assert rules["pSD.j1"] == 0.40


def test_unknown_name_fails():
    with pytest.raises(table.RuleError, match="unknown rule no.such"):
        table.load()["no.such"]


def test_unknown_kit_rule_fails():
    with pytest.raises(table.RuleError, match="has no rule Cnt.z"):
        table.load(CASES / "unknown_kit_rule.csv")


@pytest.mark.parametrize("case", ["kit_value_above.csv", "kit_value_below.csv"])
def test_kit_value_one_grid_off_fails(case):
    with pytest.raises(table.RuleError, match=r"pSD.j1: table has 0.(405|395), ihp-sg13g2 rule pSD.j1 is 0.4"):
        table.load(CASES / case)


@pytest.mark.parametrize("case,message", [
    ("missing_value.csv", r"line 3 \(ring.width\): missing value"),
    ("not_a_number.csv", r"line 3 \(ring.width\): value '0.3o' is no number"),
    ("duplicate_name.csv", r"line 3 \(Cnt.a\): duplicate name Cnt.a"),
    ("own_without_reason.csv", r"line 3 \(ring.width\): an own rule needs its reason"),
    ("extra_field.csv", r"line 2 \(Cnt.a\): wrong number of fields"),
    ("short_row.csv", r"line 2 \(Cnt.a\): wrong number of fields"),
    ("wrong_header.csv", r"header is"),
])
def test_garbled_row_fails_naming_the_row(case, message):
    with pytest.raises(table.RuleError, match=message):
        table.read(CASES / case)


def test_missing_table_fails(tmp_path):
    with pytest.raises(table.RuleError, match="is missing"):
        table.load(tmp_path / "none.csv")


def test_other_kit_fails():
    with pytest.raises(table.RuleError, match="kit nokit is not supported"):
        table.load(kit="nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(table.RuleError, match="PDK_ROOT is not set"):
        table.load()


# own rows against the kit rules their notes name

def test_own_rows_follow_from_kit_rules():
    r = table.load()
    assert math.isclose(r["ring.width"], r["Cnt.a"] + 2 * r["Cnt.c"])
    assert math.isclose(r["template.gate_contact_gap"], 2 * r["Cnt.e"] + r["Cnt.a"])
    assert math.isclose(r["template.tgo_overhang"], r["ring.width"] / 2 + r["TGO.a"])
    assert math.isclose(r["ring.gate_gap"], r["pSD.j1"] + r["pSD.c1"])
    assert math.isclose(r["ring.diffusion_gap"], r["pSD.c1"] + r["pSD.d"])
    assert math.isclose(r["ring.solid_below_um"], r["ring.width"] + 2 * r["pSD.c1"] + r["pSD.b"])
    assert r["ring.solid_below_um"] >= r["ring.width"] + r["Act.b"]
    assert math.isclose(r["template.height"], 12 * r["template.track_pitch"])
    assert r["template.rail_width"] / 2 <= r["template.track_pitch"] - r["M1.b"] - r["M1.a"] / 2 + 1e-9


def test_one_site_is_solid_and_two_sites_have_a_hole():
    r = table.load()
    assert r["template.site_width"] < r["ring.solid_below_um"] <= 2 * r["template.site_width"]
