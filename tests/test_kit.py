import os
from pathlib import Path

import pytest

from ogee import kit
from ogee.kit import KitError

CASES = Path(__file__).resolve().parent / "cases"


def test_kit_paths():
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    assert kit.kit_dir() == folder
    assert kit.layer_properties() == folder / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    assert kit.magic_rc() == folder / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    assert kit.stdcell_lef() == folder / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    assert kit.stdcell_gds() == folder / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
    for path in (kit.layer_properties(), kit.magic_rc(), kit.stdcell_lef(), kit.stdcell_gds()):
        assert path.is_file()


def test_kit_layer_map(layers):
    # pin shapes on datatype 2, labels on 25
    for metal in ("Metal1", "Metal2"):
        layer, datatype = layers.number(metal)
        assert layers.number(metal, "pin") == (layer, 2)
        assert layers.number(metal, "text") == (layer, 25)
    assert len(set(layers.number(name, purpose) for name, purpose in kit.Layers.needed)) == len(kit.Layers.needed)


def test_small_layer_map():
    table = kit.read_layer_map(CASES / "layers_small.lyp")
    assert table == {("Metal1", "drawing"): (8, 0), ("Metal1", "pin"): (8, 2)}


def test_missing_layer_map(tmp_path):
    with pytest.raises(KitError, match="does not exist"):
        kit.read_layer_map(tmp_path / "absent.lyp")


@pytest.mark.parametrize("case, message", [
    ("layers_no_source.lyp", "not both"),
    ("layers_no_name.lyp", "not both"),
    ("layers_empty.lyp", "holds no layer"),
    ("layers_twice.lyp", "given twice"),
])
def test_garbled_layer_map(case, message):
    with pytest.raises(KitError, match=message):
        kit.read_layer_map(CASES / case)


def test_layer_map_lacking_a_layer():
    table = kit.read_layer_map(kit.layer_properties())
    del table[("Metal4", "drawing")]
    with pytest.raises(KitError, match="Metal4.drawing"):
        kit.Layers(table)


def test_small_layer_map_is_not_enough():
    with pytest.raises(KitError, match="lacks"):
        kit.layers(path=CASES / "layers_small.lyp")


def test_unknown_layer(layers):
    with pytest.raises(KitError, match="Metal9"):
        layers.number("Metal9")


def test_unsupported_kit():
    with pytest.raises(KitError, match="nokit"):
        kit.kit_dir("nokit")
    with pytest.raises(KitError, match="nokit"):
        kit.layers("nokit")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit.kit_dir()
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit.layers()


def test_pdk_root_empty(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="not installed"):
        kit.kit_dir()
    with pytest.raises(KitError, match="not installed"):
        kit.layers()
