from layout import dff_tspc
from layout.dff_tspc import B, C, N_BOTTOM, N_LAND, P_LAND, P_TOP
from ogee import template
from ogee.draw import DrawError, Part, Port, column_strap, common_gate, middle, rails, run
from ogee.magic import Device

# The TSPC core of dff_tspc_x1 with qn on its first stage's gate. Its
# inverter on qn (NA and PA) makes q1, which follows the state. q1 drives QB
# through NQB and PQB and, through NB and PB, q2, which drives Q through NQ
# and PQ. Widths are totals in um at l = 0.13 um.
SIZES = {
    "div2": {
        **{key: dff_tspc.SIZES["dff_tspc_x1"][key] for key in ("p1", "n1", "p3", "n2", "p4", "n4")},
        "no": 0.84, "po": 1.60,
        "nb": 0.74, "pb": 1.12,
        "nq": 1.48, "pq": 2.24,
    },
}

PORTS = [
    Port("CLK", "INPUT", "CLOCK"),
    Port("Q", "OUTPUT"),
    Port("QB", "OUTPUT"),
    Port("VDD", "INOUT"),
    Port("VSS", "INOUT"),
]

WIDTH = 19 * template.SITE

# first gate of the output strip, and the Metal2 of its nets
OUTPUT = 6.435
STRAPS = {"q1": 4.80, "q2": 6.24, "QB": 7.20, "Q": 8.16}


def outputs(s):
    """The output strip: NB and PB, then the two output inverters, as (NMOS parts, PMOS parts)."""
    n, p = "sg13_lv_nmos", "sg13_lv_pmos"
    return ([Part("MNB", Device(n, s["nb"]), ("q2", "VSS")),
             Part("MNQB", Device(n, s["nq"], nf=2), ("VSS", "QB", "VSS")),
             Part("MNQ", Device(n, s["nq"], nf=2), ("VSS", "Q", "VSS"))],
            [Part("MPB", Device(p, s["pb"]), ("q2", "VDD")),
             Part("MPQB", Device(p, s["pq"], nf=2), ("VDD", "QB", "VDD")),
             Part("MPQ", Device(p, s["pq"], nf=2), ("VDD", "Q", "VDD"))])


def parts(sizes):
    core = [part for row in (*dff_tspc.stages(sizes), *dff_tspc.third(sizes, "q1", ("MNA", "MPA"))) for part in row]
    return core + [part for row in outputs(sizes) for part in row]


def devices(sizes):
    return [part.device for part in parts(sizes)]


def check_fit(name, sizes):
    dff_tspc.check_fit(name, sizes)
    if abs(sizes["nb"] - sizes["nq"] / 2) > 1e-9 or abs(sizes["pb"] - sizes["pq"] / 2) > 1e-9:
        raise DrawError(f"{name}: NB and PB share their rail columns with the output inverters, "
                        "so they need the width of one of their fingers")


def draw(canvas, sizes):
    check_fit(canvas.name, sizes)
    canvas.template()
    na, pa = dff_tspc.core(canvas, sizes, "qn", "q1", ("MNA", "MPA"))
    n_parts, p_parts = outputs(sizes)
    nb, nqb, nq = canvas.strip(n_parts, OUTPUT, bottom=N_BOTTOM)
    pb, pqb, pq = canvas.strip(p_parts, OUTPUT, top=P_TOP)
    rails(canvas)

    # gates, q1 on track C and q2 on track B
    common_gate(canvas, nb, pb, C)
    common_gate(canvas, nqb, pqb, C)
    common_gate(canvas, nq, pq, B)

    # q1 from the middle column of its inverter
    q1 = STRAPS["q1"]
    column_strap(canvas, q1, na.pads[1], pa.pads[1], N_LAND, P_LAND, tracks=[C])
    run(canvas, q1 - 0.145, middle(nqb.gates[-1]) + 0.13, C)

    # q2 from the output strip's first column
    q2 = STRAPS["q2"]
    column_strap(canvas, q2, nb.pads[0], pb.pads[0], N_LAND, P_LAND, tracks=[B])
    run(canvas, q2 - 0.145, middle(nq.gates[-1]) + 0.13, B)

    column_strap(canvas, STRAPS["QB"], nqb.pads[1], pqb.pads[1], N_LAND, P_LAND, "QB")
    column_strap(canvas, STRAPS["Q"], nq.pads[1], pq.pads[1], N_LAND, P_LAND, "Q")


CELLS = {name: (WIDTH, PORTS, sizes) for name, sizes in SIZES.items()}
