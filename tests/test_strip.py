import pytest

from ogee import antenna, magic
from ogee.antenna import SchematicError, Transistor
from ogee.draw import Canvas, DrawError, Part
from ogee.magic import Device

WIDE = Device("sg13_lv_nmos", 0.42)
WIDER = Device("sg13_lv_nmos", 0.425)
FINGERS = Device("sg13_lv_nmos", 0.84, nf=2)
NARROW = Device("sg13_lv_nmos", 0.15)
NARROWER = Device("sg13_lv_nmos", 0.22)
PMOS = Device("sg13_lv_pmos", 0.64)


@pytest.fixture(scope="module")
def made(tmp_path_factory):
    return magic.generate([WIDE, WIDER, FINGERS, NARROW, NARROWER, PMOS], tmp_path_factory.mktemp("devices"))


@pytest.fixture
def canvas(made, layers):
    return Canvas("probe", 4.80, layers, made, [])


def middle(box):
    return round((box.x1 + box.x2) / 2, 3)


def test_series_stack_shares_one_column(canvas):
    left, right = canvas.strip([Part("MN1", WIDE, ("a", "m")), Part("MN2", WIDE, ("m", "b"))], 1.0, bottom=0.48)
    assert left.pads[-1] == right.pads[0]
    assert middle(right.gates[0]) - middle(left.gates[0]) == pytest.approx(0.51)
    assert middle(left.gates[0]) == pytest.approx(1.0)
    assert left.nets == ("a", "m") and right.nets == ("m", "b")
    activ = canvas.layers.region(canvas.layout, canvas.cell, "Activ").merged()
    assert activ.count() == 1


def test_pmos_stack_by_its_top(canvas):
    left, right = canvas.strip([Part("MP1", PMOS, ("a", "m")), Part("MP2", PMOS, ("m", "b"))], 1.0, top=3.28)
    assert left.activ.y2 == pytest.approx(3.28)
    assert left.pads[-1] == right.pads[0]


def test_different_nets_refused(canvas):
    with pytest.raises(DrawError, match=r"probe: MN1 and MN2 would share a contact column, "
                                        r"but MN1 puts s1 on it and MN2 s2"):
        canvas.strip([Part("MN1", WIDE, ("a", "s1")), Part("MN2", WIDE, ("s2", "b"))], 1.0, bottom=0.48)


def test_nets_that_differ_in_case_refused(canvas):
    with pytest.raises(DrawError, match="MN1 puts m on it and MN2 M"):
        canvas.strip([Part("MN1", WIDE, ("a", "m")), Part("MN2", WIDE, ("M", "b"))], 1.0, bottom=0.48)


def test_width_just_past_identical_refused(canvas):
    with pytest.raises(DrawError, match="MN1 and MN2 emit different contact columns for m"):
        canvas.strip([Part("MN1", WIDE, ("a", "m")), Part("MN2", WIDER, ("m", "b"))], 1.0, bottom=0.48)


def test_narrow_devices_share_their_column_heads(canvas):
    # Under 0.3 um the generator draws a 0.30 um head on each column, the same
    # for both widths, so a 0.15 and a 0.22 device overlap on it.
    left, right = canvas.strip([Part("MN1", NARROW, ("a", "m")), Part("MN2", NARROWER, ("m", "b"))], 1.0,
                               bottom=0.48)
    assert left.pads[-1] == right.pads[0]
    assert middle(right.gates[0]) - middle(left.gates[0]) == pytest.approx(0.57)


def test_narrow_and_wide_refused(canvas):
    with pytest.raises(DrawError, match="emit different contact columns"):
        canvas.strip([Part("MN1", NARROW, ("a", "m")), Part("MN2", WIDE, ("m", "b"))], 1.0, bottom=0.48)


def test_parallel_fingers_after_a_single_device(canvas):
    single, double = canvas.strip([Part("MN1", WIDE, ("a", "VSS")), Part("MNO", FINGERS, ("VSS", "Q", "VSS"))],
                                  1.0, bottom=0.48)
    assert single.pads[-1] == double.pads[0]
    assert [middle(g) for g in double.gates] == pytest.approx([1.51, 2.02])


