import argparse
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from ogee import liberty, spice
from ogee.characterise import SETTLE, deck, instance, ramp
from ogee.latch_select import GLITCH, GLITCH_LOAD, GLITCH_TMAX
from ogee.liberty import LibertyError
from ogee.spice import Job, SpiceError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "central.limits.toml"
CORNERS = ("typ_1p20V_27C", "slow_1p08V_125C")
TYPICAL, SLOW = CORNERS

MUX = "mux2_ser"
FLOP = "dff_tgms_x1"
# the bench's net on each port of the two cells
MUX_NETS = {"D0": "d0", "D1": "d1", "CK": "ck", "Y": "y", "VDD": "vdd", "VSS": "0"}
FLOP_NETS = {"D": "d", "CLK": "clk", "Q": "d0", "VDD": "vdd", "VSS": "0"}

NS = 1e-9
PS = 1e-12
FF = 1e-15
MV = 1e-3

# the hold table's point, 80 ps on D0 and on CK, at index (1, 1)
SLEW = 0.08
POINT = (1, 1)
# D0 also moves this share of the hold's size earlier than the hold, and
# this long before it, where Y must glitch past the limit each time. The
# written hold is the passing end of a bisection to 1 ps, and Y's excursion
# there grows by some 20 mV a picosecond.
SHORT = 0.3
NEAR = 2e-12
# the pair places the flip-flop's Q about this share short of the hold
PAIR_SHORT = 0.15
EDGES = {"rise": 1, "fall": 0}

# The earlier of the clock and data ramps starts here, after the DC point has
# settled, and a run ends SETTLE["constraint"] after the later ramp ends, as
# the characteriser's glitch search does.
FIRST = 0.8e-9
# a measured shift may differ from the one placed by this much
SHIFT_SLACK = 0.5e-12

# The bench agrees with the pair where the pair's excursion lies between the
# bench's at the pair's shift this much earlier and later. The flip-flop's Q
# is no straight ramp: it nears its top more slowly than a ramp of the same
# 20 % to 80 % time, and mux2_ser's D0 inverter moves late in Q's swing. The
# bench's ramp therefore glitches more, and it gives the pair's excursion a
# few picoseconds later than the pair's shift (doc/characterisation.rst).
# The errors that the comparison must catch lie further off: half the shift
# moves D0 by some 20 ps, twice the shift by 40 ps, the other data edge by
# the 50 ps between the rise and fall holds, and CK's falling edge by half a
# clock period. `pair` runs each of them and fails where one would still
# agree.
AGREEMENT = 10e-12
PAIR_STEP = "2p"

# The hold bench runs at the step of the characteriser's glitch searches, so
# that it judges the written figure under the numerics that wrote it.
HOLD_STEP = GLITCH_TMAX

# the demonstrator's wire from the last mux2_ser to the two D pins of the 1:2 stage, about 30 um of Metal2
WIRE = 3e-15
SMALL_LOAD = 10e-15
# clock period of the delay bench, long enough for Y to settle in each half
DELAY_PERIOD = 4e-9
DELAY_STEP = "2p"

# The rate search: periods between these ends, halved this many times, each
# run judged on the last JUDGED cycles after SETTLING cycles. A clock edge is
# the 80 ps ramp until a quarter of the period is shorter, and that quarter
# from there on, so that each half period keeps a flat part at its rail.
RATE_BRACKET = (100e-12, 2e-9)
RATE_STEPS = 10
SETTLING = 8
JUDGED = 3
EDGE_SHARE = 0.25
# Y must come within this share of the supply of each rail in every judged cycle
REACH = 0.1
STEPS_PER_PERIOD = 200
# A single clock pulse, after which Y and the nodes inside start from their
# rails, gives the rate a second time, and the two must agree this closely.
# On the cell as drawn they differ by 5 % at slow_1p08V_125C and 6 % at
# typ_1p20V_27C, and a period taken for a half period would differ by 100 %.
PULSE_AGREEMENT = 0.15
# time after a single pulse for Y to return
PULSE_TAIL = 1e-9


class BenchFailure(SpiceError):
    pass


@dataclass(frozen=True)
class Files:
    """The netlists and Liberty files that the benches read. A Liberty path holds {corner}."""
    mux: Path = ROOT / "build" / "extracted" / f"{MUX}.spice"
    flop: Path = ROOT / "build" / "extracted" / f"{FLOP}.spice"
    liberty: str = str(ROOT / "lib" / "ogee_central_{corner}.lib")
    # the Liberty that gives the flip-flop's D pin, where it is not the one above
    flop_liberty: str = ""

    def library(self, corner):
        return Path(self.liberty.format(corner=corner))

    def flop_library(self, corner):
        return Path((self.flop_liberty or self.liberty).format(corner=corner))


def ps(seconds):
    return f"{seconds / PS:.1f} ps"


def mv(volts):
    return f"{volts / MV:.1f} mV"


# reading the Liberty

