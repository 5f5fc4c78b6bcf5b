import itertools
import re
from dataclasses import dataclass


class FunctionError(Exception):
    pass


# PARSER
# Liberty function syntax: ! and ' invert, ^ is XOR, * & and a space are AND, + and | are OR, in that order
# of binding.
TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<const>[01])|(?P<op>[!'*&+|^()]))")


def _tokens(text):
    position = 0
    tokens = []
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise FunctionError(f"cannot read function {text!r} at {text[position:]!r}")
        position = match.end()
        kind = match.lastgroup
        tokens.append((kind, match.group(kind)))
    return tokens


class _Parser:
    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def fail(self, why):
        raise FunctionError(f"cannot read function {self.text!r}: {why}")

    def parse(self):
        if not self.tokens:
            self.fail("empty")
        tree = self.expr_or()
        if self.position != len(self.tokens):
            self.fail(f"unexpected {self.peek()[1]!r}")
        return tree

    def expr_or(self):
        node = self.expr_and()
        while self.peek() in (("op", "+"), ("op", "|")):
            self.take()
            node = ("or", node, self.expr_and())
        return node

    def expr_and(self):
        node = self.expr_xor()
        while True:
            kind, value = self.peek()
            if (kind, value) in (("op", "*"), ("op", "&")):
                self.take()
                node = ("and", node, self.expr_xor())
            elif kind in ("name", "const") or (kind, value) in (("op", "!"), ("op", "(")):
                node = ("and", node, self.expr_xor())
            else:
                return node

    def expr_xor(self):
        node = self.unary()
        while self.peek() == ("op", "^"):
            self.take()
            node = ("xor", node, self.unary())
        return node

    def unary(self):
        kind, value = self.take()
        if (kind, value) == ("op", "!"):
            node = ("not", self.unary())
        elif (kind, value) == ("op", "("):
            node = self.expr_or()
            if self.take() != ("op", ")"):
                self.fail("unbalanced parentheses")
        elif kind == "name":
            node = ("pin", value)
        elif kind == "const":
            node = ("const", value == "1")
        else:
            self.fail(f"unexpected {value!r}" if value else "ends early")
        while self.peek() == ("op", "'"):
            self.take()
            node = ("not", node)
        return node


def _evaluate(node, values):
    kind = node[0]
    if kind == "pin":
        return values[node[1]]
    if kind == "const":
        return node[1]
    if kind == "not":
        return not _evaluate(node[1], values)
    left, right = _evaluate(node[1], values), _evaluate(node[2], values)
    if kind == "and":
        return left and right
    if kind == "or":
        return left or right
    return left != right


def _pins(node, found):
    if node[0] == "pin":
        found.add(node[1])
    for child in node[1:]:
        if isinstance(child, tuple):
            _pins(child, found)
    return found


@dataclass(frozen=True)
class Function:
    text: str
    tree: tuple
    inputs: tuple

    def __call__(self, values):
        missing = set(self.inputs) - set(values)
        if missing:
            raise FunctionError(f"{self.text!r}: no value for {', '.join(sorted(missing))}")
        return _evaluate(self.tree, values)


def parse(text, inputs=None):
    tree = _Parser(text).parse()
    used = _pins(tree, set())
    if inputs is None:
        inputs = tuple(sorted(used))
    unknown = used - set(inputs)
    if unknown:
        raise FunctionError(f"function {text!r} names pins that are not inputs: {', '.join(sorted(unknown))}")
    return Function(text, tree, tuple(inputs))


# SIDE STATES
@dataclass(frozen=True)
class SideState:
    pin: str
    values: tuple  # ((side pin, level), ...) in input order
    sense: str  # positive_unate or negative_unate

    @property
    def when(self):
        return " & ".join(name if level else f"!{name}" for name, level in self.values)

    @property
    def label(self):
        return "".join(f"{name}{int(level)}" for name, level in self.values) or "none"


def side_states(function, pin):
    """Every state of the other inputs under which the output follows pin, with its sense."""
    others = [name for name in function.inputs if name != pin]
    states = []
    for levels in itertools.product((False, True), repeat=len(others)):
        values = dict(zip(others, levels))
        low = function({**values, pin: False})
        high = function({**values, pin: True})
        if low == high:
            continue
        sense = "positive_unate" if high else "negative_unate"
        states.append(SideState(pin, tuple(zip(others, levels)), sense))
    return states


def every_state(functions, pin):
    """Every state of the other inputs, as (state, passes): passes when some output follows pin there.

    A state that blocks the pin has no sense.
    """
    functions = list(functions)
    others = [name for name in functions[0].inputs if name != pin]
    found = []
    for levels in itertools.product((False, True), repeat=len(others)):
        values = tuple(zip(others, levels))
        passing = [s for f in functions for s in side_states(f, pin) if s.values == values]
        if passing:
            found.append((passing[0], True))
        else:
            found.append((SideState(pin, values, None), False))
    return found

