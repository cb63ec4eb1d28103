import argparse
import math
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from ogee import gate, kit, metrics, registry, spice
from ogee.characterise import PUSHOUT, SETTLED, TOLERANCE
from ogee.metrics import MetricsError
from ogee.spice import Job, Moving, SpiceError

# The minimum inverter of Comparative study on low-power high-performance
# flip-flops (Appendix A), in um, and the bench's sizes as multiples of it
# (Appendix A, Table 3, state 1).
NMOS_WIDTH = 0.15
PMOS_WIDTH = 0.40
LENGTH = 0.13
CLOCK_DRIVER = 4
DATA_DRIVER = 2
LOAD_INVERTERS = 4

PERIOD = 1e-9
# The largest time step of every run. The characteriser's 20 ps moves the
# setup and hold times of the bench by several ps, and blurs the 20 % and
# 80 % points of edges of a few tens of ps; doc/characterisation.rst gives
# the comparison with 1 ps.
STEP = "5p"
# driver inputs are straight ramps of 50 ps from 20 % to 80 %
SLEW = 50e-12
RAMP = SLEW / 0.6
# Times of the driver input edges within each cycle; the pins follow a driver
# delay later. Each cycle opens with the clock's falling edge and the data
# follows at once, as early as a master latch takes it, so that the bench
# measures clock-to-output with early data.
CLOCK_FALL = 0.1e-9
DATA_EDGE = 0.2e-9
CLOCK_RISE = CLOCK_FALL + PERIOD / 2

# Data captured in each cycle, in segments, and the cycles of each segment
# that are measured. At a slow corner an output edge runs past the end of its
# cycle, so each segment lets the one before it settle first, and measures
# whole cycles of a repeating pattern, where the tail that leaves the first
# measured cycle equals the one that enters it.
SEGMENTS = (
    ("warm", (0, 0), None),
    ("toggle", (1, 0, 1, 0, 1, 0), (2, 6)),
    ("state0", (0, 0, 0, 0), (1, 4)),
    ("state1", (1, 1, 1, 1, 1), (2, 5)),
    ("repeats", (0, 0, 1, 1) * 3, (4, 12)),
)
PATTERN = tuple(level for _, levels, _ in SEGMENTS for level in levels)


def windows():
    """The first and last cycle, counted over the whole pattern, that each segment measures."""
    found, first = {}, 0
    for name, levels, measured in SEGMENTS:
        if measured is not None:
            found[name] = (first + measured[0], first + measured[1])
        first += len(levels)
    return found


WINDOWS = windows()
# The cycles in which Q rises and falls, where clock-to-output is measured.
RISE_CYCLE = WINDOWS["toggle"][0]
FALL_CYCLE = RISE_CYCLE + 1
# each toggling cycle alone, for the energies of a rising and a falling output
EDGES = {edge: range(WINDOWS["toggle"][0] + k, WINDOWS["toggle"][1], 2) for k, edge in enumerate(("rise", "fall"))}
ACTIVITY = 0.25
# Each cycle's output must settle before the next rising edge, so the run
# ends just before the rising edge after the last cycle.
SETTLE_CHECK = CLOCK_RISE - RAMP
STOP = len(PATTERN) * PERIOD + SETTLE_CHECK + 10e-12

# Setup: the data driver's edge moves this far ahead of the clock driver's.
# The passing end is the bench's own data edge.
SETUP_LOW = -0.15e-9
SETUP_HIGH = CLOCK_RISE - DATA_EDGE
# Hold: the data driver's edge that undoes the captured value moves this far
# after the clock driver's, up to the next cycle's data edge.
HOLD_LOW = -0.3e-9
HOLD_HIGH = PERIOD + DATA_EDGE - CLOCK_RISE
SEARCH_STOP = 2.5 * PERIOD

# supplies whose energy is counted: the cell's and both drivers'
COUNTED = ("vcell", "vclock", "vdata")

# ports other than D, CLK, Q, VDD and VSS, and where they go
TIED = {"RESET_B": "vdd_cell", "SET_B": "vdd_cell"}
OPEN = ("Q_N",)

KIT_CELL = "sg13g2_dfrbp_1"
KIT_NETLIST = Path("build") / "extracted" / f"{KIT_CELL}.spice"

PS = 1e-12
FJ = 1e-15


class StudyError(RuntimeError):
    pass


def inverter():
    """The bench's inverter as a subcircuit, sized by a multiple of the minimum inverter."""
    return "\n".join([
        ".subckt study_inverter in out vdd vss size=1",
        f"xp out in vdd vdd sg13_lv_pmos w={{size*{PMOS_WIDTH * 1e-6:.6g}}} l={LENGTH * 1e-6:.6g}",
        f"xn out in vss vss sg13_lv_nmos w={{size*{NMOS_WIDTH * 1e-6:.6g}}} l={LENGTH * 1e-6:.6g}",
        ".ends study_inverter",
    ])


def energy_names(tag, supplies):
    return [f"{tag}_{supply}" for supply in supplies]


def energy_measures(tag, start, stop, supplies):
    """Measures of the charge that each supply gives over a window, and their names."""
    names = energy_names(tag, supplies)
    lines = [f".meas tran {name} integ i({supply}) from={start:.9g} to={stop:.9g}"
             for name, supply in zip(names, supplies)]
    return lines, names


