from pathlib import Path

import pytest

from ogee import spice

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