def indexes(library, table):
    """The D0 and CK slews of a constraint table, in ns, from the table or its template."""
    template = library.one("lu_table_template", table.name)
    variables = (template.attributes.get("variable_1"), template.attributes.get("variable_2"))
    if variables != ("constrained_pin_transition", "related_pin_transition"):
        raise LibertyError(f"template {table.name} has the variables {variables}, not D0's slew then CK's")
    return [liberty.table_index(library, table, k) for k in (1, 2)]


def hold_tables(path, cell=MUX, pin="D0", clock="CK"):
    """The hold_rising tables of a rising and a falling D0 against CK, each as its two indexes in ns and
    its rows in s."""
    library = liberty.read(path)
    found = [timing for timing in library.one("cell", cell).one("pin", pin).find("timing")
             if timing.attributes.get("timing_type") == "hold_rising"
             and timing.attributes.get("related_pin") == clock]
    if len(found) != 1:
        raise LibertyError(f"{path}: pin {pin} of {cell} has {len(found)} hold_rising groups on {clock}, not one")
    tables = {}
    for edge in EDGES:
        table = found[0].one(f"{edge}_constraint")
        data, clock_slews = indexes(library, table)
        rows = [[value * NS for value in row] for row in table.numbers("values")]
        if len(rows) != len(data) or any(len(row) != len(clock_slews) for row in rows):
            raise LibertyError(f"{path}: the {edge}_constraint of {pin} is not {len(data)} by {len(clock_slews)}")
        tables[edge] = (data, clock_slews, rows)
    return tables


def written_hold(path, data_slew=SLEW):
    """The hold of a rising and a falling D0 at CK's 80 ps slew, in s, read at the table's point of
    80 ps on D0 or, for another D0 slew, on a straight line between the entries either side of it."""
    found = {}
    for edge, (data, clock_slews, rows) in hold_tables(path).items():
        if len(clock_slews) <= POINT[1] or not math.isclose(clock_slews[POINT[1]], SLEW):
            raise LibertyError(f"{path}: the CK slews of D0's hold are {clock_slews}, without {SLEW} ns at "
                               f"entry {POINT[1]}")
        if math.isclose(data_slew, SLEW):
            if len(data) <= POINT[0] or not math.isclose(data[POINT[0]], SLEW):
                raise LibertyError(f"{path}: the D0 slews of its hold are {data}, without {SLEW} ns at "
                                   f"entry {POINT[0]}")
            found[edge] = rows[POINT[0]][POINT[1]]
            continue
        if not data[0] <= data_slew <= data[-1]:
            raise LibertyError(f"{path}: a D0 slew of {data_slew} ns lies outside its hold table's {data}")
        upper = next(k for k in range(1, len(data)) if data_slew <= data[k])
        share = (data_slew - data[upper - 1]) / (data[upper] - data[upper - 1])
        below, above = rows[upper - 1][POINT[1]], rows[upper][POINT[1]]
        found[edge] = below + share * (above - below)
    return found


def pin_capacitance(path, cell=FLOP, pin="D"):
    library = liberty.read(path)
    value = library.one("cell", cell).one("pin", pin).get("capacitance")
    try:
        return float(value) * 1e-12
    except ValueError:
        raise LibertyError(f"{path}: the capacitance of {cell} pin {pin} is {value!r}") from None


def demonstrator_load(files, corner_name):
    """Two D pins of dff_tgms_x1 and the wire to them, in F."""
    return 2 * pin_capacitance(files.flop_library(corner_name)) + WIRE


# decks

def ramp_points(start_level, end_level, middle, full, vdd):
    return [(middle - full / 2, start_level * vdd), (middle + full / 2, end_level * vdd)]


@dataclass(frozen=True)
class Glitch:
    """D0 moves to `level` `shift` after CK's rising edge, both at 50 %, while D1 and the latch hold the
    other level. clock_edge "fall" places D0 against CK's falling edge, one of the errors that the pair
    comparison must catch."""
    level: int
    shift: float
    data_full: float
    clock_full: float
    clock_edge: str = "rise"

    @property
    def held(self):
        return 1 - self.level

    def edge(self):
        """CK's 50 % point, which puts the earlier ramp's start at FIRST."""
        return FIRST + max(self.clock_full / 2, self.data_full / 2 - self.shift)

    def stop(self):
        edge = self.edge()
        return max(edge + self.clock_full / 2, edge + self.shift + self.data_full / 2) + SETTLE["constraint"]


