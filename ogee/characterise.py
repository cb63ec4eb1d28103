import argparse
import itertools
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from ogee import liberty, spice
from ogee.liberty import LibertyError, Writer
from ogee.spice import Job, Moving, SpiceError

# Liberty indexes: input slew (20 % to 80 %) in ns, load in pF
SLEWS = (0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64)
LOADS = (0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1)
CONSTRAINT_SLEWS = (0.01, 0.08, 0.64)
CONSTRAINT_LOAD = 0.005
# slew at which pin capacitances are written
CAPACITANCE_SLEW = 0.08

# A constraint is where clock-to-output has risen by this factor over its
# value with early data (the setup criterion of doc/characterisation.rst).
PUSHOUT = 1.05
TOLERANCE = 1e-12

NS = 1e-9
PF = 1e-12
# time before an input ramp starts in its window
LEAD = 20e-12
# an output counts as settled within this share of the supply from its rail
SETTLED = 0.05
# Time allowed for the cell to settle after an input ramp. A window that
# proves too short fails the run rather than giving a table entry.
SETTLE = {"arc": 2.0e-9, "pin": 1.0e-9, "data": 0.5e-9, "constraint": 0.6e-9}
# gap between an input ramp and the clock ramp that counts as far from it
MARGIN = 0.2e-9
# Largest time step of every run. doc/characterisation.rst gives what it
# costs in accuracy against 2 ps.
TMAX = "20p"
# The delay and slew tables run at this step or a finer one. At 20 ps a
# 17 ps output edge into 2 fF read 26 ps.
ARC_TMAX = "5p"


def seconds(step):
    """A SPICE time such as 20p in seconds."""
    match = re.fullmatch(r"([0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", step.strip().lower())
    if not match:
        raise SpiceError(f"time step {step!r} is not a number with a SPICE scale")
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}[match.group(2)]
    return float(match.group(1)) * scale


def finer(step, limit=ARC_TMAX):
    return step if seconds(step) < seconds(limit) else limit


def ramp(slew_ns):
    """The full 0 % to 100 % time of a straight ramp whose 20 % to 80 % time is the slew."""
    return slew_ns * NS / 0.6


@dataclass
class Event:
    signal: str
    level: int
    start: float
    time: float
    end: float
    full: float


class Timeline:
    """Input edges one after another, each in a window long enough for the cell to settle.

    Each edge is a straight ramp, of the timeline's full length unless the edge
    gives its own. Its 50 % point lies LEAD plus half the ramp after the start
    of its window."""

    def __init__(self, vdd, full, initial):
        self.vdd = vdd
        self.full = full
        self.initial = dict(initial)
        self.events = []
        self.stop = 0.2e-9

    def add(self, signal, level, window, full=None):
        full = self.full if full is None else full
        if signal not in self.initial:
            raise SpiceError(f"no initial level for {signal}")
        if window < LEAD + full:
            raise SpiceError(f"a window of {window:.3g} s is shorter than its ramp")
        event = Event(signal, level, self.stop, self.stop + LEAD + full / 2, self.stop + window, full)
        self.stop = event.end
        self.events.append(event)
        return event

    def source(self, signal):
        level = self.initial[signal]
        points = [(0.0, level * self.vdd)]
        for event in self.events:
            if event.signal == signal:
                points += [(event.time - event.full / 2, level * self.vdd),
                           (event.time + event.full / 2, event.level * self.vdd)]
                level = event.level
        return spice.pwl(points)


def instance(name, cell, ports, nets):
    missing = [p for p in ports if p not in nets]
    if missing:
        raise SpiceError(f"{cell}: no net for port {', '.join(missing)}")
    return f"x{name} " + " ".join(nets[p] for p in ports) + f" {cell}"


def deck(title, corner, netlist, body, analysis, others=()):
    """A run of the cell's netlist and any others, which is given the model files of their devices."""
    netlists = [Path(path).resolve() for path in (netlist, *others)]
    # A netlist that is not there yet gets every model file; ngspice then stops at its .include.
    if all(path.is_file() for path in netlists):
        devices = set().union(*(spice.devices(path) for path in netlists))
    else:
        devices = None
    return "\n".join([f"* {title}", spice.header(corner, devices=devices).rstrip(),
                      *(f".include {path}" for path in netlists), *body, analysis, ".end"]) + "\n"


