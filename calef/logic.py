"""The grammar is Liberty's (Liberty Reference Manual, "function" simple
attribute of pin): NOT (`!X`, postfix `X'`) binds tightest, then AND
(`&`, `*` or whitespace), then XOR (`^`), then OR (`|`, `+`).

A side state is an assignment of a cell's other inputs under which the
output follows the related pin. A pin with several has a timing group for
each, its `when` naming every other input once: "A2&!B1&!B2".
"""

from itertools import product
import re

POSITIVE = "positive_unate"
NEGATIVE = "negative_unate"
NON_UNATE = "non_unate"

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])(?![A-Za-z0-9_])|(.))")


class LogicError(ValueError):
    """A Liberty function that cannot be parsed or has no usable arc."""

    def __init__(self, expr, reason):
        super().__init__(f"function {expr!r}: {reason}")
        self.expr = expr
        self.reason = reason


class Expr:
    """A parsed function: the source text and a tree of tuples.

    Nodes: ("var", name), ("const", 0|1), ("not", e),
    ("and"|"xor"|"or", a, b).
    """

    def __init__(self, text, tree):
        self.text = text
        self.tree = tree

    def __repr__(self):
        return f"Expr({self.text!r})"


def _tokenize(text):
    tokens = []
    pos = 0
    while pos < len(text):
        if text[pos:].strip() == "":
            break
        m = _TOKEN.match(text, pos)
        name, const, other = m.groups()
        col = m.start(m.lastindex) + 1
        if name is not None:
            tokens.append(("name", name, col))
        elif const is not None:
            tokens.append(("const", int(const), col))
        elif other in "!'&*|+^()":
            tokens.append((other, other, col))
        else:
            raise LogicError(text, f"unknown character {other!r} at column {col}")
        pos = m.end()
    return tokens


class _Parser:
    """Recursive descent, one method per precedence level."""

    _OPERAND_START = ("name", "const", "(", "!")

    def __init__(self, text):
        self.text = text
        self.tokens = _tokenize(text)
        self.i = 0

    def fail(self, reason):
        raise LogicError(self.text, reason)

    def peek(self):
        return self.tokens[self.i][0] if self.i < len(self.tokens) else None

    def take(self):
        tok = self.tokens[self.i]
        self.i += 1
        return tok

    def parse(self):
        if not self.tokens:
            self.fail("empty")
        tree = self.or_()
        if self.i < len(self.tokens):
            kind, _, col = self.tokens[self.i]
            if kind == ")":
                self.fail(f"unbalanced parenthesis: ')' at column {col} has no '('")
            self.fail(f"unexpected {kind!r} at column {col}")
        return tree

    def binary(self, ops, op_name, operand):
        tree = operand()
        while self.peek() in ops:
            self.take()
            tree = (op_name, tree, operand())
        return tree

    def or_(self):
        return self.binary(("|", "+"), "or", self.xor)

    def xor(self):
        return self.binary(("^",), "xor", self.and_)

    def and_(self):
        tree = self.unary()
        while True:
            if self.peek() in ("&", "*"):
                self.take()
            elif self.peek() not in self._OPERAND_START:
                return tree
            # an operand straight after an operand is AND by juxtaposition
            tree = ("and", tree, self.unary())

    def unary(self):
        if self.peek() == "!":
            self.take()
            return ("not", self.unary())
        tree = self.primary()
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree

    def primary(self):
        if self.peek() is None:
            self.fail("dangling operator at end of expression")
        kind, value, col = self.take()
        if kind == "name":
            return ("var", value)
        if kind == "const":
            return ("const", value)
        if kind == "(":
            tree = self.or_()
            if self.peek() != ")":
                self.fail(f"unbalanced parenthesis: '(' at column {col} is not closed")
            self.take()
            return tree
        self.fail(f"operator {kind!r} at column {col} has no operand")


def parse(expr):
    """Parse a Liberty function string; an Expr passes through."""
    if isinstance(expr, Expr):
        return expr
    if not isinstance(expr, str):
        raise LogicError(expr, "not a string")
    return Expr(expr, _Parser(expr).parse())


def _names(tree, out):
    if tree[0] == "var":
        if tree[1] not in out:
            out.append(tree[1])
    elif tree[0] != "const":
        for sub in tree[1:]:
            _names(sub, out)
    return out


def inputs(expr):
    """Pin names the function uses, in order of first appearance."""
    return _names(parse(expr).tree, [])


