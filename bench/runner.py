# ==============================================================================================
# runner.py: the benches' ngspice and Icarus runs
# ==============================================================================================
"""One folder a run, one thread a run, its thread time, and the log lines that void it."""

import os
import re
import subprocess
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np


class RunError(RuntimeError):
    """A run that failed, or whose log voids it."""


def env(name):
    """A variable that signoff sets for a command bench."""
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"${name} is not set (run the bench through signoff)")
    return value


# ngspice only warns on a start state for a missing node (R2-6) or a device out of its model's
# range, and goes on; an analysis that stops early may still leave a waveform behind
LOG_FAULTS = re.compile(r"(?im)^(?:Warning ?: IC on non-existent node.*|Warning from checkvalid.*|"
                        r"Warning: (?:upper|lower) limit.*|.*timestep too small.*|"
                        r".*too many iterations.*|.*simulation interrupted.*|"
                        r"Error\b.*|.*simulation\(s\) aborted.*|.*interrupted due to error.*)$")


def log_faults(text):
    """The lines of an ngspice log that void its run (empty if none)."""
    return [line.strip() for line in LOG_FAULTS.findall(text)]


def _run(cmd, folder, log_name):
    """Run cmd in folder, its output to log_name; (exit code, wall s, thread s, log text)."""
    t0 = time.monotonic()
    with open(folder / log_name, "w") as log:
        proc = subprocess.Popen(cmd, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
    wall = time.monotonic() - t0
    text = (folder / log_name).read_text(errors="replace")
    return os.waitstatus_to_exitcode(status), wall, usage.ru_utime + usage.ru_stime, text


def run_ngspice(folder, deck_text):
    """Write deck.sp in its own folder and run one ngspice there; (wall s, thread s)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck_text)
    rc, wall, thread, text = _run(["ngspice", "-b", "deck.sp"], folder, "ngspice.log")
    faults = log_faults(text)
    if rc != 0 or faults:
        raise RunError(f"ngspice failed in {folder} (exit {rc}): {'; '.join(faults[:2])}")
    return wall, thread


def _param(name, value):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise RunError(f"parameter {name} = {value!r} is not a number")
    if not np.isfinite(float(value)):
        raise RunError(f"parameter {name} = {value!r} is not finite")
    return str(int(value)) if isinstance(value, (int, np.integer)) else f"{float(value):.17g}"


def run_icarus(folder, name, sources, params=None, top=None):
    """Compile sources with iverilog (top's parameters overridden) and run vvp in folder.

    Returns the run's standard output; its log is NAME.log.  A compile message (iverilog exits
    0 on a parameter value it cannot read), a run that exits non-zero or stops before $finish
    raises RunError.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    top = top or Path(sources[0]).stem
    missing = [str(s) for s in sources if not Path(s).is_file()]
    if missing:
        raise RunError(f"no source {missing[0]}")
    cmd = ["iverilog", "-g2012", "-s", top, "-o", f"{name}.vvp"]
    cmd += [f"-P{top}.{k}={_param(k, v)}" for k, v in (params or {}).items()]
    cmd += [str(s) for s in sources]
    (folder / f"{name}.vvp").unlink(missing_ok=True)
    rc, _, _, text = _run(cmd, folder, f"{name}.compile.log")
    if rc != 0 or re.search(r"(?i)error|warning", text) or not (folder / f"{name}.vvp").is_file():
        raise RunError(f"iverilog failed in {folder}: {text.strip()[:400]}")
    rc, _, _, text = _run(["vvp", "-n", f"{name}.vvp"], folder, f"{name}.log")
    if rc != 0:
        raise RunError(f"vvp exit {rc} in {folder}: {text.strip()[-400:]}")
    if "$finish called" not in text:
        raise RunError(f"{folder / (name + '.log')}: the bench stopped before its $finish")
    return text


def threads():
    """CPU time of this process's finished children so far (s): every tool a bench ran."""
    r = os.times()
    return r.children_user + r.children_system


def cores_free():
    """Whether the machine has a core that no runnable task holds (this one aside)."""
    try:
        runnable = int(Path("/proc/loadavg").read_text().split()[3].split("/")[0])
    except (OSError, IndexError, ValueError):
        return False                       # unknown: one run at a time
    return runnable - 1 < (os.cpu_count() or 1)


def side_by_side(tasks, most=3, poll=5.0):
    """Run tasks (function, *args) at most `most` at once, a new one only while a core is free;
    their results in the tasks' order.  A task's exception is raised once all have ended."""
    futures, active = [], set()
    with ThreadPoolExecutor(most) as pool:
        for func, *args in tasks:
            while active and (len(active) >= most or not cores_free()):
                done, _ = wait(active, timeout=poll, return_when=FIRST_COMPLETED)
                active -= done
            f = pool.submit(func, *args)
            futures.append(f)
            active.add(f)
        wait(futures)
    return [f.result() for f in futures]
