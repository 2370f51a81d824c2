"""Liberty ``function`` strings: parse, evaluate, and derive each input's timing sense.

Grammar (Liberty's own operators): ``!A`` or ``A'`` (not), ``A & B``, ``A * B`` or
``A B`` (and), ``A | B`` or ``A + B`` (or), ``A ^ B`` (xor), parentheses, ``0``, ``1``.
Precedence, high to low: not, and, xor, or.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

from .errors import BenchwireError

_TOKEN_RE = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|([!'&*|+^()]))")


@dataclass(frozen=True)
class Expr:
    """A parsed function: ``op`` is ``var``, ``const``, ``not``, ``and``, ``or`` or ``xor``."""

    op: str
    args: tuple = ()
    name: str = ""
    value: int = 0

    def eval(self, env: dict[str, int]) -> int:
        """Value (0 or 1) under ``env`` (pin -> 0/1); a pin missing from ``env`` is a BenchwireError."""
        if self.op == "var":
            if self.name not in env:
                raise BenchwireError(f"function names pin {self.name!r}, which has no value")
            return int(env[self.name]) & 1
        if self.op == "const":
            return self.value
        vals = [a.eval(env) for a in self.args]
        if self.op == "not":
            return 1 - vals[0]
        if self.op == "and":
            return int(all(vals))
        if self.op == "or":
            return int(any(vals))
        return vals[0] ^ vals[1]

    def variables(self) -> set[str]:
        """Pin names the function reads."""
        if self.op == "var":
            return {self.name}
        out: set[str] = set()
        for a in self.args:
            out |= a.variables()
        return out


def _tokens(text: str) -> list[str]:
    pos, out = 0, []
    text = text.strip()
    while pos < len(text):
        m = _TOKEN_RE.match(text, pos)
        if not m or m.end() == pos:
            raise BenchwireError(f"function {text!r}: cannot read at {text[pos:]!r}")
        out.append(m.group(m.lastindex))
        pos = m.end()
        while pos < len(text) and text[pos].isspace():
            pos += 1
    return out


class _Parser:
    def __init__(self, text: str):
        self.text = text
        self.toks = _tokens(text)
        self.i = 0

    def peek(self) -> str | None:
        return self.toks[self.i] if self.i < len(self.toks) else None

    def take(self) -> str:
        tok = self.peek()
        if tok is None:
            raise BenchwireError(f"function {self.text!r}: ends too early")
        self.i += 1
        return tok

    def parse(self) -> Expr:
        e = self.or_()
        if self.peek() is not None:
            raise BenchwireError(f"function {self.text!r}: unexpected {self.peek()!r}")
        return e

    def or_(self) -> Expr:
        args = [self.xor()]
        while self.peek() in ("|", "+"):
            self.take()
            args.append(self.xor())
        return args[0] if len(args) == 1 else Expr("or", tuple(args))

    def xor(self) -> Expr:
        e = self.and_()
        while self.peek() == "^":
            self.take()
            e = Expr("xor", (e, self.and_()))
        return e

    def and_(self) -> Expr:
        args = [self.unary()]
        while True:
            tok = self.peek()
            if tok in ("&", "*"):
                self.take()
                args.append(self.unary())
            elif tok is not None and (tok in ("!", "(", "0", "1") or tok[0].isalpha() or tok[0] == "_"):
                args.append(self.unary())  # juxtaposition is and
            else:
                break
        return args[0] if len(args) == 1 else Expr("and", tuple(args))

    def unary(self) -> Expr:
        tok = self.take()
        if tok == "!":
            e = Expr("not", (self.unary(),))
        elif tok == "(":
            e = self.or_()
            if self.take() != ")":
                raise BenchwireError(f"function {self.text!r}: missing ')'")
        elif tok in ("0", "1"):
            e = Expr("const", value=int(tok))
        elif tok[0].isalpha() or tok[0] == "_":
            e = Expr("var", name=tok)
        else:
            raise BenchwireError(f"function {self.text!r}: unexpected {tok!r}")
        while self.peek() == "'":
            self.take()
            e = Expr("not", (e,))
        return e


def parse_function(text: str) -> Expr:
    """Parse a Liberty function string; errors are BenchwireErrors quoting it."""
    return _Parser(text).parse()


def unateness(function: str, pin: str, inputs: tuple[str, ...]) -> str:
    """Timing sense of ``pin`` in ``function`` over every value of the other ``inputs``.

    Returns ``"positive_unate"``, ``"negative_unate"`` or ``"non_unate"``; a
    pin the output does not depend on is a BenchwireError.
    """
    f = parse_function(function)
    others = [p for p in inputs if p != pin]
    rises = falls = False
    for values in itertools.product((0, 1), repeat=len(others)):
        env = dict(zip(others, values))
        lo, hi = f.eval({**env, pin: 0}), f.eval({**env, pin: 1})
        rises |= hi > lo
        falls |= hi < lo
    if rises and falls:
        return "non_unate"
    if rises:
        return "positive_unate"
    if falls:
        return "negative_unate"
    raise BenchwireError(f"function {function!r} does not depend on {pin}")


def sensitising(function: str, pin: str, inputs: tuple[str, ...]) -> tuple[tuple[str, int], ...]:
    """Values of the other inputs that make the output follow ``pin`` (non-controlling values).

    Assignments are tried with ones first (all other inputs 1, then counting
    down); the first that works is returned, as ``((pin, level), ...)``.
    """
    f = parse_function(function)
    others = [p for p in inputs if p != pin]
    for values in itertools.product((1, 0), repeat=len(others)):
        env = dict(zip(others, values))
        if f.eval({**env, pin: 0}) != f.eval({**env, pin: 1}):
            return tuple(zip(others, values))
    raise BenchwireError(f"function {function!r} does not depend on {pin}")


def sensitising_states(function: str, pin: str, inputs: tuple[str, ...]) -> list[tuple[tuple[tuple[str, int], ...], str]]:
    """Every state of the other inputs in which the output follows ``pin``, with the sense there.

    Returns
    -------
    list of (state, sense)
        ``state`` as ``((pin, level), ...)`` in the order of :func:`sensitising` (ones first), and
        ``"positive_unate"`` or ``"negative_unate"``. Empty when the output never depends on ``pin``.
    """
    f = parse_function(function)
    others = [p for p in inputs if p != pin]
    out = []
    for values in itertools.product((1, 0), repeat=len(others)):
        env = dict(zip(others, values))
        lo, hi = f.eval({**env, pin: 0}), f.eval({**env, pin: 1})
        if lo != hi:
            out.append((tuple(zip(others, values)), "positive_unate" if hi > lo else "negative_unate"))
    return out
