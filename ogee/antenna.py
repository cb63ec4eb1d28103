import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ogee.magic import Device

SCALE = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}


class SchematicError(RuntimeError):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    device: Device


def _microns(text, where):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([munp]?)", text.strip())
    if not match:
        raise SchematicError(f"{where}: {text!r} is not a length")
    return round(float(match.group(1)) * SCALE[match.group(2)], 4)


def read_cdl(path, cell):
    """Ports and transistors of one subcircuit of a CDL file written in the PDK's form."""
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"schematic {path} does not exist")
    ports, transistors, inside = None, [], False
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        where = f"{path.name}:{number}"
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].upper()
        if head == ".SUBCKT":
            inside = len(words) > 1 and words[1] == cell
            if inside:
                ports = words[2:]
            continue
        if head == ".ENDS":
            inside = False
            continue
        if not inside:
            continue
        if head[0] != "M" or len(words) < 6:
            raise SchematicError(f"{where}: cannot read {line!r}")
        values = {}
        for word in words[6:]:
            key, _, value = word.partition("=")
            if not value:
                raise SchematicError(f"{where}: cannot read parameter {word!r}")
            values[key.lower()] = value
        if values.get("m", "1") != "1":
            raise SchematicError(f"{where}: m other than 1 is not drawn by OGEE")
        try:
            fingers = int(values.get("ng", "1"))
            device = Device(words[5], _microns(values["w"], where), _microns(values["l"], where), fingers)
        except KeyError as missing:
            raise SchematicError(f"{where}: no {missing.args[0]} given") from None
        except ValueError:
            raise SchematicError(f"{where}: ng {values.get('ng')!r} is not a whole number") from None
        transistors.append(Transistor(words[0], words[1], words[2], words[3], words[4], device))
    if ports is None:
        raise SchematicError(f"{path} has no subcircuit {cell}")
    if not transistors:
        raise SchematicError(f"subcircuit {cell} in {path} has no transistor")
    return ports, transistors


def check_parts(canvas, transistors):
    """Refuses a drawing whose devices disagree with the schematic in name, size or
    the nets of their contact columns, which the antenna areas are taken from."""
    wanted = {t.name: t for t in transistors}
    drawn = {}
    for device in canvas.placed:
        if device.name not in wanted:
            raise SchematicError(f"{canvas.name}: {device.name} is drawn but is no transistor of the schematic")
        if device.name in drawn:
            raise SchematicError(f"{canvas.name}: {device.name} is drawn twice")
        drawn[device.name] = device
        t = wanted[device.name]
        if device.device != t.device:
            raise SchematicError(f"{canvas.name}: {device.name} is drawn as {device.device} "
                                 f"and the schematic has {t.device}")
        nets = device.nets
        alternate = all(net == nets[k % 2] for k, net in enumerate(nets))
        if not alternate or sorted(nets[:2]) != sorted([t.drain, t.source]):
            raise SchematicError(f"{canvas.name}: {device.name} is drawn with contacts on {', '.join(nets)}, "
                                 f"where the schematic joins {t.drain} and {t.source}")
    missing = sorted(set(wanted) - set(drawn))
    if missing:
        raise SchematicError(f"{canvas.name}: {', '.join(missing)} of the schematic are not drawn")


def drawn_diffusion(canvas):
    """Diffusion area of each net on a drawn cell, in um2: every piece of device
    Activ between gates once, a column that two devices share included, on the
    net that the placed devices give its contacts."""
    layers, layout, cell = canvas.layers, canvas.layout, canvas.cell
    pieces = (layers.region(layout, cell, "Activ").merged() - layers.region(layout, cell, "GatPoly"))
    pads = [(db.DBox(p.x1, p.y1, p.x2, p.y2), net, device.name)
            for device in canvas.placed for p, net in zip(device.pads, device.nets or [None] * len(device.pads))]
    scale = layout.dbu ** 2
    areas = {}
    for piece in pieces.each():
        inside = [(net, name) for box, net, name in pads if piece.bbox().to_dtype(layout.dbu).overlaps(box)]
        if not inside:
            continue
        unnamed = [name for net, name in inside if net is None]
        if unnamed:
            raise SchematicError(f"{canvas.name}: {unnamed[0]} was placed without the nets of its contacts")
        nets = {net for net, _ in inside}
        if len(nets) != 1:
            raise SchematicError(f"{canvas.name}: one piece of diffusion holds contacts of {', '.join(sorted(nets))}")
        net = nets.pop()
        areas[net] = areas.get(net, 0.0) + piece.area() * scale
    return {net: round(area, 4) for net, area in areas.items()}


def pin_areas(transistors, pins, diffusion):
    """Gate and diffusion area on each pin's net.

    diffusion: net to its drawn diffusion area, from drawn_diffusion."""
    areas = {}
    for pin in pins:
        gate = sum(t.device.w * t.device.l for t in transistors if t.gate == pin)
        areas[pin] = (round(gate, 4), round(diffusion.get(pin, 0.0), 4))
    return areas