def glitch_job(corner, netlist, ports, glitch, folder, step=HOLD_STEP):
    """One copy of mux2_ser, loaded as the characteriser loads it, whose Y's excursion is measured from
    the first ramp's start to the end."""
    vdd = corner.vdd
    edge = glitch.edge()
    clock = [(0.0, 0.0)]
    if glitch.clock_edge == "rise":
        clock += ramp_points(0, 1, edge, glitch.clock_full, vdd)
        crossing = "rise=1"
    else:
        # a fast rising edge first closes the latch on D1's level
        fast = ramp(0.01)
        clock += ramp_points(0, 1, FIRST / 2, fast, vdd) + ramp_points(1, 0, edge, glitch.clock_full, vdd)
        crossing = "fall=1"
    data = [(0.0, glitch.held * vdd)] + ramp_points(glitch.held, glitch.level, edge + glitch.shift,
                                                     glitch.data_full, vdd)
    stop = glitch.stop()
    kind = "min" if glitch.held else "max"
    body = [f"vdd vdd 0 {vdd:g}", f"vck ck 0 {spice.pwl(clock)}", f"vd0 d0 0 {spice.pwl(data)}",
            f"vd1 d1 0 {glitch.held * vdd:g}", instance(0, MUX, ports, MUX_NETS),
            f"cload y 0 {GLITCH_LOAD:g}p", ".save v(ck) v(d0) v(y)",
            f".meas tran peak {kind} v(y) from={FIRST:.9g} to={stop - 1e-12:.9g}",
            f".meas tran clock when v(ck)={vdd / 2:.6g} {crossing} td={FIRST:.9g}",
            f".meas tran data when v(d0)={vdd / 2:.6g} cross=1 td={FIRST:.9g}"]
    title = f"{MUX} D0 to {glitch.level} {ps(glitch.shift)} after CK's {glitch.clock_edge}"
    return Job(deck(title, corner, netlist, body, f".tran 1p {stop:.9g} 0 {step}"), folder,
               ["peak", "clock", "data"])


def excursion(values, glitch, vdd, where):
    """Y's largest excursion from its held rail, in V, once the run has placed D0 where it was asked."""
    placed = values["data"] - values["clock"]
    if abs(placed - glitch.shift) > SHIFT_SLACK:
        raise SpiceError(f"{where}: D0 crossed 50 % {ps(placed)} after CK, not {ps(glitch.shift)}")
    return vdd - values["peak"] if glitch.held else values["peak"]


# the hold bench

@dataclass(frozen=True)
class Point:
    """D0's edge, its 50 % time after CK's rising 50 % in s, and Y's largest excursion from its rail in V."""
    edge: str
    shift: float
    excursion: float


def judge(vdd, at_hold, short, corner="", *, near):
    """Passes where Y stays within GLITCH x VDD of its rail with D0 moving at the hold, and leaves it with
    D0 moving NEAR earlier and 30 % short of the hold, for a rising and a falling D0. Returns the largest
    excursion at the hold and the least one short of it.

    The run NEAR before the hold fails a hold that was written later than it
    need be, which the run 30 % short cannot see."""
    limit = GLITCH * vdd
    where = f"{corner}: " if corner else ""
    runs = (("at the hold", at_hold), ("short of the hold", short), ("just before the hold", near))
    for name, points in runs:
        edges = sorted(point.edge for point in points)
        if edges != sorted(EDGES):
            raise BenchFailure(f"{where}the runs {name} have D0 edges {edges}, not one rise and one fall")
        for point in points:
            if not (math.isfinite(point.excursion) and math.isfinite(point.shift)):
                raise BenchFailure(f"{where}D0 {point.edge} {name} has no finite figure: {point}")
    failures = [f"{where}D0 {point.edge} at {ps(point.shift)}, its hold, takes Y {mv(point.excursion)} from its "
                f"rail, past the limit of {mv(limit)}" for point in at_hold if point.excursion > limit]
    failures += [f"{where}D0 {point.edge} at {ps(point.shift)}, {SHORT:.0%} short of its hold, takes Y only "
                 f"{mv(point.excursion)} from its rail, within the limit of {mv(limit)}"
                 for point in short if not point.excursion > limit]
    failures += [f"{where}D0 {point.edge} at {ps(point.shift)}, {ps(NEAR)} before its hold, takes Y only "
                 f"{mv(point.excursion)} from its rail, within the limit of {mv(limit)}, so the hold is later "
                 "than it need be" for point in near if not point.excursion > limit]
    if failures:
        raise BenchFailure("; ".join(failures))
    return max(at_hold, key=lambda point: point.excursion), min(short, key=lambda point: point.excursion)


@dataclass
class HoldPlan:
    corner: spice.Corner
    runs: list


def plan_hold(corner, files, folder, step=HOLD_STEP):
    """The six runs of one corner: each D0 edge at its written hold, NEAR before it and 30 % short of it."""
    holds = written_hold(files.library(corner.name))
    ports = spice.subcircuit_ports(files.mux, MUX)
    full = ramp(SLEW)
    runs = []
    for edge, level in EDGES.items():
        hold = holds[edge]
        for kind, shift in (("hold", hold), ("near", hold - NEAR), ("short", hold - SHORT * abs(hold))):
            glitch = Glitch(level, shift, full, full)
            job = glitch_job(corner, files.mux, ports, glitch, Path(folder) / f"{edge}_{kind}", step)
            runs.append((edge, kind, glitch, job))
    return HoldPlan(corner, runs)


