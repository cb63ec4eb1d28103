from ogee import template
from ogee.draw import DrawError, Part, Port, common_gate, jog, middle, rails
from ogee.magic import Device

# The PDK's XOR form with START folded into its output stage. MN1, MN2, MP1
# and MP2 make n = A nor B. MNA and MNB in series, MNN, and the footer MNF
# on sb pull Y low, and MPA, MPB and MPN pull it high. MPH holds Y high while
# START is high, and MNS and MPS make sb. Widths are totals in um at l = 0.13 um.
SIZES = {
    "prbs_xor": {
        "nor_n": 0.74, "nor_p": 1.30,
        "aoi_n": 0.74, "aoi_p": 1.12,
        "foot": 1.48,
        "hold": 0.42,
        "start_n": 0.30, "start_p": 0.42,
    },
}

PORTS = [
    Port("A", "INPUT"),
    Port("B", "INPUT"),
    Port("START", "INPUT"),
    Port("Y", "OUTPUT"),
    Port("VDD", "INOUT"),
    Port("VSS", "INOUT"),
]

WIDTH = 18 * template.SITE
N_BOTTOM = template.NMOS_BOTTOM
P_TOP = template.PMOS_TOP

# First gate of each strip, in um from the left edge. The NOR stands in both
# rows on the left. The PMOS half of the output stage stands over an empty
# stretch of the NMOS row, and the NMOS half under an empty stretch of the
# PMOS row, because a row of either half under the other leaves the band room
# for only two Metal1 lines, which their links m and j fill.
NOR = 0.55
P_STAGE = 2.20
N_STAGE = 4.995
HOLD = 6.525
START_N = 8.055

# Metal2 of each net; Y sits over the NMOS half's Y column
STRAPS = {"A": 4.80, "n": 1.44, "B": 2.88, "Y": 5.76, "START": 8.16}

# Metal1 lines of the band, centres in um. Over the NOR, n runs below A.
# Under the PMOS half, whose link j runs at the top, both drop, and past it
# they climb above the NMOS half's link m, in steps that keep their order.
# A and n keep apart wherever the band allows, because A falling couples into
# n as the NOR's series pull-up starts to raise it.
NOR_N, NOR_A = 1.41, 1.75
LOW_N, LOW_A, J = 1.00, 1.63, 1.97
MID_A = 1.97
M, HIGH_N, HIGH_A, Y = 1.41, 1.75, 2.55, 3.00
SB = 1.75
START = 2.13

# The steps of n and A between the two halves, as the left edge of each
# vertical piece. Each piece is 0.16 um wide and keeps 0.17 um or more from
# the piece or pad beside it, which with the 0.06 um that the lines leave in
# height gives the 0.18 um of rule M1.b.
N_DROP = 1.125
A_DROP = 1.455
A_CLIMB = 3.275
A_TOP = 3.80
N_CLIMB = 4.13

# the poly from MN2 to MNB runs low through the empty stretch of the NMOS
# row, where B's contact sits with its via just above the Metal2 keep-out
B_LOW = 0.545
B_VIA = 0.575
B_DOWN = 1.60
B_CLIMB = 1.60
B_UP = 4.39
B_CONTACT = 2.08


def strips(s):
    """The devices of each strip with the nets of their contact columns, as (name, kind, parts)."""
    n, p = "sg13_lv_nmos", "sg13_lv_pmos"
    return [
        ("nor_n", "n", [Part("MN1", Device(n, s["nor_n"]), ("n", "VSS")),
                        Part("MN2", Device(n, s["nor_n"]), ("VSS", "n"))]),
        ("nor_p", "p", [Part("MP1", Device(p, s["nor_p"]), ("VDD", "r")),
                        Part("MP2", Device(p, s["nor_p"]), ("r", "n"))]),
        ("stage_p", "p", [Part("MPB", Device(p, s["aoi_p"]), ("j", "VDD")),
                          Part("MPA", Device(p, s["aoi_p"]), ("VDD", "j")),
                          Part("MPN", Device(p, s["aoi_p"]), ("j", "Y"))]),
        ("stage_n", "n", [Part("MNB", Device(n, s["aoi_n"]), ("m", "k")),
                          Part("MNA", Device(n, s["aoi_n"]), ("k", "Y")),
                          Part("MNN", Device(n, s["aoi_n"]), ("Y", "m")),
                          Part("MNF", Device(n, s["foot"], nf=2), ("m", "VSS", "m"))]),
        ("hold", "p", [Part("MPH", Device(p, s["hold"]), ("Y", "VDD")),
                       Part("MPS", Device(p, s["start_p"]), ("VDD", "sb"))]),
        ("start_n", "n", [Part("MNS", Device(n, s["start_n"]), ("sb", "VSS"))]),
    ]


def parts(sizes):
    return [part for _, _, row in strips(sizes) for part in row]


def devices(sizes):
    return [part.device for part in parts(sizes)]