def energy(values, tag, vdd, supplies, where):
    """Energy in J over a window: VDD times the charge that the supplies give."""
    # a source's current is positive into its positive node, so a supply gives negative charge
    spent = -vdd * sum(values[f"{tag}_{supply}"] for supply in supplies)
    if not spent > 0:
        raise SpiceError(f"{where}: the supplies {', '.join(supplies)} gave {spent:.3g} J over {tag}")
    return spent


def deck(title, header, netlist, body, analysis):
    lines = [f"* {title}", header.rstrip()]
    if netlist is not None:
        lines.append(f".include {Path(netlist).resolve()}")
    return "\n".join([*lines, inverter(), *body, analysis, ".end"]) + "\n"


def activity(pattern, start, stop):
    """Data transitions over the clock's own, two a cycle, for the cycles from start to stop."""
    if not 0 < start < stop <= len(pattern):
        raise StudyError(f"cycles {start} to {stop} do not lie after the first of {len(pattern)}")
    changes = sum(pattern[k] != pattern[k - 1] for k in range(start, stop))
    return changes / (2 * (stop - start))


def clock_points(vdd, cycles):
    """The clock driver's input, which is low while the pin is high."""
    points = [(0.0, 0.0)]
    for k in range(cycles):
        for edge, level in ((CLOCK_FALL, vdd), (CLOCK_RISE, 0.0)):
            middle = k * PERIOD + edge
            points += [(middle - RAMP / 2, vdd - level), (middle + RAMP / 2, level)]
    return points


def data_points(vdd, pattern):
    """The data driver's input for the value that each cycle captures."""
    points = [(0.0, (1 - pattern[0]) * vdd)]
    for k in range(1, len(pattern)):
        if pattern[k] != pattern[k - 1]:
            middle = k * PERIOD + DATA_EDGE
            points += [(middle - RAMP / 2, pattern[k] * vdd), (middle + RAMP / 2, (1 - pattern[k]) * vdd)]
    return points


def connections(cell, netlist, ports):
    """The bench's net for each port of the cell, in port order."""
    nets = {"D": "d", "CLK": "clk", "Q": "q", "VDD": "vdd_cell", "VSS": "0"}
    missing = [port for port in nets if port not in ports]
    if missing:
        raise StudyError(f"{netlist}: {cell} has no port {', '.join(missing)}")
    placed = []
    for port in ports:
        if port in nets:
            placed.append(nets[port])
        elif port in TIED:
            placed.append(TIED[port])
        elif port in OPEN:
            placed.append(f"open_{port.lower()}")
        else:
            raise StudyError(f"{netlist}: the study bench has no place for port {port} of {cell}")
    return placed


def circuit(cell, netlist, ports, vdd, clock, data):
    """Supplies, drivers, the cell and its load, with the drivers' inputs as given."""
    lines = [f"{source} {net} 0 {vdd:g}" for source, net in
             (("vcell", "vdd_cell"), ("vclock", "vdd_clock"), ("vdata", "vdd_data"), ("vload", "vdd_load"))]
    lines += [f"vclk_in clk_in 0 {clock}", f"vd_in d_in 0 {data}",
              f"xclock clk_in clk vdd_clock 0 study_inverter size={CLOCK_DRIVER}",
              f"xdata d_in d vdd_data 0 study_inverter size={DATA_DRIVER}",
              f"xcell {' '.join(connections(cell, netlist, ports))} {cell}"]
    # the load inverters' outputs are left open
    lines += [f"xload{k} q load{k} vdd_load 0 study_inverter size=1" for k in range(1, LOAD_INVERTERS + 1)]
    return lines


# the bench run: clock-to-output and energies

def bench_names():
    names = ["c2q_rise", "c2q_fall", "clk_low", "clk_high", "d_low", "d_high"]
    names += [f"level{k}" for k in range(len(PATTERN))]
    for tag in [*WINDOWS, *(f"cycle{k}" for cycles in EDGES.values() for k in cycles)]:
        names += energy_names(f"e_{tag}", COUNTED)
    return names


def bench_job(cell, corner, netlist, ports, folder, header, step=STEP):
    if activity(PATTERN, *WINDOWS["repeats"]) != ACTIVITY:
        raise StudyError(f"the bench's repeated cycles have activity {activity(PATTERN, *WINDOWS['repeats'])}, "
                         f"not {ACTIVITY}")
    if PATTERN[RISE_CYCLE] != 1 or PATTERN[FALL_CYCLE] != 0 or PATTERN[RISE_CYCLE - 1] != 0:
        raise StudyError("the bench's clock-to-output cycles do not rise and then fall")
    vdd = corner.vdd
    half = vdd / 2
    body = circuit(cell, netlist, ports, vdd, spice.pwl(clock_points(vdd, len(PATTERN) + 1)),
                   spice.pwl(data_points(vdd, PATTERN)))
    body.append(".save v(clk) v(d) v(q) " + " ".join(f"i({supply})" for supply in COUNTED))
    for edge, cycle in (("rise", RISE_CYCLE), ("fall", FALL_CYCLE)):
        start = cycle * PERIOD
        body.append(f".meas tran c2q_{edge} trig v(clk) val={half:.6g} rise=1 td={start:.9g} "
                    f"targ v(q) val={half:.6g} {edge}=1 td={start:.9g}")
    # the slews of clock and data at the pins, 20 % to 80 %, in the cycle that raises Q
    start = RISE_CYCLE * PERIOD
    for name, node in (("clk", "clk"), ("d", "d")):
        body += [f".meas tran {name}_low when v({node})={0.2 * vdd:.6g} rise=1 td={start:.9g}",
                 f".meas tran {name}_high when v({node})={0.8 * vdd:.6g} rise=1 td={start:.9g}"]
    body += [f".meas tran level{k} find v(q) at={(k + 1) * PERIOD + SETTLE_CHECK:.9g}" for k in range(len(PATTERN))]
    for tag, (first, last) in WINDOWS.items():
        body += energy_measures(f"e_{tag}", first * PERIOD, last * PERIOD, COUNTED)[0]
    for cycles in EDGES.values():
        for k in cycles:
            body += energy_measures(f"e_cycle{k}", k * PERIOD, (k + 1) * PERIOD, COUNTED)[0]
    text = deck(f"{cell} on the study bench at {corner.name}", header, netlist, body,
                f".tran 1p {STOP:.9g} 0 {step}")
    return Job(text, folder, bench_names())


