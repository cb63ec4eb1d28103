import argparse
import re
from dataclasses import dataclass
from pathlib import Path

from ogee import kit

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = ("VDD", "VSS")
_bus = re.compile(r"^(\w+)\[(\d+)\]$")
_name = re.compile(r"^\w+(\[\d+\])?$")


class NetlistError(RuntimeError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    master: str
    nets: tuple


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    instances: tuple


def cdl_lines(path):
    """The lines of a CDL file with continuations joined and comments dropped, each with its line number."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"CDL file {path} does not exist")
    joined = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}:{number}: a continuation line with nothing to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((number, line))
    return joined


def read_cdl(path, names=None):
    """The subcircuits of a CDL file that hold only subcircuit instances, by name, or those of them named.

    names lets a netlist that also holds the cells' devices, such as the one
    that signoff hands a bench, give its structure alone."""
    found, current, skipping = {}, None, False
    for number, line in cdl_lines(path):
        words = line.split()
        keyword = words[0].upper()
        where = f"{path}:{number}"
        if keyword == ".SUBCKT":
            if current is not None or skipping:
                raise NetlistError(f"{where}: .SUBCKT inside another subcircuit")
            if len(words) < 2:
                raise NetlistError(f"{where}: .SUBCKT with no name")
            if names is not None and words[1] not in names:
                skipping = True
                continue
            current = (words[1], tuple(words[2:]), [])
        elif keyword == ".ENDS":
            if skipping:
                skipping = False
                continue
            if current is None:
                raise NetlistError(f"{where}: .ENDS outside a subcircuit")
            name, ports, instances = current
            found[name] = Subcircuit(name, ports, tuple(instances))
            current = None
        elif skipping or keyword.startswith("."):
            continue
        elif current is None:
            raise NetlistError(f"{where}: {words[0]} outside a subcircuit")
        elif keyword.startswith("X"):
            if len(words) < 3 or any("=" in word for word in words):
                raise NetlistError(f"{where}: an instance takes nets and a master, and no parameters: {line}")
            bad = [net for net in words[1:-1] if not _name.match(net)]
            if bad:
                raise NetlistError(f"{where}: net names {', '.join(bad)} are not plain or indexed names")
            current[2].append(Instance(words[0][1:], words[-1], tuple(words[1:-1])))
        else:
            raise NetlistError(f"{where}: only subcircuit instances may stand in the structure: {line}")
    if current is not None or skipping:
        raise NetlistError(f"{path}: a subcircuit has no .ENDS")
    missing = sorted(set(names or ()) - set(found))
    if missing:
        raise NetlistError(f"{path} holds no subcircuit {', '.join(missing)}")
    return found


def cdl_ports(path):
    """The port order of every subcircuit of a CDL file, whatever its devices."""
    found = {}
    for number, line in cdl_lines(path):
        words = line.split()
        if words[0].upper() == ".SUBCKT":
            if len(words) < 2:
                raise NetlistError(f"{path}:{number}: .SUBCKT with no name")
            found[words[1]] = tuple(words[2:])
    return found


def verilog_ports(path):
    """The direction of each port of every module of a Verilog file, by module."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"Verilog file {path} does not exist")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", path.read_text(), flags=re.S)
    found = {}
    for name, body in re.findall(r"\bmodule\s+(\w+)\s*\([^)]*\)\s*;(.*?)\bendmodule\b", text, re.S):
        directions = {}
        for direction, names in re.findall(r"\b(input|output|inout)\b\s*(?:reg\s+|wire\s+)?([\w\s,]+);", body):
            for pin in names.split(","):
                directions[pin.strip()] = direction
        found[name] = directions
    return found


def kit_files():
    base = kit.kit_dir() / "libs.ref" / "sg13g2_stdcell"
    return base / "cdl" / "sg13g2_stdcell.cdl", base / "verilog" / "sg13g2_stdcell.v"


def library(cells, root=ROOT):
    """Port order and directions of the project's cells and the kit's, by cell."""
    kit_cdl, kit_verilog = kit_files()
    orders = cdl_ports(kit_cdl)
    directions = verilog_ports(kit_verilog)
    for cell in cells:
        orders.update(cdl_ports(Path(root) / "cells" / f"{cell}.cdl"))
        directions.update(verilog_ports(Path(root) / "cells" / f"{cell}.v"))
    return orders, directions


def flatten(subcircuits, top, leaves):
    """The leaf instances of a subcircuit, with the instances of any subcircuit that it holds laid in flat.

    Inner instances and nets keep their own names, so that constraints name
    the same pins in every netlist made from one source. A name that two
    levels both use is refused."""
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top}")
    flat, owner = [], {}

    def lay(name, mapping, level):
        sub = subcircuits[name]
        for instance in sub.instances:
            for net in instance.nets:
                if net not in SUPPLIES and (net not in sub.ports or level == top):
                    if owner.setdefault(net, level) != level:
                        raise NetlistError(f"net {net} stands in both {owner[net]} and {level}")
            nets = tuple(mapping.get(net, net) for net in instance.nets)
            if instance.master in subcircuits:
                child = subcircuits[instance.master]
                if len(child.ports) != len(nets):
                    raise NetlistError(f"{instance.name} gives {len(nets)} nets to {child.name}, "
                                       f"which has {len(child.ports)} ports")
                lay(child.name, dict(zip(child.ports, nets)), f"{level}/{instance.name}")
            elif instance.master in leaves:
                flat.append(Instance(instance.name, instance.master, nets))
            else:
                raise NetlistError(f"{instance.name} in {name} is an instance of {instance.master}, "
                                   "which is neither a cell nor a subcircuit of the source")

    lay(top, {}, top)
    names = [instance.name for instance in flat]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise NetlistError(f"instance names {', '.join(twice)} stand at two levels")
    return flat


