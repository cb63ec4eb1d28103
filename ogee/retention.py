import argparse
import math
import os
import re
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

from ogee import kit, spice, study
from ogee.spice import Job, SpiceError
from ogee.study import StudyError

CELLS = ("dff_tspc_x1", "div2")

# The storage nodes of the TSPC core, and the output of the stage that each
# one drives, which sets its trip point. qn drives the output inverter in
# dff_tspc_x1 and the first buffer in div2.
NEXT_STAGE = {
    "dff_tspc_x1": {"x": "y", "y": "qn", "qn": "Q"},
    "div2": {"x": "y", "y": "qn", "qn": "q1"},
}

# the bench's net on each port of the cells
NETS = {"D": "d", "CLK": "clk", "Q": "q", "QB": "qb", "VDD": "vdd", "VSS": "0"}

# The bound of the retention transients: a case that keeps Q for this long
# after the edge that begins the held phase is reported as holding beyond it.
LENGTH = 1e-3
# Every time step of the held phase stays within this share of the time since
# it began, from GROWTH_START on. A fixed largest step of 1 ms / 20000 made
# dff_tspc_x1's high_d1_flip 6 % short at typical 125 C and kept div2's
# high_state0 for 27 us where finer steps lose it after 1.66 us.
GROWTH = 0.01
GROWTH_START = 10e-9

# clock and data edges of the retention transients
RAMP = 50e-12
RISE = 1e-9
FALL = 2e-9
# D moves to the other value this long after the capturing edge begins, as in
# the stopped-clock bench, and before the low phase's falling edge. Q must sit
# within SETTLED of its captured rail SETTLE after the held phase begins, so a
# flip inside the hold time fails the case.
FLIP = 0.5e-9
SETTLE = 1e-9
SETTLED = 0.1

# Net current of a node from a DC sweep in steps of this size, and its
# capacitance from a ramp of the forcing source over the whole supply in this
# time, sampled every CAPACITANCE_STEP. On the schematic at typical 125 C the
# ramp's charging current is 44 times the node's largest leakage up to its trip
# point or more; the leakage is taken off point by point.
SWEEP_STEP = 5e-3
RAMP_TIME = 20e-9
RAMP_START = 1e-9
CAPACITANCE_STEP = 20e-12
# the first and last hundredth of the ramp carry its corners and are not read
RAMP_EDGE = 0.01

# the transient and the integral must agree within this factor on the node that sets the figure
FACTOR = 2.0
# the confirming transient runs at this multiple of the lowest rate
MARGIN = 1.25
CONFIRM_CYCLES = 4

US = 1e-6


class RetentionError(RuntimeError):
    pass


@dataclass(frozen=True)
class Setting:
    """The model lines of a run, its supply and the temperature of every deck."""
    name: str
    models: str
    vdd: float
    temp: float


def corner_setting(corner, temp=None):
    """A run from a limits file's corner, with its own models, perhaps at another temperature."""
    corner = corner if temp is None else replace(corner, temp=float(temp))
    return Setting(f"{corner.name} at {corner.temp:g} C", spice.header(corner), corner.vdd, corner.temp)


def signoff_setting(environ):
    """The run that `signoff` asks of a bench command, and the netlist and folder that it gives."""
    corner, header, netlist, folder = study.signoff_corner(environ)
    setting = Setting(f"{corner.name} at {corner.temp:g} C", f".include {header}\n", corner.vdd, corner.temp)
    return setting, netlist, folder


@dataclass(frozen=True)
class Case:
    """The clock held in one phase after an edge, with Q holding `data`."""
    cell: str
    phase: str
    data: int
    flip: bool

    @property
    def name(self):
        if self.cell == "div2":
            return f"{self.phase}_state{self.data}"
        return f"{self.phase}_d{self.data}" + ("_flip" if self.flip else "")

    @property
    def later(self):
        """D of the TSPC core in the held phase."""
        # div2's D is its own qn, which is the other state once the edge has passed
        if self.cell == "div2" or self.flip:
            return 1 - self.data
        return self.data

    def floating(self):
        """The storage nodes that float in the held phase, and the level that each holds."""
        if self.phase == "low":
            return {"qn": 1 - self.data}
        nodes = {}
        # x = not D was captured; D high drives it low through N1
        if self.later == 0:
            nodes["x"] = 1 - self.data
        # y floats wherever x is low, so that N2 is off
        if self.data == 1 or self.later == 1:
            nodes["y"] = self.data
        return nodes


