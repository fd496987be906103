#!/usr/bin/env python3
# ==============================================================================================
# startup_post.py: start-up time from a supply ramp
# ==============================================================================================
"""Post script of the startup deck: t_start_us from a 10 us supply ramp."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure as m  # noqa: E402

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    w = m.read_wrdata(folder / "start.txt")
    t = w["time"]
    times, late, final = m.start_times(t, w["i(vbias)"], {"sco": w["v(xdut.sco_a)"],
                                                         "dco": w["v(xdut.clk_a)"]}, vdd)
    print(f"i_bias_final_na = {final * 1e9:.3f}")
    for name, value in times.items():
        print(f"t_{name}_us = {value * 1e6:.3f}")
    if late:
        print(f"# startup: {', '.join(late)} had not started by the end of the run; "
              f"t_start_us is the run's length, a lower bound")
        print(f"t_start_us = {t[-1] * 1e6:.3f}")
    else:
        print(f"t_start_us = {max(times.values()) * 1e6:.3f}")


if __name__ == "__main__":
    main()
