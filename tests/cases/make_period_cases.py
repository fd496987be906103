#!/usr/bin/env python3
"""Generator of the periods bench's test cases (tests/cases/periods/*.txt).

Writes six ngspice-wrdata-style waveform files, one per open-loop run of the periods deck,
with trapezoid clocks of known periods on v(xdut.sco_a) and v(xdut.clk_a).  The files are
committed; rerun this script to remake them.  The periods are in PERIODS below, and the test
derives the expected means and supply shift from the same numbers.
"""

from pathlib import Path

# (supply V, sensor pF, code): (SCO period us, DCO period us)
PERIODS = {
    (0.8, 1.0, 0): (2.20, 2.00), (0.8, 1.25, 1): (2.45, 3.00), (0.8, 1.5, 1): (2.70, 3.00),
    (1.0, 1.0, 0): (1.98, 1.80), (1.0, 1.25, 1): (2.21, 2.70), (1.0, 1.5, 1): (2.43, 2.70),
}
T_END_US = 42.0        # 13 DCO cycles of 3 us: the post script needs 12 rising edges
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
    for (vs, cs, code), (t_sco, t_dco) in PERIODS.items():
        sco = clock_points(t_sco, vs, T_END_US, 0.30)
        dco = clock_points(t_dco, vs, T_END_US, 0.55)
        times = sorted({p[0] for p in sco} | {p[0] for p in dco})

        def at(points, t):
            for (t0, v0), (t1, v1) in zip(points, points[1:]):
                if t0 <= t <= t1:
                    return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
            return points[-1][1]

        lines = [" time            v(xdut.sco_a)   v(xdut.clk_a)"]
        for t in times:
            lines.append(f" {t * 1e-6:.9e}  {at(sco, t):.9e}  {at(dco, t):.9e}")
        (out / f"per_v{vs}_cs{cs}_code{code}.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
