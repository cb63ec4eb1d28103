import math
from pathlib import Path

import pytest

from ogee import metrics, study
from ogee.metrics import MetricsError
from ogee.spice import SpiceError
from ogee.study import StudyError

PS = 1e-12
FJ = 1e-15
VDD = 1.2


def test_clock_to_output_is_the_larger_edge():
    assert metrics.clock_to_output(230 * PS, 200 * PS) == 230 * PS, "clock-to-output is not the larger edge"
    assert metrics.clock_to_output(200 * PS, 230 * PS) == 230 * PS, "clock-to-output is not the larger edge"


def test_setup_is_the_larger_edge():
    assert metrics.setup(45 * PS, 12 * PS) == 45 * PS
    assert metrics.setup(12 * PS, 45 * PS) == 45 * PS
    assert metrics.setup(-20 * PS, -5 * PS) == -5 * PS


def test_hold_is_the_larger_edge():
    assert metrics.hold(80 * PS, 60 * PS) == 80 * PS
    assert metrics.hold(60 * PS, 80 * PS) == 80 * PS
    assert metrics.hold(-20 * PS, -35 * PS) == -20 * PS


def test_total_delay_and_energies():
    assert metrics.total_delay(230 * PS, 45 * PS) == pytest.approx(275 * PS)
    assert metrics.total_delay(230 * PS, -30 * PS) == pytest.approx(200 * PS)
    assert metrics.energy_per_transition(56 * FJ, 44 * FJ) == pytest.approx(50 * FJ)
    assert metrics.clock_energy(25 * FJ, 27 * FJ) == pytest.approx(26 * FJ)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, "230p", None, True])
def test_a_value_that_is_not_a_finite_number_is_refused(value):
    with pytest.raises(MetricsError):
        metrics.clock_to_output(value, 200 * PS)
    with pytest.raises(MetricsError):
        metrics.setup(10 * PS, value)
    with pytest.raises(MetricsError):
        metrics.clock_energy(value, 26 * FJ)


def test_delays_and_energies_below_zero_are_refused():
    with pytest.raises(MetricsError):
        metrics.clock_to_output(-230 * PS, 200 * PS)
    with pytest.raises(MetricsError):
        metrics.clock_to_output(230 * PS, 0.0)
    with pytest.raises(MetricsError):
        metrics.total_delay(230 * PS, -240 * PS)
    with pytest.raises(MetricsError):
        metrics.energy_per_transition(56 * FJ, -44 * FJ)


def test_activity_check_inside_the_limit():
    # mean of clock energy 26 fJ and energy per transition 50 fJ is 38 fJ
    assert metrics.activity_check(38 * FJ, 26 * FJ, 50 * FJ) == pytest.approx(0)
    assert metrics.activity_check(38 * 1.049 * FJ, 26 * FJ, 50 * FJ) == pytest.approx(0.049)
    assert metrics.activity_check(38 * 0.951 * FJ, 26 * FJ, 50 * FJ) == pytest.approx(-0.049)


@pytest.mark.parametrize("share", [1.051, 0.949])
def test_activity_check_just_past_the_limit(share):
    with pytest.raises(MetricsError, match="activity 0.25"):
        metrics.activity_check(38 * share * FJ, 26 * FJ, 50 * FJ)


def test_activity_check_refuses_a_limit_that_is_no_share():
    with pytest.raises(MetricsError):
        metrics.activity_check(38 * FJ, 26 * FJ, 50 * FJ, limit=1.5)


def test_activity_counts_data_transitions_against_the_clock():
    assert study.activity(study.PATTERN, *study.WINDOWS["repeats"]) == study.ACTIVITY == 0.25
    assert study.activity((0, 0, 0, 0, 1, 1, 1, 1) * 2, 8, 16) == 0.125
    assert study.activity((0, 1) * 4, 2, 8) == 0.5


