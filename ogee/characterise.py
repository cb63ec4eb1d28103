import argparse
import functools
import itertools
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from ogee import liberty, spice, storage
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
# The glitch searches of D0's hold run at this step or a finer one. At 20 ps
# the peak of a 50 ps glitch falls between time points, and the hold of
# mux2_ser came out up to 1.9 ps early against a run at 1 ps.
GLITCH_TMAX = "2p"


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


@dataclass(frozen=True)
class FlipFlop:
    """A rising-edge D flip-flop with one output."""
    name: str
    clock: str = "CLK"
    data: str = "D"
    output: str = "Q"
    dont_use: bool = False


@dataclass(frozen=True)
class Divider:
    """A divide-by-two that toggles on the rising clock edge, with true and complement outputs.

    It has no reset. state_net is the internal net that is high in state 0,
    where the output is low, and every deck starts each copy there."""
    name: str
    clock: str = "CLK"
    output: str = "Q"
    complement: str = "QB"
    state_net: str = "qn"
    dont_use: bool = False


@dataclass(frozen=True)
class Gate:
    """A combinational cell with one output, whose logic is its Liberty function.

    The function may use !, &, ^, | and parentheses on the input pins. slow
    gives (pin, seconds) for an input whose edges need a longer window than
    the usual one to settle into the largest load."""
    name: str
    inputs: tuple
    output: str
    function: str
    dont_use: bool = False
    slow: tuple = ()

    def settle(self, pin):
        return dict(self.slow).get(pin, SETTLE["arc"])


@dataclass(frozen=True)
class Serialiser:
    """A 2:1 serialiser slice. The output follows `first` while the clock is low, and while it is high
    the level that `second` had at the clock's rising edge, through a latch that is transparent while
    the clock is low."""
    name: str
    clock: str = "CK"
    first: str = "D0"
    second: str = "D1"
    output: str = "Y"
    dont_use: bool = False

    @property
    def inputs(self):
        return (self.clock, self.first, self.second)


CELLS = {
    "dff_tgms_x1": FlipFlop("dff_tgms_x1"),
    "dff_tspc_x1": FlipFlop("dff_tspc_x1", dont_use=True),
    "div2": Divider("div2", dont_use=True),
    # At slow_1p08V_125C, A and B take 3 ns to settle into 100 fF through the
    # two-stage path, and START, through its small holder, longer still.
    "prbs_xor": Gate("prbs_xor", ("A", "B", "START"), "Y", "(A^B)|START",
                     slow=(("A", 4e-9), ("B", 4e-9), ("START", 7e-9))),
    "mux2_ser": Serialiser("mux2_ser"),
}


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


def deck(title, corner, netlist, body, analysis):
    return "\n".join([f"* {title}", spice.header(corner).rstrip(), f".include {Path(netlist).resolve()}",
                      *body, analysis, ".end"]) + "\n"


def crossing(name, node, level, sense, after):
    return f".meas tran {name} when v({node})={level:.6g} {sense}=1 td={after:.6g}"


def settled(value, level, vdd, where):
    if abs(value - level * vdd) > SETTLED * vdd:
        raise SpiceError(f"{where}: the output is at {value:.3f} V at the end of its window, "
                         f"not at {level * vdd:.2f} V, so the window is too short")


def sense(level):
    return "rise" if level else "fall"


# clock-to-output: one transient per clock slew, a copy of the cell for each load

def arc_job(cell, corner, netlist, ports, slew, folder, step=TMAX):
    vdd = corner.vdd
    full = ramp(slew)
    # Only the two measured clock edges take the slew. The edges that set the
    # state up are fast, and the first output has all three to settle.
    fast = ramp(SLEWS[0])
    short = LEAD + fast + SETTLE["data"]
    line = Timeline(vdd, full, {cell.clock: 0, cell.data: 1})
    line.add(cell.clock, 1, short, fast)
    line.add(cell.clock, 0, short, fast)
    line.add(cell.data, 0, SETTLE["arc"] - 2 * short, fast)
    plan = {"fall": line.add(cell.clock, 1, full + SETTLE["arc"])}
    line.add(cell.clock, 0, short, fast)
    line.add(cell.data, 1, short, fast)
    plan["rise"] = line.add(cell.clock, 1, full + SETTLE["arc"])
    body = [f"vclk clk 0 {line.source(cell.clock)}", f"vd d 0 {line.source(cell.data)}", ".save v(clk) v(d)"]
    names = []
    for k, load in enumerate(LOADS):
        nets = {cell.data: "d", cell.clock: "clk", cell.output: f"q{k}", "VDD": f"vdd{k}", "VSS": "0"}
        body += [f"vdd{k} vdd{k} 0 {vdd:g}", instance(k, cell.name, ports, nets),
                 f"cload{k} q{k} 0 {load:g}p", f".save v(q{k}) i(vdd{k})"]
        for edge, event in plan.items():
            tag = f"{edge[0]}{k}"
            first, last = (0.2, 0.8) if edge == "rise" else (0.8, 0.2)
            body += [crossing(f"t{tag}", f"q{k}", vdd / 2, edge, event.start),
                     crossing(f"a{tag}", f"q{k}", first * vdd, edge, event.start),
                     crossing(f"b{tag}", f"q{k}", last * vdd, edge, event.start),
                     f".meas tran e{tag} integ i(vdd{k}) from={event.start:.6g} to={event.end:.6g}",
                     f".meas tran v{tag} find v(q{k}) at={event.end - 1e-12:.6g}"]
            names += [f"{m}{tag}" for m in "tabev"]
    text = deck(f"{cell.name} clock-to-output at clock slew {slew} ns", corner, netlist, body,
                f".tran 1p {line.stop:.6g} 0 {step}")
    return Job(text, folder, names), plan


def read_arcs(values, plan, corner, leakage, where):
    """Delay and slew in ns, and the whole energy of each clock edge in pJ, by load."""
    vdd = corner.vdd
    table = {key: [] for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                                 "energy_rise", "energy_fall")}
    for k, load in enumerate(LOADS):
        for edge, event in plan.items():
            tag = f"{edge[0]}{k}"
            here = f"{where}, load {load} pF, output {edge}"
            settled(values[f"v{tag}"], edge == "rise", vdd, here)
            delay = values[f"t{tag}"] - event.time
            slew = values[f"b{tag}"] - values[f"a{tag}"]
            if delay <= 0 or slew <= 0:
                raise SpiceError(f"{here}: delay {delay:.3g} s or slew {slew:.3g} s is not positive")
            spent = -vdd * values[f"e{tag}"] - leakage * (event.end - event.start)
            # a rising output draws its load's C V^2 from the supply
            if edge == "rise":
                spent -= load * PF * vdd * vdd
            table[f"cell_{edge}"].append(delay / NS)
            table[f"{edge}_transition"].append(slew / NS)
            table[f"energy_{edge}"].append(spent / PF)
    return table


# pin energies and capacitances: one copy at the least load

def pin_job(cell, corner, netlist, ports, slew, folder, step=TMAX):
    """Events that leave the output as it is, each with the output's level after it."""
    vdd = corner.vdd
    full = ramp(slew)
    clock, data = full + SETTLE["pin"], full + SETTLE["data"]
    line = Timeline(vdd, full, {cell.clock: 0, cell.data: 1})
    plan = {}
    line.add(cell.clock, 1, clock)
    plan["clock_fall_q1"] = (line.add(cell.clock, 0, clock), 1)
    plan["clock_rise_q1"] = (line.add(cell.clock, 1, clock), 1)
    plan["data_fall_clock1"] = (line.add(cell.data, 0, data), 1)
    plan["data_rise_clock1"] = (line.add(cell.data, 1, data), 1)
    line.add(cell.clock, 0, clock)
    plan["data_fall_clock0"] = (line.add(cell.data, 0, data), 1)
    line.add(cell.clock, 1, clock)
    plan["clock_fall_q0"] = (line.add(cell.clock, 0, clock), 0)
    plan["clock_rise_q0"] = (line.add(cell.clock, 1, clock), 0)
    line.add(cell.clock, 0, clock)
    plan["data_rise_clock0"] = (line.add(cell.data, 1, data), 0)
    nets = {cell.data: "d", cell.clock: "clk", cell.output: "q", "VDD": "vdd", "VSS": "0"}
    body = [f"vclk clk 0 {line.source(cell.clock)}", f"vd d 0 {line.source(cell.data)}",
            f"vdd vdd 0 {vdd:g}", instance(0, cell.name, ports, nets), f"cload q 0 {LOADS[0]:g}p",
            ".save v(clk) v(d) v(q) i(vdd) i(vclk) i(vd)"]
    names = []
    for tag, (event, _) in plan.items():
        source = "vclk" if event.signal == cell.clock else "vd"
        body += [f".meas tran e_{tag} integ i(vdd) from={event.start:.6g} to={event.end:.6g}",
                 f".meas tran c_{tag} integ i({source}) from={event.start:.6g} to={event.end:.6g}",
                 f".meas tran v_{tag} find v(q) at={event.end - 1e-12:.6g}"]
        names += [f"e_{tag}", f"c_{tag}", f"v_{tag}"]
    text = deck(f"{cell.name} pin energy and capacitance at slew {slew} ns", corner, netlist, body,
                f".tran 1p {line.stop:.6g} 0 {step}")
    return Job(text, folder, names), plan


