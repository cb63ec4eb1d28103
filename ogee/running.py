import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from ogee import block, liberty, spice
from ogee.characterise import NS, deck, instance, ramp
from ogee.divider import Divider, initial, state_check
from ogee.liberty import LibertyError
from ogee.spice import Job, SpiceError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "central.limits.toml"
NETLIST = ROOT / "build" / "extracted" / "div2.spice"
CORNERS = ("typ_1p20V_27C", "slow_1p08V_125C")

# clock slew in ns and load on each output in pF, two points of the Liberty grid
POINTS = ((0.01, 0.001), (0.08, 0.01))

# A clock of 50 % duty whose rising edges come at FIRST, FIRST + PERIOD and
# so on. The third edge takes Q up and the fourth down, each after at least
# two full cycles of the clock.
PERIOD = 2e-9
FIRST = 1e-9
MEASURED = {"rise": 2, "fall": 3}
STOP = FIRST + 4 * PERIOD

# a Liberty table is met within this share of its value or this time, whichever is larger
SHARE = 0.05
FLOOR = 2e-12

# an output counts as at its rail within this share of the supply
SETTLED = 0.1

# each output's node and edge at the rising clock that takes Q up or down
ARCS = (("q", "rise", "rise"), ("qb", "fall", "rise"), ("q", "fall", "fall"), ("qb", "rise", "fall"))


class RunningError(RuntimeError):
    pass


@dataclass(frozen=True)
class Found:
    corner: str
    slew: float
    load: float
    pin: str
    table: str
    running: float
    written: float

    @property
    def allowed(self):
        return max(SHARE * abs(self.written), FLOOR)

    @property
    def met(self):
        return abs(self.running - self.written) <= self.allowed


def clock_source(vdd, slew_ns):
    full = ramp(slew_ns)
    if not full < PERIOD / 2:
        raise RunningError(f"a clock slew of {slew_ns} ns does not fit in half of a {PERIOD / NS:g} ns period")
    return f"pulse(0 {vdd:g} {FIRST - full / 2:.6g} {full:.6g} {full:.6g} {PERIOD / 2 - full:.6g} {PERIOD:.6g})"


def edge(k):
    """The 50 % time of the k-th rising clock edge, counted from 0."""
    return FIRST + k * PERIOD


def running_job(cell, corner, netlist, slew_ns, load_pf, folder):
    """The divider clocked from time zero, its output edges measured at the third and fourth rising clock edges."""
    vdd = corner.vdd
    ports = spice.subcircuit_ports(netlist, cell.name)
    state_check(cell, netlist)
    nets = {cell.clock: "clk", cell.output: "q", cell.complement: "qb", "VDD": "vdd", "VSS": "0"}
    body = [f"vclk clk 0 {clock_source(vdd, slew_ns)}", f"vdd vdd 0 {vdd:g}", instance(0, cell.name, ports, nets),
            f"cq q 0 {load_pf:g}p", f"cqb qb 0 {load_pf:g}p", initial(cell, 0, vdd), ".save v(clk) v(q) v(qb)"]
    names = []
    full = ramp(slew_ns)
    for node, sense, direction in ARCS:
        k = MEASURED[direction]
        before, after = edge(k) - full / 2, edge(k) + PERIOD / 2 - full / 2
        first, last = (0.2, 0.8) if sense == "rise" else (0.8, 0.2)
        tag = f"{node}_{direction}"
        body += [f".meas tran t_{tag} when v({node})={vdd / 2:.6g} {sense}=1 td={before:.6g}",
                 f".meas tran a_{tag} when v({node})={first * vdd:.6g} {sense}=1 td={before:.6g}",
                 f".meas tran b_{tag} when v({node})={last * vdd:.6g} {sense}=1 td={before:.6g}",
                 f".meas tran v0_{tag} find v({node}) at={before:.6g}",
                 f".meas tran v1_{tag} find v({node}) at={after:.6g}"]
        names += [f"t_{tag}", f"a_{tag}", f"b_{tag}", f"v0_{tag}", f"v1_{tag}"]
    title = f"{cell.name} running from time zero, clock slew {slew_ns} ns, {load_pf} pF on each output"
    return Job(deck(title, corner, netlist, body, f".tran 1p {STOP:.6g} 0 1p"), folder, names)


