import math
from pathlib import Path

import pytest

from ogee import gate, kit, metrics, registry, spice, study

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "central.limits.toml"
CORNER = "typ_1p20V_27C"

# an inverter of eight minimum inverters settles a 100 fF load within half a period
SIZE = 8
LOAD = 100e-15
CYCLES = 4


def test_energy_of_an_inverter_is_c_vdd_squared_a_cycle(tmp_path):
    corner = spice.corner(LIMITS, CORNER)
    vdd = corner.vdd
    body = [f"vinverter supply 0 {vdd:g}", f"vin in 0 {spice.pwl(study.clock_points(vdd, CYCLES))}",
            f"xinverter in out supply 0 study_inverter size={SIZE}", f"cload out 0 {LOAD:g}"]
    # the first cycle settles; the rest are measured
    lines, names = study.energy_measures("e", study.PERIOD, CYCLES * study.PERIOD, ["vinverter"])
    text = study.deck(f"inverter of {SIZE} minimum inverters into {LOAD:g} F", spice.header(corner), None,
                      body + lines, f".tran 1p {CYCLES * study.PERIOD + 10e-12:.9g} 0 {study.STEP}")
    values = spice.run(spice.Job(text, tmp_path / "inverter", names))
    spent = study.energy(values, "e", vdd, ["vinverter"], "inverter") / (CYCLES - 1)
    expected = LOAD * vdd ** 2
    assert abs(spent / expected - 1) <= 0.10, \
        f"energy is {spent / 1e-15:.1f} fJ a cycle, against C x VDD^2 = {expected / 1e-15:.1f} fJ"


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    netlist = ROOT / "build" / "extracted" / "dff_tgms_x1.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make, which extracts it"
    corner = spice.corner(LIMITS, CORNER)
    return study.measure(corner, "dff_tgms_x1", netlist, tmp_path_factory.mktemp("bench"))


def test_dff_tgms_x1_on_the_study_bench(bench):
    found = bench.metrics
    gap = metrics.activity_check(found["energy_025"], found["clock_energy"], found["energy_per_transition"])
    assert abs(gap) <= 0.05
    assert 50e-12 < found["clock_to_output"] < 1e-9, f"clock-to-output is {found['clock_to_output']:.3g} s"
    assert math.isfinite(found["setup"])


def test_clock_to_output_against_a_second_simulation(bench, tmp_path):
    # The same cell and load, driven by ideal ramps of the clock slew that the
    # bench's driver gives at the pin, must show the same two delays. The
    # bench's rise and fall differ by more than the tolerance, so a swapped
    # edge fails here.
    corner = spice.corner(LIMITS, CORNER)
    vdd = corner.vdd
    full = bench.figures["clock_slew"] / 0.6
    netlist = ROOT / "build" / "extracted" / "dff_tgms_x1.spice"
    ports = spice.subcircuit_ports(netlist, "dff_tgms_x1")
    clock = [(0.0, 0.0)]
    for rise in (1e-9, 3e-9, 5e-9):
        clock += [(rise - full / 2, 0.0), (rise + full / 2, vdd), (rise + 1e-9 - full / 2, vdd),
                  (rise + 1e-9 + full / 2, 0.0)]
    data = [(0.0, 0.0), (2.0e-9, 0.0), (2.05e-9, vdd), (4.0e-9, vdd), (4.05e-9, 0.0)]
    nets = {"D": "d", "CLK": "clk", "Q": "q", "VDD": "vdd", "VSS": "0"}
    body = [f"vdd vdd 0 {vdd:g}", f"vclk clk 0 {spice.pwl(clock)}", f"vd d 0 {spice.pwl(data)}",
            "xcell " + " ".join(nets[p] for p in ports) + " dff_tgms_x1"]
    body += [f"xload{k} q load{k} vdd 0 study_inverter size=1" for k in range(study.LOAD_INVERTERS)]
    body += [f".meas tran rise trig v(clk) val={vdd / 2:g} rise=2 targ v(q) val={vdd / 2:g} rise=1 td=2.5n",
             f".meas tran fall trig v(clk) val={vdd / 2:g} rise=3 targ v(q) val={vdd / 2:g} fall=1 td=4.5n"]
    text = study.deck("dff_tgms_x1 driven by ideal ramps into the study load", spice.header(corner), netlist,
                      body, f".tran 1p 7n 0 {study.STEP}")
    values = spice.run(spice.Job(text, tmp_path / "ramps", ["rise", "fall"]))
    for edge in ("rise", "fall"):
        measured = bench.figures[f"clock_to_output_{edge}"]
        assert values[edge] == pytest.approx(measured, rel=0.05), \
            f"clock-to-output {edge} is {measured:.4g} s on the bench and {values[edge]:.4g} s with ideal ramps"