def _eval(tree, assignment):
    op = tree[0]
    if op == "var":
        return assignment[tree[1]]
    if op == "const":
        return tree[1]
    if op == "not":
        return 1 - _eval(tree[1], assignment)
    a, b = _eval(tree[1], assignment), _eval(tree[2], assignment)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[op]


def evaluate(expr, assignment):
    """Output value (0 or 1) for a dict of pin values (0 or 1)."""
    e = parse(expr)
    for name in inputs(e):
        if name not in assignment:
            raise LogicError(e.text, f"no value given for pin {name}")
        if assignment[name] not in (0, 1):
            raise LogicError(e.text, f"pin {name} value {assignment[name]!r} is not 0 or 1")
    return _eval(e.tree, assignment)


def _pin_list(e, pin, pins):
    """The cell's input list, checked against the function and the pin."""
    used = inputs(e)
    pins = list(used if pins is None else pins)
    if len(set(pins)) != len(pins):
        raise LogicError(e.text, f"pin list {pins} repeats a pin")
    missing = [p for p in used if p not in pins]
    if missing:
        raise LogicError(e.text, f"pin list {pins} lacks {missing}")
    if pin not in used:
        raise LogicError(e.text, f"pin {pin} is not an input of the function, "
                                 "so it has no sensitising state")
    return pins


def when_text(state):
    """A side state ({pin: 0 or 1}, or its pairs) written as Liberty's `when`: A2&!B1&!B2."""
    return "&".join(p if v else f"!{p}" for p, v in dict(state).items())


def side_states(expr, pin, pins=None):
    """Every state of the other pins under which the output follows `pin`.

    States come in binary counting order over the other pins, the first
    pin most significant, so the list is the same on every run.
    """
    e = parse(expr)
    pins = _pin_list(e, pin, pins)
    others = [p for p in pins if p != pin]
    found = []
    for values in product((0, 1), repeat=len(others)):
        state = dict(zip(others, values))
        low = _eval(e.tree, {**state, pin: 0})
        high = _eval(e.tree, {**state, pin: 1})
        if low != high:
            sense = NEGATIVE if low > high else POSITIVE
            found.append({"state": state, "sense": sense, "when": when_text(state)})
    if not found:
        raise LogicError(e.text, f"pin {pin} has no sensitising state")
    return found


def when_of(expr, pin, state, pins=None):
    """The Liberty `when` of a side state {pin: 0 or 1} of `pin`'s arc; a state that names a
    pin the function lacks, leaves one out, or under which the output does not follow `pin`
    is refused."""
    e = parse(expr)
    pins = _pin_list(e, pin, pins)
    others = [p for p in pins if p != pin]
    if set(state) != set(others):
        raise LogicError(e.text, f"state {state} of pin {pin} must give exactly the other pins {others}")
    if any(v not in (0, 1) for v in state.values()):
        raise LogicError(e.text, f"state {state} of pin {pin}: a value is not 0 or 1")
    ordered = {p: state[p] for p in others}
    if _eval(e.tree, {**ordered, pin: 0}) == _eval(e.tree, {**ordered, pin: 1}):
        raise LogicError(e.text, f"state {when_text(ordered)} does not sensitise pin {pin}")
    return when_text(ordered)


def when_state(expr, pin, when, pins=None):
    """The side state a Liberty `when` names for `pin`'s arc, read back: terms P or !P joined by
    &, every other input once, and a state that sensitises `pin` (when_of's rules)."""
    e = parse(expr)
    pins = _pin_list(e, pin, pins)
    state = {}
    for term in str(when).replace(" ", "").split("&"):
        m = re.fullmatch(r"(!?)([A-Za-z_][A-Za-z0-9_]*)", term)
        if not m:
            raise LogicError(e.text, f"when {when!r}: term {term!r} is not P or !P")
        name = m.group(2)
        if name not in pins or name == pin:
            raise LogicError(e.text, f"when {when!r} names {name}, not a side input of pin {pin} "
                                     f"(inputs {pins})")
        if name in state:
            raise LogicError(e.text, f"when {when!r} names {name} twice")
        state[name] = 0 if m.group(1) else 1
    when_of(e, pin, state, pins)
    return state


def timing_sense(expr, pin, pins=None):
    """Liberty timing_sense of the arc from `pin` over all side states."""
    senses = {s["sense"] for s in side_states(expr, pin, pins)}
    return senses.pop() if len(senses) == 1 else NON_UNATE


def inverting_states(expr, pin, pins=None):
    """Side states in which the output falls as `pin` rises (ring stages)."""
    return [s for s in side_states(expr, pin, pins) if s["sense"] == NEGATIVE]
