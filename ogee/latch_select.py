import functools
from dataclasses import dataclass

from ogee import liberty, spice
from ogee.characterise import (
    CAPACITANCE_SLEW, CONSTRAINT_SLEWS, Copy, Edge, LEAD, LOADS, MARGIN, NS, Result, SETTLE, SETTLED_AT, SLEWS,
    Search, TMAX, TOLERANCE, Timeline, constraint_circuit, constraint_job, deck, edge_job, finer, gate_nets,
    hold_search, instance, internal_nets, levels_at_rest, literal, operating_powers, pulse_search, ramp,
    read_gate_arcs, sense, settled, setup_search, slowest, supply_powers, write_capacitance, write_clock,
    write_delay, write_energy, write_input_power)
from ogee.spice import Job, Moving, SpiceError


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

    def plan(self, corner, netlist, folder, step=TMAX):
        return plan_serialiser(self, corner, netlist, folder, step)

    def operating_copies(self):
        return serialiser_copies(self)

    def collect(self, corner, area, jobs, outputs, operating):
        return collect_serialiser(self, corner, area, jobs, outputs, operating)

    def write(self, out, result):
        write_serialiser(out, result)

    def state_pins(self, state):
        """A state is (CK, D0, D1, latch). The latch shows on Y while CK is high, and follows D1 while
        it is low."""
        return (*self.inputs, self.output) if state[0] else self.inputs


LATCH = "latch"


# D0's hold against the deselecting clock edge is judged by the output's
# excursion from its rail, as a share of the supply (doc/characterisation.rst)
GLITCH = 0.1


# The glitch searches load the output with the tables' least load, because a
# lighter load lets it glitch further. At 5 fF the hold came out 3 to 6 ps
# early for a load of 1 fF.
GLITCH_LOAD = LOADS[0]


# The glitch searches of D0's hold run at this step or a finer one. At 20 ps
# the peak of a 50 ps glitch falls between time points, and the hold of
# mux2_ser came out up to 1.9 ps early against a run at 1 ps.
GLITCH_TMAX = "2p"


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
                              f"tran 1p {search.stop:.9g} 0 {step}", measure, reference,
                              low_first=search.floor is not None)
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
