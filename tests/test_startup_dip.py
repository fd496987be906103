# ==============================================================================================
# test_startup_dip.py: tests of the startup_dip post script
# ==============================================================================================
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


# ---- the worse dip's pick (t_restart_us), in both orders, and inputs that must fail ----

import math  # noqa: E402
import os  # noqa: E402
import subprocess  # noqa: E402

DIP_NAMES = ("time", "v(vdda)", "i(vbias)", "v(xdut.sco_a)", "v(xdut.clk_a)")   # the deck's wrdata


def figures_of(out):
    return {ln.split(" = ")[0]: float(ln.split(" = ")[1]) for ln in out.splitlines() if " = " in ln}


def run_post(tmp_path, cols=None, names=DIP_NAMES):
    """The post script on a dip.txt of the given columns (none: no file); (exit code, figures)."""
    if cols is not None:
        rows = ["".join(f" {n:<16}" for n in names)]
        # full precision: the made-up current steps right at a window's end
        rows += ["".join(f" {x: .16e}" for x in row) for row in zip(*cols)]
        (tmp_path / "dip.txt").write_text("\n".join(rows) + "\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "startup_dip_post.py")], env=env,
                          capture_output=True, text=True)
    return done.returncode, figures_of(done.stdout)


def dip_columns(restart_after):
    t, vdda, i_ref, rings = waves(restart_after)
    k = slice(None, None, 10)                    # 10 ns steps: a file of 32,201 rows
    return [t[k], vdda[k], i_ref[k], rings["sco"][k], rings["dco"][k]]


def result(lo025, lo0, late025=(), late0=()):
    """restart_times' result with the given times (s from each recovery) and late parts."""
    return {"lo025": (lo025, list(late025), 300e-9, {}), "lo0": (lo0, list(late0), 300e-9, {})}


@pytest.mark.parametrize("a, b", [(52e-6, 31e-6), (31e-6, 52e-6)])
def test_worst_restart_takes_the_worse_dip_in_either_order(a, b):
    per_dip, worst = sd.worst_restart(result(a, b))
    assert per_dip == {"lo025": a, "lo0": b}
    assert worst == max(a, b) == 52e-6


@pytest.mark.parametrize("late_first", [True, False])
def test_a_late_dip_counts_its_window_in_either_order(late_first):
    res = result(None, 31e-6, late025=["dco"]) if late_first else result(31e-6, None, late0=["dco"])
    per_dip, worst = sd.worst_restart(res)
    assert worst == pytest.approx(105e-6)                  # the window's length, a lower bound
    assert sorted(per_dip.values()) == pytest.approx([31e-6, 105e-6])


@pytest.mark.parametrize("res", [
    {"lo025": (40e-6, [], 300e-9, {})},                    # a dip missing
    {},
    result(math.nan, 31e-6),                               # a time that is not a number
    result(31e-6, math.nan),
    result(None, 31e-6),                                   # no time and no late part
    result(-1e-6, 31e-6),                                  # a time before the recovery
    result("40", 31e-6),
])
def test_worst_restart_refuses_missing_or_garbled_figures(res):
    with pytest.raises(m.MeasureError):
        sd.worst_restart(res)


@pytest.mark.parametrize("after", [(20e-6, 40e-6), (40e-6, 20e-6)])
def test_the_post_prints_the_worse_dip_in_either_order(tmp_path, after):
    code, fig = run_post(tmp_path, dip_columns(after))
    assert code == 0, fig
    first = PERIOD * np.arccos(1 - 2 * 0.9) / (2 * np.pi)
    want = [x + first + 3 * PERIOD for x in after]         # each dip's last ring done
    assert fig["t_restart_lo025_us"] == pytest.approx(want[0] * 1e6, abs=0.03)
    assert fig["t_restart_lo0_us"] == pytest.approx(want[1] * 1e6, abs=0.03)
    assert fig["t_restart_us"] == pytest.approx(max(want) * 1e6, abs=0.03)
    assert fig["t_restart_us"] == max(fig["t_restart_lo025_us"], fig["t_restart_lo0_us"])


def test_the_post_fails_without_its_file(tmp_path):
    code, fig = run_post(tmp_path)
    assert code != 0 and "t_restart_us" not in fig


def test_the_post_fails_on_a_missing_column(tmp_path):
    cols = dip_columns((20e-6, 40e-6))
    code, fig = run_post(tmp_path, cols[:2] + cols[3:], DIP_NAMES[:2] + DIP_NAMES[3:])   # no i(vbias)
    assert code != 0 and "t_restart_us" not in fig


def test_the_post_fails_on_a_garbled_value(tmp_path):
    cols = dip_columns((20e-6, 40e-6))
    run_post(tmp_path, cols)
    lines = (tmp_path / "dip.txt").read_text().splitlines()
    lines[5000] = lines[5000].replace("e-", "x-", 1)       # one cell no longer a number
    (tmp_path / "dip.txt").write_text("\n".join(lines) + "\n")
    code, fig = run_post(tmp_path)
    assert code != 0 and "t_restart_us" not in fig
