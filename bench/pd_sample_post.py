# ==============================================================================================
# pd_sample_post.py: the phase detector's sampling errors
# ==============================================================================================
"""Post script of bench/pd_sample.sp: counts the phase detector's sampling errors."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure as m  # noqa: E402

WINDOW = 50e-9      # s: Q is read this long after the clock edge
MIN_OFF = 1.0e-9    # s: the row's closest data edge; a closer sample is listed and left out
NEAR = 1.3e-9       # s: each polarity and side needs a sample this close (else the stimulus drifted)
SAMPLES = 25        # rising clock edges in the deck
PINS = ("time", "v(ck)", "v(d)", "v(q)", "v(vpd)")   # the deck's wrdata vectors


def read_pins(path):
    """(t, ck, d, q, vpd) from the deck's waveform file, each by its name."""
    w = m.read_wrdata(path)
    missing = [name for name in PINS if name not in w]
    if missing:
        raise m.MeasureError(f"{path}: no vector {', '.join(missing)}")
    return tuple(w[name] for name in PINS)


def data_edges(t, d, level):
    """D's crossings of level in time order, with their polarity ('rise' or 'fall')."""
    edges = [(x, "rise") for x in m.crossings(t, d, level, "rise")]
    edges += [(x, "fall") for x in m.crossings(t, d, level, "fall")]
    edges.sort()
    return np.array([x for x, _ in edges]), [p for _, p in edges]


def sample_figures(t, ck, d, q, vpd):
    """The figures of one run: {errors, samples, skipped, min_offset_ns, lines, fault}.

    lines are the '#' lines, one a clock edge; fault says what the stimulus lacks (the count of
    clock edges, or a polarity and side with no sample within NEAR), else None.
    """
    t = np.asarray(t, dtype=float)
    vdd = float(np.median(vpd))
    if not vdd > 0:
        raise m.MeasureError(f"the cell's supply v(vpd) is {vdd} V")
    vh = vdd / 2
    t_ck = m.crossings(t, ck, vh, "rise")
    t_d, pol_d = data_edges(t, d, vh)
    errors = skipped = counted = 0
    min_off = np.inf
    near = {}                                     # (polarity, side) -> closest |offset|
    lines = []
    for tk in t_ck:
        if tk + WINDOW > t[-1]:
            continue
        d_lvl = m.sample_at(t, d, [tk])[0] > vh
        q_at = m.sample_at(t, q, [tk + WINDOW])[0]
        if len(t_d):
            j = int(np.argmin(np.abs(t_d - tk)))
            off, pol = t_d[j] - tk, pol_d[j]
        else:
            off, pol = np.inf, "none"
        if abs(off) < MIN_OFF:
            skipped += 1
            lines.append(f"# left out: clock edge at {tk*1e9:.3f} ns, data edge {off*1e9:+.3f} ns")
            continue
        counted += 1
        min_off = min(min_off, abs(off))
        key = (pol, "before" if off < 0 else "after")
        near[key] = min(near.get(key, np.inf), abs(off))
        ok = (q_at > 0.9 * vdd) if d_lvl else (q_at < 0.1 * vdd)
        if not ok:
            errors += 1
        lines.append(f"# clock {tk*1e9:9.3f} ns  data {pol:4s} {off*1e9:+8.3f} ns  D={int(d_lvl)}"
                     f"  Q(+50 ns)={q_at:.3f} V  {'ok' if ok else 'ERROR'}")
    missing = [f"{p} {s}" for p in ("rise", "fall") for s in ("before", "after")
               if near.get((p, s), np.inf) > NEAR]
    fault = None
    if missing or counted + skipped != SAMPLES:
        fault = (f"{counted + skipped} of {SAMPLES} clock edges; no sample within "
                 f"{NEAR*1e9:.1f} ns for: {', '.join(missing) or '-'}")
    return {"errors": errors, "samples": counted, "skipped": skipped,
            "min_offset_ns": min_off * 1e9, "lines": lines, "fault": fault}


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    res = sample_figures(*read_pins(run_dir / "pd_sample.txt"))
    for line in res["lines"]:
        print(line)
    print(f"errors = {res['errors']}")
    print(f"samples = {res['samples']}")
    print(f"skipped = {res['skipped']}")
    print(f"min_offset_ns = {res['min_offset_ns']:.3f}")
    if res["fault"]:
        print(f"# stimulus fault: {res['fault']}")
        sys.exit(1)


if __name__ == "__main__":
    main()
