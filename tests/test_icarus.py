import shutil
from pathlib import Path

import pytest

from ogee import demo, icarus
from conftest import listed

ROOT = Path(__file__).resolve().parent.parent


def test_the_loopback_runs_clean_at_4_gbps_from_the_seed_zeros_and_x(tmp_path):
    counts = {count.mode: count for count in icarus.bench(tmp_path)}
    assert set(counts) == {"seed", "zeros", "x"}
    for count in counts.values():
        assert count.errors == 0
        assert count.bits >= icarus.least()


def copy_project(tmp_path):
    for folder in ("demo", "cells"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def test_a_deserialiser_with_two_word_bits_swapped_counts_errors(tmp_path):
    root = copy_project(tmp_path / "copy")
    schematic = root / "demo" / "demonstrator.cdl"
    text = schematic.read_text()
    swapped = text.replace("Xcapture0 odd_late wclk", "Xcapture0 even_late wclk")
    swapped = swapped.replace("Xcapture1 even_late wclk", "Xcapture1 odd_late wclk")
    assert swapped.count("odd_late wclk") == 1 and swapped != text
    schematic.write_text(swapped)
    counts = icarus.bench(tmp_path / "runs", root=root, schematic=schematic)
    assert all(count.errors > 0 for count in counts)


def test_a_zero_seed_is_refused_before_any_run(tmp_path):
    seed = tmp_path / "seed"
    seed.write_text("0000000\n")
    with pytest.raises(demo.DemoError, match="all zero"):
        icarus.bench(tmp_path / "runs", seed_file=seed)
    assert not (tmp_path / "runs").exists()


def test_the_count_takes_the_rows_least_bits_and_fails_one_word_short():
    assert icarus.least() == 254
    bits, _ = icarus.expected("seed", (1, 0, 1, 1, 0, 0, 1))
    words = [tuple(bits[4 * i:4 * i + 4]) for i in range(len(bits) // 4)]
    # 64 words compare 256 bits, and 63 words 252, one word short of 254
    assert demo.count(words[:64], bits, 0, 0, icarus.least()) == (0, 256)
    with pytest.raises(demo.DemoError, match="only 252 bits"):
        demo.count(words[:63], bits, 0, 0, icarus.least())


@pytest.mark.parametrize("text", ["", "[[spec]]\nname = \"bits_counted\"\nmin = 0\n"])
def test_limits_without_a_count_of_bits_are_refused(tmp_path, text):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(icarus.IcarusError, match="no whole count"):
        icarus.least(limits)


def test_start_is_high_at_three_edges_in_the_runs_it_starts():
    assert icarus.starts("seed") == [0] * icarus.WORDS
    levels = icarus.starts("x")
    assert [edge for edge, level in enumerate(levels) if level] == [5, 6, 7]


def test_a_run_that_start_starts_is_judged_from_the_word_after_its_last_edge():
    bits, begin = icarus.expected("zeros", (1, 0, 1, 1, 0, 0, 1))
    assert begin == 4 * 8
    assert bits[:4] == [1, 1, 1, 1]
    demo.ones_check(bits)
    bits, begin = icarus.expected("seed", (1, 0, 1, 1, 0, 0, 1))
    assert begin == 0 and bits[:4] == [1, 0, 0, 1]


@pytest.mark.parametrize("line, ignored", [
    ("cells/mux2_ser.v:20: warning: Timing checks are not supported.", True),
    ("/x/sg13g2_stdcell.v:42: sorry: ifnone with an edge-sensitive path is not supported.", True),
    ("demo/bench.v:3: error: Unknown module type: demonstratr", False),
    ("cells/prbs_xor.v:9: sorry: ifnone with an edge-sensitive path is not supported.", False),
])
def test_only_the_known_icarus_messages_are_let_through(line, ignored):
    assert icarus.unexpected(line) == ([] if ignored else [line])


def test_a_missing_source_fails(tmp_path):
    root = copy_project(tmp_path / "copy")
    (root / "demo" / "bench.v").unlink()
    with pytest.raises(icarus.IcarusError, match="bench.v"):
        icarus.bench(tmp_path / "runs", root=root, schematic=root / "demo" / "demonstrator.cdl")


def test_the_bench_reads_the_structure_from_a_netlist_that_also_holds_devices(tmp_path):
    # signoff hands the bench the schematic with every cell's devices in it
    cells = "".join((ROOT / "cells" / f"{cell}.cdl").read_text() for cell in icarus.CELLS)
    schematic = tmp_path / "cells.spice"
    schematic.write_text(cells + (ROOT / "demo" / "demonstrator.cdl").read_text())
    counts = icarus.bench(tmp_path / "runs", schematic=schematic)
    assert [count.errors for count in counts] == [0, 0, 0]


def test_a_bench_without_its_plusargs_fails(tmp_path):
    vvp = icarus.compile_bench(tmp_path / "build")
    with pytest.raises(icarus.IcarusError, match="the bench failed"):
        icarus.simulate("nomode", vvp, tmp_path / "run", (1, 0, 1, 1, 0, 0, 1))


MARGIN = "miss:demonstrator:icarus_margin"


@pytest.mark.xfail(listed(MARGIN), strict=True, reason=f"a listed miss, {MARGIN} in signoff/pending")
def test_the_loopback_keeps_its_count_with_the_half_rate_phase_moved_by_a_tenth(tmp_path):
    # A phase 10 % longer or shorter moves every delay against the clock, as
    # cells some tens of ps faster or slower would.
    for phase in (225, 275):
        counts = icarus.bench(tmp_path / f"{phase}ps", phase_ps=phase)
        assert [count.errors for count in counts] == [0, 0, 0], f"errors at a phase of {phase} ps"