def bench_figures(values, vdd, where):
    """Clock-to-output in s and mean cycle energies in J from the bench run's values."""
    for k, level in enumerate(PATTERN):
        found = values[f"level{k}"]
        if abs(found - level * vdd) > SETTLED * vdd:
            raise SpiceError(f"{where}: Q is at {found:.3f} V before the rising edge after cycle {k}, "
                             f"not at {level * vdd:.2f} V")
    figures = {"clock_to_output_rise": values["c2q_rise"], "clock_to_output_fall": values["c2q_fall"],
               "clock_slew": values["clk_high"] - values["clk_low"],
               "data_slew": values["d_high"] - values["d_low"]}
    for tag, (first, last) in WINDOWS.items():
        figures[f"energy_{tag}"] = energy(values, f"e_{tag}", vdd, COUNTED, where) / (last - first)
    # A single cycle's energy also holds the tail of the edge before it, so
    # only the mean of a rising and a falling cycle is exact.
    for edge, cycles in EDGES.items():
        figures[f"energy_{edge}"] = sum(energy(values, f"e_cycle{k}", vdd, COUNTED, where) for k in cycles) / len(cycles)
    return figures


def read_bench(text, vdd, where="ngspice"):
    """The figures of a bench run from the text that ngspice printed."""
    return bench_figures(spice.parse(text, bench_names(), where), vdd, where)


# setup and hold: bisection on one copy

def setup_job(cell, corner, netlist, ports, level, folder, header, step=STEP):
    """Setup for D going to `level`: the data driver's edge comes `trial` before the clock driver's."""
    vdd = corner.vdd
    edge = PERIOD + CLOCK_RISE
    data = [(0.0, level * vdd), (Moving(edge - RAMP / 2, -1), level * vdd),
            (Moving(edge + RAMP / 2, -1), (1 - level) * vdd)]
    # the data-to-clock time at the pins, from D's only edge
    lead = [f"meas tran tdata when v(d)={vdd / 2:.6g} cross=1", "let found = tc - tdata"]
    return search_job(cell, corner, netlist, ports, "setup", level, level, data, SETUP_LOW, SETUP_HIGH, lead,
                      folder, header, step)


def hold_job(cell, corner, netlist, ports, level, folder, header, step=STEP):
    """Hold for D going to `level` `trial` after the clock driver's edge that captured the other value."""
    vdd = corner.vdd
    edge = PERIOD + CLOCK_RISE
    before = 1 - level
    change = PERIOD + DATA_EDGE
    # the driver inverts, so its input is the other level
    data = [(0.0, before * vdd), (change - RAMP / 2, before * vdd), (change + RAMP / 2, level * vdd),
            (Moving(edge - RAMP / 2, 1), level * vdd), (Moving(edge + RAMP / 2, 1), before * vdd)]
    # the clock-to-data time at the pins, from D's second edge
    lag = [f"meas tran tdata when v(d)={vdd / 2:.6g} cross=2", "let found = tdata - tc"]
    return search_job(cell, corner, netlist, ports, "hold", level, before, data, HOLD_LOW, HOLD_HIGH, lag,
                      folder, header, step)


def search_job(cell, corner, netlist, ports, kind, level, captured, data, low, high, found, folder, header,
               step=STEP):
    vdd = corner.vdd
    half = vdd / 2
    edge = PERIOD + CLOCK_RISE
    body = circuit(cell, netlist, ports, vdd, spice.pwl(clock_points(vdd, 2)), spice.pwl(data, high))
    body.append(".save v(clk) v(d) v(q)")
    sense = "rise" if captured else "fall"
    final = "gt" if captured else "lt"
    # Where Q never crosses, tq keeps its 1 s and the trial fails. Any other
    # measure that finds nothing fails the run.
    edges = [
        "let tq = 1", f"meas tran tq when v(q)={half:.6g} {sense}=1 td={edge - RAMP / 2:.9g}",
        f"meas tran tc when v(clk)={half:.6g} rise=1 td={PERIOD:.9g}",
    ]
    measure = edges + found + [
        f"meas tran qend find v(q) at={SEARCH_STOP - 1e-12:.9g}",
        f"let ok = ((tq - tc) le {PUSHOUT} * $reference) and (qend {final} {half:.6g})",
        # the time at the pins of the last passing trial, which is the boundary
        "if ok", f'echo "study_{kind} = $&found"', "end",
    ]
    reference = edges + ["let reference = tq - tc"]
    control = spice.bisection({"vd_in": data}, low, high, TOLERANCE,
                              f"tran 1p {SEARCH_STOP:.9g} 0 {step}", measure, reference)
    edge_name = "rise" if level else "fall"
    text = deck(f"{cell} {kind} for a {edge_name} on D at {corner.name}", header, netlist, body, control)
    return Job(text, folder, search_names(kind), may_fail=("tq",))