def read_hold(plan, outputs):
    """The points at the hold, 30 % short of it and just before it, as judge() takes them."""
    found = {"hold": [], "short": [], "near": []}
    for (edge, kind, glitch, job), values in zip(plan.runs, outputs):
        found[kind].append(Point(edge, glitch.shift, excursion(values, glitch, plan.corner.vdd, str(job.folder))))
    return found["hold"], found["short"], found["near"]


def hold_benches(corner_names, files, runs, step=HOLD_STEP):
    """Every corner's runs at once. Returns the printed lines and the failures."""
    plans = [plan_hold(spice.corner(LIMITS, name), files, Path(runs) / "hold" / name, step) for name in corner_names]
    outputs = iter(spice.run_all([job for plan in plans for *_, job in plan.runs]))
    lines = [f"{'corner':<16} {'D0':<5} {'hold':>9} {'at hold':>9} {'before':>9} {'short':>9} {'at short':>9} "
             f"{'limit':>8}"]
    failures = []
    for plan in plans:
        at_hold, short, near = read_hold(plan, [next(outputs) for _ in plan.runs])
        limit = GLITCH * plan.corner.vdd
        for one, other, close in zip(at_hold, short, near):
            lines.append(f"{plan.corner.name:<16} {one.edge:<5} {ps(one.shift):>9} {mv(one.excursion):>9} "
                         f"{mv(close.excursion):>9} {ps(other.shift):>9} {mv(other.excursion):>9} {mv(limit):>8}")
        try:
            judge(plan.corner.vdd, at_hold, short, plan.corner.name, near=near)
        except BenchFailure as error:
            failures.append(str(error))
    return lines, failures


# the flip-flop and the mux together

@dataclass(frozen=True)
class Pair:
    """dff_tgms_x1 captures `held`, then launches `level` on its CLK's second rising edge. mux2_ser's CK is
    the same clock `delay` later, and D1 holds the latch at `held`."""
    level: int
    delay: float

    @property
    def held(self):
        return 1 - self.level


# the flip-flop's rising clock edges, its high time, D's edge and the time after the last edge
PAIR_RISES = (0.4e-9, 2.4e-9)
PAIR_HIGH = 1e-9
PAIR_DATA = 1.9e-9
PAIR_TAIL = 1e-9


def pair_clock(vdd, delay, full):
    points = [(0.0, 0.0)]
    for rise in PAIR_RISES:
        points += ramp_points(0, 1, rise + delay, full, vdd) + ramp_points(1, 0, rise + delay + PAIR_HIGH, full, vdd)
    return points


def pair_job(corner, files, pair, folder, step=PAIR_STEP):
    vdd = corner.vdd
    full = ramp(SLEW)
    mux_ports = spice.subcircuit_ports(files.mux, MUX)
    flop_ports = spice.subcircuit_ports(files.flop, FLOP)
    launch = PAIR_RISES[1]
    start = launch - full / 2
    stop = launch + pair.delay + PAIR_HIGH + full + PAIR_TAIL
    data = [(0.0, pair.held * vdd)] + ramp_points(pair.held, pair.level, PAIR_DATA, full, vdd)
    kind = "min" if pair.held else "max"
    edge = "rise" if pair.level else "fall"
    # Y is judged until mux2_ser's CK falls again and selects the new D0
    end = launch + pair.delay + PAIR_HIGH - full / 2
    body = [f"vdd vdd 0 {vdd:g}", f"vclk clk 0 {spice.pwl(pair_clock(vdd, 0.0, full))}",
            f"vck ck 0 {spice.pwl(pair_clock(vdd, pair.delay, full))}", f"vd d 0 {spice.pwl(data)}",
            f"vd1 d1 0 {pair.held * vdd:g}", instance("flop", FLOP, flop_ports, FLOP_NETS),
            instance("mux", MUX, mux_ports, MUX_NETS), f"cload y 0 {GLITCH_LOAD:g}p",
            ".save v(clk) v(ck) v(d) v(d0) v(y)",
            f".meas tran clock when v(ck)={vdd / 2:.6g} rise=1 td={start:.9g}",
            f".meas tran flop_clock when v(clk)={vdd / 2:.6g} rise=1 td={start:.9g}",
            f".meas tran peak {kind} v(y) from={start:.9g} to={end:.9g}"]
    for share in (0.2, 0.5, 0.8):
        body.append(f".meas tran q{round(share * 100)} when v(d0)={share * vdd:.6g} {edge}=1 td={start:.9g}")
    title = f"{FLOP} launching {pair.level} into D0 of {MUX}, whose CK comes {ps(pair.delay)} later"
    return Job(deck(title, corner, files.mux, body, f".tran 1p {stop:.9g} 0 {step}", others=[files.flop]), folder,
               ["clock", "flop_clock", "peak", "q20", "q50", "q80"])


@dataclass(frozen=True)
class PairResult:
    shift: float
    slew: float
    excursion: float
    clock_to_q: float


