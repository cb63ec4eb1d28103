from pathlib import Path

import pytest

from ogee import spice

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "central.limits.toml"
BENCH = ROOT / "benches" / "stopped_clock.sp"
STAND_INS = ROOT / "tests" / "cases" / "stopped_clock_cells.spice"


def stopped_clock(cell, netlist, corner, folder):
    """The bench as signoff runs it: its own lines after the corner's models and the cell."""
    body = BENCH.read_text().splitlines()
    deck = "\n".join([body[0], spice.header(corner).rstrip(), f".include {Path(netlist).resolve()}",
                      *(line.replace(" dff_tgms_x1", f" {cell}") if line.startswith("x") else line
                        for line in body[1:])]) + "\n"
    return spice.run(spice.Job(deck, folder, ["dff_tgms_x1_lost_bits"]))["dff_tgms_x1_lost_bits"]


@pytest.mark.parametrize("cell, lost", [("follows_data", 4), ("stuck_low", 2)])
def test_stopped_clock_counts_lost_bits(tmp_path, cell, lost):
    corner = spice.corner(LIMITS, "typ_1p20V_27C")
    assert stopped_clock(cell, STAND_INS, corner, tmp_path) == lost


def test_stopped_clock_on_dff_tgms_x1(tmp_path):
    netlist = ROOT / "build" / "extracted" / "dff_tgms_x1.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make, which extracts it"
    corner = spice.corner(LIMITS, "slow_1p08V_125C")
    assert stopped_clock("dff_tgms_x1", netlist, corner, tmp_path) == 0
