from dataclasses import dataclass

from ogee import spice, storage
from ogee.characterise import (
    CAPACITANCE_SLEW, CONSTRAINT_LOAD, CONSTRAINT_SLEWS, Copy, LEAD, LOADS, NS, PF, PUSHOUT, Result, SETTLE,
    SETTLED_AT, SLEWS, TMAX, TOLERANCE, Timeline, crossing, deck, finer, instance, internal_nets, levels_at_rest,
    opening, operating_powers, ramp, sense, settled, supply_powers, write_clock, write_output)
from ogee.spice import Job, Moving, SpiceError


@dataclass(frozen=True)
class Divider:
    """A divide-by-two that toggles on the rising clock edge, with true and complement outputs.

    It has no reset. state_net is the internal net that is high in state 0,
    where the output is low, and every deck starts each copy there and clocks
    it through RUNNING_CYCLES before any measured edge."""
    name: str
    clock: str = "CLK"
    output: str = "Q"
    complement: str = "QB"
    state_net: str = "qn"
    dont_use: bool = False

    def plan(self, corner, netlist, folder, step=TMAX):
        return plan_divider(self, corner, netlist, folder, step)

    def operating_copies(self):
        return divider_copies(self)

    def collect(self, corner, area, jobs, outputs, operating):
        return collect_divider(self, corner, area, jobs, outputs, operating)

    def write(self, out, result):
        write_divider(out, result)

    def state_pins(self, state):
        """A state is (CLK, Q)."""
        return (self.clock, self.output)


# Full clock cycles before any measured edge. state_net floats while the
# clock is low, and in a running divider the precharge of the stage before it
# lifts it above the supply, where .ic holds it at the supply; the first edge
# after .ic comes 13 ps (typ_1p20V_27C) to 26 ps (slow_1p08V_125C) early.
RUNNING_CYCLES = 2


def running_start(vdd):
    """Fast clock cycles from time zero that leave a copy in the state it started in, as clock points,
    and the time from which the clock is free."""
    fast = ramp(SLEWS[0])
    settle = SETTLE["constraint"]
    points, at = [(0, 0)], 0.2e-9 + LEAD
    for _ in range(RUNNING_CYCLES):
        for level in (1, 0):
            points += [(at, (1 - level) * vdd), (at + fast, level * vdd)]
            at += fast + settle
    return points, at


def state_check(cell, netlist):
    if cell.state_net.lower() not in {net.lower() for net in internal_nets(netlist, cell.name)}:
        raise SpiceError(f"{netlist}: {cell.name} has no net {cell.state_net}, "
                         "which the decks set to start it in state 0")


def initial(cell, copy, vdd):
    return f".ic v(x{copy}.{cell.state_net})={vdd:g}"


def divider_arc_job(cell, corner, netlist, ports, slew, folder, step=TMAX):
    """Both clock edges in both states at one clock slew, a copy of the divider for each load.

    Each copy has its own clock source, so that the first copy's gives the
    clock pin's charge at the least load. After RUNNING_CYCLES cycles in the
    same windows, the next rising edge toggles Q up and the one after it
    down."""
    vdd = corner.vdd
    full = ramp(slew)
    line = Timeline(vdd, full, {cell.clock: 0})
    for _ in range(RUNNING_CYCLES):
        line.add(cell.clock, 1, full + SETTLE["arc"])
        line.add(cell.clock, 0, full + SETTLE["pin"])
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
    down. Fast edges before the pulse run both copies and then lead each to
    its state, with the clock low before a high pulse and high before a low
    one."""
    settle = SETTLE["constraint"]
    fast = ramp(SLEWS[0])
    wide = clock_full + settle
    running, begin = running_start(vdd)
    setup, free = opening(vdd, begin)
    setup = running + setup
    if phase == "high":
        edge = free + settle + clock_full / 2
        pulse = [(edge - clock_full / 2, 0), (edge + clock_full / 2, vdd),
                 (Moving(edge - clock_full / 2, 1), vdd), (Moving(edge + clock_full / 2, 1), 0)]
        clocks = {0: running + pulse, 1: setup + pulse}
        origin, after = f"{edge:.9g}", edge - clock_full / 2
        stop = edge + wide + clock_full / 2 + settle
    else:
        rise = free + settle + fast / 2
        again = [(rise - fast / 2, 0), (rise + fast / 2, vdd)]
        fall = rise + fast / 2 + settle + clock_full / 2
        pulse = [(fall - clock_full / 2, vdd), (fall + clock_full / 2, 0),
                 (Moving(fall - clock_full / 2, 1), 0), (Moving(fall + clock_full / 2, 1), vdd)]
        clocks = {0: setup + again + pulse, 1: running + again + pulse}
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
                              f"tran 1p {search.stop:.9g} 0 {step}", measure, reference,
                              low_first=search.floor is not None)
    return Job(deck(title, corner, netlist, body, control), folder, spice.BISECTION_NAMES, may_fail=("tq0", "tq1"))


def divider_capacitance(cell, charge):
    """The clock's rise and fall capacitance, the larger over the two states."""
    return {cell.clock: {"rise": max(charge["clock_rise_q0"], charge["clock_rise_q1"]),
                         "fall": max(charge["clock_fall_q0"], charge["clock_fall_q1"])}}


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


def collect_divider(cell, corner, area, jobs, outputs, operating):
    result = Result(cell, corner, area)
    where = f"{cell.name} at {corner.name}"
    dynamic = storage.kind(cell.name) == "dynamic"
    standing = read_divider_leakage(outputs[0], corner, where, dynamic)
    mean_leakage = sum(standing.values()) / len(standing)
    powers = operating_powers(operating, divider_copies(cell), corner.vdd, where, dynamic)
    result.leakage = {state: power * 1e12 for state, power in zip(divider_states(), powers)}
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


def write_divider(out, result):
    cell = result.cell
    out.open("ff", "IQ, IQN")
    out.attribute("clocked_on", cell.clock, quoted=True)
    out.attribute("next_state", "IQN", quoted=True)
    out.close()

    write_clock(out, result)
    write_output(out, cell, cell.output, "IQ", result.tables[cell.output])
    write_output(out, cell, cell.complement, "IQN", result.tables[cell.complement])
    out.close()
