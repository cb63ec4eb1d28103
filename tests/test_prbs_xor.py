from pathlib import Path

import pytest

from ogee import liberty, spice
from ogee.characterise import ramp

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "central.limits.toml"
CANDIDATES = ROOT / "tests" / "cases" / "xor_topologies.spice"
TYPICAL_LIB = ROOT / "lib" / "ogee_central_typ_1p20V_27C.lib"
CHOSEN = "shared_footer"
OTHERS = ("split_footer", "xor_then_or")

# The demonstrator loads each feedback slice with the D pin of one
# dff_tgms_x1 and its own wire, taken as 3 fF, about 30 um of Metal2.
WIRE = 3e-15
SLEW = 0.08
# A, then B, toggles with the other input low and then high, so that each
# of the eight arcs from A and B to Y is measured once.
EDGES = (("A", 1), ("A", 0), ("B", 1), ("A", 1), ("A", 0), ("B", 0), ("B", 1), ("A", 1), ("B", 0), ("B", 1))
SPACING = 1.5e-9


def load():
    cell = liberty.read(TYPICAL_LIB).one("cell", "dff_tgms_x1")
    return float(cell.one("pin", "D").get("capacitance")) * 1e-12 + WIRE


def delays(candidate, corner, folder):
    """The 50 % delay from each input edge to Y with START low, in the order of EDGES."""
    vdd = corner.vdd
    full = ramp(SLEW)
    points = {"A": [(0.0, 0.0)], "B": [(0.0, 0.0)]}
    levels = {"A": 0, "B": 0}
    middles = []
    for k, (pin, level) in enumerate(EDGES):
        start = 1e-9 + k * SPACING
        points[pin] += [(start, levels[pin] * vdd), (start + full, level * vdd)]
        levels[pin] = level
        middles.append(start + full / 2)
    body = [f".include {CANDIDATES}", f"vdd vdd 0 {vdd:g}", f"va a 0 {spice.pwl(points['A'])}",
            f"vb b 0 {spice.pwl(points['B'])}", "vstart start 0 0", f"x1 a b start y vdd 0 {candidate}",
            f"cload y 0 {load():.4g}"]
    names = []
    for k, middle in enumerate(middles):
        body.append(f".meas tran d{k} when v(y)={vdd / 2:.6g} cross=1 td={middle:.6g}")
        names.append(f"d{k}")
    stop = 1e-9 + len(EDGES) * SPACING
    deck = "\n".join([f"* {candidate} into a flip-flop's D and its wire", spice.header(corner).rstrip(), *body,
                      f".tran 1p {stop:.6g} 0 2p", ".end"]) + "\n"
    found = spice.run(spice.Job(deck, folder, names))
    return [found[f"d{k}"] - middle for k, middle in enumerate(middles)]


@pytest.mark.parametrize("corner_name", ["typ_1p20V_27C", "slow_1p08V_125C"])
def test_the_chosen_topology_is_the_fastest_into_its_load(tmp_path, corner_name):
    corner = spice.corner(LIMITS, corner_name)
    worst = {}
    for candidate in (CHOSEN, *OTHERS):
        found = delays(candidate, corner, tmp_path / candidate)
        assert all(delay > 0 for delay in found), f"{candidate}: an edge of Y came before its input"
        worst[candidate] = max(found)
        print(f"{corner.name} {candidate}: worst delay {worst[candidate] * 1e12:.1f} ps into {load() * 1e15:.1f} fF")
    assert all(worst[CHOSEN] < worst[other] for other in OTHERS)


def test_the_load_is_the_flip_flop_pin_and_the_wire():
    assert 5e-15 < load() < 15e-15
