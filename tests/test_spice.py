from pathlib import Path

import pytest

from ogee import spice
from ogee.spice import Job, Moving, SpiceError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "central.limits.toml"
CASES = ROOT / "tests" / "cases"


def test_corners_of_the_central_limits():
    found = spice.corners(LIMITS)
    assert [c.name for c in found] == ["typ_1p20V_27C", "slow_1p08V_125C"]
    assert spice.corner(LIMITS, "slow_1p08V_125C") == spice.Corner("slow_1p08V_125C", "ss", 1.08, 125.0)


@pytest.mark.parametrize("text, says", [
    ("", "names no corner"),
    ("[[corner]]\nname = 'x'\nprocess = 'tt'\nvdd = 1.2\n", "lacks"),
    ("[[corner]]\nname = 'x'\nprocess = 'nokit'\nvdd = 1.2\ntemp = 27\n", "unknown process"),
    ("[[corner]]\nname = 'x'\nprocess = 'tt'\nvdd = 12\ntemp = 27\n", "supply"),
    ("[[corner]\nname = 'x'\n", "not TOML"),
])
def test_corners_refused(tmp_path, text, says):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(SpiceError, match=says):
        spice.corners(path)


def test_corners_missing_file(tmp_path):
    with pytest.raises(SpiceError, match="does not exist"):
        spice.corners(tmp_path / "none.toml")


def test_corner_not_there():
    with pytest.raises(SpiceError, match="no corner"):
        spice.corner(LIMITS, "fast_1p32V_m40C")


def test_header_names_the_corner():
    text = spice.header(spice.Corner("slow", "ss", 1.08, 125))
    assert "cornerMOSlv.lib mos_ss" in text
    assert ".temp 125" in text
    assert ".param vdd=1.08" in text


def test_header_reads_only_the_mos_files_that_the_devices_need():
    corner = spice.Corner("typ", "tt", 1.2, 27)
    text = spice.header(corner, devices={"sg13_lv_nmos", "sg13_lv_pmos"})
    assert [line.split()[1].rsplit("/", 1)[1] for line in text.splitlines() if line.startswith(".lib")] == [
        "cornerMOSlv.lib"]
    assert "cornerMOShv.lib" in spice.header(corner, devices={"sg13_lv_nmos", "sg13_hv_pmos"})


@pytest.mark.parametrize("devices", [None, set(), {"sg13_lv_nmos", "rsil"}])
def test_header_reads_every_file_for_other_devices(devices):
    text = spice.header(spice.Corner("typ", "tt", 1.2, 27), devices=devices)
    assert sum(line.startswith(".lib ") for line in text.splitlines()) == 6


def test_devices_of_a_netlist(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell A Y VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u\n"
                       "X1 Y A VDD VDD\n+ sg13_lv_pmos w=0.84u\n+ l=0.13u\nR0 A a_1 12.5\nC0 Y 0 1f\n.ends\n")
    assert spice.devices(netlist) == {"sg13_lv_nmos", "sg13_lv_pmos"}
    with pytest.raises(SpiceError, match="does not exist"):
        spice.devices(tmp_path / "missing.spice")


def test_header_refuses_another_kit():
    with pytest.raises(Exception, match="nokit"):
        spice.header(spice.Corner("typ", "tt", 1.2, 27), kit_name="nokit")


def test_parse_takes_the_last_value():
    text = "x = 1\nsomething else\nY=2.5e-12 targ= 3\nx = 4\n"
    assert spice.parse(text, ["x", "Y"]) == {"x": 4.0, "y": 2.5e-12}


@pytest.mark.parametrize("text, says", [
    ("x = 1\n", "no value printed for y"),
    ("x = 1\ny = failed\n", "not a number"),
    ("x = 1\ny = 1.2.3\n", "not a number"),
    ("x = 1\ny = nan\n", "not a number"),
    ("x = 1\ny = 1e999\n", "not a finite number"),
])
def test_parse_refuses(text, says):
    with pytest.raises(SpiceError, match=says):
        spice.parse(text, ["x", "y"])


