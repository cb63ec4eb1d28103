from ogee import template
from ogee.draw import DrawError, Part, Port, column_strap, common_gate, gap_strap, middle, rails, run
from ogee.magic import Device

# Transistor names follow the thesis's TGMS (Appendix A, Table 3). N1 and P1
# form the input transmission gates, N2 and P2 the forward inverters, N3 and
# P3 the feedback inverters and N4 and P4 the feedback transmission gates, in
# both latches. NC and PC size the two internal clock inverters, NO and PO the
# output inverter. Widths are totals in um at l = 0.13 um.
SIZES = {
    "dff_tgms_x1": {
        "n1": 0.42, "p1": 0.64,
        "n2": 0.42, "p2": 0.64,
        "n2s": 0.37, "p2s": 0.56,
        "n3": 0.15, "p3": 0.22,
        "n4": 0.15, "p4": 0.22,
        "nc": 0.42, "pc": 0.64,
        "no": 0.74, "po": 1.12,
    },
}

PORTS = [
    Port("D", "INPUT"),
    Port("CLK", "INPUT", "CLOCK"),
    Port("Q", "OUTPUT"),
    Port("VDD", "INOUT"),
    Port("VSS", "INOUT"),
]

WIDTH = 24 * template.SITE
N_BOTTOM = template.NMOS_BOTTOM
P_TOP = template.PMOS_TOP

# Metal1 tracks of the band between the two device rows. cn runs on the
# lowest and cp on the highest, the data nets between them.
T1, T2, T3, T4 = 1.12, 1.56, 1.93, 2.41

# Metal1 may grow into these y ranges around a contact column, clear of the
# rails and of the band's outer tracks.
N_LAND = (0.40, T1 - 0.26)
P_LAND = (T4 + 0.26, 3.38)

# the crossed gates of a transmission gate whose NMOS takes cp
JOG_N, JOG_P, SIDE = 1.30, 2.20, 0.40

# The first gate of each strip, in um from the left edge. The gaps between
# strips hold the crossed gates' side paths, and they put the contact columns
# that Metal2 lands on (D, sx and Q) on the Metal2 tracks.
GATES = {
    "clock": 0.72,
    "tg1": 2.655,
    "tg2": 3.705,
    "inv2": 4.785,
    "inv1": 5.835,
    "tg3": 6.855,
    "tg4": 7.905,
    "out": 9.795,
}

# Metal2 of each net; D, sx and Q sit over their contact columns
STRAPS = {"CLK": 1.44, "D": 2.40, "m1": 3.36, "mx": 4.32, "m2": 6.24, "s1": 7.20, "sx": 8.16, "Q": 10.56}

# x of cp's climb from T3 to T4, and of its join of the two rows left of the cell's first gate
CP_CLIMB = 1.95
CP_EDGE = 0.32


def strips(sizes):
    """The devices of each strip, NMOS and PMOS, with the nets of their contact columns."""
    s = sizes

    def pair(name, n_width, p_width, nets, nf=1):
        n_nets = tuple("VSS" if net == "rail" else net for net in nets)
        p_nets = tuple("VDD" if net == "rail" else net for net in nets)
        return (Part("MN" + name, Device("sg13_lv_nmos", n_width, nf=nf), n_nets),
                Part("MP" + name, Device("sg13_lv_pmos", p_width, nf=nf), p_nets))

    return {
        "clock": [pair("C2", s["nc"], s["pc"], ("cp", "rail")), pair("C1", s["nc"], s["pc"], ("rail", "cn"))],
        "tg1": [pair("1_M", s["n1"], s["p1"], ("D", "m1"))],
        "tg2": [pair("4_M", s["n4"], s["p4"], ("m1", "mx"))],
        "inv2": [pair("3_M", s["n3"], s["p3"], ("mx", "rail"))],
        "inv1": [pair("2_M", s["n2"], s["p2"], ("rail", "m2"))],
        "tg3": [pair("1_S", s["n1"], s["p1"], ("m2", "s1"))],
        "tg4": [pair("4_S", s["n4"], s["p4"], ("s1", "sx")), pair("3_S", s["n3"], s["p3"], ("sx", "rail"))],
        "out": [pair("2_S", s["n2s"], s["p2s"], ("s2", "rail")),
                pair("O", s["no"], s["po"], ("rail", "Q", "rail"), nf=2)],
    }


