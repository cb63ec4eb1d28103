from pathlib import Path

import pytest

from ogee import liberty, running, spice
from ogee.divider import Divider
from ogee.liberty import LibertyError
from ogee.running import Found, RunningError
from ogee.spice import SpiceError
from conftest import listed

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "central.limits.toml"
NETLIST = ROOT / "build" / "extracted" / "div2.spice"

# the demonstrator's word-clock net and the half-rate clock that div2 divides
LOAD = 45e-15
PERIOD = 0.5e-9
# Longest 20 % to 80 % edge on Q or QB into that load, the drive that
# design-review row R1 asks of the divider.
EDGE = 200e-12


def edges(corner, folder):
    """The 20 % to 80 % times and the 50 % points of the second rising and falling edge of Q and QB."""
    vdd = corner.vdd
    body = [f".include {NETLIST}", f"vdd vdd 0 {vdd:g}",
            f"vclk clk 0 pulse(0 {vdd:g} 1n 20p 20p {PERIOD / 2 - 20e-12:.6g} {PERIOD:.6g})",
            "x1 clk q qb vdd 0 div2", f"cq q 0 {LOAD:g}", f"cqb qb 0 {LOAD:g}", f".ic v(x1.qn)={vdd:g}"]
    names = []
    for pin in ("q", "qb"):
        for sense in ("rise", "fall"):
            for share in (0.2, 0.5, 0.8):
                name = f"{pin}_{sense}_{round(share * 100)}"
                body.append(f".meas tran {name} when v({pin})={share * vdd:.6g} {sense}=2")
                names.append(name)
        body += [f".meas tran {pin}_high max v({pin}) from=3n to=4n", f".meas tran {pin}_low min v({pin}) from=3n to=4n"]
        names += [f"{pin}_high", f"{pin}_low"]
    deck = "\n".join(["* div2 driving the word-clock net", spice.header(corner).rstrip(), *body,
                      ".tran 1p 5n 0 2p", ".end"]) + "\n"
    return spice.run(spice.Job(deck, folder, names))


@pytest.mark.parametrize("corner_name", ["typ_1p20V_27C", "slow_1p08V_125C"])
def test_div2_drives_the_word_clock_net(tmp_path, corner_name):
    assert NETLIST.is_file(), f"{NETLIST} is missing; run make, which extracts it"
    corner = spice.corner(LIMITS, corner_name)
    found = edges(corner, tmp_path)
    for pin in ("q", "qb"):
        assert found[f"{pin}_high"] > 0.9 * corner.vdd and found[f"{pin}_low"] < 0.1 * corner.vdd
        rise = found[f"{pin}_rise_80"] - found[f"{pin}_rise_20"]
        fall = found[f"{pin}_fall_20"] - found[f"{pin}_fall_80"]
        print(f"{corner.name} {pin}: rise {rise * 1e12:.0f} ps, fall {fall * 1e12:.0f} ps")
        assert 0 < rise < EDGE and 0 < fall < EDGE
    # Q follows QB's complement one inverter later
    assert found["q_rise_50"] > found["qb_fall_50"] and found["q_fall_50"] > found["qb_rise_50"]
    print(f"{corner.name} Q after QB: {(found['q_rise_50'] - found['qb_fall_50']) * 1e12:.0f} ps rising, "
          f"{(found['q_fall_50'] - found['qb_rise_50']) * 1e12:.0f} ps falling")


# div2 running from time zero against its Liberty

MISS = "miss:characterise:div2_running"
CASE = ROOT / "tests" / "cases" / "running_divider.lib"


@pytest.mark.xfail(listed(MISS), strict=True, reason=f"a listed miss, {MISS} in signoff/pending")
def test_running_divider_meets_its_liberty_at_both_corners(tmp_path):
    assert NETLIST.is_file(), f"{NETLIST} is missing; run make, which extracts it"
    found = running.compare(folder=tmp_path)
    print(running.report(found))
    assert len(found) == 2 * len(running.POINTS) * 8
    assert all(each.met for each in found), [each for each in found if not each.met]


def table_entry(*point):
    return running.written(liberty.read(CASE), CASE, "div2", *point)


def entry(running_ps, written_ps):
    return Found("typ_1p20V_27C", 0.01, 0.001, "Q", "cell_rise", running_ps * 1e-12, written_ps * 1e-12)


@pytest.mark.parametrize("running_ps, met", [(209.9, True), (210.1, False), (190.1, True), (189.9, False)])
def test_a_running_delay_meets_the_table_within_five_percent(running_ps, met):
    assert entry(running_ps, 200).met == met


@pytest.mark.parametrize("running_ps, met", [(21.9, True), (22.1, False), (18.1, True), (17.9, False)])
def test_a_short_time_meets_the_table_within_two_picoseconds(running_ps, met):
    assert entry(running_ps, 20).met == met


def test_the_report_marks_only_the_entries_outside():
    lines = running.report([entry(215, 200), entry(205, 200)]).splitlines()
    assert lines[1].endswith("outside") and not lines[2].endswith("outside")


