import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "cases" / "prbs_start.v"
MODELS = [ROOT / "cells" / "dff_tgms_x1.v", ROOT / "cells" / "prbs_xor.v"]
LENGTH = 100
PERIOD = 127
ONES = 64
_line = re.compile(r"word (\d+) start ([01]) state ([01x]{7})$")


def run(folder, words, zeros):
    """The state after each word clock, and the START level that each clock saw."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    compiled = folder / f"start_{words}_{zeros}.vvp"
    done = subprocess.run(["iverilog", "-o", compiled, f"-Pprbs_start_bench.WORDS={words}",
                           f"-Pprbs_start_bench.ZEROS={zeros}", f"-Pprbs_start_bench.LENGTH={LENGTH}",
                           *MODELS, BENCH], capture_output=True, text=True)
    assert done.returncode == 0 and not done.stderr, done.stdout + done.stderr
    done = subprocess.run(["vvp", "-n", compiled], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    found = []
    for line in done.stdout.splitlines():
        match = _line.match(line.strip())
        assert match, f"unreadable line {line!r}"
        found.append((int(match.group(2)), match.group(3)))
    assert [int(m) for m in re.findall(r"word (\d+)", done.stdout)] == list(range(1, len(found) + 1))
    assert len(found) >= LENGTH - 1, f"only {len(found)} words printed"
    return found


def stream(states):
    """The serial bits of every word made after START is released: q[3] to q[6] of each state."""
    released = max(k for k, (start, _) in enumerate(states) if start) + 1
    return "".join(state[3:] for _, state in states[released:])


def windows_off(bits):
    """The start of every 127-bit window that does not hold 64 ones."""
    return [k for k in range(len(bits) - PERIOD + 1) if bits[k:k + PERIOD].count("1") != ONES]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("prbs_start")
    return {(words, zeros): run(folder, words, zeros) for words in (1, 2, 3, 4) for zeros in (0, 1)}


@pytest.mark.parametrize("zeros", [0, 1])
@pytest.mark.parametrize("words", [2, 3, 4])
def test_start_sets_every_flip_flop_after_two_words(runs, words, zeros):
    states = runs[(words, zeros)]
    seen = [k for k, (start, _) in enumerate(states) if start]
    assert len(seen) == words, f"{len(seen)} word clocks saw START, not {words}"
    for k in seen[1:]:
        assert states[k][1] == "1" * 7, f"state {states[k][1]} after START word {k - seen[0] + 1}"


@pytest.mark.parametrize("zeros", [0, 1])
@pytest.mark.parametrize("words", [2, 3, 4])
def test_stream_after_start_holds_64_ones_in_127_bits(runs, words, zeros):
    bits = stream(runs[(words, zeros)])
    assert len(bits) >= 2 * PERIOD, f"only {len(bits)} bits after START"
    assert set(bits) == {"0", "1"}
    assert windows_off(bits) == []
    # every start count from either state gives the one stream
    assert bits[:2 * PERIOD] == stream(runs[(2, 0)])[:2 * PERIOD]


def test_one_start_word_is_not_enough(runs):
    # One START word sets only the four flip-flops behind a prbs_xor. The
    # other three take the newest bits of the state before it, zeros here and
    # x from an unknown state, so START must be held for two word clocks.
    assert [state for start, state in runs[(1, 1)] if start] == ["0001111"]
    assert [state for start, state in runs[(1, 0)] if start] == ["xxx1111"]


def test_window_count_notices_one_flipped_bit(runs):
    bits = stream(runs[(2, 0)])
    flipped = bits[:50] + ("1" if bits[50] == "0" else "0") + bits[51:]
    assert windows_off(flipped) != []
