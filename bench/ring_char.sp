* ==============================================================================================
* ring_char.sp: open-loop characterisation of the matched ring pair
* ==============================================================================================
* four pairs side by side, each with its own supply (power) and reference currents
.include ../spice/osc_pair.sp
.include sensor.sp

.param iref=60n rcode=10k
* Tolerances: chgtol 1e-18 and trtol 2 held single periods to 0.3 ns rms (ff, 0 C, 0.8 V); with
* ngspice's defaults alone (trap, reltol 1e-3) the slow stage-1 ramps moved them 2.5-4.4 ns rms
* there, which faked a 5 % FS supply shift.

VREF vref 0 {vdd}
* ---- pair A: 1.00 pF, code 0
VDA vda 0 {vdd}
ISA vref irsa {iref}   $ as the bias block's mirrors would feed them
IDA vref irda {iref}
XSENA sensa vda 0 sensor cs=1.00p
VCA cva 0 0
RCA cva codea {rcode}
XA vda 0 irsa irda sensa codea soa clka osc_pair
XLSA soa  0 cparasitic c=15f   $ phase detector and level shifter
XLCA clka 0 cparasitic c=15f
* ---- pair B: 1.25 pF, code 1
VDB vdb 0 {vdd}
ISB vref irsb {iref}
IDB vref irdb {iref}
XSENB sensb vdb 0 sensor cs=1.25p
VCB cvb 0 {vdd}
RCB cvb codeb {rcode}
XB vdb 0 irsb irdb sensb codeb sob clkb osc_pair
XLSB sob  0 cparasitic c=15f
XLCB clkb 0 cparasitic c=15f
* ---- pair C: 1.50 pF, code 0
VDC vdc 0 {vdd}
ISC vref irsc {iref}
IDC vref irdc {iref}
XSENC sensc vdc 0 sensor cs=1.50p
VCC cvc 0 0
RCC cvc codec {rcode}
XC vdc 0 irsc irdc sensc codec soc clkc osc_pair
XLSC soc  0 cparasitic c=15f
XLCC clkc 0 cparasitic c=15f
* ---- pair E: 0.75 pF (+ 0.25 pF pad = Cb), code 0
VDE vde 0 {vdd}
ISE vref irse {iref}
IDE vref irde {iref}
XSENE sense vde 0 sensor cs=0.75p
VCE cve 0 0
RCE cve codee {rcode}
XE vde 0 irse irde sense codee soe clke osc_pair
XLSE soe  0 cparasitic c=15f
XLCE clke 0 cparasitic c=15f

* Defined start: SCO stage 1 high, DCO stage 1 low (the other stages follow in the operating point).
.ic v(sensa)={vdd} v(xa.load)=0
.ic v(sensb)={vdd} v(xb.load)=0
.ic v(sensc)={vdd} v(xc.load)=0
.ic v(sense)={vdd} v(xe.load)=0

.control
set t0 = `date +%s`
* settling time (the legs' tau about 7 us), cycles averaged, end of the run (room for NCYC+1
* periods of 6 us: IREF 35 nA)
let tset = 30u
let ncyc = 4
let tstop = 60u
save v(soa) v(clka) v(sob) v(clkb) v(soc) v(clkc) v(soe) v(clke)
+ v(xa.load) v(xa.xd.crb) v(xb.load) v(xb.xd.xr.n2) v(xb.xd.xr.n5)
+ v(irsc) v(xc.xs.xr.vbp) v(vda) i(vda) i(vdb) i(vdc) i(vde)
tran 10n $&tstop
let vh = v(vda)[0]/2
let nlast = ncyc + 1

* ---- periods: mean over ncyc cycles of each output, from the first rising edge after tset
foreach sig soa clka sob clkb soc clkc soe clke
  meas tran ta_$sig when v($sig)=$&vh rise=1 td=$&tset
  meas tran tb_$sig when v($sig)=$&vh rise=$&nlast td=$&tset
  let per_$sig = (tb_$sig - ta_$sig)/ncyc
