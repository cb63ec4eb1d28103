import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ogee import characterise, liberty, verilog
from ogee.liberty import LibertyError
from tests.test_characterise import TYPICAL, divider_result, result

ROOT = Path(__file__).resolve().parent.parent

MODEL = """`timescale 1ns/1ps

module dff_case_x1 (D, CLK, Q);
  input D;
  input CLK;
  output reg Q;

  always @(posedge CLK)
    Q <= D;
endmodule
"""


def library():
    found = result()
    found.tables["cell_rise"] = [[0.1 * (s + 1) + 0.01 * (l + 1) for l in range(7)] for s in range(7)]
    found.setup = {"rise": [[0.011, 0.012, 0.013], [0.021, 0.022, 0.023], [0.031, 0.032, 0.033]],
                   "fall": [[-0.05] * 3] * 3}
    return liberty.parse(characterise.library("ogee_case_typ", TYPICAL, [found]))


def test_specify_takes_the_stated_points():
    lines = verilog.specify(library().one("cell", "dff_case_x1"))
    assert "    (posedge CLK => (Q : D)) = (0.440, 0.100);" in lines
    assert "    $setuphold(posedge CLK, posedge D, 0.022, 0.050);" in lines
    assert "    $setuphold(posedge CLK, negedge D, -0.050, 0.050);" in lines
    assert "    $width(posedge CLK, 0.100);" in lines


def test_update_inserts_and_then_replaces(tmp_path):
    path = tmp_path / "dff_case_x1.v"
    path.write_text(MODEL)
    first = verilog.update(path, library(), "lib/case.lib")
    assert first.count("\n  specify\n") == 1
    assert first.count("\n  endspecify\n") == 1
    assert first.index("endspecify") < first.index("endmodule")
    path.write_text(first)
    assert verilog.update(path, library(), "lib/case.lib") == first


@pytest.mark.parametrize("text, says", [
    (MODEL + MODEL.replace("dff_case_x1", "other"), "2 modules"),
    (MODEL.replace("dff_case_x1", "dff_none_x1"), "no cell dff_none_x1"),
    (MODEL.replace("endmodule", ""), "no endmodule"),
    (MODEL.replace("endmodule", verilog.BEGIN.format(source="x") + "\nendmodule"), "no end line"),
])
def test_update_refuses(tmp_path, text, says):
    path = tmp_path / "model.v"
    path.write_text(text)
    with pytest.raises(LibertyError, match=says):
        verilog.update(path, library(), "lib/case.lib")


def test_update_of_a_missing_model(tmp_path):
    with pytest.raises(LibertyError, match="does not exist"):
        verilog.update(tmp_path / "none.v", library(), "lib/case.lib")


def test_unknown_timing_type_is_refused():
    cell = library().one("cell", "dff_case_x1")
    cell.one("pin", "CLK").one("timing").attributes["timing_type"] = "recovery_rising"
    with pytest.raises(LibertyError, match="no specify form"):
        verilog.specify(cell)


def test_committed_models_match_the_committed_library():
    source = "lib/ogee_central_typ_1p20V_27C.lib"
    committed = liberty.read(ROOT / source)
    for cell in committed.find("cell"):
        model = ROOT / "cells" / f"{cell.name}.v"
        assert verilog.update(model, committed, source) == model.read_text(), f"make verilog rewrites {model.name}"


def divider_library():
    found = divider_result()
    found.tables["Q"] = dict(found.tables["Q"], cell_rise=[[0.2] * 7] * 7, cell_fall=[[0.3] * 7] * 7)
    found.tables["QB"] = dict(found.tables["QB"], cell_rise=[[0.25] * 7] * 7, cell_fall=[[0.35] * 7] * 7)
    found.pulse = {"high": [0.1, 0.12, 1.0], "low": [0.04, 0.14, 1.0]}
    return liberty.parse(characterise.library("ogee_case_typ", TYPICAL, [found]))


def test_specify_of_a_divider_takes_each_output_from_the_other():
    lines = verilog.specify(divider_library().one("cell", "div2"))
    assert lines == ["    $width(posedge CLK, 0.120);", "    $width(negedge CLK, 0.140);",
                     "    (posedge CLK => (Q : QB)) = (0.200, 0.300);",
                     "    (posedge CLK => (QB : Q)) = (0.250, 0.350);"]


