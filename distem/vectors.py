"""Input vector sequences and the logic functions they are checked against.

A bench applies one vector per period. The sequence visits every input
combination and makes every single-input transition from every combination
exactly once: an Eulerian circuit of the n-cube with each edge taken both
ways (every combination has n edges out and n in, so one exists). Each input
thus rises and falls with every state of the others, the all-zero side
included: the arcs a Liberty file and STA model, one input switching at a
time. For one input that is 0 -> 1 -> 0; for two inputs 9 vectors, for four
65 (2^n n transitions). Simultaneous changes of several inputs are not
applied: no timing arc describes them, and their outcome depends on the skew
between the inputs.

Deterministic: Hierholzer's walk always takes the lowest-numbered unused edge.
"""
from __future__ import annotations

import re

from .errors import DistemError

Vector = dict[str, int]

# Beyond this the sequence (2^n n + 1 vectors) is too long for one SPICE run.
MAX_INPUTS = 4


def sequence(inputs: tuple[str, ...] | list[str]) -> list[Vector]:
    """Vectors (input -> 0/1) covering every combination and every
    single-input transition from each.

    The first vector is the all-zero combination, held as the DC starting
    point; the walk returns to it at the end.
    """
    inputs = tuple(inputs)
    if not inputs:
        raise DistemError("vector sequence: the cell has no inputs")
    if len(set(inputs)) != len(inputs):
        raise DistemError(f"vector sequence: duplicate input names in {inputs}")
    if len(inputs) > MAX_INPUTS:
        raise DistemError(f"vector sequence: {len(inputs)} inputs {inputs} exceed the limit "
                          f"{MAX_INPUTS} (the walk grows as 2^n n)")
    m, n = 1 << len(inputs), len(inputs)
    unused = {a: sorted(a ^ (1 << k) for k in range(n)) for a in range(m)}
    stack, walk = [0], []
    while stack:
        a = stack[-1]
        if unused[a]:
            stack.append(unused[a].pop(0))
        else:
            walk.append(stack.pop())
    walk.reverse()
    # Bit (n-1-i) of a code is input i, so codes count like the truth table.
    return [{name: (code >> (n - 1 - i)) & 1 for i, name in enumerate(inputs)} for code in walk]


def transitions(seq: list[Vector]) -> set[tuple[tuple[int, ...], tuple[int, ...]]]:
    """The (from, to) pairs of input tuples a sequence makes, changes only."""
    out = set()
    for a, b in zip(seq, seq[1:]):
        ta, tb = tuple(a.values()), tuple(b.values())
        if ta != tb:
            out.add((ta, tb))
    return out


# ---- Liberty boolean functions ('!A', 'A&B', '(A|B)^C', "A'", 'A B') ----------

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def _tokens(text: str) -> list[str]:
    toks: list[str] = []
    pos = 0
    text = text.strip()
    while pos < len(text):
        m = _TOKEN.match(text, pos)     # always matches: (.) takes any character
        pos = m.end()
        toks.append(m.group(1) or m.group(2) or m.group(3))
    return toks


def evaluate(function: str, values: Vector) -> int:
    """Evaluate a Liberty function string on 0/1 input values.

    Precedence, high to low: ! and postfix ', AND (& * or juxtaposition),
    XOR (^), OR (| +). An unknown pin or a malformed expression raises
    DistemError naming the function.
    """
    toks = _tokens(function)
    pos = 0

    def fail(msg: str):
        raise DistemError(f"logic function '{function}': {msg}")

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def primary() -> int:
        t = peek()
        if t is None:
            fail("unexpected end")
        if t == "!":
            take()
            return 1 - primary()
        if t == "(":
            take()
            v = or_expr()
            if peek() != ")":
                fail("missing ')'")
            take()
        elif t in ("0", "1"):
            v = int(take())
        elif re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", t):
            take()
            if t not in values:
                fail(f"pin '{t}' is not an input ({', '.join(values)})")
            v = int(values[t])
        else:
            fail(f"unexpected '{t}'")
        while peek() == "'":
            take()
            v = 1 - v
        return v

    def and_expr() -> int:
        v = primary()
        while True:
            t = peek()
            if t in ("&", "*"):
                take()
                v &= primary()
            elif t is not None and (t in ("!", "(", "0", "1") or t[0].isalpha() or t[0] == "_"):
                v &= primary()          # juxtaposition is AND in Liberty
            else:
                return v

    def xor_expr() -> int:
        v = and_expr()
        while peek() == "^":
            take()
            v ^= and_expr()
        return v

    def or_expr() -> int:
        v = xor_expr()
        while peek() in ("|", "+"):
            take()
            v |= xor_expr()
        return v

    result = or_expr()
    if pos != len(toks):
        fail(f"unexpected '{toks[pos]}'")
    return result