def cases(cell, names=None):
    """Both clock phases and both data values; dff_tspc_x1 with D flipped just after the hold time and without.
    Only the named cases where names are given."""
    if cell not in NEXT_STAGE:
        raise RetentionError(f"{cell} is not a dynamic cell that this bench knows; it knows {', '.join(CELLS)}")
    flips = (True,) if cell == "div2" else (True, False)
    found = [Case(cell, phase, data, flip) for phase in ("high", "low") for data in (1, 0) for flip in flips]
    if names is None:
        return found
    unknown = [name for name in names if name not in [case.name for case in found]]
    if unknown or not names:
        raise RetentionError(f"{cell} has no case {', '.join(unknown) or 'named'}; "
                             f"its cases are {', '.join(case.name for case in found)}")
    return [case for case in found if case.name in names]


# netlists

def subcircuit(netlist, cell):
    """The lines of a subcircuit in a SPICE file, continuation lines joined."""
    path = Path(netlist)
    if not path.is_file():
        raise RetentionError(f"netlist {path} does not exist")
    lines = re.sub(r"\n\+", " ", path.read_text()).splitlines()
    for k, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            for end in range(k + 1, len(lines)):
                first = lines[end].split()[:1]
                if first and first[0].lower() == ".ends":
                    return lines[k:end + 1]
                if first and first[0].lower() == ".subckt":
                    break
            raise RetentionError(f"{path}: subcircuit {cell} has no .ends of its own")
    raise RetentionError(f"{path} holds no subcircuit {cell}")


def probe_copy(netlist, cell, nets):
    """A copy of the cell named CELL_probe with the given internal nets added as ports, so that a deck can force them."""
    lines = subcircuit(netlist, cell)
    body = [line for line in lines[1:-1] if line.strip() and not line.lstrip().startswith("*")]
    found = {word.lower() for line in body for word in line.split()[1:]}
    missing = [net for net in nets if net.lower() not in found]
    if missing:
        raise RetentionError(f"{netlist}: {cell} has no net {', '.join(missing)}")
    head = lines[0].split()
    return "\n".join([" ".join([head[0], f"{cell}_probe", *head[2:], *nets]), *body, ".ends"])


def connections(netlist, cell):
    ports = spice.subcircuit_ports(netlist, cell)
    unknown = [port for port in ports if port.upper() not in NETS]
    if unknown:
        raise RetentionError(f"{netlist}: the retention bench has no place for port {', '.join(unknown)} of {cell}")
    return ports, [NETS[port.upper()] for port in ports]


def probe(ports, net):
    """The vector of a net of the cell: the bench's net on a port, else the net inside the instance."""
    for port in ports:
        if port.lower() == net.lower():
            return f"v({NETS[port.upper()]})"
    return f"v(xcell.{net})"


def deck(title, setting, netlist, body):
    # The temperature comes last, after the models, so that it is the one that every analysis runs at.
    return "\n".join([f"* {title}", setting.models.rstrip(), f".temp {setting.temp:g}",
                      f".include {Path(netlist).resolve()}", *body, ".end"]) + "\n"


def ran_at(folder, temp):
    """Refuses a run whose analyses were not all at the given temperature."""
    path = Path(folder) / "run.out"
    found = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", path.read_text())}
    if not found or any(abs(value - temp) > 0.01 for value in found):
        shown = ", ".join(f"{value:g}" for value in sorted(found)) or "no analysis"
        raise RetentionError(f"{path}: ran at {shown} C, not {temp:g} C")


# transients

def start(case):
    """The 50 % point of the clock edge that begins the held phase."""
    return (RISE if case.phase == "high" else FALL) + RAMP / 2


def clock_points(case, vdd):
    points = [(0.0, 0.0), (RISE, 0.0), (RISE + RAMP, vdd)]
    if case.phase == "low":
        points += [(FALL, vdd), (FALL + RAMP, 0.0)]
    return points


def sources(case, vdd, clock):
    """Supply, clock and D, and div2's state before the edge."""
    lines = [f"vsupply vdd 0 {vdd:g}", f"vclk clk 0 {clock}"]
    if case.cell == "div2":
        # the edge passes qn's level to Q
        lines.append(f".ic v(xcell.qn)={case.data * vdd:g}")
    else:
        points = [(0.0, case.data * vdd), (RISE + FLIP, case.data * vdd), (RISE + FLIP + RAMP, case.later * vdd)]
        lines.append(f"vd d 0 {spice.pwl(points)}")
    return lines


def ticks(begin, length):
    """Times from begin + GROWTH_START to begin + length, each GROWTH further from begin than the one before."""
    times, elapsed = [], GROWTH_START
    while elapsed < length:
        times.append(begin + elapsed)
        elapsed *= 1 + GROWTH
    return times + [begin + length]


