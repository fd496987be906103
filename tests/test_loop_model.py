# ==============================================================================================
# test_loop_model.py: tests of the loop model's parameters and runs
# ==============================================================================================
"""Tests of the loop model's parameters and runs (model/loop_model.py, model/cdc_loop.sv)."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "bench"), str(ROOT / "model")]
import loop_model as lm  # noqa: E402
import measure as m  # noqa: E402
from measure import MeasureError  # noqa: E402



# ---- period fit ----

def test_fit_periods_recovers_a_known_line():
    t0, k = 1.1e-6, 0.8e6                       # s, s/F
    t_sco = {c: t0 + k * c * 1e-12 for c in (1.0, 1.25, 1.5)}
    cb, cr = 1.05e-12, 1.2e-12
    fit = lm.fit_periods(t_sco, t0 + k * cb, t0 + k * (cb + cr))
    assert fit["T0"] == pytest.approx(t0, rel=1e-9)
    assert fit["K"] == pytest.approx(k, rel=1e-9)
    assert fit["CB"] == pytest.approx(cb, rel=1e-9)
    assert fit["CR"] == pytest.approx(cr, rel=1e-9)
    assert fit["resid"] < 1e-15


def test_fit_periods_residual_shows_a_bent_line():
    t_sco = {1.0: 2.0e-6, 1.25: 2.3e-6, 1.5: 2.4e-6}
    fit = lm.fit_periods(t_sco, 2.0e-6, 2.5e-6)
    assert fit["resid"] == pytest.approx(0.2e-6 / 3, rel=1e-6)   # the middle point, 2/3 of its bend


@pytest.mark.parametrize("t_sco, d0, d1", [
    ({1.0: 2e-6}, 2e-6, 3e-6),                         # one point
    ({1.0: 2e-6, 1.5: 1.9e-6}, 2e-6, 3e-6),            # period falls with load
    ({1.0: 2e-6, 1.5: 2.4e-6}, 3e-6, 2e-6),            # the DCO's codes swapped
    ({1.0: 2e-6, 1.5: float("nan")}, 2e-6, 3e-6),
])
def test_fit_periods_refuses_what_gives_no_line(t_sco, d0, d1):
    with pytest.raises(MeasureError):
        lm.fit_periods(t_sco, d0, d1)


# ---- high share, start state ----

def test_high_share_of_a_known_square_wave():
    rises = np.arange(6) * 2.0e-6
    falls = rises + 0.6e-6
    assert m.high_share(rises, falls) == pytest.approx(0.3)
    # the edges swapped give the complement, not the same share
    assert m.high_share(falls[:-1], rises[1:]) == pytest.approx(0.7)


def test_high_share_refuses_a_cycle_without_its_falling_edge():
    with pytest.raises(MeasureError):
        m.high_share([0.0, 1.0, 2.0], [0.5])
    with pytest.raises(MeasureError):
        m.high_share([0.0], [0.5])


def test_start_state_takes_the_next_falling_edge():
    phase, code = lm.start_state([10e-6, 12e-6], [9.9e-6, 10.3e-6, 12.3e-6], 1)
    assert phase == pytest.approx(0.3e-6)
    assert code == 1
    with pytest.raises(MeasureError):
        lm.start_state([10e-6], [9.0e-6], 0)          # no falling edge after the start
    with pytest.raises(MeasureError):
        lm.start_state([10e-6], [10.5e-6], 2)         # not a code


# ---- the model from a phase and code (R2-9) ----

def reference_loop(t0, k, cb, cr, duty, cs, phase0, code0, n):
    """An independent first-order bang-bang loop: the code of each of n DCO periods.

    The SCO's falling edges lie at phase0 + j*Ts; it is high during the duty*Ts before each.
    The DCO's first edge is at 0 with code code0; at each later edge the code is the SCO's level.
    """
    ts = t0 + k * cs
    codes, t = [], 0.0
    for i in range(n):
        if i == 0:
            c = code0
        else:
            x = (t - phase0) / ts                 # SCO falling edges at integer x
            frac = x - math.floor(x)              # share of the SCO period since its last fall
            c = 1 if frac >= 1.0 - duty else 0    # high during the last duty share before a fall
        codes.append(c)
        t += t0 + k * (cb + c * cr)
    return codes


def test_window_from_two_start_phases_matches_the_reference_loop(tmp_path):
    p = dict(T0=1.1e-6, K=0.8e6, CB=1.0e-12, CR=1.2e-12, DUTY=0.45)
    cs = 1.3e-12
    counts = {}
    for phase in (0.25e-6, 1.4e-6):
        ref = sum(reference_loop(p["T0"], p["K"], p["CB"], p["CR"], p["DUTY"], cs, phase, 0, 128))
        got = lm.run_window(tmp_path / f"p{phase}", p, cs * 1e12, phase, 0, 128)
        assert got == ref
        counts[phase] = got
    # the two start phases give different counts: aligning the start is what makes them agree
    assert counts[0.25e-6] != counts[1.4e-6]
    # the ones over a long window tend to (Cs - CB) / CR
    long = lm.run_window(tmp_path / "long", p, cs * 1e12, 0.25e-6, 0, 2000)
    assert long / 2000 == pytest.approx((cs - p["CB"]) / p["CR"], abs=2 / 2000)


def test_window_takes_numpy_parameters_and_refuses_bad_ones(tmp_path):
    p = dict(T0=np.float64(1.1e-6), K=np.float64(0.8e6), CB=1.0e-12, CR=1.2e-12, DUTY=0.45)
    a = lm.run_window(tmp_path / "np", p, 1.3, 0.25e-6, 0, 128)
    b = lm.run_window(tmp_path / "py", {k: float(v) for k, v in p.items()}, 1.3, 0.25e-6, 0, 128)
    assert a == b
    with pytest.raises(MeasureError):
        lm.run_window(tmp_path / "nan", dict(p, K=float("nan")), 1.3, 0.25e-6, 0, 128)
    with pytest.raises(MeasureError):
        lm.run_window(tmp_path / "txt", dict(p, K="0.8e6"), 1.3, 0.25e-6, 0, 128)
    with pytest.raises(MeasureError):
        lm.run_window(tmp_path / "nope", dict(p, NOPE=1.0), 1.3, 0.25e-6, 0, 128)


# ---- words, errors, ENOB ----

def test_enob_of_a_known_error():
    span = 0.45
    rms = span / (2 ** 8 * math.sqrt(12))           # exactly 8 bits
    err = rms * np.array([1.0, -1.0, 1.0, -1.0])
    assert lm.enob(err, span) == pytest.approx(8.0)
    assert lm.enob(2 * err, span) == pytest.approx(7.0)   # twice the error: one bit less
    with pytest.raises(MeasureError):
        lm.enob([], span)
    with pytest.raises(MeasureError):
        lm.enob([0.0, 0.0], span)
    with pytest.raises(MeasureError):
        lm.enob([1e-4, float("nan")], span)


def test_word_errors_against_the_transfer():
    cb, cr = 1.0e-12, 1.0e-12
    cs = np.array([1.25, 1.5])
    words = np.array([0.25, 0.5]) * lm.WORD_SCALE + np.array([262, -131])
    err = lm.word_errors(words, cs, cb, cr)
    assert err == pytest.approx([262 / lm.WORD_SCALE, -131 / lm.WORD_SCALE])
    with pytest.raises(MeasureError):
        lm.word_errors([1, 2, 3], cs, cb, cr)
    with pytest.raises(MeasureError):
        lm.word_errors([1, lm.WORD_SCALE + 1], cs, cb, cr)


# ---- noise terms from per-stage figures ----

def stage_set(weights, white, flicker):
    return {(k, s): dict(weight=w, own_white=white, own_flicker=flicker)
            for (k, s), w in weights.items()}


def test_noise_params_sums():
    weights = {(1, "N"): 0.3, (1, "P"): 0.2, (2, "N"): 0.1, (2, "P"): -0.01}
    own = stage_set(weights, 4e-13, 1e-9)
    common = dict(white=3e-12, flicker=5e-10, pole=2e4)
    t = 2e-6
    p = lm.noise_params(own, common, t)
    # the negative weight counts as 0
    assert p["SIG_W"] == pytest.approx(math.sqrt(0.6 * t * 4e-13 / 2))
    assert p["B_OWN"] == pytest.approx((0.09 + 0.04 + 0.01) * 1e-9)
    assert (p["A_COM"], p["B_COM"], p["F_POLE"]) == (3e-12, 5e-10, 2e4)
    assert p["weight_sum"] == pytest.approx(0.6)
    # unequal weights: the larger share carries its square
    one = lm.noise_params(stage_set({(1, "N"): 0.8, (2, "N"): 0.2}, 0.0, 1e-9), common, t)
    assert one["B_OWN"] == pytest.approx(0.68e-9)


def test_noise_params_refuses_missing_or_negative_terms():
    own = stage_set({(1, "N"): 0.5}, 1e-13, 1e-9)
    with pytest.raises(MeasureError):
        lm.noise_params(own, dict(white=1e-12, flicker=1e-10), 2e-6)            # no pole
    with pytest.raises(MeasureError):
        lm.noise_params(own, dict(white=-1e-12, flicker=1e-10, pole=1e4), 2e-6)
    with pytest.raises(MeasureError):
        lm.noise_params(stage_set({(1, "X"): 0.5}, 1e-13, 1e-9),
                        dict(white=1e-12, flicker=1e-10, pole=1e4), 2e-6)
    own[(1, "N")].pop("own_flicker")
    with pytest.raises(MeasureError):
        lm.noise_params(own, dict(white=1e-12, flicker=1e-10, pole=1e4), 2e-6)


def test_ring_figures_takes_the_fits():
    res = {"own_fit": {1: {"N": (1e-13, 2e-9, 0.0), "P": (3e-13, 4e-9, 0.0)}},
           "weights": {1: {"N": 0.6, "P": 0.4}},
           "common_ring_fit": (5e-12, 6e-10, 1.5e4, 0.1, 6e4)}
    own, common = lm.ring_figures(res)
    assert own[(1, "P")] == dict(weight=0.4, own_white=3e-13, own_flicker=4e-9)
    assert common == dict(white=5e-12, flicker=6e-10, pole=1.5e4)


# ---- the model's noise source: each term's spectrum against its parameter ----

def ring_noise_series(tmp_path, **params):
    args = ["iverilog", "-g2012", "-o", "rn.vvp"]
    args += [f"-Ptb_ring_noise.{k}={v}" for k, v in params.items()]
    args += [str(ROOT / "tb" / "tb_ring_noise.sv"), str(ROOT / "model" / "cdc_loop.sv")]
    subprocess.run(args, cwd=tmp_path, check=True)
    out = subprocess.run(["vvp", "-n", "rn.vvp"], cwd=tmp_path, capture_output=True, text=True,
                         check=True).stdout
    return np.array([float(ln.split()[1]) for ln in out.splitlines() if ln.startswith("y ")])


def welch(y, t, nseg=8):
    n = len(y) // nseg
    win = np.hanning(n)
    s = 0.0
    for k in range(nseg):
        seg = y[k * n:(k + 1) * n]
        s = s + np.abs(np.fft.rfft((seg - seg.mean()) * win)) ** 2
    return np.fft.rfftfreq(n, t), s / nseg * 2 * t / np.sum(win ** 2)


def band_mean(f, s, fc):
    band = (f > fc / 1.5) & (f < fc * 1.5)
    return float(np.mean(s[band]))


def test_own_flicker_has_its_one_over_f_spectrum(tmp_path):
    t = 2e-6
    y = ring_noise_series(tmp_path, T=t, B_OWN=1e-9, F_MIN=1.0, N=2 ** 16)
    f, s = welch(y, t)
    for fc in (1e3, 1e4):
        assert band_mean(f, s * f, fc) == pytest.approx(1e-9, rel=0.3)


def test_white_jitter_and_common_floor_have_their_levels(tmp_path):
    t = 2e-6
    y = ring_noise_series(tmp_path, T=t, SIG_W=2e-9, N=2 ** 14)
    assert np.std(y) == pytest.approx(2e-9 / t, rel=0.05)
    y = ring_noise_series(tmp_path, T=t, A_COM=1e-12, F_POLE=2e4, N=2 ** 15)
    f, s = welch(y, t)
    assert band_mean(f, s, 1e3) == pytest.approx(1e-12, rel=0.3)        # the floor, below the pole
    assert band_mean(f, s, 1e5) < 0.1e-12                               # well above it: rolled off


def test_noise_realisation_stays_when_the_periods_move_a_little(tmp_path):
    # each term and pole draws from its own stream, so a period 0.03 % longer steps the poles at
    # slightly other times but keeps every term's draws: the two series stay nearly one
    kw = dict(B_OWN=1e-9, A_COM=1e-12, B_COM=1e-9, F_POLE=2e4, SIG_W=1e-9, F_MIN=10.0, N=4096)
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    a = ring_noise_series(tmp_path / "a", T=2.0e-6, **kw)
    b = ring_noise_series(tmp_path / "b", T=2.0006e-6, **kw)
    assert np.corrcoef(a, b)[0, 1] > 0.95
