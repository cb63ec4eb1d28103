import shutil

import klayout.db as db
import pytest

from ogee import magic
from ogee.draw import Canvas
from ogee.magic import Device, MagicError

NMOS = Device("sg13_lv_nmos", 0.42)
PMOS = Device("sg13_lv_pmos", 1.12, nf=2)


@pytest.mark.parametrize("w, l", [(0.15, 0.13), (0.42, 0.13), (0.15, 0.5)])
def test_device_at_limits(w, l):
    device = Device("sg13_lv_nmos", w, l)
    assert (device.w, device.l) == (w, l)


@pytest.mark.parametrize("w, l", [
    (0.145, 0.13),
    (0.15, 0.125),
    # off the 0.005 um grid
    (0.152, 0.13),
    (0.15, 0.132),
])
def test_device_past_limits(w, l):
    with pytest.raises(MagicError):
        Device("sg13_lv_nmos", w, l)


@pytest.mark.parametrize("nf", [0, 1.5, True])
def test_device_fingers_refused(nf):
    with pytest.raises(MagicError, match="nf"):
        Device("sg13_lv_pmos", 0.42, nf=nf)


def test_device_finger_width():
    assert Device("sg13_lv_pmos", 0.30, nf=2).generator_parameters()["w"] == 0.15
    with pytest.raises(MagicError, match="finger width"):
        Device("sg13_lv_pmos", 0.28, nf=2)


def test_device_unknown_kind():
    with pytest.raises(MagicError, match="unknown device"):
        Device("sg13_hv_nmos", 0.42)


def test_device_garbled_width():
    with pytest.raises(MagicError, match="not a number"):
        Device("sg13_lv_nmos", "abc")


def test_unique():
    twin = Device("sg13_lv_nmos", 0.42)
    assert magic.unique([NMOS, twin, PMOS]) == [NMOS, PMOS]
    assert len(magic.unique([Device("sg13_lv_nmos", 1.2, nf=2), Device("sg13_lv_nmos", 1.2)])) == 2


def test_unique_name_clash(monkeypatch):
    monkeypatch.setattr(Device, "name", property(lambda device: "sg13_lv_nmos_clash"))
    with pytest.raises(MagicError, match="stands for both"):
        magic.unique([Device("sg13_lv_nmos", 0.42), Device("sg13_lv_nmos", 0.64)])


def test_generate_empty(tmp_path):
    with pytest.raises(MagicError, match="empty"):
        magic.generate([], tmp_path)


def test_generate_without_magic(monkeypatch, tmp_path):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(MagicError, match="not on PATH"):
        magic.generate([NMOS], tmp_path)


def test_generate_unsupported_kit(tmp_path):
    with pytest.raises(MagicError):
        magic.generate([NMOS], tmp_path, kit_name="nokit")


@pytest.fixture(scope="module")
def made(tmp_path_factory):
    return magic.generate([NMOS, PMOS], tmp_path_factory.mktemp("devices"))


def read(made, device, layers, name):
    """The device cell's boxes on one layer, in um."""
    layout = db.Layout()
    layout.read(str(made[device.name]))
    shapes = layout.cell(device.name).shapes(layers.index(layout, name))
    return [shape.bbox().to_dtype(layout.dbu) for shape in shapes.each()]


def test_generated_files(made):
    assert set(made) == {NMOS.name, PMOS.name}
    for path in made.values():
        assert path.is_file()


def test_generated_width(made, layers):
    activ = read(made, NMOS, layers, "Activ")
    assert len(activ) == 1
    assert activ[0].height() == pytest.approx(0.42)


def test_generated_fingers(made, layers):
    activ = read(made, PMOS, layers, "Activ")
    gates = [gate for gate in read(made, PMOS, layers, "GatPoly") if gate.overlaps(activ[0])]
    assert len(activ) == 1
    assert activ[0].height() == pytest.approx(0.56)
    assert len(gates) == 2


def test_place_drops_labels(made, layers):
    layout = db.Layout()
    layout.read(str(made[NMOS.name]))
    source = layout.cell(NMOS.name)
    assert any(shape.is_text() for index in layout.layer_indexes() for shape in source.shapes(index).each())

    canvas = Canvas("probe", 1.92, layers, made, [])
    assert len(canvas.place(NMOS, 0.48, bottom=0.48).gates) == 1
    assert len(canvas.place(PMOS, 1.44, top=3.28).gates) == 2
    assert not any(shape.is_text() for index in canvas.layout.layer_indexes() for shape in canvas.cell.shapes(index).each())
