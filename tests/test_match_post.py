"""Tests of bench/match_post.py: one sample's mismatch from two known clocks."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "bench" / "match_post.py"
VDD = 0.9


def square(t, period, start):
    return np.where(((t - start) % period) < period / 2, VDD, 0.0) * (t >= start)


def write_record(folder, t_sco, t_dco, names=("v(sco_a)", "v(clk_a)")):
    t = np.arange(0.0, 30e-6, 1e-9)
    rows = np.column_stack([t, square(t, t_sco, 0.9e-6), square(t, t_dco, 1.1e-6)])
    lines = [" ".join(("time",) + names)] + [" ".join(f"{x:.9e}" for x in r) for r in rows]
    (folder / "match.txt").write_text("\n".join(lines) + "\n")


def run(folder, *nodes):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    done = subprocess.run([sys.executable, str(POST), *nodes], env=env, capture_output=True, text=True)
    figures = dict(ln.split(" = ") for ln in done.stdout.splitlines() if " = " in ln)
    return done.returncode, figures


def test_a_faster_sco_gives_a_positive_mismatch(tmp_path):
    write_record(tmp_path, 2.0e-6, 2.04e-6)        # f_sco / f_dco - 1 = 2.04 / 2.00 - 1 = +2 %
    code, f = run(tmp_path, "v(sco_a)", "v(clk_a)")
    assert code == 0
    assert float(f["mismatch_pct"]) == pytest.approx(2.00, abs=0.006)
    assert float(f["t_sco_us"]) == pytest.approx(2.000, abs=0.0015)
    assert float(f["t_dco_us"]) == pytest.approx(2.040, abs=0.0015)


def test_swapped_rings_swap_the_sign(tmp_path):
    write_record(tmp_path, 2.0e-6, 2.04e-6)
    _, f = run(tmp_path, "v(clk_a)", "v(sco_a)")
    assert float(f["mismatch_pct"]) == pytest.approx(-1.96, abs=0.006)   # 2.00 / 2.04 - 1


def test_a_missing_vector_or_record_fails(tmp_path):
    write_record(tmp_path, 2.0e-6, 2.04e-6, names=("v(sco_a)", "v(other)"))
    code, f = run(tmp_path, "v(sco_a)", "v(clk_a)")
    assert code != 0 and "mismatch_pct" not in f
    (tmp_path / "match.txt").unlink()
    code, f = run(tmp_path, "v(sco_a)", "v(clk_a)")
    assert code != 0 and "mismatch_pct" not in f


def test_a_ring_that_stopped_fails(tmp_path):
    write_record(tmp_path, 2.0e-6, 40e-6)           # the DCO makes one edge in the record
    code, f = run(tmp_path, "v(sco_a)", "v(clk_a)")
    assert code != 0 and "mismatch_pct" not in f
