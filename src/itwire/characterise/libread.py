import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)  # simple attributes, name: value
    complex: dict = field(default_factory=dict)  # complex attributes, name: [args]
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or g.args[:1] == [name])]


TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


def _tokens(text, path):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"{path}:{line}: cannot read {text[position:position + 20]!r}")
        value = match.group(0)
        if not (value.isspace() or value.startswith("/*") or value == "\\\n"):
            tokens.append((value, line, position))
        line += value.count("\n")
        position = match.end()
    return tokens


def parse(text, path="liberty"):
    tokens = _tokens(text, path)
    position = 0

    def fail(why):
        line = tokens[min(position, len(tokens) - 1)][1] if tokens else 1
        raise LibertyError(f"{path}:{line}: {why}")

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            fail("ends early")
        value = tokens[position][0]
        if expected is not None and value != expected:
            fail(f"expected {expected!r}, found {value!r}")
        position += 1
        return value

    def arguments():
        take("(")
        values = []
        while position < len(tokens) and tokens[position][0] != ")":
            value = take()
            if value != ",":
                values.append(value.strip('"'))
        take(")")
        return values

    def body(group):
        take("{")
        while position < len(tokens) and tokens[position][0] != "}":
            name = take()
            if position < len(tokens) and tokens[position][0] == ":":
                take(":")
                value = take()
                if position < len(tokens) and tokens[position][0] == ";":
                    take(";")
                group.attributes[name] = value.strip('"')
            elif position < len(tokens) and tokens[position][0] == "(":
                values = arguments()
                if position < len(tokens) and tokens[position][0] == "{":
                    child = Group(name, values)
                    body(child)
                    group.groups.append(child)
                else:
                    if position < len(tokens) and tokens[position][0] == ";":
                        take(";")
                    group.complex[name] = values
            else:
                fail(f"cannot read {name!r}")
        take("}")

    name = take()
    root = Group(name, arguments())
    body(root)
    if position != len(tokens):
        fail("text after the library")
    return root


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"missing Liberty {path}")
    try:
        return parse(path.read_text(), path)
    except UnicodeDecodeError:
        raise LibertyError(f"{path}: not a text file") from None


def cell_text(path, name):
    """A cell group as the file spells it, from 'cell' to its closing brace, and the line that it starts on."""
    try:
        cell(read(path), name)
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from None
    text = Path(path).read_text()
    tokens = _tokens(text, path)
    depth = 0
    start = None
    for k, (value, line, offset) in enumerate(tokens):
        if start is None and depth == 1 and [t[0].strip('"') for t in tokens[k:k + 5]] == ["cell", "(", name, ")", "{"]:
            start = (offset, line)
        depth += {"{": 1, "}": -1}.get(value, 0)
        if start and value == "}" and depth == 1:
            return text[start[0]:offset + 1], start[1]
    raise LibertyError(f"{path}: cell {name} is not a group of one name")


def numbers(text):
    try:
        return [float(v) for v in text.replace("\\", " ").split(",") if v.strip()]
    except ValueError:
        raise LibertyError(f"cannot read the numbers {text[:40]!r}") from None


@dataclass(frozen=True)
class Table:
    index_1: list
    index_2: list
    values: list


def table(group):
    if "index_1" not in group.complex or "index_2" not in group.complex or "values" not in group.complex:
        raise LibertyError(f"table {group.kind} has no own index_1, index_2 and values")
    rows = [numbers(row) for row in group.complex["values"]]
    return Table(numbers(group.complex["index_1"][0]), numbers(group.complex["index_2"][0]), rows)


def cell(library, name):
    found = library.find("cell", name)
    if len(found) != 1:
        raise LibertyError(f"library {library.args[0]} has no cell {name}")
    return found[0]


def pin(cell_group, name):
    found = cell_group.find("pin", name)
    if len(found) != 1:
        raise LibertyError(f"cell {cell_group.args[0]} has no pin {name}")
    return found[0]
