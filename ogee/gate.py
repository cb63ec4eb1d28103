import itertools
from dataclasses import dataclass

from ogee import liberty, spice
from ogee.characterise import (
    CAPACITANCE_SLEW, Copy, Edge, LEAD, LOADS, Result, SETTLE, SLEWS, TMAX, Timeline, condition, edge_job, finer,
    gate_nets, operating_job, operating_powers, ramp, read_gate_arcs, sense, slowest, write_capacitance, write_delay,
    write_energy, write_input_power)
from ogee.liberty import LibertyError
from ogee.spice import SpiceError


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

    def plan(self, corner, netlist, folder, step=TMAX):
        return plan_gate(self, corner, netlist, folder, step)

    def operating_copies(self):
        """None, because the first job of a static gate is already its operating point."""
        return None

    def collect(self, corner, area, jobs, outputs, operating):
        return collect_gate(self, corner, area, jobs, outputs)

    def write(self, out, result):
        write_gate(out, result)

    def state_pins(self, state):
        """A state is the inputs' levels in order."""
        return self.inputs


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


def gate_edges(cell):
    """Each input rising then falling in every side state, those that move the output first."""
    arcs, idle = sensitised(cell)
    edges = []
    for (pin, _), sides in arcs.items():
        edges += [Edge(pin, side, level, True) for side in sides for level in (1, 0)]
    for pin, sides in idle.items():
        edges += [Edge(pin, side, level, False) for side in sides for level in (1, 0)]
    return edges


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