def transient_job(setting, case, netlist, folder, length=LENGTH):
    """Q of one case over the held phase: its level once settled and at the end, and when it crossed half the supply."""
    vdd = setting.vdd
    half = vdd / 2
    ports, nets = connections(netlist, case.cell)
    begin = start(case)
    stop = begin + length
    sense = "fall" if case.data else "rise"
    body = sources(case, vdd, spice.pwl(clock_points(case, vdd)))
    # ngspice takes a time point at every corner of a PWL source, so this source of no voltage, with its corners
    # at ticks(), holds each step to GROWTH of the time since the held phase began
    body.append(f"vtick tick 0 {spice.pwl([(0.0, 0.0)] + [(time, 0.0) for time in ticks(begin, length)])}")
    body += [f"xcell {' '.join(nets)} {case.cell}", ".save v(q) v(clk)",
             f".tran 1n {stop + SETTLE:.9g} 0 {length / 100:.6g}", ".control", "run",
             f"meas tran ogee_settled find v(q) at={begin + SETTLE:.9g}",
             f"meas tran ogee_end find v(q) at={stop:.9g}",
             f"meas tran ogee_lost when v(q)={half:.6g} {sense}=1 td={begin + SETTLE:.9g}",
             ".endc"]
    text = deck(f"{case.cell} {case.name} held for {length / US:g} us at {setting.name}", setting, netlist, body)
    return Job(text, Path(folder), ["ogee_settled", "ogee_end"], may_fail=("ogee_lost",))


def transient_retention(case, values, text, vdd, where):
    """Seconds from the start of the held phase to Q crossing half the supply, or None where Q held throughout."""
    rail = case.data * vdd
    if abs(values["ogee_settled"] - rail) > SETTLED * vdd:
        raise RetentionError(f"{where}: Q is at {values['ogee_settled']:.3f} V once the held phase has begun, "
                             f"not at {rail:g} V; the case did not capture its value")
    lost = (values["ogee_end"] < vdd / 2) if case.data else (values["ogee_end"] > vdd / 2)
    crossed = spice.parse(text, ["ogee_lost"], where)["ogee_lost"] if re.search(r"(?m)^ogee_lost\s*=", text) else None
    if lost and crossed is None:
        raise RetentionError(f"{where}: Q ends on the wrong side of half the supply, but no crossing was measured")
    if not lost and crossed is not None:
        raise RetentionError(f"{where}: Q crossed half the supply at {crossed:.4g} s and came back")
    return crossed - start(case) if lost else None


# the integral of C dV / I_net(V)
#
# The trip point of a floating node is the node voltage at which the output of
# the stage that it drives crosses half the supply, going from the stored
# level, in the node's own DC sweep. In that sweep the clock and D are at their
# levels of the held phase, the case's other floating nodes are held at
# theirs, and the rest of the cell is solved by DC.
#
# Where that output floats too, as y does while x floats low with the clock
# high, it is held at its level instead, and the node trips where the charge
# drawn from the output, over the time that the node takes to leak there,
# reaches the output's charge between its stored level and its own trip
# point. Left to the DC solution, y turns over where N2's leakage meets P3's,
# with x at 65 mV, and the integral on x came out a fifth to a sixth of the
# transient at 125 C on the schematic.

@dataclass(frozen=True)
class Sweep:
    """A node forced from its stored level towards the other rail: the net current that the cell gives into it at
    each step, and either the next stage's output or the current drawn from that output where it floats too."""
    volts: tuple
    currents: tuple
    outputs: tuple


