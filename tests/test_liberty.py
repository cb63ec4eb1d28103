from pathlib import Path

import pytest

from ogee import liberty
from ogee.liberty import LibertyError, Writer

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_read_a_small_library():
    library = liberty.read(CASES / "small.lib")
    assert library.name == "small"
    assert library.get("time_unit") == "1ns"
    assert library.get("capacitive_load_unit") == ["1", "pf"]
    cell = library.one("cell", "inv_case")
    assert cell.get("area") == "2.5"
    output = cell.one("pin", "Y")
    assert output.get("function") == "!A"
    assert output.one("timing").one("cell_rise").numbers("values") == [[0.1, 0.2], [0.3, 0.4]]


@pytest.mark.parametrize("edit, says", [
    (lambda t: t.replace("area : 2.5;", "area : 2.5"), "expected ';'"),
    (lambda t: t.rstrip().rstrip("}"), "expected '}'"),
    (lambda t: t + "library (second) {\n}\n", "not one library"),
    (lambda t: t.replace("direction : input;", "direction input;"), "neither"),
    (lambda t: t.replace('"0.1, 0.2"', '"0.1, x"'), None),
])
def test_garbled_library_is_refused(edit, says):
    text = edit((CASES / "small.lib").read_text())
    if says is None:
        library = liberty.parse(text)
        table = library.one("cell").one("pin", "Y").one("timing").one("cell_rise")
        with pytest.raises(LibertyError, match="not numbers"):
            table.numbers("values")
    else:
        with pytest.raises(LibertyError, match=says):
            liberty.parse(text)


@pytest.mark.parametrize("text", [
    "library (cut) {\n  time_unit",
    "library (cut) {\n  cell (inv) {\n    area",
])
def test_text_that_ends_after_a_name_is_refused(text):
    with pytest.raises(LibertyError, match="followed by neither"):
        liberty.parse(text)


def test_missing_library(tmp_path):
    with pytest.raises(LibertyError, match="does not exist"):
        liberty.read(tmp_path / "none.lib")


def test_lookups_refuse_what_is_not_there():
    cell = liberty.read(CASES / "small.lib").one("cell")
    with pytest.raises(LibertyError, match="no dont_use"):
        cell.get("dont_use")
    with pytest.raises(LibertyError, match="2 pin groups"):
        cell.one("pin")


def test_writer_round_trip():
    out = Writer()
    out.open("library", "round")
    out.attribute("time_unit", "1ns", quoted=True)
    out.open("cell", "x")
    out.table("values_case", "t", [[1, 2.5e-7], [-0.0, 3]], first=[0.1, 0.2], second=[1, 2])
    out.close()
    out.close()
    library = liberty.parse(out.text())
    table = library.one("cell", "x").one("values_case")
    assert table.numbers("values") == [[1.0, 2.5e-7], [0.0, 3.0]]
    assert table.numbers("index_2") == [[1.0, 2.0]]


def test_writer_refuses_an_open_group():
    out = Writer()
    out.open("library", "open")
    with pytest.raises(LibertyError, match="left open"):
        out.text()


@pytest.mark.parametrize("path", sorted((ROOT / "lib").glob("*.lib")), ids=lambda p: p.name)
def test_committed_libraries_read(path):
    library = liberty.read(path)
    assert library.find("cell")
    corner = library.one("operating_conditions").name
    assert path.name == f"{library.name}.lib"
    assert library.name.endswith(corner)


@pytest.mark.parametrize("text, tree", [
    ("A^B&C", ("&", ("^", "A", "B"), "C")),
    ("A|!B&C", ("|", "A", ("&", ("!", "B"), "C"))),
    ("(A^B)|START", ("|", ("^", "A", "B"), "START")),
    ("!(A|B)", ("!", ("|", "A", "B"))),
])
def test_function_tree_binds_as_liberty_does(text, tree):
    assert liberty.function_tree(text, {"A", "B", "C", "START"}) == tree


@pytest.mark.parametrize("text, says", [
    ("", "is empty"),
    ("A &", "ends where a pin is wanted"),
    ("(A | B", "unclosed parenthesis"),
    ("A & | B", "'|' where a pin is wanted"),
    ("A B", "'B' where an operator is wanted"),
    ("A & Z", "names Z, which is not an input pin"),
    ("A + B", "'\\+', which is not read here"),
    ("A | 1", "'1', which is not read here"),
])
def test_function_tree_refuses_other_forms(text, says):
    with pytest.raises(LibertyError, match=says):
        liberty.function_tree(text, {"A", "B"})
