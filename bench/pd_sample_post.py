"""Post script of bench/pd_sample.sp: counts the phase detector's sampling errors.

Reads pd_sample.txt (time, v(ck), v(d), v(q), v(vpd)) in $SIGNOFF_DIR.  A sample is a rising
edge of CK at the pin (its VDDA/2 crossing); its data level is D's at that instant; it is an
error when Q, 50 ns later, is not within 10% of VDDA of that level's rail.  A sample whose
nearest data edge (D's VDDA/2 crossing) lies within 1 ns of the clock edge is listed and left
out (the row asks for 1 ns or more); the bench must still hold, for each data polarity and each
side of the edge, a sample within 1.0-1.3 ns, or it exits non-zero (its stimulus has drifted).
Prints errors, samples, skipped, min_offset_ns (the closest data edge of a counted sample).
"""

import os
import sys
from pathlib import Path

import numpy as np

WINDOW = 50e-9      # s: Q is read this long after the clock edge
MIN_OFF = 1.0e-9    # s: the row's closest data edge
NEAR = 1.3e-9       # s: each polarity and side needs a sample this close
SAMPLES = 25        # rising clock edges in the deck


def crossings(t, v, level):
    """Times of the crossings of level, linearly interpolated, and their directions (+1 rise)."""
    s = v - level
    i = np.where(np.sign(s[:-1]) * np.sign(s[1:]) < 0)[0]
    tc = t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])
    return tc, np.sign(s[i + 1] - s[i])


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = np.loadtxt(run_dir / "pd_sample.txt", skiprows=1)
    t, ck, d, q, vpd = (data[:, j] for j in range(5))
    vdd = float(np.median(vpd))
    vh = vdd / 2
    t_ck, dir_ck = crossings(t, ck, vh)
    t_ck = t_ck[dir_ck > 0]
    t_d, dir_d = crossings(t, d, vh)
    errors = skipped = counted = 0
    min_off = np.inf
    near = {}                                     # (polarity, side) -> closest |offset|
    for tk in t_ck:
        if tk + WINDOW > t[-1]:
            continue
        d_lvl = np.interp(tk, t, d) > vh
        q_at = np.interp(tk + WINDOW, t, q)
        if len(t_d):
            j = int(np.argmin(np.abs(t_d - tk)))
            off, pol = t_d[j] - tk, ("rise" if dir_d[j] > 0 else "fall")
        else:
            off, pol = np.inf, "none"
        if abs(off) < MIN_OFF:
            skipped += 1
            print(f"# left out: clock edge at {tk*1e9:.3f} ns, data edge {off*1e9:+.3f} ns")
            continue
        counted += 1
        min_off = min(min_off, abs(off))
        key = (pol, "before" if off < 0 else "after")
        near[key] = min(near.get(key, np.inf), abs(off))
        ok = (q_at > 0.9 * vdd) if d_lvl else (q_at < 0.1 * vdd)
        if not ok:
            errors += 1
        print(f"# clock {tk*1e9:9.3f} ns  data {pol:4s} {off*1e9:+8.3f} ns  D={int(d_lvl)}"
              f"  Q(+50 ns)={q_at:.3f} V  {'ok' if ok else 'ERROR'}")
    print(f"errors = {errors}")
    print(f"samples = {counted}")
    print(f"skipped = {skipped}")
    print(f"min_offset_ns = {min_off*1e9:.3f}")
    missing = [f"{p} {s}" for p in ("rise", "fall") for s in ("before", "after")
               if near.get((p, s), np.inf) > NEAR]
    if missing or counted + skipped != SAMPLES:
        print(f"# stimulus fault: {counted + skipped} of {SAMPLES} clock edges; "
              f"no sample within {NEAR*1e9:.1f} ns for: {', '.join(missing) or '-'}")
        sys.exit(1)


if __name__ == "__main__":
    main()
