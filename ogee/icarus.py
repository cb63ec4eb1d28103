import argparse
import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ogee import demo, kit, netlist

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("dff_tgms_x1", "div2", "prbs_xor", "mux2_ser")
SCHEMATIC = ROOT / "demo" / "demonstrator.cdl"
SEED = ROOT / "demo" / "seed"
FOLDER = ROOT / "build" / "demo" / "icarus"

# one phase of the half-rate clock at 4 Gb/s
PHASE_PS = 250
WORDS = 120
# At the models' delays the word captured at word-clock edge i holds serial
# bits 4i - 5 to 4i - 2, bit 0 being the first bit of the start state's word
# (doc/demonstrator.rst).
LATENCY = 5
# the capture flip-flops' outputs have settled half a word after the edge
OFFSET_PS = 500
SETTLE = 8
LIMITS = ROOT / "signoff" / "demonstrator.limits.toml"
# START rises and falls mid-word, this many words after the clock starts
START_FROM, START_TO = 5, 8
# a run of 120 words takes under a second
TIMEOUT = 120

# Icarus ignores these parts of the models and says so; any other message fails the run.
IGNORED = (re.compile(r": warning: Timing checks are not supported\.( Delayed reference and data signals "
                      r"become copies of the original reference and data signals\.)?\s*$"),
           re.compile(r"sg13g2_stdcell\.v:\d+: sorry: ifnone with an edge-sensitive path is not supported\.$"))


class IcarusError(RuntimeError):
    pass


@dataclass(frozen=True)
class Count:
    mode: str
    errors: int
    bits: int


def sources(structure, root=ROOT):
    base = kit.kit_dir() / "libs.ref" / "sg13g2_stdcell" / "verilog"
    files = [Path(root) / "demo" / "bench.v", Path(structure),
             *(Path(root) / "cells" / f"{cell}.v" for cell in CELLS), base / "sg13g2_stdcell.v", base / "sg13g2_udp.v"]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise IcarusError(f"missing {', '.join(missing)}")
    return files


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise IcarusError(f"{name} is not on PATH")
    return path


def unexpected(text):
    return [line for line in text.splitlines() if line.strip() and not any(p.search(line) for p in IGNORED)]


def compile_bench(folder, schematic=SCHEMATIC, root=ROOT):
    """The bench compiled with the Verilog that ogee.netlist writes from the schematic, in the folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    structure = netlist.write([schematic], "demonstrator", CELLS, folder / "demonstrator.v", {"demonstrator"}, root)
    command = [tool("iverilog"), "-g2012", "-gspecify", "-o", str(folder / "bench.vvp"),
               *map(str, sources(structure, root))]
    done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    (folder / "compile.out").write_text(done.stdout + done.stderr)
    others = unexpected(done.stdout + done.stderr)
    if done.returncode != 0 or others:
        raise IcarusError(f"{folder / 'compile.out'}: iverilog exited {done.returncode}"
                          + (f": {others[0]}" if others else ""))
    return folder / "bench.vvp"


def starts(mode, words=WORDS):
    """START's level at each word-clock edge: high at the three edges after it rises mid-word, in the runs
    that it starts."""
    if mode == "seed":
        return [0] * words
    return [1 if START_FROM <= edge < START_TO else 0 for edge in range(words)]


def expected(mode, seed):
    """The stream that the model gives for a run, and the index in it of the bit that the counter's
    latency counts from.

    A run started by START is judged from the word after START's last edge,
    since the LFSR's state before it is zero or unknown."""
    levels = starts(mode)
    first = seed if mode == "seed" else (0,) * demo.WIDTH
    _, words = demo.run(first, levels)
    bits = demo.stream([demo.word(first)] + words)
    if mode == "seed":
        return bits, 0
    begin = demo.WORD * (max(edge for edge, level in enumerate(levels) if level) + 1)
    return bits[begin:], begin


def simulate(mode, vvp, folder, seed, phase_ps=PHASE_PS):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = [tool("vvp"), "-n", str(vvp), f"+phase_ps={phase_ps}", f"+words={WORDS}", f"+mode={mode}"]
    if mode == "seed":
        command.append(f"+seed={''.join(map(str, seed))}")
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise IcarusError(f"{folder}: vvp did not finish within {TIMEOUT} s") from None
    text = done.stdout + done.stderr
    (folder / "run.out").write_text(text)
    if done.returncode != 0 or "ogee_bench_error" in text:
        raise IcarusError(f"{folder / 'run.out'}: the bench failed, vvp exited {done.returncode}")
    return folder / "bench.vcd"


def least(limits=LIMITS):
    """The bits that a count must compare, from the specification's row bits_counted."""
    rows = [row for row in tomllib.loads(Path(limits).read_text()).get("spec", []) if row.get("name") == "bits_counted"]
    if len(rows) != 1 or not isinstance(rows[0].get("min"), int) or rows[0]["min"] <= 0:
        raise IcarusError(f"{limits} gives no whole count of bits in its row bits_counted")
    return rows[0]["min"]


def judge(mode, vcd, seed):
    changes = demo.read_vcd(vcd, ["bench.dut.wclk", "bench.word"])
    samples = demo.sample(changes["bench.dut.wclk"], changes["bench.word"], OFFSET_PS)
    bits, begin = expected(mode, seed)
    errors, counted = demo.count(samples, bits, LATENCY + begin, SETTLE, least())
    return Count(mode, errors, counted)


def bench(folder=FOLDER, root=ROOT, seed_file=SEED, schematic=SCHEMATIC, phase_ps=PHASE_PS):
    """The error count of the seed run and of the runs from all zeros and from x that START starts, with one
    phase of the half-rate clock lasting phase_ps."""
    seed = demo.read_seed(seed_file)
    folder = Path(folder)
    vvp = compile_bench(folder, schematic, root)

    def one(mode):
        return judge(mode, simulate(mode, vvp, folder / mode, seed, phase_ps), seed)

    modes = ("seed", "zeros", "x")
    with ThreadPoolExecutor(max_workers=min(len(modes), len(os.sched_getaffinity(0)))) as pool:
        return list(pool.map(one, modes))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ogee.icarus",
                                     description="counts the demonstrator's loopback errors in Icarus at 4 Gb/s")
    # signoff hands a bench its folder and the schematic's netlist
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(FOLDER)))
    parser.add_argument("--schematic", default=os.environ.get("SIGNOFF_NETLIST", str(SCHEMATIC)))
    args = parser.parse_args(argv)
    try:
        counts = bench(Path(args.folder), schematic=Path(args.schematic))
    except (IcarusError, demo.DemoError, kit.KitError, netlist.NetlistError) as error:
        raise SystemExit(f"ogee.icarus: {error}")
    names = {"seed": "", "zeros": "zeros_", "x": "x_"}
    for count in counts:
        print(f"{names[count.mode]}errors = {count.errors}")
        print(f"{names[count.mode]}bits = {count.bits}")


if __name__ == "__main__":
    main()