def parts(sizes):
    return [part for row in strips(sizes).values() for pair in row for part in pair]


def devices(sizes):
    return [part.device for part in parts(sizes)]


def check_fit(sizes):
    """Refuses sizes whose fingers would reach the Metal1 tracks of the middle band."""
    for row in strips(sizes).values():
        for n, p in row:
            if N_BOTTOM + n.device.w / n.device.nf > T1 - 0.22 + 1e-9:
                raise DrawError(f"dff_tgms: {n.name} ({n.device.w} um) reaches the band above it")
            if P_TOP - p.device.w / p.device.nf < T4 + 0.22 - 1e-9:
                raise DrawError(f"dff_tgms: {p.name} ({p.device.w} um) reaches the band below it")
    if abs(sizes["n2s"] - sizes["no"] / 2) > 1e-9 or abs(sizes["p2s"] - sizes["po"] / 2) > 1e-9:
        raise DrawError("dff_tgms: the slave's forward inverter shares its rail column with the output "
                        "inverter, so it needs the width of one output finger")


def place(canvas, sizes):
    """Every strip drawn, as name to (NMOS list, PMOS list) of placed devices."""
    found = {}
    for name, row in strips(sizes).items():
        n = canvas.strip([pair[0] for pair in row], GATES[name], bottom=N_BOTTOM)
        p = canvas.strip([pair[1] for pair in row], GATES[name], top=P_TOP)
        found[name] = (n, p)
    return found


def gate_straight(canvas, n, p):
    """NMOS gate to cn on T1, PMOS gate to cp on T4."""
    gn, gp = n.gates[0], p.gates[0]
    x = (gn.x1 + gn.x2) / 2
    canvas.box("GatPoly", gn.x1, gn.y2, gn.x2, T1)
    canvas.poly_contact(x, T1)
    canvas.box("GatPoly", gp.x1, T4, gp.x2, gp.y1)
    canvas.poly_contact(x, T4)


def gate_crossed(canvas, n, p):
    """NMOS gate to cp on T4, PMOS gate to cn on T1, the two poly paths passing side by side."""
    gn, gp = n.gates[0], p.gates[0]
    x = (gn.x1 + gn.x2) / 2
    canvas.box("GatPoly", gn.x1, gn.y2, gn.x2, JOG_N + 0.065)
    canvas.box("GatPoly", x - SIDE - 0.065, JOG_N - 0.065, gn.x2, JOG_N + 0.065)
    canvas.box("GatPoly", x - SIDE - 0.065, JOG_N - 0.065, x - SIDE + 0.065, T4)
    canvas.poly_contact(x - SIDE, T4)
    canvas.box("GatPoly", gp.x1, JOG_P - 0.065, gp.x2, gp.y1)
    canvas.box("GatPoly", gp.x1, JOG_P - 0.065, x + SIDE + 0.065, JOG_P + 0.065)
    canvas.box("GatPoly", x + SIDE - 0.065, T1, x + SIDE + 0.065, JOG_P + 0.065)
    canvas.poly_contact(x + SIDE, T1)


def stub(canvas, pad, track):
    """Metal1 from a contact column's pad to a track of the band, as wide as the pad."""
    if track < pad.y1:
        canvas.box("Metal1", pad.x1, pad.y2, pad.x2, track + 0.08)
    else:
        canvas.box("Metal1", pad.x1, track - 0.08, pad.x2, pad.y1)


