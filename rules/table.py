"""Loader for rules/kahv_rules.csv, shared by the generators, the characteriser and the decks."""

import csv
import json
import math
import os
from pathlib import Path

TABLE = Path(__file__).with_name("kahv_rules.csv")
COLUMNS = ["name", "value_um", "source", "note"]
KIT_RULES = {"ihp-sg13g2": "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"}


class RuleError(Exception):
    pass


def kit_rules(kit="ihp-sg13g2", pdk_root=None):
    """The kit deck's rule values, keyed as the deck names them (TGO.a, pSD.j1)."""
    if kit not in KIT_RULES:
        raise RuleError(f"kit {kit} is not supported; the table is written for {', '.join(KIT_RULES)}")
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    path = Path(root) / kit / KIT_RULES[kit]
    if not path.is_file():
        raise RuleError(f"no rule file for {kit} at {path}")
    values = json.loads(path.read_text())["drc_rules"]
    # The JSON keys use an underscore where the rule manual has its first dot.
    return {key.replace("_", ".", 1) if key != "grid" else key: value for key, value in values.items()}


def read(path=TABLE):
    """{name: (value_um, source, note)} from the CSV, refusing any garbled row."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"rule table {path} is missing")
    rows = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise RuleError(f"{path}: header is {reader.fieldnames}, expected {COLUMNS}")
        for line, row in enumerate(reader, start=2):
            name = (row["name"] or "").strip()
            where = f"{path.name} line {line} ({name or 'no name'})"
            if None in row or any(row[column] is None for column in COLUMNS):
                raise RuleError(f"{where}: wrong number of fields")
            if not name:
                raise RuleError(f"{where}: empty name")
            if name in rows:
                raise RuleError(f"{where}: duplicate name {name}")
            text = row["value_um"].strip()
            if not text:
                raise RuleError(f"{where}: missing value")
            try:
                value = float(text)
            except ValueError:
                raise RuleError(f"{where}: value {text!r} is no number") from None
            if not math.isfinite(value) or value < 0:
                raise RuleError(f"{where}: value {text!r} is not a finite size")
            source = row["source"].strip()
            if not source:
                raise RuleError(f"{where}: missing source")
            if source == "own" and not row["note"].strip():
                raise RuleError(f"{where}: an own rule needs its reason in note")
            rows[name] = (value, source, row["note"].strip())
    if not rows:
        raise RuleError(f"{path}: no rules")
    return rows


def load(path=TABLE, kit="ihp-sg13g2", pdk_root=None):
    """{name: value in um}, after checking every kit row against the kit's own value."""
    rows = read(path)
    kit_values = kit_rules(kit, pdk_root)
    for name, (value, source, _) in rows.items():
        if source == "own":
            continue
        if source not in kit_values:
            raise RuleError(f"{name}: {kit} has no rule {source}")
        if not isinstance(kit_values[source], (int, float)) or not math.isclose(value, kit_values[source], abs_tol=1e-9):
            raise RuleError(f"{name}: table has {value}, {kit} rule {source} is {kit_values[source]}")
    return Rules({name: value for name, (value, _, _) in rows.items()})


class Rules(dict):
    """Rule values by name; nm() gives database units on the 1 nm grid."""

    def __missing__(self, name):
        raise RuleError(f"unknown rule {name}")

    def nm(self, name):
        return round(self[name] * 1000)
