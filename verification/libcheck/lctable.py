"""The cell table as libcheck reads it (cells/celltable.py: the library's cells, their pins and functions;
not characterization code): which cells the Liberty must hold, with which pins, and the value of each
output's function (a Verilog expression) on an input vector, evaluated here.

Verilog operators of the table's functions: ~ and ! (inversion), & ^ | (binding in that order), c ? a : b
(loosest, right to left), parentheses, constants 0 1 1'b0 1'b1.
"""
import os
import re
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "cells"))
import celltable  # noqa: E402


def core_rows(names=None):
    """The rows of kind "core" in table order (every one, or those named; a name that is not a core cell
    of the table is an error naming the core cells)."""
    rows = [r for r in celltable.CELLS if r["kind"] == "core"]
    if names:
        by = {r["name"]: r for r in rows}
        unknown = [n for n in names if n not in by]
        if unknown:
            raise ValueError(f"{', '.join(unknown)}: not core cells of the cell table (cells/celltable.py); "
                             f"core cells: {', '.join(by)}")
        rows = [by[n] for n in names]
    return rows


_VTOK = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|1'b([01])|([01])|([~!&^|?:()]))")
_LEVELS = ("|", "^", "&")        # loosest first


def _vtokens(text):
    out, pos, text = [], 0, text.rstrip()
    while pos < len(text):
        m = _VTOK.match(text, pos)
        if not m:
            raise ValueError(f"Verilog function {text!r}: cannot read at {text[pos:pos + 10]!r}")
        pos = m.end()
        name, b, const, op = m.groups()
        out.append(("v", name) if name else ("c", int(b or const)) if (b or const) else ("o", op))
    return out


def verilog_value(text, values):
    """0/1: the Verilog expression `text` with the pins at `values` ({pin: 0/1}); a pin without a value, an
    unknown operator or a malformed expression is a ValueError naming the expression."""
    toks, pos = _vtokens(text), 0

    def peek():
        return toks[pos] if pos < len(toks) else (None, None)

    def take(want=None):
        nonlocal pos
        t = peek()
        if t[0] is None or (want and t != ("o", want)):
            raise ValueError(f"Verilog function {text!r}: expected {want or 'more'} at token {pos}, got {t[1]!r}")
        pos += 1
        return t

    def cond():
        c = binary(0)
        if peek() != ("o", "?"):
            return c
        take("?")
        a = cond()
        take(":")
        b = cond()
        return a if c else b

    def binary(k):
        if k == len(_LEVELS):
            return unary()
        v = binary(k + 1)
        while peek() == ("o", _LEVELS[k]):
            take()
            w = binary(k + 1)
            v = {"|": v | w, "^": v ^ w, "&": v & w}[_LEVELS[k]]
        return v

    def unary():
        kind, x = take()
        if (kind, x) in (("o", "~"), ("o", "!")):
            return 1 - unary()
        if (kind, x) == ("o", "("):
            v = cond()
            take(")")
            return v
        if kind == "c":
            return x
        if kind == "v":
            if x not in values:
                raise ValueError(f"Verilog function {text!r}: pin {x!r} is not an input of the cell")
            return 1 if values[x] else 0
        raise ValueError(f"Verilog function {text!r}: unexpected {x!r}")

    v = cond()
    if pos != len(toks):
        raise ValueError(f"Verilog function {text!r}: unexpected {toks[pos][1]!r} after the expression")
    return v
