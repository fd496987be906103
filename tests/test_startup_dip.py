"""Tests of the startup_dip post script on made-up two-dip waveforms with known restart times."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import measure as m  # noqa: E402
import startup_dip_post as sd  # noqa: E402

VDD = 0.9
PERIOD = 2.5e-6


def waves(restart_after, ring_dead_in=None):
    """Supply as the deck's PWL; reference current and rings that restart restart_after[i] after
    each recovery ramp starts (the rings' first full-swing rise then; three cycles later done)."""
    t = np.linspace(0, 322e-6, 322001)
    pts = [(0, 0), (10e-6, VDD), (50e-6, VDD), (51e-6, 0.25), (81e-6, 0.25), (91e-6, VDD),
           (186e-6, VDD), (187e-6, 0), (217e-6, 0), (227e-6, VDD), (322e-6, VDD)]
    vdda = np.interp(t, [p[0] for p in pts], [p[1] for p in pts])
    i_ref = np.full_like(t, 300e-9)
    rings = {"sco": np.zeros_like(t), "dco": np.zeros_like(t)}
    for k, (name, _low, t_rec, t_end) in enumerate(sd.DIPS):
        t_on = t_rec + restart_after[k]
        off = (t > t_rec - 31e-6) & (t < t_on)
        i_ref[off] = 1e-9
        for ring in rings:
            run = (t >= t_on) & (t < t_end)
            if ring_dead_in == (k, ring):
                continue
            phase = 2 * np.pi * (t[run] - t_on) / PERIOD - np.pi / 2
            rings[ring][run] = VDD * (np.sin(phase) + 1) / 2
    return t, vdda, i_ref, rings


def test_each_dip_restarts_at_its_known_time_and_the_worse_is_taken():
    t, vdda, i_ref, rings = waves([20e-6, 40e-6])
    sd.check_dips(t, vdda, VDD)
    res = sd.restart_times(t, i_ref, rings, VDD)
    # the rings' first full swing above 90 % comes a little after t_on; three more cycles
    first = PERIOD * np.arccos(1 - 2 * 0.9) / (2 * np.pi)
    assert res["lo025"][0] == pytest.approx(20e-6 + first + 3 * PERIOD, abs=0.02e-6)
    assert res["lo0"][0] == pytest.approx(40e-6 + first + 3 * PERIOD, abs=0.02e-6)
    # in the other order the first dip is the worse one
    res2 = sd.restart_times(*waves([40e-6, 20e-6])[0:1], *waves([40e-6, 20e-6])[2:], VDD)
    assert res2["lo025"][0] > res2["lo0"][0]


def test_a_ring_that_never_restarts_is_late():
    t, vdda, i_ref, rings = waves([20e-6, 20e-6], ring_dead_in=(1, "dco"))
    res = sd.restart_times(t, i_ref, rings, VDD)
    assert res["lo0"][0] is None and "dco" in res["lo0"][1]
    assert res["lo025"][0] is not None


def test_a_deck_whose_dips_differ_from_the_table_is_refused():
    t, vdda, i_ref, rings = waves([20e-6, 20e-6])
    with pytest.raises(m.MeasureError):
        sd.check_dips(t, vdda * 0 + VDD, VDD)           # no dip at all
    with pytest.raises(m.MeasureError):
        sd.check_dips(t[t < 300e-6], vdda[t < 300e-6], VDD)   # run too short


import startup_order_post as so  # noqa: E402


def test_startup_order_counts_from_the_later_ramp_and_takes_the_latest_part():
    t = np.linspace(0, 125e-6, 125001)
    vddd = 1.2

    def clock(t0, period, v):
        on = t >= t0
        out = np.zeros_like(t)
        out[on] = v * (np.sin(2 * np.pi * (t[on] - t0) / period - np.pi / 2) + 1) / 2
        return out

    w = {"time": t, "i(vbias)": np.where(t > 30e-6, 300e-9, 1e-9),
         "v(xdut.sco_a)": clock(40e-6, PERIOD, VDD), "v(xdut.clk_a)": clock(40e-6, PERIOD, VDD),
         "v(bs)": clock(70e-6, 10e-6, vddd), "v(clk)": clock(40e-6, PERIOD, vddd),
         "v(sco)": clock(40e-6, PERIOD, vddd)}
    worst, late, times = so.order_times(w, VDD, vddd)
    first = PERIOD * np.arccos(1 - 2 * 0.9) / (2 * np.pi)
    assert late == []
    assert times["clk_1v2"] == pytest.approx(40e-6 + first + 3 * PERIOD - so.LATER_S, abs=0.02e-6)
    # BS: one full-swing rise, 0.9 of its rise time into its first 10 us cycle after 70 us
    assert times["bs_1v2"] == pytest.approx(70e-6 + 10e-6 * np.arccos(1 - 2 * 0.9) / (2 * np.pi) - so.LATER_S,
                                            abs=0.02e-6)
    assert worst == max(times.values())
    w["v(bs)"] = np.zeros_like(t)                                          # BS stuck low
    worst, late, _ = so.order_times(w, VDD, vddd)
    assert worst is None and late == ["bs (1.2 V)"]
