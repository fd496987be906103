#!/usr/bin/env python3
# ==============================================================================================
# thread_table.py: thread and wall time of each bench
# ==============================================================================================
"""Thread-seconds table of a signoff run (R2-4, R2-7), never partial: a run log with no thread
time, or one that does not parse, is an error."""

import re
import sys
from collections import defaultdict
from pathlib import Path

# a deck: ngspice's own CPU time of each analysis (`rusage time`); a command bench: thread_s, the
# CPU time of every tool it ran
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.M)
THREAD = re.compile(r"^thread_s = (\S+)\s*$", re.M)
WALL = re.compile(r"^wall_s = (\S+)\s*$", re.M)


class TableError(Exception):
    """A run log from which no thread time can be taken."""


def _numbers(pattern, text, what, path):
    out = []
    for word in pattern.findall(text):
        try:
            out.append(float(word))
        except ValueError:
            raise TableError(f"{path}: {what} {word!r} is not a number") from None
    return out


def run_times(path):
    """(thread s, wall s) of one run log."""
    text = Path(path).read_text(errors="replace")
    if Path(path).name == "command.log":
        thread = _numbers(THREAD, text, "thread_s", path)
        if len(thread) != 1:
            raise TableError(f"{path}: {len(thread)} lines 'thread_s = X', one expected")
        thread = thread[0]
    else:
        found = _numbers(ANALYSIS, text, "analysis time", path)
        if not found:
            raise TableError(f"{path}: no 'Total analysis time' line (the deck must call rusage time)")
        thread = sum(found)
    wall = _numbers(WALL, text, "wall_s", path)
    return thread, (wall[-1] if wall else float("nan"))


def key_of(path, top):
    """(configuration, part, bench) of a run log under the signoff build folder."""
    parts = Path(path).relative_to(top).parts
    if "spec" not in parts:
        raise TableError(f"{path}: not under a spec folder")
    k = parts.index("spec")
    part = parts[parts.index("faults") + 1] if "faults" in parts[:k] else "main"
    return parts[0], part, parts[k + 1]


def table(top):
    top = Path(top)
    logs = sorted(p for p in top.rglob("*.log") if p.name in ("run.log", "command.log") and "spec" in p.parts)
    if not logs:
        raise TableError(f"{top}: no run logs")
    rows = defaultdict(lambda: [0, 0.0, 0.0])
    for log in logs:
        thread, wall = run_times(log)
        row = rows[key_of(log, top)]
        row[0] += 1
        row[1] += thread
        row[2] += wall
    return dict(rows)


def main(argv):
    top = Path(argv[0]) if argv else Path("build/signoff")
    try:
        rows = table(top)
    except TableError as error:
        print(f"thread table: {error}", file=sys.stderr)
        return 1
    print(f"{'configuration':24} {'part':22} {'bench':16} {'runs':>5} {'thread_s':>10} {'wall_s':>10}")
    for (config, part, bench), (runs, thread, wall) in sorted(rows.items()):
        print(f"{config:24} {part:22} {bench:16} {runs:5d} {thread:10.0f} {wall:10.0f}")
    total = sum(row[1] for row in rows.values())
    print(f"total thread time: {total:.0f} s ({total / 3600:.2f} h)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
