import math
import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ogee import kit

PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# a run that takes longer than this has hung; it fails rather than passing
TIMEOUT = 900


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{what} {path} does not exist")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f"{what} {path} is not TOML: {error}") from None


def corners(limits):
    """The [[corner]] tables of a limits file, in its order."""
    path = Path(limits)
    data = read_toml(path, "limits file")
    found = []
    for entry in data.get("corner", []):
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise SpiceError(f"{path}: a corner lacks a name, process, vdd or temp: {entry}") from None
        if corner.process not in PROCESSES:
            raise SpiceError(f"{path}: corner {corner.name} has an unknown process {corner.process!r}")
        if not 0.5 < corner.vdd < 2.0:
            raise SpiceError(f"{path}: corner {corner.name} has a supply of {corner.vdd} V")
        found.append(corner)
    if not found:
        raise SpiceError(f"{path} names no corner")
    return found


def corner(limits, name):
    for each in corners(limits):
        if each.name == name:
            return each
    raise SpiceError(f"{limits} has no corner {name}")


def models(kit_name=kit.KIT):
    return kit.kit_dir(kit_name) / "libs.tech" / "ngspice" / "models"


# the model file that each family of MOS devices needs
MOS_FILES = {"sg13_lv_nmos": "cornerMOSlv.lib", "sg13_lv_pmos": "cornerMOSlv.lib",
             "sg13_hv_nmos": "cornerMOShv.lib", "sg13_hv_pmos": "cornerMOShv.lib"}


def header(corner, kit_name=kit.KIT, devices=None):
    """Model sections, temperature and supply of a corner, as `signoff` writes them.

    Where every name in devices is a MOS device, only the model files of
    those devices are read, which takes a tenth of a second off each run."""
    folder = models(kit_name)
    p = corner.process
    sections = [
        ("cornerMOSlv.lib", f"mos_{p}"), ("cornerMOShv.lib", f"mos_{p}"),
        ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"),
        ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", f"dio_{p if p in ('tt', 'ss', 'ff') else 'tt'}"),
    ]
    if devices and all(name in MOS_FILES for name in devices):
        needed = {MOS_FILES[name] for name in devices}
        sections = [(name, section) for name, section in sections if name in needed]
    lines = [f".lib {folder / name} {section}" for name, section in sections]
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


def devices(netlist):
    """The lower-case model names of the devices that a SPICE netlist instantiates as subcircuits."""
    path = Path(netlist)
    if not path.is_file():
        raise SpiceError(f"netlist {path} does not exist; `signoff extract` writes it")
    found = set()
    for line in re.sub(r"\n\+", " ", path.read_text()).splitlines():
        words = [word for word in line.split() if "=" not in word]
        if len(words) >= 2 and words[0][0] in "xXmM":
            found.add(words[-1].lower())
    return found


def spiceinit(kit_name=kit.KIT):
    """The kit's .spiceinit, run with one thread."""
    path = kit.kit_dir(kit_name) / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise SpiceError(f"the kit's {path} is missing")
    return "set num_threads=1\n" + path.read_text()


