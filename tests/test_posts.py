# ==============================================================================================
# test_posts.py: tests of the deck post scripts' measurement
# ==============================================================================================
"""Tests of the deck post scripts' measurement: periods, supply shift and start-up times."""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import measure as m  # noqa: E402
import periods_post  # noqa: E402
import startup_post  # noqa: E402
from make_period_cases import PERIODS  # noqa: E402

CASES = ROOT / "tests" / "cases" / "periods"


def test_periods_reads_each_record_of_its_own_ring():
    p = periods_post.periods(CASES)
    assert p[0.8]["sco"][1.25] == pytest.approx(2.45e-6, rel=1e-6)
    assert p[1.0]["sco"][1.0] == pytest.approx(1.98e-6, rel=1e-6)
    assert p[0.8]["dco"][0] == pytest.approx(2.00e-6, rel=1e-6)
    assert p[1.0]["dco"][1] == pytest.approx(2.70e-6, rel=1e-6)


def test_supply_shift_of_the_cases_is_the_known_one():
    p = periods_post.periods(CASES)
    means = {}
    for vs in (0.8, 1.0):
        d0, d1 = PERIODS[(vs, "dco", 0)], PERIODS[(vs, "dco", 1)]
        means[vs] = [(PERIODS[(vs, "sco", cs)] - d0) / (d1 - d0) for cs in (1.0, 1.25, 1.5)]
        got = [m.implied_mean(p[vs]["sco"][cs], p[vs]["dco"][0], p[vs]["dco"][1])
               for cs in (1.0, 1.25, 1.5)]
        assert got == pytest.approx(means[vs], abs=1e-6)
    want = 100 * max(abs(a - b) for a, b in zip(means[0.8], means[1.0]))
    assert want == pytest.approx(0.5556, abs=1e-3)                # 0.4556 against 0.4500
    got = m.supply_shift_pct(
        [m.implied_mean(p[0.8]["sco"][cs], p[0.8]["dco"][0], p[0.8]["dco"][1]) for cs in (1.0, 1.25, 1.5)],
        [m.implied_mean(p[1.0]["sco"][cs], p[1.0]["dco"][0], p[1.0]["dco"][1]) for cs in (1.0, 1.25, 1.5)])
    assert got == pytest.approx(want, abs=1e-3)


def test_periods_reads_the_running_ring_not_the_held_one(tmp_path):
    # the SCO's record with its data columns swapped under the same names: the SCO's vector is flat
    for f in CASES.glob("per_*.txt"):
        shutil.copy(f, tmp_path / f.name)
    f = tmp_path / "per_v0.8_sco_cs1.0.txt"
    lines = f.read_text().splitlines()
    body = [" ".join(ln.split()[i] for i in (0, 2, 1)) for ln in lines[1:]]
    f.write_text("\n".join([lines[0]] + body) + "\n")
    with pytest.raises(m.MeasureError):
        periods_post.periods(tmp_path)


def test_periods_refuses_a_missing_run(tmp_path):
    for f in CASES.glob("per_*.txt"):
        if f.name != "per_v1.0_dco_code1.txt":
            shutil.copy(f, tmp_path / f.name)
    with pytest.raises(m.MeasureError):
        periods_post.periods(tmp_path)


def test_periods_refuses_a_foreign_file_name(tmp_path):
    for f in CASES.glob("per_*.txt"):
        shutil.copy(f, tmp_path / f.name)
    shutil.copy(next(CASES.glob("per_*.txt")), tmp_path / "per_garbled.txt")
    with pytest.raises(m.MeasureError):
        periods_post.periods(tmp_path)


def ramp_and_rings(t_ring_start, ref_tau=5e-6, t_end=105e-6, vdd=0.9, period=2.5e-6):
    t = np.linspace(0, t_end, 105001)
    i_ref = 300e-9 * (1 - np.exp(-t / ref_tau))
    ring = np.where(t < t_ring_start, 0.0,
                    vdd * (np.sin(2 * np.pi * (t - t_ring_start) / period - np.pi / 2) + 1) / 2)
    return t, i_ref, ring


def test_start_times_take_the_latest_part():
    # reference within 10% after tau ln 10 = 11.5 us; rings start at 20 us and need three
    # full cycles after their first full-swing rise
    t, i_ref, ring = ramp_and_rings(20e-6)
    times, late, final = m.start_times(t, i_ref, {"sco": ring, "dco": ring}, 0.9)
    assert late == []
    assert times["reference"] == pytest.approx(11.51e-6, abs=0.05e-6)
    first_rise = 20e-6 + 2.5e-6 * np.arccos(1 - 2 * 0.9) / (2 * np.pi)   # through 90% of VDDA
    assert times["sco"] == pytest.approx(first_rise + 3 * 2.5e-6, abs=0.01e-6)


def test_start_times_report_a_ring_that_never_ran_and_a_dead_reference():
    t, i_ref, ring = ramp_and_rings(200e-6)          # the ring never starts in the run
    times, late, _ = m.start_times(t, i_ref, {"sco": ring, "dco": ring}, 0.9)
    assert late == ["sco", "dco"]
    times, late, _ = m.start_times(t, i_ref * 0.01, {"sco": ring}, 0.9)   # 3 nA leak
    assert "reference" in late


def clock_from_rises(rises, vdd=0.9, edge=10e-9):
    """A trapezoid clock with its rising edges centred at the given times (50 % duty)."""
    pts = [(0.0, 0.0)]
    for a, b in zip(rises, rises[1:]):
        half = (b - a) / 2
        pts += [(a - edge / 2, 0.0), (a + edge / 2, vdd), (a + half - edge / 2, vdd), (a + half + edge / 2, 0.0)]
    pts.append((rises[-1] + 1e-6, 0.0))
    t = np.array([p[0] for p in pts])
    return t, np.array([p[1] for p in pts])


def test_ring_period_averages_ncyc_cycles_after_the_first_edge():
    # first period 3 us (the released start), six of 2.5 us, then 2 us: the skip or the count one off
    # would take a 3 us or a 2 us period in
    periods = [3.0e-6] * m.OPEN_SKIP + [2.5e-6] * m.OPEN_NCYC + [2.0e-6] * 3
    rises = list(np.cumsum([0.5e-6] + periods))
    t, v = clock_from_rises(rises)
    assert periods_post.ring_period(t, v, 0.9) == pytest.approx(2.5e-6, rel=1e-6)


def test_ring_period_refuses_a_short_record():
    rises = list(np.cumsum([0.5e-6] + [2.5e-6] * (m.OPEN_EDGES - 2)))
    t, v = clock_from_rises(rises)
    with pytest.raises(m.MeasureError):
        periods_post.ring_period(t, v, 0.9)