def crossing(name, node, level, sense, after):
    return f".meas tran {name} when v({node})={level:.6g} {sense}=1 td={after:.6g}"


def settled(value, level, vdd, where):
    if abs(value - level * vdd) > SETTLED * vdd:
        raise SpiceError(f"{where}: the output is at {value:.3f} V at the end of its window, "
                         f"not at {level * vdd:.2f} V, so the window is too short")


def sense(level):
    return "rise" if level else "fall"


# leakage: every state at once, a copy of the cell for each
#
# A transient leads each copy to its state. Its mean supply current over the
# last 10 ns is the draw of the running cell, which the energies leave out.
# Liberty's leakage is the DC operating point of each state, with every net
# of the cell set near its level at the end of that transient, which is where
# the floating nodes of a dynamic cell come to rest once its clock stops.

SETTLED_AT = 30e-9


@dataclass(frozen=True)
class Copy:
    """One copy of a cell in a state: the bench's net on each port, each input's level and the outputs' levels."""
    nets: dict
    inputs: dict
    outputs: dict


def internal_nets(netlist, cell):
    """The nets inside a subcircuit of a SPICE file that are not its ports, in the file's order."""
    ports = {port.lower() for port in spice.subcircuit_ports(netlist, cell)}
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    found, inside = {}, False
    for line in text.splitlines():
        words = [word for word in line.split() if "=" not in word]
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) >= 2 and words[1].lower() == cell.lower()
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        # a subcircuit instance ends with its model; R, C and L take two nets
        if keyword[0] == "x":
            nets = words[1:-1]
        elif keyword[0] in "rcl":
            nets = words[1:3]
        else:
            raise SpiceError(f"{netlist}: {cell} holds {words[0]}, whose nets are not read here")
        for net in nets:
            if net.lower() not in ports:
                found.setdefault(net.lower(), net)
    if not found:
        raise SpiceError(f"{netlist}: {cell} has no internal net")
    return list(found.values())


def levels_at_rest(copies, internal):
    """Measures of every copy's outputs and internal nets at the end of the leakage transient."""
    lines, names = [], []
    for k, copy in enumerate(copies):
        for pin in copy.outputs:
            lines.append(f".meas tran o{k}_{pin.lower()} find v({copy.nets[pin]}) at={SETTLED_AT:.6g}")
            names.append(f"o{k}_{pin.lower()}")
        for i, net in enumerate(internal):
            lines.append(f".meas tran n{k}_{i} find v(x{k}.{net}) at={SETTLED_AT:.6g}")
            names.append(f"n{k}_{i}")
    return lines, names


def operating_job(cell_name, corner, netlist, ports, copies, values, folder):
    """Each copy's DC operating point with its inputs held and its nets set near their levels at rest;
    prints the power that all sources give and the outputs' levels.

    A static cell with no storage needs no levels at rest, and takes None."""
    vdd = corner.vdd
    internal = internal_nets(netlist, cell_name) if values is not None else []
    body, control, names = [], [], []
    for k, copy in enumerate(copies):
        supply = copy.nets["VDD"]
        body += [f"v{supply} {supply} 0 {vdd:g}", instance(k, cell_name, ports, copy.nets)]
        power = [f"{vdd:g} * i(v{supply})"]
        for pin, level in copy.inputs.items():
            net = copy.nets[pin]
            body.append(f"v{net} {net} 0 {level * vdd:g}")
            power.append(f"{level * vdd:g} * i(v{net})")
        for pin in copy.outputs if values is not None else ():
            body.append(f".nodeset v({copy.nets[pin]})={values[f'o{k}_{pin.lower()}']:.6g}")
        body += [f".nodeset v(x{k}.{net})={values[f'n{k}_{i}']:.6g}" for i, net in enumerate(internal)]
        control += [f"let p{k} = -({' + '.join(power)})", f'echo "p{k} = $&p{k}"']
        names.append(f"p{k}")
        for pin in copy.outputs:
            control += [f"let r{k}_{pin.lower()} = v({copy.nets[pin]})", f'echo "r{k}_{pin.lower()} = $&r{k}_{pin.lower()}"']
            names.append(f"r{k}_{pin.lower()}")
    text = deck(f"{cell_name} leakage at the operating point of every state", corner, netlist, body,
                "\n".join([".control", "op", *control, ".endc"]))
    return Job(text, folder, names)


