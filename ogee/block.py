import argparse
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ogee import kit

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = "ogee_central"
WORK = ROOT / "build" / "block" / "central"
RESULTS = WORK / "results" / "ihp-sg13g2" / "central" / "base"
CORNERS = ("typ_1p20V_27C", "slow_1p08V_125C")
# The kit's typical Liberty is at 25 C, against 27 C for the project's.
KIT_LIBERTY = {"typ_1p20V_27C": "sg13g2_stdcell_typ_1p20V_25C.lib",
               "slow_1p08V_125C": "sg13g2_stdcell_slow_1p08V_125C.lib"}
# a timing run of a block this size takes well under a second
TIMEOUT = 120
UNTIMED = 1e30

_value = re.compile(r"^ogee_(\w+) = (\S+)$", re.M)
NAMES = ("setup_slack_ns", "hold_slack_ns", "period_ns")


class BlockError(RuntimeError):
    pass


@dataclass(frozen=True)
class Timing:
    corner: str
    setup: float
    hold: float
    period: float


def platform_dir():
    """The kit's platform in the OpenROAD flow scripts, which the flow reads its tech LEF from."""
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise BlockError("FLOW_HOME is not set; it must name the flow scripts' flow folder")
    path = Path(home) / "platforms" / kit.KIT
    if not path.is_dir():
        raise BlockError(f"the flow has no platform {path}")
    return path


def kit_liberty(corner):
    if corner not in KIT_LIBERTY:
        raise BlockError(f"no kit Liberty is named for corner {corner}")
    path = kit.kit_dir() / "libs.ref" / "sg13g2_stdcell" / "lib" / KIT_LIBERTY[corner]
    if not path.is_file():
        raise BlockError(f"the kit's Liberty {path} is missing")
    return path


def script(corner, results=RESULTS, root=ROOT, top="central", clock="clk_p"):
    """OpenSTA commands that time the routed block at one corner with its extracted wires."""
    results = Path(results)
    files = {"netlist": results / "6_final.v", "constraints": results / "6_final.sdc",
             "parasitics": results / "6_final.spef",
             "Liberty": Path(root) / "lib" / f"{LIBRARY}_{corner}.lib"}
    for what, path in files.items():
        if not path.is_file():
            raise BlockError(f"the block's {what} {path} is missing; `make block` writes it")
    lines = [f"read_liberty {kit_liberty(corner)}", f"read_liberty {files['Liberty']}",
             f"read_verilog {files['netlist']}", f"link_design {top}", f"read_sdc {files['constraints']}",
             f"read_spef {files['parasitics']}",
             # an unclocked register or an unconstrained endpoint prints a warning, which fails the run
             "check_setup -verbose",
             "report_clock_properties",
             "report_checks -path_delay max -format end -group_path_count 5",
             "report_checks -path_delay min -format end -group_path_count 5",
             "report_checks -path_delay max -fields {slew cap} -digits 3",
             "report_checks -path_delay min -fields {slew cap} -digits 3",
             'puts "ogee_setup_slack_ns = [worst_slack -max]"',
             'puts "ogee_hold_slack_ns = [worst_slack -min]"',
             f'puts "ogee_period_ns = [get_property [get_clocks {clock}] period]"']
    return "\n".join(lines) + "\n"


def read(text, corner, where="sta"):
    """The worst setup and hold slack and the clock period that a run printed, in ns."""
    found = {}
    for name, token in _value.findall(text):
        try:
            value = float(token)
        except ValueError:
            raise BlockError(f"{where}: ogee_{name} is {token!r}, not a number") from None
        if not math.isfinite(value):
            raise BlockError(f"{where}: ogee_{name} is {token}, not a finite number")
        found[name] = value
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise BlockError(f"{where}: no value printed for {', '.join(missing)}")
    if found["period_ns"] <= 0:
        raise BlockError(f"{where}: the clock period is {found['period_ns']} ns")
    # OpenSTA gives a slack of 1e39 ns where no path is timed
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if abs(found[name]) >= UNTIMED:
            raise BlockError(f"{where}: {name} is {found[name]:g}, so no path was timed")
    return Timing(corner, found["setup_slack_ns"], found["hold_slack_ns"], found["period_ns"])


def sta(folder, commands):
    """Runs OpenSTA on the commands in the folder, and gives its printed text and the file that holds it.

    OpenSTA reports a problem as a line that starts with Error or Warning,
    which fails the run like a non-zero exit."""
    program = shutil.which("sta")
    if program is None:
        raise BlockError("sta is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "timing.tcl").write_text(commands)
    try:
        done = subprocess.run([program, "-no_init", "-exit", "timing.tcl"], cwd=folder, capture_output=True,
                              text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BlockError(f"{folder}: sta did not finish within {TIMEOUT} s") from None
    text = done.stdout + done.stderr
    (folder / "timing.out").write_text(text)
    where = str(folder / "timing.out")
    if done.returncode != 0:
        raise BlockError(f"{where}: sta exited {done.returncode}")
    for line in text.splitlines():
        if re.match(r"^(Error|Warning)\b", line):
            raise BlockError(f"{where}: {line.strip()}")
    return text, where


def run(corner, results=RESULTS, root=ROOT, folder=None):
    text, where = sta(Path(folder or WORK / "timing") / corner, script(corner, results, root))
    return read(text, corner, where)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ogee.block", description="times the central routed block in OpenSTA")
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="a CI corner, every one unless given")
    args = parser.parse_args(argv)
    try:
        found = [run(corner) for corner in args.corner or CORNERS]
    except (BlockError, kit.KitError) as error:
        raise SystemExit(f"ogee.block: {error}")
    print(f"{'corner':<18} {'period (ns)':>11} {'setup slack (ns)':>16} {'hold slack (ns)':>15}")
    for timing in found:
        print(f"{timing.corner:<18} {timing.period:>11.3f} {timing.setup:>16.3f} {timing.hold:>15.3f}")


if __name__ == "__main__":
    main()
