from layout.dff_tgms import JOG_N, N_LAND, P_LAND, SIDE, T1, T2, T3, T4, gate_crossed, stub
from ogee import template
from ogee.draw import DrawError, Part, Port, column_strap, common_gate, gap_strap, lone_gate, middle, rails, run
from ogee.magic import Device

# A 2:1 serialiser slice, Y = CK ? D1 as it was when CK rose : D0. MNC and
# MPC make cn. A latch on D1, transparent while CK is low, holds l1 and its
# inverse l2: MN1_L and MP1_L are its input gate, MN2_L and MP2_L the forward
# inverter, MN3_L and MP3_L the weak feedback inverter making lx, and MN4_L
# and MP4_L the feedback gate. MN1_D and MP1_D make d0b. Two select gates put
# d0b on s while CK is low (MN1_S, MP1_S) and l2 while CK is high (MN2_S,
# MP2_S), and MNO and MPO drive Y from s. Both select gates take ns and ps.
# Widths are totals in um at l = 0.13 um.
SIZES = {
    "mux2_ser": {
        "nc": 0.42, "pc": 0.64,
        "n1": 0.42, "p1": 0.64,
        "n2": 0.74, "p2": 1.12,
        "n3": 0.15, "p3": 0.22,
        "n4": 0.15, "p4": 0.22,
        "nd": 0.74, "pd": 1.12,
        "ns": 0.42, "ps": 0.64,
        "no": 1.48, "po": 2.24,
    },
}

PORTS = [
    Port("D0", "INPUT"),
    Port("D1", "INPUT"),
    Port("CK", "INPUT", "CLOCK"),
    Port("Y", "OUTPUT"),
    Port("VDD", "INOUT"),
    Port("VSS", "INOUT"),
]

WIDTH = 23 * template.SITE
N_BOTTOM = template.NMOS_BOTTOM
P_TOP = template.PMOS_TOP

# The band between the rows has the four Metal1 tracks of dff_tgms_x1. CK
# runs on T1 and cn on T4, the data nets on T2 and T3. Right of cn's end, Y
# joins its two columns on T4.

# The two select gates cross their clocks in poly. MP1_S drops to CROSSING and
# runs across to MN2_S's contact on T1, and MN1_S climbs to cn on T4 in the
# gap on its right.
CROSSING = 1.75

# The first gate of each strip, in um from the left edge. Every contact
# column that Metal2 lands on lies within 0.09 um of its track, which keeps
# the via's Metal1 0.18 um from the pad across the next gate. The output
# strip stands 0.36 um right of the closest spacing to the select gates. At
# the closest spacing its second Y column would lie 0.15 um from the nearest
# track, and at 0.36 um both Y columns lie 0.03 um from theirs.
GATES = {
    "clock": 0.56,
    "input": 1.605,
    "feedback": 2.655,
    "forward": 4.455,
    "select": 5.985,
    "output": 7.875,
}

# Metal2 of each net. D1, lx, l2 (twice), s, d0b and Y (twice) sit over
# their contact columns, and l1 over the gap that its columns face across.
STRAPS = {"CK": 0.96, "D1": 1.44, "l1": 1.92, "lx": 2.88, "l2": 4.80, "l2s": 5.76, "s": 6.24, "d0b": 6.72,
          "Y": 8.16, "Y_right": 9.12, "D0": 10.08}

# fingers of the last strip's two inverters, which share a rail column
OUTPUT_FINGERS = 4
D0_FINGERS = 2

# centre of the Metal1 that joins the clock inverter's cn columns left of its gate
CN_EDGE = 0.17

# a contact column with its Metal2 further off would bring the via's Metal1
# within rule M1.b of the pad across the next gate
STRAP_OFFSET = 0.09


def strips(sizes):
    """The devices of each strip, NMOS and PMOS, with the nets of their contact columns."""
    s = sizes

    def pair(name, n_width, p_width, nets, nf=1):
        n_nets = tuple("VSS" if net == "rail" else net for net in nets)
        p_nets = tuple("VDD" if net == "rail" else net for net in nets)
        return (Part("MN" + name, Device("sg13_lv_nmos", n_width, nf=nf), n_nets),
                Part("MP" + name, Device("sg13_lv_pmos", p_width, nf=nf), p_nets))

    return {
        "clock": [pair("C", s["nc"], s["pc"], ("cn", "rail"))],
        "input": [pair("1_L", s["n1"], s["p1"], ("D1", "l1"))],
        "feedback": [pair("4_L", s["n4"], s["p4"], ("l1", "lx")), pair("3_L", s["n3"], s["p3"], ("lx", "rail"))],
        "forward": [pair("2_L", s["n2"], s["p2"], ("rail", "l2", "rail"), nf=2)],
        "select": [pair("2_S", s["ns"], s["ps"], ("l2", "s")), pair("1_S", s["ns"], s["ps"], ("s", "d0b"))],
        "output": [pair("O", s["no"], s["po"], ("rail", "Y", "rail", "Y", "rail"), nf=OUTPUT_FINGERS),
                   pair("1_D", s["nd"], s["pd"], ("rail", "d0b", "rail"), nf=D0_FINGERS)],
    }


