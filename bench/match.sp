* ==============================================================================================
* match.sp: SCO-to-DCO frequency mismatch, equal nominal loads, one sample
* ==============================================================================================
.include ../spice/bias.sp
.include ../spice/osc_pair.sp
.include ../spice/pd.sp
.include ../spice/lshift.sp
.include ../spice/cdc.sp
.include sensor.sp
.include digital_load.sp

.param vs={vdd}
VDDA vdda 0 {vs}
VDDD vddd 0 {vddd}
VCODE vcode 0 0
RCODE vcode code 10k   $ loop open: CODE at 0, the DCO on Cb and the off Cr
XDUT vdda vdda vdda vdda vddd 0 sens bs clk sco q code cdc_core
* the loads' nominal offset moves the samples' mean, not their sigma
XSEN sens vdda 0 sensor cs=0.75p   $ with the 0.25 pF pad: Cb (1.00 pF)
XDIG vddd 0 bs clk sco digital_load
.include start_open.sp

.control
set wall0 = `date +%s`
save time v(vdda) v(xdut.sco_a) v(xdut.clk_a)
* the record: measure.OPEN_EDGES rising edges of each ring (the first left out, six cycles,
* one more); its first length from the period at tt plus two sigma (2.6 us; efficiency only)
let need = 1 + 6 + 1
let tstop = 1u + (need - 0.5) * 2.6u
let tlimit = 400u
set rings = ( v(xdut.sco_a) v(xdut.clk_a) )
.include record.ctl
rusage time
set wr_singlescale
set wr_vecnames
wrdata match.txt v(xdut.sco_a) v(xdut.clk_a)
set wall1 = `date +%s`
let wall = $wall1 - $wall0
echo "wall_s = $&wall"
.endc
.end
