# ==============================================================================================
# test_match_stats.py: tests of the match run's mean and sigma
# ==============================================================================================
"""Tests of match_stats: the match run's mean and sigma for the detuned-lock target (DR-3)."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import match_stats  # noqa: E402

CASES = ROOT / "tests" / "cases" / "match_stats"


def test_reads_mean_and_sigma_in_that_order():
    assert match_stats.mean_sigma(CASES / "values.csv") == (-0.31, 0.92)


@pytest.mark.parametrize("name", ["no_mean.csv", "absent.csv"])
def test_a_missing_row_or_file_fails(name):
    with pytest.raises(SystemExit):
        match_stats.mean_sigma(CASES / name)
