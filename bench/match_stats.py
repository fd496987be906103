#!/usr/bin/env python3
"""Mean and sigma of the match bench's samples, from a `signoff sim ... match` run's values.csv.

Prints "MEAN_PCT,SIGMA_PCT" (the rows mismatch_mean and mismatch), the form that the cdc
bench's --detune takes (DR-3, make detuned-lock).  A missing file or row is an error.
"""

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
