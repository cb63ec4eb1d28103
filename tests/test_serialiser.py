import math
import time
from pathlib import Path

import pytest

from ogee import characterise, liberty, serialiser, spice
from ogee.characterise import ramp
from ogee.latch_select import GLITCH
from ogee.liberty import LibertyError
from ogee.serialiser import BenchFailure, Files, Glitch, Point
from ogee.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
LIMIT = GLITCH * VDD
MILLIVOLT = 1e-3
TYPICAL = spice.Corner("typ_1p20V_27C", "tt", 1.2, 27.0)
PORTS = ["D0", "D1", "CK", "Y", "VDD", "VSS"]


def points(rise, fall, rise_shift=-70e-12, fall_shift=-110e-12):
    return [Point("rise", rise_shift, rise), Point("fall", fall_shift, fall)]


# the judge

def test_judge_passes_inside_the_limit_at_the_hold_and_past_it_short_of_it():
    at_hold = points(LIMIT - MILLIVOLT, LIMIT)
    short = points(LIMIT + MILLIVOLT, 0.9)
    worst, least = serialiser.judge(VDD, at_hold, short, "typ_1p20V_27C", near=points(0.5, 0.5))
    assert worst.edge == "fall" and least.edge == "rise"


def test_judge_fails_just_past_the_limit_at_the_hold():
    with pytest.raises(BenchFailure) as failure:
        serialiser.judge(VDD, points(0.05, LIMIT + MILLIVOLT), points(0.5, 0.5), "slow_1p08V_125C",
                         near=points(0.5, 0.5))
    message = str(failure.value)
    assert "slow_1p08V_125C" in message and "D0 fall" in message
    assert "-110.0 ps" in message and "121.0 mV" in message
    assert "D0 rise" not in message


@pytest.mark.parametrize("short", [LIMIT, LIMIT - MILLIVOLT, 0.0])
def test_judge_fails_where_30_percent_short_does_not_glitch_past_the_limit(short):
    with pytest.raises(BenchFailure, match=r"typ_1p20V_27C: D0 rise at -91\.0 ps, 30% short of its hold"):
        serialiser.judge(VDD, points(0.05, 0.05), [Point("rise", -91e-12, short), Point("fall", -143e-12, 0.8)],
                         "typ_1p20V_27C", near=points(0.5, 0.5))


@pytest.mark.parametrize("near", [LIMIT, LIMIT - MILLIVOLT])
def test_judge_fails_where_just_before_the_hold_stays_within_the_limit(near):
    with pytest.raises(BenchFailure, match=r"D0 fall at -112\.0 ps, 2\.0 ps before its hold, takes Y only"):
        serialiser.judge(VDD, points(0.05, 0.05), points(0.5, 0.5), near=[Point("rise", -72e-12, LIMIT + MILLIVOLT),
                                                                        Point("fall", -112e-12, near)])


def test_judge_refuses_a_missing_run_just_before_the_hold():
    with pytest.raises(BenchFailure, match="just before the hold have D0 edges"):
        serialiser.judge(VDD, points(0.05, 0.05), points(0.5, 0.5), near=[Point("rise", -72e-12, 0.5)])


def test_judge_scales_the_limit_with_the_supply():
    vdd = 1.08
    serialiser.judge(vdd, points(GLITCH * vdd, 0.0), points(0.5, 0.5), near=points(0.5, 0.5))
    with pytest.raises(BenchFailure, match="108.0 mV"):
        serialiser.judge(vdd, points(GLITCH * vdd + MILLIVOLT, 0.0), points(0.5, 0.5), near=points(0.5, 0.5))


@pytest.mark.parametrize("flip", [False, True])
def test_judge_picks_the_same_worst_whatever_the_order(flip):
    at_hold, short = points(0.03, 0.09), points(0.4, 0.7)
    if flip:
        at_hold, short = at_hold[::-1], short[::-1]
    worst, least = serialiser.judge(VDD, at_hold, short, near=points(0.5, 0.5))
    assert (worst.edge, worst.excursion) == ("fall", 0.09)
    assert (least.edge, least.excursion) == ("rise", 0.4)


@pytest.mark.parametrize("flip", [False, True])
def test_judge_names_the_failing_edge_whatever_the_order(flip):
    at_hold = points(0.2, 0.05)
    if flip:
        at_hold = at_hold[::-1]
    with pytest.raises(BenchFailure, match=r"D0 rise at -70\.0 ps, its hold, takes Y 200\.0 mV"):
        serialiser.judge(VDD, at_hold, points(0.5, 0.5), near=points(0.5, 0.5))


