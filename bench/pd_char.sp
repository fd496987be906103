* ==============================================================================================
* pd_char.sp: phase detector timing, regeneration, non-overlap and power
* ==============================================================================================
.include ../spice/pd.sp
.include ../spice/lshift.sp

.param va={vdd} vd={vddd}
VPD  vpd  0 {va}              ; the cell's own supply: power is read here
VDRV vdrv 0 {va}              ; drivers and loads on VDDA
VDD1 vdd1 0 {vd}              ; 1.2 V side of the loading level shifters

* drivers: source ramps -> inverters of kit devices -> D, CK pins (as the rings' buffers)
VDS  ds  0 PULSE({va} 0 20n 5n 5n 1u 10u)
VCKS cks 0 PULSE({va} 0 5n 5n 5n 7.5n 25n)
XDN  d  ds  0    0    sg13_lv_nmos w=0.15u l=0.50u   ; weak, so the pins see ~2 ns edges
XDP  d  ds  vdrv vdrv sg13_lv_pmos w=0.30u l=0.50u
XCN  ck cks 0    0    sg13_lv_nmos w=0.15u l=0.50u
XCP  ck cks vdrv vdrv sg13_lv_pmos w=0.30u l=0.50u

XDUT vpd 0 d ck q qb pd

* loads as at the top level: shifters on D, CK and Q, the code buffer, wire
XLD  vdrv vdd1 0 d  lsd  lshift inv=0   ; SCO range-flag shifter on D
XLC  vdrv vdd1 0 ck lsc  lshift inv=1   ; clock shifter on CK
XLQ  vdrv vdd1 0 q  lsq  lshift inv=0   ; code shifter on Q
XBN  cb  q   0    0    sg13_lv_nmos w=0.30u l=0.13u  ; DCO code buffer input
XBP  cb  q   vdrv vdrv sg13_lv_pmos w=0.60u l=0.13u
XWQ  q  0 cparasitic c=20f
XWQB qb 0 cparasitic c=2f
XWD  d  0 cparasitic c=5f
XWC  ck 0 cparasitic c=5f

* both latches start at 0 (Q = 0); the first clock edge then samples D = 0
.ic v(xdut.qm)=0 v(xdut.qmb)={va} v(xdut.qs)=0 v(xdut.qsb)={va}
.option method=gear reltol=1e-4

* ngspice control: comparisons as gt/lt/le ('>' would redirect output)
.control
set num_threads=1
op
let w_v = v(vpd)
set vs = "$&w_v"
* bookkeeping lives in the const plot, which 'destroy all' keeps
setplot const
let vsup = $vs
let vhalf = vsup/2
set vh = "$&vhalf"
echo supply $vs V
* runs short of their end: a stopped run keeps the measures of the run before
let sim_failures = 0
let w_tend = 0
let w_ok = 0
let lo = 0
let hi = 0
let mid = 0
let it = 0
let tds = 0
let pws = 0
let w_su = 0
let w_ho = 0
let tau_ns = 0
let tau_a_ns = 0
let tau_b_ns = 0
let tau_w_ns = 0
let n_tau_50ns = 0
let eps = 0
let k = 0
let tcq_meta_ns = 0
let power_uw = 0
let ck_edge_ns = 0
let d_edge_ns = 0
let idle_na = 0
let nonoverlap_ns = 0
let nonoverlap_ok = 0
let ckb_delay_ns = 0

* ---- timing runs: CK rises at ~5 ns and ~30 ns (source), falls at ~20 ns and ~45 ns
*      (a 25 ns clock: the flip-flop is static); setup and hold at the pins, worst polarity
let tcke = 30e-9
let npol = 0
let tcqn = vector(2)
let tcqw = 0
let setw = -1
let holdw = -1
while npol lt 2
  * npol 0: D rises (Q 0 -> 1); npol 1: D falls (Q 1 -> 0)
  if npol = 0
    set v1 = $vs
    set v2 = 0
  else
    set v1 = 0
    set v2 = $vs
  end
  * -- nominal clock-to-Q: D moves 8 ns before the edge
  let tds = tcke - 8e-9
  set tdx = "$&tds"
  alter @vds[pulse] = [ $v1 $v2 $tdx 5n 5n 1u 10u ]
  * largest steps odd (19.37 ps ...): no step lands a hair before a breakpoint
  tran 5p 44n 0 19.37p
  let w_tend = time[length(time)-1]
  if w_tend lt 43.9e-9
    let sim_failures = sim_failures + 1
  end
  meas tran w_qe find v(q) at=43n
  if npol = 0
    let w_ok = w_qe gt vhalf
  else
    let w_ok = w_qe lt vhalf
  end
  if w_ok = 0
    echo error: nominal capture failed
  end
  meas tran w_tck when v(ck)=$vh rise=1 from=25n
  meas tran w_tq when v(q)=$vh cross=1 from=25n
  let tcqn[npol] = w_tq - w_tck
  if npol = 0
    * input edges as the cell sees them (10-90%, rising)
    let w_v1 = 0.1*vsup
    let w_v9 = 0.9*vsup
    set v10 = "$&w_v1"
    set v90 = "$&w_v9"
    meas tran w_c1 when v(ck)=$v10 rise=1 from=25n
    meas tran w_c9 when v(ck)=$v90 rise=1 from=25n
    meas tran w_d1 when v(d)=$v10 rise=1
    meas tran w_d9 when v(d)=$v90 rise=1
    let ck_edge_ns = 1e9*(w_c9 - w_c1)
    let d_edge_ns = 1e9*(w_d9 - w_d1)
  end
  if tcqn[npol] gt tcqw
    let tcqw = tcqn[npol]
  end
  destroy all

  * -- setup: bisect the D edge's lead (source) until clock-to-Q grows by 10%
  let lo = -2e-9
  let hi = 4e-9
  let it = 0
  while it lt 10
    let mid = (lo + hi)/2
    let tds = tcke - mid
    set tdx = "$&tds"
    alter @vds[pulse] = [ $v1 $v2 $tdx 5n 5n 1u 10u ]
    tran 5p 44n 0 19.37p
    let w_tend = time[length(time)-1]
    if w_tend lt 43.9e-9
      let sim_failures = sim_failures + 1
    end
    meas tran w_qe find v(q) at=43n
    if npol = 0
      let w_ok = w_qe gt vhalf
    else
      let w_ok = w_qe lt vhalf
    end
    if w_ok = 1
      meas tran w_tck when v(ck)=$vh rise=1 from=25n
      meas tran w_tq when v(q)=$vh cross=1 from=25n
      let w_ok = (w_tq - w_tck) le 1.1*tcqn[npol]
    end
    if w_ok = 1
      let hi = mid
    else
      let lo = mid
    end
    destroy all
    let it = it + 1
  end
  * setup from the pins at the passing edge
  let tds = tcke - hi
  set tdx = "$&tds"
  alter @vds[pulse] = [ $v1 $v2 $tdx 5n 5n 1u 10u ]
  tran 5p 44n 0 19.37p
  let w_tend = time[length(time)-1]
  if w_tend lt 43.9e-9
    let sim_failures = sim_failures + 1
  end
  meas tran w_tck when v(ck)=$vh rise=1 from=25n
  meas tran w_td when v(d)=$vh cross=1 from=21n
  let w_su = w_tck - w_td
  if w_su gt setw
    let setw = w_su
  end
  destroy all

  * -- hold: D takes the new value at ~20 ns and returns to the old one after the edge;
  *    bisect the return until Q still moves, within 110% clock-to-Q, and stays
  let lo = -3e-9
  let hi = 3e-9
  let it = 0
  while it lt 10
    let mid = (lo + hi)/2
    let pws = tcke + mid - 20e-9 - 5e-9
    set pwx = "$&pws"
    alter @vds[pulse] = [ $v1 $v2 20n 5n 5n $pwx 10u ]
    tran 5p 44n 0 19.37p
    let w_tend = time[length(time)-1]
    if w_tend lt 43.9e-9
      let sim_failures = sim_failures + 1
    end
    meas tran w_qe find v(q) at=43n
    if npol = 0
      let w_ok = w_qe gt vhalf
    else
      let w_ok = w_qe lt vhalf
    end
    if w_ok = 1
      meas tran w_tck when v(ck)=$vh rise=1 from=25n
      meas tran w_tq when v(q)=$vh cross=1 from=25n
      let w_ok = (w_tq - w_tck) le 1.1*tcqn[npol]
    end
    if w_ok = 1
      let hi = mid
    else
      let lo = mid
    end
    destroy all
    let it = it + 1
  end
  let pws = tcke + hi - 20e-9 - 5e-9
  set pwx = "$&pws"
  alter @vds[pulse] = [ $v1 $v2 20n 5n 5n $pwx 10u ]
  tran 5p 44n 0 19.37p
  let w_tend = time[length(time)-1]
  if w_tend lt 43.9e-9
    let sim_failures = sim_failures + 1
  end
  meas tran w_tck when v(ck)=$vh rise=1 from=25n
  meas tran w_td when v(d)=$vh cross=1 from=26n
  let w_ho = w_td - w_tck
  if w_ho gt holdw
    let holdw = w_ho
  end
  destroy all
  let npol = npol + 1
end

* ---- non-overlap at the falling edges (pins: CK falls at ~20 ns and ~45 ns).  D rises at
*      ~2 ns and falls at ~27 ns, so the master holds 1 when CK falls at ~20 ns (D high: SM
*      opens, SS was low) and 0 when it falls at ~45 ns (D low: RM opens, RS was low).
*      Non-overlap: the slave's gate up through VDDA/2 to the master's gate down through it.
alter @vds[pulse] = [ $vs 0 0.5n 3n 3n 22n 100n ]
tran 5p 52n 0 19.37p
let w_tend = time[length(time)-1]
if w_tend lt 51.9e-9
  let sim_failures = sim_failures + 1
end
meas tran w_q1 find v(q) at=19n
meas tran w_q2 find v(q) at=44n
if w_q1 lt vhalf
  echo error: non-overlap run: Q did not take D = 1
end
if w_q2 gt vhalf
  echo error: non-overlap run: Q did not take D = 0
end
meas tran w_ck1 when v(ck)=$vh fall=1 from=15n
meas tran w_cb1 when v(xdut.ckb)=$vh rise=1 from=15n
meas tran w_ss1 when v(xdut.ss)=$vh rise=1 from=15n
meas tran w_sm1 when v(xdut.sm)=$vh fall=1 from=15n
meas tran w_ck2 when v(ck)=$vh fall=1 from=40n
meas tran w_cb2 when v(xdut.ckb)=$vh rise=1 from=40n
meas tran w_rs2 when v(xdut.rs)=$vh rise=1 from=40n
meas tran w_rm2 when v(xdut.rm)=$vh fall=1 from=40n
let w_no1 = w_sm1 - w_ss1
let w_no2 = w_rm2 - w_rs2
let nonoverlap_ns = 1e9*w_no1
if w_no2 lt w_no1
  let nonoverlap_ns = 1e9*w_no2
end
let nonoverlap_ok = nonoverlap_ns gt 0
let ckb_delay_ns = 1e9*(w_cb1 - w_ck1)
if (w_cb2 - w_ck2) gt (w_cb1 - w_ck1)
  let ckb_delay_ns = 1e9*(w_cb2 - w_ck2)
end
destroy all

* ---- regeneration: no first edge (the .ic holds both latches at 0, the master follows D = 0);
*      CK rises at ~20 ns and stays high; D rises near it.  Tighter tolerances here, so the
*      bisection gets within ~0.1 fs of the metastable offset; clock-to-Q is then taken 1, 0.1
*      and 0.01 ps before that offset, where it grows by tau*ln(10) a decade.
*      abstol stays at its default: 1e-15 A stopped runs at breakpoints ('timestep too small').
option reltol=1e-6 vntol=1e-9
alter @vcks[pulse] = [ $vs 0 20n 5n 5n 200n 1u ]
let tcke = 20e-9
let lo = -1e-9
let hi = 2e-9
let it = 0
while it lt 24
  let mid = (lo + hi)/2
  let tds = tcke - mid
  set tdx = "$&tds"
  alter @vds[pulse] = [ $vs 0 $tdx 5n 5n 2u 10u ]
  tran 5p 60n 0 97.3p
  let w_tend = time[length(time)-1]
  if w_tend lt 59.9e-9
    let sim_failures = sim_failures + 1
  end
  meas tran w_qe find v(q) at=59n
  if w_qe gt vhalf
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let it = it + 1
end
let tcqm = vector(3)
let k = 0
let eps = 1e-12
while k lt 3
  let tds = tcke - hi - eps
  set tdx = "$&tds"
  alter @vds[pulse] = [ $vs 0 $tdx 5n 5n 2u 10u ]
  tran 5p 60n 0 97.3p
  let w_tend = time[length(time)-1]
  if w_tend lt 59.9e-9
    let sim_failures = sim_failures + 1
  end
  meas tran w_qe find v(q) at=59n
  if w_qe lt vhalf
    echo error: no capture near the metastable offset
  end
  meas tran w_tck when v(ck)=$vh rise=1
  meas tran w_tq when v(q)=$vh rise=1
  let tcqm[k] = w_tq - w_tck
  if k = 2
    * the master's own growth: |QM - QMB| from 20 to 200 mV, after its smallest value
    let w_dqm = abs(v(xdut.qm) - v(xdut.qmb))
    set tf1 = "$&w_tck"
    set tf2 = "$&w_tq"
    meas tran w_tmin min_at w_dqm from=$tf1 to=$tf2
    set tf3 = "$&w_tmin"
    meas tran w_t20 when w_dqm=0.02 rise=1 from=$tf3
    meas tran w_t200 when w_dqm=0.2 rise=1 from=$tf3
    let tau_w_ns = 1e9*(w_t200 - w_t20)/ln(10)
  end
  destroy all
  let eps = eps/10
  let k = k + 1
end
let tau_a_ns = 1e9*(tcqm[1] - tcqm[0])/ln(10)
let tau_b_ns = 1e9*(tcqm[2] - tcqm[1])/ln(10)
let tau_ns = 1e9*(tcqm[2] - tcqm[0])/ln(100)
let tcq_meta_ns = 1e9*tcqm[2]
let n_tau_50ns = (50 - tcq_meta_ns)/tau_ns
option reltol=1e-4 vntol=1e-6

* ---- power at 400 kHz, Q toggling every cycle, the worst activity (D at 200 kHz between edges)
alter @vcks[pulse] = [ $vs 0 100n 5n 5n 1.245u 2.5u ]
alter @vds[pulse] = [ $vs 0 1.35u 5n 5n 2.495u 5u ]
tran 50p 12.7u 0 0.973n
let w_tend = time[length(time)-1]
if w_tend lt 12.69e-6
  let sim_failures = sim_failures + 1
end
meas tran w_ipd avg i(vpd) from=2.6u to=12.6u
meas tran w_ilk avg i(vpd) from=2.0u to=2.3u
let power_uw = -1e6*w_ipd*vsup
let idle_na = -1e9*w_ilk
destroy all

let tcq_ns = tcqw*1e9
let tcq_rise_ns = tcqn[0]*1e9
let tcq_fall_ns = tcqn[1]*1e9
let setup_ns = setw*1e9
let hold_ns = holdw*1e9
print tcq_ns tcq_rise_ns tcq_fall_ns setup_ns hold_ns ck_edge_ns d_edge_ns
print tau_ns tau_a_ns tau_b_ns tau_w_ns tcq_meta_ns n_tau_50ns
print nonoverlap_ns nonoverlap_ok ckb_delay_ns power_uw idle_na sim_failures
.endc
.end
