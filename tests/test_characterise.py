import itertools
from pathlib import Path

import pytest

from ogee import characterise, liberty, spice
from ogee.characterise import CONSTRAINT_SLEWS, LOADS, FlipFlop, Timeline
from ogee.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = spice.Corner("typ_1p20V_27C", "tt", 1.2, 27.0)
PORTS = ["D", "CLK", "Q", "VDD", "VSS"]
CELL = FlipFlop("dff_tgms_x1")


def test_ramp_is_the_full_swing_of_a_20_to_80_slew():
    assert characterise.ramp(0.06) == pytest.approx(1e-10)


def test_timeline_places_edges_in_their_windows():
    line = Timeline(1.2, 0.1e-9, {"CLK": 0, "D": 1})
    first = line.add("CLK", 1, 1e-9)
    second = line.add("D", 0, 0.5e-9, 0.05e-9)
    assert first.time == pytest.approx(0.2e-9 + characterise.LEAD + 0.05e-9)
    assert second.start == pytest.approx(first.end)
    assert line.stop == pytest.approx(1.7e-9)
    assert line.source("D").startswith("pwl(0 1.2 ")
    assert line.source("D").endswith(" 0)")


def test_timeline_refuses_a_short_window_and_an_unknown_signal():
    line = Timeline(1.2, 0.1e-9, {"CLK": 0})
    with pytest.raises(SpiceError, match="shorter than its ramp"):
        line.add("CLK", 1, 0.1e-9)
    with pytest.raises(SpiceError, match="no initial level"):
        line.add("D", 1, 1e-9)


def test_settled_at_and_past_its_limit():
    characterise.settled(1.2 * 0.95 + 1e-9, 1, 1.2, "here")
    with pytest.raises(SpiceError, match="window is too short"):
        characterise.settled(1.2 * 0.95 - 1e-6, 1, 1.2, "here")
    with pytest.raises(SpiceError, match="window is too short"):
        characterise.settled(1.2 * 0.05 + 1e-6, 0, 1.2, "here")


def test_instance_needs_every_port():
    assert characterise.instance(0, "cell", ["A", "Y"], {"A": "a", "Y": "y"}) == "x0 a y cell"
    with pytest.raises(SpiceError, match="no net for port Y"):
        characterise.instance(0, "cell", ["A", "Y"], {"A": "a"})


def arc_values(plan, delay=200e-12, slew=50e-12, energy=10e-15, vdd=1.2):
    """What ngspice would print for a cell with the given delay, slew and energy at every load."""
    values = {}
    for k, load in enumerate(LOADS):
        for edge, event in plan.items():
            tag = f"{edge[0]}{k}"
            values[f"t{tag}"] = event.time + delay
            values[f"a{tag}"] = event.time + delay - slew / 2
            values[f"b{tag}"] = event.time + delay + slew / 2
            drawn = energy + (load * 1e-12 * vdd * vdd if edge == "rise" else 0)
            values[f"e{tag}"] = -drawn / vdd
            values[f"v{tag}"] = vdd if edge == "rise" else 0.0
    return values


def test_read_arcs(tmp_path):
    job, plan = characterise.arc_job(CELL, TYPICAL, tmp_path / "cell.spice", PORTS, 0.08, tmp_path)
    table = characterise.read_arcs(arc_values(plan), plan, TYPICAL, 0.0, "test")
    assert table["cell_rise"] == pytest.approx([0.2] * len(LOADS))
    assert table["fall_transition"] == pytest.approx([0.05] * len(LOADS))
    # the load's C V^2 is taken off a rising output only
    assert table["energy_rise"] == pytest.approx([0.01] * len(LOADS))
    assert table["energy_fall"] == pytest.approx([0.01] * len(LOADS))
    assert len(job.names) == 5 * 2 * len(LOADS)


def test_read_arcs_refuses_an_output_that_did_not_settle(tmp_path):
    _, plan = characterise.arc_job(CELL, TYPICAL, tmp_path / "cell.spice", PORTS, 0.08, tmp_path)
    values = arc_values(plan)
    values["vr3"] = 0.9
    with pytest.raises(SpiceError, match="load 0.01 pF, output rise"):
        characterise.read_arcs(values, plan, TYPICAL, 0.0, "test")


