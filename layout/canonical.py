#!/usr/bin/env python3
# ==============================================================================================
# canonical.py: an extracted netlist in one canonical order
# ==============================================================================================
"""One order of an extracted netlist for every run (R3-1).

    python3 layout/canonical.py IN OUT               one canonical order
    python3 layout/canonical.py IN OUT --shuffle N   the same elements, order shuffled by seed N
"""

import random
import re
import sys
from pathlib import Path

# Magic writes a cell's capacitors in another order each run, and ngspice's sums then round
# differently; the lines from this one on (the kit's ESD cells) keep their place
APPENDED = "* appended"
# Magic also writes couplings that round to 0 at its printed digits: a 0 F capacitor carries no
# charge, only zeros in the matrix's structure that move Sparse's pivot order, so it is left out


class NetlistError(Exception):
    """A netlist that can't be put in canonical order."""


def _element(line):
    """(kind, fields) of an element line; an inline comment ($ ...) stays with its element."""
    code, _, note = line.partition("$")
    words = code.split()
    note = f" ${note.rstrip()}" if note.strip() else ""
    kind = words[0][0].upper()
    if kind == "C":
        if len(words) != 4:
            raise NetlistError(f"capacitor line of {len(words)} words: {line!r}")
        a, b = sorted(words[1:3])
        _value(words[3])
        return kind, (a, b, words[3], note)
    if kind == "X":
        if len(words) < 3:
            raise NetlistError(f"device line of {len(words)} words: {line!r}")
        return kind, (" ".join(words[1:]), note)
    raise NetlistError(f"an element that is neither X nor C: {line!r}")


def _value(word):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([a-z]*)", word.lower())
    if not match:
        raise NetlistError(f"not a value: {word!r}")
    scale = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    if match[2] not in scale:
        raise NetlistError(f"unknown unit in {word!r}")
    return float(match[1]) * scale[match[2]]


def _body(elements, shuffle):
    # devices by their text, capacitors by their nets (in name order) and value, both renumbered
    # from 0, capacitors of 0 F left out; a shuffle moves only the capacitors (each device keeps
    # its mismatch draw)
    devices = sorted(e for k, e in elements if k == "X")
    caps = sorted((e for k, e in elements if k == "C" and _value(e[2]) != 0), key=lambda e: (e[0], e[1], _value(e[2]), e[3]))
    caps = [f"C{n} {a} {b} {v}{note}" for n, (a, b, v, note) in enumerate(caps)]
    if shuffle is not None:
        random.Random(shuffle).shuffle(caps)
    return [f"X{n} {text}{note}" for n, (text, note) in enumerate(devices)] + caps


def canonical(text, shuffle=None):
    """The netlist text in canonical order (or its elements shuffled by seed `shuffle`)."""
    out, elements, state = [], [], "outside"
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith("+"):
            raise NetlistError("continuation lines are not handled")
        if low.startswith(".subckt"):
            if state != "outside":
                raise NetlistError("a subcircuit inside a subcircuit")
            out.append(line)
            state, elements = "elements", []
        elif low.startswith(".ends"):
            if state == "outside":
                raise NetlistError(".ends with no .subckt")
            if state == "elements":
                out.extend(_body(elements, shuffle))
            out.append(line)
            state = "outside"
        elif state == "elements" and low.startswith(APPENDED):
            out.extend(_body(elements, shuffle))
            out.append(line)
            state = "appended"
        elif state == "elements" and low.startswith("*"):
            raise NetlistError(f"a comment among the extracted elements: {line!r}")
        elif state == "elements" and low:
            elements.append(_element(line))
        elif state != "elements":
            out.append(line)
    if state != "outside":
        raise NetlistError("a .subckt with no .ends")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) not in (2, 4) or (len(argv) == 4 and argv[2] != "--shuffle"):
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    try:
        seed = int(argv[3]) if len(argv) == 4 else None
        text = canonical(Path(argv[0]).read_text(), seed)
    except (OSError, ValueError, NetlistError) as problem:
        print(f"canonical: {argv[0]}: {problem}", file=sys.stderr)
        return 1
    Path(argv[1]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
