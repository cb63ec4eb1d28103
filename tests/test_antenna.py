import re
from pathlib import Path

import pytest

from ogee import antenna, lef
from ogee.antenna import SchematicError
from ogee.build import build
from ogee.draw import Port
from ogee.lef import LefError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def test_read_project_schematic():
    ports, transistors = antenna.read_cdl(ROOT / "cells" / "dff_tgms_x1.cdl", "dff_tgms_x1")
    assert ports == ["D", "CLK", "Q", "VDD", "VSS"]
    assert len(transistors) == 22
    output = {t.name: t for t in transistors}["MPO"]
    assert (output.drain, output.gate, output.device.w, output.device.l) == ("Q", "s1", 1.12, 0.13)


@pytest.mark.parametrize("cell, says", [
    ("short_line", "cannot read"),
    ("bare_parameter", "cannot read parameter"),
    ("bad_length", "not a length"),
    ("no_width", "no w given"),
    ("multiplied", "m other than 1"),
    ("empty", "has no transistor"),
    ("absent", "has no subcircuit"),
])
def test_garbled_schematic(cell, says):
    with pytest.raises(SchematicError, match=says):
        antenna.read_cdl(CASES / "garbled.cdl", cell)


def test_missing_schematic(tmp_path):
    with pytest.raises(SchematicError, match="does not exist"):
        antenna.read_cdl(tmp_path / "none.cdl", "inverter")


def test_pin_areas_of_an_inverter():
    _, transistors = antenna.read_cdl(CASES / "garbled.cdl", "inverter")
    areas = antenna.pin_areas(transistors, ["A", "Y"], {"Y": 0.5, "VSS": 0.2})
    assert areas["A"] == pytest.approx(((0.74 + 1.12) * 0.13, 0))
    assert areas["Y"] == pytest.approx((0, 0.5))


def test_lef_antenna_by_hand(built):
    # CLK drives the first clock inverter's gates. D reaches 0.34 um of diffusion
    # past the input gates' outer edge, and Q the 0.38 um between the output's
    # two fingers of 0.37 and 0.56 um.
    text = built[1].read_text()

    def figure(pin, key):
        block = text[text.index(f"  PIN {pin}\n"):text.index(f"  END {pin}\n")]
        found = re.findall(rf"{key} ([0-9.]+) LAYER Metal2", block)
        return float(found[0]) if found else None

    assert figure("CLK", "ANTENNAGATEAREA") == pytest.approx((0.42 + 0.64) * 0.13, abs=1e-4)
    assert figure("CLK", "ANTENNADIFFAREA") is None
    assert figure("D", "ANTENNADIFFAREA") == pytest.approx((0.42 + 0.64) * 0.34, abs=1e-4)
    assert figure("D", "ANTENNAGATEAREA") is None
    assert figure("Q", "ANTENNADIFFAREA") == pytest.approx((0.37 + 0.56) * 0.38, abs=1e-4)


def test_lef_refuses_missing_antenna(built, layers):
    gds = built[0]
    ports = [Port("D", "INPUT"), Port("CLK", "INPUT", "CLOCK"), Port("Q", "OUTPUT"),
             Port("VDD", "INOUT"), Port("VSS", "INOUT")]
    with pytest.raises(LefError, match="no antenna areas for pin Q"):
        lef.abstract(gds, "dff_tgms_x1", ports, layers, {"D": (0, 0.36), "CLK": (0.1, 0)})


def test_other_sizes_need_a_schematic(tmp_path):
    with pytest.raises(ValueError, match="needs a schematic"):
        build("dff_tgms_x1", tmp_path, sizes={"n1": 0.42})