def read_table(path, columns):
    """Rows of numbers that ngspice's wrdata wrote, under a line of vector names."""
    path = Path(path)
    if not path.is_file():
        raise RetentionError(f"{path} was not written")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise RetentionError(f"{path} is empty")
    names = lines[0].split()
    if len(names) != columns:
        raise RetentionError(f"{path}: {len(names)} columns named, not {columns}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            row = tuple(float(word) for word in words)
        except ValueError:
            raise RetentionError(f"{path}, line {number}: {line.strip()!r} is not a row of numbers") from None
        if len(row) != columns or not all(math.isfinite(value) for value in row):
            raise RetentionError(f"{path}, line {number}: {line.strip()!r} is not {columns} finite numbers")
        rows.append(row)
    if len(rows) < 3:
        raise RetentionError(f"{path} holds {len(rows)} rows")
    return rows


def read_sweep(path, start, stop):
    """The DC sweep of a node, which must run in steps from start to stop."""
    rows = read_table(path, 4)
    volts = [row[1] for row in rows]
    if abs(volts[0] - start) > SWEEP_STEP / 10 or abs(volts[-1] - stop) > SWEEP_STEP / 10:
        raise RetentionError(f"{path}: the sweep runs from {volts[0]:g} to {volts[-1]:g} V, not {start:g} to {stop:g} V")
    direction = 1 if stop > start else -1
    if any(direction * (b - a) <= 0 for a, b in zip(volts, volts[1:])):
        raise RetentionError(f"{path}: the forced node does not move steadily from {start:g} to {stop:g} V")
    return Sweep(tuple(volts), tuple(row[2] for row in rows), tuple(row[3] for row in rows))


def trip_point(volts, outputs, half):
    """The node voltage at which the next stage's output first crosses half the supply, going from volts[0];
    None where it never does, so that the node holds whatever level it reaches."""
    if outputs[0] == half:
        raise RetentionError("the next stage's output sits at half the supply with the node at its stored level")
    high = outputs[0] > half
    for k in range(1, len(outputs)):
        if (outputs[k] > half) != high:
            share = (half - outputs[k - 1]) / (outputs[k] - outputs[k - 1])
            return volts[k - 1] + share * (volts[k] - volts[k - 1])
    return None


def interpolate(xs, ys, x):
    """ys at x by straight lines between the points, which must rise in xs; held flat outside them."""
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    low, high = 0, len(xs) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if xs[middle] <= x:
            low = middle
        else:
            high = middle
    share = (x - xs[low]) / (xs[high] - xs[low])
    return ys[low] + share * (ys[high] - ys[low])


def capacitance(sweep, ramp, slope):
    """C at each step of the sweep from a ramp of the forcing source: C(V) = (I_ramp - I_dc) / (dV/dt), with both
    currents those that the source gives into the node and I_dc from the sweep at the same voltage.

    ramp: (volts, current of the source) through the ramp's middle, where dV/dt is slope."""
    order = sorted(range(len(sweep.volts)), key=lambda k: sweep.volts[k])
    dc_volts = [sweep.volts[k] for k in order]
    dc_currents = [sweep.currents[k] for k in order]
    points = []
    for volts, current in ramp:
        # ngspice's current of the forcing source is the cell's net current into the node
        charging = -current + interpolate(dc_volts, dc_currents, volts)
        points.append((volts, charging / slope))
    points.sort()
    if len(points) < 3 or any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise RetentionError("the ramp's voltage does not move steadily")
    # Past the trip point the DC sweep may differ from the ramp, where the cell feeds back on itself (div2),
    # so the capacitance is checked only where the integrals read it.
    return tuple(interpolate([p[0] for p in points], [p[1] for p in points], volts) for volts in sweep.volts)


@dataclass(frozen=True)
class Integral:
    """Retention of one node by the integral: seconds to its trip point, or, where it holds, the voltage at
    which its net current turns back (None where the next stage never turns over)."""
    seconds: float = None
    turns: float = None

    @property
    def holds(self):
        return self.seconds is None


class Rates:
    """dV/dt of a node at each step, counted positive towards the given voltage. Read in order, each one
    refuses a capacitance that is not above 0."""

    def __init__(self, volts, currents, capacitances, towards):
        if len(volts) < 2 or not len(volts) == len(currents) == len(capacitances):
            raise RetentionError("an integral needs two points or more, with a current and a capacitance for each")
        self.volts, self.currents, self.capacitances = volts, currents, capacitances
        self.direction = 1 if towards > volts[0] else -1

    def __getitem__(self, k):
        if not self.capacitances[k] > 0:
            raise RetentionError(f"the node's capacitance at {self.volts[k]:g} V comes out at "
                                 f"{self.capacitances[k]:.3g} F; the ramp does not outrun the leakage")
        return self.direction * self.currents[k] / self.capacitances[k]


def integral(volts, currents, capacitances, trip):
    """The time for a floating node to leak from volts[0] to the trip point, the integral of C dV / I_net(V).

    volts run in steps from the stored level past the trip point; currents are the net current that the cell
    gives into the node at each, and capacitances its capacitance. A node whose net current does not push it
    towards the trip point at some step short of it holds."""
    speeds = Rates(volts, currents, capacitances, trip)
    if (trip - volts[0]) * (volts[-1] - trip) < 0:
        raise RetentionError(f"the sweep ends at {volts[-1]:g} V, short of the trip point at {trip:g} V")
    seconds = 0.0
    for k in range(len(volts) - 1):
        if speeds[k] <= 0:
            return Integral(turns=volts[k])
        span = abs(volts[k + 1] - volts[k])
        reach = abs(trip - volts[k])
        if reach <= span:
            last = speeds[k] + (speeds[k + 1] - speeds[k]) * reach / span
            if last <= 0:
                return Integral(turns=trip)
            return Integral(seconds=seconds + reach * (1 / speeds[k] + 1 / last) / 2)
        if speeds[k + 1] <= 0:
            return Integral(turns=volts[k + 1])
        seconds += span * (1 / speeds[k] + 1 / speeds[k + 1]) / 2
    raise RetentionError("the integral did not reach the trip point")


def margin(volts, capacitances, trip):
    """The charge that a node gives between its stored level, volts[0], and its trip point."""
    charge = 0.0
    for k in range(len(volts) - 1):
        span = abs(volts[k + 1] - volts[k])
        reach = abs(trip - volts[k])
        if reach <= span:
            end = capacitances[k] + (capacitances[k + 1] - capacitances[k]) * reach / span
            return charge + reach * (capacitances[k] + end) / 2
        charge += span * (capacitances[k] + capacitances[k + 1]) / 2
    raise RetentionError(f"the sweep ends at {volts[-1]:g} V, short of the trip point at {trip:g} V")


def charge_trip(volts, currents, capacitances, drawn, charge):
    """The trip point of a node whose next stage's output floats too: the node voltage at which the charge drawn
    from that output, over the time the node takes to leak there, reaches the output's own margin.

    drawn: the current that the cell draws from the output, held at its stored level, at each step of the node.
    None where the node's net current turns, or it reaches the far rail, first."""
    if not charge > 0:
        raise RetentionError(f"the next stage's output has a margin of {charge:.3g} C")
    speeds = Rates(volts, currents, capacitances, volts[-1])
    taken = 0.0
    for k in range(len(volts) - 1):
        if speeds[k] <= 0 or speeds[k + 1] <= 0:
            return None
        span = abs(volts[k + 1] - volts[k])
        step = span * (drawn[k] / speeds[k] + drawn[k + 1] / speeds[k + 1]) / 2
        if taken + step >= charge and step > 0:
            return volts[k] + (volts[k + 1] - volts[k]) * (charge - taken) / step
        taken += step
    return None


def node_job(setting, case, node, netlist, folder):
    """A DC sweep of one floating node's net current, then a ramp for its capacitance, with the other floating
    nodes of the case held at their levels. The sweep also writes the next stage's output, or, where that
    output floats too and so is held, the current drawn from it."""
    vdd = setting.vdd
    floating = case.floating()
    following = NEXT_STAGE[case.cell][node]
    held = {other: level for other, level in floating.items() if other != node}
    ports, nets = connections(netlist, case.cell)
    copy = probe_copy(netlist, case.cell, [node, *held])
    begin, end = floating[node] * vdd, (1 - floating[node]) * vdd
    step = SWEEP_STEP if end > begin else -SWEEP_STEP
    ramp = [(0.0, begin), (RAMP_START, begin), (RAMP_START + RAMP_TIME, end)]
    clock = vdd if case.phase == "high" else 0.0
    body = [copy, f"vsupply vdd 0 {vdd:g}", f"vclk clk 0 {clock:g}"]
    if "D" in [port.upper() for port in ports]:
        body.append(f"vd d 0 {case.later * vdd:g}")
    body.append(f"vforce force 0 dc {begin:g} {spice.pwl(ramp)}")
    body += [f"vhold_{other} hold_{other} 0 {level * vdd:g}" for other, level in held.items()]
    output = f"i(vhold_{following})" if following in held else probe(ports, following)
    body += [f"xcell {' '.join([*nets, 'force', *(f'hold_{other}' for other in held)])} {case.cell}_probe",
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"dc vforce {begin:g} {end:g} {step:g}",
             f"wrdata sweep.txt v(force) i(vforce) {output}",
             f"tran {CAPACITANCE_STEP:.6g} {RAMP_START + RAMP_TIME:.9g} 0 {CAPACITANCE_STEP:.6g}",
             "linearize v(force) i(vforce)", "wrdata ramp.txt v(force) i(vforce)",
             'echo "ogee_written = 1"', ".endc"]
    title = f"{case.cell} {case.name}: net current and capacitance of {node} at {setting.name}"
    return Job(deck(title, setting, netlist, body), Path(folder), ["ogee_written"])


@dataclass(frozen=True)
class Node:
    name: str
    stored: float
    trip: float
    integral: Integral
    # charge between the stored level and the trip point, which a node that drives this one must draw
    charge: float


def read_node(case, node, folder, vdd, following=None):
    """One node's retention by the integral. following: the Node of the next stage's output where it floats too."""
    level = case.floating()[node]
    begin, end = level * vdd, (1 - level) * vdd
    sweep = read_sweep(Path(folder) / "sweep.txt", begin, end)
    rows = read_table(Path(folder) / "ramp.txt", 3)
    first, last = RAMP_START + RAMP_EDGE * RAMP_TIME, RAMP_START + (1 - RAMP_EDGE) * RAMP_TIME
    ramp = [(row[1], row[2]) for row in rows if first <= row[0] <= last]
    capacitances = capacitance(sweep, ramp, (end - begin) / RAMP_TIME)
    if following is None:
        trip = trip_point(sweep.volts, sweep.outputs, vdd / 2)
        if trip is None:
            return Node(node, begin, math.nan, Integral(turns=None), math.nan)
    else:
        # the held output's source takes in what the cell draws from the output
        drawn = [(1 if following.stored > following.trip else -1) * -current for current in sweep.outputs]
        trip = charge_trip(sweep.volts, sweep.currents, capacitances, drawn, following.charge)
        if trip is None:
            turns = next((volts for volts, current in zip(sweep.volts, sweep.currents)
                          if (end - begin) * current <= 0), None)
            return Node(node, begin, math.nan, Integral(turns=turns), math.nan)
    found = integral(sweep.volts, sweep.currents, capacitances, trip)
    return Node(node, begin, trip, found, margin(sweep.volts, capacitances, trip))


# cases and figures

@dataclass(frozen=True)
class Result:
    """One case: the transient's retention (None where Q held throughout) and each floating node's integral."""
    case: Case
    transient: float
    nodes: tuple
    length: float

    @property
    def shortest_node(self):
        """The node with the shortest integral, or None where every node holds."""
        losing = [node for node in self.nodes if not node.integral.holds]
        return min(losing, key=lambda node: node.integral.seconds) if losing else None


def reading_order(case):
    """The floating nodes of a case, each after the node that it drives where that floats too."""
    floating = case.floating()
    return sorted(floating, key=lambda node: NEXT_STAGE[case.cell][node] in floating)


def judged(job, case, values, setting):
    """A transient's retention, from a run at the setting's temperature."""
    ran_at(job.folder, setting.temp)
    text = (job.folder / "run.out").read_text()
    return transient_retention(case, values, text, setting.vdd, job.folder / "run.out")


def measure(setting, cell, netlist, folder, length=LENGTH, count=None, names=None):
    """Every case of a cell, or the named ones, by transient and by the integral on each floating node.

    length: the bound of the transients, beyond which a case that keeps Q is reported as holding."""
    folder = Path(folder)
    chosen = cases(cell, names)
    jobs = {}
    for case in chosen:
        jobs[case, None] = transient_job(setting, case, netlist, folder / case.name / "transient", length)
        for node in reading_order(case):
            jobs[case, node] = node_job(setting, case, node, netlist, folder / case.name / node)
    outputs = dict(zip(jobs, spice.run_all(jobs.values(), count=count)))
    results = []
    for case in chosen:
        transient = judged(jobs[case, None], case, outputs[case, None], setting)
        found = {}
        for node in reading_order(case):
            job = jobs[case, node]
            ran_at(job.folder, setting.temp)
            try:
                found[node] = read_node(case, node, job.folder, setting.vdd, found.get(NEXT_STAGE[cell][node]))
            except RetentionError as error:
                raise RetentionError(f"{job.folder}: {error}") from None
        results.append(Result(case, transient, tuple(found.values()), length))
    return results


def shortest(results):
    """The result whose transient lost Q soonest, or None where every case held throughout."""
    losing = [result for result in results if result.transient is not None]
    return min(losing, key=lambda result: result.transient) if losing else None


def agreement(transient, integral, factor=FACTOR):
    """The transient's retention over the integral's, which must lie within the factor either way."""
    if not (transient > 0 and integral > 0):
        raise RetentionError(f"retention of {transient:.4g} s by transient and {integral:.4g} s by the integral; "
                             f"both must be above 0")
    ratio = transient / integral
    if not 1 / factor <= ratio <= factor:
        raise RetentionError(f"the transient gives {transient / US:.4g} us and the integral {integral / US:.4g} us, "
                             f"a ratio of {ratio:.3g}, outside a factor of {factor:g}")
    return ratio


@dataclass(frozen=True)
class Figure:
    """The lowest clock rate of a cell from the case that lost Q soonest, the node with the shortest integral in
    that case (None where every node holds), and the transient over that node's integral."""
    result: Result
    node: Node
    ratio: float

    @property
    def rate(self):
        return 1 / (2 * self.result.transient)


def figure(results):
    """The lowest 50 % duty clock rate from the shortest retention of the cases."""
    worst = shortest(results)
    if worst is None:
        length = max(result.length for result in results)
        raise RetentionError(f"no case lost Q within {length / US:g} us, so there is no shortest retention "
                             f"to give a rate; run longer transients")
    node = worst.shortest_node
    return Figure(worst, node, math.nan if node is None else worst.transient / node.integral.seconds)


def check(found):
    """Refuses a figure whose transient and integral do not agree within the factor."""
    case = f"{found.result.case.cell} {found.result.case.name}"
    if found.node is None:
        raise RetentionError(f"{case} lost Q after {found.result.transient / US:.4g} us by transient, "
                             f"but every floating node holds by the integral")
    try:
        agreement(found.result.transient, found.node.integral.seconds)
    except RetentionError as error:
        raise RetentionError(f"{case}, node {found.node.name}: {error}") from None


# the confirming transient

def confirm_job(setting, cell, netlist, rate, folder, cycles=CONFIRM_CYCLES):
    """A 50 % duty clock at the rate, with dff_tspc_x1's D moved to the other value just after the hold time in
    every cycle; Q is read just before every clock edge."""
    vdd = setting.vdd
    period = 1 / rate
    ports, nets = connections(netlist, cell)
    first = RISE
    clock = [(0.0, 0.0)]
    for k in range(cycles):
        rise = first + k * period
        clock += [(rise, 0.0), (rise + RAMP, vdd), (rise + period / 2, vdd), (rise + period / 2 + RAMP, 0.0)]
    stop = first + cycles * period
    body = [f"vsupply vdd 0 {vdd:g}", f"vclk clk 0 {spice.pwl(clock)}"]
    bits = expected_bits(cell, cycles)
    if cell == "div2":
        body.append(f".ic v(xcell.qn)={vdd:g}")
    else:
        data = [(0.0, bits[0] * vdd)]
        for k in range(cycles):
            change = first + k * period + FLIP
            following = bits[k + 1] if k + 1 < cycles else 1 - bits[k]
            data += [(change, bits[k] * vdd), (change + RAMP, following * vdd)]
        body.append(f"vd d 0 {spice.pwl(data)}")
    # each step within GROWTH of the time since the last clock edge, as in the retention transients
    edges = [first + k * period + half + RAMP / 2 for k in range(cycles) for half in (0, period / 2)]
    times = [time for edge in edges for time in ticks(edge, period / 2 - RAMP)]
    body.append(f"vtick tick 0 {spice.pwl([(0.0, 0.0)] + [(time, 0.0) for time in times])}")
    names = []
    body += [f"xcell {' '.join(nets)} {cell}", ".save v(q) v(clk)",
             f".tran 1n {stop:.9g} 0 {period / 200:.6g}"]
    for k in range(cycles):
        rise = first + k * period
        for phase, edge in (("high", rise + period / 2), ("low", rise + period)):
            names.append(f"ogee_q{k}_{phase}")
            body.append(f".meas tran {names[-1]} find v(q) at={edge - RAMP:.9g}")
    title = f"{cell} clocked at {rate / 1e6:.4g} MHz at {setting.name}"
    return Job(deck(title, setting, netlist, body), Path(folder), names), bits


def expected_bits(cell, cycles):
    """Q after each rising edge: div2 starts in state 0 and divides; dff_tspc_x1 captures 1 and 0 in turn."""
    return [(k + 1) % 2 if cell == "div2" else 1 - k % 2 for k in range(cycles)]


def lost_bits(values, bits, vdd):
    """The reads of Q, before each falling and rising edge, that are on the wrong side of half the supply."""
    wrong = []
    for k, bit in enumerate(bits):
        for phase in ("high", "low"):
            level = values[f"ogee_q{k}_{phase}"]
            if (level > vdd / 2) != bool(bit):
                wrong.append(f"cycle {k} {phase}: Q at {level:.3f} V, not {bit}")
    return wrong


def confirm(setting, cell, netlist, rate, folder):
    job, bits = confirm_job(setting, cell, netlist, rate, folder)
    values = spice.run(job)
    ran_at(job.folder, setting.temp)
    wrong = lost_bits(values, bits, setting.vdd)
    if wrong:
        raise RetentionError(f"{cell} clocked at {rate / 1e6:.4g} MHz loses data: {'; '.join(wrong)}; "
                             f"see {job.folder / 'run.out'}")


# reports

def summary(cell, results):
    """The cell's figure, and the figure without the flip, as (name, value) lines and text lines."""
    found = figure(results)
    lines = [(f"{cell}_min_clock_mhz", found.rate / 1e6), (f"{cell}_retention_us", found.result.transient / US)]
    if found.node is not None:
        lines.append((f"{cell}_transient_over_integral", found.ratio))
    node = "none loses by the integral" if found.node is None else f"node {found.node.name}"
    words = [f"{cell} shortest retention: case {found.result.case.name}, {node}"]
    if cell != "div2":
        plain = shortest([result for result in results if not result.case.flip])
        if plain is None:
            words.append(f"{cell} without the flip: every case holds beyond {results[0].length / US:g} us")
        else:
            lines += [(f"{cell}_min_clock_no_flip_mhz", 1 / (2 * plain.transient) / 1e6),
                      (f"{cell}_retention_no_flip_us", plain.transient / US)]
            words.append(f"{cell} shortest retention without the flip: case {plain.case.name}")
    return found, lines, words


def details(cell, results):
    """Every case and node as text."""
    words = []
    for result in results:
        name = f"{cell} {result.case.name}"
        if result.transient is None:
            words.append(f"{name}: Q holds beyond {result.length / US:g} us by transient")
        else:
            words.append(f"{name}: Q lost after {result.transient / US:.4g} us by transient")
        for node in result.nodes:
            told = f"{name} node {node.name} from {node.stored:g} V"
            if not math.isnan(node.trip):
                told += f", trip point {node.trip:.3f} V"
            if node.integral.holds and node.integral.turns is None:
                words.append(told + ": holds, the next stage never turns over")
            elif node.integral.holds:
                words.append(told + f": holds, its net current turns at {node.integral.turns:.3f} V")
            else:
                ratio = "" if result.transient is None else \
                    f", transient over integral {result.transient / node.integral.seconds:.3g}"
                words.append(told + f": {node.integral.seconds / US:.4g} us by the integral{ratio}")
    return words


def run_cell(setting, cell, netlist, folder, length=LENGTH, count=None, names=None):
    """Every case of one cell, or the named ones, its figure lines and text, and what failed of the agreement
    and the confirming transient."""
    results = measure(setting, cell, netlist, Path(folder) / cell, length, count, names)
    found, lines, words = summary(cell, results)
    failures = []
    try:
        check(found)
    except RetentionError as error:
        failures.append(str(error))
    try:
        confirm(setting, cell, netlist, found.rate * MARGIN, Path(folder) / cell / "confirm")
    except RetentionError as error:
        failures.append(f"at {MARGIN:g} times the lowest rate of {found.rate / 1e6:.4g} MHz, {error}")
    return results, lines, words, failures


def bench(environ=None, cells=CELLS, length=LENGTH, count=None, names=None):
    """The figures of each cell at the corner and temperature that `signoff` sets, from the netlist it gives,
    with what failed. names: the cases to run, every case unless given.

    $SIGNOFF_NETLIST holds the extracted netlist of each cell that the [[bench]] entry's cell key names, so the
    entry names both cells."""
    setting, netlist, folder = signoff_setting(os.environ if environ is None else environ)
    lines, words, failures = [], [], []
    for cell in cells:
        _, found, told, failed = run_cell(setting, cell, netlist, folder, length, count, names)
        lines += found
        words += told
        failures += failed
    return lines, words, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ogee.retention", description="retention of the dynamic cells")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help=f"{' and '.join(CELLS)} as a bench command of `signoff`")
    one = commands.add_parser("measure", help="one cell at one corner, with every case and node")
    one.add_argument("--cell", required=True, choices=CELLS)
    one.add_argument("--netlist", required=True)
    one.add_argument("--corner-limits", required=True, help="a limits file, such as signoff/central.limits.toml")
    one.add_argument("--corner", required=True)
    one.add_argument("--temp", type=float, help="temperature in C; the corner's unless given")
    one.add_argument("--dir", help="run folder; build/retention/CELL/CORNER unless given")
    one.add_argument("--length-us", type=float, default=LENGTH / US,
                     help=f"length of the held phase of each transient, {LENGTH / US:g} us unless given")
    one.add_argument("--case", action="append", dest="cases", metavar="NAME",
                     help="run only this case, such as high_d1_flip; may be given again")
    one.add_argument("--workers", type=int, help="ngspice runs at once; one per core unless given")
    args = parser.parse_args(argv)
    began = time.monotonic()
    try:
        if args.command == "bench":
            lines, words, failures = bench()
        else:
            setting = corner_setting(spice.corner(args.corner_limits, args.corner), args.temp)
            folder = Path(args.dir or Path("build") / "retention" / args.cell / args.corner)
            results, lines, words, failures = run_cell(setting, args.cell, args.netlist, folder,
                                                       args.length_us * US, args.workers, args.cases)
            words = details(args.cell, results) + words
    except (SpiceError, RetentionError, StudyError, kit.KitError) as error:
        raise SystemExit(f"ogee.retention: {error}")
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    for line in words:
        print(line)
    print(f"the retention bench took {time.monotonic() - began:.0f} s", file=sys.stderr)
    if failures:
        raise SystemExit("ogee.retention: " + "\n".join(failures))


if __name__ == "__main__":
    main()
