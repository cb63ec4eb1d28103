from bisect import bisect_right
from pathlib import Path

WIDTH = 7
PERIOD = 127
ONES = 64
WORD = 4

# femtoseconds in one unit of each $timescale
UNITS = {"fs": 1, "ps": 1000, "ns": 1000 ** 2, "us": 1000 ** 3}
SCALES = (1, 10, 100)


class DemoError(RuntimeError):
    pass


def read_seed(path):
    """The start state of lfsr0 to lfsr6 from a file of one line of seven 0s and 1s."""
    path = Path(path)
    if not path.is_file():
        raise DemoError(f"seed file {path} is missing")
    try:
        text = path.read_text(encoding="ascii", errors="replace")
    except OSError as error:
        raise DemoError(f"seed file {path} cannot be read: {error}") from error
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise DemoError(f"seed file {path} is empty")
    if len(lines) > 1:
        raise DemoError(f"seed file {path} holds {len(lines)} lines, not one")
    line = lines[0]
    wrong = [character for character in line if character not in "01"]
    if wrong:
        raise DemoError(f"seed {line!r} in {path} is garbled: character {wrong[0]!r} is not 0 or 1")
    if len(line) != WIDTH:
        raise DemoError(f"seed {line!r} in {path} has length {len(line)}, not {WIDTH}")
    if "1" not in line:
        raise DemoError(f"seed {line!r} in {path} is all zero, which the PRBS never leaves")
    return tuple(int(character) for character in line)


def _state(state):
    state = tuple(state)
    if len(state) != WIDTH or any(bit not in (0, 1) for bit in state):
        raise DemoError(f"state {state!r} is not seven bits of 0 or 1")
    return state


def step(state, start):
    """The state of lfsr0 to lfsr6 after one word-clock edge with START at the given level."""
    q = _state(state)
    held = 1 if start else 0
    return (q[4], q[5], q[6],
            (q[1] ^ q[0]) | held, (q[2] ^ q[1]) | held, (q[3] ^ q[2]) | held, (q[4] ^ q[3]) | held)


def word(state):
    """The word that a state puts onto the serial line, q[3] first."""
    return _state(state)[3:]


def run(state, starts):
    """The states after each edge, one edge per START level, and the word of each of those states."""
    states = []
    for start in starts:
        state = step(state, start)
        states.append(state)
    return states, [word(state) for state in states]


def stream(words):
    return [bit for each in words for bit in each]


def ones_check(bits):
    """Refuse a stream unless every window of 127 consecutive bits holds exactly 64 ones."""
    bits = list(bits)
    if any(bit not in (0, 1) for bit in bits):
        raise DemoError("the expected stream holds a value other than 0 or 1")
    if len(bits) < PERIOD:
        raise DemoError(f"the expected stream has {len(bits)} bits, fewer than one window of {PERIOD}")
    ones = sum(bits[:PERIOD])
    for first in range(len(bits) - PERIOD + 1):
        if first:
            ones += bits[first + PERIOD - 1] - bits[first - 1]
        if ones != ONES:
            raise DemoError(f"the window of bits {first} to {first + PERIOD - 1} holds {ones} ones, not {ONES}")


def count(samples, expected, latency, settle, least):
    """The errors and bits compared between sampled words and the expected stream delayed by latency bits.

    An x or z sample counts as four errors, and fewer than least bits compared is refused."""
    for value, what in ((latency, "latency"), (settle, "settle"), (least, "least")):
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise DemoError(f"{what} {value!r} is not a whole number of at least 0")
    ones_check(expected)
    errors = bits = 0
    for index, sampled in enumerate(samples):
        first = WORD * index - latency
        if index < settle or first < 0 or first + WORD > len(expected):
            continue
        wanted = expected[first:first + WORD]
        if sampled is None:
            errors += WORD
        else:
            if len(sampled) != WORD:
                raise DemoError(f"sample {index} {sampled!r} is not a word of {WORD} bits")
            errors += sum(1 for got, want in zip(sampled, wanted) if got != want)
        bits += WORD
    if bits < least:
        raise DemoError(f"only {bits} bits were compared, fewer than {least}")
    return errors, bits


def _tokens(lines):
    for number, line in enumerate(lines, 1):
        for token in line.split():
            yield number, token


def _until_end(tokens, keyword, line):
    found = []
    for number, token in tokens:
        if token == "$end":
            return found
        found.append(token)
    raise DemoError(f"line {line}: {keyword} has no $end")


def _timescale(found, line):
    text = "".join(found)
    digits = text.rstrip("abcdefghijklmnopqrstuvwxyz")
    unit = text[len(digits):]
    if not digits.isdigit() or int(digits) not in SCALES or unit not in UNITS:
        raise DemoError(f"line {line}: cannot read timescale {' '.join(found)!r}")
    return int(digits) * UNITS[unit]


