from pathlib import Path

import pytest

from ogee import spice

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "central.limits.toml"
BENCH = ROOT / "benches" / "stopped_clock.sp"
STAND_INS = ROOT / "tests" / "cases" / "stopped_clock_cells.spice"
CELLS = ("dff_tgms_x1", "dff_tspc_x1")
FIGURES = [f"{cell}_lost_bits" for cell in CELLS]


def stopped_clock(cells, netlists, corner, folder):
    """The bench as signoff runs it, its own lines after the corner's models and the cells,
    with each of its cells replaced as `cells` maps it; the lost bits of each."""
    body = BENCH.read_text().splitlines()
    lines = []
    for line in body[1:]:
        if line.startswith("x"):
            words = line.split()
            line = " ".join(words[:-1] + [cells[words[-1]]])
        lines.append(line)
    deck = "\n".join([body[0], spice.header(corner).rstrip(),
                      *(f".include {Path(netlist).resolve()}" for netlist in netlists), *lines]) + "\n"
    return spice.run(spice.Job(deck, folder, FIGURES))


@pytest.mark.parametrize("tgms, tspc, lost", [("follows_data", "stuck_low", (4, 2)),
                                              ("stuck_low", "follows_data", (2, 4))])
def test_stopped_clock_counts_lost_bits(tmp_path, tgms, tspc, lost):
    corner = spice.corner(LIMITS, "typ_1p20V_27C")
    found = stopped_clock({"dff_tgms_x1": tgms, "dff_tspc_x1": tspc}, [STAND_INS], corner, tmp_path)
    assert (found["dff_tgms_x1_lost_bits"], found["dff_tspc_x1_lost_bits"]) == lost


def test_stopped_clock_on_the_drawn_cells_at_125C(tmp_path):
    netlists = [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in CELLS]
    for netlist in netlists:
        assert netlist.is_file(), f"{netlist} is missing; run make, which extracts it"
    corner = spice.corner(LIMITS, "slow_1p08V_125C")
    found = stopped_clock({cell: cell for cell in CELLS}, netlists, corner, tmp_path)
    assert found["dff_tgms_x1_lost_bits"] == 0
    assert found["dff_tspc_x1_lost_bits"] >= 1