def search_names(kind):
    return [*spice.BISECTION_NAMES, f"study_{kind}"]


def search_figure(values, kind, where):
    """A setup or hold time in s at the pins, refused where the bisection did not hold it."""
    spice.boundary(values, where)
    reference = values["ogee_reference"]
    if not 0 < reference < PERIOD / 2:
        raise SpiceError(f"{where}: clock-to-output with {'early' if kind == 'setup' else 'late'} data "
                         f"is {reference:.3g} s")
    return values[f"study_{kind}"]


def read_search(text, kind, where="ngspice"):
    """The setup or hold time of a search from the text that ngspice printed."""
    return search_figure(spice.parse(text, search_names(kind), where), kind, where)


# the internal clock: CLK to a cell's first clock node, and that to the second

CLOCK_PATTERN = (0, 1, 0, 1)
# the cycle whose two clock edges are measured, after one that settles
CLOCK_CYCLE = 2


def clock_names():
    names = []
    for edge in ("rise", "fall"):
        names += [f"{name}_{edge}" for name in
                  ("clk", "clk_low", "clk_high", "first", "second", "first_low", "first_high", "second_low",
                   "second_high")]
    return names


def clock_job(cell, corner, netlist, ports, nets, folder, header):
    """The bench's drivers and load on a cell, probing its internal clock nets.

    nets: the first clock node, which inverts CLK, and the second, which follows CLK."""
    first, second = nets
    vdd = corner.vdd
    half = vdd / 2
    body = circuit(cell, netlist, ports, vdd, spice.pwl(clock_points(vdd, len(CLOCK_PATTERN) + 1)),
                   spice.pwl(data_points(vdd, CLOCK_PATTERN)))
    body.append(f".save v(clk) v(xcell.{first}) v(xcell.{second})")
    start = CLOCK_CYCLE * PERIOD
    # each node crosses once each way a cycle, so the first crossing after the
    # cycle's start is the one that this CLK edge causes
    for edge, inverted in (("rise", "fall"), ("fall", "rise")):
        for name, node, sense in (("clk", "clk", edge), ("first", f"xcell.{first}", inverted),
                                  ("second", f"xcell.{second}", edge)):
            body.append(f".meas tran {name}_{edge} when v({node})={half:.6g} {sense}=1 td={start:.9g}")
            body += [f".meas tran {name}_{level}_{edge} when v({node})={fraction * vdd:.6g} {sense}=1 "
                     f"td={start:.9g}" for level, fraction in (("low", 0.2), ("high", 0.8))]
    text = deck(f"{cell} internal clock {first} and {second} at {corner.name}", header, netlist, body,
                f".tran 1p {(CLOCK_CYCLE + 1) * PERIOD:.9g} 0 {STEP}")
    return Job(text, folder, clock_names())


def clock_figures(values, where):
    """The CLK pin's slews and the delays and 20 % to 80 % edges of the internal clock in s, for each edge of CLK."""
    figures = {}
    for edge in ("rise", "fall"):
        figures[f"pin_slew_{edge}"] = abs(values[f"clk_high_{edge}"] - values[f"clk_low_{edge}"])
        figures[f"clock_to_first_{edge}"] = values[f"first_{edge}"] - values[f"clk_{edge}"]
        figures[f"first_to_second_{edge}"] = values[f"second_{edge}"] - values[f"first_{edge}"]
        for name in ("first", "second"):
            figures[f"{name}_edge_{edge}"] = abs(values[f"{name}_high_{edge}"] - values[f"{name}_low_{edge}"])
    for name, value in figures.items():
        if not 0 < value < PERIOD / 2:
            raise SpiceError(f"{where}: {name} is {value:.3g} s")
    return figures


def internal_clock(corner, cell, netlist, nets, folder, header=None):
    header = spice.header(corner) if header is None else header
    ports = spice.subcircuit_ports(netlist, cell)
    job = clock_job(cell, corner, netlist, ports, nets, Path(folder), header)
    return clock_figures(spice.run(job), str(job.folder))


# one cell at one corner

@dataclass
class Result:
    cell: str
    corner: spice.Corner
    figures: dict
    metrics: dict


SEARCHES = [("setup", "rise", 1), ("setup", "fall", 0), ("hold", "rise", 1), ("hold", "fall", 0)]


def plan(corner, cell, netlist, folder, header=None, step=STEP):
    """The bench run and the setup and hold searches of one cell, each in a folder of its own.

    A header, such as the one that `signoff` hands to a bench command, takes the place of spice.header(corner)."""
    header = spice.header(corner) if header is None else header
    ports = spice.subcircuit_ports(netlist, cell)
    folder = Path(folder)
    jobs = [bench_job(cell, corner, netlist, ports, folder / "bench", header, step)]
    for kind, edge, level in SEARCHES:
        make = setup_job if kind == "setup" else hold_job
        jobs.append(make(cell, corner, netlist, ports, level, folder / f"{kind}_{edge}", header, step))
    return jobs


