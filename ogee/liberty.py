import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(RuntimeError):
    pass


# writing

def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def index(values):
    return '"' + ", ".join(number(v) for v in values) + '"'


class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def attribute(self, name, value, quoted=False):
        text = f'"{value}"' if quoted else value
        self.lines.append("  " * self.depth + f"{name} : {text};")

    def complex(self, name, *values):
        self.lines.append("  " * self.depth + f"{name} ({', '.join(values)});")

    def open(self, name, argument=""):
        self.lines.append("  " * self.depth + f"{name} ({argument}) {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.lines.append("  " * self.depth + "}")

    def table(self, name, template, rows, first=None, second=None):
        """A table group; rows is a list of numbers or a list of lists of numbers."""
        self.open(name, template)
        if first is not None:
            self.complex("index_1", index(first))
        if second is not None:
            self.complex("index_2", index(second))
        if rows and isinstance(rows[0], (list, tuple)):
            body = [index(row) for row in rows]
        else:
            body = [index(rows)]
        pad = "  " * (self.depth + 1)
        self.lines.append("  " * self.depth + "values ( \\")
        for k, row in enumerate(body):
            self.lines.append(pad + row + (", \\" if k < len(body) - 1 else " \\"))
        self.lines.append("  " * self.depth + ");")
        self.close()

    def text(self):
        if self.depth:
            raise LibertyError("a group was left open")
        return "\n".join(self.lines) + "\n"


# reading

@dataclass
class Group:
    kind: str
    name: str
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        found = [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]
        return found

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.name} holds {len(found)} {kind} groups named {name}, not one")
        return found[0]

    def get(self, name):
        if name not in self.attributes:
            raise LibertyError(f"{self.kind} {self.name} has no {name}")
        return self.attributes[name]

    def numbers(self, name):
        """A complex attribute such as values or index_1 as a list of rows of numbers."""
        rows = []
        for item in self.get(name):
            try:
                rows.append([float(v) for v in item.split(",") if v.strip()])
            except ValueError:
                raise LibertyError(f"{self.kind} {self.name}: {name} holds {item!r}, not numbers") from None
        return rows


_token = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


def _tokens(text):
    position = 0
    for match in _token.finditer(text):
        if match.start() != position:
            raise LibertyError(f"unreadable text at offset {position}")
        position = match.end()
        token = match.group(0)
        if token.isspace() or token.startswith("/*") or token == "\\\n":
            continue
        yield token
    if position != len(text):
        raise LibertyError(f"unreadable text at offset {position}")


def _unquote(token):
    return token[1:-1] if token.startswith('"') else token


def parse(text):
    """The library group of a Liberty text."""
    tokens = list(_tokens(text))
    at = 0

    def expect(token):
        nonlocal at
        if at >= len(tokens) or tokens[at] != token:
            found = tokens[at] if at < len(tokens) else "the end"
            raise LibertyError(f"expected {token!r}, found {found!r}")
        at += 1

    def body(group):
        nonlocal at
        while at < len(tokens) and tokens[at] != "}":
            name = tokens[at]
            at += 1
            if at < len(tokens) and tokens[at] == ":":
                at += 1
                if at >= len(tokens) or tokens[at] in "(){}:;,":
                    raise LibertyError(f"{name} has no value")
                group.attributes[name] = _unquote(tokens[at])
                at += 1
                expect(";")
            elif at < len(tokens) and tokens[at] == "(":
                at += 1
                arguments = []
                while at < len(tokens) and tokens[at] != ")":
                    if tokens[at] != ",":
                        arguments.append(_unquote(tokens[at]))
                    at += 1
                expect(")")
                if at < len(tokens) and tokens[at] == "{":
                    at += 1
                    child = Group(name, ", ".join(arguments))
                    body(child)
                    expect("}")
                    group.groups.append(child)
                else:
                    expect(";")
                    group.attributes[name] = arguments
            else:
                raise LibertyError(f"{name} is followed by neither ':' nor '('")

    top = Group("", "")
    body(top)
    if at != len(tokens):
        raise LibertyError(f"text after the library: {tokens[at]!r}")
    libraries = top.find("library")
    if len(libraries) != 1 or top.attributes:
        raise LibertyError("the text is not one library group")
    return libraries[0]


def table_index(library, table, k):
    """index_k of a table, from the table itself or else from its one template."""
    if f"index_{k}" in table.attributes:
        owner = table
    else:
        templates = library.find("lu_table_template", table.name)
        if len(templates) != 1:
            raise LibertyError(f"template {table.name} of {table.kind} is defined {len(templates)} times")
        owner = templates[0]
    return owner.numbers(f"index_{k}")[0]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty file {path} does not exist")
    try:
        return parse(path.read_text())
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from None


_function_word = re.compile(r"[A-Za-z_]\w*|\S")
# Liberty binds ! before ^, ^ before & and & before |
BINDING = {"|": 1, "&": 2, "^": 3}


def function_tree(text, pins):
    """A Liberty function or `when` over the given pins as a tree, whose nodes are a pin's name,
    ("!", node) or (operator, left, right).

    It reads !, &, ^, | and parentheses, and refuses every other form, such as
    a space for AND, + for OR or a constant."""
    def refuse(what):
        raise LibertyError(f"{text!r} {what}")

    words = _function_word.findall(text)
    for word in words:
        if not re.fullmatch(r"[A-Za-z_]\w*|[!&^|()]", word):
            refuse(f"has {word!r}, which is not read here")
    position = 0

    def operand():
        nonlocal position
        if position >= len(words):
            refuse("ends where a pin is wanted")
        word = words[position]
        position += 1
        if word == "!":
            return ("!", operand())
        if word == "(":
            inner = expression(1)
            if position >= len(words) or words[position] != ")":
                refuse("has an unclosed parenthesis")
            position += 1
            return inner
        if word in pins:
            return word
        if word in "!&^|()":
            refuse(f"has {word!r} where a pin is wanted")
        refuse(f"names {word}, which is not an input pin of the cell")

    def expression(least):
        nonlocal position
        left = operand()
        while position < len(words) and words[position] in BINDING and BINDING[words[position]] >= least:
            operator = words[position]
            position += 1
            left = (operator, left, expression(BINDING[operator] + 1))
        return left

    if not words:
        refuse("is empty")
    tree = expression(1)
    if position != len(words):
        refuse(f"has {words[position]!r} where an operator is wanted")
    return tree


def function_value(tree, levels):
    """The value, 0 or 1, of a tree from function_tree at the given levels of its pins."""
    if isinstance(tree, str):
        return int(levels[tree]) & 1
    if tree[0] == "!":
        return 1 - function_value(tree[1], levels)
    left, right = function_value(tree[1], levels), function_value(tree[2], levels)
    return {"|": left | right, "&": left & right, "^": left ^ right}[tree[0]]
