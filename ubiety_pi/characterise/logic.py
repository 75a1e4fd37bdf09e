"""Boolean functions in Liberty syntax, truth tables and the arcs they sensitise."""

from __future__ import annotations

import itertools
import re
from dataclasses import dataclass


class LogicError(Exception):
    pass


_TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|([01])|(.))")


def _tokens(text: str) -> list[str]:
    tokens: list[str] = []
    position = 0
    text = text.strip().strip('"')
    while position < len(text):
        match = _TOKEN.match(text, position)
        if match is None or match.end() == position:
            break
        position = match.end()
        token = match.group(0).strip()
        if token:
            tokens.append(token)
    return tokens


class Expression:
    """A parsed Liberty function; precedence is inversion, then XOR, then AND, then OR."""

    def __init__(self, text: str):
        self.text = text
        self._tokens = _tokens(text)
        self._position = 0
        if not self._tokens:
            raise LogicError(f"empty function {text!r}")
        self._tree = self._or()
        if self._position != len(self._tokens):
            raise LogicError(f"cannot parse function {text!r} at {self._tokens[self._position]!r}")

    @property
    def variables(self) -> list[str]:
        names = {t for t in self._tokens if re.fullmatch(r"[A-Za-z_][\w\[\]]*", t)}
        return sorted(names)

    def __call__(self, values: dict[str, int]) -> int:
        return self._evaluate(self._tree, values)

    def _peek(self):
        return self._tokens[self._position] if self._position < len(self._tokens) else None

    def _take(self):
        token = self._peek()
        self._position += 1
        return token

    def _or(self):
        node = self._and()
        while self._peek() in ("+", "|"):
            self._take()
            node = ("or", node, self._and())
        return node

    def _and(self):
        node = self._xor()
        while True:
            token = self._peek()
            if token in ("*", "&"):
                self._take()
                node = ("and", node, self._xor())
            elif token is not None and (token in ("!", "(", "0", "1") or re.fullmatch(r"[A-Za-z_][\w\[\]]*", token)):
                node = ("and", node, self._xor())
            else:
                return node

    def _xor(self):
        node = self._unary()
        while self._peek() == "^":
            self._take()
            node = ("xor", node, self._unary())
        return node

    def _unary(self):
        token = self._take()
        if token is None:
            raise LogicError(f"function {self.text!r} ends early")
        if token == "!":
            node = ("not", self._unary())
        elif token == "(":
            node = self._or()
            if self._take() != ")":
                raise LogicError(f"unbalanced parenthesis in {self.text!r}")
        elif token in ("0", "1"):
            node = ("const", int(token))
        elif re.fullmatch(r"[A-Za-z_][\w\[\]]*", token):
            node = ("var", token)
        else:
            raise LogicError(f"unexpected {token!r} in {self.text!r}")
        while self._peek() == "'":
            self._take()
            node = ("not", node)
        return node

    def _evaluate(self, node, values):
        kind = node[0]
        if kind == "var":
            if node[1] not in values:
                raise LogicError(f"function {self.text!r} uses {node[1]}, which is not an input")
            return int(values[node[1]])
        if kind == "const":
            return node[1]
        if kind == "not":
            return 1 - self._evaluate(node[1], values)
        left, right = self._evaluate(node[1], values), self._evaluate(node[2], values)
        if kind == "and":
            return left & right
        if kind == "or":
            return left | right
        return left ^ right


def vectors(inputs: list[str]) -> list[dict[str, int]]:
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def logic_level(voltage: float, vdd: float) -> int:
    """0 or 1 for an output within 10 percent of VDD from a rail; anything else is refused.

    ngspice can accept an operating point far outside the rails without an error, so the
    band is closed on both sides.
    """
    if abs(voltage) <= 0.1 * vdd:
        return 0
    if abs(voltage - vdd) <= 0.1 * vdd:
        return 1
    raise LogicError(f"output settles at {voltage:.4g} V, not within 10 % of a rail of {vdd} V")


def check_function(table: list[tuple[dict[str, int], int]], function: str, output: str) -> None:
    """Compare a simulated truth table with a Liberty function; any differing vector stops the cell."""
    expression = Expression(function)
    wrong = [vector for vector, level in table if expression(vector) != level]
    if wrong:
        shown = ", ".join("".join(f"{k}={v} " for k, v in w.items()).strip() for w in wrong[:4])
        raise LogicError(f"{output}: simulated truth table differs from {function!r} at {shown}")


def side_label(side) -> str:
    return " ".join(f"{pin}={level}" for pin, level in side) or "no side inputs"


def when(vector) -> str:
    """Liberty condition for pin levels given as a dict or as (pin, level) pairs."""
    pairs = vector.items() if isinstance(vector, dict) else vector
    return " & ".join(pin if level else f"!{pin}" for pin, level in pairs)


def sdf_condition(side) -> str:
    """SDF COND expression for side-pin levels given as (pin, level) pairs."""
    return " && ".join(f"{pin} == 1'b{level}" for pin, level in side)


def other(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


@dataclass(frozen=True)
class Arc:
    output: str
    related: str
    side: tuple[tuple[str, int], ...]
    sense: str

    @property
    def side_label(self) -> str:
        return side_label(self.side)

    @property
    def when(self) -> str:
        return when(self.side)

    def output_edge(self, input_edge: str) -> str:
        return input_edge if self.sense == "positive_unate" else other(input_edge)


def arcs(table: dict[str, list[tuple[dict[str, int], int]]], inputs: list[str]) -> list[Arc]:
    """Every input, side state and output where toggling the input moves the output."""
    found = []
    for output, rows in table.items():
        levels = {tuple(vector[p] for p in inputs): level for vector, level in rows}
        for related in inputs:
            others = [p for p in inputs if p != related]
            for side_bits in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, side_bits))
                low = levels[tuple({**side, related: 0}[p] for p in inputs)]
                high = levels[tuple({**side, related: 1}[p] for p in inputs)]
                if low != high:
                    sense = "positive_unate" if high == 1 else "negative_unate"
                    found.append(Arc(output, related, tuple(side.items()), sense))
    return found


def timing_sense(senses: list[str]) -> str:
    distinct = set(senses)
    return distinct.pop() if len(distinct) == 1 else "non_unate"
