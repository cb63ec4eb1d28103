import argparse
import os
from pathlib import Path

from ogee import block, kit, netlist

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "demo" / "demonstrator.cdl"
CELLS = ("dff_tgms_x1", "div2", "prbs_xor", "mux2_ser")
FOLDER = ROOT / "build" / "demo" / "timing"
# the half-rate period at the stated 4 Gb/s
PERIOD_NS = 0.5
# The search for the highest rate halves the span of half-rate periods
# down to a picosecond, and a period that still fails at the slow end fails the run.
FASTEST_NS, SLOWEST_NS = 0.1, 5.0
RESOLUTION_NS = 0.001


class TimingError(RuntimeError):
    pass


def script(corner, period, structure, root=ROOT):
    """OpenSTA commands that time the demonstrator's netlist at one corner and half-rate period in ns."""
    files = {"netlist": Path(structure), "constraints": Path(root) / "demo" / "demonstrator.sdc",
             "Liberty": Path(root) / "lib" / f"{block.LIBRARY}_{corner}.lib"}
    for what, path in files.items():
        if not path.is_file():
            raise TimingError(f"the demonstrator's {what} {path} is missing")
    if not period > 0:
        raise TimingError(f"a half-rate period of {period} ns")
    return "\n".join([
        f"read_liberty {block.kit_liberty(corner)}", f"read_liberty {files['Liberty']}",
        f"read_verilog {files['netlist']}", "link_design demonstrator",
        f"set half_rate_period {period:.6g}", f"read_sdc {files['constraints']}",
        # an unclocked register or an unconstrained endpoint prints a warning, which fails the run
        "check_setup -verbose",
        "report_clock_properties",
        "report_checks -path_delay max -format end -group_path_count 10",
        "report_checks -path_delay min -format end -group_path_count 10",
        "report_checks -path_delay max -fields {slew cap input_pins} -digits 4 -format full_clock_expanded",
        "report_checks -path_delay min -fields {slew cap input_pins} -digits 4",
        'puts "ogee_setup_slack_ns = [worst_slack -max]"',
        'puts "ogee_hold_slack_ns = [worst_slack -min]"',
        'puts "ogee_period_ns = [get_property [get_clocks clk_p] period]"']) + "\n"


def structure(folder, schematic=SCHEMATIC, root=ROOT):
    """The Verilog that ogee.netlist writes from the schematic, in the folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return netlist.write([schematic], "demonstrator", CELLS, folder / "demonstrator.v", {"demonstrator"}, root)


def run(corner, period=PERIOD_NS, folder=FOLDER, root=ROOT, verilog=None):
    verilog = verilog or structure(folder, root=root)
    text, where = block.sta(Path(folder) / corner / f"{period * 1000:.0f}ps", script(corner, period, verilog, root))
    found = block.read(text, corner, where)
    if abs(found.period - period) > 1e-9:
        raise TimingError(f"{where}: the clock's period is {found.period} ns, not the {period} ns that was set")
    return found


def closes(timing, checks=("setup", "hold")):
    return all(getattr(timing, check) >= 0 for check in checks)


def highest_rate(corner, checks=("setup", "hold"), folder=FOLDER, root=ROOT, timer=run, verilog=None):
    """The highest serial rate in Gb/s, twice the half-rate clock, at which the slacks of the checks named are
    zero or more, or None where even the slowest clock of the search leaves one negative.

    A bisection over the half-rate period, which takes it that every period
    longer than one that closes closes too."""
    slow = timer(corner, SLOWEST_NS, folder, root, verilog)
    if not closes(slow, checks):
        return None
    if closes(timer(corner, FASTEST_NS, folder, root, verilog), checks):
        raise TimingError(f"{corner}: the slacks close even at a half-rate period of {FASTEST_NS} ns")
    low, high = FASTEST_NS, SLOWEST_NS
    while high - low > RESOLUTION_NS:
        middle = round((low + high) / 2, 6)
        if closes(timer(corner, middle, folder, root, verilog), checks):
            high = middle
        else:
            low = middle
    return 2 / high


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ogee.timing", description="times the demonstrator's netlist in OpenSTA")
    parser.add_argument("--corner", help="a CI corner; signoff's SIGNOFF_CORNER unless given")
    # signoff hands a bench its folder and the schematic's netlist
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(FOLDER)))
    parser.add_argument("--schematic", default=os.environ.get("SIGNOFF_NETLIST", str(SCHEMATIC)))
    args = parser.parse_args(argv)
    corner = args.corner or os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise SystemExit("ogee.timing: no corner given and SIGNOFF_CORNER is not set")
    folder = Path(args.folder)
    try:
        verilog = structure(folder, Path(args.schematic))
        stated = run(corner, PERIOD_NS, folder, verilog=verilog)
        rates = {name: highest_rate(corner, checks, folder, verilog=verilog)
                 for name, checks in (("highest_rate_gbps", ("setup", "hold")), ("setup_rate_gbps", ("setup",)))}
    except (TimingError, block.BlockError, kit.KitError, netlist.NetlistError) as error:
        raise SystemExit(f"ogee.timing: {error}")
    print(f"setup_slack_ps = {stated.setup * 1000:.1f}")
    print(f"hold_slack_ps = {stated.hold * 1000:.1f}")
    for name, rate in rates.items():
        if rate is None:
            print(f"{name}: none, a slack stays negative up to a half-rate period of {SLOWEST_NS} ns")
        else:
            print(f"{name} = {rate:.3f}")


if __name__ == "__main__":
    main()
