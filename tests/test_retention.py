from dataclasses import replace
from pathlib import Path

import pytest

from ogee import retention, spice
from ogee.retention import Case, Integral, Node, Result, RetentionError
from ogee.study import StudyError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "central.limits.toml"
NETLIST = ROOT / "tests" / "cases" / "tspc_schematic.spice"
US = 1e-6
FF = 1e-15
NA = 1e-9

# the rows' temperature, with the typical corner's models and supply
HOT = 125.0
# high_d1_flip loses Q within this at 125 C and at 27 C alike
LENGTH = 40e-6
WORKERS = 2


def hot_setting():
    return retention.corner_setting(spice.corner(LIMITS, "typ_1p20V_27C"), HOT)


def outcome(name, transient, nodes=()):
    phase, data, *flip = name.split("_")
    return Result(Case("dff_tspc_x1", phase, int(data[1:]), bool(flip)), transient, tuple(nodes), LENGTH)


def losing(name, seconds):
    return Node(name, 0.0, 0.6, Integral(seconds=seconds), 1 * FF)


# the comparison of the two methods

@pytest.mark.parametrize("ratio, agrees", [(2.002, False), (1.998, True), (0.4995, False), (0.5005, True)])
def test_agreement_within_a_factor_of_two(ratio, agrees):
    if agrees:
        assert retention.agreement(ratio * US, 1 * US) == pytest.approx(ratio)
    else:
        with pytest.raises(RetentionError, match="outside a factor of 2"):
            retention.agreement(ratio * US, 1 * US)


def test_agreement_refuses_a_time_of_zero():
    with pytest.raises(RetentionError, match="above 0"):
        retention.agreement(0.0, 1 * US)


# picking the shortest

@pytest.mark.parametrize("order", [0, 1])
def test_the_shortest_case_is_picked(order):
    found = [outcome("high_d1_flip", 1 * US), outcome("low_d1", 3 * US), outcome("high_d1", None)]
    if order:
        found.reverse()
    assert retention.shortest(found).case.name == "high_d1_flip"
    assert retention.figure(found).rate == pytest.approx(0.5e6)


@pytest.mark.parametrize("order", [0, 1])
def test_the_shortest_node_is_picked(order):
    nodes = [losing("x", 1 * US), losing("y", 3 * US), Node("qn", 0.0, 0.6, Integral(turns=1.1), 1 * FF)]
    if order:
        nodes.reverse()
    assert outcome("high_d1_flip", 2 * US, nodes).shortest_node.name == "x"


@pytest.mark.parametrize("order", [0, 1])
def test_the_lowest_rate_without_the_flip_is_that_of_its_shortest_case(order):
    found = [outcome("high_d1_flip", 1 * US), outcome("low_d0_flip", 3 * US), outcome("low_d1", 2 * US),
             outcome("high_d1", 4 * US), outcome("high_d0", None)]
    if order:
        found.reverse()
    _, lines, words = retention.summary("dff_tspc_x1", found)
    lines = dict(lines)
    assert lines["dff_tspc_x1_min_clock_mhz"] == pytest.approx(0.5)
    assert lines["dff_tspc_x1_retention_no_flip_us"] == pytest.approx(2.0)
    assert lines["dff_tspc_x1_min_clock_no_flip_mhz"] == pytest.approx(0.25)
    assert words[-1] == "dff_tspc_x1 shortest retention without the flip: case low_d1"


def test_no_figure_where_every_case_holds():
    with pytest.raises(RetentionError, match="no case lost Q"):
        retention.figure([outcome("high_d1", None), outcome("low_d0", None)])


def test_a_case_whose_nodes_all_hold_fails_the_check():
    found = retention.figure([outcome("low_d1", 2 * US, [Node("qn", 0.0, 0.6, Integral(turns=0.3), 1 * FF)])])
    with pytest.raises(RetentionError, match="every floating node holds"):
        retention.check(found)


# the integral