def sweep(corner, netlist, kind, level, trials, folder):
    """Clock-to-output and the time at the pins between the clock and the searched data edge, for each
    trial shift of the data driver's edge. D goes to `level` on that edge."""
    vdd = corner.vdd
    half = vdd / 2
    ports = spice.subcircuit_ports(netlist, "dff_tgms_x1")
    edge = study.PERIOD + study.CLOCK_RISE
    # the driver inverts: its input is at 1 - level while the pin is at level
    if kind == "setup":
        captured, sign, crossing = level, -1, 1
        fixed = [(0.0, level * vdd)]
    else:
        captured, sign, crossing = 1 - level, 1, 2
        change = study.PERIOD + study.DATA_EDGE
        fixed = [(0.0, captured * vdd), (change - study.RAMP / 2, captured * vdd),
                 (change + study.RAMP / 2, level * vdd)]
    first = spice.Moving(edge - study.RAMP / 2, sign)
    second = spice.Moving(edge + study.RAMP / 2, sign)
    data = fixed + [(first, fixed[-1][1]), (second, (1 - level) * vdd)]
    body = study.circuit("dff_tgms_x1", netlist, ports, vdd, spice.pwl(study.clock_points(vdd, 2)),
                         spice.pwl(data, trials[0]))
    sense = "rise" if captured else "fall"
    points = " ".join(f"{t:.9g} {v:g}" for t, v in fixed)
    lines = [".control", "set noaskquit"]
    for k, trial in enumerate(trials):
        lines += [f"set trial = {trial:.9g}", f"let first = {first.control()}", f"let second = {second.control()}",
                  f"alter @vd_in[pwl] = [ {points} $&first {fixed[-1][1]:g} $&second {(1 - level) * vdd:g} ]",
                  f"tran 1p {study.SEARCH_STOP:.9g} 0 {study.STEP}",
                  f"meas tran tq when v(q)={half:g} {sense}=1 td={edge - study.RAMP:.9g}",
                  f"meas tran tc when v(clk)={half:g} rise=1 td={study.PERIOD:.9g}",
                  f"meas tran td when v(d)={half:g} cross={crossing}",
                  "let delay = tq - tc", f"let gap = {-sign} * (tc - td)",
                  f'echo "delay{k} = $&delay"', f'echo "gap{k} = $&gap"', "destroy all"]
    lines.append(".endc")
    text = study.deck(f"dff_tgms_x1 {kind} by a sweep", spice.header(corner), netlist, body, "\n".join(lines))
    names = [f"{name}{k}" for k in range(len(trials)) for name in ("delay", "gap")]
    values = spice.run(spice.Job(text, folder, names))
    return [(values[f"gap{k}"], values[f"delay{k}"]) for k in range(len(trials))]


@pytest.mark.parametrize("kind, edge, level", [("setup", "rise", 1), ("setup", "fall", 0), ("hold", "rise", 1)])
def test_constraint_against_a_sweep(bench, tmp_path, kind, edge, level):
    # A sweep of the data edge across the constraint that the bisection found,
    # read by straight-line interpolation where clock-to-output crosses 1.05
    # times its value with early or late data, must give the same figure
    # within 2 ps.
    corner = spice.corner(LIMITS, CORNER)
    netlist = ROOT / "build" / "extracted" / "dff_tgms_x1.spice"
    found = bench.figures[f"{kind}_{edge}"]
    far = study.SETUP_HIGH if kind == "setup" else study.HOLD_HIGH
    gap, delay = sweep(corner, netlist, kind, level, [far], tmp_path / "far")[0]
    limit = study.PUSHOUT * delay
    # the pin's time follows the driver's shift about one for one
    centre = far - (gap - found)
    points = sweep(corner, netlist, kind, level, [centre + k * 4e-12 for k in range(-4, 5)], tmp_path / "sweep")
    points.sort()
    crossings = [(a, b) for a, b in zip(points, points[1:]) if (a[1] - limit) * (b[1] - limit) <= 0]
    assert crossings, f"clock-to-output does not cross {limit:.4g} s across {points}"
    (gap1, delay1), (gap2, delay2) = crossings[-1]
    estimate = gap1 + (limit - delay1) * (gap2 - gap1) / (delay2 - delay1)
    assert abs(estimate - found) < 2e-12, f"{kind} for a {edge} on D: bisection {found:.4g} s, sweep {estimate:.4g} s"