def operating_powers(values, copies, vdd, where, dynamic):
    """Leakage power in W of each copy at its operating point.

    A static cell must keep each output at its level there. A dynamic cell may
    lose it, where its floating nodes settle at the other level."""
    found = []
    for k, copy in enumerate(copies):
        for pin, level in copy.outputs.items():
            found_level = values[f"r{k}_{pin.lower()}"]
            if not dynamic and abs(found_level - level * vdd) > SETTLED * vdd:
                raise SpiceError(f"{where}: the operating point of state {k} holds {pin} at {found_level:.3f} V, "
                                 f"not at {level * vdd:.2f} V")
        if values[f"p{k}"] <= 0:
            raise SpiceError(f"{where}: the operating point of state {k} takes {values[f'p{k}']:.3g} W "
                             "from its sources")
        found.append(values[f"p{k}"])
    return found


def supply_powers(currents, vdd, dynamic, where):
    """The standing draw in W by state from the mean supply current of each, which the energies leave out.

    In a cell with dynamic storage, a clock edge can pump a floating node past
    the rail, and in that state the node returns charge to the supply for far
    longer than the window. There only the mean over the states must be drawn
    from the supply."""
    found = {state: -current * vdd for state, current in currents.items()}
    for state, power in found.items():
        if power <= 0 and not dynamic:
            raise SpiceError(f"{where}: state {state} draws {power:.3g} W from the supply")
    mean = sum(found.values()) / len(found)
    if mean <= 0:
        raise SpiceError(f"{where}: the states draw {mean:.3g} W from the supply on the mean")
    return found


# constraints: bisection on one copy

@dataclass
class Search:
    """A bisection over the shift of one edge, and the clock edge that the output answers.

    origin is the time of that clock edge, as control text where it moves."""
    clock: list
    data: list
    low: float
    high: float
    origin: str
    after: float
    captured: int
    stop: float
    floor: float = None


def opening(vdd, start=0.0):
    """A fast rising clock edge that captures the data's first level, and the falling edge after it,
    with the clock low from start.

    The edges that only set the state up are fast whatever slew is measured."""
    fast = ramp(SLEWS[0])
    settle = SETTLE["constraint"]
    first = start + 0.2e-9 + LEAD + fast / 2
    fall = first + fast / 2 + settle
    clock = [(start, 0), (first - fast / 2, 0), (first + fast / 2, vdd), (fall - fast / 2, vdd), (fall + fast / 2, 0)]
    return clock, fall + fast / 2


def setup_search(vdd, data_full, clock_full, level):
    """The data edge to `level` comes `shift` before the capturing clock edge."""
    settle = SETTLE["constraint"]
    clock, free = opening(vdd)
    # early data ends its ramp this long before the clock's ramp starts
    early = (data_full + clock_full) / 2 + MARGIN
    edge = free + data_full + early
    clock += [(edge - clock_full / 2, 0), (edge + clock_full / 2, vdd)]
    old = 1 - level
    data = [(0, old * vdd), (Moving(edge - data_full / 2, -1), old * vdd),
            (Moving(edge + data_full / 2, -1), level * vdd)]
    return Search(clock, data, -early, early, f"{edge:.9g}", edge - clock_full / 2, level,
                  edge + clock_full / 2 + settle)


def hold_search(vdd, data_full, clock_full, level):
    """The data edge to `level` comes `shift` after the clock edge that captured the other value."""
    settle = SETTLE["constraint"]
    fast = ramp(SLEWS[0])
    clock, free = opening(vdd)
    late = (data_full + clock_full) / 2 + MARGIN
    # at the low end the old value is back well before the clock's ramp starts
    low = -late
    change = free + fast / 2 + MARGIN
    edge = change + fast / 2 + MARGIN / 4 + data_full / 2 - low
    before = 1 - level
    clock += [(edge - clock_full / 2, 0), (edge + clock_full / 2, vdd)]
    data = [(0, level * vdd), (change - fast / 2, level * vdd), (change + fast / 2, before * vdd),
            (Moving(edge - data_full / 2, 1), before * vdd), (Moving(edge + data_full / 2, 1), level * vdd)]
    return Search(clock, data, low, late, f"{edge:.9g}", edge - clock_full / 2, before,
                  edge + late + data_full / 2 + settle)


