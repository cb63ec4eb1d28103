from itertools import product
from pathlib import Path

import pytest

from ogee import demo
from ogee.demo import DemoError

ROOT = Path(__file__).resolve().parent.parent
SEED = (1, 0, 1, 1, 0, 0, 1)
LEAST = 254


def words_from(state, length):
    _, words = demo.run(state, [0] * length)
    return words


def regroup(bits):
    """Bits cut into words of four, oldest bit first in each."""
    return [tuple(bits[k:k + 4]) for k in range(0, len(bits) - 3, 4)]


def test_committed_seed_is_read():
    assert demo.read_seed(ROOT / "demo" / "seed") == SEED


def test_good_seed_with_whitespace(tmp_path):
    path = tmp_path / "seed"
    path.write_text("  0000001 \n\n")
    assert demo.read_seed(path) == (0, 0, 0, 0, 0, 0, 1)


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("", "empty"),
    (" \n\n", "empty"),
    ("10a1001\n", "character"),
    ("101 1001\n", "character"),
    ("101100\n", "length"),
    ("10110011\n", "length"),
    ("1011001\n1011001\n", "lines"),
    ("0000000\n", "zero"),
])
def test_seed_is_refused(tmp_path, text, message):
    path = tmp_path / "seed"
    if text is not None:
        path.write_text(text)
    with pytest.raises(DemoError, match=message):
        demo.read_seed(path)


def test_stream_obeys_recurrence_with_period_127():
    bits = demo.stream(words_from(SEED, 200))
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, len(bits)))
    assert bits[127:] == bits[:-127]
    assert all(bits[shift:shift + 127] != bits[:127] for shift in range(1, 127))


def test_every_state_reaches_all_ones_after_two_start_words():
    for state in product((0, 1), repeat=7):
        states, _ = demo.run(state, [1, 1])
        assert states[-1] == (1,) * 7, f"state {state} does not reach all ones"


def test_one_start_word_from_zero_is_not_enough():
    states, _ = demo.run((0,) * 7, [1])
    assert states[-1] != (1,) * 7


def test_zero_state_stays_without_start():
    states, _ = demo.run((0,) * 7, [0] * 10)
    assert set(states) == {(0,) * 7}


def test_ones_check_needs_64_ones_in_every_window():
    bits = demo.stream(words_from(SEED, 80))
    demo.ones_check(bits)
    where = bits.index(1, 200)
    bits[where] = 0
    with pytest.raises(DemoError, match=f"bits {where - 126} to {where} holds 63 ones"):
        demo.ones_check(bits)


def test_ones_check_refuses_a_short_stream():
    with pytest.raises(DemoError, match="fewer than one window"):
        demo.ones_check(demo.stream(words_from(SEED, 31)))


@pytest.fixture
def link():
    words = words_from(SEED, 100)
    return list(words), demo.stream(words)


def test_clean_samples_count_no_errors(link):
    samples, expected = link
    assert demo.count(samples, expected, 0, 10, LEAST) == (0, 360)


def test_bit_count_at_least(link):
    samples, expected = link
    errors, bits = demo.count(samples[:74], expected, 0, 10, LEAST + 2)
    assert (errors, bits) == (0, 256)
    with pytest.raises(DemoError, match="fewer than 257"):
        demo.count(samples[:74], expected, 0, 10, bits + 1)


def test_one_planted_bit_error_counts_one(link):
    samples, expected = link
    planted = list(samples[40])
    planted[2] ^= 1
    samples[40] = tuple(planted)
    assert demo.count(samples, expected, 0, 10, LEAST) == (1, 360)


def test_planted_error_before_settle_is_not_counted(link):
    samples, expected = link
    samples[5] = (1 - samples[5][0],) + samples[5][1:]
    assert demo.count(samples, expected, 0, 10, LEAST) == (0, 360)


def test_x_sample_counts_four_errors(link):
    samples, expected = link
    samples[50] = None
    assert demo.count(samples, expected, 0, 10, LEAST) == (4, 360)


def test_latency_lines_up_a_late_stream(link):
    _, expected = link
    late = regroup([0, 0, 0] + expected)
    assert demo.count(late, expected, 3, 10, LEAST) == (0, 360)


def test_samples_one_bit_late_count_many_errors(link):
    _, expected = link
    late = regroup([0] + expected)
    errors, bits = demo.count(late, expected, 0, 10, LEAST)
    assert errors > bits / 4


def test_count_refuses_a_bad_expected_stream(link):
    samples, expected = link
    expected[300] ^= 1
    with pytest.raises(DemoError, match="ones, not 64"):
        demo.count(samples, expected, 0, 10, LEAST)


