#!/usr/bin/env python3
# ==============================================================================================
# cdc_bench.py: the whole converter on transistors, closed loop
# ==============================================================================================
"""cdc bench: open-loop periods, closed-loop runs at 1.0, 1.25 and 1.5 pF, the model beside."""

import os
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE.parent / "model")]
import measure as m  # noqa: E402
import decks  # noqa: E402
import runner  # noqa: E402
import loop_model  # noqa: E402
from decks import OPEN_RUNS, tag  # noqa: E402

CS_PF = (1.0, 1.25, 1.5)
# DR-7, outside CI (`make open-sensor`): the sensor missing, only its lead stub of 1 fF on the pad
OPEN_SENSOR_CS_PF = (0.001,)
OPEN_SENSOR_OPEN_RUNS = OPEN_RUNS + (("sco", 0.001, 0),)
SETTLE = 4       # cycles before the window: the runs start half a period apart, near the locked
                 # phase, and the bias lines' start-up drift (tau about 1.5 cycles) is then 7 % spent
WINDOW = 128
MARGIN = 1       # cycle run after the window (the SCO edge after the last DCO edge of the window)
SETUP = 1e-9     # s: the decimator register's window around the 1.2 V clock edge; the kit's
HOLD = 1e-9      # sg13g2_dfrbp_1 asks at most 0.76 ns of setup and 0.09 ns of hold in its slow
                 # Liberty (1.08 V, 125 C)


def detuned_values(cs, delta_pct, t_sco, k_sco):
    """DR-3: sensor values equivalent to the SCO detuned by each relative frequency offset.

    A frequency offset d = (f_sco - f_dco)/f_dco of the SCO acts as a sensor smaller by
    d * T_sco / K (K = dT_sco/dC), so the loop sees cs - d * T_sco / K.
    """
    if not k_sco > 0 or not t_sco > 0:
        raise m.MeasureError("detuned_values: the SCO's period and its slope must be positive")
    return [cs - d / 100.0 * t_sco / k_sco for d in delta_pct]


def parse_detune(argv):
    """--detune MEAN_PCT,SIGMA_PCT (the match bench's mean and sigma): [mean + 3 sigma, mean - 3 sigma]."""
    if "--detune" not in argv:
        return None
    try:
        mean, sigma = (float(x) for x in argv[argv.index("--detune") + 1].split(","))
    except (IndexError, ValueError):
        raise SystemExit("cdc bench: --detune takes MEAN_PCT,SIGMA_PCT") from None
    if not sigma > 0:
        raise SystemExit("cdc bench: --detune needs a positive sigma")
    return [mean + 3 * sigma, mean - 3 * sigma]