def read_pair(values, pair, vdd, where):
    placed = values["clock"] - values["flop_clock"]
    if abs(placed - pair.delay) > SHIFT_SLACK:
        raise SpiceError(f"{where}: mux2_ser's CK crossed 50 % {ps(placed)} after the flip-flop's, "
                         f"not {ps(pair.delay)}")
    slew = values["q80"] - values["q20"] if pair.level else values["q20"] - values["q80"]
    if not slew > 0:
        raise SpiceError(f"{where}: D0's 20 % to 80 % time is {ps(slew)}")
    shift = values["q50"] - values["clock"]
    found = vdd - values["peak"] if pair.held else values["peak"]
    return PairResult(shift, slew, found, values["q50"] - values["flop_clock"])


def agrees(pair_excursion, window):
    """Whether the pair's excursion lies within the bench's at the pair's shift AGREEMENT either side."""
    return min(window) <= pair_excursion <= max(window)


def variants(level, data_full, clock_full):
    """The bench, and the errors that the comparison must catch, each as the run at a given shift."""
    return {
        "bench": lambda shift: Glitch(level, shift, data_full, clock_full),
        "twice the shift": lambda shift: Glitch(level, 2 * shift, data_full, clock_full),
        "half the shift": lambda shift: Glitch(level, shift / 2, data_full, clock_full),
        "CK's falling edge": lambda shift: Glitch(level, shift, data_full, clock_full, "fall"),
        "other data edge": lambda shift: Glitch(1 - level, shift, data_full, clock_full),
    }


def equivalent_shift(points, target):
    """The shift at which straight lines between measured (shift, excursion) points give the target,
    and beyond the points the line through the nearest two."""
    points = sorted(points)
    segments = list(zip(points, points[1:]))
    inside = [(first, second) for first, second in segments if min(first[1], second[1]) <= target
              <= max(first[1], second[1])]
    (s1, e1), (s2, e2) = inside[0] if inside else min(
        segments, key=lambda pair: min(abs(pair[0][1] - target), abs(pair[1][1] - target)))
    if e1 == e2:
        return math.nan
    return s1 + (target - e1) * (s2 - s1) / (e2 - e1)


def pair_bench(files, runs, edge="rise", corner_name=TYPICAL):
    """Returns the printed lines and the failures."""
    corner = spice.corner(LIMITS, corner_name)
    vdd = corner.vdd
    level = EDGES[edge]
    folder = Path(runs) / "pair" / corner_name
    full = ramp(SLEW)

    # A first run, with mux2_ser's CK well after Q moves, gives Q's delay and
    # slew. The target is short of the hold that the Liberty gives at that
    # slew, since Q is faster than the table's 80 ps point.
    probe = Pair(level, PAIR_HIGH / 2)
    values = spice.run_all([pair_job(corner, files, probe, folder / "probe")])[0]
    first = read_pair(values, probe, vdd, str(folder / "probe"))
    hold = written_hold(files.library(corner_name), first.slew / NS)[edge]
    target = hold - PAIR_SHORT * abs(hold)
    pair = Pair(level, first.clock_to_q - target)
    values = spice.run_all([pair_job(corner, files, pair, folder / "pair")])[0]
    found = read_pair(values, pair, vdd, str(folder / "pair"))

    ports = spice.subcircuit_ports(files.mux, MUX)
    offsets = (-AGREEMENT, 0.0, AGREEMENT)
    # the bench also runs halfway between, for the shift at which it gives the pair's excursion
    finer = (-AGREEMENT, -AGREEMENT / 2, 0.0, AGREEMENT / 2, AGREEMENT)
    planned = []
    for name, make in variants(level, found.slew / 0.6, full).items():
        for offset in finer if name == "bench" else offsets:
            glitch = make(found.shift + offset)
            where = folder / ("".join(c if c.isalnum() else "_" for c in name) + f"_{offset / PS:+.0f}ps")
            planned.append((name, offset, glitch, glitch_job(corner, files.mux, ports, glitch, where, PAIR_STEP)))
    measured = {}
    for (name, offset, glitch, job), values in zip(planned, spice.run_all([job for *_, job in planned])):
        measured.setdefault(name, {})[offset] = (glitch.shift, excursion(values, glitch, vdd, str(job.folder)))

    limit = GLITCH * vdd
    same = equivalent_shift(list(measured["bench"].values()), found.excursion)
    lines = [f"{corner_name}, D0 {edge}, written hold {ps(hold)} at D0's slew of {ps(first.slew)}, "
             f"target {ps(target)}, limit {mv(limit)}",
             f"flip-flop CLK to Q {ps(found.clock_to_q)}, mux CK {ps(pair.delay)} after the flip-flop's CLK",
             f"pair: shift {ps(found.shift)}, D0 slew {ps(found.slew)}, excursion {mv(found.excursion)}, "
             f"which the bench gives at {ps(same)}, {ps(same - found.shift)} later",
             f"{f'run at the shift and {ps(AGREEMENT)} either side':<40} {'shifts':>26} {'excursions':>32}"]
    for name, found_here in measured.items():
        shifts = " ".join(f"{found_here[offset][0] / PS:8.1f}" for offset in offsets)
        excursions = " ".join(f"{found_here[offset][1] / MV:10.1f}" for offset in offsets)
        lines.append(f"{name:<40} {shifts:>26} {excursions:>32}")
    windows = {name: (found_here[-AGREEMENT][1], found_here[AGREEMENT][1]) for name, found_here in measured.items()}
    return lines, judge_pair(vdd, found.excursion, windows, corner_name)