end
let t_sco_1p00_us = per_soa*1e6
let t_sco_1p25_us = per_sob*1e6
let t_sco_1p50_us = per_soc*1e6
let t_dco0_us = per_clka*1e6
let t_dco1_us = per_clkb*1e6
let dt_us = t_dco1_us - t_dco0_us
let mean_1p00 = (t_sco_1p00_us - t_dco0_us)/dt_us
let mean_1p25 = (t_sco_1p25_us - t_dco0_us)/dt_us
let mean_1p50 = (t_sco_1p50_us - t_dco0_us)/dt_us
let k_us_per_pf = (t_sco_1p50_us - t_sco_1p00_us)/0.5
let conv_ms = 512*t_sco_1p25_us*1e-3
* equal nominal loads (pair E): (f_sco - f_dco)/f_dco; its sigma over samples is the mismatch
let mismatch_pct = 100*(per_clke/per_soe - 1)
echo "t_sco_1p00_us = $&t_sco_1p00_us"
echo "t_sco_1p25_us = $&t_sco_1p25_us"
echo "t_sco_1p50_us = $&t_sco_1p50_us"
echo "t_dco0_us = $&t_dco0_us"
echo "t_dco1_us = $&t_dco1_us"
echo "dt_us = $&dt_us"
echo "k_us_per_pf = $&k_us_per_pf"
echo "mean_1p00 = $&mean_1p00"
echo "mean_1p25 = $&mean_1p25"
echo "mean_1p50 = $&mean_1p50"
echo "conv_ms = $&conv_ms"
echo "mismatch_pct = $&mismatch_pct"

* ---- power (VDDA pins of the pairs; the reference currents come from VREF), same window: the
* locked pair at 1.5 pF, open loop; the DCO at code 0 is half of E, the SCO the rest of A and C,
* the DCO at code 1 the rest of B, the locked DCO P(code 0) + mean x (P(code 1) - P(code 0))
foreach pr a b c e
  meas tran i_$pr avg i(vd$pr) from=$&tset to=$&tstop
  let p_$pr = -i_$pr*2*vh*1e6
end
let p_dco0_uw = p_e/2
let p_sco_1p00_uw = p_a - p_dco0_uw
let p_sco_1p50_uw = p_c - p_dco0_uw
let p_dco1_uw = p_b - (p_sco_1p00_uw + p_sco_1p50_uw)/2
let power_uw = p_sco_1p50_uw + p_dco0_uw + mean_1p50*(p_dco1_uw - p_dco0_uw)
echo "p_sco_1p50_uw = $&p_sco_1p50_uw"
echo "p_dco0_uw = $&p_dco0_uw"
echo "p_dco1_uw = $&p_dco1_uw"
echo "power_uw = $&power_uw"

* ---- LOAD at VSS around the CLK edge (DCO, code 0 in A, code 1 in B): LOAD below 1 mV
let tca = ta_clka + 2*per_clka
let tda = tca - 0.45*per_clka
meas tran lo_a when v(xa.load)=1m fall=1 td=$&tda
meas tran hi_a when v(xa.load)=1m rise=1 td=$&tca
let tcb = ta_clkb + 2*per_clkb
let tdb = tcb - 0.45*per_clkb
meas tran lo_b when v(xb.load)=1m fall=1 td=$&tdb
meas tran hi_b when v(xb.load)=1m rise=1 td=$&tcb
let wb0 = 1e9*(tca - lo_a)
let wa0 = 1e9*(hi_a - tca)
let wb1 = 1e9*(tcb - lo_b)
let wa1 = 1e9*(hi_b - tcb)
let win_before_ns = wb0
if wb1 < wb0
  let win_before_ns = wb1
end
let win_after_ns = wa0
if wa1 < wa0
  let win_after_ns = wa1
end
echo "win_before_code0_ns = $&wb0"
echo "win_after_code0_ns = $&wa0"
echo "win_before_code1_ns = $&wb1"
echo "win_after_code1_ns = $&wa1"
echo "win_before_ns = $&win_before_ns"
echo "win_after_ns = $&win_after_ns"
* Cr's floating bottom plate at code 0 (pair A), lowest value after tset
meas tran crb_min min v(xa.xd.crb) from=$&tset to=$&tstop
let crb_min_mv = crb_min*1e3
echo "crb_min_mv = $&crb_min_mv"

* ---- clipping at the largest load (DCO code 1, pair B): after stage 2 trips (N2 rises),
* the rest of the ring (until N5 falls and stage 1 turns) against LOAD's time to VSS (1 mV)
meas tran ttrip when v(xb.xd.xr.n2)=$&vh rise=1 td=$&tdb
meas tran tturn when v(xb.xd.xr.n5)=$&vh fall=1 td=$&ttrip
let clip_ratio = (tturn - ttrip)/(lo_b - ttrip)
echo "clip_ratio = $&clip_ratio"

* ---- ripple of the SCO's bias lines (pair C), a cycle-scale measure of the turn-on kicks
meas tran vbn_pp pp v(irsc) from=$&tset to=$&tstop
meas tran vbp_pp pp v(xc.xs.xr.vbp) from=$&tset to=$&tstop
let vbn_ripple_mv = vbn_pp*1e3
let vbp_ripple_mv = vbp_pp*1e3
echo "vbn_ripple_mv = $&vbn_ripple_mv"
echo "vbp_ripple_mv = $&vbp_ripple_mv"

set t1 = `date +%s`
let wall_s = $t1 - $t0
echo "wall_s = $&wall_s"
.endc
.end
