"""Liberty text: a writer for the characteriser, a reader for the Verilog generator, and a
table lookup that refuses a point outside its grid.

The reader takes the subset of Liberty that the writer emits (groups, simple and complex
attributes, quoted strings, line continuations) and fails on anything it cannot parse.
"""

import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(Exception):
    pass


# writing

def number(value):
    """A figure as Liberty holds it: six significant digits, no exponent for ordinary sizes."""
    if value == 0:
        return "0"
    text = f"{value:.6g}"
    if "e" in text:
        text = f"{value:.6e}"
    return text


def quoted(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


class Writer:
    """Indented Liberty text, group by group."""

    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("  " * self.depth + text)

    def attribute(self, name, value):
        self.line(f"{name} : {value};")

    def open(self, name, argument=""):
        self.line(f"{name} ({argument}) {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def table(self, kind, template, indexes, values):
        """A table group: indexes is one or two index lists, values a list of rows."""
        self.open(kind, template)
        for position, index in enumerate(indexes, start=1):
            self.line(f"index_{position} ({quoted(index)});")
        rows = values if isinstance(values[0], (list, tuple)) else [values]
        if len(rows) == 1:
            self.line(f"values ({quoted(rows[0])});")
        else:
            self.line("values ( \\")
            for position, row in enumerate(rows):
                end = ", \\" if position < len(rows) - 1 else " \\"
                self.line(f"  {quoted(row)}{end}")
            self.line(");")
        self.close()

    def text(self):
        return "\n".join(self.lines) + "\n"


# reading

@dataclass
class Group:
    kind: str
    argument: str
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, argument=None):
        found = [group for group in self.all(kind) if argument is None or group.argument == argument]
        if len(found) != 1:
            what = f"{kind} ({argument})" if argument is not None else kind
            raise LibertyError(f"{self.kind} ({self.argument}) holds {len(found)} groups {what}, not one")
        return found[0]


TOKEN = re.compile(r'\s*(?:(?P<string>"[^"]*")|(?P<word>[A-Za-z0-9_.+\-!&|*\[\]]+)|(?P<punct>[{}():;,]))')


def blank(match):
    """A comment or a line continuation as spaces, keeping its line ends so that line
    numbers stay those of the file."""
    return re.sub(r"[^\n]", " ", match.group(0))


def tokens(text):
    text = re.sub(r"/\*.*?\*/|\\(?=\n)", blank, text, flags=re.S)
    position = 0
    while True:
        match = TOKEN.match(text, position)
        if not match:
            rest = text[position:]
            if rest.strip():
                line = text.count("\n", 0, position + len(rest) - len(rest.lstrip())) + 1
                raise LibertyError(f"line {line}: cannot read {rest.strip()[:30]!r}")
            return
        position = match.end()
        kind = match.lastgroup
        yield kind, match.group(kind), text.count("\n", 0, match.start(kind)) + 1


class Parser:
    def __init__(self, text):
        self.items = list(tokens(text))
        self.at = 0

    def peek(self):
        return self.items[self.at] if self.at < len(self.items) else (None, None, None)

    def take(self, expected=None):
        if self.at >= len(self.items):
            raise LibertyError("the file ends inside a group")
        kind, value, line = self.items[self.at]
        if expected is not None and value != expected:
            raise LibertyError(f"line {line}: expected {expected!r}, found {value!r}")
        self.at += 1
        return kind, value, line

    def arguments(self):
        self.take("(")
        values = []
        while self.peek()[1] != ")":
            kind, value, line = self.take()
            if kind == "punct" and value != ",":
                raise LibertyError(f"line {line}: unexpected {value!r} in a list")
            if value != ",":
                values.append(value.strip('"'))
        self.take(")")
        return values

    def group(self, kind):
        arguments = self.arguments()
        group = Group(kind, ", ".join(arguments))
        self.take("{")
        while self.peek()[1] != "}":
            word_kind, name, line = self.take()
            if word_kind != "word":
                raise LibertyError(f"line {line}: expected a name, found {name!r}")
            following = self.peek()[1]
            if following == ":":
                self.take(":")
                value_kind, value, value_line = self.take()
                if value_kind == "punct":
                    raise LibertyError(f"line {value_line}: {name} has no value")
                self.take(";")
                group.attributes[name] = value.strip('"')
            elif following == "(":
                save = self.at
                arguments = self.arguments()
                if self.peek()[1] == "{":
                    self.at = save
                    group.groups.append(self.group(name))
                else:
                    self.take(";")
                    group.complex[name] = arguments
            else:
                raise LibertyError(f"line {line}: {name} is followed by {following!r}")
        self.take("}")
        return group


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"there is no Liberty file {path}")
    parser = Parser(path.read_text())
    kind, value, line = parser.take()
    if value != "library":
        raise LibertyError(f"{path}: line {line}: the file does not start with a library group")
    try:
        library = parser.group("library")
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from None
    if parser.peek()[0] is not None:
        raise LibertyError(f"{path}: line {parser.peek()[2]}: text after the library group")
    return library


# tables

def floats(text):
    try:
        return [float(value) for value in text.split(",")]
    except ValueError:
        raise LibertyError(f"not a list of numbers: {text!r}") from None


@dataclass(frozen=True)
class Table:
    index_1: tuple
    index_2: tuple
    values: tuple

    @classmethod
    def of(cls, group):
        index_1 = tuple(floats(group.complex["index_1"][0]))
        if "index_2" in group.complex:
            index_2 = tuple(floats(group.complex["index_2"][0]))
            values = tuple(tuple(floats(row)) for row in group.complex["values"])
        else:
            index_2 = (None,)
            values = tuple((value,) for row in group.complex["values"] for value in floats(row))
        if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
            raise LibertyError(f"{group.kind}: the values do not fill the index")
        return cls(index_1, index_2, values)

    def range(self):
        flat = [value for row in self.values for value in row]
        return min(flat), max(flat)

    def at(self, first, second=None):
        """Linear (or bilinear) interpolation; a point outside the grid raises."""
        i, u = bracket(self.index_1, first, "index_1")
        if self.index_2 == (None,):
            return self.values[i][0] * (1 - u) + self.values[i + 1][0] * u if u else self.values[i][0]
        j, v = bracket(self.index_2, second, "index_2")
        corners = [self.values[i + a][j + b] if (a == 0 or u) and (b == 0 or v) else 0.0
                   for a in (0, 1) for b in (0, 1)]
        return (corners[0] * (1 - u) * (1 - v) + corners[1] * (1 - u) * v
                + corners[2] * u * (1 - v) + corners[3] * u * v)


def bracket(index, value, name):
    if value is None or not index[0] <= value <= index[-1]:
        raise LibertyError(f"{value} lies outside {name} ({index[0]} to {index[-1]}); "
                           "a table is not extrapolated")
    for position in range(len(index) - 1):
        low, high = index[position], index[position + 1]
        if value <= high:
            return position, (value - low) / (high - low)
    return len(index) - 1, 0.0