def judge_pair(vdd, pair_excursion, windows, corner=""):
    """The failures of the comparison. windows gives, for the bench and for each error it must catch,
    the excursions at the pair's shift AGREEMENT earlier and later."""
    limit = GLITCH * vdd
    where = f"{corner}: " if corner else ""
    failures = []
    if not limit < pair_excursion < vdd - limit:
        failures.append(f"{where}the pair's Y moves {mv(pair_excursion)}, not between the limit {mv(limit)} "
                        f"and a full swing, {PAIR_SHORT:.0%} short of the written hold")
    if not agrees(pair_excursion, windows["bench"]):
        failures.append(f"{where}the pair's excursion {mv(pair_excursion)} lies outside the bench's "
                        f"{mv(min(windows['bench']))} to {mv(max(windows['bench']))} at its shift "
                        f"{ps(AGREEMENT)} either side")
    for name, window in windows.items():
        if name != "bench" and agrees(pair_excursion, window):
            failures.append(f"{where}the bench with {name} gives {mv(min(window))} to {mv(max(window))}, which "
                            f"holds the pair's {mv(pair_excursion)}, so the comparison cannot tell that error apart")
    return failures


# speed

def delay_job(corner, files, loads, folder):
    """Copies with D0 high and D1 low, where Y falls on CK's rise and rises on its fall, and with D0 low
    and D1 high, where it does the opposite, at each load. CK's edges are 80 ps; its second cycle is
    measured."""
    vdd = corner.vdd
    full = ramp(SLEW)
    ports = spice.subcircuit_ports(files.mux, MUX)
    period = DELAY_PERIOD
    clock = [(0.0, 0.0)]
    for cycle in range(2):
        rise = 0.5e-9 + cycle * period
        clock += ramp_points(0, 1, rise, full, vdd) + ramp_points(1, 0, rise + period / 2, full, vdd)
    edges = {"rise": 0.5e-9 + period, "fall": 0.5e-9 + 1.5 * period}
    body = [f"vdd vdd 0 {vdd:g}", f"vck ck 0 {spice.pwl(clock)}", f"vhigh high 0 {vdd:g}", "vlow low 0 0"]
    names = []
    plan = []
    for k, load in enumerate(loads):
        for first in (1, 0):
            tag = f"{k}{first}"
            nets = {**MUX_NETS, "D0": "high" if first else "low", "D1": "low" if first else "high", "Y": f"y{tag}"}
            body += [instance(tag, MUX, ports, nets), f"cload{tag} y{tag} 0 {load:.6g}", f".save v(y{tag})"]
            for clock_edge, middle in edges.items():
                # D0 high: Y falls on CK's rise and rises on its fall
                output = ("fall" if clock_edge == "rise" else "rise") if first else clock_edge
                low, high = (0.2, 0.8) if output == "rise" else (0.8, 0.2)
                start = middle - full / 2
                for name, share in (("a", low), ("m", 0.5), ("b", high)):
                    body.append(f".meas tran {name}{tag}{clock_edge[0]} when v(y{tag})={share * vdd:.6g} "
                                f"{output}=1 td={start:.9g}")
                    names.append(f"{name}{tag}{clock_edge[0]}")
                plan.append((load, clock_edge, output, tag, middle))
    stop = 0.5e-9 + 2 * period
    title = f"{MUX} CK to Y at 80 ps clock edges"
    return Job(deck(title, corner, files.mux, body, f".tran 1p {stop:.9g} 0 {DELAY_STEP}"), folder, names), plan


def read_delays(values, plan, where):
    """(load, CK edge, Y edge, delay, slew) of each measured edge."""
    rows = []
    for load, clock_edge, output, tag, middle in plan:
        key = f"{tag}{clock_edge[0]}"
        delay = values[f"m{key}"] - middle
        slew = values[f"b{key}"] - values[f"a{key}"]
        if not (delay > 0 and slew > 0):
            raise SpiceError(f"{where}: Y {output} on CK {clock_edge} into {load / FF:.1f} fF has delay "
                             f"{ps(delay)} and slew {ps(slew)}")
        rows.append((load, clock_edge, output, delay, slew))
    return rows


def edge_time(period):
    """The full ramp of each clock edge at a period."""
    return min(ramp(SLEW), EDGE_SHARE * period)


