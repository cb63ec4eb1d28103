import re
from pathlib import Path

import pytest

from ogee import template
from ogee.draw import Canvas, Port
from ogee.lef import LefError, abstract

PORTS = [Port("A", "INPUT"), Port("VDD", "INOUT"), Port("VSS", "INOUT")]


def two_sites(layers):
    canvas = Canvas("two_sites", 2 * template.SITE, layers, {}, PORTS)
    canvas.template()
    return canvas


def write(canvas, tmp_path, layers):
    return abstract(canvas.finish(tmp_path / "two_sites.gds"), "two_sites", PORTS, layers)


def section(text, first, last):
    lines = [line.strip() for line in text.splitlines()]
    start = lines.index(first)
    return lines[start + 1:lines.index(last, start)]


def test_lef_of_two_sites(tmp_path, layers):
    canvas = two_sites(layers)
    canvas.pin("A", "Metal2", 0.38, 0.43, 0.58, 3.35)
    canvas.box("Metal1", 0.2, 1.6, 0.76, 1.76)
    text = write(canvas, tmp_path, layers)

    assert "SIZE 0.96 BY 3.78 ;" in text
    assert "SITE CoreSite ;" in text
    assert section(text, "PIN A", "END A") == [
        "DIRECTION INPUT ;", "USE SIGNAL ;", "PORT", "LAYER Metal2 ;", "RECT 0.38 0.43 0.58 3.35 ;", "END"]
    assert section(text, "PIN VDD", "END VDD")[-3:] == ["LAYER Metal1 ;", "RECT 0 3.56 0.96 4 ;", "END"]
    assert section(text, "PIN VSS", "END VSS")[-3:] == ["LAYER Metal1 ;", "RECT 0 -0.22 0.96 0.22 ;", "END"]
    assert "USE POWER ;" in section(text, "PIN VDD", "END VDD")
    assert "USE GROUND ;" in section(text, "PIN VSS", "END VSS")

    # only the unlabelled metal
    assert section(text, "OBS", "END") == ["LAYER Metal1 ;", "RECT 0.2 1.6 0.76 1.76 ;"]


def test_label_on_no_metal(tmp_path, layers):
    canvas = two_sites(layers)
    canvas.label("Metal2", "A", 0.48, 1.89)
    with pytest.raises(LefError, match="on no metal"):
        write(canvas, tmp_path, layers)


def test_label_without_pin_shape(tmp_path, layers):
    canvas = two_sites(layers)
    canvas.metal2(0.48, 0.43, 3.35)
    canvas.label("Metal2", "A", 0.48, 1.89)
    with pytest.raises(LefError, match="no pin shape"):
        write(canvas, tmp_path, layers)


def test_label_of_undeclared_port(tmp_path, layers):
    canvas = two_sites(layers)
    canvas.pin("A", "Metal2", 0.38, 0.43, 0.58, 3.35)
    canvas.box("Metal1", 0.2, 1.6, 0.76, 1.76)
    canvas.box("Metal1", 0.2, 1.6, 0.76, 1.76, "pin")
    canvas.label("Metal1", "B", 0.48, 1.68)
    with pytest.raises(LefError, match="B on Metal1 is not a port"):
        write(canvas, tmp_path, layers)


def test_port_without_label(tmp_path, layers):
    canvas = two_sites(layers)
    canvas.metal2(0.48, 0.43, 3.35)
    with pytest.raises(LefError, match="no labelled pin for A"):
        write(canvas, tmp_path, layers)


def test_missing_gds(tmp_path, layers):
    with pytest.raises(LefError, match="does not exist"):
        abstract(tmp_path / "two_sites.gds", "two_sites", PORTS, layers)


def test_cell_without_boundary(tmp_path, layers):
    canvas = Canvas("two_sites", 2 * template.SITE, layers, {}, PORTS)
    canvas.box("Metal1", 0, -0.22, 0.96, 0.22)
    canvas.pin("A", "Metal2", 0.38, 0.43, 0.58, 3.35)
    with pytest.raises(LefError, match="no prBoundary"):
        write(canvas, tmp_path, layers)


@pytest.mark.parametrize("cell", ["dff_tgms_x1", "dff_tspc_x1", "div2", "prbs_xor", "mux2_ser"])
def test_strap_tracks_in_slice_document(cell):
    # the tracks that doc/slice.rst gives for a cell's own straps are those under its Metal2 OBS
    root = Path(__file__).resolve().parent.parent
    document = (root / "doc" / "slice.rst").read_text()
    listed = re.search(rf"{cell} takes (?:the )?Metal2 tracks? at x = ([0-9., and]+) um", document).group(1)
    tracks = sorted(float(x) for x in re.findall(r"[0-9.]+", listed))
    text = (root / "lef" / f"{cell}.lef").read_text()
    layers = dict(re.findall(r"LAYER (\w+) ;\n((?:\s+RECT .*\n)+)", text[text.index("  OBS"):]))
    metal2 = layers["Metal2"]
    centres = {round((float(a) + float(c)) / 2, 3)
               for a, _, c, _ in re.findall(r"RECT ([0-9.]+) ([0-9.]+) ([0-9.]+) ([0-9.]+)", metal2)}
    assert tracks == sorted(centres)
