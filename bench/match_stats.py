#!/usr/bin/env python3
# ==============================================================================================
# match_stats.py: mean and sigma of the match bench's samples
# ==============================================================================================
"""The match run's mean and sigma (values.csv of `signoff sim ... match`) as MEAN_PCT,SIGMA_PCT,
the form of the cdc bench's --detune (DR-3, make detuned-lock)."""

import csv
import sys
from pathlib import Path


def mean_sigma(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"match_stats: {path}: no such file (run the match bench first)")
    rows = {row["row"]: row for row in csv.DictReader(path.open())}
    try:
        sigma = float(rows["mismatch"]["value"])
        mean = float(rows["mismatch_mean"]["value"])
    except (KeyError, ValueError) as error:
        raise SystemExit(f"match_stats: {path}: no usable row {error}") from None
    if "sigma" not in rows["mismatch"]["where"] or "mean" not in rows["mismatch_mean"]["where"]:
        raise SystemExit(f"match_stats: {path}: the rows are not the samples' sigma and mean")
    return mean, sigma


if __name__ == "__main__":
    mean, sigma = mean_sigma(sys.argv[1])
    print(f"{mean:.4f},{sigma:.4f}")