def study_metrics(figures):
    """The study's metrics, in s and J, from the measured figures."""
    found = {
        "clock_to_output": metrics.clock_to_output(figures["clock_to_output_rise"], figures["clock_to_output_fall"]),
        "setup": metrics.setup(figures["setup_rise"], figures["setup_fall"]),
        "hold": metrics.hold(figures["hold_rise"], figures["hold_fall"]),
        "energy_per_transition": metrics.energy_per_transition(figures["energy_rise"], figures["energy_fall"]),
        "clock_energy": metrics.clock_energy(figures["energy_state0"], figures["energy_state1"]),
        "energy_025": figures["energy_repeats"],
    }
    found["total_delay"] = metrics.total_delay(found["clock_to_output"], found["setup"])
    metrics.activity_check(found["energy_025"], found["clock_energy"], found["energy_per_transition"])
    return found


def collect(cell, corner, jobs, outputs):
    figures = bench_figures(outputs[0], corner.vdd, str(jobs[0].folder))
    for (kind, edge, _), job, values in zip(SEARCHES, jobs[1:], outputs[1:]):
        figures[f"{kind}_{edge}"] = search_figure(values, kind, str(job.folder))
    try:
        found = study_metrics(figures)
    except MetricsError as error:
        raise MetricsError(f"{cell} at {corner.name}: {error}") from None
    return Result(cell, corner, figures, found)


def measure(corner, cell, netlist, folder, header=None, count=None, step=STEP):
    """The study's figures and metrics of one cell at one corner."""
    jobs = plan(corner, cell, netlist, folder, header, step)
    return collect(cell, corner, jobs, spice.run_all(jobs, count=count))


# printed name, key in the figures or metrics, unit
REPORT = [
    ("clock_to_output_ps", "clock_to_output", PS),
    ("clock_to_output_rise_ps", "clock_to_output_rise", PS),
    ("clock_to_output_fall_ps", "clock_to_output_fall", PS),
    ("clock_slew_ps", "clock_slew", PS),
    ("data_slew_ps", "data_slew", PS),
    ("setup_ps", "setup", PS),
    ("setup_rise_ps", "setup_rise", PS),
    ("setup_fall_ps", "setup_fall", PS),
    ("hold_ps", "hold", PS),
    ("hold_rise_ps", "hold_rise", PS),
    ("hold_fall_ps", "hold_fall", PS),
    ("total_delay_ps", "total_delay", PS),
    ("energy_per_transition_fj", "energy_per_transition", FJ),
    ("energy_rise_fj", "energy_rise", FJ),
    ("energy_fall_fj", "energy_fall", FJ),
    ("clock_energy_fj", "clock_energy", FJ),
    ("clock_energy_0_fj", "energy_state0", FJ),
    ("clock_energy_1_fj", "energy_state1", FJ),
    ("energy_025_fj", "energy_025", FJ),
]


def report(result):
    """Every figure of a result as (name, value) in ps and fJ, each name led by the cell's."""
    values = result.figures | result.metrics
    return [(f"{result.cell}_{name}", values[key] / unit) for name, key, unit in REPORT]


def versus(result, kit_result):
    """The cell's total delay and energy per transition over the kit flip-flop's."""
    cell = result.cell
    return [(f"{cell}_total_delay_ratio", result.metrics["total_delay"] / kit_result.metrics["total_delay"]),
            (f"{cell}_energy_ratio",
             result.metrics["energy_per_transition"] / kit_result.metrics["energy_per_transition"])]


# the gate bench: an xor cell against the kit's, START tied low

GATE_KIT_CELL = "sg13g2_xor2_1"
GATE_KIT_NETLIST = Path("build") / "extracted" / f"{GATE_KIT_CELL}.spice"
LEF_FOLDER = Path("lef")

# A and B step through every state and back the other way, one input edge a
# cycle, so that each input moves the output both ways at both levels of the
# other once in eight cycles. The sequence runs twice, and the second pass is
# measured, where the tail that enters its first cycle equals the one that
# leaves its last.
GATE_SEQUENCE = ((0, 0), (1, 0), (1, 1), (0, 1), (0, 0), (0, 1), (1, 1), (1, 0), (0, 0))
GATE_STATES = GATE_SEQUENCE + GATE_SEQUENCE[1:]
GATE_MEASURED = (len(GATE_SEQUENCE), len(GATE_STATES))
# each input edge sits mid-cycle
GATE_EDGE = PERIOD / 2
GATE_STOP = len(GATE_STATES) * PERIOD + 10e-12
GATE_PINS = ("A", "B")

# supplies whose energy is counted: the cell's and both drivers'
GATE_COUNTED = ("vcell", "va", "vb")
GATE_TIED = {"START": "0"}
GATE_OUTPUTS = ("Y", "X")


def xor(state):
    return state[0] ^ state[1]


def gate_arcs():
    """Each measured cycle's arc as (cycle, name).

    The name gives the moving pin, its edge and the other pin's level."""
    found = []
    for cycle in range(*GATE_MEASURED):
        before, after = GATE_STATES[cycle - 1], GATE_STATES[cycle]
        moved = [k for k in range(2) if before[k] != after[k]]
        if len(moved) != 1:
            raise StudyError(f"cycle {cycle} of the gate bench moves {len(moved)} inputs, not one")
        pin, other = moved[0], 1 - moved[0]
        edge = "rise" if after[pin] else "fall"
        found.append((cycle, f"{GATE_PINS[pin].lower()}_{edge}_{GATE_PINS[other].lower()}{after[other]}"))
    names = [name for _, name in found]
    if len(set(names)) != 8:
        raise StudyError(f"the gate bench measures the arcs {', '.join(names)}, not each of the eight once")
    return found


