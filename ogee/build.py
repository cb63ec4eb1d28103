import argparse
import importlib
import shutil
import sys
from pathlib import Path

from ogee import antenna, draw, kit, lef, magic

FAMILIES = ["dff_tgms", "dff_tspc", "div2", "prbs_xor", "mux2_ser"]
SOURCES = Path(__file__).resolve().parent.parent


def registry():
    if str(SOURCES) not in sys.path:
        sys.path.insert(0, str(SOURCES))
    cells = {}
    for family in FAMILIES:
        module = importlib.import_module(f"layout.{family}")
        for name, (width, ports, sizes) in module.CELLS.items():
            cells[name] = (module, width, ports, sizes)
    return cells


def build(name, root, sizes=None, schematic=None, kit_name=kit.KIT):
    """Draws a cell into ROOT/build/gds and writes its LEF into ROOT/build/lef.

    A cell drawn at other sizes than its own needs a schematic of those sizes,
    from which the LEF's antenna areas are taken."""
    cells = registry()
    if name not in cells:
        raise SystemExit(f"unknown cell {name}; the cells are {', '.join(sorted(cells))}")
    module, width, ports, default = cells[name]
    if sizes is not None and schematic is None:
        raise ValueError(f"{name} at sizes other than its own needs a schematic of those sizes")
    sizes = sizes or default
    schematic = schematic or SOURCES / "cells" / f"{name}.cdl"
    root = Path(root)
    layers = kit.layers(kit_name)
    wanted = module.devices(sizes)
    made = magic.generate(wanted, root / "build" / "devices" / name, kit_name)
    canvas = draw.Canvas(name, width, layers, made, list(ports))
    module.draw(canvas, sizes)
    gds = canvas.finish(root / "build" / "gds" / f"{name}.gds")
    _, transistors = antenna.read_cdl(schematic, name)
    antenna.check_parts(canvas, transistors)
    areas = antenna.pin_areas(transistors, [p.name for p in ports if p.name not in lef.SUPPLIES],
                              antenna.drawn_diffusion(canvas))
    text = lef.abstract(gds, name, ports, layers, areas)
    built = root / "build" / "lef" / f"{name}.lef"
    built.parent.mkdir(parents=True, exist_ok=True)
    built.write_text(text)
    return gds, built


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ogee.build", description="draws cells and writes their LEF")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--root", default=".")
    parser.add_argument("--publish", action="store_true", help="copy each LEF into lef/")
    args = parser.parse_args(argv)
    for name in args.cells:
        gds, built = build(name, args.root)
        if args.publish:
            shutil.copyfile(built, Path(args.root) / "lef" / built.name)
        print(f"{name}: {gds} {built}")


if __name__ == "__main__":
    main()
