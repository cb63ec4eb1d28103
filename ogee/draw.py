from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ogee import kit, template
from ogee.template import Box

DBU = 0.001


def units(value):
    return int(round(value / DBU))


class DrawError(RuntimeError):
    pass


@dataclass
class Placed:
    """A device's emitted geometry after placement, in um."""
    name: str
    activ: Box
    gates: list
    pads: list
    nets: tuple = ()
    device: object = None


@dataclass(frozen=True)
class Part:
    """One device of a strip: its schematic name, the generated device and the
    net of each contact column from the left, nf + 1 of them."""
    name: str
    device: object
    nets: tuple


@dataclass
class Port:
    name: str
    direction: str
    use: str = "SIGNAL"


@dataclass
class Canvas:
    name: str
    width: float
    layers: kit.Layers
    devices: dict
    ports: list = field(default_factory=list)

    def __post_init__(self):
        template.sites(self.width)
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(self.name)
        self.libraries = {}
        self.placed = []

    def layer(self, name, purpose="drawing"):
        return self.layers.index(self.layout, name, purpose)

    def box(self, name, x1, y1, x2, y2, purpose="drawing"):
        if x2 < x1:
            x1, x2 = x2, x1
        if y2 < y1:
            y1, y2 = y2, y1
        shape = db.Box(units(x1), units(y1), units(x2), units(y2))
        if shape.empty() or shape.width() == 0 or shape.height() == 0:
            raise DrawError(f"{self.name}: empty {name} box at ({x1}, {y1}, {x2}, {y2})")
        self.cell.shapes(self.layer(name, purpose)).insert(shape)
        return Box(x1, y1, x2, y2)

    def label(self, name, text, x, y):
        self.cell.shapes(self.layer(name, "text")).insert(db.Text(text, db.Trans(units(x), units(y))))

    def pin(self, port, name, x1, y1, x2, y2):
        if port not in {p.name for p in self.ports}:
            raise DrawError(f"{self.name}: pin {port} is not a declared port")
        self.box(name, x1, y1, x2, y2)
        self.box(name, x1, y1, x2, y2, "pin")
        self.label(name, port, (x1 + x2) / 2, (y1 + y2) / 2)

    # device placement

    def _device_cell(self, device):
        if device.name not in self.libraries:
            path = self.devices.get(device.name)
            if path is None or not Path(path).is_file():
                raise DrawError(f"{self.name}: device {device.name} was not generated")
            library = db.Layout()
            library.read(str(path))
            cells = [c for c in library.each_cell() if c.name == device.name]
            if len(cells) != 1:
                raise DrawError(f"{path} does not hold the cell {device.name}")
            self.libraries[device.name] = (library, cells[0])
        return self.libraries[device.name]

    def _activ(self, device):
        library, source = self._device_cell(device)
        activ_layer = library.find_layer(*self.layers.number("Activ"))
        activ = source.bbox_per_layer(activ_layer) if activ_layer is not None else db.Box()
        if activ.empty():
            raise DrawError(f"device {device.name} has no Activ")
        return activ

    def _move(self, device, x, bottom, top):
        activ = self._activ(device)
        if (bottom is None) == (top is None):
            raise DrawError("place takes either bottom or top")
        x0 = units(x) - activ.center().x
        y0 = (units(bottom) - activ.bottom) if bottom is not None else (units(top) - activ.top)
        return db.Trans(x0, y0)

    def columns(self, device, x=0.0, bottom=None, top=None):
        """The contact columns of a device placed as place() would place it, left to
        right, each as the Activ, Cont and Metal1 boxes in the x range of the
        column's Metal1 pad, in um; nothing is drawn."""
        library, source = self._device_cell(device)
        move = self._move(device, x, bottom, top)
        shapes = {}
        for name in ("Activ", "Cont", "Metal1"):
            index = library.find_layer(*self.layers.number(name))
            region = db.Region(source.begin_shapes_rec(index)) if index is not None else db.Region()
            shapes[name] = region.transformed(move)
        pads = sorted((p.bbox() for p in shapes["Metal1"].each()
                       if not (db.Region(p.bbox()) & shapes["Activ"]).is_empty()),
                      key=lambda b: b.left)
        found = []
        for pad in pads:
            window = db.Region(db.Box(pad.left, pad.bottom - units(10), pad.right, pad.top + units(10)))
            column = []
            for name in ("Activ", "Cont", "Metal1"):
                for polygon in (shapes[name] & window).merged().each():
                    box = polygon.bbox()
                    column.append((name, round(box.left * DBU, 3), round(box.bottom * DBU, 3),
                                   round(box.right * DBU, 3), round(box.top * DBU, 3)))
            found.append(sorted(column))
        return found

    def strip(self, parts, x, bottom=None, top=None):
        """Places devices left to right on one Activ strip, each overlapping the one
        before it on their shared contact column, with the first device's first gate
        at x. Two neighbours share a column only where both put the same net on it
        and both emit the same column."""
        placed, shared = [], None
        for part in parts:
            device = part.device
            if len(part.nets) != device.nf + 1:
                raise DrawError(f"{self.name}: {part.name} has {device.nf + 1} contact columns, "
                                f"not the {len(part.nets)} nets given")
            if not placed:
                offset = x - self._gates(device)[0]
            else:
                before = placed[-1]
                if before.device.kind != device.kind:
                    raise DrawError(f"{self.name}: {before.name} is an {before.device.kind} and {part.name} "
                                    f"an {device.kind}, so they cannot share diffusion")
                if before.nets[-1] != part.nets[0]:
                    raise DrawError(
                        f"{self.name}: {before.name} and {part.name} would share a contact column, "
                        f"but {before.name} puts {before.nets[-1]} on it and {part.name} {part.nets[0]}")
                offset = centre(shared) - centre(self.columns(device, 0.0, bottom, top)[0])
                if self.columns(device, offset, bottom, top)[0] != shared:
                    raise DrawError(
                        f"{self.name}: {before.name} and {part.name} emit different contact columns "
                        f"for {part.nets[0]}, so they cannot overlap")
            here = self.place(device, offset, bottom=bottom, top=top)
            here.name, here.nets = part.name, tuple(part.nets)
            placed.append(here)
            shared = self.columns(device, offset, bottom, top)[-1]
        return placed

    def _gates(self, device):
        """Centres of a device's gates, in um from its Activ's centre."""
        library, source = self._device_cell(device)
        activ = self._activ(device)
        index = library.find_layer(*self.layers.number("GatPoly"))
        found = [p.bbox().center().x for p in source.shapes(index).each()
                 if not p.is_text() and p.bbox().overlaps(activ)]
        return sorted((value - activ.center().x) * DBU for value in found)

    def place(self, device, x, bottom=None, top=None):
        """Places a device with its Activ centred on x and its Activ's bottom or top edge at the given y."""
        library, source = self._device_cell(device)
        activ = self._activ(device)
        move = self._move(device, x, bottom, top)
        poly_number = self.layers.number("GatPoly")
        metal_number = self.layers.number("Metal1")
        gates, pads = [], []
        placed_activ = activ.transformed(move)
        for index in library.layer_indexes():
            info = library.get_info(index)
            target = self.layout.layer(db.LayerInfo(info.layer, info.datatype))
            for shape in source.shapes(index).each():
                # Magic's port labels are dropped on import.
                if shape.is_text():
                    continue
                moved = shape.polygon.transformed(move)
                self.cell.shapes(target).insert(moved)
                box = moved.bbox()
                um = Box(box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU)
                if (info.layer, info.datatype) == poly_number and box.overlaps(placed_activ):
                    gates.append(um)
                if (info.layer, info.datatype) == metal_number and box.overlaps(placed_activ):
                    pads.append(um)
        gates.sort(key=lambda b: b.x1)
        pads.sort(key=lambda b: b.x1)
        if len(gates) != device.nf or len(pads) != device.nf + 1:
            raise DrawError(f"device {device.name} came with {len(gates)} gates and {len(pads)} contact columns")
        here = Placed(device.name,
                      Box(placed_activ.left * DBU, placed_activ.bottom * DBU,
                          placed_activ.right * DBU, placed_activ.top * DBU),
                      gates, pads, device=device)
        self.placed.append(here)
        return here

    # template

    def template(self):
        w = self.width
        h = template.HEIGHT
        half = template.RAIL_WIDTH / 2
        self.box("Metal1", 0, -half, w, half)
        self.box("Metal1", 0, h - half, w, h + half)
        self.box("Metal1", 0, -half, w, half, "pin")
        self.box("Metal1", 0, h - half, w, h + half, "pin")
        self.label("Metal1", "VSS", w / 2, 0)
        self.label("Metal1", "VDD", w / 2, h)
        self.box("NWell", -template.NWELL_OVERHANG, template.NWELL_BOTTOM, w + template.NWELL_OVERHANG, template.NWELL_TOP)
        self.box("pSD", -template.PSD_OVERHANG, template.PSD_BAND[0], w + template.PSD_OVERHANG, template.PSD_BAND[1])
        self.box("pSD", -template.PSD_OVERHANG, template.PSD_TAP[0], w + template.PSD_OVERHANG, template.PSD_TAP[1])
        self.box("Activ", 0, template.TAP_ACTIV_VSS[0], w, template.TAP_ACTIV_VSS[1])
        self.box("Activ", 0, template.TAP_ACTIV_VDD[0], w, template.TAP_ACTIV_VDD[1])
        for k in range(template.sites(w)):
            x = (k + 0.5) * template.SITE
            self.box("Cont", x - 0.08, template.TAP_CONTACT_VSS, x + 0.08, template.TAP_CONTACT_VSS + 0.16)
            self.box("Cont", x - 0.08, template.TAP_CONTACT_VDD, x + 0.08, template.TAP_CONTACT_VDD + 0.16)
        self.box("prBoundary", 0, 0, w, h, "boundary")

    # wiring

    def contact(self, x, y):
        """A 0.16 um contact centred on (x, y)."""
        self.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def poly_contact(self, x, y, metal="horizontal"):
        """A gate contact: poly pad, contact and a Metal1 pad long along the given direction."""
        self.box("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.contact(x, y)
        if metal == "horizontal":
            self.box("Metal1", x - 0.13, y - 0.08, x + 0.13, y + 0.08)
        else:
            self.box("Metal1", x - 0.08, y - 0.13, x + 0.08, y + 0.13)

    def via1(self, x, y, metal1="horizontal"):
        """Via1 with the enclosures of rule V1.c1 on the named Metal1 direction and vertical Metal2."""
        self.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if metal1 == "horizontal":
            self.box("Metal1", x - 0.145, y - 0.105, x + 0.145, y + 0.105)
        else:
            self.box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.box("Metal2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)

    def metal2(self, x, y1, y2):
        self.box("Metal2", x - 0.1, y1, x + 0.1, y2)

    def upper_metal(self):
        """The merged Metal2 to Metal4 of the whole cell, devices included, as (layer, Box) pairs.

        A merged shape that is not a rectangle is given as its bounding box, which
        the track check then refuses for its width."""
        shapes = []
        for name in template.KEEPOUT_LAYERS:
            for polygon in self.layers.region(self.layout, self.cell, name).merged().each():
                box = polygon.bbox()
                shapes.append((name, Box(box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU)))
        return shapes

    def finish(self, gds_path):
        shapes = self.upper_metal()
        faults = template.keepout_faults(self.width, shapes) + template.track_faults(self.width, shapes)
        if faults:
            layer, box, why = faults[0]
            raise template.TemplateError(
                f"{self.name}: {layer} at ({box.x1:.3f}, {box.y1:.3f}, {box.x2:.3f}, {box.y2:.3f}) is {why}")
        gds_path = Path(gds_path)
        gds_path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(gds_path))
        return gds_path


def centre(column):
    """The x centre of a contact column's Metal1 pad."""
    pad = [box for box in column if box[0] == "Metal1"][0]
    return round((pad[1] + pad[3]) / 2, 3)


def overlap(a, b):
    """The y range that two pads share."""
    low, high = max(a.y1, b.y1), min(a.y2, b.y2)
    if high - low < 0.16 - 1e-9:
        raise DrawError(f"pads at x {a.x1:.3f} and {b.x1:.3f} share no 0.16 um of height")
    return low, high


def rail_strap(canvas, pad, rail):
    """Joins a source pad to VSS (rail 0) or VDD (rail 1) with Metal1 as wide as the pad."""
    if rail == 0:
        canvas.box("Metal1", pad.x1, 0, pad.x2, pad.y2)
    else:
        canvas.box("Metal1", pad.x1, pad.y1, pad.x2, template.HEIGHT)


def bridge(canvas, left, right, band):
    """Metal1 between two facing pads of one net, on the side of the pads away from the
    middle band; returns its y range.

    The bridge is kept to 0.30 um high, because a wider line with a long parallel run
    would need the larger spacing of rule M1.e to the band's tracks."""
    low, high = overlap(left, right)
    if band == "n":
        high = min(high, low + 0.30)
    else:
        low = max(low, high - 0.30)
    canvas.box("Metal1", left.x1, low, right.x2, high)
    return low, high


def land(canvas, pad, low, high, height=0.40):
    """Grows a contact column's Metal1 to a via landing of at least the given height
    within low..high, which keeps a lone pad above the least area of rule M1.d."""
    if pad.y2 - pad.y1 >= height:
        return pad.y1, pad.y2
    if high - low < height - 1e-9:
        raise DrawError(f"no room for a {height} um landing between {low:.3f} and {high:.3f}")
    centre = min(max((pad.y1 + pad.y2) / 2, low + height / 2), high - height / 2)
    y1, y2 = min(pad.y1, centre - height / 2), max(pad.y2, centre + height / 2)
    canvas.box("Metal1", pad.x1, y1, pad.x2, y2)
    return y1, y2


def via_height(low, high, band):
    """A via centre inside the y range low..high that keeps Metal2 out of the keep-out."""
    least = template.KEEPOUT_EDGE + 0.145
    most = template.HEIGHT - template.KEEPOUT_EDGE - 0.145
    y = min(max((low + high) / 2, least), most)
    if band == "n" and y > high:
        raise DrawError(f"no room for a via between {low:.3f} and {high:.3f} above the keep-out")
    if band == "p" and y < low:
        raise DrawError(f"no room for a via between {low:.3f} and {high:.3f} below the keep-out")
    return round(y, 3)


def strap(canvas, x, heights, orientation="horizontal"):
    """Metal2 on track x joining vias at the given heights."""
    heights = sorted(heights)
    for y in heights:
        canvas.via1(x, y, orientation)
    canvas.metal2(x, heights[0] - 0.145, heights[-1] + 0.145)


def gap_strap(canvas, x, n_left, n_right, p_left, p_right, *tracks):
    """Bridges two facing pads of one net in each row and joins the rows with Metal2 at x."""
    n_low, n_high = bridge(canvas, n_left, n_right, "n")
    p_low, p_high = bridge(canvas, p_left, p_right, "p")
    heights = [via_height(n_low, n_high, "n"), via_height(p_low, p_high, "p")]

    # The via's Metal1 is taller than a bridge between two short pads, and would
    # leave a notch under M1.b beside the taller pad; the bridge takes its height.
    for (left, right), y in zip(((n_left, n_right), (p_left, p_right)), heights):
        canvas.box("Metal1", left.x1, y - 0.105, right.x2, y + 0.105)
    strap(canvas, x, heights + list(tracks))


def middle(box):
    """The x centre of a box, such as a gate."""
    return (box.x1 + box.x2) / 2


def common_gate(canvas, n, p, *tracks):
    """One poly line from each NMOS gate to the PMOS gate above it, contacted on the given tracks."""
    for gn, gp in zip(n.gates, p.gates):
        x = middle(gn)
        canvas.box("GatPoly", gn.x1, gn.y2, gn.x2, gp.y1)
        for y in tracks:
            canvas.poly_contact(x, y)


def lone_gate(canvas, device, track, finger=0):
    """A gate of one row alone, its poly run into the band to a contact on the track."""
    gate = device.gates[finger]
    x = middle(gate)
    if track > gate.y2:
        canvas.box("GatPoly", gate.x1, gate.y2, gate.x2, track)
    else:
        canvas.box("GatPoly", gate.x1, track, gate.x2, gate.y1)
    canvas.poly_contact(x, track)


def rails(canvas):
    """Every contact column on VSS or VDD strapped to its rail, as wide as its pad."""
    for device in canvas.placed:
        for pad, net in zip(device.pads, device.nets):
            if net == "VSS":
                canvas.box("Metal1", pad.x1, 0, pad.x2, pad.y2)
            elif net == "VDD":
                canvas.box("Metal1", pad.x1, pad.y1, pad.x2, template.HEIGHT)


def run(canvas, x1, x2, track):
    """Metal1 along a track of the band."""
    canvas.box("Metal1", x1, track - 0.08, x2, track + 0.08)


def pad_via(canvas, pad, x, landing, band):
    """A via on a lone contact column's pad, which grows within the landing's y range
    to the least Metal1 area of rule M1.d; returns its y."""
    low, high = land(canvas, pad, *landing)
    y = via_height(low, high, band)
    canvas.via1(x, y, "vertical")
    return y


def column_strap(canvas, x, n_pad, p_pad, n_landing, p_landing, pin=None, tracks=()):
    """Metal2 at x over one contact column in each row, with a via on each and on each
    given track; a pin spans at least the pin span."""
    heights = [pad_via(canvas, n_pad, x, n_landing, "n"), pad_via(canvas, p_pad, x, p_landing, "p")]
    for y in tracks:
        canvas.via1(x, y)
    low, high = heights[0] - 0.145, heights[1] + 0.145
    if pin is None:
        canvas.metal2(x, low, high)
    else:
        canvas.pin(pin, "Metal2", x - 0.1, min(template.PIN_SPAN[0], low), x + 0.1, max(template.PIN_SPAN[1], high))


def jog(canvas, pad, x):
    """Metal1 along the row from a contact column's pad to a via landing centred on x,
    as tall as the pad; returns the landing's pad-high box."""
    half = 0.145
    canvas.box("Metal1", min(pad.x1, x - half), pad.y1, max(pad.x2, x + half), pad.y2)
    return Box(x - half, pad.y1, x + half, pad.y2)