def parts(sizes):
    return [part for row in strips(sizes).values() for pair in row for part in pair]


def devices(sizes):
    return [part.device for part in parts(sizes)]


def check_fit(name, sizes):
    """Refuses sizes that break a shared column, change a strip's gate pitch or reach the band's tracks."""
    s = sizes
    for d0, output in (("nd", "no"), ("pd", "po")):
        if abs(s[d0] / D0_FINGERS - s[output] / OUTPUT_FINGERS) > 1e-9:
            raise DrawError(f"{name}: the D0 inverter shares its rail column with the output inverter, "
                            f"so a finger of {d0} ({s[d0]} um over {D0_FINGERS}) needs the width of a finger "
                            f"of {output} ({s[output]} um over {OUTPUT_FINGERS})")
    # Magic spaces the columns of a device under 0.3 um 0.57 um apart and of
    # any other 0.51 um, and the straps above are placed for these pitches.
    for key in ("n3", "p3", "n4", "p4"):
        if s[key] > 0.30 - 1e-9:
            raise DrawError(f"{name}: {key} ({s[key]} um) is not under the 0.3 um that the feedback strip is drawn for")
    for key in ("nc", "pc", "n1", "p1", "ns", "ps"):
        if s[key] < 0.30 - 1e-9:
            raise DrawError(f"{name}: {key} ({s[key]} um) is under the 0.3 um that its strip is drawn for")
    for key in ("n2", "p2", "nd", "pd"):
        if s[key] / 2 < 0.30 - 1e-9:
            raise DrawError(f"{name}: a finger of {key} ({s[key]} um over two) is under the 0.3 um that its "
                            "strip is drawn for")
    # a gate contact on T1 or T4 keeps 0.14 um from the Activ beside it (Cnt.e)
    for part in parts(sizes):
        finger = part.device.w / part.device.nf
        if part.device.kind == "sg13_lv_nmos" and N_BOTTOM + finger > T1 - 0.22 + 1e-9:
            raise DrawError(f"{name}: {part.name} ({part.device.w} um) reaches the band above it")
        if part.device.kind == "sg13_lv_pmos" and P_TOP - finger < T4 + 0.22 - 1e-9:
            raise DrawError(f"{name}: {part.name} ({part.device.w} um) reaches the band below it")


def place(canvas, sizes):
    """Every strip drawn, as name to (NMOS list, PMOS list) of placed devices."""
    found = {}
    for name, row in strips(sizes).items():
        n = canvas.strip([pair[0] for pair in row], GATES[name], bottom=N_BOTTOM)
        p = canvas.strip([pair[1] for pair in row], GATES[name], top=P_TOP)
        for lower, upper in zip(n, p):
            if [middle(g) for g in lower.gates] != [middle(g) for g in upper.gates]:
                raise DrawError(f"{canvas.name}: the gates of {lower.name} and {upper.name} do not line up")
        found[name] = (n, p)
    return found


def on_track(canvas, net, pad):
    """The strap of a net over a contact column, refused if it is too far off the column."""
    x = STRAPS[net]
    if abs(x - middle(pad)) > STRAP_OFFSET + 1e-9:
        raise DrawError(f"{canvas.name}: the {net} strap at {x} um misses its column at {middle(pad):.3f} um")
    return x


def select_gates(canvas, n2, p2, n1, p1):
    """MN2_S and MP2_S straight to CK and cn, MP1_S across to MN2_S's contact,
    and MN1_S up to cn in the gap on its right."""
    lone_gate(canvas, n2, T1)
    lone_gate(canvas, p2, T4)
    low, high = n2.gates[0], p1.gates[0]
    canvas.box("GatPoly", high.x1, CROSSING - 0.065, high.x2, high.y1)
    canvas.box("GatPoly", low.x1, CROSSING - 0.065, high.x2, CROSSING + 0.065)
    canvas.box("GatPoly", low.x1, T1, low.x2, CROSSING + 0.065)
    gate = n1.gates[0]
    x = middle(gate) + SIDE
    canvas.box("GatPoly", gate.x1, gate.y2, gate.x2, JOG_N + 0.065)
    canvas.box("GatPoly", gate.x1, JOG_N - 0.065, x + 0.065, JOG_N + 0.065)
    canvas.box("GatPoly", x - 0.065, JOG_N - 0.065, x + 0.065, T4)
    canvas.poly_contact(x, T4)
    return x


def pin(canvas, port, x, track):
    """A pin stub on Metal2 with a via to its net's Metal1 on the track."""
    canvas.via1(x, track)
    canvas.pin(port, "Metal2", x - 0.1, template.PIN_SPAN[0], x + 0.1, template.PIN_SPAN[1])