def output_edges():
    """The output transitions of the measured cycles."""
    first, last = GATE_MEASURED
    return sum(xor(GATE_STATES[k]) != xor(GATE_STATES[k - 1]) for k in range(first, last))


def gate_connections(cell, netlist, ports):
    """The bench's net for each port of a two-input gate, in port order."""
    nets = {"A": "a", "B": "b", "VDD": "vdd_cell", "VSS": "0"}
    missing = [port for port in nets if port not in ports]
    outputs = [port for port in ports if port in GATE_OUTPUTS]
    if missing or len(outputs) != 1:
        raise StudyError(f"{netlist}: {cell} has ports {' '.join(ports)}, not A, B, VDD, VSS and one of "
                         f"{' or '.join(GATE_OUTPUTS)}")
    placed = []
    for port in ports:
        if port in nets:
            placed.append(nets[port])
        elif port in outputs:
            placed.append("y")
        elif port in GATE_TIED:
            placed.append(GATE_TIED[port])
        else:
            raise StudyError(f"{netlist}: the gate bench has no place for port {port} of {cell}")
    return placed


def gate_points(vdd, pin):
    """The driver input of one pin over the whole sequence; the driver inverts."""
    points = [(0.0, (1 - GATE_STATES[0][pin]) * vdd)]
    for k in range(1, len(GATE_STATES)):
        old, new = GATE_STATES[k - 1][pin], GATE_STATES[k][pin]
        if new != old:
            middle = k * PERIOD + GATE_EDGE
            points += [(middle - RAMP / 2, (1 - old) * vdd), (middle + RAMP / 2, (1 - new) * vdd)]
    return points


def gate_names():
    names = [f"delay_{name}" for _, name in gate_arcs()]
    names += ["a_rise_low", "a_rise_high", "a_fall_low", "a_fall_high"]
    names += [f"level{k}" for k in range(len(GATE_STATES))]
    return names + energy_names("e_gate", GATE_COUNTED)


def gate_job(cell, corner, netlist, ports, folder, header, step=STEP):
    """The gate bench: inverter drivers on A and B, four inverters on the output, the sequence run twice."""
    vdd = corner.vdd
    half = vdd / 2
    lines = [f"{source} {net} 0 {vdd:g}" for source, net in
             (("vcell", "vdd_cell"), ("va", "vdd_a"), ("vb", "vdd_b"), ("vload", "vdd_load"))]
    lines += [f"va_in a_in 0 {spice.pwl(gate_points(vdd, 0))}", f"vb_in b_in 0 {spice.pwl(gate_points(vdd, 1))}",
              f"xa a_in a vdd_a 0 study_inverter size={DATA_DRIVER}",
              f"xb b_in b vdd_b 0 study_inverter size={DATA_DRIVER}",
              f"xcell {' '.join(gate_connections(cell, netlist, ports))} {cell}"]
    # the load inverters' outputs are left open
    lines += [f"xload{k} y load{k} vdd_load 0 study_inverter size=1" for k in range(1, LOAD_INVERTERS + 1)]
    lines.append(".save v(a) v(b) v(y) " + " ".join(f"i({supply})" for supply in GATE_COUNTED))
    # Each delay runs from the moving pin to the output, both found after the
    # cycle starts. An arc's name begins with the pin's net and its edge.
    for cycle, name in gate_arcs():
        pin, edge = name.split("_")[:2]
        output = "rise" if xor(GATE_STATES[cycle]) else "fall"
        start = cycle * PERIOD
        lines.append(f".meas tran delay_{name} trig v({pin}) val={half:.6g} {edge}=1 td={start:.9g} "
                     f"targ v(y) val={half:.6g} {output}=1 td={start:.9g}")
    # the pin's slews, 20 % to 80 %, on A's first edges of the measured pass
    start = GATE_MEASURED[0] * PERIOD
    for edge in ("rise", "fall"):
        lines += [f".meas tran a_{edge}_{level} when v(a)={fraction * vdd:.6g} {edge}=1 td={start:.9g}"
                  for level, fraction in (("low", 0.2), ("high", 0.8))]
    # the output's level at the end of every cycle, before the next input edge
    lines += [f".meas tran level{k} find v(y) at={(k + 1) * PERIOD - 1e-12:.9g}" for k in range(len(GATE_STATES))]
    lines += energy_measures("e_gate", GATE_MEASURED[0] * PERIOD, GATE_MEASURED[1] * PERIOD, GATE_COUNTED)[0]
    text = deck(f"{cell} on the gate bench at {corner.name}", header, netlist, lines,
                f".tran 1p {GATE_STOP:.9g} 0 {step}")
    return Job(text, folder, gate_names())


def worst_delay(delays):
    """The largest of a gate's arc delays, each of which must lie above 0."""
    if not delays:
        raise StudyError("no arc delay to pick from")
    for name, value in delays.items():
        if not (math.isfinite(value) and value > 0):
            raise StudyError(f"the delay {name} is {value!r}, not a time above 0")
    return max(delays.values())