@pytest.mark.parametrize("nets", [("VSS", "Q"), ("VSS", "Q", "VSS", "Q")])
def test_nets_for_each_column(canvas, nets):
    with pytest.raises(DrawError, match="MNO has 3 contact columns"):
        canvas.strip([Part("MNO", FINGERS, nets)], 1.0, bottom=0.48)


def test_shared_column_counted_once(canvas):
    # the ends reach 0.34 um past their gates, the middle spans 0.38 um between gates
    canvas.strip([Part("MN1", WIDE, ("a", "m")), Part("MN2", WIDE, ("m", "b"))], 1.0, bottom=0.48)
    areas = antenna.drawn_diffusion(canvas)
    assert areas == pytest.approx({"a": 0.34 * 0.42, "m": 0.38 * 0.42, "b": 0.34 * 0.42}, abs=1e-4)


def test_middle_finger_column_on_its_own_net(canvas):
    canvas.strip([Part("MNO", FINGERS, ("VSS", "Q", "VSS"))], 1.0, bottom=0.48)
    areas = antenna.drawn_diffusion(canvas)
    assert areas == pytest.approx({"Q": 0.38 * 0.42, "VSS": 2 * 0.34 * 0.42}, abs=1e-4)


def test_diffusion_without_nets_refused(canvas):
    canvas.place(WIDE, 1.0, bottom=0.48)
    with pytest.raises(SchematicError, match="placed without the nets"):
        antenna.drawn_diffusion(canvas)


def test_nmos_and_pmos_refused(canvas):
    with pytest.raises(DrawError, match="MN1 is an sg13_lv_nmos and MP1 an sg13_lv_pmos"):
        canvas.strip([Part("MN1", WIDE, ("a", "m")), Part("MP1", PMOS, ("m", "b"))], 1.0, bottom=0.48)


STACK = [Transistor("MN1", "m", "g1", "a", "VSS", WIDE), Transistor("MN2", "b", "g2", "m", "VSS", WIDE)]


def test_parts_as_in_the_schematic(canvas):
    canvas.strip([Part("MN1", WIDE, ("a", "m")), Part("MN2", WIDE, ("m", "b"))], 1.0, bottom=0.48)
    antenna.check_parts(canvas, STACK)


def test_mislabelled_contact_refused(canvas):
    canvas.strip([Part("MN1", WIDE, ("a", "m")), Part("MN2", WIDE, ("m", "Q"))], 1.0, bottom=0.48)
    with pytest.raises(SchematicError, match="MN2 is drawn with contacts on m, Q, where the schematic joins b and m"):
        antenna.check_parts(canvas, STACK)


def test_fingers_that_do_not_alternate_refused(canvas):
    canvas.strip([Part("MNO", FINGERS, ("VSS", "Q", "Q"))], 1.0, bottom=0.48)
    with pytest.raises(SchematicError, match="MNO is drawn with contacts on VSS, Q, Q"):
        antenna.check_parts(canvas, [Transistor("MNO", "Q", "A", "VSS", "VSS", FINGERS)])


def test_size_other_than_the_schematic_refused(canvas):
    canvas.strip([Part("MN1", WIDER, ("a", "m"))], 1.0, bottom=0.48)
    with pytest.raises(SchematicError, match="MN1 is drawn as .*0.425.* and the schematic has .*0.42"):
        antenna.check_parts(canvas, STACK[:1])


def test_undrawn_and_unknown_transistors_refused(canvas):
    canvas.strip([Part("MN1", WIDE, ("a", "m"))], 1.0, bottom=0.48)
    with pytest.raises(SchematicError, match="MN2 of the schematic are not drawn"):
        antenna.check_parts(canvas, STACK)
    with pytest.raises(SchematicError, match="MN1 is drawn but is no transistor"):
        antenna.check_parts(canvas, STACK[1:])
