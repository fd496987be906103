#!/usr/bin/env python3
# ==============================================================================================
# periods_post.py: open-loop periods and the supply shift
# ==============================================================================================
"""Post script of the periods deck: open-loop periods and the supply shift of the implied mean."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure as m  # noqa: E402

SUPPLIES = (0.8, 1.0)
LOADS = (1.0, 1.25, 1.5)
NAME = re.compile(r"per_v([0-9.]+)_(?:sco_cs([0-9.]+)|dco_code([01]))\.txt$")
NODE = {"sco": "v(xdut.sco_a)", "dco": "v(xdut.clk_a)"}


def ring_period(t, v, vdd):
    return m.open_period(m.crossings(t, v, vdd / 2, "rise", hyst=0.1 * vdd))


def periods(folder):
    """{supply: {'sco': {pF: T}, 'dco': {code: T}}} from the records in folder."""
    found = {}
    for path in sorted(Path(folder).glob("per_*.txt")):
        hit = NAME.search(path.name)
        if not hit:
            raise m.MeasureError(f"{path.name}: not a periods record name")
        vs = float(hit[1])
        ring, key = ("sco", float(hit[2])) if hit[2] else ("dco", int(hit[3]))
        w = m.read_wrdata(path)
        if NODE[ring] not in w:
            raise m.MeasureError(f"{path.name}: no vector {NODE[ring]}")
        entry = found.setdefault(vs, {"sco": {}, "dco": {}})
        entry[ring][key] = ring_period(w["time"], w[NODE[ring]], vs)
    for vs in SUPPLIES:
        if vs not in found:
            raise m.MeasureError(f"no record at {vs} V")
        missing = [f"{cs} pF" for cs in LOADS if cs not in found[vs]["sco"]]
        missing += [f"code {c}" for c in (0, 1) if c not in found[vs]["dco"]]
        if missing:
            raise m.MeasureError(f"at {vs} V no record of {', '.join(missing)}")
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    p = periods(folder)
    means = {}
    for vs in SUPPLIES:
        d0, d1 = p[vs]["dco"][0], p[vs]["dco"][1]
        tag = f"{vs:.1f}".replace(".", "v")
        print(f"t_dco0_us_{tag} = {d0 * 1e6:.5f}")
        print(f"t_dco1_us_{tag} = {d1 * 1e6:.5f}")
        means[vs] = []
        for cs in LOADS:
            ctag = f"{cs:.2f}".replace(".", "p")
            mean = m.implied_mean(p[vs]["sco"][cs], d0, d1)
            means[vs].append(mean)
            print(f"t_sco_us_{tag}_c{ctag} = {p[vs]['sco'][cs] * 1e6:.5f}")
            print(f"mean_{tag}_c{ctag} = {mean:.5f}")
    print(f"supply_shift_pct = {m.supply_shift_pct(means[SUPPLIES[0]], means[SUPPLIES[1]]):.4f}")


if __name__ == "__main__":
    main()
