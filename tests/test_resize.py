from pathlib import Path

import pytest

from layout import dff_tgms
from ogee import antenna, resize
from ogee.draw import DrawError
from ogee.resize import ResizeError

INVERTER = """.SUBCKT inverter A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
.SUBCKT other A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
.ENDS
"""


def test_widths_replaced_in_the_named_cell_only():
    text = resize.schematic(INVERTER, "inverter", {"MN0": 0.6, "MP0": 0.9})
    assert "MN0 Y A VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1" in text
    assert "MP0 Y A VDD VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1" in text
    assert "w=150.00n" in text


def test_transistor_without_a_width_refused():
    with pytest.raises(ResizeError, match="no width given for MP0"):
        resize.schematic(INVERTER, "inverter", {"MN0": 0.6})


def test_width_for_a_missing_transistor_refused():
    with pytest.raises(ResizeError, match="inverter has no transistor MN1"):
        resize.schematic(INVERTER, "inverter", {"MN0": 0.6, "MP0": 0.9, "MN1": 0.3})


def test_transistor_with_two_widths_refused():
    garbled = INVERTER.replace("w=740.00n", "w=740.00n w=750.00n")
    with pytest.raises(ResizeError, match="MN0 has 2 widths"):
        resize.schematic(garbled, "inverter", {"MN0": 0.6, "MP0": 0.9})


@pytest.mark.parametrize("setting, says", [("nx=0.3", "has no size 'nx'"), ("nc=wide", "is not NAME=WIDTH")])
def test_garbled_setting_refused(setting, says):
    with pytest.raises(ResizeError, match=says):
        resize.parse_sizes("dff_tgms_x1", [setting])


def test_every_drawn_transistor_in_the_schematic(tmp_path):
    # the layout's part names are the schematic's transistor names, at the same widths
    root = Path(__file__).resolve().parent.parent
    sizes = dff_tgms.SIZES["dff_tgms_x1"]
    widths = {part.name: part.device.w for row in dff_tgms.strips(sizes).values() for pair in row for part in pair}
    written = tmp_path / "dff_tgms_x1.cdl"
    written.write_text(resize.schematic((root / "cells" / "dff_tgms_x1.cdl").read_text(), "dff_tgms_x1", widths))
    _, resized = antenna.read_cdl(written, "dff_tgms_x1")
    _, drawn = antenna.read_cdl(root / "cells" / "dff_tgms_x1.cdl", "dff_tgms_x1")
    assert resized == drawn


def test_extract_without_signoff(monkeypatch, tmp_path):
    found = resize.shutil.which
    monkeypatch.setattr(resize.shutil, "which", lambda name: None if name == "signoff" else found(name))
    with pytest.raises(ResizeError, match="signoff is not on PATH"):
        resize.extract("dff_tgms_x1", dff_tgms.SIZES["dff_tgms_x1"], tmp_path)


def test_extract_at_sizes_that_do_not_fit(tmp_path):
    sizes = dict(dff_tgms.SIZES["dff_tgms_x1"], n1=0.43)
    with pytest.raises(DrawError, match="reaches the band"):
        resize.extract("dff_tgms_x1", sizes, tmp_path)