def pulse_search(vdd, clock_full, level, phase):
    """A clock pulse of width `shift`, high or low, after which `level` is captured.

    The width is taken at 50 % and is never less than one full ramp, so that
    the pulse reaches the rail."""
    settle = SETTLE["constraint"]
    fast = ramp(SLEWS[0])
    wide = clock_full + settle
    old = 1 - level
    clock, free = opening(vdd)
    if phase == "high":
        change = free + fast / 2 + MARGIN
        edge = change + fast / 2 + MARGIN + clock_full / 2
        clock += [(edge - clock_full / 2, 0), (edge + clock_full / 2, vdd),
                  (Moving(edge - clock_full / 2, 1), vdd), (Moving(edge + clock_full / 2, 1), 0)]
        origin, after = f"{edge:.9g}", edge - clock_full / 2
        stop = edge + wide + clock_full / 2 + settle
    else:
        # the data moves while the clock is still high, then a low pulse lets it through
        clock = clock[:3]
        change = clock[2][0] + settle
        fall = change + fast / 2 + MARGIN + clock_full / 2
        clock += [(fall - clock_full / 2, vdd), (fall + clock_full / 2, 0),
                  (Moving(fall - clock_full / 2, 1), 0), (Moving(fall + clock_full / 2, 1), vdd)]
        origin, after = f"({fall:.9g} + $trial)", fall
        stop = fall + wide + clock_full / 2 + settle
    data = [(0, old * vdd), (change - fast / 2, old * vdd), (change + fast / 2, level * vdd)]
    # the narrowest pulse keeps a flat top of one tolerance, so that its points still rise in time
    floor = clock_full + TOLERANCE
    return Search(clock, data, floor, wide, origin, after, level, stop, floor=floor)


def constraint_job(cell, corner, netlist, ports, search, title, folder, step=TMAX, data=None, fixed=None):
    """A bisection on one copy. data names the moving data pin where it is not the cell's data pin, and
    fixed gives the level of each other input, which holds still."""
    vdd = corner.vdd
    half = vdd / 2
    body = constraint_circuit(cell, corner, ports, search, data, fixed)
    edge = sense(search.captured)
    final = "gt" if search.captured else "lt"
    when = f"meas tran tq when v(q)={half:.6g} {edge}=1 td={search.after:.9g}"
    measure = ["let tq = 1", when, "let qend = 0.5", f"meas tran qend find v(q) at={search.stop - 1e-12:.9g}",
               f"let ok = ((tq - {search.origin}) le {PUSHOUT} * $reference) and (qend {final} {half:.6g})"]
    reference = [when, f"let reference = tq - {search.origin}"]
    moving = {name: points for name, points in (("vclk", search.clock), ("vd", search.data))
              if any(isinstance(t, spice.Moving) for t, _ in points)}
    control = spice.bisection(moving, search.low, search.high, TOLERANCE,
                              f"tran 1p {search.stop:.9g} 0 {step}", measure, reference,
                              low_first=search.floor is not None)
    return Job(deck(title, corner, netlist, body, control), folder, spice.BISECTION_NAMES, may_fail=("tq",))


def constraint_circuit(cell, corner, ports, search, data=None, fixed=None, load=CONSTRAINT_LOAD):
    vdd = corner.vdd
    nets = {data or cell.data: "d", cell.clock: "clk", cell.output: "q", "VDD": "vdd", "VSS": "0"}
    body = [f"vclk clk 0 {spice.pwl(search.clock, search.high)}", f"vd d 0 {spice.pwl(search.data, search.high)}",
            f"vdd vdd 0 {vdd:g}"]
    for pin, level in (fixed or {}).items():
        nets[pin] = f"fixed_{pin.lower()}"
        body.append(f"v{nets[pin]} {nets[pin]} 0 {level * vdd:g}")
    return body + [instance(0, cell.name, ports, nets), f"cload q 0 {load:g}p", ".save v(q)"]