def subcircuit_ports(netlist, cell):
    """The port order of a subcircuit in a SPICE file."""
    path = Path(netlist)
    if not path.is_file():
        raise SpiceError(f"netlist {path} does not exist; `signoff extract` writes it")
    # continuation lines join the line before them
    text = re.sub(r"\n\+", " ", path.read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return words[2:]
    raise SpiceError(f"{path} holds no subcircuit {cell}")


_number = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_line = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")
_errors = re.compile(r"^\s*(error|warning|.*\bfailed\b|.*timestep too small|.*singular matrix)", re.I)
_measure_failed = re.compile(r"^\s*(error: measure\s+(\S+)\s|.*\bmeas\w*\s+\w+\s+(\S+)\s.*\bfailed\b)", re.I)


def parse(text, names, where="ngspice"):
    """The values printed as 'name = number' for each wanted name; the last one counts."""
    names = [n.lower() for n in names]
    found = {}
    for line in text.splitlines():
        match = _line.match(line)
        if not match or match.group(1).lower() not in names:
            continue
        token = match.group(2)
        if not re.fullmatch(_number, token):
            raise SpiceError(f"{where}: {match.group(1)} is {token!r}, not a number")
        value = float(token)
        if not math.isfinite(value):
            raise SpiceError(f"{where}: {match.group(1)} is {token}, not a finite number")
        found[match.group(1).lower()] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise SpiceError(f"{where}: no value printed for {', '.join(missing)}")
    return found


@dataclass
class Job:
    """One ngspice run: a deck, its own folder and the names it must print."""
    deck: str
    folder: Path
    names: list
    # measures that a bisection expects to fail on some trials and judges itself
    may_fail: tuple = ()


def run(job, kit_name=kit.KIT, timeout=TIMEOUT):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(job.folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(job.deck)
    (folder / ".spiceinit").write_text(spiceinit(kit_name))
    # The kit's .spiceinit builds its OSDI paths from $PDK.
    env = dict(os.environ, PDK=kit_name, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{folder}: ngspice did not finish within {timeout} s") from None
    text = done.stdout + done.stderr
    (folder / "run.out").write_text(text)
    where = str(folder / "run.out")
    if done.returncode != 0:
        raise SpiceError(f"{where}: ngspice exited {done.returncode}")
    allowed = {name.lower() for name in job.may_fail}
    for line in text.splitlines():
        # ngspice echoes the deck's title, whose words are the project's own
        if line.startswith("Circuit:") or not _errors.match(line):
            continue
        failed = _measure_failed.match(line)
        if failed and (failed.group(2) or failed.group(3) or "").lower() in allowed:
            continue
        raise SpiceError(f"{where}: {line.strip()}")
    return parse(text, job.names, where)


def workers():
    """One worker per core that this process may run on, as nproc counts them."""
    return max(1, len(os.sched_getaffinity(0)))


def run_all(jobs, kit_name=kit.KIT, count=None):
    """Runs every job, one ngspice process each, and raises the first failure."""
    jobs = list(jobs)
    with ThreadPoolExecutor(max_workers=count or workers()) as pool:
        futures = [pool.submit(run, job, kit_name) for job in jobs]
        results, failures = [], []
        for job, future in zip(jobs, futures):
            try:
                results.append(future.result())
            except SpiceError as error:
                failures.append(str(error))
    if failures:
        more = f" (and {len(failures) - 1} more)" if len(failures) > 1 else ""
        raise SpiceError(failures[0] + more)
    return results


@dataclass(frozen=True)
class Moving:
    """A time that moves with the trial value of a bisection: base + sign x trial."""
    base: float
    sign: int

    def at(self, trial):
        return self.base + self.sign * trial

    def control(self):
        return f"{self.base:.9g} + {self.sign} * ($trial)"


def pwl(points, trial=0.0):
    """A PWL source body from (time in s, value) pairs, which must rise in time.

    A Moving time is placed at the given trial value."""
    times = [t.at(trial) if isinstance(t, Moving) else t for t, _ in points]
    for t1, t2 in zip(times, times[1:]):
        if not t2 > t1:
            raise SpiceError(f"PWL times do not rise: {t1:.4g} then {t2:.4g}")
    return "pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, (_, v) in zip(times, points)) + ")"


def steps(low, high, tolerance):
    """Halvings that bring the span from low to high under the tolerance."""
    if not high > low or not tolerance > 0:
        raise SpiceError(f"a bisection needs low < high and a tolerance above 0, not {low}, {high}, {tolerance}")
    return max(1, math.ceil(math.log2((high - low) / tolerance)))


def bisection(sources, low, high, tolerance, tran, measure, reference, low_first=False):
    """A .control block that finds the least trial value that passes.

    sources: name and PWL points of each source with Moving times, which the
    block moves for each trial without parsing the circuit again. reference:
    control lines that set the vector `reference` from the run at the high
    end. measure: control lines that set the vector `ok` to 1 or 0, and may use
    the variables $reference and $trial. The block prints the reference,
    whether the high end passes, whether every trial passed, and the boundary
    on its passing side.

    The low end runs only where no halving failed, since a failing trial shows
    that the bracket holds a boundary. A search with a floor, whose low end
    often passes, sets low_first: the low end runs before the halving, which
    it skips where that end passes."""
    count = steps(low, high, tolerance)
    for points in sources.values():
        for end in (low, high):
            pwl(points, end)

    def trial(value):
        lines = [f"set trial = {value}"]
        for name, points in sources.items():
            words = []
            for k, (t, v) in enumerate(points):
                if isinstance(t, Moving):
                    lines.append(f"let time{k} = {t.control()}")
                    words += [f"$&time{k}", f"{v:.6g}"]
                else:
                    words += [f"{t:.9g}", f"{v:.6g}"]
            lines.append(f"alter @{name}[pwl] = [ {' '.join(words)} ]")
        return lines + [tran]

    low_end = trial(f"{low:.9g}") + measure + ["if ok", "else", "set all_pass = 0", "end", "destroy all"]
    halving = [f"repeat {count}", "let mid = ($lo + $hi) / 2", "set mid = $&mid", *trial("$mid"), *measure,
               "if ok", "set hi = $mid", "else", "set lo = $mid", "set all_pass = 0", "end", "destroy all", "end"]
    # Bounds live in control variables, because vectors made by let belong to
    # the plot of the last run and go with it.
    lines = [".control", "set noaskquit"]
    lines += trial(f"{high:.9g}") + reference
    lines += ['echo "ogee_reference = $&reference"', "set reference = $&reference"]
    lines += measure + ['echo "ogee_high_passes = $&ok"', "destroy all"]
    lines += [f"set lo = {low:.9g}", f"set hi = {high:.9g}", "set all_pass = 1"]
    if low_first:
        lines += low_end + ["if $all_pass eq 0", *halving, "end"]
    else:
        lines += halving + ["if $all_pass eq 1", *low_end, "end"]
    lines += ['echo "ogee_all_pass = $all_pass"', 'echo "ogee_boundary = $hi"', ".endc"]
    return "\n".join(lines) + "\n"


BISECTION_NAMES = ["ogee_reference", "ogee_high_passes", "ogee_all_pass", "ogee_boundary"]


def boundary(values, where, floor=None):
    """The boundary of a bisection run, refused where its bracket did not hold it.

    Where the search has a floor below which the trial is not meaningful, a
    run in which every trial passed, its low end too, gives the floor."""
    if values["ogee_high_passes"] != 1:
        raise SpiceError(f"{where}: the bracket's passing end fails")
    if values["ogee_all_pass"] != 0:
        if floor is not None:
            return floor
        raise SpiceError(f"{where}: every trial passed, the bracket's failing end too")
    return values["ogee_boundary"]
