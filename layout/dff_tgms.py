from ogee import template
from ogee.draw import DrawError, Port, bridge, land, rail_strap, strap, via_height
from ogee.magic import Device

# Transistor names follow the thesis's TGMS (Appendix A, Table 3). N1 and P1
# form the input transmission gates, N2 and P2 the forward inverters, N3 and
# P3 the feedback inverters and N4 and P4 the feedback transmission gates, in
# both latches. NC and PC size the two internal clock inverters, NO and PO the
# output inverter. Widths are in um at l = 0.13 um.
SIZES = {
    "dff_tgms_x1": {
        "n1": 0.42, "p1": 0.64,
        "n2": 0.42, "p2": 0.64,
        "n3": 0.15, "p3": 0.22,
        "n4": 0.15, "p4": 0.22,
        "nc": 0.30, "pc": 0.46,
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

WIDTH = 33 * template.SITE
PITCH = 3 * template.SITE
FIRST = 0.72
N_BOTTOM = 0.48
P_TOP = 3.28

# Metal1 tracks of the band between the two device rows. cn runs on the
# lowest and cp on the highest, the data nets between them.
T1, T2, T3, T4 = 1.12, 1.56, 1.93, 2.41

# Metal1 may grow into these y ranges around a contact column, clear of the
# rails and of the band's outer tracks.
N_LAND = (0.40, T1 - 0.26)
P_LAND = (T4 + 0.26, 3.38)

# the crossed gates of a transmission gate whose NMOS takes cp
JOG_N, JOG_P, SIDE = 1.30, 2.20, 0.40


def devices(sizes):
    n = lambda w: Device("sg13_lv_nmos", w)
    p = lambda w: Device("sg13_lv_pmos", w)
    s = sizes
    return {
        "clock1": (n(s["nc"]), p(s["pc"])),
        "clock2": (n(s["nc"]), p(s["pc"])),
        "tg1": (n(s["n1"]), p(s["p1"])),
        "tg2": (n(s["n4"]), p(s["p4"])),
        "inv2": (n(s["n3"]), p(s["p3"])),
        "inv1": (n(s["n2"]), p(s["p2"])),
        "tg3": (n(s["n1"]), p(s["p1"])),
        "tg4": (n(s["n4"]), p(s["p4"])),
        "inv4": (n(s["n3"]), p(s["p3"])),
        "inv3": (n(s["n2"]), p(s["p2"])),
        "out": (n(s["no"]), p(s["po"])),
    }


ORDER = ["clock1", "clock2", "tg1", "tg2", "inv2", "inv1", "tg3", "tg4", "inv4", "inv3", "out"]


def check_fit(sizes):
    """Refuses sizes whose devices would reach the Metal1 tracks of the middle band."""
    for name, (n, p) in devices(sizes).items():
        if name == "out":
            n_limit, p_limit = T2 - 0.22, T2 + 0.50
        else:
            n_limit, p_limit = T1 - 0.22, T4 + 0.22
        if N_BOTTOM + n.w / n.nf > n_limit + 1e-9:
            raise DrawError(f"dff_tgms: NMOS of {name} ({n.w} um) reaches the band above it")
        if P_TOP - p.w / p.nf < p_limit - 1e-9:
            raise DrawError(f"dff_tgms: PMOS of {name} ({p.w} um) reaches the band below it")


def column(canvas, x, pair):
    n, p = pair
    return canvas.place(n, x, bottom=N_BOTTOM), canvas.place(p, x, top=P_TOP)


def inverter(canvas, x, pair, track, drain):
    """An inverter column with its input contact on a track; returns the drain pads."""
    n, p = column(canvas, x, pair)
    gn, gp = n.gates[0], p.gates[0]
    canvas.box("GatPoly", gn.x1, gn.y2, gn.x2, gp.y1)
    canvas.poly_contact(x, track)
    source = 1 if drain == "left" else 0
    rail_strap(canvas, n.pads[source], 0)
    rail_strap(canvas, p.pads[source], 1)
    return n.pads[1 - source], p.pads[1 - source]


def gate_straight(canvas, x, n, p):
    """NMOS gate to cn on T1, PMOS gate to cp on T4."""
    gn, gp = n.gates[0], p.gates[0]
    canvas.box("GatPoly", gn.x1, gn.y2, gn.x2, T1)
    canvas.poly_contact(x, T1)
    canvas.box("GatPoly", gp.x1, T4, gp.x2, gp.y1)
    canvas.poly_contact(x, T4)


def gate_crossed(canvas, x, n, p):
    """NMOS gate to cp on T4, PMOS gate to cn on T1, the two poly paths passing side by side."""
    gn, gp = n.gates[0], p.gates[0]
    canvas.box("GatPoly", gn.x1, gn.y2, gn.x2, JOG_N + 0.065)
    canvas.box("GatPoly", x - SIDE - 0.065, JOG_N - 0.065, gn.x2, JOG_N + 0.065)
    canvas.box("GatPoly", x - SIDE - 0.065, JOG_N - 0.065, x - SIDE + 0.065, T4)
    canvas.poly_contact(x - SIDE, T4)
    canvas.box("GatPoly", gp.x1, JOG_P - 0.065, gp.x2, gp.y1)
    canvas.box("GatPoly", gp.x1, JOG_P - 0.065, x + SIDE + 0.065, JOG_P + 0.065)
    canvas.box("GatPoly", x + SIDE - 0.065, T1, x + SIDE + 0.065, JOG_P + 0.065)
    canvas.poly_contact(x + SIDE, T1)


def transmission_gate(canvas, x, pair, crossed):
    n, p = column(canvas, x, pair)
    (gate_crossed if crossed else gate_straight)(canvas, x, n, p)
    return n, p


def gap_strap(canvas, x, n_left, n_right, p_left, p_right, *tracks):
    """Bridges two facing pad pairs of one net and joins the rows with Metal2 at x."""
    n_low, n_high = bridge(canvas, n_left, n_right, "n")
    p_low, p_high = bridge(canvas, p_left, p_right, "p")
    heights = [via_height(n_low, n_high, "n"), via_height(p_low, p_high, "p")]
    strap(canvas, x, heights + list(tracks))


def pad_strap(canvas, x, n_pad, p_pad, *tracks, pin=None):
    """Joins an NMOS and a PMOS pad of one net with Metal2 on the track over them."""
    heights = [via_height(*land(canvas, n_pad, *N_LAND), "n"), via_height(*land(canvas, p_pad, *P_LAND), "p")]
    for y in heights:
        canvas.via1(x, y, "vertical")
    for y in tracks:
        canvas.via1(x, y)
    low, high = min(heights + list(tracks)) - 0.145, max(heights + list(tracks)) + 0.145
    if pin:
        low, high = min(low, template.PIN_SPAN[0]), max(high, template.PIN_SPAN[1])
        canvas.pin(pin, "Metal2", x - 0.1, low, x + 0.1, high)
    else:
        canvas.metal2(x, low, high)


def draw(canvas, sizes):
    check_fit(sizes)
    pairs = devices(sizes)
    x = {name: FIRST + PITCH * k for k, name in enumerate(ORDER)}
    canvas.template()

    # clock inverters, CLK to cn and cn to cp
    c1n, c1p = inverter(canvas, x["clock1"], pairs["clock1"], T3, "right")
    canvas.via1(x["clock1"] - 0.24, T3)
    canvas.pin("CLK", "Metal2", x["clock1"] - 0.34, template.PIN_SPAN[0], x["clock1"] - 0.14, template.PIN_SPAN[1])
    pad_strap(canvas, x["clock1"] + 0.24, c1n, c1p, T1)
    c2n, c2p = inverter(canvas, x["clock2"], pairs["clock2"], T1, "right")
    pad_strap(canvas, x["clock2"] + 0.24, c2n, c2p, T4)

    # master latch
    tg1n, tg1p = transmission_gate(canvas, x["tg1"], pairs["tg1"], crossed=False)
    tg2n, tg2p = transmission_gate(canvas, x["tg2"], pairs["tg2"], crossed=True)
    i2n, i2p = inverter(canvas, x["inv2"], pairs["inv2"], T3, "left")
    i1n, i1p = inverter(canvas, x["inv1"], pairs["inv1"], T2, "right")

    # slave latch and output
    tg3n, tg3p = transmission_gate(canvas, x["tg3"], pairs["tg3"], crossed=True)
    tg4n, tg4p = transmission_gate(canvas, x["tg4"], pairs["tg4"], crossed=False)
    i4n, i4p = inverter(canvas, x["inv4"], pairs["inv4"], T3, "left")
    i3n, i3p = inverter(canvas, x["inv3"], pairs["inv3"], T2, "left")
    on, op = inverter(canvas, x["out"], pairs["out"], T2, "right")

    # D, m1, mx, m2, s1 and sx
    pad_strap(canvas, x["tg1"] - 0.24, tg1n.pads[0], tg1p.pads[0], pin="D")
    gap_strap(canvas, x["tg1"] + 0.72, tg1n.pads[1], tg2n.pads[0], tg1p.pads[1], tg2p.pads[0], T2)
    gap_strap(canvas, x["tg2"] + 0.72, tg2n.pads[1], i2n, tg2p.pads[1], i2p)
    gap_strap(canvas, x["inv1"] + 0.72, i1n, tg3n.pads[0], i1p, tg3p.pads[0], T3)
    gap_strap(canvas, x["tg3"] + 0.72, tg3n.pads[1], tg4n.pads[0], tg3p.pads[1], tg4p.pads[0], T2)
    gap_strap(canvas, x["tg4"] + 0.72, tg4n.pads[1], i4n, tg4p.pads[1], i4p)
    pad_strap(canvas, x["inv3"] - 0.24, i3n, i3p, T3)

    # middle band runs: cn, cp, m1, m2, s1, s2
    canvas.box("Metal1", x["clock1"] + 0.24, T1 - 0.08, x["tg4"] + 0.13, T1 + 0.08)
    canvas.box("Metal1", x["clock2"] + 0.24, T4 - 0.08, x["tg4"] + 0.13, T4 + 0.08)
    canvas.box("Metal1", x["tg1"] + 0.72, T2 - 0.08, x["inv1"] + 0.13, T2 + 0.08)
    canvas.box("Metal1", x["inv2"] - 0.13, T3 - 0.08, x["inv1"] + 0.72, T3 + 0.08)
    canvas.box("Metal1", x["tg3"] + 0.72, T2 - 0.08, x["out"] + 0.13, T2 + 0.08)
    canvas.box("Metal1", x["inv4"] - 0.13, T3 - 0.08, x["inv3"] - 0.24, T3 + 0.08)

    # Q
    pad_strap(canvas, x["out"] + 0.24, on, op, pin="Q")


CELLS = {name: (WIDTH, PORTS, sizes) for name, sizes in SIZES.items()}