# edges of the inputs, shared by the gate and the latch-and-select kinds

def literal(pin, level):
    return pin if level else f"!{pin}"


def condition(sides):
    """A Liberty `when` that holds in exactly the given side states, or None where it holds in all of them.

    It is one literal where one pin's level alone picks the states, and a sum
    of whole states otherwise."""
    pins = [pin for pin, _ in sides[0]]
    wanted = {tuple(level for _, level in side) for side in sides}
    every = set(itertools.product((0, 1), repeat=len(pins)))
    if wanted == every:
        return None
    for k, pin in enumerate(pins):
        for level in (0, 1):
            if wanted == {state for state in every if state[k] == level}:
                return literal(pin, level)
    return " | ".join("&".join(literal(pin, level) for pin, level in zip(pins, state)) for state in sorted(wanted))


@dataclass(frozen=True)
class Edge:
    """One measured input edge: its pin, the side state, the pin's new level and whether the output moves."""
    pin: str
    side: tuple
    level: int
    moves: bool


def gate_nets(cell, k):
    return {**{pin: f"{pin.lower()}{k}" for pin in cell.inputs}, cell.output: f"y{k}", "VDD": f"vdd{k}", "VSS": "0"}


def edge_job(cell, corner, netlist, ports, line, plan, loads, title, folder, step):
    """The transient of a timeline of input edges on a copy of the cell for each load.

    Each copy has sources of its own, so that the first copy's give each
    input's charge at the least load. The plan holds each measured edge with
    its event and the output's level before and after it."""
    vdd = corner.vdd
    body, names = [], []
    for k, load in enumerate(loads):
        nets = gate_nets(cell, k)
        body += [f"v{nets[pin]} {nets[pin]} 0 {line.source(pin)}" for pin in cell.inputs]
        body += [f"vdd{k} vdd{k} 0 {vdd:g}", instance(k, cell.name, ports, nets), f"cload{k} y{k} 0 {load:g}p",
                 f".save v(y{k}) i(vdd{k})" + "".join(f" i(v{nets[pin]})" for pin in cell.inputs)]
        for i, (edge, event, _, output) in enumerate(plan):
            tag = f"{i}_{k}"
            window = f"from={event.start:.6g} to={event.end:.6g}"
            body += [f".meas tran e{tag} integ i(vdd{k}) {window}",
                     f".meas tran w{tag} find v(y{k}) at={event.start:.6g}",
                     f".meas tran v{tag} find v(y{k}) at={event.end - 1e-12:.6g}"]
            names += [f"e{tag}", f"w{tag}", f"v{tag}"]
            if edge.moves:
                rising = sense(output)
                first, last = (0.2, 0.8) if output else (0.8, 0.2)
                body += [crossing(f"t{tag}", f"y{k}", vdd / 2, rising, event.start),
                         crossing(f"a{tag}", f"y{k}", first * vdd, rising, event.start),
                         crossing(f"b{tag}", f"y{k}", last * vdd, rising, event.start)]
                names += [f"t{tag}", f"a{tag}", f"b{tag}"]
            if k == 0:
                body.append(f".meas tran c{tag} integ i(v{nets[edge.pin]}) {window}")
                names.append(f"c{tag}")
    text = deck(title, corner, netlist, body, f".tran 1p {line.stop:.6g} 0 {step}")
    return Job(text, folder, names)


@dataclass
class Measured:
    """One input edge at one slew: delay and slew in ns and energy in pJ by load for an edge that moves
    the output, the energy at the least load for one that does not, and the input's charge over the
    swing in pF."""
    edge: Edge
    output: int
    delay: list
    slew: list
    energy: list
    capacitance: float


