#!/usr/bin/env python3
# ==============================================================================================
# startup_order_post.py: power-up times in either supply order
# ==============================================================================================
"""Post script of the startup_order deck: power-up in either supply order (a crossing)."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure as m  # noqa: E402

LATER_S = 20e-6
ORDERS = ("adfirst", "ddfirst")


def order_times(w, vdd, vddd):
    """(latest part's time from the later ramp or None, late parts, {part: time})."""
    t = w["time"]
    sel = t >= LATER_S
    ts = t[sel]
    times, late, _final = m.start_times(ts, w["i(vbias)"][sel],
                                      {"sco": w["v(xdut.sco_a)"][sel], "dco": w["v(xdut.clk_a)"][sel]}, vdd)
    # BS moves only with the code, a few times in ten cycles at slow_cold: one full-swing rise shows
    # a working shifter (three whole BS cycles took 30 us more at slow_cold than the run has)
    for out, cycles in (("bs", 0), ("clk", m.CYCLES), ("sco", m.CYCLES)):
        rises = m.full_swing_rises(ts, w[f"v({out})"][sel], 0.1 * vddd, 0.9 * vddd)
        done = m.cycles_done_time(rises, cycles)
        if done is None:
            late.append(f"{out} (1.2 V)")
        else:
            times[f"{out}_1v2"] = done
    times = {part: x - LATER_S for part, x in times.items()}
    return (None if late else max(times.values())), late, times


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    worst = 0.0
    for order in ORDERS:
        w = m.read_wrdata(folder / f"order_{order}.txt")
        value, late, times = order_times(w, vdd, vddd)
        for part, x in times.items():
            print(f"t_{part}_{order}_us = {x * 1e6:.3f}")
        if late:
            value = w["time"][-1] - LATER_S
            print(f"# startup_order: with {order}, {', '.join(late)} had not come up by the end; "
                  f"the time is the window's length, a lower bound")
        print(f"t_order_{order}_us = {value * 1e6:.3f}")
        worst = max(worst, value)
    print(f"t_order_us = {worst * 1e6:.3f}")


if __name__ == "__main__":
    main()