@pytest.mark.parametrize("edit, says", [
    (lambda cell: cell.one("ff").attributes.update(next_state="IQX"), "no port gives the next value of Q"),
    (lambda cell: cell.one("pin", "QB").attributes.update(function="IQ"), "no port gives the next value of Q"),
    (lambda cell: cell.groups.remove(cell.one("ff")), "an edge arc without an ff or latch group"),
])
def test_edge_path_without_a_port_for_the_next_value_is_refused(edit, says):
    cell = divider_library().one("cell", "div2")
    edit(cell)
    with pytest.raises(LibertyError, match=says):
        verilog.specify(cell)


def test_divider_model_compiles_with_its_block_and_toggles(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    model = tmp_path / "div2.v"
    model.write_text(verilog.update(ROOT / "cells" / "div2.v", divider_library(), "lib/case.lib"))
    bench = tmp_path / "bench.v"
    bench.write_text("""`timescale 1ns/1ps
module bench;
  reg clk = 0;
  wire q, qb;
  div2 dut (clk, q, qb);
  initial begin
    #1 $display("%b%b", q, qb);
    repeat (3) begin
      #1 clk = 1;
      #1 $display("%b%b", q, qb);
      clk = 0;
    end
  end
endmodule
""")
    run = subprocess.run(["iverilog", "-g2012", "-o", tmp_path / "bench.vvp", model, bench],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    run = subprocess.run(["vvp", "-n", tmp_path / "bench.vvp"], capture_output=True, text=True)
    assert run.stdout.split() == ["01", "10", "01", "10"], run.stdout + run.stderr


COMBINATIONAL = ROOT / "tests" / "cases" / "combinational.lib"


def gate():
    return liberty.read(COMBINATIONAL).one("cell", "prbs_xor")


def test_specify_of_a_gate_has_a_conditional_path_for_each_when():
    assert verilog.specify(gate()) == [
        "    if (!B && !START) (A => Y) = (0.133, 0.233);",
        "    if (B && !START) (A => Y) = (0.333, 0.433);",
        "    if (!A && !START) (B => Y) = (0.143, 0.243);",
        "    if (A && !START) (B => Y) = (0.343, 0.443);",
        "    (START => Y) = (0.083, 0.093);",
    ]


@pytest.mark.parametrize("when, written", [
    ("!B&!START", "!B && !START"),
    ("A&B | !A&!B", "(A && B) || (!A && !B)"),
    # Liberty binds ^ before &, as OpenSTA reads it
    ("A^B&START", "(A ^ B) && START"),
    ("A&B^START", "A && (B ^ START)"),
    ("A|B&START", "A || (B && START)"),
    ("!(A|B)", "!(A || B)"),
])
def test_when_becomes_a_verilog_condition(when, written):
    assert verilog.condition(gate(), when) == written


@pytest.mark.parametrize("when, says", [
    ("B&", "ends where a pin is wanted"),
    ("!(B&START", "unclosed parenthesis"),
    ("B&&START", "'&' where a pin is wanted"),
    ("B START", "'START' where an operator is wanted"),
    ("C&!START", "names C"),
    ("Y&!START", "names Y"),
    ("B'&!START", "has \"'\""),
    ("1&B", "has '1'"),
    ("", "is empty"),
])
def test_garbled_when_is_refused(when, says):
    cell = gate()
    cell.one("pin", "Y").find("timing")[1].attributes["when"] = when
    with pytest.raises(LibertyError, match=re.escape(says)):
        verilog.specify(cell)


def test_arc_without_a_related_pin_is_refused():
    cell = gate()
    del cell.one("pin", "Y").find("timing")[4].attributes["related_pin"]
    with pytest.raises(LibertyError, match="an arc of pin Y has no related_pin"):
        verilog.specify(cell)


def test_arc_from_an_output_is_refused():
    cell = gate()
    cell.one("pin", "Y").find("timing")[4].attributes["related_pin"] = "Y"
    with pytest.raises(LibertyError, match="not one input pin"):
        verilog.specify(cell)


XOR_BENCH = """`timescale 1ns/1ps
module bench;
  reg a = 0, b = 0, start = 0;
  wire y;
  prbs_xor dut (a, b, start, y);
  initial begin
    #1 a = 1;
    #0.130 $display("%b", y);
    #0.006 $display("%b", y);
    #1 b = 1;
    #0.440 $display("%b", y);
    #0.006 $display("%b", y);
    #1 start = 1;
    #0.080 $display("%b", y);
    #0.006 $display("%b", y);
  end
endmodule
"""


@pytest.mark.parametrize("flags, expected", [
    # A rises with B low (0.133 ns), B rises with A high (0.443 ns), START rises (0.083 ns)
    (["-gspecify"], ["0", "1", "1", "0", "0", "1"]),
    ([], ["1", "1", "0", "0", "1", "1"]),
])
def test_gate_model_compiles_with_its_block(tmp_path, flags, expected):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    model = tmp_path / "prbs_xor.v"
    source = "tests/cases/combinational.lib"
    model.write_text(verilog.update(ROOT / "cells" / "prbs_xor.v", liberty.read(ROOT / source), source))
    bench = tmp_path / "bench.v"
    bench.write_text(XOR_BENCH)
    run = subprocess.run(["iverilog", *flags, "-o", tmp_path / "bench.vvp", model, bench],
                         capture_output=True, text=True)
    assert run.returncode == 0 and not run.stderr, run.stdout + run.stderr
    run = subprocess.run(["vvp", "-n", tmp_path / "bench.vvp"], capture_output=True, text=True)
    assert run.stdout.split() == expected, run.stdout + run.stderr


SERIALISER = ROOT / "tests" / "cases" / "serialiser.lib"


def serialiser():
    return liberty.read(SERIALISER).one("cell", "mux2_ser")


def test_specify_of_a_latch_cell_takes_each_edge_source_from_its_function():
    assert verilog.specify(serialiser()) == [
        "    $width(negedge CK, 0.134);",
        "    // $setup(posedge D0, negedge CK, -0.007) is negative, in Liberty only",
        "    $setup(negedge D0, negedge CK, 0.039);",
        "    // $hold(posedge CK, posedge D0, -0.070) is negative, in Liberty only",
        "    // $hold(posedge CK, negedge D0, -0.111) is negative, in Liberty only",
        "    $setuphold(posedge CK, posedge D1, 0.099, 0.001);",
        "    $setuphold(posedge CK, negedge D1, 0.046, 0.008);",
        "    (posedge CK => (Y : D1)) = (0.124, 0.159);",
        "    (negedge CK => (Y : D0)) = (0.153, 0.138);",
        "    if (!CK) (D0 => Y) = (0.145, 0.156);",
    ]


def test_latch_edge_whose_function_reads_two_pins_is_refused():
    cell = serialiser()
    cell.one("pin", "Y").attributes["function"] = "(CK&IQ) | (!CK&D0&D1)"
    with pytest.raises(LibertyError, match=r"after the falling_edge of CK, Y reads \['D0', 'D1'\]"):
        verilog.specify(cell)


def test_latch_edge_whose_function_reads_the_complement_is_refused():
    cell = serialiser()
    cell.one("pin", "Y").attributes["function"] = "(CK&IQN) | (!CK&D0)"
    with pytest.raises(LibertyError, match="the latch's complement IQN"):
        verilog.specify(cell)


def test_two_holds_at_one_clock_edge_are_refused():
    cell = serialiser()
    pin = cell.one("pin", "D0")
    pin.groups.append(pin.find("timing")[1])
    with pytest.raises(LibertyError, match="two hold_rising groups"):
        verilog.specify(cell)


def test_a_pulse_width_without_a_table_is_refused():
    cell = serialiser()
    timing = cell.one("pin", "CK").find("timing")[0]
    timing.groups.clear()
    with pytest.raises(LibertyError, match="a pulse width of pin CK has no table"):
        verilog.specify(cell)


def test_serialiser_model_with_its_specify_block_runs_in_icarus(tmp_path):
    model = tmp_path / "mux2_ser.v"
    source = "tests/cases/serialiser.lib"
    model.write_text(verilog.update(ROOT / "cells" / "mux2_ser.v", liberty.read(ROOT / source), source))
    bench = tmp_path / "bench.v"
    bench.write_text(SERIALISER_BENCH)
    run = subprocess.run(["iverilog", "-gspecify", "-o", tmp_path / "bench.vvp", model, bench],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    run = subprocess.run(["vvp", "-n", tmp_path / "bench.vvp"], capture_output=True, text=True)
    assert run.stdout.splitlines()[:5] == ["x", "1", "0", "1", "1"], run.stdout


# Y is x until CK first goes low, then D0 while CK is low and the latched D1 while it is high
SERIALISER_BENCH = """`timescale 1ns/1ps
module bench;
  reg D0 = 1, D1 = 0, CK = 1;
  wire Y;
  mux2_ser dut (.D0(D0), .D1(D1), .CK(CK), .Y(Y));
  initial begin
    #1 $display("%b", Y);
    CK = 0;
    #1 $display("%b", Y);
    CK = 1;
    #1 D1 = 1;
    #1 $display("%b", Y);
    CK = 0;
    #1 D0 = 1;
    #1 CK = 1;
    D1 = 0;
    #1 $display("%b", Y);
    D0 = 0;
    #1 $display("%b", Y);
    $finish;
  end
endmodule
"""
