import re
from pathlib import Path

import klayout.db as db
import pytest

from layout import dff_tgms
from ogee import template
from ogee.draw import DrawError, units

ROOT = Path(__file__).resolve().parent.parent


def sized(**widths):
    sizes = dict(dff_tgms.SIZES["dff_tgms_x1"])
    sizes.update(widths)
    return sizes


def test_fit_of_x1():
    dff_tgms.check_fit(dff_tgms.SIZES["dff_tgms_x1"])


@pytest.mark.parametrize("widths", [{"n1": 0.42}, {"p1": 0.65}, {"no": 0.84, "n2s": 0.42}])
def test_fit_at_limit(widths):
    dff_tgms.check_fit(sized(**widths))


@pytest.mark.parametrize("widths", [{"n1": 0.43}, {"p1": 0.66}, {"no": 0.86, "n2s": 0.43}])
def test_fit_past_limit(widths):
    with pytest.raises(DrawError, match="reaches the band"):
        dff_tgms.check_fit(sized(**widths))


@pytest.mark.parametrize("widths", [{"no": 0.76}, {"p2s": 0.55}])
def test_slave_inverter_as_wide_as_an_output_finger(widths):
    with pytest.raises(DrawError, match="width of one output finger"):
        dff_tgms.check_fit(sized(**widths))


def test_build_writes_gds(built):
    gds, lef = built
    assert gds.is_file()
    assert lef.is_file()


def test_build_lef(built):
    text = built[1].read_text()
    assert re.findall(r"^  PIN (\S+)$", text, re.M) == ["D", "CLK", "Q", "VDD", "VSS"]
    clock = text[text.index("  PIN CLK"):text.index("  END CLK")]
    assert "USE CLOCK ;" in clock
    assert "SIZE 11.52 BY 3.78 ;" in text
    assert "SITE CoreSite ;" in text


def test_build_keepout(built, layers):
    layout = db.Layout()
    layout.read(str(built[0]))
    cell = layout.cell("dff_tgms_x1")
    inside = db.Region(db.Box(
        units(template.KEEPOUT_SIDE), units(template.KEEPOUT_EDGE),
        units(dff_tgms.WIDTH - template.KEEPOUT_SIDE), units(template.HEIGHT - template.KEEPOUT_EDGE)))
    assert not db.Region(cell.begin_shapes_rec(layers.index(layout, "Metal2"))).is_empty()
    for metal in template.KEEPOUT_LAYERS:
        drawn = db.Region(cell.begin_shapes_rec(layers.index(layout, metal)))
        assert (drawn - inside).is_empty(), metal


def test_committed_lef(built):
    made = ROOT / "build" / "lef" / "dff_tgms_x1.lef"
    committed = ROOT / "lef" / "dff_tgms_x1.lef"
    assert made.is_file(), f"{made} is missing; make builds it before the tests"
    assert committed.is_file(), f"{committed} is missing; make publishes it"
    assert committed.read_text() == made.read_text()
    assert built[1].read_text() == committed.read_text()
