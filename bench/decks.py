"""ngspice decks of the cdc command bench: the whole circuit, open loop and closed loop.

Both instantiate cdc_core (spice/cdc.sp) with an ammeter in each block's VDDA pin, the sensor
bench model on SENS and the decimator's input pins and wires as the 1.2 V outputs' load.  Closed,
Q and CODE are one net, as in cdc; open, CODE comes from a source through 10 kohm, and one ring
runs while the other is held (its stage-1 node tied to VDDA through 10 kohm): the loop model's
periods are each ring's own, with no pull from the other ring (the plan's second review, case 2).
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

OPEN_LIMIT = 400e-6      # s: an open-loop run that has not made its edges by then has failed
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


# the held ring's stage-1 node, tied to VDDA (start_open.sp starts both rings there): SENS is a
# port; LOAD is osc_pair's labelled net, reached by its flattened name (R2-6)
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


def until_edges(node, vdd, need, limit, first, step="2u", tstep="2n"):
    """A transient that runs to `first`, then goes on in `step` pieces until `node` has made
    `need` rising edges through vdd/2 (a record length in cycles, R2-7) or `limit` is near."""
    return f"""\
let tnext = {first}
stop when time > $&tnext
tran {tstep} {limit:g} 0 {TMAX:g}
let done = 0
while done = 0
  let xr = {node} gt {vdd / 2:g}
  let n = length(xr)
  let er = mean((xr[1,n-1] - xr[0,n-2]) gt 0)*(n-1)
  if er ge {need}
    let done = 1
  end
  if tnext gt {limit - 10e-6:g}
    let done = 1
  end
  if done = 0
    let tnext = tnext + {step}
    delete all
    stop when time > $&tnext
    resume
  end
end
"""


def open_control(vdd, ring):
    """A transient until the running ring has made measure.OPEN_EDGES rising edges, as
    periods.sp and match.sp do with both rings."""
    return (f".control\nsave time {' '.join(SAVED)}\n"
            + until_edges(RUNS[ring], vdd, measure.OPEN_EDGES, OPEN_LIMIT, "10u") + WRITE_AND_END)


def open_loop(header, netlist, vdd, vddd, cs_pf, code, ring):
    """One ring running open loop (ring = "sco" or "dco"), the other held."""
    other = {"sco": "dco", "dco": "sco"}[ring]
    return (f"* cdc open loop, the {ring} alone: sensor {cs_pf} pF, code {code}\n"
            + body(header, netlist, vdd, vddd, cs_pf, closed=False, code=code, hold=other)
            + open_control(vdd, ring))


def closed_loop(header, netlist, vdd, vddd, cs_pf, t_stop):
    return (f"* cdc closed loop: sensor {cs_pf} pF\n"
            + body(header, netlist, vdd, vddd, cs_pf, closed=True) + control(t_stop))