def read_gate_arcs(values, plan, cell, corner, leakage, where):
    vdd = corner.vdd
    found = []
    for i, (edge, event, before, output) in enumerate(plan):
        delays, slews, energies = [], [], []
        for k, load in enumerate(LOADS if edge.moves else LOADS[:1]):
            tag = f"{i}_{k}"
            here = f"{where}, load {load} pF, {edge.pin} to {edge.level} with {condition([edge.side]) or 'no side input'}"
            if abs(values[f"w{tag}"] - before * vdd) > SETTLED * vdd:
                raise SpiceError(f"{here}: the output is at {values[f'w{tag}']:.3f} V when the edge's window opens, "
                                 f"not at {before * vdd:.2f} V, so the window before it is too short")
            settled(values[f"v{tag}"], output, vdd, here)
            spent = -vdd * values[f"e{tag}"] - leakage * (event.end - event.start)
            if edge.moves:
                delay = values[f"t{tag}"] - event.time
                slew = values[f"b{tag}"] - values[f"a{tag}"]
                if delay <= 0 or slew <= 0:
                    raise SpiceError(f"{here}: delay {delay:.3g} s or slew {slew:.3g} s is not positive")
                delays.append(delay / NS)
                slews.append(slew / NS)
                # a rising output draws its load's C V^2 from the supply
                if output:
                    spent -= load * PF * vdd * vdd
            energies.append(spent / PF)
        charge = abs(values[f"c{i}_0"]) / vdd / PF
        found.append(Measured(edge, output, delays, slews, energies, charge))
    return found


def slowest(rows):
    """Per load, the delay and slew of the side state whose delay is the largest.

    rows holds (delays, slews) of each side state over the loads."""
    if not rows:
        raise SpiceError("no side state to take the slowest of")
    delays, slews = [], []
    for k in range(len(rows[0][0])):
        delay, slew = max(((row[0][k], row[1][k]) for row in rows), key=lambda pair: pair[0])
        delays.append(delay)
        slews.append(slew)
    return delays, slews


# one cell at one corner


@dataclass
class Result:
    """What one cell's kind collected at one corner, for its writer. A divider's tables are kept by output
    pin, a flip-flop's by table, a gate's as a list of GateArc and a serialiser's by arc. A gate's
    data_power holds, by input pin, the mean energy of its edges that leave the output as it is, with the
    `when` of those side states."""
    cell: object
    corner: spice.Corner
    area: float
    tables: dict = field(default_factory=dict)
    clock_power: dict = field(default_factory=dict)
    data_power: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    setup: dict = field(default_factory=dict)
    hold: dict = field(default_factory=dict)
    pulse: dict = field(default_factory=dict)
    leakage: dict = field(default_factory=dict)
    constraints: dict = field(default_factory=dict)


def plan_cell(cell, corner, netlist, folder, step=TMAX):
    """Every job of one cell at one corner, with what each one's reader needs."""
    return cell.plan(corner, netlist, folder, step)


def operating_plan(cell, corner, netlist, folder, leakage_values):
    """The job that finds the operating point of each leakage state, from the leakage transient's levels at rest.

    A cell whose first job is already its operating point, a gate's, has none."""
    copies = cell.operating_copies()
    if copies is None:
        return None
    ports = spice.subcircuit_ports(netlist, cell.name)
    return operating_job(cell.name, corner, netlist, ports, copies, leakage_values, folder / "operating")


def collect(cell, corner, area, jobs, outputs, operating):
    return cell.collect(corner, area, jobs, outputs, operating)


# Liberty

TEMPLATES = [
    ("lu_table_template", "delay_7x7", ["input_net_transition", "total_output_net_capacitance"], [SLEWS, LOADS]),
    ("power_lut_template", "energy_7x7", ["input_transition_time", "total_output_net_capacitance"], [SLEWS, LOADS]),
    ("power_lut_template", "energy_7", ["input_transition_time"], [SLEWS]),
    ("lu_table_template", "constraint_3x3", ["constrained_pin_transition", "related_pin_transition"],
     [CONSTRAINT_SLEWS, CONSTRAINT_SLEWS]),
    ("lu_table_template", "pulse_3", ["constrained_pin_transition"], [CONSTRAINT_SLEWS]),
]


def state_condition(cell, state):
    """The `when` of a leakage state, from the pins that the cell's kind names for it."""
    return "&".join(("" if value else "!") + pin for pin, value in zip(cell.state_pins(state), state))


