* ==============================================================================================
* ls_char.sp: level shifter characterisation, both copies, supply crossings
* ==============================================================================================
.include ../spice/lshift.sp
.include sg13g2_stdcell.spice

.param va={vdd} vd={vddd}
* each copy its own supplies: power per copy and per supply
VA0  va0  0 {va}            ; copy 0 (inv=0), VDDA
VD0  vd0  0 {vd}            ; copy 0, VDDD
VA1  va1  0 {va}            ; copy 1 (inv=1), VDDA
VD1  vd1  0 {vd}            ; copy 1, VDDD
VDRV vdrv 0 {va}            ; input driver
VLD  vld  0 {vd}            ; standard-cell loads

* input: IN rises at ~0.1 us and falls at ~1.35 us, period 2.5 us (400 kHz, the clock's activity)
VINS ins 0 PULSE({va} 0 100n 3n 3n 1.247u 2.5u)
XIN  in  ins 0    0    sg13_lv_nmos w=0.40u l=0.13u  ; as pd's Q output inverter
XIP  in  ins vdrv vdrv sg13_lv_pmos w=0.80u l=0.13u
XWI  in  0 cparasitic c=20f                        ; driven like CODE: 20 fF of wire

X0   va0 vd0 0 in out0 lshift inv=0
X1   va1 vd1 0 in out1 lshift inv=1

XF0  f0q f0qn 0    out0 vld vld 0 sg13g2_dfrbp_1   ; D pin load
XF1  f1q f1qn out1 0    vld vld 0 sg13g2_dfrbp_1   ; CLK pin load
XW0  out0 0 cparasitic c=10f                       ; wire
XW1  out1 0 cparasitic c=10f

.option method=gear reltol=1e-4

* ngspice control: comparisons as gt/lt ('>' would redirect output)
.control
set num_threads=1
setplot const
let ncase = 0
let pass_nom = 0
let pass_08_132 = 0
let pass_10_108 = 0
let delay_ns = 0
let delay_08_132_ns = 0
let delay_10_108_ns = 0
let vdda_power_uw = 0
let vddd_power_uw = 0
let idle_vdda_na = 0
let idle_vddd_na = 0
let w_pass = 0
let w_dly = 0
let idle_08_132_na = 0
let idle_10_108_na = 0
let w_ima = 0
let lo = 0
let hi = 0
let mid = 0
let it = 0
let w_imd = 0
let w_a = 0
let w_d = 0
while ncase lt 3
  if ncase = 1
    alterparam va=0.8
    alterparam vd=1.32
    reset
  end
  if ncase = 2
    alterparam va=1.0
    alterparam vd=1.08
    reset
  end
  * largest step odd: no step lands a hair before a breakpoint
  tran 100p 5.2u 0 0.973n
  let w_a = v(va0)[0]
  let w_d = v(vd0)[0]
  let w_ah = w_a/2
  let w_dh = w_d/2
  set vah = "$&w_ah"
  set vdh = "$&w_dh"
  echo case $&ncase: VDDA $&w_a V, VDDD $&w_d V
  * levels: IN high at 1.2 us, low at 2.5 us
  meas tran w_o0h find v(out0) at=1.2u
  meas tran w_o0l find v(out0) at=2.5u
  meas tran w_o1h find v(out1) at=2.5u
  meas tran w_o1l find v(out1) at=1.2u
  let w_pass = (w_o0h gt 0.9*w_d) * (w_o1h gt 0.9*w_d) * (w_o0l lt 0.1*w_d) * (w_o1l lt 0.1*w_d)
  * delays (only where the levels are right, so every crossing exists)
  let w_dly = 1
  if w_pass = 1
    meas tran w_ti0 when v(in)=$vah rise=1
    meas tran w_ti1 when v(in)=$vah fall=1
    meas tran w_tr0 when v(out0)=$vdh rise=1
    meas tran w_tf0 when v(out0)=$vdh fall=1
    meas tran w_tf1 when v(out1)=$vdh fall=1
    meas tran w_tr1 when v(out1)=$vdh rise=1
    let w_dly = w_tr0 - w_ti0
    if (w_tf0 - w_ti1) gt w_dly
      let w_dly = w_tf0 - w_ti1
    end
    if (w_tf1 - w_ti0) gt w_dly
      let w_dly = w_tf1 - w_ti0
    end
    if (w_tr1 - w_ti1) gt w_dly
      let w_dly = w_tr1 - w_ti1
    end
    echo edges ns: copy0 rise $&w_tr0 fall $&w_tf0, copy1 fall $&w_tf1 rise $&w_tr1, in $&w_ti0 $&w_ti1
  end
  * idle current: quiet windows with IN high and with IN low, both copies, both supplies
  meas tran w_ia0h avg i(va0) from=0.9u to=1.3u
  meas tran w_ia0l avg i(va0) from=2.1u to=2.55u
  meas tran w_id0h avg i(vd0) from=0.9u to=1.3u
  meas tran w_id0l avg i(vd0) from=2.1u to=2.55u
  meas tran w_ia1h avg i(va1) from=0.9u to=1.3u
  meas tran w_ia1l avg i(va1) from=2.1u to=2.55u
  meas tran w_id1h avg i(vd1) from=0.9u to=1.3u
  meas tran w_id1l avg i(vd1) from=2.1u to=2.55u
  let w_ima = abs(w_ia0h)
  if abs(w_ia0l) gt w_ima
    let w_ima = abs(w_ia0l)
  end
  if abs(w_ia1h) gt w_ima
    let w_ima = abs(w_ia1h)
  end
  if abs(w_ia1l) gt w_ima
    let w_ima = abs(w_ia1l)
  end
  let w_imd = abs(w_id0h)
  if abs(w_id0l) gt w_imd
    let w_imd = abs(w_id0l)
  end
  if abs(w_id1h) gt w_imd
    let w_imd = abs(w_id1h)
  end
  if abs(w_id1l) gt w_imd
    let w_imd = abs(w_id1l)
  end
  let w_pass = w_pass * (w_ima lt 10e-9) * (w_imd lt 10e-9)
  if ncase = 0
    * power over one 400 kHz period from 2.6 us (IN rises at ~2.6 us, falls at ~3.85 us)
    meas tran w_pa0 avg i(va0) from=2.55u to=5.05u
    meas tran w_pa1 avg i(va1) from=2.55u to=5.05u
    meas tran w_pd0 avg i(vd0) from=2.55u to=5.05u
    meas tran w_pd1 avg i(vd1) from=2.55u to=5.05u
    let vdda_power_uw = -1e6*w_a*w_pa0
    if (-1e6*w_a*w_pa1) gt vdda_power_uw
      let vdda_power_uw = -1e6*w_a*w_pa1
    end
    let vddd_power_uw = -1e6*w_d*w_pd0
    if (-1e6*w_d*w_pd1) gt vddd_power_uw
      let vddd_power_uw = -1e6*w_d*w_pd1
    end
    let pass_nom = w_pass
    let delay_ns = w_dly*1e9
    let idle_vdda_na = w_ima*1e9
    let idle_vddd_na = w_imd*1e9
  end
  if ncase = 1
    let pass_08_132 = w_pass
    let delay_08_132_ns = w_dly*1e9
    let idle_08_132_na = (w_ima + w_imd)*1e9
  end
  if ncase = 2
    let pass_10_108 = w_pass
    let delay_10_108_ns = w_dly*1e9
    let idle_10_108_na = (w_ima + w_imd)*1e9
  end
  destroy all
  let ncase = ncase + 1
end
* ---- contention margin: lowest VDDA that still switches both copies with VDDD at 1.32 V
let lo = 0.3
let hi = 0.8
let it = 0
while it lt 7
  let mid = (lo + hi)/2
  set vam = "$&mid"
  alterparam va=$vam
  alterparam vd=1.32
  reset
  tran 100p 2.6u 0 0.973n
  let w_d = v(vd0)[0]
  meas tran w_o0h find v(out0) at=1.2u
  meas tran w_o0l find v(out0) at=2.5u
  meas tran w_o1h find v(out1) at=2.5u
  meas tran w_o1l find v(out1) at=1.2u
  let w_pass = (w_o0h gt 0.9*w_d) * (w_o1h gt 0.9*w_d) * (w_o0l lt 0.1*w_d) * (w_o1l lt 0.1*w_d)
  if w_pass = 1
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let it = it + 1
end
let vdda_min_v = hi
print delay_ns vdda_power_uw vddd_power_uw idle_vdda_na idle_vddd_na pass_nom
print pass_08_132 delay_08_132_ns idle_08_132_na pass_10_108 delay_10_108_ns idle_10_108_na vdda_min_v
.endc
.end
