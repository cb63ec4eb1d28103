import os
import re
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds the process kits")
    return Path(root)


def kit_dir(kit=KIT):
    if kit != KIT:
        raise KitError(f"kit {kit!r} is not supported; OGEE is drawn for {KIT} only")
    path = pdk_root() / kit
    if not path.is_dir():
        raise KitError(f"kit {kit!r} is not installed under {pdk_root()}")
    return path


def layer_properties(kit=KIT):
    return kit_dir(kit) / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def magic_rc(kit=KIT):
    return kit_dir(kit) / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"


def stdcell_lef(kit=KIT):
    return kit_dir(kit) / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"


def stdcell_gds(kit=KIT):
    return kit_dir(kit) / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"


_entry = re.compile(r"<properties>(.*?)</properties>", re.S)
_name = re.compile(r"<name>\s*([A-Za-z0-9_]+)\.([A-Za-z0-9_]+)\s*</name>")
_source = re.compile(r"<source>\s*(\d+)/(\d+)(?:@\d+)?\s*</source>")


def read_layer_map(path):
    """Layer name and purpose to (GDS layer, datatype), from a KLayout layer properties file."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"layer map {path} does not exist")
    text = path.read_text(errors="replace")
    table = {}
    for body in _entry.findall(text):
        name = _name.search(body)
        source = _source.search(body)
        if not name and not source:
            continue
        if not name or not source:
            raise KitError(f"layer map {path}: an entry has a name or a source but not both: {body.strip()[:80]!r}")
        key = (name.group(1), name.group(2))
        value = (int(source.group(1)), int(source.group(2)))
        if key in table and table[key] != value:
            raise KitError(f"layer map {path}: {key[0]}.{key[1]} is given twice with different numbers")
        table[key] = value
    if not table:
        raise KitError(f"layer map {path} holds no layer")
    return table


class Layers:
    """The kit's layer numbers by name, as klayout.db layer indexes of one layout."""

    needed = [
        ("Activ", "drawing"), ("GatPoly", "drawing"), ("Cont", "drawing"),
        ("nSD", "drawing"), ("pSD", "drawing"), ("NWell", "drawing"),
        ("Metal1", "drawing"), ("Metal1", "pin"), ("Metal1", "text"),
        ("Via1", "drawing"),
        ("Metal2", "drawing"), ("Metal2", "pin"), ("Metal2", "text"),
        ("Via2", "drawing"), ("Metal3", "drawing"), ("Via3", "drawing"), ("Metal4", "drawing"),
        ("prBoundary", "boundary"),
    ]

    def __init__(self, table):
        missing = [f"{n}.{p}" for n, p in self.needed if (n, p) not in table]
        if missing:
            raise KitError("layer map lacks " + ", ".join(missing))
        self.table = table

    def number(self, name, purpose="drawing"):
        try:
            return self.table[(name, purpose)]
        except KeyError:
            raise KitError(f"layer {name}.{purpose} is not in the kit's layer map") from None

    def region(self, layout, cell, name, purpose="drawing"):
        """All shapes of one layer under a cell, flattened; empty where the layout lacks the layer."""
        import klayout.db as db
        index = layout.find_layer(*self.number(name, purpose))
        return db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()

    def index(self, layout, name, purpose="drawing"):
        import klayout.db as db
        layer, datatype = self.number(name, purpose)
        return layout.layer(db.LayerInfo(layer, datatype))


def layers(kit=KIT, path=None):
    return Layers(read_layer_map(path or layer_properties(kit)))
