import itertools
import re
from pathlib import Path

import pytest

from ogee import characterise, divider, flip_flop, gate, latch_select, liberty, registry, spice
from ogee.characterise import CONSTRAINT_SLEWS, LOADS, Timeline
from ogee.divider import Divider
from ogee.flip_flop import FlipFlop
from ogee.spice import SpiceError
from conftest import listed

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = spice.Corner("typ_1p20V_27C", "tt", 1.2, 27.0)
SLOW = spice.Corner("slow_1p08V_125C", "ss", 1.08, 125.0)
PORTS = ["D", "CLK", "Q", "VDD", "VSS"]
CELL = FlipFlop("dff_tgms_x1")
NS = characterise.NS


def test_ramp_is_the_full_swing_of_a_20_to_80_slew():
    assert characterise.ramp(0.06) == pytest.approx(1e-10)


@pytest.mark.parametrize("path", sorted((ROOT / "lib").glob("*.lib")), ids=lambda p: p.name)
def test_load_index_rises_and_is_that_of_the_committed_library(path):
    assert all(later > earlier for earlier, later in zip(LOADS, LOADS[1:]))
    library = liberty.read(path)
    for group, name in (("lu_table_template", "delay_7x7"), ("power_lut_template", "energy_7x7")):
        assert library.one(group, name).numbers("index_2") == [list(LOADS)]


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
    job, plan = flip_flop.arc_job(CELL, TYPICAL, tmp_path / "cell.spice", PORTS, 0.08, tmp_path)
    table = flip_flop.read_arcs(arc_values(plan), plan, TYPICAL, 0.0, "test")
    assert table["cell_rise"] == pytest.approx([0.2] * len(LOADS))
    assert table["fall_transition"] == pytest.approx([0.05] * len(LOADS))
    # the load's C V^2 is taken off a rising output only
    assert table["energy_rise"] == pytest.approx([0.01] * len(LOADS))
    assert table["energy_fall"] == pytest.approx([0.01] * len(LOADS))
    assert len(job.names) == 5 * 2 * len(LOADS)


def test_read_arcs_refuses_an_output_that_did_not_settle(tmp_path):
    _, plan = flip_flop.arc_job(CELL, TYPICAL, tmp_path / "cell.spice", PORTS, 0.08, tmp_path)
    values = arc_values(plan)
    values["vr3"] = 0.9
    with pytest.raises(SpiceError, match="load 0.01 pF, output rise"):
        flip_flop.read_arcs(values, plan, TYPICAL, 0.0, "test")


def test_read_arcs_refuses_a_negative_delay(tmp_path):
    _, plan = flip_flop.arc_job(CELL, TYPICAL, tmp_path / "cell.spice", PORTS, 0.08, tmp_path)
    with pytest.raises(SpiceError, match="not positive"):
        flip_flop.read_arcs(arc_values(plan, delay=-1e-12), plan, TYPICAL, 0.0, "test")


def test_pin_deck_integrates_the_current_of_the_pin_that_moves(tmp_path):
    job, plan = flip_flop.pin_job(CELL, TYPICAL, tmp_path / "cell.spice", PORTS, 0.08, tmp_path)
    lines = job.deck.splitlines()
    instance = next(line.split() for line in lines if line.startswith("x0 "))
    pins = dict(zip(instance[1:-1], PORTS))
    nets = {words[0]: words[1] for words in (line.split() for line in lines) if words[2:3] == ["0"]}
    for tag, (event, _) in plan.items():
        source = re.search(rf"(?m)^\.meas tran c_{tag} integ i\((\w+)\)", job.deck).group(1)
        assert pins[nets[source]] == event.signal, f"{tag} integrates the current of {source}"
    assert {event.signal for event, _ in plan.values()} == {"CLK", "D"}


def test_read_leakage():
    values = {f"l{k}": -(k + 1) * 1e-10 for k in range(8)}
    values.update({f"v{k}": state[2] * 1.2 for k, state in enumerate(flip_flop.states())})
    found = flip_flop.read_leakage(values, TYPICAL, "test")
    assert found[(0, 0, 0)] == pytest.approx(1.2e-10)
    values["l3"] = 1e-10
    with pytest.raises(SpiceError, match="draws"):
        flip_flop.read_leakage(values, TYPICAL, "test")


@pytest.mark.parametrize("small, large", [(1.0, 2.0), (2.0, 1.0)])
def test_capacitance_takes_the_larger_state_in_either_order(small, large):
    charge = {"clock_rise_q0": small, "clock_rise_q1": large, "clock_fall_q0": large, "clock_fall_q1": small,
              "data_rise_clock0": small, "data_rise_clock1": large, "data_fall_clock0": large,
              "data_fall_clock1": small}
    found = flip_flop.capacitances(CELL, charge)
    assert found == {"CLK": {"rise": 2.0, "fall": 2.0}, "D": {"rise": 2.0, "fall": 2.0}}


@pytest.mark.parametrize("zero, one", [(0.1, 0.2), (0.2, 0.1)])
def test_pulse_width_takes_the_larger_value_in_either_order(zero, one):
    bounds = {(phase, level, slew): (zero if level == 0 else one) + slew
              for phase in ("high", "low") for level in (0, 1) for slew in CONSTRAINT_SLEWS}
    found = flip_flop.pulse_widths(bounds)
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


def test_opening_leaves_the_data_free_where_its_falling_edge_ends():
    clock, free = characterise.opening(1.2)
    (start, high), (end, low) = clock[-2:]
    assert (high, low) == (1.2, 0)
    assert (end - start) / NS == pytest.approx(characterise.ramp(characterise.SLEWS[0]) / NS)
    assert free / NS == pytest.approx(end / NS)


@pytest.mark.parametrize("data, clock", list(itertools.product(CONSTRAINT_SLEWS, repeat=2)))
@pytest.mark.parametrize("level", [0, 1])
def test_hold_search_moves_the_data_first_once_the_opening_has_ended(data, clock, level):
    _, free = characterise.opening(1.2)
    search = characterise.hold_search(1.2, characterise.ramp(data), characterise.ramp(clock), level)
    times = [t.at(search.low) if isinstance(t, spice.Moving) else t for t, _ in search.data]
    first = next(k for k in range(1, len(search.data)) if search.data[k][1] != search.data[k - 1][1])
    assert times[first - 1] >= free + characterise.MARGIN - 1e-15


def half_crossings(points, trial, vdd):
    """Each time at which a PWL at a trial value crosses half the supply, with the length of that ramp."""
    times = [t.at(trial) if isinstance(t, spice.Moving) else t for t, _ in points]
    levels = [v for _, v in points]
    found = []
    for k in range(1, len(points)):
        if (levels[k - 1] - vdd / 2) * (levels[k] - vdd / 2) < 0:
            share = (vdd / 2 - levels[k - 1]) / (levels[k] - levels[k - 1])
            found.append((times[k - 1] + share * (times[k] - times[k - 1]), times[k] - times[k - 1]))
    return found