def rate_job(corner, files, load, period, folder):
    """D0 high and D1 low, so that Y is CK's complement, at a 50 % duty clock of the period. Y's highest
    and lowest level in each of the last JUDGED cycles."""
    vdd = corner.vdd
    full = edge_time(period)
    ports = spice.subcircuit_ports(files.mux, MUX)
    delay = 0.2e-9
    cycles = SETTLING + JUDGED
    stop = delay + cycles * period
    nets = {**MUX_NETS, "D0": "high", "D1": "0"}
    body = [f"vdd vdd 0 {vdd:g}", f"vhigh high 0 {vdd:g}",
            f"vck ck 0 pulse(0 {vdd:g} {delay:.9g} {full:.9g} {full:.9g} {period / 2 - full:.9g} {period:.9g})",
            instance(0, MUX, ports, nets), f"cload y 0 {load:.6g}", ".save v(ck) v(y)"]
    names = []
    for cycle in range(SETTLING, cycles):
        begin, end = delay + cycle * period, delay + (cycle + 1) * period
        body += [f".meas tran high{cycle} max v(y) from={begin:.9g} to={end:.9g}",
                 f".meas tran low{cycle} min v(y) from={begin:.9g} to={end:.9g}"]
        names += [f"high{cycle}", f"low{cycle}"]
    title = f"{MUX} Y as CK's complement at a {ps(period)} period"
    step = f"{period / STEPS_PER_PERIOD / PS:.3g}p"
    return Job(deck(title, corner, files.mux, body, f".tran 1p {stop:.9g} 0 {step}"), folder, names)


def reaches(values, vdd):
    """Whether Y came within REACH x VDD of both rails in every judged cycle, and its worst levels."""
    highs = [value for name, value in values.items() if name.startswith("high")]
    lows = [value for name, value in values.items() if name.startswith("low")]
    if len(highs) != JUDGED or len(lows) != JUDGED:
        raise SpiceError(f"the rate run printed {len(highs)} highs and {len(lows)} lows, not {JUDGED} of each")
    high, low = min(highs), max(lows)
    return high >= (1 - REACH) * vdd and low <= REACH * vdd, high, low


def highest_rate(corner, files, load, folder):
    """The shortest period of RATE_BRACKET at which Y reaches both rails, after RATE_STEPS halvings.

    Returns the period, Y's worst levels there and the folder of that run."""
    vdd = corner.vdd
    short, long = RATE_BRACKET

    def trial(period, name):
        values = spice.run_all([rate_job(corner, files, load, period, Path(folder) / name)])[0]
        return (*reaches(values, vdd), Path(folder) / name)

    passed, high, low, where = trial(long, "long")
    if not passed:
        raise SpiceError(f"{folder}: Y does not reach its rails even at {ps(long)}, the bracket's long end")
    if trial(short, "short")[0]:
        raise SpiceError(f"{folder}: Y reaches its rails at {ps(short)}, the bracket's short end")
    best = (long, high, low, where)
    for step in range(RATE_STEPS):
        middle = (short + long) / 2
        passed, high, low, where = trial(middle, f"step{step}")
        if passed:
            long, best = middle, (middle, high, low, where)
        else:
            short = middle
    return best


def pulse_job(corner, files, load, width, phase, folder):
    """One clock pulse, high or low, of `width` at 50 %, with the edges that the rate bench uses at a
    half period of that width, after a rest long enough for Y to settle. D0 is high and D1 low, so Y
    moves against the pulse. Y's farthest level from its resting rail, from the pulse to its end."""
    vdd = corner.vdd
    full = edge_time(2 * width)
    ports = spice.subcircuit_ports(files.mux, MUX)
    rest = 2e-9
    base = 0 if phase == "high" else 1
    clock = [(0.0, 0.0)]
    if base:
        # the latch loads D1 before the clock rests high
        clock += ramp_points(0, 1, rest / 4, full, vdd)
    clock += ramp_points(base, 1 - base, rest, full, vdd) + ramp_points(1 - base, base, rest + width, full, vdd)
    stop = rest + width + full / 2 + PULSE_TAIL
    kind = "min" if phase == "high" else "max"
    body = [f"vdd vdd 0 {vdd:g}", f"vhigh high 0 {vdd:g}", f"vck ck 0 {spice.pwl(clock)}",
            instance(0, MUX, ports, {**MUX_NETS, "D0": "high", "D1": "0"}), f"cload y 0 {load:.6g}",
            ".save v(ck) v(y)", f".meas tran far {kind} v(y) from={rest - full / 2:.9g} to={stop - 1e-12:.9g}"]
    title = f"{MUX} Y against one {phase} CK pulse of {ps(width)}"
    return Job(deck(title, corner, files.mux, body, f".tran 1p {stop:.9g} 0 {DELAY_STEP}"), folder, ["far"])


def narrowest_pulse(corner, files, load, phase, folder):
    """The narrowest pulse of RATE_BRACKET's halves, after RATE_STEPS halvings, across which Y comes within
    REACH x VDD of the rail it moves to."""
    vdd = corner.vdd
    short, long = (end / 2 for end in RATE_BRACKET)

    def passes(width, name):
        far = spice.run_all([pulse_job(corner, files, load, width, phase, Path(folder) / name)])[0]["far"]
        return far <= REACH * vdd if phase == "high" else far >= (1 - REACH) * vdd

    if not passes(long, "long"):
        raise SpiceError(f"{folder}: Y does not reach its rail even across a pulse of {ps(long)}")
    if passes(short, "short"):
        raise SpiceError(f"{folder}: Y reaches its rail across a pulse of {ps(short)}, the bracket's short end")
    for step in range(RATE_STEPS):
        middle = (short + long) / 2
        if passes(middle, f"step{step}"):
            long = middle
        else:
            short = middle
    return long