def test_the_bench_measures_whole_segments():
    assert study.activity(study.PATTERN, *study.WINDOWS["toggle"]) == 0.5
    for name in ("state0", "state1"):
        assert study.activity(study.PATTERN, *study.WINDOWS[name]) == 0
    assert (study.PATTERN[study.RISE_CYCLE], study.PATTERN[study.FALL_CYCLE]) == (1, 0)
    assert len(study.EDGES["rise"]) == len(study.EDGES["fall"])


# charge in fC that each measured window draws, over all counted supplies
CHARGES = {"toggle": 4 * 42.0, "state0": 3 * 21.7, "state1": 3 * 21.8, "repeats": 8 * 31.9}


def bench_text():
    """What ngspice prints for a plausible bench run, in its own layout."""
    values = {"c2q_rise": 228 * PS, "c2q_fall": 199 * PS, "clk_low": 1000 * PS, "clk_high": 1030 * PS,
              "d_low": 900 * PS, "d_high": 940 * PS}
    values |= {f"level{k}": level * VDD for k, level in enumerate(study.PATTERN)}
    charges = dict(CHARGES)
    charges |= {f"cycle{k}": 47.0 for k in study.EDGES["rise"]} | {f"cycle{k}": 37.0 for k in study.EDGES["fall"]}
    for tag, charge in charges.items():
        for name, share in zip(study.energy_names(f"e_{tag}", study.COUNTED), (0.7, 0.25, 0.05)):
            values[name] = -charge * share * FJ
    assert set(values) == set(study.bench_names())
    return "\n".join(f"{name:<20}=  {value:.6e}" for name, value in values.items()) + "\n"


def test_the_bench_reader_takes_a_whole_run():
    figures = study.read_bench(bench_text(), VDD)
    assert figures["clock_to_output_rise"] == pytest.approx(228 * PS)
    assert figures["energy_rise"] == pytest.approx(47.0 * VDD * FJ)
    assert figures["energy_fall"] == pytest.approx(37.0 * VDD * FJ)
    assert figures["energy_state0"] == pytest.approx(21.7 * VDD * FJ)
    assert figures["energy_repeats"] == pytest.approx(31.9 * VDD * FJ)


def test_a_missing_value_fails():
    text = "".join(line + "\n" for line in bench_text().splitlines() if not line.startswith("e_state1_vdata"))
    with pytest.raises(SpiceError, match="e_state1_vdata"):
        study.read_bench(text, VDD)


@pytest.mark.parametrize("garbage", ["failed", "nan", "1.2.3e-10", "2.3e-1O"])
def test_a_garbled_value_fails(garbage):
    text = bench_text().replace("c2q_fall            =  1.990000e-10", f"c2q_fall            =  {garbage}")
    assert garbage in text
    with pytest.raises(SpiceError, match="c2q_fall"):
        study.read_bench(text, VDD)


def test_an_output_that_missed_its_level_fails():
    text = bench_text().replace(f"level4              =  {VDD:.6e}", "level4              =  6.000000e-01")
    with pytest.raises(SpiceError, match="after cycle 4"):
        study.read_bench(text, VDD)


def test_a_negative_delay_fails_in_the_metrics():
    figures = study.read_bench(bench_text().replace("2.280000e-10", "-2.280000e-10"), VDD)
    figures |= {"setup_rise": 13 * PS, "setup_fall": 45 * PS}
    with pytest.raises(MetricsError):
        study.study_metrics(figures)


SETUP = "ogee_reference = 2.27824E-10\nogee_high_passes = 1\nogee_all_pass = 0\nogee_boundary = 2.72461E-11\n"


def test_the_setup_reader_takes_the_last_passing_trial():
    text = SETUP.replace("ogee_high_passes = 1\n", "ogee_high_passes = 1\nstudy_setup = 3.9E-10\n")
    text += "study_setup = 1.2567E-11\n"
    assert study.read_search(text, "setup") == pytest.approx(12.567 * PS)


