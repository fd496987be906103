# ==============================================================================================
# loop_model.py: the loop model's parameters and runs
# ==============================================================================================
"""The parameters of model/cdc_loop.sv from block simulations, and its runs in Icarus.

Any input that can't give a figure raises measure.MeasureError.
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
from measure import MeasureError  # noqa: E402
import runner  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "cdc_loop.sv"
SINC2 = ROOT / "rtl" / "sinc2.sv"
TB_WINDOW = ROOT / "tb" / "tb_loop_window.sv"
TB_WORDS = ROOT / "tb" / "tb_loop_words.sv"
WORD_SCALE = 512 ** 2        # a sinc2 word of all ones


def fit_periods(t_sco, t_dco0, t_dco1):
    """T0 (s), K (s/F), CB, CR (F) and the fit's largest residual (s).

    t_sco maps the sensor value in pF to the SCO's open-loop period (s), at two or more values.
    The DCO is the same ring cell: its periods at code 0 and 1 are T0 + K*CB and T0 + K*(CB + CR).
    """
    if len(t_sco) < 2:
        raise MeasureError("fit_periods: the SCO's period at two or more sensor values is needed")
    cs = np.array(sorted(t_sco)) * 1e-12
    t = np.array([t_sco[c] for c in sorted(t_sco)])
    if not np.all(np.isfinite(t)) or np.any(t <= 0) or not (t_dco0 > 0 and t_dco1 > 0):
        raise MeasureError("fit_periods: periods must be positive numbers")
    k, t0 = np.polyfit(cs, t, 1)
    if not k > 0:
        raise MeasureError("fit_periods: the SCO's period does not grow with its load")
    if not t_dco1 > t_dco0:
        raise MeasureError("fit_periods: the DCO's code-1 period must exceed its code-0 period")
    cb = (t_dco0 - t0) / k
    cr = (t_dco1 - t_dco0) / k
    resid = float(np.max(np.abs(t0 + k * cs - t)))
    return dict(T0=float(t0), K=float(k), CB=float(cb), CR=float(cr), resid=resid)


def start_state(dco_rises, sco_falls, code_first):
    """Phase (s) and code at the first DCO rising edge of a window (R2-9).

    The phase is the time from that edge to the SCO's next falling edge (the edge the loop
    locks to); code_first is the code of the window's first DCO period (0 or 1).
    """
    dco_rises = np.asarray(dco_rises, dtype=float)
    sco_falls = np.asarray(sco_falls, dtype=float)
    if len(dco_rises) == 0:
        raise MeasureError("start_state: no DCO edge")
    if code_first not in (0, 1):
        raise MeasureError("start_state: the code must be 0 or 1")
    later = sco_falls[sco_falls >= dco_rises[0]]
    if len(later) == 0:
        raise MeasureError("start_state: no SCO falling edge after the window's first DCO edge")
    return float(later[0] - dco_rises[0]), int(code_first)


def _icarus(folder, name, sources, params):
    try:
        return runner.run_icarus(folder, name, sources, params)
    except runner.RunError as problem:
        raise MeasureError(str(problem)) from None


def _figure(text, name):
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)$", text)
    if len(found) != 1:
        raise MeasureError(f"'{name} = ...' appears {len(found)} times in the model's output")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"'{name} = {found[0]}' is not a number") from None


def model_params(fit, duty):
    """The model's period parameters from a period fit and the SCO's high share."""
    return dict(T0=fit["T0"], K=fit["K"], CB=fit["CB"], CR=fit["CR"], DUTY=float(duty))


def print_params(fit, params):
    """Print the model's period parameters as figures (both the cdc and the model bench)."""
    print(f"model_t0_us = {fit['T0'] * 1e6:.5f}")
    print(f"model_k_us_per_pf = {fit['K'] * 1e-6:.5f}")
    print(f"model_cb_pf = {fit['CB'] * 1e12:.5f}")
    print(f"model_cr_pf = {fit['CR'] * 1e12:.5f}")
    print(f"model_fit_resid_ns = {fit['resid'] * 1e9:.3f}")
    print(f"model_duty = {params['DUTY']:.4f}")


def run_window(folder, params, cs_pf, phase0, code0, n):
    """Ones of the noiseless model over n DCO periods from a given phase and code."""
    p = dict(params)
    p.update(PHASE0=float(phase0), CODE0=int(code0), CS=cs_pf * 1e-12, N=int(n))
    out = _icarus(folder, "window", [TB_WINDOW, MODEL], p)
    ones = _figure(out, "ones")
    periods = _figure(out, "periods")
    if periods != n:
        raise MeasureError(f"run_window: {periods:g} periods counted, {n} asked")
    return int(ones)


