import importlib
from pathlib import Path

import klayout.db as db
import pytest

from layout.template import LAYERS

CELLS = {"kahv_inv_1": 4, "kahv_tap": 1, "kahv_fill_1": 1, "kahv_pfal_inv_1": 13, "kahv_pfal_and2_1": 16}
PFAL = {"kahv_pfal_inv_1": {"A", "A_N"}, "kahv_pfal_and2_1": {"A", "A_N", "B", "B_N"}}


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
    assert sizes == [(450, row.nm("inv.wn")), (450, row.nm("template.wp"))]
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
    # hand calculation: Wn L + Wp L = 0.30 * 0.45 + 0.66 * 0.45 um2
    text = (Path(__file__).resolve().parents[1] / "lef" / "kahv_inv_1.lef").read_text()
    assert "ANTENNAGATEAREA 0.4320 LAYER Metal1 ;" in text


def labels(row, layer):
    return [(it.shape().text.string, it.trans() * it.shape().text.trans.disp)
            for it in row.cell.begin_shapes_rec(row.layout.layer(*LAYERS[layer]))]


@pytest.mark.parametrize("name,clamps,functions", [("kahv_pfal_inv_1", 2, 2), ("kahv_pfal_and2_1", 2, 4)])
def test_pfal_devices(name, clamps, functions):
    row = build(name)
    gates = (region(row, "GatPoly") & region(row, "Activ")).merged()
    sizes = sorted((gate.bbox().width(), gate.bbox().height()) for gate in gates.each())
    # clamps, latch and function NMOS, then the PMOS pair
    nm = row.nm
    expected = [(450, nm("pfal.clamp_w"))] * clamps + [(450, nm("pfal.latch_w"))] * 2
    expected += [(450, nm("pfal.function_w"))] * functions + [(450, nm("template.wp"))] * 2
    assert sizes == sorted(expected)
    assert (gates - region(row, "ThickGateOx")).is_empty()


@pytest.mark.parametrize("name", PFAL)
def test_pfal_pins(name):
    row = build(name)
    assert {text for text, _ in labels(row, "Metal1.label")} == PFAL[name] | {"Y", "Y_N", "VDD", "VSS"}
    assert [text for text, _ in labels(row, "Metal2.label")] == ["PC"]


@pytest.mark.parametrize("name", PFAL)
def test_pc_bar_spans_every_strap_via(name):
    # straps on Metal3 tracks 3 and 9 at 0.42 um pitch, Via2 0.19 um with a 0.05 um endcap: 1.26 - 0.145, 3.78 + 0.145
    row = build(name)
    [(_, point)] = labels(row, "Metal2.label")
    bar = region(row, "Metal2").merged().interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
    assert bar.count() == 1 and bar.bbox().bottom == 1115 and bar.bbox().top == 3925
    assert bar.bbox().width() == 200


@pytest.mark.parametrize("name", PFAL)
def test_signal_pins_land_on_free_metal2_tracks(name):
    row = build(name)
    across = row.nm("V1.a") + 2 * row.nm("V1.c")
    along = row.nm("V1.a") + 2 * row.nm("V1.c1")
    m2_pad = (row.nm("V1.a") + 2 * row.nm("Vn.c"), row.nm("V1.a") + 2 * row.nm("Vn.c1"))
    tracks = range(row.nm("template.site_width") // 2, row.width, row.nm("template.site_width"))
    metal1, metal2 = region(row, "Metal1").merged(), region(row, "Metal2").merged()
    for text, point in labels(row, "Metal1.label"):
        if text in ("VDD", "VSS"):
            continue
        assert point.x in tracks, text
        landing = db.Box(point.x - across // 2, point.y - along // 2, point.x + across // 2, point.y + along // 2)
        pin = metal1.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
        assert (db.Region(landing) - pin).is_empty(), f"{text}: the landing leaves its pin"
        others = metal1 - pin
        assert (others.sized(row.nm("M1.b") - 1) & db.Region(landing)).is_empty(), f"{text}: another net is too near"
        pad = db.Box(point.x - m2_pad[0] // 2, point.y - m2_pad[1] // 2, point.x + m2_pad[0] // 2, point.y + m2_pad[1] // 2)
        assert (metal2.sized(row.nm("Mn.b") - 1) & db.Region(pad)).is_empty(), f"{text}: the Metal2 track is taken"
        # the router's wire leaves the pad along its track, up or down, to the cell edge
        up = db.Box(pad.left, pad.bottom, pad.right, row.height)
        down = db.Box(pad.left, 0, pad.right, pad.top)
        assert any((metal2.sized(row.nm("Mn.b") - 1) & db.Region(way)).is_empty() for way in (up, down)), text
