* ==============================================================================================
* bias_char.sp: bias block characterisation, outputs on ring-leg diodes
* ==============================================================================================
.include ../spice/bias.sp

VDD   vdda 0 dc {vdd} ac 1 pwl(0 0 10u {vdd})
XDUT  vdda 0 is id bias
VMS   is isl 0
VMD   id idl 0
XLS   isl isl 0 0 sg13_lv_nmos w=0.5u l=10u   $ a ring leg's stand-in
XLD   idl idl 0 0 sg13_lv_nmos w=0.5u l=10u
XWS   is 0 cparasitic c=10f                 $ wire, as cdc.sp estimates
XWD   id 0 cparasitic c=10f
* output currents as voltages for .noise (bench only)
HS    ns 0 VMS 1
HD    nd 0 VMD 1
* zero current into the core's VN: the input of .tf for the loop gain (open in every other analysis)
IINJ  0 xdut.vn dc 0

* compliance: a second copy at VDDA = 0.8 V with IREF_S forced, IREF_D on its diode
VDDC  vddc 0 dc 0.8 pwl(0 0 10u 0.8)
XCMP  vddc 0 cs cd bias
VCS   cs 0 dc 0.3
XLC   cd cd 0 0 sg13_lv_nmos w=0.5u l=10u

* rhigh noise check: a lone rhigh of the core's size and an ideal resistor, each into an ammeter
VRT   rt 0 dc 0.1 ac 1
XRT   rt rtn 0 rhigh w=0.5u l=34u b=9
VRTM  rtn 0 0
HRT   nrt 0 VRTM 1
VRR   rr 0 dc 0 ac 1
RREF  rr rrn 1e6
VRRM  rrn 0 0
HRR   nrr 0 VRRM 1

.control
* ngspice names plots by its own count, so values that later analyses need are kept in variables
* ---- operating point, loop gain, value of the lone rhigh ----
op
let i_s_op = i(vms)
let r_ratio = i(vms) / abs(@n.xdut.xmp2.nsg13_lv_pmos[ids])
let r_rhigh = 0.1 / i(vrtm)
set is_op = "$&i_s_op"
set r_ratio = "$&r_ratio"
set r_rhigh = "$&r_rhigh"
* against iref_s_na: .op must find the running state
let iref_s_op_na = i_s_op * 1e9
print iref_s_op_na
* return ratio T of the positive-feedback loop: a current into VN gains 1/(1-T) in MN1, and
* IREF_S follows MN1 by r_ratio (IREF_S over the current of MP2 and MN1)
tf i(vms) iinj
let loop_gain = 1 - $r_ratio / transfer_function
print loop_gain
* ---- line sensitivity, 0.8 to 1.0 V ----
dc vdd 0.8 1.0 0.1
let line_sens_pct_v = 100 * (i(vms)[2] - i(vms)[0]) / i(vms)[1] / 0.2
print line_sens_pct_v
* ---- compliance at VDDA 0.8 V ----
dc vcs 0.3 0.6 0.3
let comp_drop_pct = 100 * (1 - i(vcs)[1] / i(vcs)[0])
print comp_drop_pct
* ---- noise of IREF_S, and of IREF_S - IREF_D (dec 20 from 1 Hz: point 20 is 10 Hz, 60 is 1 kHz) ----
* .noise at the operating point: an estimate; IREF_S - IREF_D is the rings' independent part
noise v(ns) vdd dec 20 1 100k
let in_rms_pa = onoise_total * 1e12
let in_rms_ppm = onoise_total / $is_op * 1e6
print in_rms_pa in_rms_ppm
setplot previous
let in_10hz_pa = onoise_spectrum[20] * 1e12
let in_1khz_pa = onoise_spectrum[60] * 1e12
let in_100khz_pa = onoise_spectrum[100] * 1e12
print in_10hz_pa in_1khz_pa in_100khz_pa
noise v(ns,nd) vdd dec 20 1 100k
let ind_rms_pa = onoise_total * 1e12
let ind_rms_ppm = onoise_total / $is_op * 1e6
print ind_rms_pa ind_rms_ppm
setplot previous
let ind_10hz_pa = onoise_spectrum[20] * 1e12
let ind_1khz_pa = onoise_spectrum[60] * 1e12
let ind_100khz_pa = onoise_spectrum[100] * 1e12
print ind_10hz_pa ind_1khz_pa ind_100khz_pa
* ---- rhigh noise against an ideal resistor of its value, both at 0 V ----
* the kit's rhigh must make thermal noise in .noise: a ratio of about 1
alter vrt dc = 0
alter rref = $r_rhigh
noise v(nrt) vrt dec 10 10 1k
let s_rhigh = onoise_total
set s_rhigh = "$&s_rhigh"
noise v(nrr) vrr dec 10 10 1k
let rhigh_noise_ratio = ($s_rhigh / onoise_total)^2
print rhigh_noise_ratio
* ---- power-up: 10 us ramp from zero, uic, no .op ----
save i(vms) i(vmd) i(vdd) v(vdda) @n.xdut.xms1.nsg13_lv_pmos[ids] @n.xdut.xms2.nsg13_lv_pmos[ids]
tran 0.1u 200u uic
let n = length(time) - 1
let ifin = i(vms)[n]
let iref_s_na = i(vms)[n] * 1e9
let iref_d_na = i(vmd)[n] * 1e9
* systematic only: the corner models carry no mismatch
let iref_match_pct = 100 * (i(vms)[n] - i(vmd)[n]) / i(vmd)[n]
let late = time ge 150u
let p_core = (-i(vdd) - i(vms) - i(vmd)) * v(vdda)
let power_uw = mean(p_core * late) / mean(late) * 1e6
let i_startup_na = (abs(@n.xdut.xms1.nsg13_lv_pmos[ids][n]) + abs(@n.xdut.xms2.nsg13_lv_pmos[ids][n])) * 1e9
let outside = abs(i(vms) - ifin) gt 0.1 * abs(ifin)
let t_start_us = vecmax(time * outside) * 1e6
print iref_s_na iref_d_na iref_match_pct power_uw i_startup_na t_start_us
.endc
.end