def draw(canvas, sizes):
    check_fit(canvas.name, sizes)
    canvas.template()
    placed = place(canvas, sizes)
    rails(canvas)
    (cn,), (cp,) = placed["clock"]
    (in_n,), (in_p,) = placed["input"]
    (fb_n, fx_n), (fb_p, fx_p) = placed["feedback"]
    (fw_n,), (fw_p,) = placed["forward"]
    (s2_n, s1_n), (s2_p, s1_p) = placed["select"]
    (out_n, d0_n), (out_p, d0_p) = placed["output"]

    # gates
    common_gate(canvas, cn, cp, T1)
    # the input gate's NMOS takes cn from T4 and its PMOS CK from T1
    gate_crossed(canvas, in_n, in_p)
    lone_gate(canvas, fb_n, T1)
    lone_gate(canvas, fb_p, T4)
    common_gate(canvas, fx_n, fx_p, T3)
    common_gate(canvas, fw_n, fw_p, T2)
    last = select_gates(canvas, s2_n, s2_p, s1_n, s1_p)
    common_gate(canvas, out_n, out_p, T2)
    common_gate(canvas, d0_n, d0_p, T2)

    # CK on T1
    run(canvas, middle(cn.gates[0]) - 0.13, middle(s2_n.gates[0]) + 0.13, T1)
    pin(canvas, "CK", STRAPS["CK"], T1)

    # cn joined left of the clock inverter, then on T4
    left_n, left_p = cn.pads[0], cp.pads[0]
    canvas.box("Metal1", CN_EDGE - 0.08, left_n.y1, left_n.x2, left_n.y2)
    canvas.box("Metal1", CN_EDGE - 0.08, left_p.y1, left_p.x2, left_p.y2)
    canvas.box("Metal1", CN_EDGE - 0.08, left_n.y1, CN_EDGE + 0.08, left_p.y2)
    run(canvas, CN_EDGE - 0.08, last + 0.13, T4)

    # D1
    column_strap(canvas, on_track(canvas, "D1", in_n.pads[0]), in_n.pads[0], in_p.pads[0], N_LAND, P_LAND, "D1")

    # l1 across the gap, then on T2 to the forward inverter
    gap_strap(canvas, STRAPS["l1"], in_n.pads[1], fb_n.pads[0], in_p.pads[1], fb_p.pads[0], T2)
    run(canvas, STRAPS["l1"], middle(fw_n.gates[-1]) + 0.13, T2)

    # lx
    column_strap(canvas, on_track(canvas, "lx", fb_n.pads[1]), fb_n.pads[1], fb_p.pads[1], N_LAND, P_LAND)

    # l2 on T3 from the feedback inverter's gate to MN2_S's column
    column_strap(canvas, on_track(canvas, "l2", fw_n.pads[1]), fw_n.pads[1], fw_p.pads[1], N_LAND, P_LAND,
                 tracks=[T3])
    column_strap(canvas, on_track(canvas, "l2s", s2_n.pads[0]), s2_n.pads[0], s2_p.pads[0], N_LAND, P_LAND,
                 tracks=[T3])
    run(canvas, middle(fx_n.gates[0]) - 0.13, STRAPS["l2s"] + 0.145, T3)

    # s on T2 to the output inverter
    column_strap(canvas, on_track(canvas, "s", s2_n.pads[1]), s2_n.pads[1], s2_p.pads[1], N_LAND, P_LAND,
                 tracks=[T2])
    run(canvas, STRAPS["s"] - 0.145, middle(out_n.gates[-1]) + 0.13, T2)

    # d0b, its NMOS columns on T1 and its PMOS columns on T3
    select_n, select_p = s1_n.pads[-1], s1_p.pads[-1]
    column_strap(canvas, on_track(canvas, "d0b", select_n), select_n, select_p, N_LAND, P_LAND, tracks=[T3])
    inverter_n, inverter_p = d0_n.pads[1], d0_p.pads[1]
    stub(canvas, select_n, T1)
    stub(canvas, inverter_n, T1)
    run(canvas, select_n.x1, inverter_n.x2, T1)
    stub(canvas, inverter_p, T3)
    run(canvas, STRAPS["d0b"] - 0.145, inverter_p.x2, T3)

    # Y, its two columns joined on T4
    column_strap(canvas, on_track(canvas, "Y", out_n.pads[1]), out_n.pads[1], out_p.pads[1], N_LAND, P_LAND, "Y",
                 tracks=[T4])
    column_strap(canvas, on_track(canvas, "Y_right", out_n.pads[3]), out_n.pads[3], out_p.pads[3], N_LAND, P_LAND,
                 tracks=[T4])
    run(canvas, STRAPS["Y"] - 0.145, STRAPS["Y_right"] + 0.145, T4)

    # D0 on T2
    run(canvas, middle(d0_n.gates[0]) - 0.13, middle(d0_n.gates[-1]) + 0.13, T2)
    pin(canvas, "D0", STRAPS["D0"], T2)


CELLS = {name: (WIDTH, PORTS, sizes) for name, sizes in SIZES.items()}
