# ==============================================================================================
# measure.py: measurement code of the converter's benches
# ==============================================================================================
"""One tested definition of each figure for every bench, from waveforms read by read_wrdata.
An input that can't give a figure raises MeasureError: a figure is never guessed."""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform or an argument from which no figure can be taken."""


def read_wrdata(path, least_rows=2):
    """Read an ngspice `wrdata` file written with wr_singlescale and wr_vecnames.

    Returns {name: array}; the first column is the scale (time, or frequency).  A waveform needs
    two rows or more; a table of scalars (an operating point) may ask for one (least_rows=1).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip()]
    if len(lines) < 1 + least_rows:
        raise MeasureError(f"{path}: {len(lines)} lines, too few for {least_rows} rows of data")
    names = lines[0].split()
    if not names or _is_number(names[0]):
        raise MeasureError(f"{path}: the first line is not a header of vector names")
    rows = []
    for n, ln in enumerate(lines[1:], start=2):
        cells = ln.split()
        if len(cells) != len(names):
            raise MeasureError(f"{path}:{n}: {len(cells)} values under {len(names)} names")
        try:
            rows.append([float(c) for c in cells])
        except ValueError as exc:
            raise MeasureError(f"{path}:{n}: not a number ({exc})") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    scale = data[:, 0]
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: the scale column {names[0]} goes backwards")
    return {name.lower(): data[:, k] for k, name in enumerate(names)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def crossings(t, v, level, edge, hyst=0.0):
    """Times at which v crosses `level` going up (edge='rise') or down (edge='fall').

    Linear interpolation between samples.  With hyst > 0 an edge counts only after v has
    been beyond level -/+ hyst on the far side since the last edge, so ringing and noise
    on a slow ramp give one edge, not several.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or len(t) < 2:
        raise MeasureError("crossings: time and value must be equal 1-D arrays of two or more")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"crossings: edge must be 'rise' or 'fall', not {edge!r}")
    if hyst < 0:
        raise MeasureError("crossings: hysteresis must not be negative")
    sign = 1.0 if edge == "rise" else -1.0
    x = sign * (v - level)          # the edge is always x going from below 0 to above 0
    armed = x[0] < -hyst
    out = []
    for k in range(1, len(x)):
        if not armed:
            if x[k] < -hyst:
                armed = True
            continue
        if x[k - 1] < 0 <= x[k]:
            frac = -x[k - 1] / (x[k] - x[k - 1])
            out.append(t[k - 1] + frac * (t[k] - t[k - 1]))
            armed = False
    return np.array(out)


def full_swing_rises(t, v, lo, hi):
    """Times at which v rises through `hi` after having been below `lo` since the last such rise."""
    if not lo < hi:
        raise MeasureError("full_swing_rises: lo must lie below hi")
    return crossings(t, v, level=hi, edge="rise", hyst=hi - lo)


def sample_at(t, v, times):
    """Values of v at the given times, by linear interpolation; every time must lie in the data."""
    t = np.asarray(t, dtype=float)
    times = np.asarray(times, dtype=float)
    if len(times) and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasureError("sample_at: a sampling time lies outside the waveform")
    return np.interp(times, t, np.asarray(v, dtype=float))


def high_share(rises, falls):
    """Mean share of the period during which a square wave is high, over its whole cycles."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if len(rises) < 2:
        raise MeasureError("high_share: two or more rising edges are needed")
    shares = []
    for r0, r1 in zip(rises[:-1], rises[1:]):
        f = falls[(falls > r0) & (falls < r1)]
        if len(f) != 1:
            raise MeasureError("high_share: each cycle must hold one falling edge")
        shares.append((f[0] - r0) / (r1 - r0))
    return float(np.mean(shares))


def window(edges, start, count):
    """Edges start .. start+count (count+1 edges, so count whole cycles)."""
    edges = np.asarray(edges, dtype=float)
    if start < 0 or count < 1:
        raise MeasureError("window: start must be >= 0 and count >= 1")
    if len(edges) < start + count + 1:
        raise MeasureError(f"window: {len(edges)} edges, {start + count + 1} needed")
    return edges[start:start + count + 1]


def mean_period(edges):
    """Mean period of a train of same-direction edges: (last - first) / (n - 1)."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise MeasureError("mean_period: two or more edges are needed")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("mean_period: edges are not increasing")
    return (edges[-1] - edges[0]) / (len(edges) - 1)


# Open-loop records (periods, match, pair_match, the cdc bench's open-loop runs): both rings start
# alike from a held operating point (bench/start_open.sp); the first rising edge is left out and
# OPEN_NCYC whole cycles after it are averaged.  The decks run until OPEN_EDGES rising edges.
OPEN_SKIP = 1
OPEN_NCYC = 6
OPEN_EDGES = OPEN_SKIP + OPEN_NCYC + 1


def open_period(rises):
    """Mean period of an open-loop ring over OPEN_NCYC cycles after the first OPEN_SKIP edges."""
    rises = np.asarray(rises, dtype=float)
    if len(rises) < OPEN_EDGES:
        raise MeasureError(f"{len(rises)} rising edges in an open-loop record, {OPEN_EDGES} needed")
    return mean_period(rises[OPEN_SKIP:OPEN_EDGES])


def phase_of(edges, times):
    """Unwrapped phase, in cycles, of an edge train at the given times.

    The phase is the index of the last edge at or before the time plus the fraction of the
    cycle from that edge to the next.  Every time must lie between the first and last edge.
    """
    edges = np.asarray(edges, dtype=float)
    times = np.asarray(times, dtype=float)
    if len(edges) < 2:
        raise MeasureError("phase_of: two or more edges are needed")
    if times.min() < edges[0] or times.max() > edges[-1]:
        raise MeasureError("phase_of: a time lies outside the edge train")
    return np.interp(times, edges, np.arange(len(edges), dtype=float))


def phase_slips(ref_edges, other_edges):
    """Cycle slips of one edge train against another over the reference's window.

    At each reference edge k the phase difference d(k) = phase_other - k is taken; lock holds
    it within half a cycle of d(0).  Slips = round-half-up of the largest |d(k) - d(0)|, so
    0 while the phase stays within half a period and n after n whole cycles are lost or won.
    The other train must span the reference window.
    """
    ref = np.asarray(ref_edges, dtype=float)
    if len(ref) < 2:
        raise MeasureError("phase_slips: two or more reference edges are needed")
    d = phase_of(other_edges, ref) - np.arange(len(ref))
    return int(math.floor(np.max(np.abs(d - d[0])) + 0.5))


def ones_count(values, threshold):
    """Number of samples above the threshold (a logic one)."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("ones_count: no samples")
    return int(np.count_nonzero(values > threshold))


def bit_errors(a, b, thr_a, thr_b):
    """Number of sample pairs whose logic levels differ (a against thr_a, b against thr_b)."""
    a = np.asarray(a, dtype=float)
    b = np.asarray(b, dtype=float)
    if a.shape != b.shape or a.size == 0:
        raise MeasureError("bit_errors: two equal, non-empty sample sets are needed")
    return int(np.count_nonzero((a > thr_a) != (b > thr_b)))


def rise_min(counts):
    """Least rise between neighbouring counts, the counts ordered by increasing sensor value."""
    counts = list(counts)
    if len(counts) < 2:
        raise MeasureError("rise_min: two or more counts are needed")
    return min(b - a for a, b in zip(counts, counts[1:]))


def mean_power(t, v, i, t0, t1):
    """Mean of v*i over [t0, t1] (trapezoids); i is the current into the circuit from the supply."""
    t = np.asarray(t, dtype=float)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError("mean_power: the window lies outside the waveform or is empty")
    p = np.asarray(v, dtype=float) * np.asarray(i, dtype=float)
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    pp = np.concatenate((np.interp([t0], t, p), p[inside], np.interp([t1], t, p)))
    return float(np.sum(0.5 * (pp[1:] + pp[:-1]) * np.diff(tt)) / (t1 - t0))


def implied_mean(t_sco, t_dco0, t_dco1):
    """Bitstream mean implied by open-loop periods: (T_sco - T_dco0) / (T_dco1 - T_dco0)."""
    span = t_dco1 - t_dco0
    if not span > 0:
        raise MeasureError("implied_mean: the DCO's code-1 period must exceed its code-0 period")
    return (t_sco - t_dco0) / span


def supply_shift_pct(means_lo, means_hi):
    """Largest shift, in % of full scale, between means at the low and the high supply."""
    means_lo = list(means_lo)
    means_hi = list(means_hi)
    if len(means_lo) != len(means_hi) or not means_lo:
        raise MeasureError("supply_shift_pct: equal, non-empty lists are needed")
    return 100.0 * max(abs(h - l) for l, h in zip(means_lo, means_hi))


def settle_time(t, x, final, tol):
    """Time after which x stays within tol * |final| of final (t[0] if it always does)."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if not abs(final) > 0:
        raise MeasureError("settle_time: the final value is zero, so no relative band exists")
    outside = np.nonzero(np.abs(x - final) > tol * abs(final))[0]
    if len(outside) == 0:
        return float(t[0])
    k = outside[-1]
    if k == len(t) - 1:
        raise MeasureError("settle_time: the waveform ends outside the band")
    return float(t[k + 1])


def cycles_done_time(rises, cycles):
    """Time at which `cycles` whole cycles are complete: the (cycles+1)-th full-swing rise."""
    rises = np.asarray(rises, dtype=float)
    if len(rises) < cycles + 1:
        return None
    return float(rises[cycles])


def rest_margins(events, t, v, level):
    """For each event, how long a node still rests below `level` after it (s).

    Positive: the node is below the level at the event and stays there for that long.
    Negative: the node is already above the level; minus the time since it last rose through.
    The code of the DCO may change only while its loaded node rests at VSS, so the least
    margin over a run is the code-switching window.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    events = np.asarray(events, dtype=float)
    if len(events) == 0:
        raise MeasureError("rest_margins: no events")
    rises = crossings(t, v, level, "rise")
    out = []
    for e in events:
        now = sample_at(t, v, [e])[0]
        if now < level:
            later = rises[rises > e]
            if len(later) == 0:
                raise MeasureError("rest_margins: the node does not rise after an event")
            out.append(float(later[0] - e))
        else:
            before = rises[rises <= e]
            if len(before) == 0:
                raise MeasureError("rest_margins: the node is high from the start")
            out.append(float(before[-1] - e))
    return np.array(out)


# start-up: the reference's final current over the run's last FINAL_S; three full-swing cycles
FINAL_S = 10e-6
CYCLES = 3
MIN_REF_A = 10e-9     # a final current below this is leakage of a reference that never started
                      # (the running block draws 200-500 nA; an off one leaks up to 4 nA at ff, 70 C)


def start_times(t, i_ref, outputs, vdd):
    """{part: time} of the parts that started, and the list of parts that did not.

    outputs is {ring name: buffered output waveform}.
    """
    times, late = {}, []
    tail = t >= t[-1] - FINAL_S
    final = float(np.mean(i_ref[tail]))
    if final > MIN_REF_A:
        times["reference"] = settle_time(t, i_ref, final, 0.10)
    else:
        late.append("reference")
    for ring, v in outputs.items():
        done = cycles_done_time(full_swing_rises(t, v, 0.1 * vdd, 0.9 * vdd), CYCLES)
        if done is None:
            late.append(ring)
        else:
            times[ring] = done
    return times, late, final


def frequency_mismatch_pct(t_sco, t_dco):
    """(f_sco - f_dco) / f_dco in %, from the two periods."""
    if not (t_sco > 0 and t_dco > 0):
        raise MeasureError("frequency_mismatch_pct: periods must be positive")
    return 100.0 * (t_dco / t_sco - 1.0)



def handoff_errors(t, data, ref, edges, setup, hold, thr_data, thr_ref):
    """Clock edges at which the data taken on the edge differs from the reference.

    The data must hold the reference's level (at the edge) over the whole register window,
    from `setup` before the edge to `hold` after it, so each edge is checked at the three
    instants edge - setup, edge and edge + hold; an edge counts once however many differ.
    """
    edges = np.asarray(edges, dtype=float)
    if len(edges) == 0:
        raise MeasureError("handoff_errors: no clock edges")
    if setup < 0 or hold < 0:
        raise MeasureError("handoff_errors: setup and hold must not be negative")
    want = sample_at(t, ref, edges) > thr_ref
    bad = np.zeros(len(edges), dtype=bool)
    for offset in (-setup, 0.0, hold):
        bad |= (sample_at(t, data, edges + offset) > thr_data) != want
    return int(np.count_nonzero(bad))
