import re
from bisect import bisect_right
from pathlib import Path

import pytest

from ogee import block, liberty, timing

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("typ_1p20V_27C", "slow_1p08V_125C")


def fake(closing, hold=0.0):
    """A timer whose setup closes at half-rate periods of `closing` ns and more, with a fixed hold slack."""
    def timer(corner, period, folder, root, verilog):
        return block.Timing(corner, period - closing, hold, period)
    return timer


def test_the_highest_rate_is_found_to_a_picosecond():
    rate = timing.highest_rate("typ_1p20V_27C", timer=fake(0.4567))
    assert 2 / rate == pytest.approx(0.4567, abs=timing.RESOLUTION_NS)
    assert 2 / rate >= 0.4567


def test_a_hold_that_never_closes_leaves_no_rate_and_setup_alone_still_has_one():
    timer = fake(0.4567, hold=-0.1)
    assert timing.highest_rate("typ_1p20V_27C", timer=timer) is None
    assert 2 / timing.highest_rate("typ_1p20V_27C", ("setup",), timer=timer) == pytest.approx(0.4567, abs=0.001)


def test_a_search_that_closes_at_its_fastest_period_fails():
    with pytest.raises(timing.TimingError, match="close even at"):
        timing.highest_rate("typ_1p20V_27C", timer=fake(0.05))


@pytest.mark.parametrize("setup, hold", [(-0.001, 0.2), (0.2, -0.001)])
def test_either_slack_below_zero_fails_to_close(setup, hold):
    assert not timing.closes(block.Timing("typ_1p20V_27C", setup, hold, 0.5))
    assert timing.closes(block.Timing("typ_1p20V_27C", 0.0, 0.0, 0.5))


def test_the_script_needs_its_files_and_a_period(tmp_path):
    with pytest.raises(timing.TimingError, match="netlist"):
        timing.script("typ_1p20V_27C", 0.5, tmp_path / "none.v")
    with pytest.raises(timing.TimingError, match="half-rate period"):
        timing.script("typ_1p20V_27C", 0.0, ROOT / "demo" / "demonstrator.v")


@pytest.mark.parametrize("corner", CORNERS)
def test_the_demonstrator_is_timed_at_the_stated_rate(tmp_path, corner):
    found = timing.run(corner, timing.PERIOD_NS, tmp_path)
    assert found.period == pytest.approx(0.5)
    text = (tmp_path / corner / "500ps" / "timing.out").read_text()
    assert "wclk" in text and "(generated)" in text
    # the loopback sampling path through the last stage's select and the D0 hold are both timed
    assert re.search(r"\^ last/CK \(mux2_ser\)\n.*last/Y \(mux2_ser\)\n.*sample_(odd|even)/D", text)
    assert "last/D0 (mux2_ser)" in text


def test_a_demonstrator_with_an_unclocked_stage_fails_its_timing(tmp_path):
    root = tmp_path / "copy"
    (root / "demo").mkdir(parents=True)
    (root / "lib").mkdir()
    for name in ("demonstrator.cdl", "demonstrator.sdc"):
        (root / "demo" / name).write_text((ROOT / "demo" / name).read_text())
    (root / "lib" / "ogee_central_typ_1p20V_27C.lib").write_text(
        (ROOT / "lib" / "ogee_central_typ_1p20V_27C.lib").read_text())
    sdc = root / "demo" / "demonstrator.sdc"
    text = sdc.read_text()
    unclocked = re.sub(r"create_generated_clock .*\\\n.*\n", "", text)
    assert unclocked != text
    sdc.write_text(unclocked)
    verilog = timing.structure(tmp_path / "runs", root / "demo" / "demonstrator.cdl")
    with pytest.raises(block.BlockError, match="Warning"):
        timing.run("typ_1p20V_27C", timing.PERIOD_NS, tmp_path / "runs", root, verilog)


def lookup(table, template, slew, load):
    """Bilinear interpolation in a Liberty table indexed by input slew and output load, which takes the indexes
    of its template where it gives none."""
    indexes = table if "index_1" in table.attributes else template
    slews, loads = indexes.numbers("index_1")[0], indexes.numbers("index_2")[0]
    values = table.numbers("values")

    def bracket(points, x):
        k = min(max(bisect_right(points, x) - 1, 0), len(points) - 2)
        return k, (x - points[k]) / (points[k + 1] - points[k])

    i, u = bracket(slews, slew)
    j, v = bracket(loads, load)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


_step = re.compile(r"^\s*(?:(\d+\.\d+)\s+)?(\d+\.\d+)\s+(\d+\.\d+)\s+(\d+\.\d+)\s+([v^])\s+(\w+)/(\w+)\s+\((\w+)\)$")


def test_the_worst_setup_path_at_slow_agrees_with_the_liberty_tables(tmp_path):
    # the path from the word clock through div2 and first_a into retime_a, by hand from the committed tables
    timing.run("slow_1p08V_125C", timing.PERIOD_NS, tmp_path)
    text = (tmp_path / "slow_1p08V_125C" / "500ps" / "timing.out").read_text()
    path = text[text.index("Path Type: max"):]
    steps = [_step.match(line) for line in path.split("data arrival time")[0].splitlines()]
    steps = [step for step in steps if step]
    lib = liberty.read(ROOT / "lib" / "ogee_central_slow_1p08V_125C.lib")
    checked = 0
    for into, out in zip(steps, steps[1:]):
        # the project's cells only; the PDK's inverters in the clock path are the PDK's figures
        if into.group(6) != out.group(6) or out.group(1) is None or not lib.find("cell", out.group(8)):
            continue
        cell = lib.one("cell", out.group(8))
        arcs = [group for group in cell.one("pin", out.group(7)).find("timing")
                if group.attributes.get("related_pin") == into.group(7)]
        edge_type = {"^": "rising_edge", "v": "falling_edge"}[into.group(5)]
        arcs = [group for group in arcs if group.attributes.get("timing_type", edge_type) == edge_type] or arcs
        table = arcs[0].one("cell_rise" if out.group(5) == "^" else "cell_fall")
        template = lib.one("lu_table_template", table.name)
        by_hand = lookup(table, template, float(into.group(2)), float(out.group(1)))
        assert float(out.group(3)) == pytest.approx(by_hand, rel=0.01)
        checked += 1
    # div2's clock-to-output in the word clock's path and first_a's select to Y
    assert checked == 2
