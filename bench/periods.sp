* ==============================================================================================
* periods.sp: open-loop periods, one ring at a time, two supplies
* ==============================================================================================
.include ../spice/bias.sp
.include ../spice/osc_pair.sp
.include ../spice/pd.sp
.include ../spice/lshift.sp
.include ../spice/cdc.sp
.include sensor.sp
.include digital_load.sp

.param vs={vdd} cs=1.0 code=0 hs=0 hd=1
VDDA vdda 0 {vs}
VDDD vddd 0 {vddd}
VCODE vcode 0 {code*vs}
RCODE vcode code 10k   $ loop open: CODE from a source, Q on its wire and shifter
XDUT vdda vdda vdda vdda vddd 0 sens bs clk sco q code cdc_core
XSEN sens vdda 0 sensor cs={cs*1p}
XDIG vddd 0 bs clk sco digital_load
* the held ring: 10 kohm to VDDA on its stage-1 node, 1e15 ohm (none) on the running one's,
* so each period is the ring's own, with no pull from the other
RHOLDS sens vdda {hs*10k + (1 - hs)*1e15}
RHOLDD xdut.xosc.load vdda {hd*10k + (1 - hd)*1e15}
.include start_open.sp

.control
set wall0 = `date +%s`
set wr_singlescale
set wr_vecnames
* the records of one supply: the running ring (0 the SCO, 1 the DCO), sensor pF, code
compose ringv values 0 0 0 1 1
compose csv values 1.0 1.25 1.5 1.25 1.25
compose codev values 0 0 0 0 1
* each record's first length, efficiency only (a short one costs a rerun): at 0.8 V the previous
* record's period times grow (the first from the typical 2.4 us), at 1.0 V the same record's at
* 0.8 V times 1.4 (the period grows about as the supply)
compose grow values 1.0 1.15 1.1 0.85 1.5
compose tl08 values 0 0 0 0 0
let tlong = 2.4u
* rising edges the running ring makes: measure.OPEN_EDGES (the first left out, six cycles, one more);
* a length in cycles, not seconds (R2-7)
let need = 1 + 6 + 1
let tlimit = 400u
foreach v 0.8 1.0
  let k = 0
  while k < 5
    let r = ringv[k]
    let c = csv[k]
    let d = codev[k]
    alterparam vs=$v
    alterparam cs=$&c
    alterparam code=$&d
    alterparam hs=$&r
    let h = 1 - r
    alterparam hd=$&h
    reset
    save time v(vdda) v(xdut.sco_a) v(xdut.clk_a)
    if r = 0
      set rings = ( v(xdut.sco_a) )
      set fn = "per_v{$v}_sco_cs{$&c}.txt"
    else
      set rings = ( v(xdut.clk_a) )
      set fn = "per_v{$v}_dco_code{$&d}.txt"
    end
    if $v = 0.8
      let tstop = 1u + (need - 0.5) * tlong * grow[k]
    else
      let tstop = 1u + (need - 0.5) * tl08[k] * 1.4
    end
    .include record.ctl
    rusage time
    wrdata $fn v(xdut.sco_a) v(xdut.clk_a)
    let tlong = tper
    if $v = 0.8
      let tl08[k] = tlong
    end
    let k = k + 1
  end
end
set wall1 = `date +%s`
let wall = $wall1 - $wall0
echo "wall_s = $&wall"
.endc
.end
