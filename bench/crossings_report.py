#!/usr/bin/env python3
# ==============================================================================================
# crossings_report.py: table of the crossings runs, a verdict per corner
# ==============================================================================================
"""Table of the crossings runs (`make crossings`), never partial: a missing log or figure fails."""

import re
import sys
from pathlib import Path

CORNERS = ("ss_hot_hi", "ff_cold_hi", "ff_hot_lo", "ss_cold_bcs", "ff_hot_wcs", "sf_tt", "fs_tt")
VALUE = re.compile(r"^([a-z_0-9]+) = (\S+)\s*$", re.M)


class ReportError(Exception):
    """A crossing run whose figures can't be read."""


def figures(top, bench, corner):
    name = "post.log" if bench == "startup_order" else "run.log"
    log = Path(top) / f"{bench}-{corner}" / "spec" / bench / corner / name
    if not log.is_file():
        raise ReportError(f"{log}: no such run log")
    out = {}
    for name, word in VALUE.findall(log.read_text(errors="replace")):
        try:
            out[name] = float(word)
        except ValueError:
            raise ReportError(f"{log}: {name} = {word!r} is not a number") from None
    return out


def need(f, names, where):
    missing = [n for n in names if n not in f]
    if missing:
        raise ReportError(f"{where}: no figure {', '.join(missing)}")
    return [f[n] for n in names]


def judge(bench, f, where):
    """(verdict, the figures shown)."""
    if bench == "bias_char":
        iref, gain, t = need(f, ["iref_s_op_na", "loop_gain", "t_start_us"], where)
        return gain < 1 and t < 100, f"{iref:.1f} nA, loop gain {gain:.3f}, started {t:.1f} us"
    if bench == "ring_char":
        wb, wa, m0, m1, m2 = need(f, ["win_before_ns", "win_after_ns", "mean_1p00", "mean_1p25", "mean_1p50"], where)
        # CODE windows of 50 ns or more (architecture: timing windows), means rising within (0, 1)
        ok = wb >= 50 and wa >= 50 and 0 < m0 < m1 < m2 < 1
        return ok, f"window {wb:.0f}/{wa:.0f} ns, means {m0:.3f}/{m1:.3f}/{m2:.3f}"
    if bench == "pd_char":
        non, fails, ntau, tcq = need(f, ["nonoverlap_ns", "sim_failures", "n_tau_50ns", "tcq_ns"], where)
        return non > 0 and fails == 0 and ntau >= 10, f"non-overlap {non:.2f} ns, {ntau:.0f} tau in 50 ns, tcq {tcq:.2f} ns"
    if bench == "ls_char":
        p0, p1, p2, vmin = need(f, ["pass_nom", "pass_08_132", "pass_10_108", "vdda_min_v"], where)
        return p0 == p1 == p2 == 1, f"pass {p0:.0f}/{p1:.0f}/{p2:.0f}, switches down to VDDA {vmin:.2f} V"
    if bench == "startup_order":
        a, d, worst = need(f, ["t_order_adfirst_us", "t_order_ddfirst_us", "t_order_us"], where)
        return worst < 100, f"VDDA first {a:.1f} us, VDDD first {d:.1f} us"
    raise ReportError(f"no rule for bench {bench}")


def main(argv):
    top = Path(argv[0]) if argv else Path("build/crossings")
    try:
        for bench in ("bias_char", "ring_char", "pd_char", "ls_char"):
            print(f"\n| {bench} | verdict | figures |\n|---|---|---|")
            for corner in CORNERS:
                ok, text = judge(bench, figures(top, bench, corner), f"{bench} {corner}")
                print(f"| {corner} | {'holds' if ok else 'FAILS'} | {text} |")
        print("\n| startup_order | verdict | figures |\n|---|---|---|")
        # startup_order through signoff/bbpll_cdc.toml, at its three locked corners
        for corner in ("tt", "slow_cold", "fast_hot"):
            ok, text = judge("startup_order", figures(top, "startup_order", corner), f"startup_order {corner}")
            print(f"| {corner} | {'holds' if ok else 'FAILS'} | {text} |")
    except ReportError as error:
        print(f"crossings report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
