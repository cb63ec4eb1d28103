import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from ogee import template
from ogee.draw import Canvas
from ogee.magic import Device
from ogee.template import Box, TemplateError

WIDTH = 2 * template.SITE
LIBRARY = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"


def test_sites():
    assert template.sites(15.84) == 33
    assert template.sites(WIDTH) == 2


@pytest.mark.parametrize("width", [15.85, 0])
def test_sites_refused(width):
    with pytest.raises(TemplateError):
        template.sites(width)


def test_canvas_refuses_width(layers):
    with pytest.raises(TemplateError):
        Canvas("probe", 15.85, layers, {}, [])


@pytest.mark.parametrize("metal", template.KEEPOUT_LAYERS)
@pytest.mark.parametrize("box, faults", [
    # bottom edge
    (Box(0.38, 0.43, 0.58, 2.0), 0),
    (Box(0.38, 0.425, 0.58, 2.0), 1),
    # top edge
    (Box(0.38, 1.0, 0.58, 3.35), 0),
    (Box(0.38, 1.0, 0.58, 3.355), 1),
    # left side
    (Box(0.105, 1.0, 0.305, 2.0), 0),
    (Box(0.1, 1.0, 0.3, 2.0), 1),
    # right side
    (Box(0.655, 1.0, 0.855, 2.0), 0),
    (Box(0.66, 1.0, 0.86, 2.0), 1),
])
def test_keepout_limits(metal, box, faults):
    assert len(template.keepout_faults(WIDTH, [(metal, box)])) == faults


def test_metal1_in_keepout():
    rail = Box(0, -0.22, WIDTH, 0.22)
    assert template.keepout_faults(WIDTH, [("Metal1", rail), ("Metal1", Box(0, 0, 0.05, template.HEIGHT))]) == []


@pytest.mark.parametrize("centre, faults", [(0.48, 0), (0.485, 1), (0.475, 1), (0, 1), (WIDTH, 1)])
def test_track_limits(centre, faults):
    box = Box(centre - 0.1, 1.0, centre + 0.1, 2.0)
    assert len(template.track_faults(WIDTH, [("Metal2", box)])) == faults


def test_metal1_off_track():
    assert template.track_faults(WIDTH, [("Metal1", Box(0.2, 1.0, 0.4, 2.0))]) == []


def test_finish_refuses_off_track(layers, tmp_path):
    canvas = Canvas("probe", WIDTH, layers, {}, [])
    canvas.template()
    canvas.metal2(0.5, 1.0, 2.0)
    with pytest.raises(TemplateError, match="off the Metal2 tracks"):
        canvas.finish(tmp_path / "probe.gds")


@pytest.mark.parametrize("width, faults", [(0.2, 0), (0.205, 1), (0.195, 1)])
def test_strap_width_limits(width, faults):
    box = Box(0.48 - width / 2, 1.0, 0.48 + width / 2, 2.0)
    assert len(template.track_faults(WIDTH, [("Metal2", box)])) == faults


def test_finish_sees_device_metal(layers, tmp_path):
    # a device whose GDS carries Metal2 in the keep-out
    library = db.Layout()
    library.dbu = 0.001
    device = Device("sg13_lv_nmos", 0.42)
    cell = library.create_cell(device.name)
    for name, box in [("Activ", (-405, -210, 405, 210)), ("GatPoly", (-65, -390, 65, 390)),
                      ("Metal1", (-385, -140, -125, 140)), ("Metal1", (125, -140, 385, 140)),
                      ("Metal2", (-100, -300, 100, 300))]:
        cell.shapes(library.layer(db.LayerInfo(*layers.number(name)))).insert(db.Box(*box))
    library.write(str(tmp_path / "device.gds"))

    canvas = Canvas("probe", WIDTH, layers, {device.name: tmp_path / "device.gds"}, [])
    canvas.template()
    canvas.place(device, 0.48, bottom=0.3)
    with pytest.raises(TemplateError, match="Metal2"):
        canvas.finish(tmp_path / "probe.gds")


def test_finish_at_keepout(layers, tmp_path):
    canvas = Canvas("probe", WIDTH, layers, {}, [])
    canvas.template()
    canvas.metal2(0.48, 0.43, 3.35)
    assert canvas.finish(tmp_path / "probe.gds").is_file()


def test_finish_refuses_keepout(layers, tmp_path):
    canvas = Canvas("probe", WIDTH, layers, {}, [])
    canvas.template()
    canvas.metal2(0.48, 0.425, 3.35)
    with pytest.raises(TemplateError, match="Metal2"):
        canvas.finish(tmp_path / "probe.gds")
    assert not (tmp_path / "probe.gds").exists()


def crossing(layout, cell, index, x):
    """Bottom and top in um of each run of the layer across the vertical line at x."""
    left = round(x / layout.dbu)
    line = db.Region(db.Box(left, -10000, left + 1, 10000))
    region = (db.Region(cell.begin_shapes_rec(index)) & line).merged()
    runs = sorted((polygon.bbox().bottom, polygon.bbox().top) for polygon in region.each())
    return [edge * layout.dbu for run in runs for edge in run]


@pytest.fixture(scope="module")
def standard_cells():
    layout = db.Layout()
    layout.read(str(LIBRARY / "gds" / "sg13g2_stdcell.gds"))
    return layout


# sg13g2_dfrbp_1's pSD reaches 0.08 um past its right side
@pytest.mark.parametrize("name, psd_right", [("sg13g2_inv_1", template.PSD_OVERHANG), ("sg13g2_dfrbp_1", 0.08)])
def test_template_from_kit(standard_cells, layers, name, psd_right):
    layout = standard_cells
    cell = layout.cell(name)

    def index(layer, purpose="drawing"):
        return layers.index(layout, layer, purpose)

    outline = cell.bbox_per_layer(index("prBoundary", "boundary"))
    width = outline.width() * layout.dbu
    assert outline.height() * layout.dbu == pytest.approx(template.HEIGHT)
    half = template.RAIL_WIDTH / 2

    # bands across both sides
    for x in (0, width - layout.dbu):
        assert crossing(layout, cell, index("NWell"), x) == pytest.approx([template.NWELL_BOTTOM, template.NWELL_TOP])
        assert crossing(layout, cell, index("pSD"), x) == pytest.approx([*template.PSD_TAP, *template.PSD_BAND])
        assert crossing(layout, cell, index("Activ"), x) == pytest.approx([*template.TAP_ACTIV_VSS, *template.TAP_ACTIV_VDD])
        assert crossing(layout, cell, index("Metal1"), x) == pytest.approx(
            [-half, half, template.HEIGHT - half, template.HEIGHT + half])

    # overhang past the sides
    nwell = cell.bbox_per_layer(index("NWell"))
    assert nwell.left * layout.dbu == pytest.approx(-template.NWELL_OVERHANG)
    assert nwell.right * layout.dbu == pytest.approx(width + template.NWELL_OVERHANG)
    psd = cell.bbox_per_layer(index("pSD"))
    assert psd.left * layout.dbu == pytest.approx(-template.PSD_OVERHANG)
    assert psd.right * layout.dbu == pytest.approx(width + psd_right)


def test_core_site_from_kit():
    text = (LIBRARY / "lef" / "sg13g2_stdcell.lef").read_text()
    site = re.search(r"^SITE\s+CoreSite\b(.*?)^END\s+CoreSite", text, re.S | re.M)
    assert site is not None
    size = re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", site.group(1))
    assert size.groups() == ("0.48", "3.78")
    assert (template.SITE, template.HEIGHT) == pytest.approx((0.48, 3.78))