def read_running(values, cell, corner, slew_ns):
    """Delay and 20 % to 80 % slew in s of each output's edge, by (pin, table)."""
    vdd = corner.vdd
    found = {}
    pins = {"q": cell.output, "qb": cell.complement}
    for node, sense, direction in ARCS:
        pin, tag = pins[node], f"{node}_{direction}"
        start, end = (0, 1) if sense == "rise" else (1, 0)
        for moment, level in (("v0", start), ("v1", end)):
            value = values[f"{moment}_{tag}"]
            if abs(value - level * vdd) > SETTLED * vdd:
                raise RunningError(f"{cell.name} at {corner.name}, clock slew {slew_ns} ns: {pin} is at "
                                   f"{value:.3f} V {'before' if moment == 'v0' else 'after'} the rising clock edge "
                                   f"at {edge(MEASURED[direction]) / NS:g} ns, not at {level * vdd:.2f} V")
        delay = values[f"t_{tag}"] - edge(MEASURED[direction])
        slew = values[f"b_{tag}"] - values[f"a_{tag}"]
        if not (delay > 0 and slew > 0):
            raise RunningError(f"{cell.name} at {corner.name}, clock slew {slew_ns} ns, {pin} {sense}: delay "
                               f"{delay:.3g} s or slew {slew:.3g} s is not positive")
        found[(pin, f"cell_{sense}")] = delay
        found[(pin, f"{sense}_transition")] = slew
    return found


def grid_entry(library, group, table, index, value):
    """The position of value in a table's index, from the table or its template."""
    try:
        entries = liberty.table_index(library, table, index)
    except LibertyError as error:
        raise LibertyError(f"{group}: {error}") from None
    matches = [k for k, entry in enumerate(entries) if abs(entry - value) <= 1e-9 * max(1.0, abs(value))]
    if len(matches) != 1:
        raise LibertyError(f"{group}: index_{index} of {table.kind} is {entries}, without {value} as one entry")
    return matches[0]


def written(library, where, cell_name, pin, table_name, slew_ns, load_pf, clock="CLK"):
    """A table entry in s of a rising-edge arc of a read library, at a point of its grid."""
    group = f"{where}: {cell_name} pin {pin}"
    timings = [timing for timing in library.one("cell", cell_name).one("pin", pin).find("timing")
               if timing.attributes.get("timing_type") == "rising_edge"
               and timing.attributes.get("related_pin") == clock]
    if len(timings) != 1:
        raise LibertyError(f"{group} has {len(timings)} rising_edge arcs from {clock}, not one")
    table = timings[0].one(table_name)
    row = grid_entry(library, group, table, 1, slew_ns)
    column = grid_entry(library, group, table, 2, load_pf)
    values = table.numbers("values")
    if len(values) <= row or len(values[row]) <= column:
        raise LibertyError(f"{group}: {table_name} has no entry at row {row}, column {column}")
    return values[row][column] * NS


def compare(corner_names=CORNERS, netlist=NETLIST, lib_folder=ROOT / "lib", folder=ROOT / "build" / "running",
            cell=Divider("div2"), limits=LIMITS, count=None):
    """Every arc at every point and corner, running against the table, in that order."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SpiceError(f"netlist {netlist} does not exist; `signoff extract` writes it")
    corners = [spice.corner(limits, name) for name in corner_names]
    cases = [(corner, slew, load) for corner in corners for slew, load in POINTS]
    jobs = [running_job(cell, corner, netlist, slew, load, Path(folder) / corner.name / f"{slew}ns_{load}pF")
            for corner, slew, load in cases]
    paths = {corner.name: Path(lib_folder) / f"{block.LIBRARY}_{corner.name}.lib" for corner in corners}
    libraries = {name: liberty.read(path) for name, path in paths.items()}
    found = []
    for (corner, slew, load), values in zip(cases, spice.run_all(jobs, count=count)):
        for (pin, table), value in read_running(values, cell, corner, slew).items():
            entry = written(libraries[corner.name], paths[corner.name], cell.name, pin, table, slew, load, cell.clock)
            found.append(Found(corner.name, slew, load, pin, table, value, entry))
    return found


def report(found):
    lines = [f"{'corner':<16} {'slew':>5} {'load':>5} {'pin':<3} {'table':<16} {'running':>8} {'table':>8} "
             f"{'over':>7} {'allowed':>7}"]
    for each in found:
        lines.append(f"{each.corner:<16} {each.slew * 1000:>3.0f}ps {each.load * 1000:>3.0f}fF {each.pin:<3} "
                     f"{each.table:<16} {each.running / 1e-12:>6.1f}ps {each.written / 1e-12:>6.1f}ps "
                     f"{(each.running - each.written) / 1e-12:>+5.1f}ps {each.allowed / 1e-12:>5.1f}ps"
                     f"{'' if each.met else '  outside'}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ogee.running",
                                     description="div2's arcs in a running divider against its Liberty")
    parser.add_argument("--corner", nargs="+", default=list(CORNERS))
    parser.add_argument("--lib", type=Path, default=ROOT / "lib", help="folder of the Liberty files")
    args = parser.parse_args(argv)
    try:
        found = compare(args.corner, lib_folder=args.lib)
    except (SpiceError, LibertyError, RunningError) as error:
        print(f"running divider: {error}", file=sys.stderr)
        return 2
    print(report(found))
    outside = [each for each in found if not each.met]
    print(f"{len(found) - len(outside)} of {len(found)} entries within {SHARE:.0%} or {FLOOR / 1e-12:g} ps")
    return 1 if outside else 0


if __name__ == "__main__":
    sys.exit(main())