VOLTS = [round(0.1 * k, 3) for k in range(13)]


def test_integral_of_a_constant_current():
    # 1 fF leaking at 1 nA takes 0.6 us to move 0.6 V
    found = retention.integral(VOLTS, [NA] * 13, [FF] * 13, 0.6)
    assert found.seconds == pytest.approx(0.6 * US)


@pytest.mark.parametrize("turn, holds", [(0.5, True), (0.7, False)])
def test_a_node_whose_current_turns_before_the_trip_point_holds(turn, holds):
    currents = [NA if volts < turn else -NA for volts in VOLTS]
    found = retention.integral(VOLTS, currents, [FF] * 13, 0.6)
    if holds:
        assert found.holds and found.turns == pytest.approx(turn)
    else:
        assert found.seconds == pytest.approx(0.6 * US)


def test_integral_of_a_falling_node():
    volts = list(reversed(VOLTS))
    found = retention.integral(volts, [-2 * NA] * 13, [FF] * 13, 0.4)
    assert found.seconds == pytest.approx(0.4 * US)


@pytest.mark.parametrize("volts, trip, seconds", [
    ([0.0, 0.6], 0.6, 0.6 * US),
    ([0.0, 0.6], 0.3, 0.3 * US),
    ([0.0, 0.3, 0.6], 0.45, 0.45 * US),
    ([0.6, 0.3, 0.0], 0.15, 0.45 * US),
])
def test_integral_on_sweeps_of_two_and_three_points(volts, trip, seconds):
    currents = [NA if volts[-1] > volts[0] else -NA] * len(volts)
    found = retention.integral(volts, currents, [FF] * len(volts), trip)
    assert found.seconds / US == pytest.approx(seconds / US)


@pytest.mark.parametrize("volts, charge, trip", [
    ([0.0, 0.4], 0.2 * FF, 0.2),
    ([0.0, 0.2, 0.4], 0.3 * FF, 0.3),
])
def test_charge_trip_on_sweeps_of_two_and_three_points(volts, charge, trip):
    count = len(volts)
    assert retention.charge_trip(volts, [NA] * count, [FF] * count, [NA] * count, charge) == pytest.approx(trip)


def test_integral_refuses_a_capacitance_below_zero():
    with pytest.raises(RetentionError, match="capacitance"):
        retention.integral(VOLTS, [NA] * 13, [FF] * 3 + [-FF] * 10, 0.6)


def test_trip_point_where_the_next_stage_crosses_half_the_supply():
    outputs = [1.2 - 2 * volts for volts in VOLTS]
    assert retention.trip_point(VOLTS, outputs, 0.6) == pytest.approx(0.3)
    assert retention.trip_point(VOLTS, [1.2] * 13, 0.6) is None
    # just short of half the supply at the far end, and just past it
    assert retention.trip_point(VOLTS, [1.2] * 12 + [0.6001], 0.6) is None
    assert retention.trip_point(VOLTS, [1.2] * 12 + [0.5999], 0.6) == pytest.approx(VOLTS[-1], abs=1e-3)


def test_charge_trip_and_margin():
    # x moves at 1 V/us while 1 nA is drawn from the output, so 0.2 fC is drawn by 0.2 V
    assert retention.charge_trip(VOLTS, [NA] * 13, [FF] * 13, [NA] * 13, 0.2 * FF) == pytest.approx(0.2)
    turning = [NA if volts < 0.15 else -NA for volts in VOLTS]
    assert retention.charge_trip(VOLTS, turning, [FF] * 13, [NA] * 13, 0.2 * FF) is None
    assert retention.margin(list(reversed(VOLTS)), [FF] * 13, 0.6) / FF == pytest.approx(0.6)