def test_read_arcs_refuses_a_negative_delay(tmp_path):
    _, plan = characterise.arc_job(CELL, TYPICAL, tmp_path / "cell.spice", PORTS, 0.08, tmp_path)
    with pytest.raises(SpiceError, match="not positive"):
        characterise.read_arcs(arc_values(plan, delay=-1e-12), plan, TYPICAL, 0.0, "test")


def test_read_leakage():
    values = {f"l{k}": -(k + 1) * 1e-10 for k in range(8)}
    values.update({f"v{k}": state[2] * 1.2 for k, state in enumerate(characterise.states())})
    found = characterise.read_leakage(values, TYPICAL, "test")
    assert found[(0, 0, 0)] == pytest.approx(1.2e-10)
    values["l3"] = 1e-10
    with pytest.raises(SpiceError, match="draws"):
        characterise.read_leakage(values, TYPICAL, "test")


@pytest.mark.parametrize("small, large", [(1.0, 2.0), (2.0, 1.0)])
def test_capacitance_takes_the_larger_state_in_either_order(small, large):
    charge = {"clock_rise_q0": small, "clock_rise_q1": large, "clock_fall_q0": large, "clock_fall_q1": small,
              "data_rise_clock0": small, "data_rise_clock1": large, "data_fall_clock0": large,
              "data_fall_clock1": small}
    found = characterise.capacitances(CELL, charge)
    assert found == {"CLK": {"rise": 2.0, "fall": 2.0}, "D": {"rise": 2.0, "fall": 2.0}}


@pytest.mark.parametrize("zero, one", [(0.1, 0.2), (0.2, 0.1)])
def test_pulse_width_takes_the_larger_value_in_either_order(zero, one):
    bounds = {(phase, level, slew): (zero if level == 0 else one) + slew
              for phase in ("high", "low") for level in (0, 1) for slew in CONSTRAINT_SLEWS}
    found = characterise.pulse_widths(bounds)
    assert found["high"] == pytest.approx([0.2 + s for s in CONSTRAINT_SLEWS])
    assert found["low"] == pytest.approx([0.2 + s for s in CONSTRAINT_SLEWS])


@pytest.mark.parametrize("data, clock", list(itertools.product(CONSTRAINT_SLEWS, repeat=2)))
def test_searches_keep_their_edges_in_order_across_the_bracket(data, clock):
    data_full, clock_full = characterise.ramp(data), characterise.ramp(clock)
    searches = [characterise.setup_search(1.2, data_full, clock_full, level) for level in (0, 1)]
    searches += [characterise.hold_search(1.2, data_full, clock_full, level) for level in (0, 1)]
    searches += [characterise.pulse_search(1.2, clock_full, level, phase)
                 for level in (0, 1) for phase in ("high", "low")]
    for search in searches:
        assert search.low < search.high
        for trial in (search.low, search.high):
            spice.pwl(search.clock, trial)
            spice.pwl(search.data, trial)
        assert search.stop > search.after


def test_setup_bracket_puts_the_data_after_the_clock_at_its_low_end():
    search = characterise.setup_search(1.2, characterise.ramp(0.08), characterise.ramp(0.08), 1)
    clock_edge = float(search.origin)
    data_edge = search.data[1][0].at(search.low) + characterise.ramp(0.08) / 2
    assert data_edge > clock_edge + characterise.ramp(0.08) / 2


def test_constraint_job_moves_only_the_searched_source(tmp_path):
    search = characterise.setup_search(1.2, characterise.ramp(0.08), characterise.ramp(0.08), 1)
    job = characterise.constraint_job(CELL, TYPICAL, tmp_path / "cell.spice", PORTS, search, "setup", tmp_path)
    assert "alter @vd[pwl]" in job.deck
    assert "alter @vclk[pwl]" not in job.deck
    assert job.may_fail == ("tq",)


@pytest.mark.parametrize("text, says", [
    ("include = 'signoff/central.limits.toml'\n", "lists no cells"),
    ("[library]\ncells = ['dff_tgms_x1']\n", "includes no limits"),
    ("[library\n", "not TOML"),
])
def test_configuration_refused(tmp_path, text, says):
    (tmp_path / "signoff").mkdir()
    path = tmp_path / "signoff" / "case.toml"
    path.write_text(text)
    with pytest.raises(SpiceError, match=says):
        characterise.configuration(path)