def test_a_table_entry_is_read_at_its_grid_point():
    # slew picks the row and load the column
    assert table_entry("Q", "cell_rise", 0.08, 0.001) == pytest.approx(0.25e-9)
    assert table_entry("Q", "cell_rise", 0.01, 0.01) == pytest.approx(0.21e-9)


def test_an_index_of_the_table_itself_comes_before_its_templates():
    assert table_entry("Q", "cell_fall", 0.02, 0.1) == pytest.approx(0.34e-9)
    with pytest.raises(LibertyError, match="without 0.08"):
        table_entry("Q", "cell_fall", 0.08, 0.1)


@pytest.mark.parametrize("slew, load", [(0.03, 0.001), (0.01, 0.003)])
def test_a_point_off_the_grid_is_refused(slew, load):
    with pytest.raises(LibertyError, match="without"):
        table_entry("Q", "cell_rise", slew, load)


def test_a_table_whose_template_is_missing_is_refused():
    with pytest.raises(LibertyError, match="defined 0 times"):
        table_entry("Q", "rise_transition", 0.01, 0.001)


def stand_in(tmp_path):
    """A netlist with div2's ports and state net that no run reaches, for cases that fail before ngspice."""
    path = tmp_path / "div2.spice"
    path.write_text(".subckt div2 CLK Q QB VDD VSS\nr1 Q qn 1k\nr2 qn QB 1k\n.ends\n")
    return path


def test_a_missing_or_garbled_liberty_is_refused(tmp_path):
    with pytest.raises(LibertyError, match="Liberty file .* does not exist"):
        running.compare(["typ_1p20V_27C"], netlist=stand_in(tmp_path), lib_folder=tmp_path, folder=tmp_path / "runs")
    (tmp_path / "ogee_central_typ_1p20V_27C.lib").write_text(CASE.read_text()[:600])
    with pytest.raises(LibertyError, match="ogee_central_typ_1p20V_27C.lib: "):
        running.compare(["typ_1p20V_27C"], netlist=stand_in(tmp_path), lib_folder=tmp_path, folder=tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


def test_a_pin_without_a_rising_edge_arc_or_a_missing_table_is_refused():
    with pytest.raises(LibertyError, match="0 rising_edge arcs"):
        table_entry("CLK", "cell_rise", 0.01, 0.001)
    with pytest.raises(LibertyError, match="0 fall_transition groups"):
        table_entry("Q", "fall_transition", 0.01, 0.001)


def measured(**changes):
    """What ngspice would print for a divider that toggles cleanly at 1.2 V."""
    values = {}
    for tag, start, end in (("q_rise", 0.0, 1.2), ("qb_rise", 1.2, 0.0), ("q_fall", 1.2, 0.0), ("qb_fall", 0.0, 1.2)):
        at = running.edge(running.MEASURED[tag.split("_")[1]])
        values.update({f"t_{tag}": at + 200e-12, f"a_{tag}": at + 190e-12, f"b_{tag}": at + 210e-12,
                       f"v0_{tag}": start, f"v1_{tag}": end})
    values.update(changes)
    return values


def test_clean_edges_are_read_as_delay_and_slew():
    corner = spice.corner(running.LIMITS, "typ_1p20V_27C")
    found = running.read_running(measured(), Divider("div2"), corner, 0.01)
    assert found[("Q", "cell_rise")] == pytest.approx(200e-12)
    assert found[("QB", "fall_transition")] == pytest.approx(20e-12)
    assert len(found) == 8


@pytest.mark.parametrize("changes, message", [({"v0_q_rise": 0.2}, "before the rising clock edge at 5 ns"),
                                              ({"v1_qb_fall": 1.0}, "after the rising clock edge at 7 ns"),
                                              ({"t_q_fall": running.edge(3) - 1e-12}, "not positive")])
def test_an_output_off_its_rail_or_ahead_of_the_clock_is_refused(changes, message):
    corner = spice.corner(running.LIMITS, "typ_1p20V_27C")
    with pytest.raises(RunningError, match=message):
        running.read_running(measured(**changes), Divider("div2"), corner, 0.01)


def test_a_clock_slew_too_slow_for_the_period_is_refused():
    with pytest.raises(RunningError, match="does not fit"):
        running.clock_source(1.2, 0.64)


def test_a_missing_netlist_or_one_without_the_state_net_is_refused(tmp_path):
    with pytest.raises(SpiceError, match="does not exist"):
        running.compare(netlist=tmp_path / "none.spice", folder=tmp_path / "runs")
    plain = tmp_path / "div2.spice"
    plain.write_text(".subckt div2 CLK Q QB VDD VSS\nr1 Q state 1k\nr2 state QB 1k\n.ends\n")
    with pytest.raises(SpiceError, match="has no net qn"):
        running.compare(netlist=plain, folder=tmp_path / "runs")


def test_the_command_fails_where_a_liberty_is_missing(tmp_path, capsys):
    assert running.main(["--corner", "typ_1p20V_27C", "--lib", str(tmp_path)]) == 2
    assert "Liberty file" in capsys.readouterr().err