def test_charge_trip_where_the_node_speeds_up_between_sweep_points():
    # 1, 2 and 4 V/us at 0, 0.1 and 0.2 V: 0.075 fC is drawn over the first step and 0.0375 fC over the
    # second, so 0.1 fC is reached two thirds of the way through the second
    volts = [0.0, 0.1, 0.2, 0.3]
    currents = [NA, 2 * NA, 4 * NA, 4 * NA]
    found = retention.charge_trip(volts, currents, [FF] * 4, [NA] * 4, 0.1 * FF)
    assert found == pytest.approx(0.1 + 0.1 * 2 / 3)
    # the same speeds from a capacitance that shrinks
    found = retention.charge_trip(volts, [NA] * 4, [FF, FF / 2, FF / 4, FF / 4], [NA] * 4, 0.1 * FF)
    assert found == pytest.approx(0.1 + 0.1 * 2 / 3)


@pytest.mark.parametrize("volts, trip", [([0.0, 0.1, 0.2], 0.15), ([0.3, 0.2, 0.1], 0.15)])
def test_margin_interpolates_the_capacitance_within_the_last_step(volts, trip):
    # 1, 2 and 3 fF: 0.15 fC over the whole step, then from 2 fF to 2.5 fF over half the next
    found = retention.margin(volts, [FF, 2 * FF, 3 * FF], trip)
    assert found / FF == pytest.approx(0.1 * 1.5 + 0.05 * 2.25)


# reading ngspice's output

def sweep_text(rows):
    return "v-sweep v(force) i(vforce) v(q)\n" + "".join(" ".join(f"{v:.6e}" for v in row) + "\n" for row in rows)


GOOD = [(volts, volts, NA, 1.2 - volts) for volts in (0.0, 0.4, 0.8, 1.2)]