def test_subcircuit_ports(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* extracted\n.subckt other A Y\n.ends\n.SUBCKT cell D CLK\n+ Q VDD VSS\n.ends\n")
    assert spice.subcircuit_ports(path, "cell") == ["D", "CLK", "Q", "VDD", "VSS"]
    with pytest.raises(SpiceError, match="no subcircuit"):
        spice.subcircuit_ports(path, "missing")
    with pytest.raises(SpiceError, match="signoff extract"):
        spice.subcircuit_ports(tmp_path / "none.spice", "cell")


def test_pwl_places_moving_times():
    points = [(0, 0), (Moving(1e-9, -1), 0), (Moving(1.1e-9, -1), 1.2)]
    assert spice.pwl(points, 0.2e-9) == "pwl(0 0 8e-10 0 9e-10 1.2)"
    assert Moving(1e-9, -1).control() == "1e-09 + -1 * ($trial)"


def test_pwl_refuses_times_that_do_not_rise():
    with pytest.raises(SpiceError, match="do not rise"):
        spice.pwl([(0, 0), (1e-9, 0), (1e-9, 1.2)])
    with pytest.raises(SpiceError, match="do not rise"):
        spice.pwl([(0, 0), (Moving(1e-9, -1), 0)], 2e-9)


@pytest.mark.parametrize("low, high, tolerance, count", [(0, 1024e-12, 1e-12, 10), (0, 1025e-12, 1e-12, 11)])
def test_steps(low, high, tolerance, count):
    assert spice.steps(low, high, tolerance) == count


@pytest.mark.parametrize("low, high, tolerance", [(1, 1, 0.1), (2, 1, 0.1), (0, 1, 0)])
def test_steps_refused(low, high, tolerance):
    with pytest.raises(SpiceError):
        spice.steps(low, high, tolerance)


def values(high, every, found=3e-11):
    return {"ogee_reference": 2e-10, "ogee_high_passes": high, "ogee_all_pass": every, "ogee_boundary": found}


def test_boundary():
    assert spice.boundary(values(1, 0), "run") == 3e-11


@pytest.mark.parametrize("high, every, says", [(0, 0, "passing end fails"), (1, 1, "failing end too")])
def test_boundary_refuses_a_bracket_that_does_not_hold(high, every, says):
    with pytest.raises(SpiceError, match=says):
        spice.boundary(values(high, every), "run")


def test_boundary_at_its_floor():
    assert spice.boundary(values(1, 1), "run", floor=2e-11) == 2e-11
    with pytest.raises(SpiceError, match="passing end fails"):
        spice.boundary(values(0, 1), "run", floor=2e-11)


def test_bisection_block():
    points = {"vd": [(0, 0), (Moving(1e-9, -1), 0), (Moving(1.1e-9, -1), 1.2)]}
    text = spice.bisection(points, -1e-10, 1e-10, 1e-12, "tran 1p 2n", ["let ok = 1"], ["let reference = 1"])
    assert "repeat 8" in text
    assert "alter @vd[pwl] = [ 0 0 $&time1 0 $&time2 1.2 ]" in text
    assert text.count("tran 1p 2n") == 3
    assert text.index("let reference = 1") < text.index("ogee_high_passes")
    assert text.rstrip().endswith(".endc")


def test_bisection_refuses_a_bracket_whose_edges_cross():
    points = {"vd": [(0, 0), (Moving(1e-9, -1), 0), (Moving(1.1e-9, -1), 1.2)]}
    with pytest.raises(SpiceError, match="do not rise"):
        spice.bisection(points, -1e-10, 2e-9, 1e-12, "tran 1p 2n", ["let ok = 1"], ["let reference = 1"])


def test_run_fails_on_an_ngspice_error(tmp_path):
    deck = "* broken\nv1 a 0 1\nr1 a 0 nonsense\n.op\n.end\n"
    with pytest.raises(SpiceError):
        spice.run(Job(deck, tmp_path / "run", ["x"]))


def test_run_fails_on_a_failed_measure(tmp_path):
    deck = ("* no crossing\nv1 a 0 pwl(0 0 1n 1)\nr1 a 0 1k\n.tran 10p 2n\n"
            ".meas tran x when v(a)=2 rise=1\n.meas tran y find v(a) at=1n\n.end\n")
    with pytest.raises(SpiceError, match="failed|out of interval"):
        spice.run(Job(deck, tmp_path / "run", ["y"]))


def test_run_lets_a_named_measure_fail(tmp_path):
    deck = ("* no crossing\nv1 a 0 pwl(0 0 1n 1)\nr1 a 0 1k\n.tran 10p 2n\n"
            ".meas tran x when v(a)=2 rise=1\n.meas tran y find v(a) at=1n\n.end\n")
    assert spice.run(Job(deck, tmp_path / "run", ["y"], may_fail=("x",)))["y"] == pytest.approx(1.0)
    with pytest.raises(SpiceError, match="out of interval|failed"):
        spice.run(Job(deck, tmp_path / "other", ["y"], may_fail=("z",)))


def test_run_fails_on_a_warning(tmp_path):
    deck = ("* a PWL that steps back\nv1 a 0 pwl(0 0 1n 1 1n 0 2n 0)\nr1 a 0 1k\n.tran 10p 2n\n"
            ".meas tran y find v(a) at=1.5n\n.end\n")
    with pytest.raises(SpiceError, match="(?i)warning"):
        spice.run(Job(deck, tmp_path / "run", ["y"], may_fail=("y",)))


def test_run_reads_a_measure(tmp_path):
    deck = "* divider\nv1 a 0 1.2\nr1 a b 1k\nr2 b 0 1k\n.tran 10p 1n\n.meas tran y find v(b) at=0.5n\n.end\n"
    assert spice.run(Job(deck, tmp_path / "run", ["y"]))["y"] == pytest.approx(0.6)
    assert (tmp_path / "run" / ".spiceinit").read_text().startswith("set num_threads=1")


def test_run_all_raises_the_first_failure(tmp_path):
    good = "* divider\nv1 a 0 1.2\nr1 a 0 1k\n.tran 10p 1n\n.meas tran y find v(a) at=0.5n\n.end\n"
    jobs = [Job(good, tmp_path / "good", ["y"]), Job(good, tmp_path / "bad", ["z"])]
    with pytest.raises(SpiceError, match="no value printed for z"):
        spice.run_all(jobs, count=2)


def test_workers_follow_the_affinity():
    assert spice.workers() >= 1


def bisection_deck(low, high, low_first=False):
    """A 10 ps step on a 1 ns RC line, `trial` earlier than 3 ns, whose far end must pass 0.6 V by 4 ns."""
    points = {"vin": [(0, 0), (Moving(3e-9, -1), 0), (Moving(3.01e-9, -1), 1.0)]}
    measure = ["meas tran far find v(b) at=4n", "let ok = far gt 0.6", 'echo "ogee_trial_run = $trial"']
    control = spice.bisection(points, low, high, 1e-12, "tran 1p 5n 0 10p", measure,
                              ["let reference = 1"], low_first)
    return "* bisection case\nvin a 0 pwl(0 0 3n 0 3.01n 1)\nr1 a b 1k\nc1 b 0 1p\n" + control + ".end\n"


def test_bisection_finds_the_least_passing_trial(tmp_path):
    # the far end reaches 0.6 V ln(1 / 0.4) time constants after the step's middle
    found = spice.run(Job(bisection_deck(-1e-9, 1e-9), tmp_path / "run", spice.BISECTION_NAMES))
    assert spice.boundary(found, "run") == pytest.approx(3e-9 + 5e-12 + 0.9163e-9 - 4e-9, abs=3e-12)


def trials(folder):
    return [float(line.split("=")[1]) for line in (folder / "run.out").read_text().splitlines()
            if line.startswith("ogee_trial_run")]


def test_bisection_skips_the_halving_where_the_failing_end_passes(tmp_path):
    found = spice.run(Job(bisection_deck(-0.05e-9, 1e-9, low_first=True), tmp_path / "run", spice.BISECTION_NAMES))
    assert found["ogee_all_pass"] == 1
    assert spice.boundary(found, "run", floor=-0.05e-9) == -0.05e-9
    # the two ends only, and no halving
    assert trials(tmp_path / "run") == [1e-9, -0.05e-9]


def test_bisection_leaves_out_the_low_end_once_a_halving_fails(tmp_path):
    found = spice.run(Job(bisection_deck(-1e-9, 1e-9), tmp_path / "run", spice.BISECTION_NAMES))
    assert found["ogee_all_pass"] == 0
    ran = trials(tmp_path / "run")
    assert -1e-9 not in ran
    assert len(ran) == 1 + spice.steps(-1e-9, 1e-9, 1e-12)


@pytest.mark.parametrize("compare, every", [("ge", 1), ("gt", 0)])
def test_bisection_runs_the_low_end_where_every_halving_passes(tmp_path, compare, every):
    # Every trial above the low end passes, and the low end passes only with ge.
    points = {"vin": [(0, 0), (Moving(3e-9, -1), 0), (Moving(3.01e-9, -1), 1.0)]}
    measure = [f"let ok = $trial {compare} -1e-10", 'echo "ogee_trial_run = $trial"']
    control = spice.bisection(points, -1e-10, 1e-10, 1e-12, "tran 1p 5n 0 10p", measure, ["let reference = 1"])
    deck = "* every halving passes\nvin a 0 pwl(0 0 3n 0 3.01n 1)\nr1 a 0 1k\n" + control + ".end\n"
    found = spice.run(Job(deck, tmp_path / "run", spice.BISECTION_NAMES))
    ran = trials(tmp_path / "run")
    assert len(ran) == 2 + spice.steps(-1e-10, 1e-10, 1e-12)
    assert ran[-1] == -1e-10
    assert found["ogee_all_pass"] == every