@pytest.mark.parametrize("slew, level, phase", list(itertools.product(CONSTRAINT_SLEWS, (0, 1), ("high", "low"))))
def test_pulse_search_moves_a_whole_clock_edge_by_the_width(slew, level, phase):
    full = characterise.ramp(slew)
    search = characterise.pulse_search(1.2, full, level, phase)
    assert search.clock[-1][1] == (1.2 if phase == "low" else 0)
    for trial in (search.low, (search.low + search.high) / 2, search.high):
        *_, (start, leading), (end, trailing) = half_crossings(search.clock, trial, 1.2)
        assert (end - start) / NS == pytest.approx(trial / NS)
        assert (leading / NS, trailing / NS) == pytest.approx((full / NS, full / NS))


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


def test_a_deck_reads_the_model_files_of_every_netlist_it_includes(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt cell A Y VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u\n.ends\n")
    other = tmp_path / "other.spice"
    other.write_text(".subckt other A Y VDD VSS\nX0 Y A VDD VDD sg13_hv_pmos w=0.84u l=0.45u\n.ends\n")
    alone = characterise.deck("one netlist", TYPICAL, cell, [], ".op")
    both = characterise.deck("two netlists", TYPICAL, cell, [], ".op", others=[other])
    assert "cornerMOSlv.lib" in alone and "cornerMOShv.lib" not in alone
    assert "cornerMOSlv.lib" in both and "cornerMOShv.lib" in both
    assert f".include {other.resolve()}" in both
    # a netlist not written yet leaves every model file in
    assert "cornerHBT.lib" in characterise.deck("missing", TYPICAL, cell, [], ".op", others=[tmp_path / "none.spice"])


def test_the_driver_gives_each_cell_its_own_outputs(tmp_path, monkeypatch):
    # three jobs for the first cell and two for the second, and each run's output named after its job
    sizes = {"first_x1": 3, "second_x1": 2}
    monkeypatch.setattr(registry, "CELLS", {name: FlipFlop(name) for name in sizes})
    monkeypatch.setattr(characterise, "configuration", lambda path: (list(sizes), [TYPICAL]))
    monkeypatch.setattr(characterise, "plan_cell", lambda cell, corner, netlist, folder, step: [
        ("kind", None, f"{cell.name} job {k}") for k in range(sizes[cell.name])])
    monkeypatch.setattr(spice, "run_all", lambda jobs, **options: [f"output of {job}" for job in jobs])
    started, collected = {}, {}

    def operating_plan(cell, corner, netlist, folder, first):
        started[cell.name] = first
        return f"{cell.name} operating point"

    def collect(cell, corner, area, jobs, outputs, operating):
        collected[cell.name] = (list(outputs), operating)

    monkeypatch.setattr(characterise, "operating_plan", operating_plan)
    monkeypatch.setattr(characterise, "collect", collect)
    monkeypatch.setattr(characterise, "area", lambda lef, cell: 1.0)
    monkeypatch.setattr(characterise, "library", lambda name, corner, results: "")
    characterise.characterise("case.toml", tmp_path, tmp_path / "lib", "case")
    assert started == {name: f"output of {name} job 0" for name in sizes}
    assert collected == {name: ([f"output of {name} job {k}" for k in range(size)], f"output of {name} operating point")
                         for name, size in sizes.items()}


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
    found.leakage = {state: 100.0 + k for k, state in enumerate(flip_flop.states())}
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


# divider

DIVIDER = Divider("div2")
DIVIDER_PORTS = ["CLK", "Q", "QB", "VDD", "VSS"]


def schematic(tmp_path, name):
    """A cell's CDL with each MOS line as an instance of the kit's subcircuit, which ngspice can run."""
    lines = [("X" + line) if line.startswith("M") else line
             for line in (ROOT / "cells" / f"{name}.cdl").read_text().splitlines()]
    path = tmp_path / f"{name}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def divider_arc_values(plan, delay=200e-12, slew=50e-12, energy=20e-15, clock_fall=5e-15, charge=3e-15, vdd=1.2):
    """What ngspice would print for a divider with the given figures at every load."""
    values = {}
    for k, load in enumerate(LOADS):
        for tag, event in plan.items():
            state = tag in ("rise", "clock_fall_q1")
            values[f"v{tag}_q{k}"] = vdd * state
            values[f"v{tag}_qb{k}"] = vdd * (not state)
            if tag in ("rise", "fall"):
                values[f"e{tag}{k}"] = -(energy + load * 1e-12 * vdd * vdd) / vdd
                for output in ("q", "qb"):
                    name = f"{output}{tag[0]}{k}"
                    values[f"t{name}"] = event.time + delay
                    values[f"a{name}"] = event.time + delay - slew / 2
                    values[f"b{name}"] = event.time + delay + slew / 2
            elif k == 0:
                values[f"e_{tag}"] = -clock_fall / vdd
            if k == 0:
                values[f"c_{tag}"] = -charge if tag in ("rise", "fall") else charge
    return values


def divider_arcs(tmp_path, slew=0.08):
    return divider.divider_arc_job(DIVIDER, TYPICAL, tmp_path / "div2.spice", DIVIDER_PORTS, slew, tmp_path)


def test_divider_arc_job_prints_what_its_reader_takes(tmp_path):
    job, plan = divider_arcs(tmp_path)
    assert sorted(n.lower() for n in job.names) == sorted(divider_arc_values(plan))
    assert len(job.names) == len(set(job.names))
    for k in range(len(LOADS)):
        assert f".ic v(x{k}.qn)=1.2\n" in job.deck
    assert "uic" not in job.deck


def crossings(deck):
    """The level and sense of each `when` measure of a deck, by name."""
    return {name: (float(level), edge)
            for name, level, edge in re.findall(r"(?m)^\.?meas tran (\w+) when v\(\w+\)=(\S+) (rise|fall)=1", deck)}


def test_divider_slews_run_between_the_kits_thresholds(tmp_path):
    # the kit's Liberty, like ours, takes slews from 20 % to 80 % of the supply
    job, plan = divider.divider_arc_job(DIVIDER, SLOW, tmp_path / "div2.spice", DIVIDER_PORTS, 0.08, tmp_path)
    found = crossings(job.deck)
    for k in range(len(LOADS)):
        for name in (f"{output}{tag[0]}{k}" for output in ("q", "qb") for tag in ("rise", "fall")):
            (first, edge), (last, same) = found[f"a{name}"], found[f"b{name}"]
            assert edge == same
            shares = (0.2, 0.8) if edge == "rise" else (0.8, 0.2)
            assert (first, last) == pytest.approx(tuple(share * SLOW.vdd for share in shares)), name


def test_read_divider_arcs(tmp_path):
    _, plan = divider_arcs(tmp_path)
    found = divider.read_divider_arcs(divider_arc_values(plan), plan, DIVIDER, TYPICAL, 0.0, "test")
    for pin in ("Q", "QB"):
        assert found["tables"][pin]["cell_rise"] == pytest.approx([0.2] * len(LOADS))
        assert found["tables"][pin]["fall_transition"] == pytest.approx([0.05] * len(LOADS))
    # one output rises at each edge, and its load's C V^2 is taken off
    assert found["energy"]["rise"] == pytest.approx([0.02] * len(LOADS))
    assert found["energy"]["fall"] == pytest.approx([0.02] * len(LOADS))
    assert found["clock_fall"] == pytest.approx(0.005)
    assert found["charge"]["clock_rise_q1"] == pytest.approx(0.0025)


@pytest.mark.parametrize("past", [False, True])
def test_read_divider_arcs_at_and_past_the_settled_limit(tmp_path, past):
    _, plan = divider_arcs(tmp_path)
    values = divider_arc_values(plan)
    # QB of the heaviest copy after the clock falls in state 1
    values["vclock_fall_q1_qb6"] = 1.2 * characterise.SETTLED + (1e-6 if past else -1e-9)
    if past:
        with pytest.raises(SpiceError, match="load 0.1 pF, QB after clock_fall_q1"):
            divider.read_divider_arcs(values, plan, DIVIDER, TYPICAL, 0.0, "test")
    else:
        divider.read_divider_arcs(values, plan, DIVIDER, TYPICAL, 0.0, "test")


@pytest.mark.parametrize("figures, passes", [
    ({"delay": 1e-15}, True), ({"delay": -1e-15}, False), ({"slew": 1e-15}, True), ({"slew": -1e-15}, False),
])
def test_read_divider_arcs_refuses_a_delay_or_slew_that_is_not_positive(tmp_path, figures, passes):
    _, plan = divider_arcs(tmp_path)
    values = divider_arc_values(plan, **figures)
    if passes:
        divider.read_divider_arcs(values, plan, DIVIDER, TYPICAL, 0.0, "test")
    else:
        with pytest.raises(SpiceError, match="load 0.001 pF, Q rise: .* not positive"):
            divider.read_divider_arcs(values, plan, DIVIDER, TYPICAL, 0.0, "test")


@pytest.mark.parametrize("edit, says", [
    (lambda lines: lines[:-1], "no value printed for"),
    (lambda lines: lines[:3] + [lines[3].split("=")[0] + "= 1.2e-0x"] + lines[4:], "not a number"),
    (lambda lines: [], "no value printed for"),
])
def test_divider_run_with_missing_or_garbled_output_fails(tmp_path, edit, says, fake_ngspice):
    job, plan = divider_arcs(tmp_path / "run")
    lines = [f"{name} = {value:.6e}" for name, value in divider_arc_values(plan).items()]
    fake_ngspice("\n".join(edit(lines)) + "\n")
    with pytest.raises(SpiceError, match=says):
        spice.run(job)


def test_read_divider_leakage():
    values = {f"l{k}": -(k + 1) * 1e-10 for k in range(4)}
    for k, (clock, state) in enumerate(divider.divider_states()):
        values[f"v{k}"], values[f"w{k}"] = 1.2 * state, 1.2 * (1 - state)
    found = divider.read_divider_leakage(values, TYPICAL, "test")
    assert found[(1, 1)] == pytest.approx(4.8e-10)
    values["w2"] = 1.2 * 0.95 - 1e-6
    with pytest.raises(SpiceError, match=r"state \(1, 0\), QB"):
        divider.read_divider_leakage(values, TYPICAL, "test")
    values["w2"] = 1.2
    values["l1"] = 0.0
    with pytest.raises(SpiceError, match=r"state \(0, 1\) draws"):
        divider.read_divider_leakage(values, TYPICAL, "test")
    assert divider.read_divider_leakage(values, TYPICAL, "test", dynamic=True)[(0, 1)] == 0.0


@pytest.mark.parametrize("dynamic", [False, True])
@pytest.mark.parametrize("returned, passes", [(0.999e-9, True), (1.001e-9, False)])
def test_supply_powers_at_and_past_the_mean(dynamic, returned, passes):
    # three states draw 1 nA together, and the fourth returns just less or just more
    currents = {"a": -1e-9 / 3, "b": -1e-9 / 3, "c": -1e-9 / 3, "d": returned}
    if passes and dynamic:
        found = characterise.supply_powers(currents, 1.2, dynamic, "test")
        assert found["d"] == pytest.approx(-1.2 * returned)
    else:
        with pytest.raises(SpiceError, match="state d draws" if not dynamic else "on the mean"):
            characterise.supply_powers(currents, 1.2, dynamic, "test")


@pytest.mark.parametrize("small, large", [(1.0, 2.0), (2.0, 1.0)])
def test_divider_capacitance_takes_the_larger_state_in_either_order(small, large):
    charge = {"clock_rise_q0": small, "clock_rise_q1": large, "clock_fall_q0": large, "clock_fall_q1": small}
    assert divider.divider_capacitance(DIVIDER, charge) == {"CLK": {"rise": 2.0, "fall": 2.0}}


def rises_before(points, time):
    """Rising ramps of a PWL that end by the given time, at a trial of 0."""
    ends = [t.at(0.0) if isinstance(t, spice.Moving) else t for t, _ in points]
    return sum(1 for k in range(1, len(points)) if points[k][1] > points[k - 1][1] and ends[k] <= time)


@pytest.mark.parametrize("slew, phase", list(itertools.product(CONSTRAINT_SLEWS, ("high", "low"))))
def test_toggle_searches_lead_each_copy_to_its_state(slew, phase):
    search = divider.toggle_search(1.2, characterise.ramp(slew), phase)
    assert search.low < search.high
    assert search.stop > search.after
    for start, points in search.clocks.items():
        for trial in (search.low, search.high):
            spice.pwl(points, trial)
        # a copy starts in state 0, and each rising edge before the measured one toggles it
        assert rises_before(points, search.after) % 2 == start
        assert points[-1][1] == (1.2 if phase == "low" else 0)


def falls_before(points, time):
    ends = [t.at(0.0) if isinstance(t, spice.Moving) else t for t, _ in points]
    return sum(1 for k in range(1, len(points)) if points[k][1] < points[k - 1][1] and ends[k] <= time)


@pytest.mark.parametrize("phase", ["high", "low"])
def test_toggle_searches_run_both_copies_two_full_cycles_first(phase):
    search = divider.toggle_search(1.2, characterise.ramp(0.08), phase)
    for points in search.clocks.values():
        assert rises_before(points, search.after) >= 2 and falls_before(points, search.after) >= 2


def test_divider_arcs_measure_after_two_full_cycles(tmp_path):
    job, plan = divider_arcs(tmp_path)
    clock = [float(v) for v in re.search(r"vclk0 clk0 0 pwl\(([^)]*)\)", job.deck).group(1).split()]
    points = list(zip(clock[0::2], clock[1::2]))
    assert rises_before(points, plan["rise"].start) == 2 and falls_before(points, plan["rise"].start) == 2


def test_toggle_job_starts_both_copies_in_state_0_and_moves_both_clocks(tmp_path):
    search = divider.toggle_search(1.2, characterise.ramp(0.08), "low")
    job = divider.toggle_job(DIVIDER, TYPICAL, tmp_path / "div2.spice", DIVIDER_PORTS, search, "toggle", tmp_path)
    assert ".ic v(x0.qn)=1.2\n" in job.deck and ".ic v(x1.qn)=1.2\n" in job.deck
    assert "alter @vclk0[pwl]" in job.deck and "alter @vclk1[pwl]" in job.deck
    assert job.may_fail == ("tq0", "tq1")


@pytest.mark.parametrize("phase", ["high", "low"])
def test_toggle_deck_judges_the_outputs_at_half_the_supply(tmp_path, phase):
    search = divider.toggle_search(SLOW.vdd, characterise.ramp(0.08), phase)
    job = divider.toggle_job(DIVIDER, SLOW, tmp_path / "div2.spice", DIVIDER_PORTS, search, "toggle", tmp_path)
    levels = {name: level for name, (level, _) in crossings(job.deck).items()}
    levels.update((name, float(level))
                  for name, level in re.findall(r"\((q?b?[01](?:start|end)) (?:gt|lt) (\S+?)\)", job.deck))
    assert sorted(levels) == sorted(["tq0", "tq1"] + [f"{output}{start}{moment}" for output in ("q", "qb")
                                                      for start in (0, 1) for moment in ("start", "end")])
    assert list(levels.values()) == pytest.approx([SLOW.vdd / 2] * len(levels))


DEVICE = "X1 qn CLK VSS VSS sg13_lv_nmos w=1u l=0.13u\n"


@pytest.mark.parametrize("inside, outside, passes", [
    (DEVICE, "", True),
    ("X1 qm CLK VSS VSS sg13_lv_nmos\n+ w=1u l=0.13u\nRqn qm qn 10\n", "", True),
    ("", DEVICE, False),
    ("* " + DEVICE, "", False),
    ("", "", False),
])
def test_state_net_must_be_inside_the_divider(tmp_path, inside, outside, passes):
    path = tmp_path / "div2.spice"
    path.write_text(f".subckt other A\n{outside}.ends\n.subckt div2 CLK Q QB VDD VSS\n"
                    f"X0 qm CLK VSS VSS sg13_lv_nmos w=1u l=0.13u\n{inside}.ends\n")
    if passes:
        divider.state_check(DIVIDER, path)
    else:
        with pytest.raises(SpiceError, match="has no net qn"):
            divider.state_check(DIVIDER, path)


def divider_outputs(jobs, energy=20e-15):
    """What the runs of a divider would print, with the stated edge energy."""
    outputs = []
    for kind, info, _ in jobs:
        if kind == "leakage":
            values = {f"l{k}": -1e-10 for k in range(4)}
            for k, (clock, state) in enumerate(divider.divider_states()):
                values[f"v{k}"], values[f"w{k}"] = 1.2 * state, 1.2 * (1 - state)
        elif kind == "arcs":
            values = divider_arc_values(info[1], energy=energy)
        else:
            values = {"ogee_reference": 2e-10, "ogee_high_passes": 1, "ogee_all_pass": 0, "ogee_boundary": 1.5e-10}
        outputs.append(values)
    return outputs


def test_divider_energy_is_shared_between_its_outputs(tmp_path):
    netlist = tmp_path / "div2.spice"
    netlist.write_text(".subckt div2 CLK Q QB VDD VSS\nX0 qn CLK VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    jobs = characterise.plan_cell(DIVIDER, TYPICAL, netlist, tmp_path / "runs")
    assert [kind for kind, _, _ in jobs].count("pulse") == 2 * len(CONSTRAINT_SLEWS)
    operating = {**{f"p{k}": 1e-10 for k in range(4)},
                 **{f"r{k}_{pin}": 0.6 for k in range(4) for pin in ("q", "qb")}}
    found = characterise.collect(DIVIDER, TYPICAL, 10.0, jobs, divider_outputs(jobs), operating)
    # 20 fJ an edge, less 0.1 nA of leakage at 1.2 V over its window
    plan = next(info[1] for kind, info, _ in jobs if kind == "arcs")
    half = {edge: (20e-15 - 1.2e-10 * (plan[edge].end - plan[edge].start)) / 2 / 1e-12 for edge in ("rise", "fall")}
    assert found.tables["Q"]["energy_rise"][3] == pytest.approx([half["rise"]] * len(LOADS))
    assert found.tables["QB"]["energy_fall"][3] == pytest.approx([half["rise"]] * len(LOADS))
    assert found.tables["QB"]["energy_rise"][3] == pytest.approx([half["fall"]] * len(LOADS))
    assert found.clock_power["rise"] == [0.0] * len(characterise.SLEWS)
    assert found.pulse == {"high": [0.15] * 3, "low": [0.15] * 3}


def divider_result(dont_use=True):
    found = characterise.Result(Divider("div2", dont_use=dont_use), TYPICAL, 34.0)
    grid = [[0.1] * len(LOADS) for _ in characterise.SLEWS]
    for pin in ("Q", "QB"):
        found.tables[pin] = {key: grid for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                                                   "energy_rise", "energy_fall")}
    line = [0.01] * len(characterise.SLEWS)
    found.clock_power = {"rise": [0.0] * len(line), "fall": line}
    found.capacitance = {"CLK": {"rise": 0.002, "fall": 0.003}}
    found.pulse = {"high": [0.1] * 3, "low": [0.1] * 3}
    found.leakage = {state: 100.0 + k for k, state in enumerate(divider.divider_states())}
    return found


def test_divider_library_reads_back():
    library = liberty.parse(characterise.library("ogee_case_typ", TYPICAL, [result(), divider_result()]))
    cell = library.one("cell", "div2")
    assert cell.get("dont_use") == "true"
    assert cell.get("cell_leakage_power") == "101.5"
    assert [g.get("when") for g in cell.find("leakage_power")] == ["!CLK&!Q", "!CLK&Q", "CLK&!Q", "CLK&Q"]
    storage = cell.one("ff")
    assert (storage.name, storage.get("clocked_on"), storage.get("next_state")) == ("IQ, IQN", "CLK", "IQN")
    assert sorted(pin.name for pin in cell.find("pin")) == ["CLK", "Q", "QB"]
    assert cell.one("pin", "Q").get("function") == "IQ"
    assert cell.one("pin", "QB").get("function") == "IQN"
    for name in ("Q", "QB"):
        timing = cell.one("pin", name).one("timing")
        assert (timing.get("timing_type"), timing.get("timing_sense")) == ("rising_edge", "non_unate")
    assert cell.one("pin", "CLK").one("timing").get("timing_type") == "min_pulse_width"
    assert "dont_use" not in library.one("cell", "dff_case_x1").attributes


def test_divider_leakage_deck_starts_every_copy_in_state_0(tmp_path):
    # the schematic, so that the test needs no extraction
    netlist = schematic(tmp_path, "div2")
    ports = spice.subcircuit_ports(netlist, "div2")
    job = divider.divider_leakage_job(DIVIDER, TYPICAL, netlist, ports, tmp_path / "leakage")
    # qn before the first clock edge; without the .ic lines it starts halfway
    extra = [f".meas tran qn{k} find v(x{k}.qn) at=0.5n" for k in range(4)]
    job.deck = job.deck.replace("\n.end\n", "\n" + "\n".join(extra) + "\n.end\n")
    job.names += [f"qn{k}" for k in range(4)]
    values = spice.run(job)
    assert [values[f"qn{k}"] for k in range(4)] == pytest.approx([1.2] * 4, abs=0.05 * 1.2)
    found = divider.read_divider_leakage(values, TYPICAL, "div2 schematic")
    assert sorted(found) == divider.divider_states()


@pytest.mark.parametrize("swapped", [False, True])
def test_toggle_job_on_the_schematic(tmp_path, swapped):
    netlist = schematic(tmp_path, "div2")
    ports = spice.subcircuit_ports(netlist, "div2")
    search = divider.toggle_search(1.2, characterise.ramp(0.01), "high")
    if swapped:
        # each copy then enters the pulse in the other's state
        search.clocks = {0: search.clocks[1], 1: search.clocks[0]}
    job = divider.toggle_job(DIVIDER, TYPICAL, netlist, ports, search, "toggle", tmp_path / "run")
    if swapped:
        with pytest.raises(SpiceError, match="tq0 is not available"):
            spice.boundary(spice.run(job), "toggle", search.floor)
    else:
        found = spice.boundary(spice.run(job), "toggle", search.floor)
        assert search.floor < found < search.high



NETS = """.subckt cell A Y VDD VSS
X0 n1 A VSS VSS sg13_lv_nmos w=1u
+ l=0.13u
X1 Y n1 VDD VDD sg13_lv_pmos w=1u l=0.13u
R0 n1 n1__a 12.5
C0 n1__a VSS 1f
* X9 hidden A VSS VSS sg13_lv_nmos
.ends
"""


def test_internal_nets_are_the_nets_that_are_not_ports(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(NETS)
    assert characterise.internal_nets(path, "cell") == ["n1", "n1__a"]


@pytest.mark.parametrize("body, says", [
    ("M0 n1 A VSS VSS nmos\n", "whose nets are not read here"),
    ("X0 Y A VSS VSS sg13_lv_nmos w=1u\n", "no internal net"),
])
def test_internal_nets_refuse_what_they_cannot_read(tmp_path, body, says):
    path = tmp_path / "cell.spice"
    path.write_text(f".subckt cell A Y VDD VSS\n{body}.ends\n")
    with pytest.raises(SpiceError, match=says):
        characterise.internal_nets(path, "cell")


def test_operating_job_sets_every_net_and_holds_the_inputs(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(NETS.replace("A Y VDD VSS", "D CLK Q VDD VSS").replace(" A ", " D ").replace("X1 Y", "X1 Q"))
    copies = flip_flop.leakage_copies(CELL)[:2]
    values = {"o0_q": 0.01, "o1_q": 1.19, "n0_0": 1.2, "n0_1": 1.1, "n1_0": 0.0, "n1_1": 0.02}
    job = characterise.operating_job("cell", TYPICAL, path, PORTS, copies, values, tmp_path)
    assert ".nodeset v(x1.n1__a)=0.02" in job.deck and ".nodeset v(q0)=0.01" in job.deck
    assert "vc1 c1 0 0" in job.deck and "vd1 d1 0 0" in job.deck
    assert "\nop\n" in job.deck and job.names == ["p0", "r0_q", "p1", "r1_q"]


@pytest.mark.parametrize("dynamic, level, power, says", [
    (False, 0.05, 1e-10, None),
    (False, 0.07, 1e-10, "holds Q at 0.070 V"),
    (True, 0.6, 1e-10, None),
    (True, 0.0, 0.0, "takes 0 W"),
    (False, 0.0, -1e-12, "takes -1e-12 W"),
])
def test_operating_powers_at_and_past_their_limits(dynamic, level, power, says):
    copies = [characterise.Copy({"Q": "q0"}, {"CLK": 0}, {"Q": 0})]
    values = {"p0": power, "r0_q": level}
    if says is None:
        assert characterise.operating_powers(values, copies, 1.2, "test", dynamic) == [power]
    else:
        with pytest.raises(SpiceError, match=says):
            characterise.operating_powers(values, copies, 1.2, "test", dynamic)


@pytest.mark.parametrize("step, chosen", [("20p", "5p"), ("2p", "2p"), ("5p", "5p"), ("4.9p", "4.9p"), ("1n", "5p")])
def test_arcs_run_at_the_finer_step(step, chosen):
    assert characterise.finer(step) == chosen


@pytest.mark.parametrize("step", ["", "five", "5x", "-5p"])
def test_a_garbled_step_is_refused(step):
    with pytest.raises(SpiceError, match="not a number"):
        characterise.seconds(step)


# combinational cells

GATE = registry.CELLS["prbs_xor"]
GATE_PORTS = ["A", "B", "START", "Y", "VDD", "VSS"]
XOR3 = gate.Gate("xor3_case", ("A", "B", "C"), "Y", "A^B^C")
XOR3_PORTS = ["A", "B", "C", "Y", "VDD", "VSS"]


def test_prbs_xor_arcs_and_their_side_states():
    arcs, idle = gate.sensitised(GATE)
    assert arcs[("A", "positive_unate")] == [(("B", 0), ("START", 0))]
    assert arcs[("A", "negative_unate")] == [(("B", 1), ("START", 0))]
    assert arcs[("START", "positive_unate")] == [(("A", 0), ("B", 0)), (("A", 1), ("B", 1))]
    assert ("START", "negative_unate") not in arcs
    assert [characterise.condition(sides) for sides in idle.values()] == ["START", "START", "!A&B | A&!B"]


@pytest.mark.parametrize("function, levels, value", [
    ("(A^B)|START", {"A": 1, "B": 1, "START": 0}, 0),
    ("(A^B)|START", {"A": 1, "B": 1, "START": 1}, 1),
    # Liberty binds ^ before &, as OpenSTA reads it
    ("A^B&C", {"A": 1, "B": 1, "C": 0}, 0),
    ("A&B^C", {"A": 1, "B": 1, "C": 1}, 0),
    ("A|B&C", {"A": 1, "B": 0, "C": 0}, 1),
    ("!A|B", {"A": 1, "B": 0}, 0),
    ("!(A&B)", {"A": 1, "B": 1}, 0),
])
def test_evaluate_follows_liberty_precedence(function, levels, value):
    assert gate.evaluate(function, levels) == value


@pytest.mark.parametrize("function", ["A & Z", "A B", "A +", "A | (B", "import os", "A)", ""])
def test_evaluate_refuses_a_function_it_cannot_read(function):
    with pytest.raises(SpiceError, match="function"):
        gate.evaluate(function, {"A": 1, "B": 0})


def test_an_input_that_never_moves_the_output_is_refused():
    with pytest.raises(SpiceError, match="input C never moves Y"):
        gate.sensitised(gate.Gate("case", ("A", "B", "C"), "Y", "A&B"))


@pytest.mark.parametrize("sides, when", [
    ([(("B", 0), ("C", 0)), (("B", 1), ("C", 1))], "!B&!C | B&C"),
    ([(("B", 1), ("C", 0)), (("B", 1), ("C", 1))], "B"),
    ([(("B", 0),), (("B", 1),)], None),
    ([(("B", 0), ("C", 1))], "!B&C"),
])
def test_condition_holds_in_exactly_its_states(sides, when):
    assert characterise.condition(sides) == when


@pytest.mark.parametrize("first, second", [(120e-12, 90e-12), (90e-12, 120e-12)])
def test_slowest_takes_the_slower_side_state_in_either_order(first, second):
    rows = [([first, 0.1], [11e-12, 0.2]), ([second, 0.05], [22e-12, 0.3])]
    delays, slews = characterise.slowest(rows)
    assert delays == [max(first, second), 0.1], "the slower side state is not the one written"
    assert slews == [11e-12 if first > second else 22e-12, 0.2]


def gate_netlist(tmp_path, cell, ports):
    path = tmp_path / f"{cell.name}.spice"
    path.write_text(f".subckt {cell.name} {' '.join(ports)}\nR1 Y VSS 1k\n.ends\n")
    return path


def gate_values(plan, delay, moving=True, vdd=1.2, energy=10e-15, charge=2e-15):
    """What ngspice would print for a gate whose delay at each edge is delay(edge)."""
    values = {}
    for i, (edge, event, before, output) in enumerate(plan):
        for k in range(len(LOADS) if moving else 1):
            tag = f"{i}_{k}"
            values[f"e{tag}"] = -energy / vdd
            values[f"w{tag}"] = before * vdd
            values[f"v{tag}"] = output * vdd
            if moving:
                crossing = event.time + delay(edge)
                values[f"t{tag}"] = crossing
                values[f"a{tag}"] = crossing - 20e-12
                values[f"b{tag}"] = crossing + 20e-12
            if k == 0:
                values[f"c{tag}"] = charge if edge.level else -charge
    return values


def gate_outputs(jobs, delay, vdd=1.2):
    outputs = [{**{f"p{k}": 1e-10 * (k + 1) for k in range(8)},
                **{f"r{k}_y": 0.0 for k in range(8)}}]
    for kind, (slew, plan), job in jobs[1:]:
        outputs.append(gate_values(plan, delay, moving=kind == "arcs", vdd=vdd))
    return outputs


def gate_jobs(tmp_path, cell, ports):
    return gate.plan_gate(cell, TYPICAL, gate_netlist(tmp_path, cell, ports), tmp_path)


def test_gate_jobs_print_what_their_readers_take(tmp_path):
    for kind, (slew, plan), job in gate_jobs(tmp_path, GATE, GATE_PORTS)[1:]:
        assert set(job.names) == set(gate_values(plan, lambda edge: 1e-10, moving=kind == "arcs"))


@pytest.mark.parametrize("slow", [(("B", 0), ("C", 0)), (("B", 1), ("C", 1))])
def test_a_non_unate_arc_takes_its_slower_side_state_in_either_order(tmp_path, slow):
    jobs = gate_jobs(tmp_path, XOR3, XOR3_PORTS)

    def delay(edge):
        return 150e-12 if edge.pin == "A" and edge.side == slow else 100e-12

    outputs = gate_outputs(jobs, delay)
    for k, state in enumerate(gate.gate_states(XOR3)):
        outputs[0][f"r{k}_y"] = gate.evaluate(XOR3.function, dict(zip(XOR3.inputs, state))) * 1.2
    result = gate.collect_gate(XOR3, TYPICAL, 5.0, jobs, outputs)
    arcs = {(arc.pin, arc.sense): arc for arc in result.tables}
    positive = arcs[("A", "positive_unate")]
    assert positive.when == "!B&!C | B&C"
    assert arcs[("A", "negative_unate")].when == "!B&C | B&!C"
    for key in ("cell_rise", "cell_fall"):
        assert positive.tables[key][0][0] == pytest.approx(150e-12 / characterise.NS)
        assert arcs[("A", "negative_unate")].tables[key][0][0] == pytest.approx(100e-12 / characterise.NS)
    assert positive.tables["rise_transition"][0][0] == pytest.approx(40e-12 / characterise.NS)


def test_prbs_xor_result_and_its_library(tmp_path):
    jobs = gate_jobs(tmp_path, GATE, GATE_PORTS)
    outputs = gate_outputs(jobs, lambda edge: 100e-12)
    for k, state in enumerate(gate.gate_states(GATE)):
        outputs[0][f"r{k}_y"] = gate.evaluate(GATE.function, dict(zip(GATE.inputs, state))) * 1.2
    result = gate.collect_gate(GATE, TYPICAL, 14.0, jobs, outputs)
    assert [(arc.pin, arc.sense, arc.when) for arc in result.tables] == [
        ("A", "positive_unate", "!B&!START"), ("A", "negative_unate", "B&!START"),
        ("B", "positive_unate", "!A&!START"), ("B", "negative_unate", "A&!START"),
        ("START", "positive_unate", None)]
    assert result.capacitance["A"] == {"rise": pytest.approx(2e-15 / 1.2 / 1e-12),
                                       "fall": pytest.approx(2e-15 / 1.2 / 1e-12)}
    library = liberty.parse(characterise.library("ogee_case_typ", TYPICAL, [result]))
    cell = library.one("cell", "prbs_xor")
    assert cell.one("pin", "Y").get("function") == "(A^B)|START"
    assert not cell.find("ff")
    timing = cell.one("pin", "Y").find("timing")
    assert [t.attributes.get("when") for t in timing] == ["!B&!START", "B&!START", "!A&!START", "A&!START", None]
    assert [power.get("when") for power in cell.one("pin", "START").find("internal_power")] == ["!A&B | A&!B"]
    assert [power.get("when") for power in cell.one("pin", "A").find("internal_power")] == ["START"]
    assert len(cell.find("leakage_power")) == 8
    assert cell.find("leakage_power")[5].get("when") == "A&!B&START"


def test_a_gate_operating_point_must_hold_its_output(tmp_path):
    jobs = gate_jobs(tmp_path, GATE, GATE_PORTS)
    outputs = gate_outputs(jobs, lambda edge: 100e-12)
    with pytest.raises(SpiceError, match="operating point of state 1 holds Y at 0.000 V"):
        gate.collect_gate(GATE, TYPICAL, 14.0, jobs, outputs)


@pytest.mark.parametrize("name, level, says", [
    ("w", 0.059, None), ("w", 0.061, "when the edge's window opens"),
    ("v", 0.059, None), ("v", 0.061, "at the end of its window"),
])
def test_read_gate_arcs_at_and_past_the_settled_limits(tmp_path, name, level, says):
    kind, (slew, plan), job = gate_jobs(tmp_path, GATE, GATE_PORTS)[1]
    values = gate_values(plan, lambda edge: 100e-12)
    # the first edge is A rising with B low, after which Y is high
    values[f"{name}0_3"] = level if name == "w" else 1.2 - level
    if says is None:
        characterise.read_gate_arcs(values, plan, GATE, TYPICAL, 0.0, "test")
    else:
        with pytest.raises(SpiceError, match=says):
            characterise.read_gate_arcs(values, plan, GATE, TYPICAL, 0.0, "test")


@pytest.mark.parametrize("edit, says", [
    (lambda lines: lines[:-1], "no value printed for"),
    (lambda lines: lines[:3] + [lines[3].split("=")[0] + "= 1.2e-0x"] + lines[4:], "not a number"),
    (lambda lines: [], "no value printed for"),
])
def test_gate_run_with_missing_or_garbled_output_fails(tmp_path, edit, says, fake_ngspice):
    (tmp_path / "run").mkdir()
    kind, (slew, plan), job = gate_jobs(tmp_path / "run", GATE, GATE_PORTS)[1]
    lines = [f"{name} = {value:.6e}" for name, value in gate_values(plan, lambda edge: 1e-10).items()]
    fake_ngspice("\n".join(edit(lines)) + "\n")
    with pytest.raises(SpiceError, match=says):
        spice.run(job)


def test_gate_setup_edges_that_move_the_output_wait_for_it(tmp_path):
    kind, (slew, plan), job = gate_jobs(tmp_path, GATE, GATE_PORTS)[1]
    events = [event for _, event, _, _ in plan]
    for (edge, event, before, output), after in zip(plan, events[1:] + [None]):
        assert output != before
    # every measured edge's window is at least the settling time of its pin
    for edge, event, _, _ in plan:
        assert event.end - event.start >= GATE.settle(edge.pin)


def test_an_input_takes_the_mean_energy_of_its_idle_side_states(tmp_path):
    jobs = gate_jobs(tmp_path, GATE, GATE_PORTS)
    outputs = gate_outputs(jobs, lambda edge: 100e-12)
    for k, state in enumerate(gate.gate_states(GATE)):
        outputs[0][f"r{k}_y"] = gate.evaluate(GATE.function, dict(zip(GATE.inputs, state))) * 1.2
    for (kind, (slew, plan), job), values in zip(jobs[1:], outputs[1:]):
        if kind == "pins":
            for i, (edge, *_) in enumerate(plan):
                high = dict(edge.side).get("B") == 1
                values[f"e{i}_0"] = -(14e-15 if high else 2e-15) / 1.2
    result = gate.collect_gate(GATE, TYPICAL, 14.0, jobs, outputs)
    [power] = result.data_power["A"]
    assert power["when"] == "START"
    # the mean of 2 and 14 fJ, less the standing draw over the window
    assert power["rise"][0] == pytest.approx(0.008, rel=1e-2)


SERIALISER = registry.CELLS["mux2_ser"]
SERIALISER_PORTS = ["D0", "D1", "CK", "Y", "VDD", "VSS"]


def serialiser_jobs(tmp_path):
    path = tmp_path / "mux2_ser.spice"
    path.write_text(f".subckt mux2_ser {' '.join(SERIALISER_PORTS)}\nR1 Y s 1k\nR2 s VSS 1k\n.ends\n")
    return latch_select.plan_serialiser(SERIALISER, TYPICAL, path, tmp_path)


def serialiser_outputs(jobs, delay, vdd=1.2):
    states = latch_select.serialiser_states()
    copies = latch_select.serialiser_copies(SERIALISER)
    leakage = {**{f"l{k}": -1e-10 for k in range(len(states))},
               **{f"v{k}": copy.outputs["Y"] * vdd for k, copy in enumerate(copies)}}
    outputs = [leakage]
    for kind, info, job in jobs[1:]:
        if kind in ("arcs", "pins"):
            outputs.append(gate_values(info[1], delay, moving=kind == "arcs", vdd=vdd))
        else:
            outputs.append({"ogee_reference": 1e-10, "ogee_high_passes": 1, "ogee_all_pass": 0,
                            "ogee_boundary": 30e-12 if kind != "select_hold" else -50e-12})
    operating = {**{f"p{k}": 1e-10 for k in range(len(states))},
                 **{f"r{k}_y": copy.outputs["Y"] * vdd for k, copy in enumerate(copies)}}
    return outputs, operating


@pytest.mark.parametrize("start, want, edges", [
    ((0, 0, 0, 0), (1, 0, 1, 0), [("CK", 1), ("D1", 1)]),
    ((1, 1, 1, 1), (1, 1, 0, 0), [("CK", 0), ("D1", 0), ("CK", 1)]),
    ((1, 1, 0, 1), (1, 1, 0, 0), [("CK", 0), ("CK", 1)]),
    ((1, 0, 1, 0), (0, 1, 1, 1), [("CK", 0), ("D0", 1)]),
    ((0, 1, 1, 1), (0, 1, 1, 1), []),
])
def test_serialiser_reaches_each_state_loading_the_latch_while_the_clock_is_low(start, want, edges):
    state = latch_select.serialiser_state(SERIALISER, *start)
    assert latch_select.serialiser_reach(SERIALISER, state, latch_select.serialiser_state(SERIALISER, *want)) == edges


def test_serialiser_refuses_a_latch_that_differs_from_d1_while_the_clock_is_low():
    start = latch_select.serialiser_state(SERIALISER, 0, 0, 0, 0)
    with pytest.raises(SpiceError, match="whose latch differs from D1"):
        latch_select.serialiser_reach(SERIALISER, start, latch_select.serialiser_state(SERIALISER, 0, 0, 0, 1))


def test_serialiser_output_follows_d0_while_low_and_the_latch_while_high():
    state = latch_select.serialiser_state(SERIALISER, 0, 1, 0, 0)
    assert latch_select.serialiser_output(SERIALISER, state) == 1
    state = latch_select.serialiser_after(SERIALISER, state, "CK", 1)
    assert latch_select.serialiser_output(SERIALISER, state) == 0
    state = latch_select.serialiser_after(SERIALISER, state, "D1", 1)
    assert latch_select.serialiser_output(SERIALISER, state) == 0
    state = latch_select.serialiser_after(SERIALISER, state, "CK", 0)
    assert state["latch"] == 1 and latch_select.serialiser_output(SERIALISER, state) == 1


def test_serialiser_jobs_measure_every_edge_once(tmp_path):
    jobs = serialiser_jobs(tmp_path)
    arcs = [info[1] for kind, info, job in jobs[1:] if kind == "arcs"]
    pins = [info[1] for kind, info, job in jobs[1:] if kind == "pins"]
    assert len(arcs) == len(pins) == len(characterise.SLEWS)
    moving = [(edge.pin, edge.level, after) for edge, event, before, after in arcs[0]]
    assert sorted(moving) == sorted([("CK", 1, 1), ("CK", 1, 0)] + [("CK", 0, 1), ("CK", 0, 0)] * 2
                                    + [("D0", 1, 1), ("D0", 0, 0)] * 2)
    assert all(before == after for edge, event, before, after in pins[0])
    assert {edge.pin for edge, *_ in pins[0]} == {"CK", "D0", "D1"}
    kinds = [kind for kind, *_ in jobs[1:] if kind not in ("arcs", "pins")]
    assert {kind: kinds.count(kind) for kind in set(kinds)} == {
        "setup": 18, "hold": 18, "select_setup": 18, "select_hold": 18, "pulse": 6}


@pytest.mark.parametrize("slow", [0, 1])
def test_serialiser_clock_fall_takes_the_slower_d1_state_in_either_order(tmp_path, slow):
    jobs = serialiser_jobs(tmp_path)

    def delay(edge):
        return 150e-12 if edge.pin == "CK" and edge.level == 0 and dict(edge.side)["D1"] == slow else 100e-12

    outputs, operating = serialiser_outputs(jobs, delay)
    result = latch_select.collect_serialiser(SERIALISER, TYPICAL, 20.0, jobs, outputs, operating)
    for key in ("cell_rise", "cell_fall"):
        assert result.tables["falling_edge"][key][0][0] == pytest.approx(0.15), \
            "the slower side state is not the one written"
        assert result.tables["rising_edge"][key][0][0] == pytest.approx(0.1)


def test_serialiser_library_holds_the_latch_and_both_d0_constraints(tmp_path):
    jobs = serialiser_jobs(tmp_path)
    outputs, operating = serialiser_outputs(jobs, lambda edge: 100e-12)
    result = latch_select.collect_serialiser(SERIALISER, TYPICAL, 20.0, jobs, outputs, operating)
    cell = liberty.parse(characterise.library("ogee_case_typ", TYPICAL, [result])).one("cell", "mux2_ser")
    latch = cell.one("latch")
    assert (latch.get("enable"), latch.get("data_in")) == ("!CK", "D1")
    assert cell.one("pin", "Y").get("function") == "(CK&IQ) | (!CK&D0)"
    kinds = {pin: [t.get("timing_type") for t in cell.one("pin", pin).find("timing")] for pin in ("D0", "D1")}
    assert kinds == {"D0": ["setup_falling", "hold_rising"], "D1": ["setup_rising", "hold_rising"]}
    hold = cell.one("pin", "D0").find("timing")[1].one("rise_constraint").numbers("values")
    assert hold[0][0] == pytest.approx(-0.05)
    arcs = [(t.get("related_pin"), t.attributes.get("timing_type"), t.attributes.get("when"))
            for t in cell.one("pin", "Y").find("timing")]
    assert arcs == [("CK", "rising_edge", None), ("CK", "falling_edge", None), ("D0", None, "!CK")]
    whens = [power.get("when") for power in cell.find("leakage_power")]
    assert len(whens) == 12 and "!CK&D0&!D1" in whens and "CK&D0&!D1&Y" in whens
    assert [power.get("when") for power in cell.one("pin", "D1").find("internal_power")] == ["!CK", "CK"]
    pulse = cell.one("pin", "CK").find("timing")[0]
    assert pulse.find("fall_constraint") and not pulse.find("rise_constraint")


@pytest.mark.parametrize("level, measure, limit", [(1, "max", "lt 0.12"), (0, "min", "gt 1.08")])
def test_glitch_search_keeps_the_output_within_a_tenth_of_the_supply(tmp_path, level, measure, limit):
    search = latch_select.select_hold_search(1.2, 100e-12, 100e-12, level)
    # D0 moves to the level away from the one the latch and the output hold
    assert search.captured == 1 - level
    assert search.data[0][1] == (1 - level) * 1.2 and search.data[-1][1] == level * 1.2
    assert search.data[1][0].sign == 1
    text = latch_select.glitch_job(SERIALISER, TYPICAL, tmp_path / "m.spice", SERIALISER_PORTS, search, "case",
                                   tmp_path).deck
    assert f"meas tran peak {measure} v(q)" in text and f"let ok = peak {limit}" in text
    assert "vfixed_d1 fixed_d1 0 " + ("0" if level else "1.2") in text


def test_serialiser_run_with_garbled_output_fails(tmp_path, fake_ngspice):
    (tmp_path / "run").mkdir()
    kind, (slew, plan), job = serialiser_jobs(tmp_path / "run")[1]
    lines = [f"{name} = {value:.6e}" for name, value in gate_values(plan, lambda edge: 1e-10).items()]
    fake_ngspice("\n".join(lines[:-1] + ["t9_9 = x"]) + "\n")
    with pytest.raises(SpiceError):
        spice.run(job)