@pytest.mark.parametrize("at_hold, short, says", [
    ([Point("rise", -70e-12, 0.05)], points(0.5, 0.5), "not one rise and one fall"),
    (points(0.05, 0.05), [Point("rise", -90e-12, 0.5), Point("rise", -90e-12, 0.5)], "not one rise and one fall"),
    (points(math.nan, 0.05), points(0.5, 0.5), "no finite figure"),
    (points(0.05, 0.05), points(0.5, math.inf), "no finite figure"),
])
def test_judge_refuses_a_missing_or_unreadable_point(at_hold, short, says):
    with pytest.raises(BenchFailure, match=says):
        serialiser.judge(VDD, at_hold, short, near=points(0.5, 0.5))


# the written hold

def library_text(index_1="0.01, 0.08, 0.64", variables=("constrained_pin_transition", "related_pin_transition"),
                 kind="hold_rising", related="CK", rise="-0.04, -0.07, -0.1", fall="-0.08, -0.11, -0.15"):
    return f"""library (case) {{
  lu_table_template (constraint_3x3) {{
    variable_1 : {variables[0]};
    variable_2 : {variables[1]};
    index_1 ("{index_1}");
    index_2 ("0.01, 0.08, 0.64");
  }}
  cell (mux2_ser) {{
    pin (D0) {{
      direction : input;
      timing () {{
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {{
          values ("0.5, 0.5, 0.5", "0.5, 0.5, 0.5", "0.5, 0.5, 0.5");
        }}
        fall_constraint (constraint_3x3) {{
          values ("0.5, 0.5, 0.5", "0.5, 0.5, 0.5", "0.5, 0.5, 0.5");
        }}
      }}
      timing () {{
        related_pin : "{related}";
        timing_type : {kind};
        rise_constraint (constraint_3x3) {{
          values ("0.1, -0.03, 0.1", "{rise}", "0.1, -0.2, 0.1");
        }}
        fall_constraint (constraint_3x3) {{
          values ("0.1, -0.06, 0.1", "{fall}", "0.1, -0.25, 0.1");
        }}
      }}
    }}
  }}
}}
"""