def test_internal_clock_by_hand(tmp_path):
    # The stand-in's nodes copy the CLK pin's own edges, so each node's edge is
    # the pin's slew of the same CLK edge, and its delays are the two line delays.
    corner = spice.corner(LIMITS, CORNER)
    netlist = ROOT / "tests" / "cases" / "clock_standin.spice"
    found = study.internal_clock(corner, "clock_standin", netlist, ("cn", "cp"), tmp_path)
    for edge in ("rise", "fall"):
        assert found[f"clock_to_first_{edge}"] == pytest.approx(30e-12, abs=0.5e-12)
        assert found[f"first_to_second_{edge}"] == pytest.approx(20e-12, abs=0.5e-12)
        assert found[f"first_edge_{edge}"] == pytest.approx(found[f"pin_slew_{edge}"], abs=0.5e-12)
        assert found[f"second_edge_{edge}"] == pytest.approx(found[f"pin_slew_{edge}"], abs=0.5e-12)
    # Each node crosses the other way first in every cycle, so a swapped sense
    # would measure from the wrong CLK edge and miss these delays by 0.5 ns.


def test_internal_clock_of_a_missing_net(tmp_path):
    corner = spice.corner(LIMITS, CORNER)
    netlist = ROOT / "tests" / "cases" / "clock_standin.spice"
    with pytest.raises(spice.SpiceError):
        study.internal_clock(corner, "clock_standin", netlist, ("cn", "nowhere"), tmp_path)


def test_internal_clock_garbled():
    values = {name: 1e-10 for name in study.clock_names()}
    with pytest.raises(spice.SpiceError, match="pin_slew_rise is 0 s"):
        study.clock_figures(values, "garbled")


# the gate bench

KIT_GATE = ROOT / "build" / "extracted" / "sg13g2_xor2_1.spice"
STAND_IN = ROOT / "tests" / "cases" / "xor_standin.spice"


def gate_bench(cell, netlist, folder):
    corner = spice.corner(LIMITS, CORNER)
    assert Path(netlist).is_file(), f"{netlist} is missing; run make, which extracts it"
    ports = spice.subcircuit_ports(netlist, cell)
    job = study.gate_job(cell, corner, netlist, ports, folder, spice.header(corner))
    return study.gate_figures(spice.run(job), corner.vdd, str(folder))


@pytest.fixture(scope="module")
def kit_gate(tmp_path_factory):
    return gate_bench("sg13g2_xor2_1", KIT_GATE, tmp_path_factory.mktemp("gate"))


@pytest.mark.parametrize("first, second", [(80e-12, 95e-12), (95e-12, 80e-12)])
def test_worst_delay_is_the_larger(first, second):
    assert study.worst_delay({"a_rise_b0": first, "b_fall_a1": second}) == 95e-12


@pytest.mark.parametrize("value", [0.0, -1e-12, float("nan")])
def test_worst_delay_refuses_a_delay_that_is_not_above_0(value):
    with pytest.raises(study.StudyError, match="not a time above 0"):
        study.worst_delay({"a_rise_b0": 80e-12, "b_fall_a1": value})


def gate_values(vdd=1.2):
    """A gate bench's printed values with every delay at 50 ps and 10 fC from each counted supply."""
    values = {f"delay_{name}": 50e-12 for _, name in study.gate_arcs()}
    values |= {"a_rise_low": 1e-9, "a_rise_high": 1.03e-9, "a_fall_low": 2e-9, "a_fall_high": 1.96e-9}
    values |= {f"level{k}": study.xor(state) * vdd for k, state in enumerate(study.GATE_STATES)}
    values |= {name: -10e-15 for name in study.energy_names("e_gate", study.GATE_COUNTED)}
    return values


def gate_text(values):
    return "\n".join(f"{name} = {value:.6g}" for name, value in values.items()) + "\n"