def check_fit(name, s):
    """Refuses sizes that break the shared columns or the band's lines."""
    if abs(s["foot"] - 2 * s["aoi_n"]) > 1e-9:
        raise DrawError(f"{name}: MNF shares its column m with MNN, so each of its two fingers "
                        "needs the width of MNN")
    if abs(s["hold"] - s["start_p"]) > 1e-9 and max(s["hold"], s["start_p"]) > 0.30:
        raise DrawError(f"{name}: MPH shares its VDD column with MPS, so the two need one width")
    # every line and step above is placed for these heights of pad
    limits = {"nor_n": 0.74, "aoi_n": 0.74, "nor_p": 1.30, "aoi_p": 1.12,
              "hold": 0.42, "start_n": 0.30, "start_p": 0.42}
    for key, most in limits.items():
        if s[key] > most + 1e-9:
            raise DrawError(f"{name}: {key} ({s[key]} um) is wider than the {most} um that the band's lines allow")


def line(canvas, x1, x2, y, height=0.16):
    """Metal1 along the band."""
    canvas.box("Metal1", x1, y - height / 2, x2, y + height / 2)


def step(canvas, x, y1, y2):
    """A 0.16 um wide vertical piece of Metal1 from the line at y1 to the line at y2, left edge at x."""
    canvas.box("Metal1", x, min(y1, y2) - 0.08, x + 0.16, max(y1, y2) + 0.08)


def reach(canvas, pad, y):
    """Grows a contact column's Metal1 to the line at y."""
    if y > pad.y2:
        canvas.box("Metal1", pad.x1, pad.y1, pad.x2, y + 0.08)
    else:
        canvas.box("Metal1", pad.x1, y - 0.08, pad.x2, pad.y2)


def gate_down(canvas, device, y):
    """A PMOS gate's poly run down into the band to a contact at y."""
    gate = device.gates[0]
    canvas.box("GatPoly", gate.x1, y, gate.x2, gate.y1)
    canvas.poly_contact(middle(gate), y)


def gate_up(canvas, device, y, finger=0):
    """An NMOS gate's poly run up into the band to a contact at y."""
    gate = device.gates[finger]
    canvas.box("GatPoly", gate.x1, gate.y2, gate.x2, y)
    canvas.poly_contact(middle(gate), y)


def pin(canvas, port, x, low, high):
    canvas.pin(port, "Metal2", x - 0.1, min(low, template.PIN_SPAN[0]), x + 0.1, max(high, template.PIN_SPAN[1]))