@pytest.mark.parametrize("fault", [
    ("study_setup = 1.2567E-11\n", ""),
    ("ogee_high_passes = 1", "ogee_high_passes = 0"),
    ("ogee_all_pass = 0", "ogee_all_pass = 1"),
    ("ogee_reference = 2.27824E-10", "ogee_reference = 1"),
    ("ogee_boundary = 2.72461E-11", "ogee_boundary = $hi"),
])
def test_a_setup_search_that_did_not_hold_fails(fault):
    text = (SETUP + "study_setup = 1.2567E-11\n").replace(*fault)
    with pytest.raises(SpiceError):
        study.read_search(text, "setup")


def test_ports_are_placed_by_name():
    ports = ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert study.connections("sg13g2_dfrbp_1", "kit.spice", ports) == [
        "q", "open_q_n", "clk", "d", "vdd_cell", "vdd_cell", "0"]


@pytest.mark.parametrize("ports", [["D", "CLK", "Q", "VDD", "VSS", "SCE"], ["D", "CLK", "VDD", "VSS"]])
def test_a_port_that_cannot_be_placed_is_refused(ports):
    with pytest.raises(StudyError):
        study.connections("dff_nokit", "cell.spice", ports)


def signoff_environment(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
            "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "typ_1p20V_27C", "SIGNOFF_VDD": "1.2",
            "SIGNOFF_TEMP": "27"}


def test_the_signoff_environment_gives_the_corner(tmp_path):
    corner, header, netlist, folder = study.signoff_corner(signoff_environment(tmp_path))
    assert (corner.name, corner.vdd, corner.temp) == ("typ_1p20V_27C", 1.2, 27.0)
    assert header == (tmp_path / "header.spice").resolve()


@pytest.mark.parametrize("change", [
    {"SIGNOFF_HEADER": ""}, {"SIGNOFF_DIR": ""}, {"SIGNOFF_VDD": "1.2V"}, {"SIGNOFF_TEMP": "hot"},
    {"SIGNOFF_HEADER": "missing/header.spice"},
])
def test_a_missing_or_garbled_signoff_environment_fails(tmp_path, change):
    with pytest.raises(StudyError):
        study.signoff_corner(signoff_environment(tmp_path) | change)


def test_versus_kit_fails_without_the_kit_netlist(tmp_path):
    with pytest.raises(StudyError, match="signoff extract"):
        study.versus_kit(["dff_tgms_x1"], tmp_path / "sg13g2_dfrbp_1.spice", signoff_environment(tmp_path))


@pytest.mark.parametrize("cells, says", [
    ([study.KIT_CELL], "the kit flip-flop"),
    (["dff_tgms_x1", study.KIT_CELL], "the kit flip-flop"),
    (["dff_tgms_x1", "dff_tgms_x1"], "named twice"),
    ([], "no cell"),
    ("dff_tgms_x1", "a list of cells"),
])
def test_versus_kit_refuses_cells_it_cannot_compare(tmp_path, cells, says):
    with pytest.raises(StudyError, match=says):
        study.versus_kit(cells, tmp_path / "sg13g2_dfrbp_1.spice", signoff_environment(tmp_path))


def test_versus_kit_needs_every_cell_in_the_netlist(tmp_path):
    kit_netlist = tmp_path / "sg13g2_dfrbp_1.spice"
    kit_netlist.write_text("* kit\n")
    environment = signoff_environment(tmp_path)
    Path(environment["SIGNOFF_NETLIST"]).write_text(".subckt dff_tgms_x1 D CLK Q VDD VSS\n.ends\n")
    with pytest.raises(SpiceError, match="holds no subcircuit dff_tspc_x1"):
        study.versus_kit(["dff_tgms_x1", "dff_tspc_x1"], kit_netlist, environment)


def test_the_hold_reader_takes_its_own_name():
    assert study.read_search(SETUP + "study_hold = 9.1E-11\n", "hold") == pytest.approx(91 * PS)
    with pytest.raises(SpiceError, match="study_hold"):
        study.read_search(SETUP + "study_setup = 1E-11\n", "hold")