@pytest.mark.parametrize("arc", [0, 7])
def test_gate_figures_take_the_slowest_arc(arc):
    values = gate_values()
    name = study.gate_arcs()[arc][1]
    values[f"delay_{name}"] = 70e-12
    figures = study.read_gate(gate_text(values), 1.2)
    assert figures["delay"] == pytest.approx(70e-12)
    assert figures["input_slew_rise"] == pytest.approx(30e-12)
    # three supplies of 10 fC at 1.2 V over eight output edges
    assert figures["energy"] == pytest.approx(3 * 10e-15 * 1.2 / 8)


@pytest.mark.parametrize("edit, says", [
    (lambda text: text.replace("delay_b_fall_a1 = ", "delay_b_fall_a1_lost = "), "no value printed"),
    (lambda text: text.replace("e_gate_vb = -1e-14", "e_gate_vb = -1e-14abc"), "not a number"),
    (lambda text: text.replace("\nlevel4 = 0\n", "\nlevel4 = 0.6\n"), "at the end of cycle 4"),
    (lambda text: text.replace("delay_a_fall_b0 = 5e-11", "delay_a_fall_b0 = -5e-11"), "delay a_fall_b0"),
    (lambda text: text.replace("e_gate_vcell = -1e-14", "e_gate_vcell = 5e-14"), "gave"),
])
def test_garbled_gate_output_is_refused(edit, says):
    text = edit(gate_text(gate_values()))
    with pytest.raises(spice.SpiceError, match=says):
        study.read_gate(text, 1.2)


def signoff_environ(folder, netlist):
    corner = spice.corner(LIMITS, CORNER)
    header = folder / "header.spice"
    header.write_text(spice.header(corner))
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder),
            "SIGNOFF_CORNER": corner.name, "SIGNOFF_VDD": str(corner.vdd), "SIGNOFF_TEMP": str(corner.temp)}


def test_gate_without_a_kit_netlist_fails(tmp_path):
    with pytest.raises(study.StudyError, match="none.spice does not exist"):
        study.versus_kit(["prbs_xor"], environ=signoff_environ(tmp_path, tmp_path / "cells.spice"),
                         kit_gate_netlist=tmp_path / "none.spice")


@pytest.mark.parametrize("cell_lines, kit_lines, says", [
    ("R0 Y y_1 10.5\n", "", "differ in wire resistance"),
    ("", "R0 A a_1 12.5\n", "differ in wire resistance"),
    ("R0 Y y_1 10.5\n", "R0 A a_1 12.5\n", "prbs_xor.lef"),
])
def test_a_kit_netlist_extracted_otherwise_is_refused(tmp_path, cell_lines, kit_lines, says):
    cells = tmp_path / "cells.spice"
    cells.write_text(f".subckt prbs_xor A B START Y VDD VSS\n{cell_lines}C0 Y 0 1f\n.ends\n")
    kit_gate = tmp_path / "sg13g2_xor2_1.spice"
    kit_gate.write_text(f".subckt sg13g2_xor2_1 A B X VDD VSS\n{kit_lines}C0 X 0 1f\n.ends\n")
    # with resistance on both sides the run gets as far as the cell's LEF
    with pytest.raises(study.StudyError, match=says):
        study.versus_kit(["prbs_xor"], environ=signoff_environ(tmp_path, cells), kit_gate_netlist=kit_gate,
                         lef_folder=tmp_path)


def test_kit_cells_are_extracted_like_the_central_cells():
    central = spice.read_toml(ROOT / "signoff" / "central.toml", "configuration")["library"]
    kit_cells = spice.read_toml(ROOT / "signoff" / "kit_cells.toml", "configuration")["library"]
    assert set(kit_cells["cells"]) == {study.KIT_CELL, study.GATE_KIT_CELL}
    assert kit_cells["parasitics"] == central["parasitics"]


def test_gate_without_a_lef_fails(tmp_path):
    with pytest.raises(study.StudyError, match="prbs_xor.lef does not exist"):
        study.versus_kit(["prbs_xor"], environ=signoff_environ(tmp_path, tmp_path / "cells.spice"),
                         kit_gate_netlist=KIT_GATE, lef_folder=tmp_path)


def test_each_kind_has_its_kit_cell(monkeypatch):
    assert study.comparison("prbs_xor") == "sg13g2_xor2_1"
    assert study.comparison("dff_tspc_x1") == "sg13g2_dfrbp_1"
    monkeypatch.setitem(registry.CELLS, "nand_case", gate.Gate("nand_case", ("A", "B"), "Y", "!(A&B)"))
    with pytest.raises(study.StudyError, match="no kit cell is compared with"):
        study.comparison("nand_case")