def read_pins(values, plan, corner, leakage, where):
    """Energy in pJ less leakage, and the input's charge over the swing in pF, by event."""
    vdd = corner.vdd
    energy, capacitance = {}, {}
    for tag, (event, level) in plan.items():
        settled(values[f"v_{tag}"], level, vdd, f"{where}, {tag}")
        energy[tag] = (-vdd * values[f"e_{tag}"] - leakage * (event.end - event.start)) / PF
        capacitance[tag] = abs(values[f"c_{tag}"]) / vdd / PF
    return energy, capacitance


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


def states():
    return [(c, d, q) for c in (0, 1) for d in (0, 1) for q in (0, 1)]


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


def leakage_copies(cell):
    return [Copy({cell.data: f"d{k}", cell.clock: f"c{k}", cell.output: f"q{k}", "VDD": f"vdd{k}", "VSS": "0"},
                 {cell.clock: c, cell.data: d}, {cell.output: q})
            for k, (c, d, q) in enumerate(states())]


def leakage_job(cell, corner, netlist, ports, folder):
    vdd = corner.vdd
    full = ramp(0.04)
    copies = leakage_copies(cell)
    body, names = [], []
    for k, ((c, d, q), copy) in enumerate(zip(states(), copies)):
        # capture q on a rising edge, then take the clock and data to the state
        clock = [(0.0, 0.0), (1e-9, 0.0), (1e-9 + full, vdd)]
        if c == 0:
            clock += [(3e-9, vdd), (3e-9 + full, 0.0)]
        data = [(0.0, q * vdd), (5e-9, q * vdd), (5e-9 + full, d * vdd)]
        body += [f"vc{k} c{k} 0 {spice.pwl(clock)}", f"vd{k} d{k} 0 {spice.pwl(data)}",
                 f"vdd{k} vdd{k} 0 {vdd:g}", instance(k, cell.name, ports, copy.nets),
                 f".meas tran l{k} avg i(vdd{k}) from={SETTLED_AT - 10e-9:.6g} to={SETTLED_AT:.6g}",
                 f".meas tran v{k} find v(q{k}) at={SETTLED_AT:.6g}"]
        names += [f"l{k}", f"v{k}"]
    lines, more = levels_at_rest(copies, internal_nets(netlist, cell.name))
    text = deck(f"{cell.name} leakage in every state", corner, netlist, body + lines,
                f".tran 1p {SETTLED_AT:.6g} 0 100p")
    return Job(text, folder, names + more)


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


def read_leakage(values, corner, where, dynamic=False):
    """The standing draw in W by state (CLK, D, Q) at the end of the leakage transient."""
    for k, state in enumerate(states()):
        settled(values[f"v{k}"], state[2], corner.vdd, f"{where}, state {state}")
    return supply_powers({state: values[f"l{k}"] for k, state in enumerate(states())}, corner.vdd, dynamic, where)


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


def opening(vdd):
    """A fast rising clock edge that captures the data's first level, and the falling edge after it.

    The edges that only set the state up are fast whatever slew is measured."""
    fast = ramp(SLEWS[0])
    settle = SETTLE["constraint"]
    first = 0.2e-9 + LEAD + fast / 2
    fall = first + fast / 2 + settle
    clock = [(0, 0), (first - fast / 2, 0), (first + fast / 2, vdd), (fall - fast / 2, vdd), (fall + fast / 2, 0)]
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
                              f"tran 1p {search.stop:.9g} 0 {step}", measure, reference)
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


# divider: every copy starts in state 0, and no data pin

def state_check(cell, netlist):
    if cell.state_net.lower() not in {net.lower() for net in internal_nets(netlist, cell.name)}:
        raise SpiceError(f"{netlist}: {cell.name} has no net {cell.state_net}, "
                         "which the decks set to start it in state 0")


def initial(cell, copy, vdd):
    return f".ic v(x{copy}.{cell.state_net})={vdd:g}"


def divider_arc_job(cell, corner, netlist, ports, slew, folder, step=TMAX):
    """Both clock edges in both states at one clock slew, a copy of the divider for each load.

    Each copy has its own clock source, so that the first copy's gives the
    clock pin's charge at the least load. The first rising edge toggles Q up
    and the second down."""
    vdd = corner.vdd
    full = ramp(slew)
    line = Timeline(vdd, full, {cell.clock: 0})
    plan = {"rise": line.add(cell.clock, 1, full + SETTLE["arc"]),
            "clock_fall_q1": line.add(cell.clock, 0, full + SETTLE["pin"]),
            "fall": line.add(cell.clock, 1, full + SETTLE["arc"]),
            "clock_fall_q0": line.add(cell.clock, 0, full + SETTLE["pin"])}
    clock = line.source(cell.clock)
    body, names = [], []
    for k, load in enumerate(LOADS):
        nets = {cell.clock: f"clk{k}", cell.output: f"q{k}", cell.complement: f"qb{k}", "VDD": f"vdd{k}", "VSS": "0"}
        body += [f"vclk{k} clk{k} 0 {clock}", f"vdd{k} vdd{k} 0 {vdd:g}", instance(k, cell.name, ports, nets),
                 f"cload{k} q{k} 0 {load:g}p", f"cloadb{k} qb{k} 0 {load:g}p", initial(cell, k, vdd),
                 f".save v(q{k}) v(qb{k}) i(vdd{k})" + (" v(clk0) i(vclk0)" if k == 0 else "")]
        for tag, event in plan.items():
            window = f"from={event.start:.6g} to={event.end:.6g}"
            body += [f".meas tran v{tag}_q{k} find v(q{k}) at={event.end - 1e-12:.6g}",
                     f".meas tran v{tag}_qb{k} find v(qb{k}) at={event.end - 1e-12:.6g}"]
            names += [f"v{tag}_q{k}", f"v{tag}_qb{k}"]
            if tag in ("rise", "fall"):
                body.append(f".meas tran e{tag}{k} integ i(vdd{k}) {window}")
                names.append(f"e{tag}{k}")
                for output in ("q", "qb"):
                    edge = tag if output == "q" else sense(tag == "fall")
                    first, last = (0.2, 0.8) if edge == "rise" else (0.8, 0.2)
                    node, name = f"{output}{k}", f"{output}{tag[0]}{k}"
                    body += [crossing(f"t{name}", node, vdd / 2, edge, event.start),
                             crossing(f"a{name}", node, first * vdd, edge, event.start),
                             crossing(f"b{name}", node, last * vdd, edge, event.start)]
                    names += [f"t{name}", f"a{name}", f"b{name}"]
            if k == 0:
                body.append(f".meas tran c_{tag} integ i(vclk0) {window}")
                names.append(f"c_{tag}")
                if tag.startswith("clock_fall"):
                    body.append(f".meas tran e_{tag} integ i(vdd0) {window}")
                    names.append(f"e_{tag}")
    text = deck(f"{cell.name} clock-to-output at clock slew {slew} ns", corner, netlist, body,
                f".tran 1p {line.stop:.6g} 0 {step}")
    return Job(text, folder, names), plan