VCD = """$date today $end
$timescale 1ns $end
$scope module bench $end
$var wire 1 ! clock $end
$scope module dut $end
$var wire 4 " word [3:0] $end
$upscope $end
$upscope $end
$enddefinitions $end
#0
$dumpvars
0!
bxxxx "
$end
#5
1!
#7
b0011 "
#10
0!
#12
b1 "
#15
1!
#17
b1100 "
#20
0!
#25
1!
"""


def write(folder, text):
    path = folder / "wave.vcd"
    path.write_text(text)
    return path


def test_vcd_changes_in_ps(tmp_path):
    changes = demo.read_vcd(write(tmp_path, VCD), ["bench.clock", "bench.dut.word"])
    assert changes["bench.clock"] == [(0, "0"), (5000, "1"), (10000, "0"), (15000, "1"), (20000, "0"), (25000, "1")]
    assert changes["bench.dut.word"] == [(0, "xxxx"), (7000, "0011"), (12000, "0001"), (17000, "1100")]


def test_vcd_timescale_10ps(tmp_path):
    changes = demo.read_vcd(write(tmp_path, VCD.replace("1ns", "10 ps")), ["bench.clock"])
    assert changes["bench.clock"][1] == (50, "1")


def test_vcd_is_sampled_at_edges(tmp_path):
    changes = demo.read_vcd(write(tmp_path, VCD), ["bench.clock", "bench.dut.word"])
    clock, word = changes["bench.clock"], changes["bench.dut.word"]
    assert demo.sample(clock, word, 0) == [None, (1, 0, 0, 0), (0, 0, 1, 1)]
    # the edge at 5 ns plus 2 ns falls exactly on the change to 0011
    assert demo.sample(clock, word, 2000) == [(1, 1, 0, 0), (0, 0, 1, 1), (0, 0, 1, 1)]
    assert demo.sample(clock, word, 1999) == [None, (1, 0, 0, 0), (0, 0, 1, 1)]


def test_short_vector_values_are_widened(tmp_path):
    text = VCD.replace('b1 "', 'bx1 "').replace('b1100 "', 'bz "')
    changes = demo.read_vcd(write(tmp_path, text), ["bench.dut.word"])
    assert [value for _, value in changes["bench.dut.word"]] == ["xxxx", "0011", "xxx1", "zzzz"]


def test_only_a_change_from_0_to_1_is_an_edge():
    clock = [(0, "1"), (5000, "1"), (10000, "0"), (15000, "x"), (20000, "1"), (25000, "0"), (30000, "1")]
    word = [(0, "0001"), (12000, "0010"), (28000, "0100")]
    assert demo.sample(clock, word, 0) == [(0, 0, 1, 0)]


def test_missing_vcd_is_refused(tmp_path):
    with pytest.raises(DemoError, match="missing"):
        demo.read_vcd(tmp_path / "none.vcd", ["bench.clock"])


@pytest.mark.parametrize("old, new, message", [
    ("$enddefinitions $end\n", "", "no \\$enddefinitions"),
    ("b0011 \"", "b0021 \"", "cannot read vector"),
    ("b0011 \"", "b0011", "no identifier code"),
    ("1!\n#7", "2!\n#7", "cannot read value change"),
    ("1!\n#7", "1?\n#7", "not declared"),
    ("b0011 \"", "b00110 \"", "wider"),
    ("#17", "#3", "cannot read time"),
    ("1ns", "3ns", "timescale"),
    ("1ns", "1ms", "timescale"),
])
def test_garbled_vcd_is_refused(tmp_path, old, new, message):
    assert old in VCD
    with pytest.raises(DemoError, match=message):
        demo.read_vcd(write(tmp_path, VCD.replace(old, new, 1)), ["bench.clock", "bench.dut.word"])


def test_vcd_ending_in_the_definitions_is_refused(tmp_path):
    with pytest.raises(DemoError, match="no \\$enddefinitions"):
        demo.read_vcd(write(tmp_path, VCD.split("$enddefinitions")[0]), ["bench.clock"])


def test_undeclared_name_is_refused(tmp_path):
    with pytest.raises(DemoError, match="bench.word is not declared"):
        demo.read_vcd(write(tmp_path, VCD), ["bench.word"])


def test_model_through_vcd_counts_clean(tmp_path):
    words = words_from(SEED, 80)
    lines = VCD.split("#0")[0].splitlines() + ["#0", "0!", "bxxxx \""]
    for index, each in enumerate(words):
        lines += [f"#{10 * index + 2}", "b" + "".join(str(bit) for bit in reversed(each)) + " \"",
                  f"#{10 * index + 5}", "1!", f"#{10 * index + 10}", "0!"]
    changes = demo.read_vcd(write(tmp_path, "\n".join(lines) + "\n"), ["bench.clock", "bench.dut.word"])
    samples = demo.sample(changes["bench.clock"], changes["bench.dut.word"], 1000)
    assert samples == words
    assert demo.count(samples, demo.stream(words), 0, 4, LEAST) == (0, 304)
