"""Tests of bench/shuffle_check.py's comparison: last-digit units and voided samples."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import shuffle_check as sc  # noqa: E402


def test_one_unit_of_the_last_printed_digit():
    assert sc.unit("2.160") == pytest.approx(1e-3)
    assert sc.unit("1.91") == pytest.approx(1e-2)
    assert sc.unit("12") == pytest.approx(1.0)
    assert sc.unit("1.5e-3") == pytest.approx(1e-4)


def test_compare_counts_units_both_ways_and_voided_samples():
    ref = {1: {"mismatch_pct": "1.91", "t_sco_us": "2.120"}, 2: {"mismatch_pct": "0.50", "t_sco_us": "2.300"}}
    got = {1: {"mismatch_pct": "1.92", "t_sco_us": "2.120"}, 2: None}
    voided, worst, differ = sc.compare(ref, got)
    assert voided == [2] and differ == [1]
    assert worst == {"mismatch_pct": pytest.approx(1.0), "t_sco_us": 0.0}
    # the other way round: the same distances, sample 1 lower by three units
    got = {1: {"mismatch_pct": "1.88", "t_sco_us": "2.118"}, 2: ref[2]}
    voided, worst, differ = sc.compare(ref, got)
    assert voided == [] and differ == [1]
    assert worst == {"mismatch_pct": pytest.approx(3.0), "t_sco_us": pytest.approx(2.0)}


def test_a_figure_the_canonical_run_lacks_fails():
    with pytest.raises(sc.CheckError):
        sc.compare({1: {"mismatch_pct": "1.91"}}, {1: {"mismatch_pct": "1.91", "other": "1"}})


def test_a_run_with_missing_samples_fails(tmp_path, monkeypatch):
    (tmp_path / "spec" / "pair_match" / "tt_sample_1").mkdir(parents=True)
    with pytest.raises(sc.CheckError):
        sc.sample_figures(tmp_path)
