import re

import pytest

from layout import lef
from tests.cases import lef_layouts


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