def write_cell(out, result):
    cell = result.cell
    out.open("cell", cell.name)
    out.attribute("area", liberty.number(result.area))
    if cell.dont_use:
        out.attribute("dont_use", "true")
    leakage = result.leakage
    out.attribute("cell_leakage_power", liberty.number(sum(leakage.values()) / len(leakage)))
    for state, power in leakage.items():
        out.open("leakage_power")
        out.attribute("when", state_condition(cell, state), quoted=True)
        out.attribute("value", liberty.number(power))
        out.close()
    cell.write(out, result)


def write_clock(out, result):
    """The clock pin with its pulse widths, high and low where the result has them, and its own power."""
    clock = result.cell.clock
    out.open("pin", clock)
    out.attribute("direction", "input")
    out.attribute("clock", "true")
    write_capacitance(out, result.capacitance[clock])
    out.attribute("max_transition", liberty.number(SLEWS[-1]))
    out.open("timing")
    out.attribute("related_pin", clock, quoted=True)
    out.attribute("timing_type", "min_pulse_width")
    for key, phase in (("rise_constraint", "high"), ("fall_constraint", "low")):
        if phase in result.pulse:
            out.table(key, "pulse_3", result.pulse[phase])
    out.close()
    out.open("internal_power")
    out.table("rise_power", "energy_7", result.clock_power["rise"])
    out.table("fall_power", "energy_7", result.clock_power["fall"])
    out.close()
    out.close()


def write_output(out, cell, pin, function, tables):
    out.open("pin", pin)
    out.attribute("direction", "output")
    out.attribute("function", function, quoted=True)
    out.attribute("max_capacitance", liberty.number(LOADS[-1]))
    write_delay(out, cell.clock, tables, "non_unate", "rising_edge")
    write_energy(out, cell.clock, tables)
    out.close()


def write_delay(out, related, tables, timing_sense, kind=None, when=None):
    out.open("timing")
    out.attribute("related_pin", related, quoted=True)
    if kind:
        out.attribute("timing_type", kind)
    out.attribute("timing_sense", timing_sense)
    if when:
        out.attribute("when", when, quoted=True)
    for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        out.table(key, "delay_7x7", tables[key])
    out.close()


def write_energy(out, related, tables, when=None):
    out.open("internal_power")
    out.attribute("related_pin", related, quoted=True)
    if when:
        out.attribute("when", when, quoted=True)
    out.table("rise_power", "energy_7x7", tables["energy_rise"])
    out.table("fall_power", "energy_7x7", tables["energy_fall"])
    out.close()


def write_input_power(out, powers):
    """An input's own energy, one group for each `when` in which its edges leave the output."""
    for power in powers:
        out.open("internal_power")
        out.attribute("when", power["when"], quoted=True)
        out.table("rise_power", "energy_7", power["rise"])
        out.table("fall_power", "energy_7", power["fall"])
        out.close()


def write_capacitance(out, capacitance):
    out.attribute("capacitance", liberty.number((capacitance["rise"] + capacitance["fall"]) / 2))
    out.attribute("rise_capacitance", liberty.number(capacitance["rise"]))
    out.attribute("fall_capacitance", liberty.number(capacitance["fall"]))


def library(name, corner, results):
    out = Writer()
    out.lines.append("/* Generated by ogee.characterise from the netlists of `signoff extract`; do not edit. */")
    out.open("library", name)
    out.attribute("delay_model", "table_lookup")
    out.complex("capacitive_load_unit", "1", "pf")
    for key, value in (("current_unit", "1uA"), ("leakage_power_unit", "1pW"), ("pulling_resistance_unit", "1kohm"),
                       ("time_unit", "1ns"), ("voltage_unit", "1V")):
        out.attribute(key, value, quoted=True)
    for edge in ("rise", "fall"):
        out.attribute(f"input_threshold_pct_{edge}", "50")
        out.attribute(f"output_threshold_pct_{edge}", "50")
        out.attribute(f"slew_lower_threshold_pct_{edge}", "20")
        out.attribute(f"slew_upper_threshold_pct_{edge}", "80")
    out.attribute("slew_derate_from_library", "1")
    out.attribute("nom_process", "1")
    out.attribute("nom_temperature", liberty.number(corner.temp))
    out.attribute("nom_voltage", liberty.number(corner.vdd))
    out.open("operating_conditions", corner.name)
    out.attribute("process", "1")
    out.attribute("temperature", liberty.number(corner.temp))
    out.attribute("voltage", liberty.number(corner.vdd))
    out.close()
    out.attribute("default_operating_conditions", corner.name)
    for group, template, variables, indexes in TEMPLATES:
        out.open(group, template)
        for k, variable in enumerate(variables, 1):
            out.attribute(f"variable_{k}", variable)
        for k, values in enumerate(indexes, 1):
            out.complex(f"index_{k}", liberty.index(values))
        out.close()
    for result in results:
        write_cell(out, result)
    out.close()
    return out.text()


