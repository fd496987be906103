#!/usr/bin/env python3
# ==============================================================================================
# run_decim.py: the decimator's two Icarus benches and their figures
# ==============================================================================================
"""decim bench: the sinc2 decimator's Icarus benches, run in $SIGNOFF_DIR (else build/decim)."""

import os
import re
import shutil
import sys
import time
from pathlib import Path

# the sources beside this script: a patched copy of the project runs its own
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import runner  # noqa: E402

# bench name, top module, sources (from the root), figures that its output must hold once each
BENCHES = [
    ("decim", "tb_decim", ["rtl/sinc2.sv", "model/cdc_loop.sv", "tb/tb_decim.sv"], ["failures"]),
    ("reset", "tb_sinc2_reset", ["rtl/sinc2.sv", "tb/tb_sinc2_reset.sv"],
     ["unknown_before_reset", "samples", "releases", "valid_missing", "unknown_outputs"]),
]
RELEASES = 4                      # the reset bench's releases: two decimators, released twice
MAX_SHOWN = 12                    # FAIL lines echoed; all of them are in the bench's log
LINE = re.compile(r"^([a-z_]+) = (.*)$")


class BenchError(Exception):
    """A bench that did not run to its end, or whose output can't be read."""


def parse(text, names):
    """{name: int} of the lines "name = N" in a bench's output, N a whole number >= 0, each of the
    names exactly once; a name missing, printed twice or followed by anything else is an error."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise BenchError(f"'{match[1]}' printed twice")
        if not re.fullmatch(r"\d+", match[2].strip()):
            raise BenchError(f"'{line.strip()}' is not a whole number of at least 0")
        found[match[1]] = int(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no line '{missing[0]} = N' in the bench's output")
    return found


def run_bench(name, top, sources, names, folder):
    """Compile and run one bench in folder (bench/runner.py); its figures, or BenchError."""
    try:
        out = runner.run_icarus(folder, top, [ROOT / src for src in sources], top=top)
    except runner.RunError as problem:
        raise BenchError(f"{name}: {problem}") from None
    return parse(out, names), out


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"run_decim: {tool} is not on PATH", file=sys.stderr)
            return 1
    start, cpu = time.monotonic(), runner.threads()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "decim")
    folder.mkdir(parents=True, exist_ok=True)
    figures, outputs = {}, {}
    try:
        for name, top, sources, names in BENCHES:
            figures[name], outputs[name] = run_bench(name, top, sources, names, folder)
        if figures["reset"]["unknown_before_reset"] == 0:
            raise BenchError("reset: the outputs were known before reset, so the start was not unknown")
        if figures["reset"]["releases"] != RELEASES:
            raise BenchError(f"reset: {figures['reset']['releases']} releases judged, {RELEASES} expected")
        # a valid held at 0 fails the run: unknown_outputs (the decim_reset row) counts only x or z
        if figures["reset"]["valid_missing"] > 0:
            for line in outputs["reset"].splitlines():
                if line.startswith("valid at word 3"):
                    print(f"# {line}", file=sys.stderr)
            raise BenchError(f"reset: valid not high at word 3 after {figures['reset']['valid_missing']} "
                             f"of {RELEASES} releases")
    except BenchError as problem:
        print(f"run_decim: {problem}", file=sys.stderr)
        return 1
    shown = [line for line in outputs["decim"].splitlines() if line.endswith("FAIL")]
    for line in shown[:MAX_SHOWN]:
        print(f"# {line}")
    if len(shown) > MAX_SHOWN:
        print(f"# ... {len(shown) - MAX_SHOWN} more FAIL lines in {folder / 'tb_decim.log'}")
    for line in outputs["decim"].splitlines():
        if line.startswith(("case ", "words not reached")):
            print(f"# {line}")
    reset = figures["reset"]
    print(f"# reset: {reset['samples']} samples of 21 output bits (two decimators), "
          f"{reset['unknown_before_reset']} of 21 unknown before reset; valid high at word 3 after "
          f"each of {reset['releases']} releases")
    print(f"failures = {figures['decim']['failures']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"valid_missing = {reset['valid_missing']}")
    # thread_s and wall_s: bench/thread_table.py reads them from every command bench's log
    print(f"thread_s = {runner.threads() - cpu:.2f}")
    print(f"wall_s = {time.monotonic() - start:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
