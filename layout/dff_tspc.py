from ogee import template
from ogee.draw import DrawError, Part, Port, column_strap, common_gate, jog, land, lone_gate, middle, rails, run
from ogee.magic import Device

# Transistor names follow the thesis's 9T TSPC (Appendix A, Table 9): P1, P2
# and N1 form the first stage, P3, N2 and N3 the second, P4, N4 and N5 the
# third, whose output qn the output inverter NO and PO turns into Q. P1 and P2
# share one width, as do N2 and N3 and N4 and N5. Widths are totals in um at
# l = 0.13 um.
SIZES = {
    "dff_tspc_x1": {
        "p1": 0.80, "n1": 0.42,
        "p3": 0.80, "n2": 0.42,
        "p4": 0.80, "n4": 0.42,
        "no": 0.84, "po": 1.60,
    },
}

PORTS = [
    Port("D", "INPUT"),
    Port("CLK", "INPUT", "CLOCK"),
    Port("Q", "OUTPUT"),
    Port("VDD", "INOUT"),
    Port("VSS", "INOUT"),
]

WIDTH = 12 * template.SITE
N_BOTTOM = template.NMOS_BOTTOM
P_TOP = template.PMOS_TOP

# Metal1 tracks of the band. A carries x and y, B the data input and qn, C the
# clock. They lie 0.37 um apart, because a via's Metal1 on one track needs
# rule M1.b's spacing to the next, and the row's via landings keep as clear.
A, B, C = 1.17, 1.54, 1.91
N_LAND = (0.40, A - 0.29)
P_LAND = (C + 0.29, 3.38)

# The first gate of each strip. The stages' strip takes P2's gate first and
# its NMOS starts one gate later under P1. The third stage's strip takes N4's
# gate first and its PMOS starts one gate later over N5.
STAGES = 0.735
THIRD = 3.615

# Metal2 of each net
STRAPS = {"x": 0.48, "CLK": 0.96, "D": 1.44, "y": 2.88, "qn": 3.36, "Q": 4.80}


def stages(s):
    """The first two stages on one strip in each row, as (NMOS parts, PMOS parts)."""
    n, p = "sg13_lv_nmos", "sg13_lv_pmos"
    return ([Part("MN1", Device(n, s["n1"]), ("x", "VSS")),
             Part("MN3", Device(n, s["n2"]), ("VSS", "n3")),
             Part("MN2", Device(n, s["n2"]), ("n3", "y"))],
            [Part("MP2", Device(p, s["p1"]), ("x", "p1")),
             Part("MP1", Device(p, s["p1"]), ("p1", "VDD")),
             Part("MP3", Device(p, s["p3"]), ("VDD", "y"))])


def third(s, output="Q", names=("MNO", "MPO")):
    """The third stage and the inverter on qn that shares its rail columns."""
    n, p = "sg13_lv_nmos", "sg13_lv_pmos"
    return ([Part("MN4", Device(n, s["n4"]), ("qn", "n4")),
             Part("MN5", Device(n, s["n4"]), ("n4", "VSS")),
             Part(names[0], Device(n, s["no"], nf=2), ("VSS", output, "VSS"))],
            [Part("MP4", Device(p, s["p4"]), ("qn", "VDD")),
             Part(names[1], Device(p, s["po"], nf=2), ("VDD", output, "VDD"))])


def parts(sizes):
    return [part for row in (*stages(sizes), *third(sizes)) for part in row]


def devices(sizes):
    return [part.device for part in parts(sizes)]


def check_fit(name, sizes):
    """Refuses sizes that break the shared columns or reach the band's tracks."""
    s = sizes
    if abs(s["n4"] - s["no"] / 2) > 1e-9 or abs(s["p4"] - s["po"] / 2) > 1e-9:
        raise DrawError(f"{name}: the third stage shares its rail columns with the inverter on qn, "
                        "so N4 and P4 need the width of one of its fingers")
    if abs(s["p3"] - s["p1"]) > 1e-9 and max(s["p3"], s["p1"]) > 0.30:
        raise DrawError(f"{name}: P3 shares its VDD column with P1, so the two need one width")
    if abs(s["n1"] - s["n2"]) > 1e-9 and max(s["n1"], s["n2"]) > 0.30:
        raise DrawError(f"{name}: N1 shares its VSS column with N3, so the two need one width")
    # a gate contact's poly pad stays 0.12 um from the Activ beside it
    for key in ("n1", "n2", "n4"):
        if N_BOTTOM + s[key] > A - 0.27 + 1e-9:
            raise DrawError(f"{name}: {key} ({s[key]} um) reaches track A")
    for key in ("p1", "p3", "p4"):
        if P_TOP - s[key] < C + 0.27 - 1e-9:
            raise DrawError(f"{name}: {key} ({s[key]} um) reaches track C")