# command line

def configuration(path):
    """The cells of a sign-off configuration and the corners of the limits it includes."""
    path = Path(path)
    data = spice.read_toml(path, "configuration")
    cells = data.get("library", {}).get("cells")
    if not cells:
        raise SpiceError(f"configuration {path} lists no cells")
    if "include" not in data:
        raise SpiceError(f"configuration {path} includes no limits")
    return list(cells), spice.corners(path.parent.parent / data["include"])


def area(lef, cell):
    path = Path(lef)
    if not path.is_file():
        raise SpiceError(f"LEF {path} does not exist")
    match = re.search(rf"MACRO {re.escape(cell)}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.S)
    if not match:
        raise SpiceError(f"{path} gives no SIZE for {cell}")
    return float(match.group(1)) * float(match.group(2))


def characterise(config, root, out, name, step=TMAX):
    root = Path(root)
    from ogee.registry import CELLS

    names, corners = configuration(root / config)
    unknown = [n for n in names if n not in CELLS]
    if unknown:
        raise SpiceError(f"no characterisation is written for {', '.join(unknown)}")
    plans = []
    for corner in corners:
        for cell_name in names:
            cell = CELLS[cell_name]
            netlist = root / "build" / "extracted" / f"{cell_name}.spice"
            folder = root / "build" / "characterise" / cell_name / corner.name
            plans.append((cell, corner, plan_cell(cell, corner, netlist, folder, step)))
    outputs = spice.run_all([job for _, _, jobs in plans for _, _, job in jobs])
    # the operating points start from the levels at the end of each leakage transient
    firsts, at = [], 0
    for cell, corner, jobs in plans:
        firsts.append(outputs[at])
        at += len(jobs)
    second = [operating_plan(cell, corner, root / "build" / "extracted" / f"{cell.name}.spice",
                             root / "build" / "characterise" / cell.name / corner.name, first)
              for (cell, corner, _), first in zip(plans, firsts)]
    ran = iter(spice.run_all([job for job in second if job is not None]))
    operating = [None if job is None else next(ran) for job in second]
    results, at = {}, 0
    for (cell, corner, jobs), points in zip(plans, operating):
        cell_area = area(root / "build" / "lef" / f"{cell.name}.lef", cell.name)
        results.setdefault(corner.name, []).append(
            collect(cell, corner, cell_area, jobs, outputs[at:at + len(jobs)], points))
        at += len(jobs)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for corner in corners:
        path = out / f"{name}_{corner.name}.lib"
        path.write_text(library(f"{name}_{corner.name}", corner, results[corner.name]))
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ogee.characterise",
                                     description="characterises the cells of a configuration into Liberty")
    parser.add_argument("config", help="a sign-off configuration, such as signoff/central.toml")
    parser.add_argument("--library", required=True, help="the library's name before its corner")
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--step", default=TMAX, help=f"largest time step of every run, {TMAX} unless given")
    args = parser.parse_args(argv)
    began = time.monotonic()
    try:
        written = characterise(args.config, args.root, Path(args.root) / args.out, args.library, args.step)
    except (SpiceError, LibertyError) as error:
        raise SystemExit(f"ogee.characterise: {error}")
    for path in written:
        print(f"wrote {path}")
    print(f"characterisation took {time.monotonic() - began:.0f} s on {spice.workers()} workers")


if __name__ == "__main__":
    main()