def pulse_rate(corner, files, load, folder):
    """The half-rate clock whose half period is the wider of the narrowest high and low pulses, in Hz."""
    widths = [narrowest_pulse(corner, files, load, phase, Path(folder) / phase) for phase in ("high", "low")]
    return 1 / (2 * max(widths)), widths


def rates_agree(periodic, single):
    """Whether the periodic bench's rate lies within PULSE_AGREEMENT of the one from single pulses."""
    return abs(periodic / single - 1) <= PULSE_AGREEMENT


def speed_bench(corner_names, files, runs, rate_corner=SLOW):
    lines = [f"{'corner':<16} {'load':>8} {'CK':<5} {'Y':<5} {'delay':>9} {'slew':>9}"]
    planned = []
    for name in corner_names:
        corner = spice.corner(LIMITS, name)
        loads = (SMALL_LOAD, demonstrator_load(files, name))
        job, plan = delay_job(corner, files, loads, Path(runs) / "speed" / name / "delays")
        planned.append((corner, job, plan))
    outputs = spice.run_all([job for _, job, _ in planned])
    for (corner, job, plan), values in zip(planned, outputs):
        for load, clock_edge, output, delay, slew in read_delays(values, plan, str(job.folder)):
            lines.append(f"{corner.name:<16} {load / FF:>5.1f} fF {clock_edge:<5} {output:<5} "
                         f"{ps(delay):>9} {ps(slew):>9}")

    corner = spice.corner(LIMITS, rate_corner)
    load = demonstrator_load(files, rate_corner)
    period, high, low, where = highest_rate(corner, files, load, Path(runs) / "speed" / rate_corner / "rate")
    full = edge_time(period)
    lines += [f"highest half-rate clock at {rate_corner}: {1 / period / 1e9:.2f} GHz, period {ps(period)}",
              f"  into {load / FF:.1f} fF, D0 high and D1 low, 50 % duty, clock edges {ps(full)} full "
              f"({ps(0.6 * full)} 20 % to 80 %), {SETTLING} cycles settling and {JUDGED} judged,",
              f"  Y between {mv(low)} and {mv(high)} against {mv(REACH * corner.vdd)} and "
              f"{mv((1 - REACH) * corner.vdd)}, {RATE_STEPS} halvings of {ps(RATE_BRACKET[0])} to "
              f"{ps(RATE_BRACKET[1])}, run in {where}"]
    return lines


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="ogee.serialiser", description="benches of mux2_ser")
    parser.add_argument("--mux", type=Path, default=Files.mux, help="mux2_ser's netlist")
    parser.add_argument("--flop", type=Path, default=Files.flop, help="dff_tgms_x1's netlist")
    parser.add_argument("--liberty", default=Files.liberty, help="Liberty of each corner, with {corner} in its path")
    parser.add_argument("--flop-liberty", default="", help="Liberty that gives dff_tgms_x1's D pin, if another")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "serialiser", help="folder of the runs")
    commands = parser.add_subparsers(dest="command", required=True)
    hold = commands.add_parser("hold", help="D0 at its written hold and 30 %% short of it")
    hold.add_argument("--corner", nargs="+", default=list(CORNERS))
    hold.add_argument("--step", default=HOLD_STEP, help=f"largest time step, {HOLD_STEP} unless given")
    pair = commands.add_parser("pair", help="dff_tgms_x1 driving D0, against the bench at its shift")
    pair.add_argument("--corner", default=TYPICAL)
    pair.add_argument("--edge", choices=sorted(EDGES), default="rise")
    speed = commands.add_parser("speed", help="CK to Y and the highest half-rate clock")
    speed.add_argument("--corner", nargs="+", default=list(CORNERS))
    speed.add_argument("--rate-corner", default=SLOW)
    args = parser.parse_args(argv)
    files = Files(args.mux, args.flop, args.liberty, args.flop_liberty)
    began = time.monotonic()
    try:
        if args.command == "hold":
            lines, failures = hold_benches(args.corner, files, args.runs, args.step)
        elif args.command == "pair":
            lines, failures = pair_bench(files, args.runs, args.edge, args.corner)
        else:
            lines, failures = speed_bench(args.corner, files, args.runs, args.rate_corner), []
    except (SpiceError, LibertyError) as error:
        raise SystemExit(f"ogee.serialiser: {error}")
    for line in lines:
        print(line)
    sys.stdout.flush()
    print(f"the {args.command} bench took {time.monotonic() - began:.0f} s", file=sys.stderr)
    if failures:
        raise SystemExit("ogee.serialiser: " + "\n".join(failures))


if __name__ == "__main__":
    main()