def test_a_good_sweep_is_read(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(sweep_text(GOOD))
    sweep = retention.read_sweep(path, 0.0, 1.2)
    assert sweep.volts == (0.0, 0.4, 0.8, 1.2) and sweep.currents == (NA,) * 4


@pytest.mark.parametrize("text, says", [
    (None, "not written"),
    ("", "empty"),
    ("v-sweep v(force) i(vforce) v(q)\n", "holds 0 rows"),
    (sweep_text(GOOD) + "0.2 0.2 oops 1.0\n", "not a row of numbers"),
    (sweep_text(GOOD) + "1.2 1.2 1e-9\n", "not 4 finite numbers"),
    (sweep_text(GOOD) + "1.2 1.2 nan 0.0\n", "not 4 finite numbers"),
    ("v-sweep v(force) i(vforce)\n" + "0 0 0\n" * 4, "3 columns named"),
    (sweep_text(GOOD[:3]), "runs from 0 to 0.8 V"),
    (sweep_text([GOOD[0], GOOD[2], GOOD[1], GOOD[3]]), "does not move steadily"),
])
def test_a_missing_or_garbled_sweep_fails(tmp_path, text, says):
    path = tmp_path / "sweep.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RetentionError, match=says):
        retention.read_sweep(path, 0.0, 1.2)


def test_a_garbled_sweep_fails_the_node(tmp_path):
    (tmp_path / "sweep.txt").write_text(sweep_text(GOOD).replace("4.000000e-01", "4.0.0"))
    (tmp_path / "ramp.txt").write_text("time v(force) i(vforce)\n" + "".join(
        f"{1e-9 + k * 2e-9:.6e} {0.12 * k:.6e} {-100 * NA:.6e}\n" for k in range(11)))
    case = Case("dff_tspc_x1", "high", 0, True)
    with pytest.raises(RetentionError, match="not a row of numbers"):
        retention.read_node(case, "y", tmp_path, 1.2)


@pytest.mark.parametrize("far, holds", [(0.6001, True), (0.5999, False)])
def test_a_node_whose_next_stage_never_turns_over_holds(tmp_path, far, holds):
    # y of dff_tspc_x1 with the clock high and 0 captured rises from 0 V; the stage it drives turns over only
    # where its output passes half the supply
    rows = [(volts, volts, NA, 1.2 if volts < 1.2 else far) for volts in (0.0, 0.4, 0.8, 1.2)]
    (tmp_path / "sweep.txt").write_text(sweep_text(rows))
    (tmp_path / "ramp.txt").write_text("time v(force) i(vforce)\n" + "".join(
        f"{1e-9 + k * 2e-9:.6e} {0.12 * k:.6e} {-100 * NA:.6e}\n" for k in range(11)))
    node = retention.read_node(Case("dff_tspc_x1", "high", 0, True), "y", tmp_path, 1.2)
    assert node.integral.holds == holds
    assert holds or node.trip == pytest.approx(1.2, abs=1e-3)


def transient_output(settled, end, lost=None):
    text = f"ogee_settled = {settled}\nogee_end = {end}\n"
    return text + (f"ogee_lost = {lost}\n" if lost is not None else " meas tran ogee_lost when v(q)=0.6 failed!\n")


@pytest.mark.parametrize("settled, end, lost, says", [
    (0.3, 1.2, None, "did not capture"),
    (1.2, 0.0, None, "no crossing was measured"),
    (1.2, 1.2, 5e-6, "came back"),
])
def test_a_transient_that_does_not_add_up_fails(settled, end, lost, says):
    case = Case("dff_tspc_x1", "high", 1, True)
    text = transient_output(settled, end, lost)
    values = spice.parse(text, ["ogee_settled", "ogee_end"])
    with pytest.raises(RetentionError, match=says):
        retention.transient_retention(case, values, text, 1.2, "run.out")


def test_a_transient_is_timed_from_the_held_phase():
    case = Case("dff_tspc_x1", "low", 1, False)
    text = transient_output(1.2, 0.0, 5e-6)
    values = spice.parse(text, ["ogee_settled", "ogee_end"])
    assert retention.transient_retention(case, values, text, 1.2, "run.out") == pytest.approx(
        5e-6 - retention.FALL - retention.RAMP / 2)
    assert retention.transient_retention(case, spice.parse(transient_output(1.2, 1.2), ["ogee_settled", "ogee_end"]),
                                         transient_output(1.2, 1.2), 1.2, "run.out") is None


def test_a_run_at_another_temperature_is_refused(tmp_path):
    (tmp_path / "run.out").write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    with pytest.raises(RetentionError, match="ran at 27 C, not 125 C"):
        retention.ran_at(tmp_path, 125.0)
    (tmp_path / "run.out").write_text("no analysis here\n")
    with pytest.raises(RetentionError, match="no analysis"):
        retention.ran_at(tmp_path, 125.0)


def test_lost_bits_are_counted():
    values = {"ogee_q0_high": 1.19, "ogee_q0_low": 1.18, "ogee_q1_high": 0.01, "ogee_q1_low": 0.7}
    assert retention.lost_bits(values, [1, 0], 1.2) == ["cycle 1 low: Q at 0.700 V, not 0"]


# cases and nodes

def test_the_floating_nodes_of_each_case():
    found = {case.name: case.floating() for case in retention.cases("dff_tspc_x1")}
    assert found == {
        "high_d1_flip": {"x": 0, "y": 1}, "high_d1": {"y": 1},
        "high_d0_flip": {"y": 0}, "high_d0": {"x": 1},
        "low_d1_flip": {"qn": 0}, "low_d1": {"qn": 0}, "low_d0_flip": {"qn": 1}, "low_d0": {"qn": 1},
    }
    found = {case.name: case.floating() for case in retention.cases("div2")}
    assert found == {"high_state1": {"x": 0, "y": 1}, "high_state0": {"y": 0},
                     "low_state1": {"qn": 0}, "low_state0": {"qn": 1}}


def test_unknown_cells_and_cases_are_refused():
    with pytest.raises(RetentionError, match="not a dynamic cell"):
        retention.cases("dff_tgms_x1")
    with pytest.raises(RetentionError, match="no case high_d2"):
        retention.cases("dff_tspc_x1", ["high_d2"])


def test_probe_copy_adds_the_nodes_as_ports():
    text = retention.probe_copy(NETLIST, "dff_tspc_x1", ["x", "y"])
    assert text.splitlines()[0] == ".SUBCKT dff_tspc_x1_probe D CLK Q VDD VSS x y"
    with pytest.raises(RetentionError, match="has no net qx"):
        retention.probe_copy(NETLIST, "dff_tspc_x1", ["qx"])


def test_the_bench_needs_the_signoff_settings():
    with pytest.raises(StudyError, match="not set"):
        retention.bench({})


# simulations on the schematic at 125 C

def test_flipping_d_does_not_give_the_longer_retention(tmp_path):
    found = {result.case.name: result for result in retention.measure(
        hot_setting(), "dff_tspc_x1", NETLIST, tmp_path, LENGTH, WORKERS, ["high_d1_flip", "high_d1"])}
    flipped, kept = found["high_d1_flip"], found["high_d1"]
    assert flipped.transient is not None, "high_d1_flip kept Q throughout"
    assert kept.transient is None or flipped.transient <= kept.transient, \
        f"the flip gives {flipped.transient / US:.4g} us, without it {kept.transient / US:.4g} us"
    # without the flip only y floats, and its net current turns before qn's trip point
    assert [(node.name, node.integral.holds) for node in kept.nodes] == [("y", True)]
    retention.check(retention.figure([flipped]))


@pytest.mark.parametrize("rate, keeps", [(2.0e6, True), (1.3e6, False)])
def test_the_confirming_transient_loses_bits_below_the_lowest_rate(tmp_path, rate, keeps):
    # dff_tspc_x1 loses Q after 0.31 us with D flipped, so its lowest rate is 1.62 MHz
    setting = hot_setting()
    if keeps:
        retention.confirm(setting, "dff_tspc_x1", NETLIST, rate, tmp_path)
    else:
        with pytest.raises(RetentionError, match="loses data"):
            retention.confirm(setting, "dff_tspc_x1", NETLIST, rate, tmp_path)


def test_retention_figure_uses_the_rows_temperature(tmp_path):
    # The bench's figure, run as `signoff` runs it at a row of 125 C, against
    # the integral on the same node from a run of the test's own at 125 C.
    corner = spice.corner(LIMITS, "typ_1p20V_27C")
    header = tmp_path / "header.spice"
    header.write_text(spice.header(replace(corner, temp=HOT)))
    environ = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(NETLIST), "SIGNOFF_DIR": str(tmp_path / "bench"),
               "SIGNOFF_CORNER": corner.name, "SIGNOFF_PROCESS": corner.process,
               "SIGNOFF_VDD": f"{corner.vdd:g}", "SIGNOFF_TEMP": f"{HOT:g}"}
    try:
        lines, words, failures = retention.bench(environ, ["dff_tspc_x1"], LENGTH, WORKERS, ["high_d1_flip"])
    except RetentionError as error:
        pytest.fail(f"the bench gives no retention figure at the row's temperature: {error}")
    figure = dict(lines)["dff_tspc_x1_retention_us"] * US

    setting = hot_setting()
    case = Case("dff_tspc_x1", "high", 1, True)
    jobs = {name: retention.node_job(setting, case, name, NETLIST, tmp_path / "own" / name) for name in ("y", "x")}
    spice.run_all(jobs.values(), count=WORKERS)
    following = retention.read_node(case, "y", jobs["y"].folder, setting.vdd)
    own = retention.read_node(case, "x", jobs["x"].folder, setting.vdd, following).integral
    assert not own.holds
    ratio = figure / own.seconds
    assert 1 / retention.FACTOR <= ratio <= retention.FACTOR, \
        (f"the bench's retention figure is not that of the row's temperature: {figure / US:.4g} us, against "
         f"{own.seconds / US:.4g} us by the integral at {HOT:g} C")
    assert not failures, failures
