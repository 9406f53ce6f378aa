import re
from pathlib import Path

import klayout.db as db
import pytest

from layout import lef
from rules import table
from tests.cases import lef_layouts

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def schematic(tmp_path):
    path = tmp_path / "pins.cdl"
    path.write_text(lef_layouts.SCHEMATIC)
    return path


def test_pins_follow_labels_and_the_rest_is_obstruction(tmp_path, schematic):
    text = lef.abstract(lef_layouts.draw(tmp_path / "pins.gds"), schematic, "pins")
    assert re.findall(r"PIN (\w+)", text) == ["A", "VDD", "VSS"]
    assert "RECT 0.160 2.000 0.320 3.000 ;" in text.split("PIN A")[1].split("END A")[0]
    assert "RECT 0.000 -0.150 0.480 0.150 ;" in text.split("PIN VSS")[1]
    assert "OBS\n    LAYER Metal1 ;\n      RECT 0.160 3.500 0.320 4.000 ;" in text
    assert "SIZE 0.480 BY 5.040 ;" in text


def test_gate_area_is_w_times_l(tmp_path, schematic):
    text = lef.abstract(lef_layouts.draw(tmp_path / "pins.gds"), schematic, "pins")
    assert "ANTENNAGATEAREA 0.2250 LAYER Metal1 ;" in text


@pytest.mark.parametrize("labels,message", [
    ((("A", 240, 2520), ("VDD", 240, 5040)), "no label for VSS"),
    ((("A", 240, 2520), ("VDD", 240, 5040), ("VSS", 240, 0), ("B", 240, 3700)), "label B on Metal1 is no port"),
    ((("A", 240, 1500), ("VDD", 240, 5040), ("VSS", 240, 0)), "label A at .* lies on no Metal1"),
])
def test_bad_labels_fail(tmp_path, schematic, labels, message):
    with pytest.raises(lef.LefError, match=message):
        lef.abstract(lef_layouts.draw(tmp_path / "pins.gds", labels), schematic, "pins")


def test_missing_boundary_fails(tmp_path, schematic):
    with pytest.raises(lef.LefError, match="no prBoundary"):
        lef.abstract(lef_layouts.draw(tmp_path / "pins.gds", boundary=False), schematic, "pins")


def test_garbled_schematic_fails(tmp_path):
    path = tmp_path / "pins.cdl"
    path.write_text(lef_layouts.SCHEMATIC.replace("*.PININFO A:I VDD:B VSS:B\n", ""))
    with pytest.raises(lef.LefError, match="no \\*.PININFO"):
        lef.abstract(lef_layouts.draw(tmp_path / "pins.gds"), path, "pins")


def test_pininfo_must_name_the_ports(tmp_path):
    path = tmp_path / "pins.cdl"
    path.write_text(lef_layouts.SCHEMATIC.replace("A:I VDD:B", "A:I Y:O VDD:B"))
    with pytest.raises(lef.LefError, match="PININFO names"):
        lef.abstract(lef_layouts.draw(tmp_path / "pins.gds"), path, "pins")


def test_missing_gds_fails(tmp_path, schematic, capsys):
    status = lef.main(["--gds", str(tmp_path / "none.gds"), "--cdl", str(schematic), "--cell", "pins", "--out", str(tmp_path / "pins.lef")])
    assert status == 1
    assert "none.gds" in capsys.readouterr().err
    assert not (tmp_path / "pins.lef").exists()


def test_missing_cell_fails(tmp_path, schematic):
    with pytest.raises(lef.LefError, match="has no cell other"):
        lef.abstract(lef_layouts.draw(tmp_path / "pins.gds"), schematic, "other")


def pin_region(text, pin):
    body = text.split(f"PIN {pin}\n")[1].split(f"END {pin}\n")[0]
    region = db.Region()
    for left, bottom, right, top in re.findall(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", body):
        region.insert(db.Box(*(round(float(value) * 1000) for value in (left, bottom, right, top))))
    return region.merged()


@pytest.mark.parametrize("pin,track", [("A", 720), ("Y", 1680)])
def test_inverter_pins_cover_the_via1_pad_on_their_track(pin, track):
    # Via1 0.19 um with V1.c across the track and V1.c1 along it: 0.105 um each side, 0.29 um tall
    rules = table.load()
    across = rules.nm("V1.a") // 2 + rules.nm("V1.c")
    along = rules.nm("V1.a") + 2 * rules.nm("V1.c1")
    region = pin_region((ROOT / "lef" / "kahv_inv_1.lef").read_text(), pin)
    column = region & db.Region(db.Box(track - across, -1000, track + across, 6000))
    tallest = max((piece.bbox() for piece in column.each()), key=lambda box: box.height())
    assert tallest.width() == 2 * across and tallest.height() >= along
    # the pin's outer edge is the pad's edge, with nothing to spare
    outer = region.bbox().left if pin == "A" else region.bbox().right
    assert outer == (track - across if pin == "A" else track + across)