def core(canvas, sizes, data, output="Q", names=("MNO", "MPO")):
    """The three stages and the inverter on qn, wired; returns that inverter's devices.

    data is the net on the first stage's gate, D or the cell's own qn."""
    n_parts, p_parts = stages(sizes)
    n1, n3, n2 = canvas.strip(n_parts, STAGES + 0.51, bottom=N_BOTTOM)
    p2, p1, p3 = canvas.strip(p_parts, STAGES, top=P_TOP)
    n_parts, p_parts = third(sizes, output, names)
    n4, n5, no = canvas.strip(n_parts, THIRD, bottom=N_BOTTOM)
    p4, po = canvas.strip(p_parts, THIRD + 0.51, top=P_TOP)

    # the stacks' middle columns carry nothing but need the least Metal1 area
    land(canvas, n3.pads[-1], *N_LAND)
    land(canvas, n5.pads[0], *N_LAND)

    # gates
    lone_gate(canvas, p2, C)
    common_gate(canvas, n1, p1, B)
    common_gate(canvas, n3, p3, C)
    lone_gate(canvas, n2, A)
    lone_gate(canvas, n4, C)
    common_gate(canvas, n5, p4, A)
    common_gate(canvas, no, po, B)

    # CLK on track C to P2, P3 and N3, and N4
    run(canvas, middle(p2.gates[0]) - 0.13, middle(n4.gates[0]) + 0.13, C)
    canvas.via1(STRAPS["CLK"], C)
    canvas.pin("CLK", "Metal2", STRAPS["CLK"] - 0.1, template.PIN_SPAN[0], STRAPS["CLK"] + 0.1,
               template.PIN_SPAN[1])

    # x: P2's column, N1's column jogged left under it, and N2's gate on track A
    x = STRAPS["x"]
    column_strap(canvas, x, jog(canvas, n1.pads[0], x), p2.pads[0], N_LAND, P_LAND, tracks=[A])
    run(canvas, x - 0.145, middle(n2.gates[0]) + 0.13, A)

    # y: both columns jogged right to the strap, and on track A to the third stage's common gate
    y = STRAPS["y"]
    column_strap(canvas, y, jog(canvas, n2.pads[-1], y), jog(canvas, p3.pads[-1], y), N_LAND, P_LAND, tracks=[A])
    run(canvas, y - 0.145, middle(n5.gates[0]) + 0.13, A)

    # qn: N4's column, P4's column jogged left over it, on track B to the inverter's gates
    qn = STRAPS["qn"]
    column_strap(canvas, qn, n4.pads[0], jog(canvas, p4.pads[0], qn), N_LAND, P_LAND, tracks=[B])
    run(canvas, qn - 0.145, middle(no.gates[-1]) + 0.13, B)

    # the first stage's gate, on track B
    gate = middle(n1.gates[0])
    if data == "qn":
        run(canvas, gate - 0.13, qn, B)
    else:
        # The run starts a gate early, because a contact and a via alone are under the least Metal1 area.
        run(canvas, gate - 0.51, STRAPS[data] + 0.145, B)
        canvas.via1(STRAPS[data], B)
        canvas.pin(data, "Metal2", STRAPS[data] - 0.1, template.PIN_SPAN[0], STRAPS[data] + 0.1,
                   template.PIN_SPAN[1])
    return no, po


def draw(canvas, sizes):
    check_fit(canvas.name, sizes)
    canvas.template()
    no, po = core(canvas, sizes, "D")
    rails(canvas)
    column_strap(canvas, STRAPS["Q"], no.pads[1], po.pads[1], N_LAND, P_LAND, "Q")


CELLS = {name: (WIDTH, PORTS, sizes) for name, sizes in SIZES.items()}
