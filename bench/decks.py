"""ngspice decks of the cdc command bench: the whole circuit, open loop and closed loop.

Both instantiate cdc_core (spice/cdc.sp) with an ammeter in each block's VDDA pin, the sensor
bench model on SENS and the decimator's input pins and wires as the 1.2 V outputs' load.  Closed,
Q and CODE are one net, as in cdc; open, CODE comes from a source through 10 kohm.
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


def body(header, netlist, vdd, vddd, cs_pf, closed, code=0):
    start = "start_state.sp" if closed else "start_open.sp"
    code_src = ("* closed loop: Q and CODE are one net, as in cdc" if closed else
                f"VCODE vcode 0 {code * vdd:g}\nRCODE vcode code 10k   $ the code's source impedance")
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


def open_control(vdd):
    """A transient that goes on in 2 us pieces until both rings have made measure.OPEN_EDGES
    rising edges (record length in cycles, R2-7), as periods.sp and match.sp do."""
    need = measure.OPEN_EDGES
    return f"""\
.control
save time {' '.join(SAVED)}
let tnext = 10u
stop when time > $&tnext
tran 2n {OPEN_LIMIT:g} 0 {TMAX:g}
let done = 0
while done = 0
  let xs = v(xdut.sco_a) gt {vdd / 2:g}
  let xd = v(xdut.clk_a) gt {vdd / 2:g}
  let n = length(xs)
  let es = mean((xs[1,n-1] - xs[0,n-2]) gt 0)*(n-1)
  let ed = mean((xd[1,n-1] - xd[0,n-2]) gt 0)*(n-1)
  if es ge {need}
    if ed ge {need}
      let done = 1
    end
  end
  if tnext gt {OPEN_LIMIT - 10e-6:g}
    let done = 1
  end
  if done = 0
    let tnext = tnext + 2u
    delete all
    stop when time > $&tnext
    resume
  end
end
{WRITE_AND_END}"""


def open_loop(header, netlist, vdd, vddd, cs_pf, code):
    return (f"* cdc open loop: sensor {cs_pf} pF, code {code}\n"
            + body(header, netlist, vdd, vddd, cs_pf, closed=False, code=code) + open_control(vdd))


def closed_loop(header, netlist, vdd, vddd, cs_pf, t_stop):
    return (f"* cdc closed loop: sensor {cs_pf} pF\n"
            + body(header, netlist, vdd, vddd, cs_pf, closed=True) + control(t_stop))
