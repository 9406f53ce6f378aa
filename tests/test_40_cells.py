import importlib
from pathlib import Path

import klayout.db as db
import pytest

from layout.template import LAYERS

CELLS = {"kahv_inv_1": 4, "kahv_tap": 1, "kahv_fill_1": 1}


def build(name):
    return importlib.import_module(f"layout.cells.{name}").build()


def region(row, layer):
    return db.Region(row.cell.begin_shapes_rec(row.layout.layer(*LAYERS[layer])))


@pytest.mark.parametrize("name,sites", CELLS.items())
def test_width_in_sites(name, sites):
    row = build(name)
    assert region(row, "prBoundary").bbox() == db.Box(0, 0, sites * 480, 5040)


@pytest.mark.parametrize("name", CELLS)
def test_every_shape_on_the_grid(name):
    row = build(name)
    grid = row.nm("grid")
    for layer in LAYERS:
        for polygon in region(row, layer).each():
            assert all(point.x % grid == 0 and point.y % grid == 0 for point in polygon.each_point_hull()), f"{name} {layer}"


def test_inverter_gates():
    row = build("kahv_inv_1")
    gates = (region(row, "GatPoly") & region(row, "Activ")).merged()
    sizes = sorted((gate.bbox().width(), gate.bbox().height()) for gate in gates.each())
    assert sizes == [(450, 500), (450, 660)]
    assert (gates - region(row, "ThickGateOx")).is_empty()
    assert (gates & region(row, "NWell")).merged().bbox().height() == 660


@pytest.mark.parametrize("name,ports", [("kahv_inv_1", {"A", "Y", "VDD", "VSS"}), ("kahv_tap", {"VDD", "VSS"}), ("kahv_fill_1", {"VDD", "VSS"})])
def test_pins_are_labels_on_metal1(name, ports):
    row = build(name)
    metal = region(row, "Metal1")
    texts = [(it.shape().text.string, it.trans() * it.shape().text.trans.disp)
             for it in row.cell.begin_shapes_rec(row.layout.layer(*LAYERS["Metal1.label"]))]
    assert {text for text, _ in texts} == ports
    for _, point in texts:
        assert metal.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).count() == 1


def test_tap_contacts_cover_both_bands():
    row = build("kahv_tap")
    contacts = region(row, "Cont")
    pitch = row.nm("Cnt.a") + row.nm("Cnt.b")
    ptap = [box.bbox().center().y for box in contacts.each() if box.bbox().center().y < row.nwell_y]
    ntap = [box.bbox().center().y for box in contacts.each() if box.bbox().center().y > row.nwell_y]
    assert (len(ptap), len(ntap)) == (5, 6)
    half = row.nm("Cnt.a") // 2
    assert max(ptap) + half == row.ptap_inner_y + row.nm("ring.width") - row.nm("Cnt.c")
    assert min(ntap) - half == row.ntap_inner_y + row.nm("Cnt.c")
    for ys in (sorted(ptap), sorted(ntap)):
        assert min(b - a for a, b in zip(ys, ys[1:])) >= pitch
    assert (contacts - region(row, "Activ")).is_empty()
    assert (contacts - region(row, "Metal1")).is_empty()


@pytest.mark.parametrize("name", CELLS)
def test_metal1_pieces_meet_the_least_area(name):
    row = build(name)
    least = row.rules["M1.d"] * 1e6
    assert all(piece.area() >= least for piece in region(row, "Metal1").merged().each())


def test_inverter_gate_area_in_its_lef():
    # hand calculation: Wn L + Wp L = 0.50 * 0.45 + 0.66 * 0.45 um2
    text = (Path(__file__).resolve().parents[1] / "lef" / "kahv_inv_1.lef").read_text()
    assert "ANTENNAGATEAREA 0.5220 LAYER Metal1 ;" in text
