import math
from pathlib import Path

import pytest

from ogee import metrics, spice, study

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