def _header(tokens):
    """The timescale in femtoseconds, and each declared name with its identifier code and width."""
    scopes = []
    declared = {}
    scale = None
    for line, token in tokens:
        if token == "$enddefinitions":
            _until_end(tokens, token, line)
            if scale is None:
                raise DemoError("the file has no $timescale")
            return scale, declared
        if not token.startswith("$"):
            raise DemoError(f"line {line}: {token!r} stands among the definitions, with no $enddefinitions before it")
        found = _until_end(tokens, token, line)
        if token == "$timescale":
            scale = _timescale(found, line)
        elif token == "$scope":
            if len(found) != 2:
                raise DemoError(f"line {line}: cannot read $scope {' '.join(found)!r}")
            scopes.append(found[1])
        elif token == "$upscope":
            if not scopes:
                raise DemoError(f"line {line}: $upscope outside every scope")
            scopes.pop()
        elif token == "$var":
            if len(found) not in (4, 5) or not found[1].isdigit() or int(found[1]) < 1:
                raise DemoError(f"line {line}: cannot read $var {' '.join(found)!r}")
            reference = found[3].split("[")[0]
            name = ".".join(scopes + [reference])
            declared.setdefault(name, set()).add((found[2], int(found[1])))
    raise DemoError("the file has no $enddefinitions")


def _widen(value, width, line):
    if len(value) > width:
        raise DemoError(f"line {line}: value {value!r} is wider than its {width} bits")
    pad = value[0] if value[0] in "xz" else "0"
    return pad * (width - len(value)) + value


def read_vcd(path, names):
    """Each wanted signal's changes as (time in ps, value), the value 0, 1, x and z with the MSB first."""
    path = Path(path)
    if not path.is_file():
        raise DemoError(f"VCD file {path} is missing")
    try:
        lines = path.read_text(encoding="ascii", errors="replace").splitlines()
    except OSError as error:
        raise DemoError(f"VCD file {path} cannot be read: {error}") from error
    tokens = _tokens(lines)
    scale, declared = _header(tokens)

    # wanted codes
    wanted = {}
    for name in names:
        if name not in declared:
            raise DemoError(f"{name} is not declared in {path}")
        if len(declared[name]) > 1:
            raise DemoError(f"{name} is declared more than once in {path}")
        (code, width), = declared[name]
        wanted.setdefault(code, (width, []))[1].append(name)
    widths = {code: width for entries in declared.values() for code, width in entries}

    # value changes
    changes = {name: [] for name in names}
    time = 0
    for line, token in tokens:
        head = token[0]
        if head == "#":
            if not token[1:].isdigit() or int(token[1:]) < time:
                raise DemoError(f"line {line}: cannot read time {token!r}")
            time = int(token[1:])
            continue
        if token in ("$dumpvars", "$dumpall", "$dumpon", "$dumpoff", "$end"):
            continue
        if token == "$comment":
            _until_end(tokens, token, line)
            continue
        if head in "bBrR":
            following = next(tokens, None)
            if following is None or following[0] != line:
                raise DemoError(f"line {line}: value change {token!r} has no identifier code")
            code = following[1]
            value = token[1:].lower()
            if head in "rR":
                # real changes are skipped, since a wanted clock or word carries only 0, 1, x and z
                try:
                    float(value)
                except ValueError:
                    raise DemoError(f"line {line}: cannot read real value change {token!r}") from None
                if code in wanted:
                    raise DemoError(f"line {line}: wanted signal with code {code!r} holds a real value")
                continue
            if not value or any(bit not in "01xz" for bit in value):
                raise DemoError(f"line {line}: cannot read vector value change {token!r}")
        elif head in "01xXzZ" and len(token) > 1:
            code = token[1:]
            value = head.lower()
        else:
            raise DemoError(f"line {line}: cannot read value change {token!r}")
        if code not in widths:
            raise DemoError(f"line {line}: identifier code {code!r} is not declared")
        if code in wanted:
            width, receivers = wanted[code]
            value = _widen(value, width, line)
            moment = time * scale
            picoseconds = moment // 1000 if moment % 1000 == 0 else moment / 1000
            for name in receivers:
                changes[name].append((picoseconds, value))
    return changes


def sample(changes_clock, changes_word, offset_ps):
    """The word in force offset_ps after each rising clock edge, as (word[0], word[1], word[2], word[3]).

    The VCD vector is MSB first, so its string holds word[3] first. A change at the instant is in force, a rising
    edge is a change from 0 to 1, and a sample holding x or z is None."""
    times = [time for time, _ in changes_word]
    if times != sorted(times):
        raise DemoError("the word's changes are not in time order")
    words = []
    level = None
    for time, value in changes_clock:
        if len(value) != 1:
            raise DemoError(f"clock value {value!r} at {time} ps is not one bit")
        if level == "0" and value == "1":
            found = bisect_right(times, time + offset_ps)
            held = changes_word[found - 1][1] if found else "x"
            if "x" in held or "z" in held:
                words.append(None)
            elif len(held) != WORD:
                raise DemoError(f"word value {held!r} at {time + offset_ps} ps is not {WORD} bits")
            else:
                words.append(tuple(int(bit) for bit in reversed(held)))
        level = value
    return words
