#!/usr/bin/env python3
# ==============================================================================================
# make_period_cases.py: the periods post script's test records
# ==============================================================================================
"""Writes tests/cases/periods/*.txt (committed; rerun to remake them): a record of the periods deck
each, a trapezoid clock of known period on the running ring, the other's output held low."""

from pathlib import Path

# (supply V, ring, sensor pF or code): period in us; the test derives its means from these
PERIODS = {
    (0.8, "sco", 1.0): 2.20, (0.8, "sco", 1.25): 2.45, (0.8, "sco", 1.5): 2.70,
    (0.8, "dco", 0): 2.00, (0.8, "dco", 1): 3.00,
    (1.0, "sco", 1.0): 1.98, (1.0, "sco", 1.25): 2.21, (1.0, "sco", 1.5): 2.43,
    (1.0, "dco", 0): 1.80, (1.0, "dco", 1): 2.70,
}
T_END_US = 42.0        # 13 cycles of 3 us: the post script needs measure.OPEN_EDGES (8)
EDGE_US = 0.01


def clock_points(period, vdd, t_end, start):
    """Corner points of a 50% trapezoid clock whose first rising edge is centred at start."""
    pts = [(0.0, 0.0)]
    t = start
    while t + period < t_end:
        for dt, v in ((-EDGE_US / 2, 0.0), (EDGE_US / 2, vdd),
                      (period / 2 - EDGE_US / 2, vdd), (period / 2 + EDGE_US / 2, 0.0)):
            pts.append((t + dt, v))
        t += period
    pts.append((t_end, 0.0))
    return pts


def main():
    out = Path(__file__).resolve().parent / "periods"
    out.mkdir(exist_ok=True)
    for old in out.glob("per_*.txt"):
        old.unlink()
    for (vs, ring, key), period in PERIODS.items():
        run = clock_points(period, vs, T_END_US, 0.30 if ring == "sco" else 0.55)
        held = [(0.0, 0.0), (T_END_US, 0.0)]
        sco, dco = (run, held) if ring == "sco" else (held, run)
        times = sorted({p[0] for p in sco} | {p[0] for p in dco})

        def at(points, t):
            for (t0, v0), (t1, v1) in zip(points, points[1:]):
                if t0 <= t <= t1:
                    return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
            return points[-1][1]

        lines = [" time            v(xdut.sco_a)   v(xdut.clk_a)"]
        for t in times:
            lines.append(f" {t * 1e-6:.9e}  {at(sco, t):.9e}  {at(dco, t):.9e}")
        name = f"per_v{vs}_sco_cs{key}.txt" if ring == "sco" else f"per_v{vs}_dco_code{key}.txt"
        (out / name).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
