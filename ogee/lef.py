from pathlib import Path

import klayout.db as db

from ogee import kit, template

ROUTING = ("Metal1", "Metal2", "Metal3", "Metal4")
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(RuntimeError):
    pass


def _number(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def _rects(region, dbu):
    rects = []
    for polygon in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        box = polygon.bbox()
        if polygon.num_points() != 4 or not polygon.is_box():
            raise LefError("a metal shape does not break into rectangles")
        rects.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return sorted(rects)


def abstract(gds_path, cell_name, ports, layers=None, antenna=None):
    """Pins from the labelled pin shapes, OBS over all other metal.

    ports: Port records (name, direction, use) in the order of the schematic.
    antenna: gate and diffusion area in um2 on each signal pin's net."""
    layers = layers or kit.layers()
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise LefError(f"{gds_path} does not exist")
    layout = db.Layout()
    layout.read(str(gds_path))
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"{gds_path} holds no cell {cell_name}")
    dbu = layout.dbu

    boundary = layout.find_layer(*layers.number("prBoundary", "boundary"))
    outline = cell.bbox_per_layer(boundary) if boundary is not None else db.Box()
    if outline.empty():
        raise LefError(f"{cell_name} has no prBoundary")
    width, height = outline.width() * dbu, outline.height() * dbu
    template.sites(width)
    if abs(height - template.HEIGHT) > 1e-6 or outline.left != 0 or outline.bottom != 0:
        raise LefError(f"{cell_name}: the boundary is not 0, 0 to W, {template.HEIGHT}")

    def region(name, purpose):
        return layers.region(layout, cell, name, purpose)

    declared = {p.name: p for p in ports}
    pins = {}
    for metal in ROUTING:
        drawn = region(metal, "drawing")
        pin_shapes = region(metal, "pin")
        index = layout.find_layer(*layers.number(metal, "text"))
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            name = shape.text_string
            point = db.Point(shape.text.x, shape.text.y)
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            if name not in declared:
                raise LefError(f"{cell_name}: label {name} on {metal} is not a port")
            if drawn.interacting(probe).is_empty():
                raise LefError(f"{cell_name}: label {name} on {metal} is on no metal")
            shapes = pin_shapes.interacting(probe)
            if shapes.is_empty():
                raise LefError(f"{cell_name}: label {name} on {metal} has no pin shape under it")
            pins.setdefault(name, []).append((metal, shapes))

    missing = [p.name for p in ports if p.name not in pins]
    if missing:
        raise LefError(f"{cell_name}: no labelled pin for {', '.join(missing)}")

    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell_name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        f"  SIZE {_number(width)} BY {_number(height)} ;",
        "  SYMMETRY X Y ;",
        "  SITE CoreSite ;",
    ]
    taken = {metal: db.Region() for metal in ROUTING}
    for port in ports:
        use = SUPPLIES.get(port.name, port.use)
        lines += [f"  PIN {port.name}", f"    DIRECTION {port.direction} ;", f"    USE {use} ;"]
        if port.name in SUPPLIES:
            lines.append("    SHAPE ABUTMENT ;")
        elif antenna is not None:
            if port.name not in antenna:
                raise LefError(f"{cell_name}: no antenna areas for pin {port.name}")
            gate, diffusion = antenna[port.name]
            layer = pins[port.name][0][0]
            if gate > 0:
                lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {gate:g} LAYER {layer} ;"]
            if diffusion > 0:
                lines.append(f"    ANTENNADIFFAREA {diffusion:g} LAYER {layer} ;")
        lines.append("    PORT")
        for metal, shapes in pins[port.name]:
            taken[metal] += shapes
            lines.append(f"      LAYER {metal} ;")
            for x1, y1, x2, y2 in _rects(shapes, dbu):
                lines.append(f"        RECT {_number(x1)} {_number(y1)} {_number(x2)} {_number(y2)} ;")
        lines += ["    END", f"  END {port.name}"]

    obstruction = []
    for metal in ROUTING:
        rest = region(metal, "drawing") - taken[metal]
        rects = _rects(rest, dbu) if not rest.is_empty() else []
        if rects:
            obstruction.append(f"    LAYER {metal} ;")
            obstruction += [f"      RECT {_number(a)} {_number(b)} {_number(c)} {_number(d)} ;" for a, b, c, d in rects]
    if obstruction:
        lines += ["  OBS"] + obstruction + ["  END"]
    lines += [f"END {cell_name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
