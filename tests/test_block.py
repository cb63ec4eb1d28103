import re
import shutil
from pathlib import Path

import pytest

from ogee import block

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "block" / "central"
CENTRAL = ("dff_tgms_x1", "dff_tspc_x1", "div2", "prbs_xor", "mux2_ser")
PRINTED = "ogee_setup_slack_ns = 0.3324\nogee_hold_slack_ns = -0.0123\nogee_period_ns = 2.000000\n"


def test_read_takes_both_slacks_and_the_period():
    found = block.read("report text\n" + PRINTED, "slow_1p08V_125C")
    assert found == block.Timing("slow_1p08V_125C", 0.3324, -0.0123, 2.0)


@pytest.mark.parametrize("edit, says", [
    (lambda text: text.replace("ogee_hold_slack_ns = -0.0123\n", ""), "no value printed for hold_slack_ns"),
    (lambda text: "", "no value printed for setup_slack_ns"),
    (lambda text: text.replace("0.3324", "0.33x4"), "not a number"),
    (lambda text: text.replace("0.3324", "nan"), "not a finite number"),
    (lambda text: text.replace("2.000000", "0"), "clock period is 0"),
])
def test_read_refuses_a_missing_or_garbled_report(edit, says):
    with pytest.raises(block.BlockError, match=says):
        block.read(edit(PRINTED), "typ_1p20V_27C")


def test_script_needs_every_file_of_the_block(tmp_path):
    with pytest.raises(block.BlockError, match="6_final.v is missing"):
        block.script("typ_1p20V_27C", results=tmp_path)


def test_a_corner_without_a_kit_liberty_is_refused():
    with pytest.raises(block.BlockError, match="no kit Liberty"):
        block.kit_liberty("fast_1p32V_m40C")


@pytest.mark.parametrize("home, says", [(None, "FLOW_HOME is not set"), ("/nonexistent", "has no platform")])
def test_the_platform_needs_the_flow(monkeypatch, home, says):
    if home is None:
        monkeypatch.delenv("FLOW_HOME", raising=False)
    else:
        monkeypatch.setenv("FLOW_HOME", home)
    with pytest.raises(block.BlockError, match=says):
        block.platform_dir()


def test_the_timing_run_needs_sta(monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(block.BlockError, match="sta is not on PATH"):
        block.run("typ_1p20V_27C")


def test_the_routed_block_is_timed_at_both_corners(tmp_path):
    for corner in block.CORNERS:
        found = block.run(corner, folder=tmp_path)
        assert found.period == pytest.approx(2.0)
        assert (tmp_path / corner / "timing.out").read_text().count("Startpoint:") >= 2


def planted(tmp_path, edit):
    results = tmp_path / "results"
    results.mkdir()
    for name in ("6_final.v", "6_final.sdc", "6_final.spef"):
        (results / name).write_text((block.RESULTS / name).read_text())
    sdc = results / "6_final.sdc"
    text = sdc.read_text()
    assert edit(text) != text
    sdc.write_text(edit(text))
    return results


@pytest.mark.parametrize("edit, says", [
    (lambda text: re.sub(r"create_generated_clock[^\n]*(\\\n[^\n]*)*\n", "", text), "Warning"),
    (lambda text: text + "set_load 0.01 [get_ports nothere]\n", "Warning"),
    (lambda text: text + "no_such_command\n", "sta exited"),
])
def test_a_timing_run_that_leaves_a_part_untimed_or_breaks_fails(tmp_path, edit, says):
    results = planted(tmp_path, edit)
    with pytest.raises(block.BlockError, match=says):
        block.run("typ_1p20V_27C", results=results, folder=tmp_path / "runs")


def test_a_slack_where_no_path_was_timed_is_refused():
    with pytest.raises(block.BlockError, match="no path was timed"):
        block.read(PRINTED.replace("0.3324", "1.0000000433293989e+39"), "typ_1p20V_27C")


def definition():
    path = block.RESULTS / "6_final.def"
    assert path.is_file(), f"{path} is missing; `make block` writes it"
    return path.read_text()


def test_metal2_tracks_stand_on_the_tech_lef_grid():
    tech = block.platform_dir() / "lef" / "sg13g2_tech.lef"
    layer = re.search(r"LAYER Metal2\b(.*?)END Metal2", tech.read_text(), re.S).group(1)
    pitch = float(re.search(r"PITCH\s+([\d.]+)", layer).group(1))
    offset = float(re.search(r"OFFSET\s+([\d.]+)", layer).group(1))
    text = definition()
    units = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    tracks = re.findall(r"TRACKS [XY] (\d+) DO \d+ STEP (\d+) LAYER Metal2 ;", text)
    assert len(tracks) == 2
    for start, step in tracks:
        assert int(step) == round(pitch * units)
        assert (int(start) - round(offset * units)) % int(step) == 0


def test_the_block_keeps_every_central_instance_and_no_decap():
    drawn = (BLOCK / "central.v").read_text()
    routed = (block.RESULTS / "6_final.v").read_text()
    for cell in CENTRAL:
        count = len(re.findall(rf"^\s*{cell}\s+\w+", drawn, re.M))
        assert count >= 1
        assert len(re.findall(rf"^\s*{cell}\s+\w+", routed, re.M)) == count
    components = definition()
    assert "sg13g2_fill_1" in components
    assert "sg13g2_decap" not in components
