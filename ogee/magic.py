import math
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ogee import kit

KINDS = ("sg13_lv_nmos", "sg13_lv_pmos")

# Vias to Metal2 are off on every terminal: the generator's default puts a
# 0.71 um Metal2 pad on each, which would block the slice's pin tracks.
# Gate contacts are off too, because the layout source draws its own where
# the wiring needs them.
FIXED = {"m": 1, "guard": 0, "topc": 0, "botc": 0, "viasrc": 0, "viadrn": 0, "viagate": 0}

W_MIN = 0.15
L_MIN = 0.13
GRID = 0.005


class MagicError(RuntimeError):
    pass


def _micron(value, what, least):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MagicError(f"{what} {value!r} is not a number in um") from None
    if not math.isfinite(number) or number < least - 1e-9:
        raise MagicError(f"{what} {value!r} is below the kit's least {least} um")
    if abs(round(number / GRID) * GRID - number) > 1e-9:
        raise MagicError(f"{what} {value!r} is off the {GRID} um grid")
    return round(number, 3)


@dataclass(frozen=True)
class Device:
    kind: str
    w: float
    l: float = L_MIN
    nf: int = 1

    def __post_init__(self):
        if self.kind not in KINDS:
            raise MagicError(f"unknown device {self.kind!r}; the generators used here are {', '.join(KINDS)}")
        object.__setattr__(self, "w", _micron(self.w, f"{self.kind} w", W_MIN))
        object.__setattr__(self, "l", _micron(self.l, f"{self.kind} l", L_MIN))
        if isinstance(self.nf, bool) or not isinstance(self.nf, int) or self.nf < 1:
            raise MagicError(f"{self.kind} nf {self.nf!r} is not a whole number of fingers")
        _micron(self.w / self.nf, f"{self.kind} finger width (w {self.w} over nf {self.nf})", W_MIN)

    def parameters(self):
        values = {"w": self.w, "l": self.l, "nf": self.nf}
        values.update(FIXED)
        return values

    def generator_parameters(self):
        # Magic's generator takes w per finger, where CDL and SPICE give the total.
        values = self.parameters()
        values["w"] = round(self.w / self.nf, 3)
        return values

    @property
    def name(self):
        def text(value):
            return f"{value:g}".replace(".", "p")
        parts = [f"{key}{text(value)}" for key, value in self.parameters().items()]
        return "_".join([self.kind] + parts)


def unique(devices):
    """The devices of a build, each once, with every name standing for one set of parameters."""
    table = {}
    for device in devices:
        earlier = table.get(device.name)
        if earlier is not None and earlier != device:
            raise MagicError(f"device name {device.name} stands for both {earlier} and {device}")
        table[device.name] = device
    return list(table.values())


def script(devices, folder):
    lines = ["crashbackups stop", "drc off"]
    for device in devices:
        values = " ".join(f"{key} {value}" for key, value in device.generator_parameters().items())
        lines += [
            f"if {{[cellname list exists {device.name}] != 0}} {{",
            f"    puts stderr \"OGEE-ERROR name clash {device.name}\"",
            "    quit -noprompt",
            "}",
            f"set made [magic::gencell_makecell sg13g2::{device.kind} {values}]",
            f"cellname rename $made {device.name}",
            f"load {device.name}",
            f"gds write {Path(folder).resolve() / (device.name + '.gds')}",
            f"puts stdout \"OGEE-MADE {device.name}\"",
        ]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def generate(devices, folder, kit_name=kit.KIT, timeout=120):
    """Emits every device through one batch Magic session into folder, one GDS each."""
    devices = unique(devices)
    if not devices:
        raise MagicError("the device list is empty")
    try:
        rc = kit.magic_rc(kit_name)
    except kit.KitError as error:
        raise MagicError(str(error)) from None
    if not rc.is_file():
        raise MagicError(f"the kit's Magic set-up {rc} is missing")
    magic = shutil.which("magic")
    if magic is None:
        raise MagicError("magic is not on PATH; OGEE draws its devices with Magic's generators")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for device in devices:
        (folder / f"{device.name}.gds").unlink(missing_ok=True)
    tcl = script(devices, folder)
    (folder / "devices.tcl").write_text(tcl)
    try:
        run = subprocess.run(
            [magic, "-dnull", "-noconsole", "-rcfile", str(rc)],
            input=tcl, text=True, capture_output=True, cwd=folder, timeout=timeout,
        )
    except subprocess.TimeoutExpired:
        raise MagicError(f"Magic did not finish within {timeout} s") from None
    (folder / "magic.out").write_text(run.stdout + run.stderr)
    if "OGEE-ERROR" in run.stderr:
        raise MagicError(run.stderr.strip().splitlines()[-1])
    made = {line.split()[1] for line in run.stdout.splitlines() if line.startswith("OGEE-MADE ")}
    missing = [d.name for d in devices if d.name not in made or not (folder / f"{d.name}.gds").is_file()]
    if run.returncode != 0 or missing:
        tail = "\n".join((run.stdout + run.stderr).strip().splitlines()[-8:])
        raise MagicError(f"Magic exited {run.returncode} without {', '.join(missing) or 'errors named'}:\n{tail}")
    return {d.name: folder / f"{d.name}.gds" for d in devices}
