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


def terminal_areas(gds_path, layers):
    """Diffusion area of the drain and of the source of a generated device, in um2.

    The pieces of Activ left between the gates alternate drain, source, drain
    from the left, as Magic's generator labels them."""
    layout = db.Layout()
    layout.read(str(gds_path))
    cell = layout.top_cell()

    activ = layers.region(layout, cell, "Activ").merged()
    pieces = sorted((activ - layers.region(layout, cell, "GatPoly")).each(), key=lambda p: p.bbox().left)
    if len(pieces) < 2:
        raise SchematicError(f"{gds_path} has no source and drain either side of a gate")
    scale = layout.dbu ** 2
    drain = sum(p.area() for p in pieces[0::2]) * scale
    source = sum(p.area() for p in pieces[1::2]) * scale
    return drain, source


def pin_areas(transistors, pins, geometry):
    """Gate and diffusion area on each pin's net.

    geometry: device name to its (drain, source) areas."""
    for t in transistors:
        if t.device.name not in geometry:
            raise SchematicError(f"{t.name}: device {t.device.name} was not generated for the layout")
    areas = {}
    for pin in pins:
        gate = diffusion = 0.0
        for t in transistors:
            drain, source = geometry[t.device.name]
            if t.gate == pin:
                gate += t.device.w * t.device.l
            if t.drain == pin:
                diffusion += drain
            if t.source == pin:
                diffusion += source
        areas[pin] = (round(gate, 4), round(diffusion, 4))
    return areas
