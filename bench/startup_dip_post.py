#!/usr/bin/env python3
# ==============================================================================================
# startup_dip_post.py: restart times after two supply dips
# ==============================================================================================
"""Post script of the startup_dip deck: t_restart_us after two supply dips (R2-8)."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure as m  # noqa: E402

RAMP_S = 10e-6
# (name, low level in V, start of the recovery ramp, end of the window), as in startup_dip.sp
DIPS = [("lo025", 0.25, 81e-6, 186e-6),
        ("lo0", 0.0, 217e-6, 322e-6)]


def check_dips(t, vdda, vdd):
    """The deck's supply must be at the dip's level when its recovery starts and back up after."""
    for name, low, t_rec, t_end in DIPS:
        if t[-1] < t_end - 0.1e-6:
            raise m.MeasureError(f"{name}: the run ends at {t[-1] * 1e6:.1f} us, before {t_end * 1e6:.1f} us")
        at_rec, after = m.sample_at(t, vdda, [t_rec, t_rec + RAMP_S])
        if abs(at_rec - low) > 0.02 or abs(after - vdd) > 0.02:
            raise m.MeasureError(f"{name}: VDDA is {at_rec:.3f} V at the start of the recovery and "
                                 f"{after:.3f} V 10 us later, not {low} V and {vdd} V: the deck "
                                 f"and DIPS disagree")


def restart_times(t, i_ref, outputs, vdd):
    """{dip name: (restart time from its recovery start or None, late parts, final current,
    {part: time from its recovery start})}.

    Both windows end in the same running state, so a window whose final current lies more than
    10% below the larger of the two had not settled by its end: its reference counts as late
    (a reference still creeping up would otherwise be judged against its own unsettled tail).
    """
    out = {}
    for name, _low, t_rec, t_end in DIPS:
        sel = (t >= t_rec) & (t <= t_end)
        times, late, final = m.start_times(t[sel], i_ref[sel],
                                         {ring: v[sel] for ring, v in outputs.items()}, vdd)
        out[name] = [times, late, final, t_rec]
    running = max(r[2] for r in out.values())
    for name, (times, late, final, t_rec) in out.items():
        if final < 0.9 * running and "reference" not in late:
            times.pop("reference", None)
            late.insert(0, "reference")
        worst = None if late else max(times.values()) - t_rec
        out[name] = (worst, late, final, {part: x - t_rec for part, x in times.items()})
    return out


def worst_restart(res):
    """({dip name: its restart time}, the worse of them) from restart_times' result; a dip with a
    late part counts its window's length.  A dip missing, or a time that is not a number >= 0,
    raises: the worse of two is never taken from one."""
    per_dip = {}
    for name, _low, t_rec, t_end in DIPS:
        if name not in res:
            raise m.MeasureError(f"no restart figures for the dip {name}")
        value, late = res[name][0], res[name][1]
        value = t_end - t_rec if late else value
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise m.MeasureError(f"{name}: restart time {value!r} is not a time")
        per_dip[name] = float(value)
    return per_dip, max(per_dip.values())


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    w = m.read_wrdata(folder / "dip.txt")
    t = w["time"]
    check_dips(t, w["v(vdda)"], vdd)
    res = restart_times(t, w["i(vbias)"], {"sco": w["v(xdut.sco_a)"],
                                           "dco": w["v(xdut.clk_a)"]}, vdd)
    per_dip, worst = worst_restart(res)
    for name, low, t_rec, t_end in DIPS:
        _value, late, final, parts = res[name]
        print(f"i_bias_final_{name}_na = {final * 1e9:.3f}")
        for part, x in parts.items():
            print(f"t_{part}_{name}_us = {x * 1e6:.3f}")
        if late:
            print(f"# startup_dip: after the dip to {low} V, {', '.join(late)} had not restarted "
                  f"by the end of the window; its time is the window's length, a lower bound")
        print(f"t_restart_{name}_us = {per_dip[name] * 1e6:.3f}")
    print(f"t_restart_us = {worst * 1e6:.3f}")


if __name__ == "__main__":
    main()