def draw(canvas, sizes):
    check_fit(sizes)
    canvas.template()
    placed = place(canvas, sizes)
    rails(canvas)
    (c2n, c1n), (c2p, c1p) = placed["clock"]
    (tg1n,), (tg1p,) = placed["tg1"]
    (tg2n,), (tg2p,) = placed["tg2"]
    (i2n,), (i2p,) = placed["inv2"]
    (i1n,), (i1p,) = placed["inv1"]
    (tg3n,), (tg3p,) = placed["tg3"]
    (tg4n, i4n), (tg4p, i4p) = placed["tg4"]
    (i3n, on), (i3p, op) = placed["out"]

    # gates
    common_gate(canvas, c2n, c2p, T1, T4)
    common_gate(canvas, c1n, c1p, T2)
    gate_straight(canvas, tg1n, tg1p)
    gate_crossed(canvas, tg2n, tg2p)
    common_gate(canvas, i2n, i2p, T3)
    common_gate(canvas, i1n, i1p, T2)
    gate_crossed(canvas, tg3n, tg3p)
    gate_straight(canvas, tg4n, tg4p)
    common_gate(canvas, i4n, i4p, T1, T4)
    common_gate(canvas, i3n, i3p, T2)
    common_gate(canvas, on, op, T2)

    # cp joins its two rows left of the first gate, climbs from T3 to T4 and runs on T4
    left_n, left_p = c2n.pads[0], c2p.pads[0]
    canvas.box("Metal1", CP_EDGE - 0.08, left_n.y1, left_n.x2, left_n.y2)
    canvas.box("Metal1", CP_EDGE - 0.08, left_p.y1, left_p.x2, left_p.y2)
    canvas.box("Metal1", CP_EDGE - 0.08, left_n.y1, CP_EDGE + 0.08, left_p.y2)
    run(canvas, CP_EDGE - 0.08, CP_CLIMB + 0.08, T3)
    canvas.box("Metal1", CP_CLIMB - 0.08, T3 - 0.08, CP_CLIMB + 0.08, T4 + 0.08)
    last = middle(tg4n.gates[0])
    run(canvas, CP_CLIMB - 0.08, last + 0.13, T4)

    # cn from the first clock inverter, on T1 to the last transmission gate
    cn_n, cn_p = c1n.pads[-1], c1p.pads[-1]
    stub(canvas, cn_n, T1)
    stub(canvas, cn_p, T4)
    first = middle(c2n.gates[0])
    run(canvas, first - 0.13, last + 0.13, T1)
    run(canvas, first - 0.13, cn_p.x2, T4)

    # CLK
    clock = STRAPS["CLK"]
    run(canvas, middle(c1n.gates[0]), clock, T2)
    canvas.via1(clock, T2)
    canvas.pin("CLK", "Metal2", clock - 0.1, template.PIN_SPAN[0], clock + 0.1, template.PIN_SPAN[1])

    # D
    column_strap(canvas, STRAPS["D"], tg1n.pads[0], tg1p.pads[0], N_LAND, P_LAND, "D")

    # m1 to the master's forward inverter on T2, m2 back to its feedback inverter on T3
    gap_strap(canvas, STRAPS["m1"], tg1n.pads[1], tg2n.pads[0], tg1p.pads[1], tg2p.pads[0], T2)
    run(canvas, STRAPS["m1"], middle(i1n.gates[0]), T2)
    gap_strap(canvas, STRAPS["mx"], tg2n.pads[1], i2n.pads[0], tg2p.pads[1], i2p.pads[0])
    gap_strap(canvas, STRAPS["m2"], i1n.pads[1], tg3n.pads[0], i1p.pads[1], tg3p.pads[0], T3)
    run(canvas, middle(i2n.gates[0]), STRAPS["m2"], T3)

    # s1 to the slave's forward inverter and the output inverter on T2
    gap_strap(canvas, STRAPS["s1"], tg3n.pads[1], tg4n.pads[0], tg3p.pads[1], tg4p.pads[0], T2)
    run(canvas, STRAPS["s1"], middle(on.gates[-1]), T2)

    # sx over its shared column
    column_strap(canvas, STRAPS["sx"], tg4n.pads[1], tg4p.pads[1], N_LAND, P_LAND)

    # s2 reaches the slave's feedback inverter on T1 and T4, whose gate joins the rows
    s2_n, s2_p = i3n.pads[0], i3p.pads[0]
    stub(canvas, s2_n, T1)
    stub(canvas, s2_p, T4)
    gate = middle(i4n.gates[0])
    run(canvas, gate, s2_n.x2, T1)
    run(canvas, gate, s2_p.x2, T4)

    # Q over the output's middle column
    column_strap(canvas, STRAPS["Q"], on.pads[1], op.pads[1], N_LAND, P_LAND, "Q")


CELLS = {name: (WIDTH, PORTS, sizes) for name, sizes in SIZES.items()}