def read_divider_arcs(values, plan, cell, corner, leakage, where):
    """Delay and slew in ns of each output by load, the internal energy of each edge of Q in pJ by load,
    the clock's falling-edge energy in pJ and its charge over each edge in pF at the least load."""
    vdd = corner.vdd
    outputs = {cell.output: "q", cell.complement: "qb"}
    tables = {pin: {key: [] for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
              for pin in outputs}
    energy = {"rise": [], "fall": []}
    for k, load in enumerate(LOADS):
        for tag, event in plan.items():
            state = tag == "rise" or tag == "clock_fall_q1"
            for pin, output in outputs.items():
                level = state if output == "q" else not state
                settled(values[f"v{tag}_{output}{k}"], level, vdd, f"{where}, load {load} pF, {pin} after {tag}")
            if tag not in ("rise", "fall"):
                continue
            for pin, output in outputs.items():
                edge = tag if output == "q" else sense(tag == "fall")
                name = f"{output}{tag[0]}{k}"
                delay = values[f"t{name}"] - event.time
                slew = values[f"b{name}"] - values[f"a{name}"]
                if delay <= 0 or slew <= 0:
                    raise SpiceError(f"{where}, load {load} pF, {pin} {edge}: delay {delay:.3g} s "
                                     f"or slew {slew:.3g} s is not positive")
                tables[pin][f"cell_{edge}"].append(delay / NS)
                tables[pin][f"{edge}_transition"].append(slew / NS)
            # one output rises at every edge and draws its load's C V^2
            spent = -vdd * values[f"e{tag}{k}"] - leakage * (event.end - event.start) - load * PF * vdd * vdd
            energy[tag].append(spent / PF)
    falls = [tag for tag in plan if tag.startswith("clock_fall")]
    clock_fall = sum(-vdd * values[f"e_{tag}"] - leakage * (plan[tag].end - plan[tag].start)
                     for tag in falls) / len(falls)
    charge = {"clock_rise_q0": values["c_rise"], "clock_rise_q1": values["c_fall"],
              "clock_fall_q1": values["c_clock_fall_q1"], "clock_fall_q0": values["c_clock_fall_q0"]}
    return {"tables": tables, "energy": energy, "clock_fall": clock_fall / PF,
            "charge": {tag: abs(value) / vdd / PF for tag, value in charge.items()}}


def divider_states():
    return [(c, s) for c in (0, 1) for s in (0, 1)]


def divider_copies(cell):
    return [Copy({cell.clock: f"c{k}", cell.output: f"q{k}", cell.complement: f"qb{k}", "VDD": f"vdd{k}", "VSS": "0"},
                 {cell.clock: c}, {cell.output: s, cell.complement: 1 - s})
            for k, (c, s) in enumerate(divider_states())]


def divider_leakage_job(cell, corner, netlist, ports, folder):
    """Every state of clock and divider at once, a copy for each, each led there from state 0."""
    vdd = corner.vdd
    full = ramp(0.04)
    copies = divider_copies(cell)
    body, names = [], []
    for k, ((c, s), copy) in enumerate(zip(divider_states(), copies)):
        # rising edges 4 ns apart until the state is s, the last one left high where the clock ends high
        rises = 2 - s if c else s
        clock, level = [(0.0, 0.0)], 0
        for n in range(rises):
            edges = [(1e-9 + 4e-9 * n, 1)]
            if not (c and n == rises - 1):
                edges.append((3e-9 + 4e-9 * n, 0))
            for time, new in edges:
                clock += [(time, level * vdd), (time + full, new * vdd)]
                level = new
        body += [f"vc{k} c{k} 0 {spice.pwl(clock)}", f"vdd{k} vdd{k} 0 {vdd:g}",
                 instance(k, cell.name, ports, copy.nets), initial(cell, k, vdd),
                 f".meas tran l{k} avg i(vdd{k}) from={SETTLED_AT - 10e-9:.6g} to={SETTLED_AT:.6g}",
                 f".meas tran v{k} find v(q{k}) at={SETTLED_AT:.6g}", f".meas tran w{k} find v(qb{k}) at={SETTLED_AT:.6g}"]
        names += [f"l{k}", f"v{k}", f"w{k}"]
    lines, more = levels_at_rest(copies, internal_nets(netlist, cell.name))
    text = deck(f"{cell.name} leakage in every state", corner, netlist, body + lines,
                f".tran 1p {SETTLED_AT:.6g} 0 100p")
    return Job(text, folder, names + more)


def read_divider_leakage(values, corner, where, dynamic=False):
    """The standing draw in W by state (CLK, state) at the end of the leakage transient."""
    for k, state in enumerate(divider_states()):
        settled(values[f"v{k}"], state[1], corner.vdd, f"{where}, state {state}, Q")
        settled(values[f"w{k}"], 1 - state[1], corner.vdd, f"{where}, state {state}, QB")
    return supply_powers({state: values[f"l{k}"] for k, state in enumerate(divider_states())}, corner.vdd, dynamic,
                         where)


@dataclass
class Toggle:
    """A bisection over the width of one clock pulse on two copies of a divider, by the state each starts from.

    origin is the time of the rising edge that toggles them, as control text
    where it moves."""
    clocks: dict
    low: float
    high: float
    origin: str
    after: float
    stop: float
    floor: float


def toggle_search(vdd, clock_full, phase):
    """A clock pulse of width `shift`, high or low, measured at 50 %.

    The copy from state 0 toggles up on the pulse and the copy from state 1
    down. Fast edges before the pulse lead each copy to its state, with the
    clock low before a high pulse and high before a low one."""
    settle = SETTLE["constraint"]
    fast = ramp(SLEWS[0])
    wide = clock_full + settle
    setup, free = opening(vdd)
    if phase == "high":
        edge = free + settle + clock_full / 2
        pulse = [(edge - clock_full / 2, 0), (edge + clock_full / 2, vdd),
                 (Moving(edge - clock_full / 2, 1), vdd), (Moving(edge + clock_full / 2, 1), 0)]
        clocks = {0: [(0, 0)] + pulse, 1: setup + pulse}
        origin, after = f"{edge:.9g}", edge - clock_full / 2
        stop = edge + wide + clock_full / 2 + settle
    else:
        rise = free + settle + fast / 2
        again = [(rise - fast / 2, 0), (rise + fast / 2, vdd)]
        fall = rise + fast / 2 + settle + clock_full / 2
        pulse = [(fall - clock_full / 2, vdd), (fall + clock_full / 2, 0),
                 (Moving(fall - clock_full / 2, 1), 0), (Moving(fall + clock_full / 2, 1), vdd)]
        clocks = {0: setup + again + pulse, 1: [(0, 0)] + again + pulse}
        origin, after = f"({fall:.9g} + $trial)", fall
        stop = fall + wide + clock_full / 2 + settle
    floor = clock_full + TOLERANCE
    return Toggle(clocks, floor, wide, origin, after, stop, floor)


def toggle_job(cell, corner, netlist, ports, search, title, folder, step=TMAX):
    """Both copies must start in their states, toggle with clock-to-output within the push-out
    of their wide-pulse values, and end at the new state."""
    vdd = corner.vdd
    half = vdd / 2
    body, sources = [], {}
    for start, points in search.clocks.items():
        nets = {cell.clock: f"clk{start}", cell.output: f"q{start}", cell.complement: f"qb{start}",
                "VDD": f"vdd{start}", "VSS": "0"}
        body += [f"vclk{start} clk{start} 0 {spice.pwl(points, search.high)}", f"vdd{start} vdd{start} 0 {vdd:g}",
                 instance(start, cell.name, ports, nets), f"cload{start} q{start} 0 {CONSTRAINT_LOAD:g}p",
                 f"cloadb{start} qb{start} 0 {CONSTRAINT_LOAD:g}p", initial(cell, start, vdd),
                 f".save v(q{start}) v(qb{start})"]
        sources[f"vclk{start}"] = points
    when = [f"meas tran tq{start} when v(q{start})={half:.6g} {sense(start == 0)}=1 td={search.after:.9g}"
            for start in (0, 1)]
    measure = ["let tq0 = 1", when[0], "let tq1 = 1", when[1]]
    ok = [f"((tq0 - {search.origin}) le {PUSHOUT} * $reference)",
          f"((tq1 - {search.origin}) le {PUSHOUT} * $reference_fall)"]
    for start in (0, 1):
        for output, level in (("q", start), ("qb", 1 - start)):
            for moment, at, value in (("start", search.after, level), ("end", search.stop - 1e-12, 1 - level)):
                name = f"{output}{start}{moment}"
                measure.append(f"meas tran {name} find v({output}{start}) at={at:.9g}")
                ok.append(f"({name} {'gt' if value else 'lt'} {half:.6g})")
    measure.append("let ok = " + " and ".join(ok))
    reference = when + [f"let reference = tq0 - {search.origin}", f"let reference_fall = tq1 - {search.origin}",
                        "set reference_fall = $&reference_fall"]
    control = spice.bisection(sources, search.low, search.high, TOLERANCE,
                              f"tran 1p {search.stop:.9g} 0 {step}", measure, reference)
    return Job(deck(title, corner, netlist, body, control), folder, spice.BISECTION_NAMES, may_fail=("tq0", "tq1"))


# combinational cells: one transient per input slew, a copy for each load

def evaluate(function, levels):
    """A Liberty function's value, 0 or 1, at the given levels of its pins."""
    try:
        tree = liberty.function_tree(function, set(levels))
    except LibertyError as error:
        raise SpiceError(f"function {error}") from None
    return liberty.function_value(tree, levels)


def side_states(cell, pin):
    """Every state of the other inputs, as (pin, level) pairs in the cell's pin order."""
    others = [p for p in cell.inputs if p != pin]
    return [tuple(zip(others, levels)) for levels in itertools.product((0, 1), repeat=len(others))]


def sensitised(cell):
    """The side states in which each input moves the output, by (pin, sense), and those in which it does not, by pin."""
    arcs, idle = {}, {}
    for pin in cell.inputs:
        for side in side_states(cell, pin):
            low = evaluate(cell.function, {**dict(side), pin: 0})
            high = evaluate(cell.function, {**dict(side), pin: 1})
            if low == high:
                idle.setdefault(pin, []).append(side)
            else:
                arcs.setdefault((pin, "positive_unate" if high else "negative_unate"), []).append(side)
    for pin in cell.inputs:
        if not any(key[0] == pin for key in arcs):
            raise SpiceError(f"{cell.name}: input {pin} never moves {cell.output}")
    return arcs, idle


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


def gate_edges(cell):
    """Each input rising then falling in every side state, those that move the output first."""
    arcs, idle = sensitised(cell)
    edges = []
    for (pin, _), sides in arcs.items():
        edges += [Edge(pin, side, level, True) for side in sides for level in (1, 0)]
    for pin, sides in idle.items():
        edges += [Edge(pin, side, level, False) for side in sides for level in (1, 0)]
    return edges


def gate_nets(cell, k):
    return {**{pin: f"{pin.lower()}{k}" for pin in cell.inputs}, cell.output: f"y{k}", "VDD": f"vdd{k}", "VSS": "0"}


def gate_arc_job(cell, corner, netlist, ports, slew, folder, step=TMAX, moving=True):
    """Every input edge that moves the output at one input slew, a copy of the cell for each load,
    or with moving False every edge that leaves it, on one copy at the least load.

    Edges that only set a side state up are fast, and one that moves the
    output waits as long as a measured one, so that the largest load has
    settled before the next edge."""
    vdd = corner.vdd
    full = ramp(slew)
    fast = ramp(SLEWS[0])
    levels = {pin: 0 for pin in cell.inputs}
    line = Timeline(vdd, full, levels)
    plan = []
    for edge in (edge for edge in gate_edges(cell) if edge.moves == moving):
        if edge.level == 1:
            for pin, level in (*edge.side, (edge.pin, 0)):
                if levels[pin] != level:
                    before = evaluate(cell.function, levels)
                    levels[pin] = level
                    moved = evaluate(cell.function, levels) != before
                    line.add(pin, level, LEAD + fast + (cell.settle(pin) if moved else SETTLE["data"]), fast)
        before = evaluate(cell.function, levels)
        window = full + (cell.settle(edge.pin) if edge.moves else SETTLE["pin"])
        event = line.add(edge.pin, edge.level, window)
        levels[edge.pin] = edge.level
        plan.append((edge, event, before, evaluate(cell.function, levels)))
    what = "input edges that move the output" if moving else "input edges that leave the output"
    return edge_job(cell, corner, netlist, ports, line, plan, LOADS if moving else LOADS[:1],
                    f"{cell.name} {what} at slew {slew} ns", folder, step), plan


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


def gate_copies(cell):
    return [Copy(gate_nets(cell, k), dict(zip(cell.inputs, state)),
                 {cell.output: evaluate(cell.function, dict(zip(cell.inputs, state)))})
            for k, state in enumerate(gate_states(cell))]


def gate_states(cell):
    return list(itertools.product((0, 1), repeat=len(cell.inputs)))


def plan_gate(cell, corner, netlist, folder, step=TMAX):
    ports = spice.subcircuit_ports(netlist, cell.name)
    sensitised(cell)
    # A static gate's leakage is its operating point, which also gives the standing draw.
    jobs = [("leakage", None, operating_job(cell.name, corner, netlist, ports, gate_copies(cell), None,
                                            folder / "operating"))]
    for slew in SLEWS:
        job, plan = gate_arc_job(cell, corner, netlist, ports, slew, folder / f"arcs_{slew}", finer(step))
        jobs.append(("arcs", (slew, plan), job))
        job, plan = gate_arc_job(cell, corner, netlist, ports, slew, folder / f"pins_{slew}", step, moving=False)
        jobs.append(("pins", (slew, plan), job))
    return jobs


@dataclass
class GateArc:
    """One Liberty timing arc of a gate: the related pin, its sense, its `when`, and delay, slew and
    energy tables by output edge."""
    pin: str
    sense: str
    when: str
    tables: dict


def collect_gate(cell, corner, area, jobs, outputs):
    result = Result(cell, corner, area)
    where = f"{cell.name} at {corner.name}"
    copies = gate_copies(cell)
    powers = operating_powers(outputs[0], copies, corner.vdd, where, dynamic=False)
    result.leakage = {state: power * 1e12 for state, power in zip(gate_states(cell), powers)}
    mean_leakage = sum(powers) / len(powers)
    measured = {}
    for (kind, info, job), values in zip(jobs[1:], outputs[1:]):
        slew, plan = info
        measured.setdefault(slew, []).extend(
            read_gate_arcs(values, plan, cell, corner, mean_leakage, f"{where}, slew {slew} ns"))

    arcs, idle = sensitised(cell)
    non_unate = {pin for pin, _ in arcs if (pin, "positive_unate") in arcs and (pin, "negative_unate") in arcs}
    result.tables = []
    for (pin, sense_name), sides in arcs.items():
        tables = {}
        for output in (1, 0):
            edge = sense(output)
            level = output if sense_name == "positive_unate" else 1 - output
            rows, energy = [], []
            for slew in SLEWS:
                chosen = [m for m in measured[slew] if m.edge.pin == pin and m.edge.moves
                          and m.edge.level == level and m.edge.side in sides]
                delays, slews = slowest([(m.delay, m.slew) for m in chosen])
                rows.append((delays, slews))
                energy.append([sum(values) / len(chosen) for values in zip(*(m.energy for m in chosen))])
            tables[f"cell_{edge}"] = [row[0] for row in rows]
            tables[f"{edge}_transition"] = [row[1] for row in rows]
            tables[f"energy_{edge}"] = energy
        when = condition(sides) if pin in non_unate else None
        result.tables.append(GateArc(pin, sense_name, when, tables))

    # An input edge that leaves the output still has its own energy, given on
    # the input pin as the mean over the side states in which the output
    # stays. Each state's figure depends on the levels that floating nodes
    # keep from earlier edges, so a group for each state would be no truer
    # (doc/design_review.rst, finding P3).
    for pin, sides in idle.items():
        result.data_power[pin] = [{"when": condition(sides), **{
            sense(level): [sum(m.energy[0] for m in chosen) / len(chosen)
                           for chosen in ([m for m in measured[slew] if m.edge.pin == pin and not m.edge.moves
                                           and m.edge.level == level] for slew in SLEWS)]
            for level in (1, 0)}}]
    for pin in cell.inputs:
        at = measured[CAPACITANCE_SLEW]
        result.capacitance[pin] = {sense(level): max(m.capacitance for m in at if m.edge.pin == pin
                                                     and m.edge.level == level)
                                   for level in (1, 0)}
    return result


# serialiser slice: the latch and the select

LATCH = "latch"
# D0's hold against the deselecting clock edge is judged by the output's
# excursion from its rail, as a share of the supply (doc/characterisation.rst)
GLITCH = 0.1
# The glitch searches load the output with the tables' least load, because a
# lighter load lets it glitch further. At 5 fF the hold came out 3 to 6 ps
# early for a load of 1 fF.
GLITCH_LOAD = LOADS[0]


def serialiser_state(cell, clock, first, second, latch):
    return {cell.clock: clock, cell.first: first, cell.second: second, LATCH: latch}


def serialiser_output(cell, state):
    return state[LATCH] if state[cell.clock] else state[cell.first]


def serialiser_after(cell, state, pin, level):
    """The state after one input edge. The latch follows its data while the clock is low."""
    new = {**state, pin: level}
    if not new[cell.clock]:
        new[LATCH] = new[cell.second]
    return new


def serialiser_reach(cell, state, want):
    """The edges, as (pin, level), that lead the cell from one state to another.

    A latch level that differs is loaded while the clock is low, before the
    clock rises."""
    edges = []

    def move(pin, level):
        nonlocal state
        if state[pin] != level:
            edges.append((pin, level))
            state = serialiser_after(cell, state, pin, level)

    if want[cell.clock] and (not state[cell.clock] or state[LATCH] != want[LATCH]):
        move(cell.clock, 0)
        move(cell.second, want[LATCH])
        move(cell.clock, 1)
    move(cell.clock, want[cell.clock])
    move(cell.second, want[cell.second])
    move(cell.first, want[cell.first])
    if state != want:
        raise SpiceError(f"{cell.name}: no edges lead to {want}, whose latch differs from "
                         f"{cell.second} while {cell.clock} is low")
    return edges


def serialiser_edges(cell, moving):
    """The measured edges, each as (pin, level, state before it).

    Edges that move the output are both clock edges and D0's while it is
    selected, each on both levels of D1 where D1 does not set the output.
    Edges that leave it are the clock's with D0 at the latch's level, D0's
    while it is not selected, and D1's with the latch open and closed."""
    state = functools.partial(serialiser_state, cell)
    clock, first, second = cell.inputs
    if moving:
        edges = [(clock, 1, state(0, 1 - level, level, level)) for level in (1, 0)]
        edges += [(clock, 0, state(1, level, other, 1 - level)) for level in (1, 0) for other in (0, 1)]
        edges += [(first, level, state(0, 1 - level, other, other)) for other in (0, 1) for level in (1, 0)]
        return edges
    edges = [(clock, new, state(1 - new, level, level, level)) for level in (0, 1) for new in (1, 0)]
    edges += [(first, level, state(1, 1 - level, other, other)) for other in (0, 1) for level in (1, 0)]
    edges += [(second, level, state(phase, 0, 1 - level, 1 - level)) for phase in (0, 1) for level in (1, 0)]
    return edges


def serialiser_job(cell, corner, netlist, ports, slew, folder, step=TMAX, moving=True):
    """The edges of serialiser_edges at one slew, on a copy for each load where they move the output and
    on one copy at the least load where they leave it. Edges that set a state up are fast."""
    full = ramp(slew)
    fast = ramp(SLEWS[0])
    state = serialiser_state(cell, 0, 0, 0, 0)
    line = Timeline(corner.vdd, full, {pin: state[pin] for pin in cell.inputs})
    plan = []
    for pin, level, want in serialiser_edges(cell, moving):
        for step_pin, step_level in serialiser_reach(cell, state, want):
            before = serialiser_output(cell, state)
            state = serialiser_after(cell, state, step_pin, step_level)
            moved = serialiser_output(cell, state) != before
            line.add(step_pin, step_level, LEAD + fast + (SETTLE["arc"] if moved else SETTLE["data"]), fast)
        before = serialiser_output(cell, state)
        side = tuple((name, state[name]) for name in (*cell.inputs, LATCH) if name != pin)
        state = serialiser_after(cell, state, pin, level)
        after = serialiser_output(cell, state)
        if (after != before) != moving:
            raise SpiceError(f"{cell.name}: {pin} to {level} from {want} does not do what its list says")
        event = line.add(pin, level, full + (SETTLE["arc"] if moving else SETTLE["pin"]))
        plan.append((Edge(pin, side, level, moving), event, before, after))
    what = "edges that move the output" if moving else "edges that leave the output"
    return edge_job(cell, corner, netlist, ports, line, plan, LOADS if moving else LOADS[:1],
                    f"{cell.name} {what} at slew {slew} ns", folder, step), plan


def serialiser_states():
    """(CK, D0, D1, latch) of each leakage state. The latch follows D1 while the clock is low."""
    return ([(0, first, second, second) for first in (0, 1) for second in (0, 1)]
            + [(1, first, second, latch) for first in (0, 1) for second in (0, 1) for latch in (0, 1)])


def serialiser_copies(cell):
    copies = []
    for k, (clock, first, second, latch) in enumerate(serialiser_states()):
        state = serialiser_state(cell, clock, first, second, latch)
        copies.append(Copy(gate_nets(cell, k), {pin: state[pin] for pin in cell.inputs},
                           {cell.output: serialiser_output(cell, state)}))
    return copies


def serialiser_leakage_job(cell, corner, netlist, ports, folder):
    """Every state at once, a copy for each, led there from all zeros by edges 2 ns apart."""
    vdd = corner.vdd
    full = ramp(0.04)
    copies = serialiser_copies(cell)
    body, names = [], []
    for k, (levels, copy) in enumerate(zip(serialiser_states(), copies)):
        want = serialiser_state(cell, *levels)
        points = {pin: [(0.0, 0.0)] for pin in cell.inputs}
        start = serialiser_state(cell, 0, 0, 0, 0)
        for n, (pin, level) in enumerate(serialiser_reach(cell, start, want)):
            time = 1e-9 + 2e-9 * n
            points[pin] += [(time, (1 - level) * vdd), (time + full, level * vdd)]
        nets = copy.nets
        body += [f"v{nets[pin]} {nets[pin]} 0 {spice.pwl(points[pin])}" for pin in cell.inputs]
        body += [f"vdd{k} vdd{k} 0 {vdd:g}", instance(k, cell.name, ports, nets),
                 f".meas tran l{k} avg i(vdd{k}) from={SETTLED_AT - 10e-9:.6g} to={SETTLED_AT:.6g}",
                 f".meas tran v{k} find v({nets[cell.output]}) at={SETTLED_AT:.6g}"]
        names += [f"l{k}", f"v{k}"]
    lines, more = levels_at_rest(copies, internal_nets(netlist, cell.name))
    text = deck(f"{cell.name} leakage in every state", corner, netlist, body + lines,
                f".tran 1p {SETTLED_AT:.6g} 0 100p")
    return Job(text, folder, names + more)


def read_serialiser_leakage(cell, values, corner, where):
    """The standing draw in W by state (CK, D0, D1, latch) at the end of the leakage transient."""
    for k, (state, copy) in enumerate(zip(serialiser_states(), serialiser_copies(cell))):
        settled(values[f"v{k}"], copy.outputs[cell.output], corner.vdd, f"{where}, state {state}")
    return supply_powers({state: values[f"l{k}"] for k, state in enumerate(serialiser_states())}, corner.vdd,
                         False, where)


def select_setup_search(vdd, data_full, clock_full, level):
    """D0's edge to `level` comes `shift` before the falling clock edge that selects it, while the latch
    holds the other level. A fast rising edge first closes the latch."""
    settle = SETTLE["constraint"]
    fast = ramp(SLEWS[0])
    rise = 0.2e-9 + LEAD + fast / 2
    early = (data_full + clock_full) / 2 + MARGIN
    edge = rise + fast / 2 + settle + early + data_full / 2
    clock = [(0, 0), (rise - fast / 2, 0), (rise + fast / 2, vdd), (edge - clock_full / 2, vdd),
             (edge + clock_full / 2, 0)]
    old = 1 - level
    data = [(0, old * vdd), (Moving(edge - data_full / 2, -1), old * vdd),
            (Moving(edge + data_full / 2, -1), level * vdd)]
    return Search(clock, data, -early, early, f"{edge:.9g}", edge - clock_full / 2, level,
                  edge + clock_full / 2 + settle)


def select_hold_search(vdd, data_full, clock_full, level):
    """D0 moves to `level` `shift` after the rising clock edge that deselects it, while the latch holds
    the other level, which the output must keep.

    after is the earliest time at which D0 may start to move."""
    settle = SETTLE["constraint"]
    late = (data_full + clock_full) / 2 + MARGIN
    edge = 0.2e-9 + settle + late + data_full / 2
    old = 1 - level
    clock = [(0, 0), (edge - clock_full / 2, 0), (edge + clock_full / 2, vdd)]
    data = [(0, old * vdd), (Moving(edge - data_full / 2, 1), old * vdd),
            (Moving(edge + data_full / 2, 1), level * vdd)]
    return Search(clock, data, -late, late, f"{edge:.9g}", edge - late - data_full / 2, old,
                  edge + late + data_full / 2 + settle)


def glitch_job(cell, corner, netlist, ports, search, title, folder, step=TMAX):
    """A bisection on one copy whose output must stay within GLITCH of its rail from the earliest data
    edge to the end. The reference is the excursion at the latest data edge."""
    vdd = corner.vdd
    body = constraint_circuit(cell, corner, ports, search, cell.first, {cell.second: search.captured}, GLITCH_LOAD)
    if search.captured:
        peak = f"meas tran peak min v(q) from={search.after:.9g} to={search.stop - 1e-12:.9g}"
        measure = ["let peak = 0", peak, f"let ok = peak gt {(1 - GLITCH) * vdd:.6g}"]
        reference = [peak, f"let reference = {vdd:g} - peak"]
    else:
        peak = f"meas tran peak max v(q) from={search.after:.9g} to={search.stop - 1e-12:.9g}"
        measure = ["let peak = 1", peak, f"let ok = peak lt {GLITCH * vdd:.6g}"]
        reference = [peak, "let reference = peak"]
    control = spice.bisection({"vd": search.data}, search.low, search.high, TOLERANCE,
                              f"tran 1p {search.stop:.9g} 0 {step}", measure, reference)
    return Job(deck(title, corner, netlist, body, control), folder, spice.BISECTION_NAMES)


def plan_serialiser(cell, corner, netlist, folder, step=TMAX):
    ports = spice.subcircuit_ports(netlist, cell.name)
    jobs = [("leakage", None, serialiser_leakage_job(cell, corner, netlist, ports, folder / "leakage"))]
    for slew in SLEWS:
        job, plan = serialiser_job(cell, corner, netlist, ports, slew, folder / f"arcs_{slew}", finer(step))
        jobs.append(("arcs", (slew, plan), job))
        job, plan = serialiser_job(cell, corner, netlist, ports, slew, folder / f"pins_{slew}", step, moving=False)
        jobs.append(("pins", (slew, plan), job))
    vdd = corner.vdd
    searches = [("setup", setup_search, cell.second, lambda level: 1 - level),
                ("hold", hold_search, cell.second, lambda level: level),
                ("select_setup", select_setup_search, cell.first, lambda level: 1 - level),
                ("select_hold", select_hold_search, cell.first, None)]
    for data_slew in CONSTRAINT_SLEWS:
        for clock_slew in CONSTRAINT_SLEWS:
            for level in (1, 0):
                for kind, make, pin, other in searches:
                    search = make(vdd, ramp(data_slew), ramp(clock_slew), level)
                    title = (f"{cell.name} {kind} of a {sense(level)} on {pin}, {pin} slew {data_slew} ns, "
                             f"{cell.clock} slew {clock_slew} ns")
                    where = folder / f"{kind}_{sense(level)}_{data_slew}_{clock_slew}"
                    if other is None:
                        job = glitch_job(cell, corner, netlist, ports, search, title, where, finer(step, GLITCH_TMAX))
                    else:
                        fixed = {cell.first if pin == cell.second else cell.second: other(level)}
                        job = constraint_job(cell, corner, netlist, ports, search, title, where, step, pin, fixed)
                    jobs.append((kind, (sense(level), data_slew, clock_slew, search), job))
    for clock_slew in CONSTRAINT_SLEWS:
        for level in (1, 0):
            search = pulse_search(vdd, ramp(clock_slew), level, "low")
            title = f"{cell.name} low pulse loading {level} into the latch, {cell.clock} slew {clock_slew} ns"
            job = constraint_job(cell, corner, netlist, ports, search, title, folder / f"pulse_low_{level}_{clock_slew}",
                                 step, cell.second, {cell.first: 1 - level})
            jobs.append(("pulse", ("low", level, clock_slew, search), job))
    return jobs


def serialiser_edge_tables(measured, choose):
    """Delay, slew and mean energy tables by output edge of the measured edges that `choose` picks,
    the slowest side state's delay and slew at each point."""
    tables = {}
    for output in (1, 0):
        edge = sense(output)
        rows, energy = [], []
        for slew in SLEWS:
            chosen = [m for m in measured[slew] if m.edge.moves and m.output == output and choose(m.edge)]
            rows.append(slowest([(m.delay, m.slew) for m in chosen]))
            energy.append([sum(values) / len(chosen) for values in zip(*(m.energy for m in chosen))])
        tables[f"cell_{edge}"] = [row[0] for row in rows]
        tables[f"{edge}_transition"] = [row[1] for row in rows]
        tables[f"energy_{edge}"] = energy
    return tables


def idle_energy(measured, choose):
    """The mean energy of the edges that leave the output and that `choose` picks, by the pin's new level."""
    found = {}
    for level in (1, 0):
        row = []
        for slew in SLEWS:
            chosen = [m.energy[0] for m in measured[slew] if not m.edge.moves and m.edge.level == level
                      and choose(m.edge)]
            if not chosen:
                raise SpiceError("no measured edge leaves the output there")
            row.append(sum(chosen) / len(chosen))
        found[sense(level)] = row
    return found


def collect_serialiser(cell, corner, area, jobs, outputs, operating):
    result = Result(cell, corner, area)
    where = f"{cell.name} at {corner.name}"
    standing = read_serialiser_leakage(cell, outputs[0], corner, where)
    mean_leakage = sum(standing.values()) / len(standing)
    powers = operating_powers(operating, serialiser_copies(cell), corner.vdd, where, dynamic=False)
    result.leakage = {state: power * 1e12 for state, power in zip(serialiser_states(), powers)}
    measured, bounds = {}, {}
    for (kind, info, job), values in zip(jobs[1:], outputs[1:]):
        if kind in ("arcs", "pins"):
            slew, plan = info
            measured.setdefault(slew, []).extend(
                read_gate_arcs(values, plan, cell, corner, mean_leakage, f"{where}, slew {slew} ns"))
        else:
            *key, search = info
            bounds.setdefault(kind, {})[tuple(key)] = spice.boundary(values, f"{job.folder}", search.floor) / NS

    def side(edge, pin):
        return dict(edge.side)[pin]

    clock_power = idle_energy(measured, lambda edge: edge.pin == cell.clock)
    # The output's energy on a clock edge is that edge's less the clock
    # pin's own, which Liberty gives on CK. Y rises on either clock edge, so
    # each of its tables is the mean of the two.
    rising = serialiser_edge_tables(measured, lambda edge: edge.pin == cell.clock and edge.level == 1)
    falling = serialiser_edge_tables(measured, lambda edge: edge.pin == cell.clock and edge.level == 0)
    selected = serialiser_edge_tables(measured, lambda edge: edge.pin == cell.first)
    energy = {}
    for edge in ("rise", "fall"):
        energy[f"energy_{edge}"] = [
            [((up - clock_power["rise"][s]) + (down - clock_power["fall"][s])) / 2 for up, down in zip(row_up, row_down)]
            for s, (row_up, row_down) in enumerate(zip(rising[f"energy_{edge}"], falling[f"energy_{edge}"]))]
    result.tables = {"rising_edge": rising, "falling_edge": falling, "selected": selected, "clock_energy": energy}
    result.clock_power = clock_power
    result.data_power = {
        cell.first: [{"when": cell.clock, **idle_energy(measured, lambda edge: edge.pin == cell.first)}],
        cell.second: [{"when": literal(cell.clock, phase),
                       **idle_energy(measured, lambda edge, phase=phase: edge.pin == cell.second
                                     and side(edge, cell.clock) == phase)} for phase in (0, 1)],
    }
    at = measured[CAPACITANCE_SLEW]
    result.capacitance = {pin: {sense(level): max(m.capacitance for m in at if m.edge.pin == pin and m.edge.level == level)
                                for level in (1, 0)} for pin in cell.inputs}
    for kind in ("setup", "hold", "select_setup", "select_hold"):
        result.constraints[kind] = {
            edge: [[bounds[kind][(edge, d, c)] for c in CONSTRAINT_SLEWS] for d in CONSTRAINT_SLEWS]
            for edge in ("rise", "fall")}
    result.pulse = {"low": [max(bounds["pulse"][("low", level, s)] for level in (0, 1)) for s in CONSTRAINT_SLEWS]}
    return result


# one cell at one corner

def capacitances(cell, charge):
    """Each input's rise and fall capacitance, the larger over the states measured."""
    return {
        cell.clock: {"rise": max(charge["clock_rise_q0"], charge["clock_rise_q1"]),
                     "fall": max(charge["clock_fall_q0"], charge["clock_fall_q1"])},
        cell.data: {"rise": max(charge["data_rise_clock0"], charge["data_rise_clock1"]),
                    "fall": max(charge["data_fall_clock0"], charge["data_fall_clock1"])},
    }


def divider_capacitance(cell, charge):
    """The clock's rise and fall capacitance, the larger over the two states."""
    return {cell.clock: {"rise": max(charge["clock_rise_q0"], charge["clock_rise_q1"]),
                         "fall": max(charge["clock_fall_q0"], charge["clock_fall_q1"])}}


def pulse_widths(bounds):
    """The least high and low pulse at each clock slew that lets either data value through."""
    return {phase: [max(bounds[(phase, level, slew)] for level in (0, 1)) for slew in CONSTRAINT_SLEWS]
            for phase in ("high", "low")}


@dataclass
class Result:
    """A divider's tables are kept by output pin, a flip-flop's by table and a gate's as a list of GateArc.
    A gate's data_power holds, by input pin, the mean energy of its edges that leave the output as it is,
    with the `when` of those side states."""
    cell: FlipFlop | Divider | Gate | Serialiser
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
    if isinstance(cell, Divider):
        return plan_divider(cell, corner, netlist, folder, step)
    if isinstance(cell, Gate):
        return plan_gate(cell, corner, netlist, folder, step)
    if isinstance(cell, Serialiser):
        return plan_serialiser(cell, corner, netlist, folder, step)
    ports = spice.subcircuit_ports(netlist, cell.name)
    jobs = [("leakage", None, leakage_job(cell, corner, netlist, ports, folder / "leakage"))]
    for slew in SLEWS:
        job, plan = arc_job(cell, corner, netlist, ports, slew, folder / f"arcs_{slew}", finer(step))
        jobs.append(("arcs", (slew, plan), job))
        job, plan = pin_job(cell, corner, netlist, ports, slew, folder / f"pins_{slew}", step)
        jobs.append(("pins", (slew, plan), job))
    vdd = corner.vdd
    for data_slew in CONSTRAINT_SLEWS:
        for clock_slew in CONSTRAINT_SLEWS:
            for level in (1, 0):
                for kind, make in (("setup", setup_search), ("hold", hold_search)):
                    search = make(vdd, ramp(data_slew), ramp(clock_slew), level)
                    title = f"{cell.name} {kind} of a {sense(level)} on D, D slew {data_slew} ns, CLK slew {clock_slew} ns"
                    where = folder / f"{kind}_{sense(level)}_{data_slew}_{clock_slew}"
                    job = constraint_job(cell, corner, netlist, ports, search, title, where, step)
                    jobs.append((kind, (sense(level), data_slew, clock_slew, search), job))
    for clock_slew in CONSTRAINT_SLEWS:
        for phase in ("high", "low"):
            for level in (1, 0):
                search = pulse_search(vdd, ramp(clock_slew), level, phase)
                title = f"{cell.name} {phase} pulse capturing {level}, CLK slew {clock_slew} ns"
                where = folder / f"pulse_{phase}_{level}_{clock_slew}"
                job = constraint_job(cell, corner, netlist, ports, search, title, where, step)
                jobs.append(("pulse", (phase, level, clock_slew, search), job))
    return jobs


def plan_divider(cell, corner, netlist, folder, step=TMAX):
    ports = spice.subcircuit_ports(netlist, cell.name)
    state_check(cell, netlist)
    jobs = [("leakage", None, divider_leakage_job(cell, corner, netlist, ports, folder / "leakage"))]
    for slew in SLEWS:
        job, plan = divider_arc_job(cell, corner, netlist, ports, slew, folder / f"arcs_{slew}", finer(step))
        jobs.append(("arcs", (slew, plan), job))
    for clock_slew in CONSTRAINT_SLEWS:
        for phase in ("high", "low"):
            search = toggle_search(corner.vdd, ramp(clock_slew), phase)
            title = f"{cell.name} {phase} pulse toggling from either state, CLK slew {clock_slew} ns"
            job = toggle_job(cell, corner, netlist, ports, search, title, folder / f"toggle_{phase}_{clock_slew}", step)
            jobs.append(("pulse", (phase, clock_slew, search), job))
    return jobs


def operating_plan(cell, corner, netlist, folder, leakage_values):
    """The job that finds the operating point of each leakage state, from the leakage transient's levels at rest.

    A gate has none, because its first job is already its operating point."""
    if isinstance(cell, Gate):
        return None
    ports = spice.subcircuit_ports(netlist, cell.name)
    if isinstance(cell, Divider):
        copies = divider_copies(cell)
    elif isinstance(cell, Serialiser):
        copies = serialiser_copies(cell)
    else:
        copies = leakage_copies(cell)
    return operating_job(cell.name, corner, netlist, ports, copies, leakage_values, folder / "operating")


def read_operating(cell, corner, values):
    """Liberty's leakage in pW by state, from the operating points."""
    dynamic = storage.kind(cell.name) == "dynamic"
    where = f"{cell.name} at {corner.name}"
    if isinstance(cell, Divider):
        copies, keys = divider_copies(cell), divider_states()
    else:
        copies, keys = leakage_copies(cell), states()
    powers = operating_powers(values, copies, corner.vdd, where, dynamic)
    return {state: power * 1e12 for state, power in zip(keys, powers)}


def standing_draw(cell, corner, values):
    """The mean over the states of the running cell's standing draw in W, which the energies leave out."""
    where = f"{cell.name} at {corner.name}"
    read = read_divider_leakage if isinstance(cell, Divider) else read_leakage
    standing = read(values, corner, where, storage.kind(cell.name) == "dynamic")
    return sum(standing.values()) / len(standing)


def collect(cell, corner, area, jobs, outputs, operating):
    if isinstance(cell, Divider):
        return collect_divider(cell, corner, area, jobs, outputs, operating)
    if isinstance(cell, Gate):
        return collect_gate(cell, corner, area, jobs, outputs)
    if isinstance(cell, Serialiser):
        return collect_serialiser(cell, corner, area, jobs, outputs, operating)
    result = Result(cell, corner, area)
    where = f"{cell.name} at {corner.name}"
    mean_leakage = standing_draw(cell, corner, outputs[0])
    result.leakage = read_operating(cell, corner, operating)
    arcs, pins = {}, {}
    bounds = {"setup": {}, "hold": {}, "pulse": {}}
    for (kind, info, job), values in zip(jobs[1:], outputs[1:]):
        if kind == "arcs":
            slew, plan = info
            arcs[slew] = read_arcs(values, plan, corner, mean_leakage, f"{where}, slew {slew} ns")
        elif kind == "pins":
            slew, plan = info
            pins[slew] = read_pins(values, plan, corner, mean_leakage, f"{where}, slew {slew} ns")
        else:
            *key, search = info
            found = spice.boundary(values, f"{job.folder}", search.floor)
            bounds[kind][tuple(key)] = found / NS

    clock_rise = {s: (pins[s][0]["clock_rise_q0"] + pins[s][0]["clock_rise_q1"]) / 2 for s in SLEWS}
    for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        result.tables[key] = [arcs[s][key] for s in SLEWS]
    # The output's energy is that of the clock edge less the clock pin's own,
    # which Liberty gives on CLK and a power tool adds to it.
    for edge in ("rise", "fall"):
        result.tables[f"energy_{edge}"] = [[e - clock_rise[s] for e in arcs[s][f"energy_{edge}"]] for s in SLEWS]
    result.clock_power = {
        "rise": [clock_rise[s] for s in SLEWS],
        "fall": [(pins[s][0]["clock_fall_q0"] + pins[s][0]["clock_fall_q1"]) / 2 for s in SLEWS],
    }
    result.data_power = {
        state: {edge: [pins[s][0][f"data_{edge}_clock{state}"] for s in SLEWS] for edge in ("rise", "fall")}
        for state in (0, 1)
    }
    result.capacitance = capacitances(cell, pins[CAPACITANCE_SLEW][1])
    for kind in ("setup", "hold"):
        setattr(result, kind, {
            edge: [[bounds[kind][(edge, d, c)] for c in CONSTRAINT_SLEWS] for d in CONSTRAINT_SLEWS]
            for edge in ("rise", "fall")
        })
    result.pulse = pulse_widths(bounds["pulse"])
    return result


def collect_divider(cell, corner, area, jobs, outputs, operating):
    result = Result(cell, corner, area)
    where = f"{cell.name} at {corner.name}"
    mean_leakage = standing_draw(cell, corner, outputs[0])
    result.leakage = read_operating(cell, corner, operating)
    arcs, pulse = {}, {}
    for (kind, info, job), values in zip(jobs[1:], outputs[1:]):
        if kind == "arcs":
            slew, plan = info
            arcs[slew] = read_divider_arcs(values, plan, cell, corner, mean_leakage, f"{where}, slew {slew} ns")
        else:
            phase, slew, search = info
            pulse[(phase, slew)] = spice.boundary(values, f"{job.folder}", search.floor) / NS

    # Every rising edge switches both outputs, so its whole energy goes on
    # them, half on each, and the clock's own rising entry is zero. The split
    # is exact where both outputs carry the same load.
    for pin in (cell.output, cell.complement):
        result.tables[pin] = {key: [arcs[s]["tables"][pin][key] for s in SLEWS]
                              for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    for edge in ("rise", "fall"):
        other = "fall" if edge == "rise" else "rise"
        result.tables[cell.output][f"energy_{edge}"] = [[e / 2 for e in arcs[s]["energy"][edge]] for s in SLEWS]
        result.tables[cell.complement][f"energy_{other}"] = [[e / 2 for e in arcs[s]["energy"][edge]] for s in SLEWS]
    result.clock_power = {"rise": [0.0] * len(SLEWS), "fall": [arcs[s]["clock_fall"] for s in SLEWS]}
    result.capacitance = divider_capacitance(cell, arcs[CAPACITANCE_SLEW]["charge"])
    result.pulse = {phase: [pulse[(phase, s)] for s in CONSTRAINT_SLEWS] for phase in ("high", "low")}
    return result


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
    """A flip-flop's state is (CLK, D, Q), a divider's (CLK, Q), a gate's its inputs in order and a
    serialiser's (CK, D0, D1, latch). A serialiser's latch shows on Y while CK is high, and follows D1
    while it is low."""
    if isinstance(cell, Gate):
        pins = cell.inputs
    elif isinstance(cell, Divider):
        pins = (cell.clock, cell.output)
    elif isinstance(cell, Serialiser):
        pins = (*cell.inputs, cell.output) if state[0] else cell.inputs
    else:
        pins = (cell.clock, cell.data, cell.output)
    return "&".join(("" if value else "!") + pin for pin, value in zip(pins, state))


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
    if isinstance(cell, Gate):
        write_gate(out, result)
        return
    if isinstance(cell, Serialiser):
        write_serialiser(out, result)
        return
    divider = isinstance(cell, Divider)
    out.open("ff", "IQ, IQN")
    out.attribute("clocked_on", cell.clock, quoted=True)
    out.attribute("next_state", "IQN" if divider else cell.data, quoted=True)
    out.close()

    write_clock(out, result)

    if divider:
        write_output(out, cell, cell.output, "IQ", result.tables[cell.output])
        write_output(out, cell, cell.complement, "IQN", result.tables[cell.complement])
        out.close()
        return

    out.open("pin", cell.data)
    out.attribute("direction", "input")
    write_capacitance(out, result.capacitance[cell.data])
    out.attribute("max_transition", liberty.number(SLEWS[-1]))
    for kind in ("setup", "hold"):
        out.open("timing")
        out.attribute("related_pin", cell.clock, quoted=True)
        out.attribute("timing_type", f"{kind}_rising")
        table = getattr(result, kind)
        out.table("rise_constraint", "constraint_3x3", table["rise"])
        out.table("fall_constraint", "constraint_3x3", table["fall"])
        out.close()
    for state in (0, 1):
        out.open("internal_power")
        out.attribute("when", ("" if state else "!") + cell.clock, quoted=True)
        out.table("rise_power", "energy_7", result.data_power[state]["rise"])
        out.table("fall_power", "energy_7", result.data_power[state]["fall"])
        out.close()
    out.close()

    write_output(out, cell, cell.output, "IQ", result.tables)
    out.close()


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


def write_gate(out, result):
    cell = result.cell
    for pin in cell.inputs:
        out.open("pin", pin)
        out.attribute("direction", "input")
        write_capacitance(out, result.capacitance[pin])
        out.attribute("max_transition", liberty.number(SLEWS[-1]))
        write_input_power(out, result.data_power.get(pin, []))
        out.close()

    out.open("pin", cell.output)
    out.attribute("direction", "output")
    out.attribute("function", cell.function, quoted=True)
    out.attribute("max_capacitance", liberty.number(LOADS[-1]))
    for arc in result.tables:
        write_delay(out, arc.pin, arc.tables, arc.sense, when=arc.when)
    for arc in result.tables:
        write_energy(out, arc.pin, arc.tables, arc.when)
    out.close()
    out.close()


def write_serialiser(out, result):
    cell = result.cell
    out.open("latch", "IQ, IQN")
    out.attribute("enable", f"!{cell.clock}", quoted=True)
    out.attribute("data_in", cell.second, quoted=True)
    out.close()

    write_clock(out, result)

    # D0 is checked against both clock edges: its setup before the edge that
    # selects it and its hold after the edge that deselects it
    constraints = {cell.first: (("setup_falling", "select_setup"), ("hold_rising", "select_hold")),
                   cell.second: (("setup_rising", "setup"), ("hold_rising", "hold"))}
    for pin in (cell.first, cell.second):
        out.open("pin", pin)
        out.attribute("direction", "input")
        write_capacitance(out, result.capacitance[pin])
        out.attribute("max_transition", liberty.number(SLEWS[-1]))
        for kind, key in constraints[pin]:
            out.open("timing")
            out.attribute("related_pin", cell.clock, quoted=True)
            out.attribute("timing_type", kind)
            out.table("rise_constraint", "constraint_3x3", result.constraints[key]["rise"])
            out.table("fall_constraint", "constraint_3x3", result.constraints[key]["fall"])
            out.close()
        write_input_power(out, result.data_power[pin])
        out.close()

    out.open("pin", cell.output)
    out.attribute("direction", "output")
    out.attribute("function", f"({cell.clock}&IQ) | (!{cell.clock}&{cell.first})", quoted=True)
    out.attribute("max_capacitance", liberty.number(LOADS[-1]))
    write_delay(out, cell.clock, result.tables["rising_edge"], "non_unate", "rising_edge")
    write_delay(out, cell.clock, result.tables["falling_edge"], "non_unate", "falling_edge")
    write_delay(out, cell.first, result.tables["selected"], "positive_unate", when=f"!{cell.clock}")
    write_energy(out, cell.clock, result.tables["clock_energy"])
    write_energy(out, cell.first, result.tables["selected"], f"!{cell.clock}")
    out.close()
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