@pytest.mark.parametrize("cells, says", [(["sg13g2_xor2_1"], "the kit xor gate"),
                                         (["prbs_xor", "sg13g2_dfrbp_1"], "the kit flip-flop")])
def test_kit_cells_are_not_compared_with_themselves(tmp_path, cells, says):
    with pytest.raises(study.StudyError, match=says):
        study.versus_kit(cells, environ=signoff_environ(tmp_path, tmp_path / "cells.spice"))


def test_area_of_the_kit_xor():
    assert study.lef_area(kit.stdcell_lef(), "sg13g2_xor2_1") == pytest.approx(3.84 * 3.78)


@pytest.mark.parametrize("size, says", [("", "no SIZE"), ("  SIZE 4.8 BY ;\n", "no SIZE"),
                                        ("  SIZE 0 BY 3.78 ;\n", "SIZE of 0.0 by 3.78")])
def test_garbled_lef_size_is_refused(tmp_path, size, says):
    path = tmp_path / "cell.lef"
    path.write_text(f"MACRO cell\n  CLASS CORE ;\n{size}END cell\nMACRO other\n  SIZE 1 BY 1 ;\nEND other\n")
    with pytest.raises(study.StudyError, match=says):
        study.lef_area(path, "cell")


def test_gate_energy_is_c_vdd_squared_on_a_stand_in(tmp_path):
    # The stand-in's Y rises four times in the eight measured cycles and A and
    # B twice each, and every rise takes C x VDD^2 from its supply. The
    # drivers' own capacitances and the load inverters' inputs can only add,
    # about 3 %, so leaving out the drivers or a factor of 2 fails.
    corner = spice.corner(LIMITS, CORNER)
    found = gate_bench("xor_standin", STAND_IN, tmp_path)["energy"]
    expected = (4 * 200e-15 + 2 * 25e-15 + 2 * 25e-15) * corner.vdd ** 2 / 8
    assert expected <= found <= 1.04 * expected, \
        f"{found / 1e-15:.2f} fJ per output edge, against {expected / 1e-15:.2f} fJ by hand"


def test_gate_delay_against_a_second_simulation(kit_gate, tmp_path):
    # A plain deck drives A of the kit xor through the same inverter from one
    # ramp up and one down, with B tied high, and must show the same two
    # delays. They differ by more than the tolerance, so a swapped edge fails.
    corner = spice.corner(LIMITS, CORNER)
    vdd = corner.vdd
    full = 50e-12 / 0.6
    ramp = [(0.0, vdd), (1e-9, vdd), (1e-9 + full, 0.0), (2e-9, 0.0), (2e-9 + full, vdd)]
    nets = {"A": "a", "B": "vdd", "X": "y", "VDD": "vdd", "VSS": "0"}
    ports = spice.subcircuit_ports(KIT_GATE, "sg13g2_xor2_1")
    body = [f"vdd vdd 0 {vdd:g}", f"vramp ramp 0 {spice.pwl(ramp)}",
            f"xdriver ramp a vdd 0 study_inverter size={study.DATA_DRIVER}",
            "xcell " + " ".join(nets[p] for p in ports) + " sg13g2_xor2_1"]
    body += [f"xload{k} y load{k} vdd 0 study_inverter size=1" for k in range(study.LOAD_INVERTERS)]
    body += [f".meas tran fall trig v(a) val={vdd / 2:g} rise=1 targ v(y) val={vdd / 2:g} fall=1",
             f".meas tran rise trig v(a) val={vdd / 2:g} fall=1 targ v(y) val={vdd / 2:g} rise=1"]
    text = study.deck("sg13g2_xor2_1 driven through an inverter into the study load", spice.header(corner),
                      KIT_GATE, body, f".tran 1p 3n 0 {study.STEP}")
    values = spice.run(spice.Job(text, tmp_path / "plain", ["rise", "fall"]))
    for edge, arc in (("fall", "a_rise_b1"), ("rise", "a_fall_b1")):
        measured = kit_gate[f"delay_{arc}"]
        assert values[edge] == pytest.approx(measured, rel=0.03), \
            f"A to Y {edge} is {measured:.4g} s on the bench and {values[edge]:.4g} s in the plain deck"
    assert abs(kit_gate["delay_a_rise_b1"] / kit_gate["delay_a_fall_b1"] - 1) > 0.15
