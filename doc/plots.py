#!/usr/bin/env python3
# ==============================================================================================
# plots.py: the datasheet's plots from a signoff run
# ==============================================================================================
"""python3 doc/plots.py [SPEC_FOLDER [NETLIST]], SPEC_FOLDER a whole run's (default
build/signoff/bbpll_cdc/spec); needs matplotlib (requirements-docs.txt): CI draws no plots."""

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import measure as m  # noqa: E402
from cdc_bench import CS_PF, tag  # noqa: E402  (the cdc bench's sensor values and figure tags)

OUT = Path(__file__).resolve().parent
CORNERS = ("tt", "slow_cold", "fast_hot")
FIG = (6.0, 3.6)
NETLIST = "pair and pd extracted"   # in each title: what ran (as every whole-circuit bench)


def figures(log):
    """name -> value from a bench log's `name = number` lines."""
    found = {}
    for line in Path(log).read_text().splitlines():
        hit = re.match(r"^([A-Za-z_0-9]+) = ([-+0-9.eE]+)$", line.strip())
        if hit:
            found[hit[1]] = float(hit[2])
    return found


def transfer(spec):
    fig, ax = plt.subplots(figsize=FIG)
    drawn = 0
    for corner in CORNERS:
        log = spec / "cdc" / corner / "command.log"
        if not log.exists():
            continue
        f = figures(log)
        tags = [tag(c) for c in CS_PF]
        closed = [f.get(f"mean_{t}") for t in tags]
        implied = [f.get(f"mean_open_{t}") for t in tags]
        if None in closed or None in implied:
            raise SystemExit(f"{log}: a mean is missing")
        model = [f.get(f"ones_model_{t}") for t in tags]
        if None in model:
            raise SystemExit(f"{log}: a model count is missing")
        line, = ax.plot(CS_PF, closed, "o-", label=f"{corner}: closed loop, 128 cycles")
        ax.plot(CS_PF, implied, "x--", color=line.get_color(), label=f"{corner}: open-loop periods")
        ax.plot(CS_PF, [c / 128 for c in model], "s", mfc="none", ms=9, color=line.get_color(),
                label=f"{corner}: model, same window")
        drawn += 1
    if not drawn:
        raise SystemExit(f"no cdc run under {spec}")
    ax.set_xlabel("sensor capacitance (pF)")
    ax.set_ylabel("bitstream mean (FS)")
    ax.set_title(f"Transfer, {NETLIST} (cdc bench)", fontsize=10)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(OUT / "transfer.png", dpi=90)


def lock(spec):
    w = m.read_wrdata(spec / "cdc" / "tt" / "closed_c1p25" / "wave.txt")
    t = w["time"]
    sel = (t > 20e-6) & (t < 40e-6)
    fig, axes = plt.subplots(3, 1, figsize=(6.0, 4.2), sharex=True)
    axes[0].plot(t[sel] * 1e6, w["v(xdut.sco_a)"][sel], label="SCO_A")
    axes[0].plot(t[sel] * 1e6, w["v(xdut.clk_a)"][sel], label="CLK_A")
    axes[1].plot(t[sel] * 1e6, w["v(xdut.xosc.load)"][sel], color="C2", label="DCO LOAD")
    axes[2].plot(t[sel] * 1e6, w["v(code)"][sel], color="C3", label="CODE")
    axes[2].plot(t[sel] * 1e6, w["v(bs)"][sel], color="C4", label="BS (1.2 V)")
    for ax in axes:
        ax.set_ylabel("V")
        ax.legend(fontsize=7, loc="upper right")
        ax.grid(alpha=0.3)
    axes[-1].set_xlabel("time (us)")
    axes[0].set_title(f"Locked loop at 1.25 pF, tt, {NETLIST} (cdc bench)", fontsize=10)
    fig.tight_layout()
    fig.savefig(OUT / "lock_tt.png", dpi=90)


