# ==============================================================================================
# test_crossings_report.py: tests of the crossings report
# ==============================================================================================
"""Tests of the crossings report: verdicts from known figures, and a missing run or figure fails."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import crossings_report as cr  # noqa: E402


def run(tmp_path, bench, corner, text):
    name = "post.log" if bench == "startup_order" else "run.log"
    log = tmp_path / f"{bench}-{corner}" / "spec" / bench / corner / name
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_ring_windows_and_rising_means_hold_and_a_short_window_fails(tmp_path):
    good = "win_before_ns = 180\nwin_after_ns = 160\nmean_1p00 = 0.1\nmean_1p25 = 0.3\nmean_1p50 = 0.5\n"
    run(tmp_path, "ring_char", "sf_tt", good)
    assert cr.judge("ring_char", cr.figures(tmp_path, "ring_char", "sf_tt"), "x")[0]
    short = good.replace("win_after_ns = 160", "win_after_ns = 40")
    assert not cr.judge("ring_char", {k: float(v) for k, v in cr.VALUE.findall(short)}, "x")[0]
    falling = good.replace("mean_1p50 = 0.5", "mean_1p50 = 0.2")
    assert not cr.judge("ring_char", {k: float(v) for k, v in cr.VALUE.findall(falling)}, "x")[0]


def test_power_up_order_judged_on_the_worse_order(tmp_path):
    ok = {"t_order_adfirst_us": 30.0, "t_order_ddfirst_us": 99.0, "t_order_us": 99.0}
    assert cr.judge("startup_order", ok, "x")[0]
    assert not cr.judge("startup_order", dict(ok, t_order_us=105.0), "x")[0]


def test_missing_run_figure_or_number_fails(tmp_path):
    with pytest.raises(cr.ReportError):
        cr.figures(tmp_path, "pd_char", "sf_tt")
    run(tmp_path, "pd_char", "sf_tt", "nonoverlap_ns = 0.4\n")
    with pytest.raises(cr.ReportError):
        cr.judge("pd_char", cr.figures(tmp_path, "pd_char", "sf_tt"), "x")
    run(tmp_path, "ls_char", "sf_tt", "pass_nom = yes\n")
    with pytest.raises(cr.ReportError):
        cr.figures(tmp_path, "ls_char", "sf_tt")
