"""ngspice decks of the cdc command bench: the whole circuit, open loop and closed loop.

Both instantiate cdc_core (spice/cdc.sp) with an ammeter in each block's VDDA pin, the sensor
bench model on SENS and the decimator's input pins and wires as the 1.2 V outputs' load.  Closed,
Q and CODE are one net, as in cdc; open, CODE comes from a source through 10 kohm.
"""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

OPEN_STOP = 40e-6        # s: at least 12 cycles at every corner (T <= 3.3 us)
OPEN_SKIP = 2            # rising edges left out at the start of an open-loop run
TMAX = 20e-9             # s: largest time step (the truncation tolerances place the edges)
LOAD_NODE = "v(xdut.xosc.xd.load)"   # the DCO's loaded stage-1 node

SAVED = ["v(xdut.clk_a)", "v(xdut.sco_a)", "v(code)", "v(clk)", "v(bs)", LOAD_NODE,
         "i(vbias)", "i(vosc)", "i(vpd)", "i(vls)"]


def body(header, netlist, vdd, vddd, cs_pf, closed, code=0):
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
.include {ROOT / 'bench' / 'start_state.sp'}
"""


def control(t_stop):
    return f"""\
.control
save time {' '.join(SAVED)}
tran 2n {t_stop:.6g} 0 {TMAX:g}
set wr_singlescale
set wr_vecnames
wrdata wave.txt {' '.join(SAVED)}
.endc
.end
"""


def open_loop(header, netlist, vdd, vddd, cs_pf, code, t_stop):
    return (f"* cdc open loop: sensor {cs_pf} pF, code {code}\n"
            + body(header, netlist, vdd, vddd, cs_pf, closed=False, code=code) + control(t_stop))


def closed_loop(header, netlist, vdd, vddd, cs_pf, t_stop):
    return (f"* cdc closed loop: sensor {cs_pf} pF\n"
            + body(header, netlist, vdd, vddd, cs_pf, closed=True) + control(t_stop))