def run_words(folder, params, cs_pf, seed, f_min, name="words"):
    """One sinc2 word per sensor value (held for two words, the second taken): [word]."""
    p = dict(params)
    p.update(NCS=len(cs_pf), SEED=int(seed), F_MIN=float(f_min))
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "cs_pf.txt").write_text("".join(f"{c:.9g}\n" for c in cs_pf))
    out = _icarus(folder, name, [TB_WORDS, MODEL, SINC2], p)
    words = {}
    for line in out.splitlines():
        m = re.fullmatch(r"word (\d+) (\d+)", line.strip())
        if m:
            words[int(m.group(1))] = int(m.group(2))
    if sorted(words) != list(range(len(cs_pf))):
        raise MeasureError(f"run_words: {len(words)} words for {len(cs_pf)} sensor values")
    return [words[k] for k in range(len(cs_pf))]


def transfer(cs_pf, cb, cr):
    """The noiseless transfer: mean(code) = (Cs - CB) / CR."""
    if not cr > 0:
        raise MeasureError("transfer: CR must be positive")
    return (np.asarray(cs_pf, dtype=float) * 1e-12 - cb) / cr


def word_errors(words, cs_pf, cb, cr):
    """Each word's error against the noiseless transfer, in full scale."""
    words = np.asarray(words, dtype=float)
    if words.shape != np.asarray(cs_pf).shape or words.size == 0:
        raise MeasureError("word_errors: one word a sensor value is needed")
    if np.any(words < 0) or np.any(words > WORD_SCALE):
        raise MeasureError("word_errors: a word lies outside 0 .. 512^2")
    return words / WORD_SCALE - transfer(cs_pf, cb, cr)


def enob(errors, span):
    """log2(span / (rms error * sqrt 12))."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise MeasureError("enob: no errors, or one not finite")
    if not span > 0:
        raise MeasureError("enob: the span must be positive")
    rms = float(np.sqrt(np.mean(errors ** 2)))
    if rms == 0:
        raise MeasureError("enob: a zero error gives no ENOB")
    return math.log2(span / (rms * math.sqrt(12.0)))


def noise_params(own, common, period):
    """The model's noise terms of one ring from the ring's .noise figures (an estimate).

    own: {(k, side): dict(weight, own_white, own_flicker)} for each period-setting stage k and
    side ("N": its falling output, through the NMOS starving device; "P": rising, PMOS):
    weight = the share of the period that stage's current integrates over, own_white = the
    starving path's own relative current noise floor (1/Hz), own_flicker = its 1/f coefficient
    (S = own_flicker / f).  common: dict(white, flicker, pole) is the ring's common relative
    frequency noise S_y = (white + flicker / f) / (1 + (f / pole)^2) from its legs and bias
    output (both gate lines with their correlation: bench/noise.py).

    A relative current error e on stage k, side s moves the period by weight * T * e, so
      SIG_W^2 = sum over k, s of (weight * T) * own_white / 2   (white noise over each ramp)
      B_OWN   = sum over k, s of weight^2 * own_flicker          (the stages independent)
    A stage whose delay comes out below zero (stage 2's falling output trips about when its
    input does) integrates over no time: its weight counts as 0.
    """
    if not period > 0:
        raise MeasureError("noise_params: the period must be positive")
    if not own:
        raise MeasureError("noise_params: no stage figures")
    sig2 = 0.0
    b_own = 0.0
    w_sum = 0.0
    for (k, side), st in own.items():
        if side not in ("N", "P"):
            raise MeasureError(f"noise_params: side {side!r} of stage {k} is neither N nor P")
        for key in ("weight", "own_white", "own_flicker"):
            if key not in st or not np.isfinite(st[key]):
                raise MeasureError(f"noise_params: stage {k}{side}: {key} missing or not finite")
        if st["own_white"] < 0 or st["own_flicker"] < 0:
            raise MeasureError(f"noise_params: stage {k}{side}: a negative noise figure")
        w = max(st["weight"], 0.0)
        sig2 += w * period * st["own_white"] / 2.0
        b_own += w ** 2 * st["own_flicker"]
        w_sum += w
    for key in ("white", "flicker", "pole"):
        if key not in common or not np.isfinite(common[key]) or common[key] < 0:
            raise MeasureError(f"noise_params: the common term's {key} is missing or negative")
    if not common["pole"] > 0:
        raise MeasureError("noise_params: the legs' pole must be positive")
    return dict(SIG_W=math.sqrt(sig2), B_OWN=b_own, A_COM=float(common["white"]),
                B_COM=float(common["flicker"]), F_POLE=float(common["pole"]), weight_sum=w_sum)


def ring_figures(res):
    """noise_params' inputs from bench/noise.py characterise's result."""
    own = {}
    for k, sides in res["own_fit"].items():
        for side, (a, b, _resid) in sides.items():
            own[(k, side)] = dict(weight=res["weights"][k][side], own_white=a, own_flicker=b)
    a, b, fp = res["common_ring_fit"][:3]
    return own, dict(white=a, flicker=b, pole=fp)
