from dataclasses import dataclass

from ogee import liberty, spice, storage
from ogee.characterise import (
    CAPACITANCE_SLEW, CONSTRAINT_SLEWS, Copy, LEAD, LOADS, NS, PF, Result, SETTLE, SETTLED_AT, SLEWS, TMAX,
    Timeline, constraint_job, crossing, deck, finer, hold_search, instance, internal_nets, levels_at_rest,
    operating_powers, pulse_search, ramp, sense, settled, setup_search, supply_powers, write_capacitance,
    write_clock, write_output)
from ogee.spice import Job, SpiceError


@dataclass(frozen=True)
class FlipFlop:
    """A rising-edge D flip-flop with one output."""
    name: str
    clock: str = "CLK"
    data: str = "D"
    output: str = "Q"
    dont_use: bool = False

    def plan(self, corner, netlist, folder, step=TMAX):
        return plan_flip_flop(self, corner, netlist, folder, step)

    def operating_copies(self):
        return leakage_copies(self)

    def collect(self, corner, area, jobs, outputs, operating):
        return collect_flip_flop(self, corner, area, jobs, outputs, operating)

    def write(self, out, result):
        write_flip_flop(out, result)

    def state_pins(self, state):
        """A state is (CLK, D, Q)."""
        return (self.clock, self.data, self.output)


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


def states():
    return [(c, d, q) for c in (0, 1) for d in (0, 1) for q in (0, 1)]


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


def read_leakage(values, corner, where, dynamic=False):
    """The standing draw in W by state (CLK, D, Q) at the end of the leakage transient."""
    for k, state in enumerate(states()):
        settled(values[f"v{k}"], state[2], corner.vdd, f"{where}, state {state}")
    return supply_powers({state: values[f"l{k}"] for k, state in enumerate(states())}, corner.vdd, dynamic, where)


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


def plan_flip_flop(cell, corner, netlist, folder, step=TMAX):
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


def collect_flip_flop(cell, corner, area, jobs, outputs, operating):
    result = Result(cell, corner, area)
    where = f"{cell.name} at {corner.name}"
    dynamic = storage.kind(cell.name) == "dynamic"
    standing = read_leakage(outputs[0], corner, where, dynamic)
    mean_leakage = sum(standing.values()) / len(standing)
    powers = operating_powers(operating, leakage_copies(cell), corner.vdd, where, dynamic)
    result.leakage = {state: power * 1e12 for state, power in zip(states(), powers)}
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


def write_flip_flop(out, result):
    cell = result.cell
    out.open("ff", "IQ, IQN")
    out.attribute("clocked_on", cell.clock, quoted=True)
    out.attribute("next_state", cell.data, quoted=True)
    out.close()

    write_clock(out, result)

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
