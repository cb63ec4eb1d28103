import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

from ogee import build, kit, spice, study
from ogee.draw import DrawError
from ogee.magic import MagicError
from ogee.metrics import MetricsError

SOURCES = Path(__file__).resolve().parent.parent
LIMITS = "signoff/central.limits.toml"


class ResizeError(RuntimeError):
    pass


def schematic(text, cell, widths):
    """The hand-written CDL of a cell with the widths of the named transistors replaced.

    widths: transistor name to its total width in um. Every name must be a
    transistor of the cell, and every transistor of the cell must be named."""
    lines, inside, seen = [], False, set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper() == ".SUBCKT":
            inside = len(words) > 1 and words[1] == cell
        elif words and words[0].upper() == ".ENDS":
            inside = False
        elif inside and words and words[0][0].upper() == "M":
            name = words[0]
            if name not in widths:
                raise ResizeError(f"{cell}: no width given for {name}")
            line, count = re.subn(r"\bw=\S+", f"w={widths[name] * 1000:.2f}n", line)
            if count != 1:
                raise ResizeError(f"{cell}: {name} has {count} widths, not one")
            seen.add(name)
        lines.append(line)
    unknown = sorted(set(widths) - seen)
    if unknown:
        raise ResizeError(f"{cell} has no transistor {', '.join(unknown)}")
    return "\n".join(lines) + "\n"


def configuration(cell):
    """A signoff configuration that extracts the resized cell in a folder of its own."""
    return "\n".join([
        f'include = "{LIMITS}"',
        "[library]",
        f'cells = ["{cell}"]',
        'layout = "build/gds/{cell}.gds"',
        'schematic = "{cell}.cdl"',
        'parasitics = "rc"',
        'joined = ["VDD", "VSS"]',
    ]) + "\n"


def extract(cell, sizes, folder):
    """Draws the cell at other sizes in folder and returns the netlist that `signoff extract` gives for it."""
    module = build.registry()[cell][0]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    widths = {part.name: part.device.w for part in module.parts(sizes)}
    text = (SOURCES / "cells" / f"{cell}.cdl").read_text()
    (folder / f"{cell}.cdl").write_text(schematic(text, cell, widths))
    build.build(cell, folder, sizes=sizes, schematic=folder / f"{cell}.cdl")
    (folder / "signoff").mkdir(exist_ok=True)
    shutil.copyfile(SOURCES / LIMITS, folder / LIMITS)
    (folder / "resized.toml").write_text(configuration(cell))
    # signoff writes the netlist under the root that it runs in, so the
    # project's own build/extracted is left alone
    signoff = shutil.which("signoff")
    if signoff is None:
        raise ResizeError("signoff is not on PATH; it extracts the resized cell")
    done = subprocess.run([signoff, "extract", "resized.toml", cell], cwd=folder, capture_output=True, text=True)
    netlist = folder / "build" / "extracted" / f"{cell}.spice"
    if done.returncode != 0 or not netlist.is_file():
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-5:])
        raise ResizeError(f"signoff extract failed on {cell} in {folder}:\n{tail}")
    return netlist


def parse_sizes(cell, settings):
    sizes = dict(build.registry()[cell][3])
    for setting in settings:
        name, _, value = setting.partition("=")
        if name not in sizes:
            raise ResizeError(f"{cell} has no size {name!r}; its sizes are {', '.join(sizes)}")
        try:
            sizes[name] = float(value)
        except ValueError:
            raise ResizeError(f"size {setting!r} is not NAME=WIDTH in um") from None
    return sizes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ogee.resize",
                                     description="a cell drawn at other sizes, extracted and run on the study bench")
    parser.add_argument("cell")
    parser.add_argument("settings", nargs="*", help="NAME=WIDTH in um, such as nc=0.36")
    parser.add_argument("--corner", default="typ_1p20V_27C")
    parser.add_argument("--dir", required=True, help="the run folder, such as build/resize/clock36")
    parser.add_argument("--clock", nargs=2, metavar=("FIRST", "SECOND"),
                        help="the internal clock nets to probe as well, such as cn cp")
    args = parser.parse_args(argv)
    try:
        sizes = parse_sizes(args.cell, args.settings)
        corner = spice.corner(SOURCES / LIMITS, args.corner)
        folder = Path(args.dir)
        netlist = extract(args.cell, sizes, folder)
        result = study.measure(corner, args.cell, netlist, folder / "study" / corner.name)
        clock = {}
        if args.clock:
            clock = study.internal_clock(corner, args.cell, netlist, args.clock, folder / "study" / corner.name / "clock")
    except (ResizeError, DrawError, MagicError, spice.SpiceError, MetricsError, study.StudyError, kit.KitError) as error:
        raise SystemExit(f"ogee.resize: {error}")
    print(f"sizes = {' '.join(f'{name}={value:g}' for name, value in sizes.items())}")
    for name, value in study.report(result):
        print(f"{name} = {value:.6g}")
    for name, value in clock.items():
        print(f"{args.cell}_{name}_ps = {value / study.PS:.6g}")
    sys.stdout.flush()


if __name__ == "__main__":
    main()