def gate_figures(values, vdd, where):
    """Arc delays, the worst delay and pin slews in s and energy per output transition in J."""
    for k, state in enumerate(GATE_STATES):
        found = values[f"level{k}"]
        if abs(found - xor(state) * vdd) > SETTLED * vdd:
            raise SpiceError(f"{where}: the output is at {found:.3f} V at the end of cycle {k} with A = {state[0]} "
                             f"and B = {state[1]}, not at {xor(state) * vdd:.2f} V")
    delays = {name: values[f"delay_{name}"] for _, name in gate_arcs()}
    for name, value in delays.items():
        if not 0 < value < PERIOD - GATE_EDGE:
            raise SpiceError(f"{where}: the delay {name} is {value:.3g} s")
    figures = {f"delay_{name}": value for name, value in delays.items()}
    figures["delay"] = worst_delay(delays)
    for edge in ("rise", "fall"):
        figures[f"input_slew_{edge}"] = abs(values[f"a_{edge}_high"] - values[f"a_{edge}_low"])
    # leakage over the eight cycles stays in, as in the flip-flop bench's energies
    figures["energy"] = energy(values, "e_gate", vdd, GATE_COUNTED, where) / output_edges()
    return figures


def read_gate(text, vdd, where="ngspice"):
    """The gate bench's figures from the text that ngspice printed."""
    return gate_figures(spice.parse(text, gate_names(), where), vdd, where)


