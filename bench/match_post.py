#!/usr/bin/env python3
# ==============================================================================================
# match_post.py: one sample's SCO-to-DCO frequency mismatch
# ==============================================================================================
"""Post script of the match and pair_match decks.

Reads match.txt from $SIGNOFF_DIR (both rings open loop with equal nominal loads) and prints
mismatch_pct = (f_sco - f_dco) / f_dco in %, from the open-loop record's mean periods
(measure.open_period); signoff takes its sigma over the samples.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure as m  # noqa: E402



def main(argv):
    """argv: the SCO's and the DCO's output vectors in match.txt (default: cdc_core's in match.sp)."""
    sco_node, dco_node = argv if argv else ("v(xdut.sco_a)", "v(xdut.clk_a)")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    w = m.read_wrdata(folder / "match.txt")
    per = {}
    for ring, node in (("sco", sco_node), ("dco", dco_node)):
        if node not in w:
            raise m.MeasureError(f"match.txt has no vector {node}")
        per[ring] = m.open_period(m.crossings(w["time"], w[node], vdd / 2, "rise", hyst=0.1 * vdd))
    # printed to the resolution the transient holds: another element order of the extracted
    # pair moved a sample's periods by up to 0.13 ns and its mismatch by up to 0.007 %
    # (make shuffle-check, failure log)
    print(f"t_sco_us = {per['sco'] * 1e6:.3f}")
    print(f"t_dco_us = {per['dco'] * 1e6:.3f}")
    print(f"mismatch_pct = {m.frequency_mismatch_pct(per['sco'], per['dco']):.2f}")


if __name__ == "__main__":
    main(sys.argv[1:])