def test_configuration_of_the_central_stage():
    cells, corners = characterise.configuration(ROOT / "signoff" / "central.toml")
    assert "dff_tgms_x1" in cells
    assert [c.name for c in corners] == ["typ_1p20V_27C", "slow_1p08V_125C"]


def test_area_from_lef(tmp_path):
    path = tmp_path / "cell.lef"
    path.write_text("MACRO other\n  SIZE 1 BY 3.78 ;\nEND other\nMACRO cell\n  CLASS CORE ;\n  SIZE 15.84 BY 3.78 ;\n")
    assert characterise.area(path, "cell") == pytest.approx(59.8752)
    path.write_text("MACRO cell\n  CLASS CORE ;\nEND cell\n")
    with pytest.raises(SpiceError, match="no SIZE"):
        characterise.area(path, "cell")
    with pytest.raises(SpiceError, match="does not exist"):
        characterise.area(tmp_path / "none.lef", "cell")


def result(dont_use=False):
    cell = FlipFlop("dff_case_x1", dont_use=dont_use)
    found = characterise.Result(cell, TYPICAL, 10.0)
    grid = [[0.1] * len(LOADS) for _ in characterise.SLEWS]
    for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "energy_rise", "energy_fall"):
        found.tables[key] = grid
    line = [0.01] * len(characterise.SLEWS)
    found.clock_power = {"rise": line, "fall": line}
    found.data_power = {0: {"rise": line, "fall": line}, 1: {"rise": line, "fall": line}}
    found.capacitance = {"CLK": {"rise": 0.002, "fall": 0.003}, "D": {"rise": 0.001, "fall": 0.001}}
    square = [[0.05] * 3 for _ in range(3)]
    found.setup = {"rise": square, "fall": square}
    found.hold = {"rise": square, "fall": square}
    found.pulse = {"high": [0.1] * 3, "low": [0.1] * 3}
    found.leakage = {state: 100.0 + k for k, state in enumerate(characterise.states())}
    return found


@pytest.mark.parametrize("dont_use", [False, True])
def test_library_reads_back(dont_use):
    text = characterise.library("ogee_case_typ", TYPICAL, [result(dont_use)])
    library = liberty.parse(text)
    cell = library.one("cell", "dff_case_x1")
    assert ("dont_use" in cell.attributes) == dont_use
    assert cell.get("area") == "10"
    assert cell.get("cell_leakage_power") == "103.5"
    clock = cell.one("pin", "CLK")
    assert clock.get("capacitance") == "0.0025"
    kinds = sorted(t.get("timing_type") for pin in cell.find("pin") for t in pin.find("timing"))
    assert kinds == ["hold_rising", "min_pulse_width", "rising_edge", "setup_rising"]
    assert library.one("operating_conditions").get("temperature") == "27"


MISS = "miss:characterise:time_step"


def listed(row):
    pending = (ROOT / "signoff" / "pending").read_text().splitlines()
    return any(line.split()[:1] == [row] for line in pending)


@pytest.mark.xfail(listed(MISS), strict=True, reason=f"a listed miss, {MISS} in signoff/pending")
def test_hold_at_the_characteriser_step_against_2_ps(tmp_path):
    # the hold of a rising D at the slowest slews, the table's point that the step moves most
    netlist = ROOT / "build" / "extracted" / "dff_tgms_x1.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make, which extracts it"
    ports = spice.subcircuit_ports(netlist, "dff_tgms_x1")
    search = characterise.hold_search(1.2, characterise.ramp(0.64), characterise.ramp(0.64), 1)
    found = {}
    for step in (characterise.TMAX, "2p"):
        job = characterise.constraint_job(CELL, TYPICAL, netlist, ports, search, f"hold at {step}", tmp_path / step,
                                          step)
        found[step] = spice.boundary(spice.run(job), step, search.floor)
    assert abs(found[characterise.TMAX] - found["2p"]) <= characterise.TOLERANCE, found
