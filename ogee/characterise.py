import argparse
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from ogee import liberty, spice
from ogee.liberty import Writer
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


CELLS = {"dff_tgms_x1": FlipFlop("dff_tgms_x1")}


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

def states():
    return [(c, d, q) for c in (0, 1) for d in (0, 1) for q in (0, 1)]


def leakage_job(cell, corner, netlist, ports, folder):
    vdd = corner.vdd
    full = ramp(0.04)
    body, names = [], []
    for k, (c, d, q) in enumerate(states()):
        # capture q on a rising edge, then take the clock and data to the state
        clock = [(0.0, 0.0), (1e-9, 0.0), (1e-9 + full, vdd)]
        if c == 0:
            clock += [(3e-9, vdd), (3e-9 + full, 0.0)]
        data = [(0.0, q * vdd), (5e-9, q * vdd), (5e-9 + full, d * vdd)]
        nets = {cell.data: f"d{k}", cell.clock: f"c{k}", cell.output: f"q{k}", "VDD": f"vdd{k}", "VSS": "0"}
        body += [f"vc{k} c{k} 0 {spice.pwl(clock)}", f"vd{k} d{k} 0 {spice.pwl(data)}",
                 f"vdd{k} vdd{k} 0 {vdd:g}", instance(k, cell.name, ports, nets),
                 f".meas tran l{k} avg i(vdd{k}) from=20n to=30n", f".meas tran v{k} find v(q{k}) at=30n"]
        names += [f"l{k}", f"v{k}"]
    text = deck(f"{cell.name} leakage in every state", corner, netlist, body, ".tran 1p 30n 0 100p")
    return Job(text, folder, names)


def read_leakage(values, corner, where):
    """Leakage power in W by state (CLK, D, Q)."""
    found = {}
    for k, state in enumerate(states()):
        settled(values[f"v{k}"], state[2], corner.vdd, f"{where}, state {state}")
        power = -values[f"l{k}"] * corner.vdd
        if power <= 0:
            raise SpiceError(f"{where}: state {state} draws {power:.3g} W from the supply")
        found[state] = power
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


def constraint_job(cell, corner, netlist, ports, search, title, folder, step=TMAX):
    vdd = corner.vdd
    half = vdd / 2
    nets = {cell.data: "d", cell.clock: "clk", cell.output: "q", "VDD": "vdd", "VSS": "0"}
    body = [f"vclk clk 0 {spice.pwl(search.clock, search.high)}", f"vd d 0 {spice.pwl(search.data, search.high)}",
            f"vdd vdd 0 {vdd:g}", instance(0, cell.name, ports, nets), f"cload q 0 {CONSTRAINT_LOAD:g}p",
            ".save v(q)"]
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


# one cell at one corner

def capacitances(cell, charge):
    """Each input's rise and fall capacitance, the larger over the states measured."""
    return {
        cell.clock: {"rise": max(charge["clock_rise_q0"], charge["clock_rise_q1"]),
                     "fall": max(charge["clock_fall_q0"], charge["clock_fall_q1"])},
        cell.data: {"rise": max(charge["data_rise_clock0"], charge["data_rise_clock1"]),
                    "fall": max(charge["data_fall_clock0"], charge["data_fall_clock1"])},
    }


def pulse_widths(bounds):
    """The least high and low pulse at each clock slew that lets either data value through."""
    return {phase: [max(bounds[(phase, level, slew)] for level in (0, 1)) for slew in CONSTRAINT_SLEWS]
            for phase in ("high", "low")}


@dataclass
class Result:
    cell: FlipFlop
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


def plan_cell(cell, corner, netlist, folder, step=TMAX):
    """Every job of one cell at one corner, with what each one's reader needs."""
    ports = spice.subcircuit_ports(netlist, cell.name)
    jobs = [("leakage", None, leakage_job(cell, corner, netlist, ports, folder / "leakage"))]
    for slew in SLEWS:
        job, plan = arc_job(cell, corner, netlist, ports, slew, folder / f"arcs_{slew}", step)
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


def collect(cell, corner, area, jobs, outputs):
    result = Result(cell, corner, area)
    where = f"{cell.name} at {corner.name}"
    leakage = read_leakage(outputs[0], corner, where)
    mean_leakage = sum(leakage.values()) / len(leakage)
    result.leakage = {state: power * 1e12 for state, power in leakage.items()}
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
    clock, data, output = state
    return "&".join(("" if value else "!") + pin for pin, value in
                    ((cell.clock, clock), (cell.data, data), (cell.output, output)))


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
    out.open("ff", "IQ, IQN")
    out.attribute("clocked_on", cell.clock, quoted=True)
    out.attribute("next_state", cell.data, quoted=True)
    out.close()

    out.open("pin", cell.clock)
    out.attribute("direction", "input")
    out.attribute("clock", "true")
    write_capacitance(out, result.capacitance[cell.clock])
    out.attribute("max_transition", liberty.number(SLEWS[-1]))
    out.open("timing")
    out.attribute("related_pin", cell.clock, quoted=True)
    out.attribute("timing_type", "min_pulse_width")
    out.table("rise_constraint", "pulse_3", result.pulse["high"])
    out.table("fall_constraint", "pulse_3", result.pulse["low"])
    out.close()
    out.open("internal_power")
    out.table("rise_power", "energy_7", result.clock_power["rise"])
    out.table("fall_power", "energy_7", result.clock_power["fall"])
    out.close()
    out.close()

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

    out.open("pin", cell.output)
    out.attribute("direction", "output")
    out.attribute("function", "IQ", quoted=True)
    out.attribute("max_capacitance", liberty.number(LOADS[-1]))
    out.open("timing")
    out.attribute("related_pin", cell.clock, quoted=True)
    out.attribute("timing_type", "rising_edge")
    out.attribute("timing_sense", "non_unate")
    for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        out.table(key, "delay_7x7", result.tables[key])
    out.close()
    out.open("internal_power")
    out.attribute("related_pin", cell.clock, quoted=True)
    out.table("rise_power", "energy_7x7", result.tables["energy_rise"])
    out.table("fall_power", "energy_7x7", result.tables["energy_fall"])
    out.close()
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
    results, at = {}, 0
    for cell, corner, jobs in plans:
        cell_area = area(root / "build" / "lef" / f"{cell.name}.lef", cell.name)
        results.setdefault(corner.name, []).append(collect(cell, corner, cell_area, jobs, outputs[at:at + len(jobs)]))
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
    except SpiceError as error:
        raise SystemExit(f"ogee.characterise: {error}")
    for path in written:
        print(f"wrote {path}")
    print(f"characterisation took {time.monotonic() - began:.0f} s on {spice.workers()} workers")


if __name__ == "__main__":
    main()
