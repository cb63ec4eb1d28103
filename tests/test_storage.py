from pathlib import Path

import pytest

from ogee import registry, spice, storage
from ogee.liberty import LibertyError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# one committed library for each corner of the central limits, so that a missing one fails
CORNERS = spice.corners(ROOT / "signoff" / "central.limits.toml")
LIBRARIES = sorted({*(ROOT / "lib").glob("ogee_central_*.lib"),
                    *(ROOT / "lib" / f"ogee_central_{corner.name}.lib" for corner in CORNERS)})


@pytest.mark.parametrize("path", LIBRARIES, ids=lambda p: p.name)
def test_committed_library_marks_every_dynamic_cell_dont_use(path):
    assert storage.check(path)


def test_static_cell_without_dont_use_passes():
    assert storage.check(CASES / "storage_static.lib") == ["dff_tgms_x1", "dff_tspc_x1"]


def test_dynamic_cell_without_dont_use_fails():
    with pytest.raises(LibertyError, match="no dont_use : true on div2,"):
        storage.check(CASES / "storage_dynamic.lib")


def test_dynamic_cell_with_dont_use_false_fails(tmp_path):
    text = (CASES / "storage_static.lib").read_text().replace("dont_use : true", "dont_use : false")
    path = tmp_path / "false.lib"
    path.write_text(text)
    with pytest.raises(LibertyError, match="no dont_use : true on dff_tspc_x1,"):
        storage.check(path)


def test_unknown_cell_fails():
    with pytest.raises(LibertyError, match="dff_case_x1 is not in the storage table"):
        storage.check(CASES / "storage_unknown.lib")


def test_missing_library_fails(tmp_path):
    with pytest.raises(LibertyError, match="does not exist"):
        storage.check(tmp_path / "none.lib")


def test_garbled_library_fails():
    with pytest.raises(LibertyError, match="expected ';'"):
        storage.check(CASES / "storage_garbled.lib")


def test_library_without_cells_fails(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text("library (empty) {\n}\n")
    with pytest.raises(LibertyError, match="holds no cell"):
        storage.check(path)


@pytest.mark.parametrize("name", sorted(registry.CELLS))
def test_characterised_cells_carry_dont_use_as_the_table_asks(name):
    assert registry.CELLS[name].dont_use == (storage.kind(name) == "dynamic")
