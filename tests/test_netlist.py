from pathlib import Path

import pytest

from ogee import netlist

ROOT = Path(__file__).resolve().parent.parent
DEMO_CELLS = ["dff_tgms_x1", "div2", "prbs_xor", "mux2_ser"]
ALL_CELLS = ["dff_tgms_x1", "dff_tspc_x1", "div2", "prbs_xor", "mux2_ser"]


@pytest.mark.parametrize("sources, top, cells, committed", [
    (["demo/demonstrator.cdl"], "demonstrator", DEMO_CELLS, "demo/demonstrator.v"),
    (["block/central/central.cdl", "demo/demonstrator.cdl"], "central", ALL_CELLS, "block/central/central.v"),
])
def test_the_committed_verilog_is_what_the_generator_writes(tmp_path, sources, top, cells, committed):
    written = netlist.write([ROOT / source for source in sources], top, cells, tmp_path / "out.v")
    # the header names the sources by the paths given, so only the lines after it are compared
    assert written.read_text().splitlines()[1:] == (ROOT / committed).read_text().splitlines()[1:]


def write(tmp_path, text, name="case.cdl"):
    path = tmp_path / name
    path.write_text(text)
    return path


INVERTERS = """.SUBCKT pair a y VDD VSS
Xfirst m a VDD VSS sg13g2_inv_1
Xsecond y m VDD VSS sg13g2_inv_1
.ENDS
"""


def test_a_pair_of_kit_inverters_becomes_verilog(tmp_path):
    subcircuits = netlist.read_cdl(write(tmp_path, INVERTERS))
    text = netlist.verilog(subcircuits, "pair", [], "case.cdl")
    assert "module pair (a, y);" in text
    assert "  input a;" in text and "  output y;" in text and "  wire m;" in text
    assert "  sg13g2_inv_1 first (.Y(m), .A(a));" in text


@pytest.mark.parametrize("text, says", [
    (INVERTERS.replace("Xfirst m a VDD VSS sg13g2_inv_1", "Xfirst m a VDD VSS sg13g2_inv_1 w=1u"), "no parameters"),
    (INVERTERS.replace("Xfirst m a VDD VSS sg13g2_inv_1", "M1 m a VSS VSS sg13_lv_nmos"), "only subcircuit instances"),
    (INVERTERS.replace(".ENDS\n", ""), "has no .ENDS"),
    (INVERTERS.replace("Xsecond y m", "Xsecond y m<1>"), "not plain or indexed names"),
    ("Xfirst m a VDD VSS sg13g2_inv_1\n", "outside a subcircuit"),
])
def test_a_garbled_structure_is_refused(tmp_path, text, says):
    with pytest.raises(netlist.NetlistError, match=says):
        netlist.read_cdl(write(tmp_path, text))


def test_a_missing_source_is_refused(tmp_path):
    with pytest.raises(netlist.NetlistError, match="does not exist"):
        netlist.read_cdl(tmp_path / "none.cdl")


def test_a_named_subcircuit_is_read_from_a_netlist_that_holds_devices(tmp_path):
    devices = ".subckt sg13g2_inv_1 Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ends\n"
    path = write(tmp_path, devices + INVERTERS)
    assert list(netlist.read_cdl(path, {"pair"})) == ["pair"]
    with pytest.raises(netlist.NetlistError, match="holds no subcircuit other"):
        netlist.read_cdl(path, {"other"})


@pytest.mark.parametrize("edit, says", [
    (lambda text: text.replace("Xsecond y m VDD VSS sg13g2_inv_1", "Xsecond y m VDD VSS sg13g2_nothere"),
     "neither a cell nor a subcircuit"),
    (lambda text: text.replace("Xsecond y m VDD VSS", "Xsecond y m VSS VSS"), "takes VSS on its supply VDD"),
    (lambda text: text.replace("Xsecond y m VDD VSS sg13g2_inv_1", "Xsecond y m VDD VSS sg13g2_inv_1\n"
                                                                    "Xfirst n a VDD VSS sg13g2_inv_1"), "two levels"),
    (lambda text: text.replace(".SUBCKT pair a y VDD VSS", ".SUBCKT pair a y z VDD VSS"), "port z of pair meets no"),
    (lambda text: text.replace("Xsecond y m VDD VSS", "Xsecond y m VDD"), "has 4 ports"),
])
def test_a_structure_that_does_not_fit_its_cells_is_refused(tmp_path, edit, says):
    subcircuits = netlist.read_cdl(write(tmp_path, edit(INVERTERS)))
    with pytest.raises(netlist.NetlistError, match=says):
        netlist.verilog(subcircuits, "pair", [], "case.cdl")


@pytest.mark.parametrize("edit, says", [
    (lambda text: text.replace("Xsecond y m VDD VSS", "Xsecond m a VDD VSS"), "more than one driver"),
    (lambda text: text.replace("Xsecond y m VDD VSS", "Xsecond y n VDD VSS"), "read and driven by nothing"),
    (lambda text: text.replace(".SUBCKT pair a y VDD VSS", ".SUBCKT pair a y a VDD VSS"), "names a port twice"),
    (lambda text: text.replace(".SUBCKT pair a y", ".SUBCKT pair b[0] b[1]").replace("m a VDD", "m b[0] VDD")
     .replace("Xsecond y m", "Xsecond b[1] m"), "holds both inputs and outputs"),
])
def test_a_structure_with_a_net_wired_wrong_is_refused(tmp_path, edit, says):
    subcircuits = netlist.read_cdl(write(tmp_path, edit(INVERTERS)))
    with pytest.raises(netlist.NetlistError, match=says):
        netlist.verilog(subcircuits, "pair", [], "case.cdl")


def test_a_subcircuit_is_laid_in_flat_and_a_shared_inner_name_is_refused(tmp_path):
    top = ".SUBCKT top in out VDD VSS\nXinner in mid VDD VSS pair\nXlast out mid VDD VSS sg13g2_inv_1\n.ENDS\n"
    subcircuits = netlist.read_cdl(write(tmp_path, top + INVERTERS))
    text = netlist.verilog(subcircuits, "top", [], "case.cdl")
    assert "  sg13g2_inv_1 first (.Y(m), .A(in));" in text
    assert "  sg13g2_inv_1 second (.Y(mid), .A(m));" in text
    clash = top.replace("Xinner in mid", "Xinner in m").replace("Xlast out mid", "Xlast out m")
    subcircuits = netlist.read_cdl(write(tmp_path, clash + INVERTERS))
    with pytest.raises(netlist.NetlistError, match="net m stands in both"):
        netlist.verilog(subcircuits, "top", [], "case.cdl")


def test_buses_take_their_own_index_range():
    scalars, buses = netlist.group(["a", "q[6]", "q[3]", "q[5]", "q[4]", "b"])
    assert scalars == ["a", "b"] and buses == {"q": (6, 3)}
    with pytest.raises(netlist.NetlistError, match="both as a bus"):
        netlist.group(["q", "q[1]"])
    with pytest.raises(netlist.NetlistError, match="gaps"):
        netlist.group(["y[0]", "y[2]"])
