# ==============================================================================================
# decks.py: the whole converter's decks and open-loop runs
# ==============================================================================================
"""The closed-loop and open-loop decks around cdc_core, and the open-loop runs."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure as m  # noqa: E402
import runner  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

OPEN_LIMIT = 400e-6      # s: an open-loop run that has not made its edges by then has failed
RECORD = ROOT / "bench" / "record.ctl"
TMAX = 20e-9             # s: largest time step (the truncation tolerances place the edges)
LOAD_NODE = "v(xdut.xosc.load)"   # the DCO's stage-1 node: a labelled net of osc_pair (R2-6)

SAVED = ["v(xdut.clk_a)", "v(xdut.sco_a)", "v(code)", "v(clk)", "v(bs)", LOAD_NODE,
         "i(vbias)", "i(vosc)", "i(vpd)", "i(vls)"]


# the end of every deck here: its thread time, its waveforms, the end
WRITE_AND_END = f"""\
rusage time
set wr_singlescale
set wr_vecnames
wrdata wave.txt {' '.join(SAVED)}
.endc
.end
"""


# the held ring's stage-1 node, tied to VDDA (start_open.sp starts both rings there), so that
# each ring's period is its own, with no pull from the other (the plan's second review, case 2);
# SENS is a port, LOAD osc_pair's labelled net, reached by its flattened name (R2-6)
HOLD = {"sco": "RHOLD sens vdda 10k   $ the SCO held: stage 1's node at VDDA, the ring static",
        "dco": "RHOLD xdut.xosc.load vdda 10k   $ the DCO held: LOAD at VDDA, the ring static"}
RUNS = {"sco": "v(xdut.sco_a)", "dco": "v(xdut.clk_a)"}     # each ring's buffered output


def body(header, netlist, vdd, vddd, cs_pf, closed, code=0, hold=None):
    start = "start_state.sp" if closed else "start_open.sp"
    code_src = ("* closed loop: Q and CODE are one net, as in cdc" if closed else
                f"VCODE vcode 0 {code * vdd:g}\nRCODE vcode code 10k   $ the code's source impedance")
    if hold is not None:
        code_src += "\n" + HOLD[hold]
    q_net = "code" if closed else "q"
    return f"""\
.include {header}
.include {netlist}
.include {ROOT / 'spice' / 'cdc.sp'}
.include {ROOT / 'bench' / 'sensor.sp'}
.include {ROOT / 'bench' / 'digital_load.sp'}
.param vs={vdd:g}
VDDA vdda 0 {{vs}}
VDDD vddd 0 {vddd:g}
* ammeters: each block's own supply pin
Vbias vdda vb_bias 0
Vosc  vdda vb_osc  0
Vpd   vdda vb_pd   0
Vls   vdda vb_ls   0
XDUT vb_bias vb_osc vb_pd vb_ls vddd 0 sens bs clk sco {q_net} code cdc_core
XSEN sens vdda 0 sensor cs={cs_pf:g}p
XDIG vddd 0 bs clk sco digital_load
{code_src}
.include {ROOT / 'bench' / start}
"""


def control(t_stop):
    return f"""\
.control
save time {' '.join(SAVED)}
tran 2n {t_stop:.6g} 0 {TMAX:g}
{WRITE_AND_END}"""


def record(nodes, need, guess, limit=OPEN_LIMIT):
    """A record of `need` rising edges of each of `nodes` (bench/record.ctl): one transient
    whose first length comes from the guessed period (efficiency only), rerun once if short."""
    return (f"let need = {need}\n"
            f"let tstop = {1e-6 + (need - 0.5) * guess:.6g}\n"
            f"let tlimit = {limit:g}\n"
            f"set rings = ( {' '.join(nodes)} )\n"
            f".include {RECORD}\n")


def open_control(ring, guess):
    """A transient until the running ring has made measure.OPEN_EDGES rising edges."""
    return (f".control\nsave time v(vdda) {' '.join(SAVED)}\n"
            + record([RUNS[ring]], m.OPEN_EDGES, guess) + WRITE_AND_END)


def open_loop(header, netlist, vdd, vddd, cs_pf, code, ring, guess):
    """One ring running open loop (ring = "sco" or "dco"), the other held."""
    other = {"sco": "dco", "dco": "sco"}[ring]
    return (f"* cdc open loop, the {ring} alone: sensor {cs_pf} pF, code {code}\n"
            + body(header, netlist, vdd, vddd, cs_pf, closed=False, code=code, hold=other)
            + open_control(ring, guess))


def closed_loop(header, netlist, vdd, vddd, cs_pf, t_stop):
    return (f"* cdc closed loop: sensor {cs_pf} pF\n"
            + body(header, netlist, vdd, vddd, cs_pf, closed=True) + control(t_stop))


# the open-loop runs: (running ring, sensor pF, code); the SCO's at each sensor value, the
# DCO's at both codes (the held SCO's sensor value does not matter)
OPEN_RUNS = (("sco", 1.0, 0), ("sco", 1.25, 0), ("sco", 1.5, 0), ("dco", 1.25, 0), ("dco", 1.25, 1))
FIRST_GUESS = 2.6e-6     # s: the first run's period at tt (efficiency only: a short guess costs a rerun)


def next_guess(t_sco, t_dco, ring, code):
    """A run's guessed period from the runs before it (efficiency only)."""
    if not t_sco:
        return FIRST_GUESS
    loads = sorted(t_sco)
    step = t_sco[loads[-1]] - t_sco[loads[0]] if len(loads) > 1 else 0.0
    if ring == "sco" and len(loads) == 1:
        return 1.15 * t_sco[loads[0]]         # the next 0.25 pF: under 15 % longer
    if ring == "sco":
        return t_sco[loads[-1]] + 1.1 * step / (len(loads) - 1)       # affine in the load
    if code == 1 and 0 in t_dco:
        return t_dco[0] + 2.5 * step       # Cr spans about 2.2 times the sensor's 0.5 pF
    return t_sco[loads[0]]


def open_loop_runs(out, common, runs):
    """The open-loop runs, one ring at a time (open_loop), one after another.

    Returns ({sensor pF: SCO period}, {code: DCO period}, {sensor pF: the SCO's high share},
    thread s); prints each run's wall and thread time.
    """
    vdd = common["vdd"]
    t_sco, t_dco, duty, thread_total = {}, {}, {}, 0.0
    for ring, cs, code in runs:
        name = f"open_{ring}_{tag(cs)}" if ring == "sco" else f"open_dco_code{code}"
        folder = out / name
        guess = next_guess(t_sco, t_dco, ring, code)
        wall, thread = runner.run_ngspice(folder, open_loop(cs_pf=cs, code=code, ring=ring,
                                                            guess=guess, **common))
        thread_total += thread
        w = m.read_wrdata(folder / "wave.txt")
        node = RUNS[ring]
        rises = m.crossings(w["time"], w[node], vdd / 2, "rise", hyst=0.1 * vdd)
        if ring == "sco":
            t_sco[cs] = m.open_period(rises)
            falls = m.crossings(w["time"], w[node], vdd / 2, "fall", hyst=0.1 * vdd)
            duty[cs] = m.high_share(rises[m.OPEN_SKIP:m.OPEN_EDGES], falls)
        else:
            t_dco[code] = m.open_period(rises)
        print(f"wall_s_{name} = {wall:.1f}")
        print(f"thread_s_{name} = {thread:.1f}")
    return t_sco, t_dco, duty, thread_total


def tag(cs):
    """A sensor value's name in figures: c1p25 for 1.25 pF."""
    return f"c{cs:.2f}".replace(".", "p")
