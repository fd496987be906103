#!/usr/bin/env python3
# ==============================================================================================
# model_bench.py: the loop model's parameters and its ENOB
# ==============================================================================================
"""model bench: the loop model's parameters from block simulations, and its resolution (ENOB)."""

import os
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE.parent / "model")]
import decks  # noqa: E402
import loop_model as lm  # noqa: E402
import noise  # noqa: E402
import runner  # noqa: E402

NCS = 64
CS_PF = np.linspace(1.0, 1.5, NCS)
SEED = 1
WORDS = 3 + 2 * NCS          # the record: three settling words, then two words a value
# the error split's records: which noise terms each one keeps
TERMS = {
    "all":            ("SIG_W", "B_OWN", "A_COM", "B_COM"),
    "quantisation":   (),
    "own_white":      ("SIG_W",),
    "own_flicker":    ("B_OWN",),
    "common_white":   ("A_COM",),
    "common_flicker": ("B_COM",),
    "no_common":      ("SIG_W", "B_OWN"),
}


def main():
    t_start = time.monotonic()
    header = runner.env("SIGNOFF_HEADER")
    netlist = runner.env("SIGNOFF_NETLIST")
    out = Path(runner.env("SIGNOFF_DIR"))
    vdd = float(runner.env("SIGNOFF_VDD"))
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
    common = dict(header=header, netlist=netlist, vdd=vdd, vddd=vddd)

    # ---- 1. periods, one ring at a time ----
    t_sco, t_dco, duty, _ = decks.open_loop_runs(out, common, decks.OPEN_RUNS)
    fit = lm.fit_periods(t_sco, t_dco[0], t_dco[1])
    params = lm.model_params(fit, float(np.mean(list(duty.values()))))   # the SCO runs of OPEN_RUNS
    lm.print_params(fit, params)

    # ---- 2. noise terms (an estimate from .noise: ngspice has no periodic noise analysis) ----
    t_mid = fit["T0"] + fit["K"] * (fit["CB"] + 0.5 * fit["CR"])   # the locked period, mid-range
    res = noise.characterise(out / "noise", header, netlist, vdd)
    own, common_term = lm.ring_figures(res)
    terms = lm.noise_params(own, common_term, t_mid)
    for (k, side), st in sorted(own.items()):
        print(f"stage_weight_s{k}_{side.lower()} = {st['weight']:.4f}")
    print(f"thread_s_noise = {sum(res['thread_s'].values()):.1f}")
    print(f"model_sig_w_ns = {terms['SIG_W'] * 1e9:.4f}")
    print(f"model_b_own = {terms['B_OWN']:.4e}")
    print(f"model_a_com = {terms['A_COM']:.4e}")
    print(f"model_b_com = {terms['B_COM']:.4e}")
    print(f"model_f_pole_khz = {terms['F_POLE'] * 1e-3:.3f}")
    print(f"stage_weight_sum = {terms['weight_sum']:.4f}")
    params.update({key: terms[key] for key in ("SIG_W", "B_OWN", "A_COM", "B_COM", "F_POLE")})

    # ---- 3. ENOB and its split ----
    f_min = 1.0 / (WORDS * 512 * t_mid)          # the record's length: the lowest flicker pole
    span = 0.5e-12 / fit["CR"]                    # 1.0-1.5 pF against the noiseless (Cs - CB)/CR
    print(f"span_fs = {span:.5f}")
    print(f"f_min_hz = {f_min:.3f}")
    icarus0 = runner.threads()
    var = {}
    for name, keep in TERMS.items():
        p = {k: v for k, v in params.items()
             if k not in ("SIG_W", "B_OWN", "A_COM", "B_COM") or k in keep}
        words = lm.run_words(out / "model" / name, p, list(CS_PF), SEED, f_min)
        err = lm.word_errors(words, CS_PF, fit["CB"], fit["CR"])
        var[name] = float(np.mean(err ** 2))
        print(f"rms_error_ppm_{name} = {np.sqrt(var[name]) * 1e6:.3f}")
        print(f"enob_bits_{name} = {lm.enob(err, span):.3f}")
        if name == "all":
            enob_all = lm.enob(err, span)
            np.savetxt(out / "model" / "words_all.txt",
                       np.column_stack([CS_PF, words, err]), fmt=["%.6f", "%d", "%.4e"],
                       header="cs_pf word error_fs (the model at this corner, all terms)")
    parts = ("quantisation", "own_white", "own_flicker", "common_white", "common_flicker")
    total = sum(var[k] for k in parts)
    for k in parts:
        print(f"share_pct_{k} = {100.0 * var[k] / total:.2f}")
    icarus = runner.threads() - icarus0
    print(f"thread_s_icarus = {icarus:.1f}")
    print(f"thread_s = {runner.threads():.1f}")        # every child: ngspice and Icarus
    print(f"wall_s = {time.monotonic() - t_start:.0f}")
    print(f"enob_bits = {enob_all:.3f}")


if __name__ == "__main__":
    main()