def lef_area(path, cell):
    """The area in um2 of a macro's SIZE in a LEF file."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"LEF {path} does not exist")
    macro = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$",
                      path.read_text(), re.S | re.M)
    if not macro:
        raise StudyError(f"{path} holds no macro {cell}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.M)
    try:
        width, height = float(size.group(1)), float(size.group(2))
    except (AttributeError, ValueError):
        raise StudyError(f"{path} gives no SIZE of two numbers for {cell}") from None
    if not (width > 0 and height > 0):
        raise StudyError(f"{path} gives {cell} a SIZE of {width} by {height}")
    return width * height


@dataclass
class GateResult:
    cell: str
    corner: spice.Corner
    figures: dict


# printed name, key in the figures, unit
GATE_REPORT = [
    ("delay_ps", "delay", PS),
    *((f"delay_{name}_ps", f"delay_{name}", PS) for _, name in gate_arcs()),
    ("input_slew_rise_ps", "input_slew_rise", PS),
    ("input_slew_fall_ps", "input_slew_fall", PS),
    ("energy_fj", "energy", FJ),
    ("area_um2", "area", 1.0),
]


def gate_report(result):
    return [(f"{result.cell}_{name}", result.figures[key] / unit) for name, key, unit in GATE_REPORT]


def gate_versus(result, kit_result):
    """The gate's delay, energy per output transition and area over the kit gate's."""
    return [(f"{result.cell}_{name}_ratio", result.figures[name] / kit_result.figures[name])
            for name in ("delay", "energy", "area")]


def comparison(cell):
    """The kit cell that a cell is compared with, by the characteriser's kind of cell.

    A gate whose output is A xor B while its other inputs are low is compared
    with sg13g2_xor2_1, and every cell that is not a gate with sg13g2_dfrbp_1
    on the flip-flop bench."""
    found = registry.CELLS.get(cell)
    if not isinstance(found, gate.Gate):
        return KIT_CELL
    if set(GATE_PINS) <= set(found.inputs):
        low = {pin: 0 for pin in found.inputs if pin not in GATE_PINS}
        if all(gate.evaluate(found.function, {**low, "A": a, "B": b}) == a ^ b
               for a in (0, 1) for b in (0, 1)):
            return GATE_KIT_CELL
    raise StudyError(f"{cell} is a gate of function {found.function}, which no kit cell is compared with")


# command line

SIGNOFF = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")


def signoff_corner(environ):
    """The corner, header file, netlist and folder that `signoff` sets for a bench command."""
    missing = [name for name in SIGNOFF if not environ.get(name)]
    if missing:
        raise StudyError(f"{', '.join(missing)} not set; `signoff` sets them when it runs a bench command")
    numbers = {}
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
        try:
            numbers[name] = float(environ[name])
        except ValueError:
            raise StudyError(f"{name} is {environ[name]!r}, not a number") from None
    # the process only picks models, which the header already holds
    corner = spice.Corner(environ["SIGNOFF_CORNER"], environ.get("SIGNOFF_PROCESS", ""),
                          numbers["SIGNOFF_VDD"], numbers["SIGNOFF_TEMP"])
    header = Path(environ["SIGNOFF_HEADER"])
    if not header.is_file():
        raise StudyError(f"SIGNOFF_HEADER {header} does not exist")
    return corner, header.resolve(), Path(environ["SIGNOFF_NETLIST"]), Path(environ["SIGNOFF_DIR"])


def resistive(netlist):
    """Whether a SPICE netlist holds a resistor element."""
    return any(line.startswith(("R", "r")) for line in Path(netlist).read_text().splitlines())


def versus_kit(cells, kit_netlist=KIT_NETLIST, environ=None, count=None, kit_gate_netlist=GATE_KIT_NETLIST,
               lef_folder=LEF_FOLDER, kit_lef=None):
    """The ratios to the kit cells and every cell's figures, as (name, value), at the corner that `signoff` sets.

    A flip-flop is compared with sg13g2_dfrbp_1 and an xor gate with
    sg13g2_xor2_1, each on its own bench. The kit cells' own figures follow
    those of the cells. `signoff` hands the bench one netlist that holds every
    cell of its `cell` key."""
    if isinstance(cells, str):
        raise StudyError(f"versus_kit takes a list of cells, not the string {cells!r}")
    cells = list(cells)
    if not cells:
        raise StudyError("no cell to compare with the kit's cells")
    kit_netlists = {KIT_CELL: Path(kit_netlist), GATE_KIT_CELL: Path(kit_gate_netlist)}
    for name, what in ((KIT_CELL, "flip-flop"), (GATE_KIT_CELL, "xor gate")):
        if name in cells:
            raise StudyError(f"{name} is the kit {what} that the cells are compared with")
    if len(set(cells)) != len(cells):
        raise StudyError(f"a cell is named twice in {', '.join(cells)}")
    corner, header, netlist, folder = signoff_corner(os.environ if environ is None else environ)
    against = {name: comparison(name) for name in cells}
    kits = [name for name in kit_netlists if name in against.values()]
    for name in kits:
        if not kit_netlists[name].is_file():
            raise StudyError(f"{kit_netlists[name]} does not exist; `make` writes it with `signoff extract`")
    # an extraction without wire resistance runs faster, so only like extractions compare
    if kits and netlist.is_file():
        wired = resistive(netlist)
        for name in kits:
            if resistive(kit_netlists[name]) != wired:
                raise StudyError(f"{kit_netlists[name]} and the cells' netlist differ in wire resistance; "
                                 "`make extract` writes both with the same parasitics setting")
    netlists = {**{name: netlist for name in cells}, **{name: kit_netlists[name] for name in kits}}
    gates = [name for name in netlists if against.get(name, name) == GATE_KIT_CELL]
    # every area is read before the runs, so that a missing LEF fails at once
    areas = {name: lef_area(kit_lef or kit.stdcell_lef(), name) if name in kits
             else lef_area(Path(lef_folder) / f"{name}.lef", name) for name in gates}
    included = f".include {header}\n"
    plans = {}
    for name, path in netlists.items():
        if name in gates:
            ports = spice.subcircuit_ports(path, name)
            plans[name] = [gate_job(name, corner, path, ports, folder / name, included)]
        else:
            plans[name] = plan(corner, name, path, folder / name, included)
    outputs = spice.run_all([job for jobs in plans.values() for job in jobs], count=count)
    results, at = {}, 0
    for name, jobs in plans.items():
        if name in gates:
            figures = gate_figures(outputs[at], corner.vdd, str(jobs[0].folder))
            results[name] = GateResult(name, corner, {**figures, "area": areas[name]})
        else:
            results[name] = collect(name, corner, jobs, outputs[at:at + len(jobs)])
        at += len(jobs)
    lines = []
    for name in cells:
        if against[name] == GATE_KIT_CELL:
            lines += gate_versus(results[name], results[GATE_KIT_CELL]) + gate_report(results[name])
        else:
            lines += versus(results[name], results[KIT_CELL]) + report(results[name])
    for name in kits:
        lines += gate_report(results[name]) if name == GATE_KIT_CELL else report(results[name])
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ogee.study", description="the study benches")
    commands = parser.add_subparsers(dest="command", required=True)
    against = commands.add_parser("versus-kit", help=f"flip-flops against {KIT_CELL} and xor gates against "
                                  f"{GATE_KIT_CELL}, as a bench command of `signoff`")
    against.add_argument("--cells", nargs="+", default=["dff_tgms_x1"])
    against.add_argument("--kit-netlist", default=str(KIT_NETLIST), help=f"the netlist of {KIT_CELL}")
    against.add_argument("--kit-gate-netlist", default=str(GATE_KIT_NETLIST), help=f"the netlist of {GATE_KIT_CELL}")
    against.add_argument("--lef-folder", default=str(LEF_FOLDER), help="the folder of the cells' LEF abstracts")
    one = commands.add_parser("measure", help="one cell at one corner, with the project's own models")
    one.add_argument("--cell", required=True)
    one.add_argument("--netlist", required=True)
    one.add_argument("--corner-limits", required=True, help="a limits file, such as signoff/central.limits.toml")
    one.add_argument("--corner", required=True)
    one.add_argument("--dir", help="run folder; build/study/CELL/CORNER unless given")
    one.add_argument("--step", default=STEP, help=f"largest time step of every run, {STEP} unless given")
    clock = commands.add_parser("clock", help="the delays and edges of a cell's internal clock")
    clock.add_argument("--cell", required=True)
    clock.add_argument("--netlist", required=True)
    clock.add_argument("--corner-limits", required=True, help="a limits file, such as signoff/central.limits.toml")
    clock.add_argument("--corner", required=True)
    clock.add_argument("--nets", nargs=2, default=["cn", "cp"], metavar=("FIRST", "SECOND"))
    clock.add_argument("--dir", help="run folder; build/study/CELL/CORNER/clock unless given")
    args = parser.parse_args(argv)
    began = time.monotonic()
    try:
        if args.command == "versus-kit":
            lines = versus_kit(args.cells, args.kit_netlist, kit_gate_netlist=args.kit_gate_netlist,
                               lef_folder=args.lef_folder)
        elif args.command == "clock":
            corner = spice.corner(args.corner_limits, args.corner)
            folder = Path(args.dir or Path("build") / "study" / args.cell / corner.name / "clock")
            found = internal_clock(corner, args.cell, args.netlist, args.nets, folder)
            lines = [(f"{args.cell}_{name}_ps", value / PS) for name, value in found.items()]
        else:
            corner = spice.corner(args.corner_limits, args.corner)
            folder = Path(args.dir or Path("build") / "study" / args.cell / corner.name)
            lines = report(measure(corner, args.cell, args.netlist, folder, step=args.step))
    except (SpiceError, MetricsError, StudyError, kit.KitError) as error:
        raise SystemExit(f"ogee.study: {error}")
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    print(f"the study bench took {time.monotonic() - began:.0f} s on {spice.workers()} workers", file=sys.stderr)


if __name__ == "__main__":
    main()