def test_written_hold_is_the_middle_entry(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(library_text())
    found = serialiser.written_hold(path)
    assert found["rise"] == pytest.approx(-0.07e-9)
    assert found["fall"] == pytest.approx(-0.11e-9)


def test_written_hold_between_d0_slews_is_on_a_straight_line(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(library_text())
    found = serialiser.written_hold(path, 0.045)
    assert found["rise"] == pytest.approx(-0.05e-9)
    assert found["fall"] == pytest.approx(-0.085e-9)
    with pytest.raises(LibertyError, match="outside"):
        serialiser.written_hold(path, 0.005)


@pytest.mark.parametrize("edit, says", [
    ({"kind": "hold_falling"}, "0 hold_rising groups on CK"),
    ({"related": "D1"}, "0 hold_rising groups on CK"),
    ({"index_1": "0.01, 0.16, 0.64"}, "without 0.08 ns"),
    ({"variables": ("related_pin_transition", "constrained_pin_transition")}, "not D0's slew then CK's"),
    ({"rise": "-0.07, -0.07"}, "not 3 by 3"),
])
def test_written_hold_refuses_a_liberty_without_the_table(tmp_path, edit, says):
    path = tmp_path / "case.lib"
    path.write_text(library_text(**edit))
    with pytest.raises(LibertyError, match=says):
        serialiser.written_hold(path)


def test_written_hold_refuses_a_missing_liberty(tmp_path):
    with pytest.raises(LibertyError, match="does not exist"):
        serialiser.written_hold(tmp_path / "none.lib")


# decks and what they print

def netlist(tmp_path):
    path = tmp_path / "mux.spice"
    path.write_text(".subckt mux2_ser D0 D1 CK Y VDD VSS\n.ends\n")
    return path


def test_glitch_places_d0_at_the_shift_after_the_clock():
    full = ramp(0.08)
    for shift in (-150e-12, 0.0, 100e-12):
        glitch = Glitch(1, shift, full, full)
        edge = glitch.edge()
        assert min(edge - full / 2, edge + shift - full / 2) == pytest.approx(serialiser.FIRST)
        assert glitch.stop() > max(edge, edge + shift) + full / 2


def test_glitch_job_moves_d0_away_from_the_latched_level(tmp_path):
    full = ramp(0.08)
    glitch = Glitch(1, -70e-12, full, full)
    job = serialiser.glitch_job(TYPICAL, netlist(tmp_path), PORTS, glitch, tmp_path / "run")
    lines = job.deck.splitlines()
    assert "vd1 d1 0 0" in lines
    assert any(line.startswith("vd0 d0 0 pwl(0 0 ") and line.endswith(" 1.2)") for line in lines)
    assert any(line.startswith(".meas tran peak max v(y)") for line in lines)
    assert any(line.startswith(".meas tran clock when v(ck)=0.6 rise=1") for line in lines)
    high = serialiser.glitch_job(TYPICAL, netlist(tmp_path), PORTS, Glitch(0, -70e-12, full, full), tmp_path / "b")
    assert "vd1 d1 0 1.2" in high.deck and ".meas tran peak min v(y)" in high.deck


def test_excursion_is_taken_from_the_held_rail():
    glitch = Glitch(0, -100e-12, 1e-10, 1e-10)
    values = {"peak": 1.1, "clock": 1e-9, "data": 0.9e-9}
    assert serialiser.excursion(values, glitch, VDD, "here") == pytest.approx(0.1)
    assert serialiser.excursion(values, Glitch(1, -100e-12, 1e-10, 1e-10), VDD, "here") == pytest.approx(1.1)


def test_excursion_refuses_a_run_whose_d0_is_not_where_it_was_asked():
    glitch = Glitch(1, -100e-12, 1e-10, 1e-10)
    values = {"peak": 0.05, "clock": 1e-9, "data": 0.95e-9}
    with pytest.raises(SpiceError, match="not -100.0 ps"):
        serialiser.excursion(values, glitch, VDD, "here")


@pytest.mark.parametrize("printed, says", [
    ("peak = 5.0e-02\nclock = 1.0e-09\ndata = 0.93e-09\n", None),
    ("peak = 5.0e-02\nclock = 1.0e-09\n", "no value printed for data"),
    ("peak = 5.0e-0x\nclock = 1.0e-09\ndata = 0.93e-09\n", "not a number"),
    ("peak = nan\nclock = 1.0e-09\ndata = 0.93e-09\n", "not a number"),
    ("", "no value printed for peak, clock, data"),
    ("Error: measure  peak  :  failed\nclock = 1.0e-09\ndata = 0.93e-09\npeak = 5.0e-02\n", "measure"),
])
def test_a_garbled_or_missing_value_fails_the_run(tmp_path, printed, says, fake_ngspice):
    glitch = Glitch(1, -70e-12, ramp(0.08), ramp(0.08))
    job = serialiser.glitch_job(TYPICAL, netlist(tmp_path), PORTS, glitch, tmp_path / "run")
    fake_ngspice(printed)
    if says is None:
        values = spice.run(job)
        assert serialiser.excursion(values, glitch, VDD, "run") == pytest.approx(0.05)
    else:
        with pytest.raises(SpiceError, match=says):
            spice.run(job)


def test_the_hold_bench_refuses_a_missing_netlist(tmp_path):
    path = tmp_path / "typ_1p20V_27C.lib"
    path.write_text(library_text())
    files = Files(mux=tmp_path / "none.spice", liberty=str(tmp_path / "{corner}.lib"))
    with pytest.raises(SpiceError, match="does not exist"):
        serialiser.plan_hold(TYPICAL, files, tmp_path / "runs")


def test_the_hold_bench_plans_each_edge_at_its_hold_just_before_and_30_percent_short(tmp_path):
    path = tmp_path / "typ_1p20V_27C.lib"
    path.write_text(library_text())
    files = Files(mux=netlist(tmp_path), liberty=str(tmp_path / "{corner}.lib"))
    plan = serialiser.plan_hold(TYPICAL, files, tmp_path / "runs")
    shifts = {(edge, kind): glitch.shift for edge, kind, glitch, _ in plan.runs}
    assert shifts[("rise", "hold")] == pytest.approx(-70e-12)
    assert shifts[("rise", "short")] == pytest.approx(-91e-12)
    assert shifts[("fall", "short")] == pytest.approx(-143e-12)
    assert shifts[("rise", "near")] == pytest.approx(-72e-12)
    assert {glitch.level for *_, glitch, _ in plan.runs} == {0, 1}
    assert len({job.folder for *_, job in plan.runs}) == 6


# the pair and the rate

def test_read_pair_takes_the_shift_from_the_mux_clock():
    values = {"clock": 2.66e-9, "flop_clock": 2.4e-9, "peak": 0.3, "q20": 2.585e-9, "q50": 2.6e-9, "q80": 2.615e-9}
    found = serialiser.read_pair(values, serialiser.Pair(1, 0.26e-9), VDD, "here")
    assert found.shift == pytest.approx(-60e-12)
    assert found.slew == pytest.approx(30e-12)
    assert found.clock_to_q == pytest.approx(200e-12)
    assert found.excursion == pytest.approx(0.3)
    with pytest.raises(SpiceError, match="20 % to 80 %"):
        serialiser.read_pair(values, serialiser.Pair(0, 0.26e-9), VDD, "here")


@pytest.mark.parametrize("window", [(0.2, 0.5), (0.5, 0.2)])
def test_agreement_holds_inside_the_window_in_either_order(window):
    assert serialiser.agrees(0.2, window) and serialiser.agrees(0.5, window) and serialiser.agrees(0.3, window)
    assert not serialiser.agrees(0.19, window) and not serialiser.agrees(0.51, window)


def windows(bench=(0.2, 0.5), **others):
    found = {"bench": bench, "twice the shift": (1.2, 1.23), "half the shift": (0.01, 0.008),
             "CK's falling edge": (1.2, 1.2), "other data edge": (0.03, 0.035)}
    found.update({name.replace("_", " "): window for name, window in others.items()})
    return found


def test_the_pair_agrees_inside_the_bench_window_and_apart_from_every_error():
    assert serialiser.judge_pair(VDD, 0.25, windows(), "typ_1p20V_27C") == []


@pytest.mark.parametrize("excursion, says", [(0.19, "outside the bench's"), (0.51, "outside the bench's")])
def test_the_pair_fails_outside_the_bench_window(excursion, says):
    failures = serialiser.judge_pair(VDD, excursion, windows())
    assert len(failures) == 1 and says in failures[0]


def test_the_pair_fails_where_an_error_would_still_agree():
    failures = serialiser.judge_pair(VDD, 0.25, windows(half_the_shift=(0.24, 0.3)), "typ_1p20V_27C")
    assert len(failures) == 1
    assert failures[0].startswith("typ_1p20V_27C: the bench with half the shift")


@pytest.mark.parametrize("excursion", [LIMIT, VDD - LIMIT])
def test_the_pair_must_glitch_past_the_limit_without_a_full_swing(excursion):
    failures = serialiser.judge_pair(VDD, excursion, windows(bench=(0.0, VDD)))
    assert any("not between the limit" in failure for failure in failures)


def test_the_errors_that_the_pair_must_catch():
    made = {name: make(-60e-12) for name, make in serialiser.variants(1, 50e-12, 133e-12).items()}
    assert made["bench"] == Glitch(1, -60e-12, 50e-12, 133e-12)
    assert made["twice the shift"].shift == pytest.approx(-120e-12)
    assert made["half the shift"].shift == pytest.approx(-30e-12)
    assert made["CK's falling edge"].clock_edge == "fall"
    assert made["other data edge"].level == 0


def test_glitch_job_against_the_falling_edge_closes_the_latch_first(tmp_path):
    full = ramp(0.08)
    job = serialiser.glitch_job(TYPICAL, netlist(tmp_path), PORTS, Glitch(1, -60e-12, full, full, "fall"),
                                tmp_path / "run")
    clock = next(line for line in job.deck.splitlines() if line.startswith("vck "))
    levels = [float(word) for word in clock[clock.index("(") + 1:-1].split()[1::2]]
    assert levels == [0, 0, 1.2, 1.2, 0]
    assert "v(ck)=0.6 fall=1" in job.deck


def test_equivalent_shift_in_either_order_and_beyond_the_points():
    measured = [(-60e-12, 0.5), (-55e-12, 0.3), (-50e-12, 0.2)]
    assert serialiser.equivalent_shift(measured, 0.25) == pytest.approx(-52.5e-12)
    assert serialiser.equivalent_shift(measured[::-1], 0.25) == pytest.approx(-52.5e-12)
    assert serialiser.equivalent_shift(measured, 0.7) == pytest.approx(-65e-12)
    assert serialiser.equivalent_shift(measured[::-1], 0.15) == pytest.approx(-47.5e-12)


def rate_values(highs, lows):
    values = {}
    for k, (high, low) in enumerate(zip(highs, lows)):
        values[f"high{serialiser.SETTLING + k}"] = high
        values[f"low{serialiser.SETTLING + k}"] = low
    return values


@pytest.mark.parametrize("flip", [False, True])
def test_rate_judges_the_worst_cycle_whatever_the_order(flip):
    vdd = 1.08
    highs, lows = [1.07, 0.9 * vdd, 1.0], [0.01, 0.05, 0.1 * vdd]
    if flip:
        highs, lows = highs[::-1], lows[::-1]
    passed, high, low = serialiser.reaches(rate_values(highs, lows), vdd)
    assert passed and high == pytest.approx(0.9 * vdd) and low == pytest.approx(0.1 * vdd)
    lower = [high - MILLIVOLT if high == 0.9 * vdd else high for high in highs]
    higher = [low + MILLIVOLT if low == 0.1 * vdd else low for low in lows]
    assert not serialiser.reaches(rate_values(lower, lows), vdd)[0]
    assert not serialiser.reaches(rate_values(highs, higher), vdd)[0]


def test_rate_refuses_a_run_with_too_few_cycles():
    values = rate_values([1.0, 1.0], [0.0, 0.0])
    with pytest.raises(SpiceError, match="not 3 of each"):
        serialiser.reaches(values, 1.08)


def test_rate_edges_are_80_ps_until_a_quarter_period_is_shorter():
    assert serialiser.edge_time(2e-9) == pytest.approx(ramp(0.08))
    assert serialiser.edge_time(0.3e-9) == pytest.approx(75e-12)


# on the extracted cell and the library that `make` builds

def require(files, corner_name):
    for path in (files.mux, files.library(corner_name)):
        assert Path(path).is_file(), f"{path} is missing; `make check` builds it before the tests"


@pytest.mark.parametrize("corner_name", ["typ_1p20V_27C", "slow_1p08V_125C"])
def test_d0_holds_at_its_written_hold_and_glitches_30_percent_short(tmp_path, corner_name):
    files = Files()
    require(files, corner_name)
    began = time.monotonic()
    lines, failures = serialiser.hold_benches([corner_name], files, tmp_path)
    print("\n".join(lines))
    print(f"{corner_name}: {time.monotonic() - began:.1f} s")
    assert not failures, failures


def test_the_bench_agrees_with_the_flip_flop_driving_d0(tmp_path):
    files = Files()
    require(files, "typ_1p20V_27C")
    assert files.flop.is_file(), f"{files.flop} is missing; `make check` builds it before the tests"
    began = time.monotonic()
    lines, failures = serialiser.pair_bench(files, tmp_path)
    print("\n".join(lines))
    print(f"pair: {time.monotonic() - began:.1f} s")
    assert not failures, failures


@pytest.mark.parametrize("periodic, single, agree", [
    (2.03e9, 2.03e9 / 1.15 + 1e6, True), (2.03e9, 2.03e9 / 1.15 - 1e7, False),
    (2.03e9 / 1.15 + 1e6, 2.03e9, True), (2.03e9, 2 * 2.03e9, False), (2 * 2.03e9, 2.03e9, False),
])
def test_rates_agree_within_their_share_in_either_order(periodic, single, agree):
    assert serialiser.rates_agree(periodic, single) == agree


@pytest.mark.parametrize("phase, kind, levels", [("high", "min", [0.0, 1.08, 0.0]), ("low", "max", [0.0, 1.08, 0.0, 1.08])])
def test_a_single_pulse_starts_with_the_latch_loaded(tmp_path, phase, kind, levels):
    netlist = tmp_path / "mux2_ser.spice"
    netlist.write_text(".subckt mux2_ser D0 D1 CK Y VDD VSS\nR1 Y VSS 1k\n.ends\n")
    files = Files(mux=netlist)
    corner = spice.corner(serialiser.LIMITS, "slow_1p08V_125C")
    job = serialiser.pulse_job(corner, files, 15e-15, 200e-12, phase, tmp_path)
    clock = next(line for line in job.deck.splitlines() if line.startswith("vck "))
    values = [float(word) for word in clock[clock.index("(") + 1:-1].split()][1::2]
    # a low pulse first raises the clock, so that the latch has loaded D1 while it was low
    assert [value for k, value in enumerate(values) if k == 0 or value != values[k - 1]] == levels
    assert f".meas tran far {kind} v(y)" in job.deck


def test_the_highest_half_rate_clock_agrees_with_single_pulses(tmp_path):
    files = Files()
    require(files, "slow_1p08V_125C")
    corner = spice.corner(serialiser.LIMITS, "slow_1p08V_125C")
    load = serialiser.demonstrator_load(files, corner.name)
    began = time.monotonic()
    period, high, low, where = serialiser.highest_rate(corner, files, load, tmp_path / "rate")
    single, widths = serialiser.pulse_rate(corner, files, load, tmp_path / "pulse")
    print(f"slow_1p08V_125C: {1 / period / 1e9:.2f} GHz periodic, {single / 1e9:.2f} GHz from pulses of "
          f"{widths[0] / 1e-12:.1f} and {widths[1] / 1e-12:.1f} ps, {time.monotonic() - began:.1f} s")
    assert serialiser.rates_agree(1 / period, single)


def setup_sweep(corner, netlist, shifts, folder):
    """The delay from CK's falling edge to Y's rise with D0 rising `shift` before that edge, all at
    80 ps, with D1 low and the latch shut on it by a fast rising edge first."""
    vdd = corner.vdd
    full = ramp(0.08)
    fast = ramp(0.01)
    ports = spice.subcircuit_ports(netlist, "mux2_ser")
    edge = 2e-9
    clock = spice.pwl([(0.0, 0.0), (0.3e-9, 0.0), (0.3e-9 + fast, vdd), (edge - full / 2, vdd),
                       (edge + full / 2, 0.0)])
    body = [f"vdd vdd 0 {vdd:g}", f"vck ck 0 {clock}", "vd1 d1 0 0",
            serialiser.instance(0, "mux2_ser", ports, serialiser.MUX_NETS), "cload y 0 5f"]
    lines = [".control", "set noaskquit"]
    for k, shift in enumerate(shifts):
        start = edge - shift - full / 2
        lines += [f"alter @vd0[pwl] = [ 0 0 {start:.9g} 0 {start + full:.9g} {vdd:g} ]",
                  "tran 1p 3.5e-9 0 2p",
                  f"meas tran ty when v(y)={vdd / 2:g} rise=1 td={edge - full / 2:.9g}",
                  f'let delay = ty - {edge:.9g}', f'echo "delay{k} = $&delay"', "destroy all"]
    lines.append(".endc")
    body.insert(2, f"vd0 d0 0 pwl(0 0 {edge - shifts[0] - full / 2:.9g} 0 {edge - shifts[0] + full / 2:.9g} {vdd:g})")
    text = characterise.deck("mux2_ser setup of D0 by a sweep", corner, netlist, body, "\n".join(lines))
    values = spice.run(spice.Job(text, folder, [f"delay{k}" for k in range(len(shifts))]))
    return [values[f"delay{k}"] for k in range(len(shifts))]


def test_setup_of_d0_against_a_sweep(tmp_path):
    # signoff does not simulate D0's setup before the falling edge of CK, so a
    # sweep of D0's edge across the written figure, read by straight-line
    # interpolation where the delay from CK to Y crosses 1.05 times its value
    # with early data, must give the same figure within 5 ps. The searches
    # run at a 20 ps step and the sweep at 2 ps, and a factor of 2 or the
    # other data edge would move the figure by 14 ps or more.
    files = Files()
    require(files, "typ_1p20V_27C")
    corner = spice.corner(serialiser.LIMITS, "typ_1p20V_27C")
    setup = next(timing for timing in liberty.read(files.library(corner.name)).one("cell", "mux2_ser")
                 .one("pin", "D0").find("timing") if timing.get("timing_type") == "setup_falling")
    written = setup.one("rise_constraint").numbers("values")[1][1] * 1e-9
    shifts = [0.5e-9] + [written + k * 4e-12 for k in range(-4, 5)]
    early, *delays = setup_sweep(corner, files.mux, shifts, tmp_path)
    limit = 1.05 * early
    points = sorted(zip(shifts[1:], delays))
    crossings = [(a, b) for a, b in zip(points, points[1:]) if (a[1] - limit) * (b[1] - limit) <= 0]
    assert crossings, f"the delay does not cross {limit:.4g} s across {points}"
    (shift1, delay1), (shift2, delay2) = crossings[-1]
    estimate = shift1 + (limit - delay1) * (shift2 - shift1) / (delay2 - delay1)
    print(f"setup of a rising D0: written {written / 1e-12:.1f} ps, sweep {estimate / 1e-12:.1f} ps, early data "
          f"{early / 1e-12:.1f} ps, " + ", ".join(f"{s / 1e-12:.1f}: {d / 1e-12:.1f}" for s, d in points))
    assert abs(estimate - written) < 5e-12