def main(argv):
    t_start = time.monotonic()
    open_sensor = "--open-sensor" in argv
    detune = parse_detune(argv)
    cs_list = OPEN_SENSOR_CS_PF if open_sensor else CS_PF
    open_runs = OPEN_SENSOR_OPEN_RUNS if open_sensor else OPEN_RUNS
    header = runner.env("SIGNOFF_HEADER")
    netlist = runner.env("SIGNOFF_NETLIST")
    out = Path(runner.env("SIGNOFF_DIR"))
    vdd = float(runner.env("SIGNOFF_VDD"))
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
    common = dict(header=header, netlist=netlist, vdd=vdd, vddd=vddd)

    # ---- 1. open loop, one ring at a time ----
    t_sco_open, t_dco_open, duty, thread_total = decks.open_loop_runs(out, common, open_runs)
    t_dco0, t_dco1 = t_dco_open[0], t_dco_open[1]
    print(f"t_dco0_open_us = {t_dco0 * 1e6:.5f}")
    print(f"t_dco1_open_us = {t_dco1 * 1e6:.5f}")
    for cs in cs_list:
        print(f"t_sco_open_us_{tag(cs)} = {t_sco_open[cs] * 1e6:.5f}")
        print(f"mean_open_{tag(cs)} = {m.implied_mean(t_sco_open[cs], t_dco0, t_dco1):.5f}")
    # the loop model's parameters, from the three in-range SCO runs and the DCO's two
    fit = loop_model.fit_periods({c: t_sco_open[c] for c in CS_PF}, t_dco0, t_dco1)
    params = loop_model.model_params(fit, float(np.mean([duty[c] for c in CS_PF])))
    loop_model.print_params(fit, params)
    if detune is not None:
        # DR-3, outside CI: 1.0 pF at slow_cold, 1.5 pF at fast_hot, the SCO detuned by the
        # match bench's mean +- 3 sigma as an equivalent sensor offset
        base = {"slow_cold": 1.0, "fast_hot": 1.5}.get(os.environ.get("SIGNOFF_CORNER"))
        if base is None:
            raise SystemExit("cdc bench: --detune runs at slow_cold (1.0 pF) or fast_hot (1.5 pF)")
        k_sco = (t_sco_open[1.5] - t_sco_open[1.0]) / 0.5
        cs_list = detuned_values(base, detune, t_sco_open[base], k_sco)
        print(f"k_sco_us_per_pf = {k_sco * 1e6:.5f}")
        for d, cs in zip(detune, cs_list):
            print(f"# detuned by {d:+.3f} %: equivalent sensor {cs:.4f} pF")
            t_sco_open[cs] = t_sco_open[base] + k_sco * (cs - base)

    # ---- 2. closed loop ----
    slips, ones, power, bit_err, period, agree = {}, {}, {}, {}, {}, {}
    closed = []
    for cs in cs_list:
        # locked, the DCO's mean period is the SCO's; out of range the code beats and the
        # DCO's mean period may lie anywhere between its own two, so the longer is taken;
        # 2 % more covers the settling cycles and the closed-minus-open period (DR-6, < 0.1 %)
        locked = t_dco0 <= t_sco_open[cs] <= t_dco1
        t_dco = t_sco_open[cs] if locked else t_dco1
        t_stop = (SETTLE + WINDOW + MARGIN + 1) * t_dco * 1.02
        closed.append((out / f"closed_{tag(cs)}", decks.closed_loop(cs_pf=cs, t_stop=t_stop, **common)))
    # side by side while a core is free (R3-11): CI's critical path; each run is its own, so
    # the overlap moves no figure.  Not regardless of the load: oversubscribed, each closed-loop
    # run took 15-20 % more CPU and twice its CPU time in wall time (failure log)
    times = runner.side_by_side([(runner.run_ngspice, folder, deck) for folder, deck in closed])
    for cs, (folder, _), (wall, thread) in zip(cs_list, closed, times):
        thread_total += thread
        r = closed_loop_figures(m.read_wrdata(folder / "wave.txt"), vdd, vddd)
        slips[cs], ones[cs], power[cs], bit_err[cs], period[cs] = (
            r["slips"], r["ones"], r["power"], r["bit_errors"], r["period"])
        t = tag(cs)
        mean = r["ones"] / WINDOW
        t_open = t_dco0 + mean * (t_dco1 - t_dco0)
        print(f"wall_s_closed_{t} = {wall:.1f}")
        print(f"thread_s_closed_{t} = {thread:.1f}")
        print(f"ones_{t} = {r['ones']}")
        print(f"mean_{t} = {mean:.5f}")
        print(f"slips_{t} = {r['slips']}")
        print(f"bit_errors_{t} = {r['bit_errors']}")
        print(f"power_uw_{t} = {r['power'] * 1e6:.4f}")
        for block, p in r["blocks"].items():
            print(f"power_{block}_uw_{t} = {p * 1e6:.4f}")
        print(f"t_dco_closed_us_{t} = {r['period'] * 1e6:.5f}")
        print(f"dt_dco_closed_open_ns_{t} = {(r['period'] - t_open) * 1e9:.3f}")
        print(f"dt_sco_closed_open_ns_{t} = {(r['period'] - t_sco_open[cs]) * 1e9:.3f}")
        if r["code_window"] is None:
            print(f"# code_window_{t}: the code did not move in the window")
        else:
            print(f"code_window_ns_{t} = {r['code_window'] * 1e9:.1f}")

        print(f"sco_edges_per_512_{t} = {r['sco_per_512']:.1f}")

        # ---- 3. the model over the same window, from the run's phase and code (R2-9) ----
        ones_model = loop_model.run_window(folder / "model", params, cs, r["phase0"], r["code0"], WINDOW)
        t_sco_model = params["T0"] + params["K"] * cs * 1e-12
        # for comparison: the model from a fixed phase (half the SCO's period) and code 0
        ones_fixed = loop_model.run_window(folder / "model_fixed", params, cs, 0.5 * t_sco_model, 0, WINDOW)
        agree[cs] = 100.0 * abs(ones_model - r["ones"]) / WINDOW
        print(f"start_phase_ns_{t} = {r['phase0'] * 1e9:.1f}")
        print(f"start_code_{t} = {r['code0']}")
        print(f"ones_model_{t} = {ones_model}")
        print(f"agree_pct_{t} = {agree[cs]:.3f}")
        print(f"agree_unaligned_pct_{t} = {100.0 * abs(ones_fixed - r['ones']) / WINDOW:.3f}")

    print(f"thread_s_ngspice = {thread_total:.1f}")
    print(f"thread_s = {runner.threads():.1f}")        # every child: ngspice and Icarus
    print(f"wall_s = {time.monotonic() - t_start:.0f}")
    if detune is not None:
        print(f"detuned_slips = {sum(slips.values())}")
        return              # DR-3 prints whether the detuned loop locks
    if open_sensor:
        return              # DR-7 prints what the code does; the rows' figures need all three
    print(f"slips = {sum(slips.values())}")
    print(f"rise_min = {m.rise_min([ones[cs] for cs in CS_PF])}")
    print(f"power_uw = {max(power.values()) * 1e6:.4f}")
    print(f"bit_errors = {sum(bit_err.values())}")
    print(f"conv_ms = {512 * period[1.25] * 1e3:.4f}")
    print(f"agree_pct = {max(agree.values()):.3f}")