def startup(spec):
    w = m.read_wrdata(spec / "startup" / "tt" / "start.txt")
    t = w["time"] * 1e6
    fig, axes = plt.subplots(2, 1, figsize=(6.0, 3.8), sharex=True)
    axes[0].plot(t, w["v(vdda)"], label="VDDA")
    axes[0].plot(t, w["v(xdut.sco_a)"], lw=0.6, label="SCO_A")
    axes[0].plot(t, w["v(xdut.clk_a)"], lw=0.6, label="CLK_A")
    axes[0].set_ylabel("V")
    axes[1].plot(t, abs(w["i(vbias)"]) * 1e9, color="C3", label="bias block supply current")
    axes[1].set_ylabel("nA")
    for ax in axes:
        ax.legend(fontsize=7, loc="lower right")
        ax.grid(alpha=0.3)
    axes[-1].set_xlabel("time from the start of the supply ramp (us)")
    axes[0].set_title(f"Start-up from a 10 us ramp, tt, {NETLIST} (startup bench)", fontsize=10)
    fig.tight_layout()
    fig.savefig(OUT / "startup_tt.png", dpi=90)


def enob(spec):
    fig, ax = plt.subplots(figsize=FIG)
    drawn = 0
    for corner in CORNERS:
        words = spec / "model" / corner / "model" / "words_all.txt"
        log = spec / "model" / corner / "command.log"
        if not words.exists():
            continue
        f = figures(log)
        rows = [ln.split() for ln in words.read_text().splitlines() if ln and not ln.startswith("#")]
        cs = [float(r[0]) for r in rows]
        err = [float(r[2]) * 1e6 for r in rows]
        ax.plot(cs, err, ".-", lw=0.7, label=f"{corner}: ENOB {f['enob_bits']:.2f} bits")
        drawn += 1
    if not drawn:
        raise SystemExit(f"no model run under {spec}")
    ax.set_xlabel("sensor capacitance (pF)")
    ax.set_ylabel("word error (ppm of FS)")
    ax.set_title("Word error against the noiseless transfer, 512-cycle sinc2 words\n"
                 "(model with .noise estimates, parameters from the extracted pair; model bench)",
                 fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(OUT / "enob.png", dpi=90)


def mismatch(spec):
    values = []
    for log in sorted((spec / "match").glob("tt_sample_*/post.log")):
        f = figures(log)
        if "mismatch_pct" not in f:
            raise SystemExit(f"{log}: no mismatch_pct")
        values.append(f["mismatch_pct"])
    if len(values) < 2:
        raise SystemExit(f"no match samples under {spec}")
    mean = sum(values) / len(values)
    sigma = (sum((v - mean) ** 2 for v in values) / (len(values) - 1)) ** 0.5
    fig, ax = plt.subplots(figsize=FIG)
    ax.hist(values, bins=12, color="C0", alpha=0.8)
    ax.axvline(mean, color="C3", label=f"mean {mean:+.2f} %")
    for k in (-3, 3):
        ax.axvline(mean + k * sigma, color="C3", ls="--", lw=0.8)
    ax.set_xlabel("(f_sco - f_dco) / f_dco with equal nominal loads (%)")
    ax.set_ylabel("samples")
    ax.set_title(f"Ring-to-ring mismatch, {len(values)} seeded samples, tt, {NETLIST}\n"
                 f"(match bench; sigma {sigma:.2f} %, dashed: mean +- 3 sigma)", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(OUT / "mismatch.png", dpi=90)


def main(argv):
    global NETLIST
    spec = Path(argv[1]) if len(argv) > 1 else Path("build/signoff/bbpll_cdc/spec")
    NETLIST = argv[2] if len(argv) > 2 else NETLIST
    transfer(spec)
    lock(spec)
    startup(spec)
    enob(spec)
    mismatch(spec)


if __name__ == "__main__":
    main(sys.argv)
