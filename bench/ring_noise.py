#!/usr/bin/env python3
# ==============================================================================================
# ring_noise.py: the ring's per-stage noise figures
# ==============================================================================================
"""ring_noise bench: python3 bench/ring_noise.py [--ring PATH], through signoff; --ring: another
copy of ring.sp (a patched one) in place of spice/ring.sp."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure as m  # noqa: E402
import noise  # noqa: E402
import runner  # noqa: E402


def main():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise SystemExit(f"ring_noise: ${missing[0]} is not set (run it through signoff)")
    ring_sp = noise.RING_SP
    if "--ring" in sys.argv:
        try:
            ring_sp = Path(sys.argv[sys.argv.index("--ring") + 1])
        except IndexError:
            raise SystemExit("ring_noise: --ring takes the path of a ring.sp") from None
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        res = noise.characterise(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                                 os.environ["SIGNOFF_NETLIST"], vdd, ring_sp)
        figs = noise.figures(res)
    except (m.MeasureError, runner.RunError, ValueError) as exc:
        raise SystemExit(f"ring_noise: {exc}") from None
    bad = [name for name, value in figs.items() if not math.isfinite(value)]
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")
    if bad:
        raise SystemExit(f"ring_noise: {bad[0]} is not a number")


if __name__ == "__main__":
    main()