def closed_loop_figures(w, vdd, vddd):
    """Figures of one closed-loop run from its waveforms."""
    t = w["time"]
    clk = m.crossings(t, w["v(xdut.clk_a)"], vdd / 2, "rise", hyst=0.1 * vdd)
    sco = m.crossings(t, w["v(xdut.sco_a)"], vdd / 2, "rise", hyst=0.1 * vdd)
    win = m.window(clk, SETTLE, WINDOW)
    mid = 0.5 * (win[:-1] + win[1:])                       # code is settled half a cycle on
    code_mid = m.sample_at(t, w["v(code)"], mid)
    ones = m.ones_count(code_mid, vdd / 2)
    # the 1.2 V clock's rising edges inside the window; BS must hold the code's level over the
    # decimator register's setup and hold window around each
    clk12 = m.crossings(t, w["v(clk)"], vddd / 2, "rise", hyst=0.1 * vddd)
    clk12 = clk12[(clk12 > win[0]) & (clk12 < win[-1])]
    if len(clk12) < WINDOW - 2:
        raise m.MeasureError(f"only {len(clk12)} edges of the 1.2 V clock in the window")
    errors = m.handoff_errors(t, w["v(bs)"], w["v(code)"], clk12, SETUP, HOLD, vddd / 2, vdd / 2)
    blocks = {}
    for block in ("bias", "osc", "pd", "ls"):
        blocks[block] = m.mean_power(t, np.full_like(t, vdd), w[f"i(v{block})"], win[0], win[-1])
    # the code's switching edges against the DCO's loaded node: how long LOAD still rests
    # at VSS after each (the window, >= 50 ns); an edge while LOAD is up gives a negative time
    code_edges = np.sort(np.concatenate([
        m.crossings(t, w["v(code)"], vdd / 2, "rise", hyst=0.1 * vdd),
        m.crossings(t, w["v(code)"], vdd / 2, "fall", hyst=0.1 * vdd)]))
    code_edges = code_edges[(code_edges > win[0]) & (code_edges < win[-1])]
    if len(code_edges):
        margins = m.rest_margins(code_edges, t, w[decks.LOAD_NODE], 0.1 * vdd)
        code_window = float(margins.min())
    else:
        code_window = None
    sco_in = np.count_nonzero((sco >= win[0]) & (sco < win[-1]))
    # the window's start state for the model (R2-9): the SCO's next falling edge, the first code
    sco_falls = m.crossings(t, w["v(xdut.sco_a)"], vdd / 2, "fall", hyst=0.1 * vdd)
    phase0, code0 = loop_model.start_state(win, sco_falls, int(code_mid[0] > vdd / 2))
    return dict(slips=m.phase_slips(win, sco), ones=ones, sco_per_512=512.0 * sco_in / WINDOW, bit_errors=errors,
                power=sum(blocks.values()), blocks=blocks, period=m.mean_period(win),
                code_window=code_window, phase0=phase0, code0=code0)


if __name__ == "__main__":
    main(sys.argv[1:])