def draw(canvas, sizes):
    check_fit(canvas.name, sizes)
    canvas.template()
    rows = {name: (kind, row) for name, kind, row in strips(sizes)}
    first = {"nor_n": NOR, "nor_p": NOR, "stage_p": P_STAGE, "stage_n": N_STAGE, "hold": HOLD, "start_n": START_N}
    placed = {}
    for name, (kind, row) in rows.items():
        edge = {"bottom": N_BOTTOM} if kind == "n" else {"top": P_TOP}
        placed[name] = canvas.strip(row, first[name], **edge)
    mn1, mn2 = placed["nor_n"]
    mp1, mp2 = placed["nor_p"]
    mpb, mpa, mpn = placed["stage_p"]
    mnb, mna, mnn, mnf = placed["stage_n"]
    mph, mps = placed["hold"]
    (mns,) = placed["start_n"]
    rails(canvas)

    # A and B on common gates over the NOR, A contacted on its line
    common_gate(canvas, mn1, mp1, NOR_A)
    common_gate(canvas, mn2, mp2)

    # n: the NOR's two NMOS n columns joined over its VSS column, the PMOS n
    # column and the right NMOS one jogged to a strap, then the line to MPN and MNN
    left, right = mn1.pads[0], mn2.pads[-1]
    reach(canvas, left, NOR_N)
    line(canvas, left.x1, N_DROP + 0.16, NOR_N)
    step(canvas, N_DROP, NOR_N, LOW_N)
    strap = STRAPS["n"]
    low = jog(canvas, right, strap)
    high = jog(canvas, mp2.pads[-1], strap)
    # fill from the jog up to the n line, which would otherwise leave a notch
    canvas.box("Metal1", right.x1, right.y1, strap + 0.145, LOW_N + 0.08)
    canvas.via1(strap, (low.y1 + low.y2) / 2, "vertical")
    canvas.via1(strap, (high.y1 + high.y2) / 2, "vertical")
    canvas.metal2(strap, (low.y1 + low.y2) / 2 - 0.145, (high.y1 + high.y2) / 2 + 0.145)
    line(canvas, N_DROP, N_CLIMB + 0.16, LOW_N)
    step(canvas, N_CLIMB, LOW_N, HIGH_N)
    gate_down(canvas, mpn, LOW_N)
    gate_up(canvas, mnn, HIGH_N)
    line(canvas, N_CLIMB, middle(mnn.gates[0]) + 0.13, HIGH_N)

    # A from its contact over the NOR, high in the band, to MPA and MNA
    line(canvas, middle(mn1.gates[0]) - 0.13, A_DROP + 0.16, NOR_A)
    step(canvas, A_DROP, NOR_A, LOW_A)
    line(canvas, A_DROP, A_CLIMB + 0.16, LOW_A)
    gate_down(canvas, mpa, LOW_A)
    step(canvas, A_CLIMB, LOW_A, MID_A)
    line(canvas, A_CLIMB, A_TOP + 0.16, MID_A)
    step(canvas, A_TOP, MID_A, HIGH_A)
    gate_up(canvas, mna, HIGH_A)
    line(canvas, A_TOP, middle(mna.gates[0]) + 0.13, HIGH_A)
    a = STRAPS["A"]
    canvas.via1(a, HIGH_A)
    pin(canvas, "A", a, HIGH_A - 0.145, HIGH_A + 0.145)

    # B: the gate that MN2 and MP2 share reaches MPB below the PMOS row,
    # climbing past the NOR's PMOS, and MNB through the empty NMOS stretch
    g2, gb = mp2.gates[0], mpb.gates[0]
    canvas.box("GatPoly", g2.x1, g2.y1 - 0.02, B_CLIMB + 0.13, g2.y1 + 0.11)
    canvas.box("GatPoly", B_CLIMB, g2.y1 - 0.02, B_CLIMB + 0.13, gb.y1 + 0.11)
    canvas.box("GatPoly", B_CLIMB, gb.y1 - 0.02, gb.x2, gb.y1 + 0.11)
    n2, nb = mn2.gates[0], mnb.gates[0]
    top = n2.y2 - 0.11
    canvas.box("GatPoly", n2.x1, top, B_DOWN + 0.13, top + 0.13)
    canvas.box("GatPoly", B_DOWN, B_LOW - 0.065, B_DOWN + 0.13, top + 0.13)
    canvas.box("GatPoly", B_DOWN, B_LOW - 0.065, B_UP + 0.13, B_LOW + 0.065)
    canvas.box("GatPoly", B_UP, B_LOW - 0.065, B_UP + 0.13, top + 0.13)
    canvas.box("GatPoly", B_UP, top, nb.x2, top + 0.13)
    canvas.poly_contact(B_CONTACT, B_LOW)
    b = STRAPS["B"]
    canvas.box("Metal1", B_CONTACT - 0.13, B_LOW - 0.08, b + 0.145, B_VIA + 0.105)
    canvas.via1(b, B_VIA)
    pin(canvas, "B", b, B_VIA - 0.145, B_VIA + 0.145)

    # j: MPB's and MPA's outer columns on a line below the PMOS row
    for pad in (mpb.pads[0], mpa.pads[-1]):
        reach(canvas, pad, J)
    line(canvas, mpb.pads[0].x1, mpa.pads[-1].x2, J)

    # m: the NMOS half's three m columns on a line above the NMOS row
    ms = [mnb.pads[0], mnn.pads[-1], mnf.pads[-1]]
    for pad in ms:
        reach(canvas, pad, M)
    line(canvas, ms[0].x1, ms[-1].x2, M)

    # Y: MPN's column, MPH's column and the strap over MNA and MNN's column
    y_p, y_h = mpn.pads[-1], mph.pads[0]
    line(canvas, y_p.x1, y_h.x2, Y)
    reach(canvas, y_h, Y)
    y_n = mna.pads[-1]
    strap = STRAPS["Y"]
    if abs(strap - middle(y_n)) > 0.095:
        raise DrawError(f"{canvas.name}: the Y strap at {strap} um misses MNA's column at {middle(y_n):.3f} um")
    low = (y_n.y1 + y_n.y2) / 2
    canvas.via1(strap, low, "vertical")
    canvas.via1(strap, Y)
    pin(canvas, "Y", strap, low - 0.145, Y + 0.145)

    # sb: MNF's fingers joined above the NMOS row, MPH's gate on the first, a
    # contact on the sb line, and MPS's and MNS's columns on that line
    f1, f2 = mnf.gates
    canvas.box("GatPoly", f1.x1, f1.y2 - 0.11, f2.x2, f1.y2 + 0.02)
    hold = mph.gates[0]
    canvas.box("GatPoly", f1.x1, f1.y2, f1.x2, hold.y1)
    canvas.poly_contact(middle(f1), SB)
    s_p, s_n = mps.pads[-1], mns.pads[0]
    line(canvas, middle(f1) - 0.13, s_n.x2, SB)
    reach(canvas, s_p, SB)
    reach(canvas, s_n, SB)

    # START: MPS's gate down and across to MNS's gate, contacted over MNS
    gs, gn = mps.gates[0], mns.gates[0]
    canvas.box("GatPoly", gs.x1, START - 0.065, gs.x2, gs.y1)
    canvas.box("GatPoly", gs.x1, START - 0.065, gn.x2, START + 0.065)
    canvas.box("GatPoly", gn.x1, gn.y2, gn.x2, START + 0.065)
    canvas.poly_contact(middle(gn), START)
    s = STRAPS["START"]
    # wider than the contact and via need, for the least Metal1 area
    canvas.box("Metal1", middle(gn) - 0.195, START - 0.105, s + 0.145, START + 0.105)
    canvas.via1(s, START)
    pin(canvas, "START", s, START - 0.145, START + 0.145)


CELLS = {name: (WIDTH, PORTS, sizes) for name, sizes in SIZES.items()}