def group(nets):
    """Nets as Verilog declarations: a bus for each indexed name, from its lowest index to its highest, else a
    scalar."""
    buses, scalars = {}, []
    for net in nets:
        match = _bus.match(net)
        if match:
            buses.setdefault(match.group(1), set()).add(int(match.group(2)))
        elif net not in scalars:
            scalars.append(net)
    clash = sorted(set(buses) & set(scalars))
    if clash:
        raise NetlistError(f"{', '.join(clash)} stand both as a bus and as a single net")
    gaps = sorted(name for name, indexes in buses.items() if len(indexes) != max(indexes) - min(indexes) + 1)
    if gaps:
        raise NetlistError(f"the buses {', '.join(gaps)} have gaps in their indexes")
    return scalars, {name: (max(indexes), min(indexes)) for name, indexes in buses.items()}


def verilog(subcircuits, top, cells, source, root=ROOT):
    """Structural Verilog of a subcircuit, flattened down to the project's and the kit's cells."""
    orders, directions = library(cells, root)
    flat = flatten(subcircuits, top, set(orders))
    ports = [port for port in subcircuits[top].ports if port not in SUPPLIES]
    if len(set(ports)) != len(ports):
        raise NetlistError(f"{top} names a port twice")
    drivers, read = {}, set()
    for instance in flat:
        order = orders[instance.master]
        if len(order) != len(instance.nets):
            raise NetlistError(f"{instance.name} gives {len(instance.nets)} nets to {instance.master}, "
                               f"which has {len(order)} ports")
        for pin, net in zip(order, instance.nets):
            if pin in SUPPLIES:
                if net != pin:
                    raise NetlistError(f"{instance.name} takes {net} on its supply {pin}")
                continue
            direction = directions.get(instance.master, {}).get(pin)
            if direction is None:
                raise NetlistError(f"the Verilog model of {instance.master} gives no direction for {pin}")
            if direction == "output":
                drivers[net] = drivers.get(net, 0) + 1
            else:
                read.add(net)
    twice = sorted(net for net, count in drivers.items() if count > 1)
    if twice:
        raise NetlistError(f"nets {', '.join(twice)} have more than one driver")
    port_scalars, port_buses = group(ports)
    lines = [f"// generated by ogee.netlist from {source}; edit the source, not this file",
             f"module {top} ({', '.join(port_scalars + list(port_buses))});"]
    inputs = set()
    for net in port_scalars + list(port_buses):
        members = [port for port in ports if port == net or port.startswith(f"{net}[")]
        kinds = {"output" if member in drivers else "input" if member in read else None for member in members}
        if None in kinds:
            raise NetlistError(f"port {net} of {top} meets no cell pin")
        if len(kinds) > 1:
            raise NetlistError(f"the bus {net} of {top} holds both inputs and outputs")
        direction = kinds.pop()
        if direction == "input":
            inputs.update(members)
        width = f" [{port_buses[net][0]}:{port_buses[net][1]}]" if net in port_buses else ""
        lines.append(f"  {direction}{width} {net};")
    inner = [net for instance in flat for net in instance.nets if net not in SUPPLIES and net not in ports]
    undriven = sorted({net for net in read if net not in drivers and net not in inputs})
    if undriven:
        raise NetlistError(f"nets {', '.join(undriven)} are read and driven by nothing")
    wire_scalars, wire_buses = group(inner)
    clash = sorted((set(wire_scalars) | set(wire_buses)) & (set(port_scalars) | set(port_buses)))
    if clash:
        raise NetlistError(f"inner nets {', '.join(clash)} share a name with a port")
    if wire_scalars or wire_buses:
        lines.append("")
    lines += [f"  wire [{high}:{low}] {name};" for name, (high, low) in wire_buses.items()]
    lines += [f"  wire {name};" for name in wire_scalars]
    lines.append("")
    for instance in flat:
        pins = [f".{pin}({net})" for pin, net in zip(orders[instance.master], instance.nets) if pin not in SUPPLIES]
        lines.append(f"  {instance.master} {instance.name} ({', '.join(pins)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def write(sources, top, cells, out, names=None, root=ROOT):
    """Structural Verilog of a subcircuit, from CDL files of which the first holds it, written to out."""
    subcircuits = {}
    for source in sources:
        subcircuits.update(read_cdl(source, names))
    Path(out).write_text(verilog(subcircuits, top, cells, " and ".join(str(source) for source in sources), root))
    return Path(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ogee.netlist",
                                     description="writes structural Verilog from hand-written CDL")
    parser.add_argument("sources", nargs="+", help="CDL files; the first holds the top subcircuit")
    parser.add_argument("--top", required=True)
    parser.add_argument("--cells", nargs="+", required=True, help="the project's cells that the netlist uses")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        write(args.sources, args.top, args.cells, args.out)
    except (NetlistError, kit.KitError) as error:
        raise SystemExit(f"ogee.netlist: {error}")
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
